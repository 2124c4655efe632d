# Design failures

Each failure met while the design was built, with its cause and its fix. The newest is last. Every figure
here comes from a schematic transistor run in ngspice with matched, noiseless devices, or from the
Icarus controller bench where it says so.

## Controller co-simulation hung on a 38-bit port
The first d_cosim wrapper had one 38-bit input and one 47-bit output, and a 200 ps ngspice run
did not finish. Icarus under d_cosim (ivlng) keeps one 32-bit word per port, so wider ports hang.
The wrapper now has two ports each way, none wider than 32 bits, in the same pin order.

## Controller outputs stuck at zero under d_cosim
The first co-simulation showed no output moving. d_cosim delays its outputs by 1 ns unless told
otherwise, longer than a ref cycle. The model line now sets `delay=1e-12`, the least it takes.

## Detector sampled 21 ps after its clock
With the shaped reference at vdd/2, the detector flop's effective sampling instant came 16 to 27 ps
after fb crossed mid-rail, so the loop would have settled with dqs_out that much early, beyond the
±8 ps phase error limit on its own. Part of it was the flop's input devices running near threshold
at the reference's common mode. The reference common mode is now lifted (next entry), which cut the
delay to about 5 ps, and `ref_delay`, two inverters on ref ahead of the detector's edge_shaper,
takes out the rest. A second copy on the measurement start keeps the measure interval matched.

## Detector hysteresis stopped lock
In the first closed-loop run at tt the code walked to lock and reversed, but the decisions came in
pairs (late, late, early, early), so four alternating decisions never came and lock was never
declared. At the code nearest the balance point the detector kept whatever it had decided last, for
seven cycles in a row. The reference swings through the flop's evaluation, its low input device
turns off, the StrongARM stalls half way (0.59 V and 0.35 V on its two nodes), and the SR latch
keeps its old state. Two pull-up resistors in bbpd lift the reference common mode to about 0.47 V,
so both input devices stay on. A separate check deck then showed no history dependence within
0.5 ps. Cross-coupling the latch nodes to the tail instead was tried first. It removed the
hysteresis with ideal sources but let the flop's start-up imbalance, not the input, decide with the
real shaper driving it, so it was dropped.

## Coarse retiming latch left half written
The first nand_step retimed sel in one latch written while its input was low. A sweep of the sel
edge in 0.2 ps steps showed that a move landing just before the input rose left the latch half
written (both nodes near 0.3 V), and the narrowest output pulse fell to 50 ps at ss. The retiming
is now master-slave: sel is sampled while the input is high and handed to S while it is low, so S
never moves near an input edge. The narrowest pulse over a full-period sweep is now above 77 ps at
every corner.

## Coarse step short at ff
With a one-fin turn NAND the ff step was 11.3 ps and the ff span 305 ps, under the 312.5 ps limit.
The turn NAND is now two fins like the others, which loads the element input more and gives
16.5 ps at tt and 12.0 ps at ff (span 324 ps at ff).

## Line operating point failed
With the retiming latches in the coarse line, ngspice found no operating point even with gmin and
source stepping. The benches ramp the supply from 0 V, or start with uic, which also exercises
power-up.

## Replica rx copy late against the receiver
The first edge_shaper copied the pad waveform (300 mV differential, 25 ps edges) through kilohm
resistors, and D1' came out 10 ps later than D1, since the rx copy's input kickback lands on a
kilohm source where the pad has 100 ohm. The shaper now has a lower source resistance, three stages
with 6 fF on each output, and a slightly larger swing, and the replica offset is within 0.8 ps at
tt, ss and ff.

## Coarse carry takes one edge with mixed codes
In the first tt loop run, a move between total codes 63 and 64 (coarse 7 fine 7 and coarse 8 fine
0) gave one dqs_out edge at -8.4 ps and one at +22.4 ps, against +5.8 ps before and +8.1 ps after.
The element at the exit takes its new select within half a cycle, while the fine code waits for the
edge leaving the coarse line, so one edge sees the new coarse code with the old fine code. This is
open, and listed.

## Measure array reads zero in the whole deck
In the first measurement runs of the whole `dll_analog`, meas_arm rose and fell as planned but every
q stayed low at tt, ss and ff, so the controller loaded coarse 2 with fine 4. meas_ctrl took its
stop from ref_p through an inverter. The array had been designed against a shaped reference at
vdd/2, but the detector's pull-ups had since lifted the legs to swing only 0.40 to 0.57 V at tt, so
that inverter never switched and no stop came. meas_ctrl now takes a single full-swing ref input,
built like its start input.

## Measure interval short by the shaper delay
With the stop taken from ref_late, ahead of the shaper, and the start from a ref_delay copy on fb,
the array counted 4 at tt against a lock near coarse 7.7, so the load fell 1.2 steps short. The
interval missed the shaper's delay, which the detector sees. The edge_shaper now has a `tap` port at
its second stage, where the shaped edge is still full swing, and it gives meas_ctrl its stop. The
start is fb itself, which leaves out the ref_delay that stands for the detector's own sampling
delay. The replica's shaper copy carries the same tap load. In the loop bench (`signoff sim` of
`loop` at every corner) the measurement then loaded coarse 7, 4 and 12 at tt, ss and ff, and
loop.mcd_code_error was 0.19, 0.44 and 0.19 steps.

## Loaded code walks two elements a cycle
After a load the coarse line reaches the new code about two elements a reference cycle, because
each element retimes its select on the first edge it sees. At ff and 4.8 GHz, in the loop bench's
measurement run, a load of ten steps took seven cycles, one edge before the next update. A load
above about twelve steps, as at 3.2 GHz and ff, would still be walking at the first decision after
it, and that decision would move the code away from lock. dll_ctrl now skips the decision of the update after a load, which costs eight cycles
(lock budget 112 of 128 cycles). The controller smoke bench walks its line model two elements a
cycle and fails a case whose code moves away from the target after the load; without the skip, the
eight cases with loads of 22 and 27 steps fail.

## First decision after the preset was stale
At ff the loop run released reset after four cycles, and the first update read a late decision
left in the detector's retimer from power-up. It counted as the first reversal, so the walk dropped
to one code an update and lock came at cycle 118, too late to hold a filter period in the run. Reset
is now held for ten cycles, so the first update reads a decision made on real edges at the entry
code.

## ff loop dithered over three codes
In the CI run of the earlier design, the ff loop settled on total codes 98, 99 and 100 with
decisions in pairs and never declared lock. At code 99 the detector decided late and early on
alternate cycles, and ck_div reads one decision in eight, an even count, so each visit repeated the
last decision. A fixed-code run of the loop at ff, with the cycles after a late compared to those
after an early, put the detector's memory of its last decision at about 0.02 ps. The fixed-code run
put it on the sampling flop's SR latch, whose pull-ups half open while set_n and reset_n sit near
0.4 V during a slow regeneration. The detector deck later showed that most of it sat in the
StrongARM's pair drains (next notes but one). Code 99 happened to sit within that window of the balance point. Two changes that
shrank the window at ff made it larger at tt and were not taken. After the measure path moved to the
shaper tap, code 99 at ff reads a steady late and the ff loop locks. A code can still land in the
window at some corner or frequency, so this is listed.

## Trim decisions read before they were made
In a scratch copy of the controller that held cal_arm high through the whole trim search, the
Icarus smoke bench counted four decisions a case that were read before span_cal had judged the trim
under test. span_cal's flop is clocked by its own slow path, so the decision for the ref edge just
before ck_div rises lands after that edge (about 134 ps later at tt). cal_arm now rises and falls
with ck_div, so span_cal launches only in the high half of ck_div and its decision sits still for
four reference cycles before the controller reads it.

## Fallback walk stuck at coarse 29
Reading the first draft of fallback mode showed that a walk still seeing early decisions at coarse
29 would block there and raise lock_lost, while a saturated measure-controlled load reaches the
same codes and walks on in fine steps. An early decision at coarse 29 now starts the fine walk
there. The smoke bench's case "fallback to coarse 29, late first" locks in 263 reference cycles.

## A 14-code residual on the lock limit
In the first version of the new smoke bench, whose divider gave the first update 10.5 reference
cycles after reset, a measure-controlled case with a +14.5 LSB residual locked at 129 reference
cycles, over the limit of 128. The overshoot of the two-code walk, the reversal and the four
alternating decisions take six updates, as the plan's lock budget counts. With the first update
8.5 cycles after reset, as the plan's budget takes it, the same case locks at 127. The margin rests
on the start-up delay of stop_sync and div8, which the model takes from their cycle counts.

## Mixed code at a carry, seen again in the model
The real-number model retimes each coarse select on its element's own input and the fine code on
the edge entering the fine line, as the cells do. On a synthetic tt parameter set with the replica
at 65 ps, the loop locked dithering between total codes 63 and 64 at 4.8 GHz, and at each carry one
or two edges took the new fine code with the old coarse code, 15.8 ps early going up and 19.4 ps
late going down. The model's lock check caught it. This is the second review's case S3, still open.

## Stale detector decision after a clock stop
In the model, the last fb edge before a clock stop samples a shaped reference that has already
stopped low, so the retimed decision says early. The first update after the restart reads it and
moves the held code the wrong way, which cost two updates (42 reference cycles to relock at
3.2 GHz instead of 27, within the limit of 48). It is left as it is, and the relock figure carries
it.

## Detector memory hides lock at one latency and not another
In the controller bench closed around the model, a detector whose decision inverts the last one
inside a small window (0.02 ps and 0.5 ps) let the loop lock at the model's own decision latency,
since the window code then saw an odd number of flips before each read. With one more reference
cycle of latency the count was even, each visit repeated the last decision, the loop dithered over
three codes with decisions in pairs (E62 E63 L62 L61), and lock_lost rose at the 56-update
time-out, as in the ff transistor run. Which parity a transistor loop has depends on corner and
frequency, so a controller that reads one decision in eight can't rely on it.

## Coarse delay read off an edge after a move
A short coarse sweep with one edge a code read every odd code 0.25 ps long at ss going up, and
step_max_ps came out 0.05 ps short. After a move at an even element, the first rising output edge
follows a falling edge that still took the old code, so the low pulse before it is one step long or
short, and the line with its fine_line and outbuf load remembers that pulse (0.25 ps late going up
and 0.7 ps early going down at ss, 8 ps early at ss with doubled wires, under 0.1 ps at tt). The
bench now takes each code's delay from an edge whose falling edges before and after took the same
code.

## Coarse delay levels split with doubled wires
At ss with doubled wires the short sweep found 64 delay levels instead of 63 and printed no span or
steps, since edges after power-up and after down moves at even elements sat up to 8 ps from their
code, beyond the 3 ps grouping tolerance. The tolerance is now 0.4 of the run's mean step.

## Isolating the detector's latch left most of its memory
The detector deck (`benches/detector.sp`, previous decisions forced 4 ps either side of the
balance) put the old sampling flop's memory at 0.057 ps at tt. Inverters between the sense nodes
and the SR latch cut it only to 0.042 ps. The StrongARM's pair drains were equalized but never
precharged, so each evaluation began with them about 0.14 mV apart in the direction of the last
decision, and the latch pull-ups gave the other 0.016 ps. The new sampling cell `saff_isolated`
precharges the pair drains to vdd while fb is low and drives the SR latch through two inverters.
With priors forced ±1 ps the window is 0.0011, 0.0125 and 0.0001 ps at tt, ss and ff, against
0.038, 0.125 and 0.018 ps for the old flop.

## ref_delay over-compensated the detector
The detector deck put fb's balance 4.7, 8.2 and 3.0 ps (tt, ss, ff) after a shaper driven straight
from ref, close to the +4.2 ps phase error of the tt loop. The two 4-fin inverters of ref_delay
delayed the shaped edge by about 10 ps at tt, twice the old flop's 5 ps aperture. With the new
flop, whose aperture is 6.8 ps at tt, the second inverter is now skewed to 7 p-fins and 3 n-fins
for a fast rise, which leaves -0.16, +0.10 and +0.06 ps.

## Replica bench lost its ff operating point
An exact copy of span_cal's launch gate on the replica's rx copy (Ngate_n1 above an off Ngate_n2)
left a floating node, and gmin and source stepping failed at ff. The copy ties Ngate_n1's source
to its drain, and the replica bench then gave +0.576 ps at ff.

## The controller aliased a detector that alternates every cycle
With the isolated flop the detector deck still found 0.0125 ps of memory at ss, and the controller
bench showed that any memory that makes the decision alternate every reference cycle hides lock at
one decision latency in two. bbpd now keeps the retimed decision of the cycle before and reports
late only for two late cycles in a row, so an alternating code reads as early at either latency.
The model's detector does the same. The bench's six window cases, at 0.02 and 0.5 ps and with one
more retiming stage, then lock in 74 or 75 reference cycles, where two of them had never locked.

## Path block run found no edge at code 10
The first block run of the closed-loop blocks found no edge at the end of the forward chain at
coarse 10 until 1.18 ns, after the bench had already switched back to the entry point. The select
latches power up at a short code and each element retimes only on its own input edge, so the line
walked up two elements a cycle. The run now sets every element's latch to coarse 10 with `.ic`,
and the line holds 206.7 ps from the first cycle at tt.

## Fine step read too early
Read from the first cycle after a code change, the fine step in the fine block run came out
1.37 ps instead of 1.55 ps at ff (12% short) and 2.03 ps instead of 2.11 ps at tt. A change landing
17 ps before the cout edge had not yet passed the unit's retiming latch and pass gate. The run now
holds each code two cycles and reads the second.

## Measure block run at ss counted 0
The first ss measure block run counted 0 at an 87 ps spacing and 3 at the others. The count was
sampled half a period after the stop, but at ss the flops' outputs rose 108 ps after ref_tap. It is
now sampled one period after the stop.

## A 2 ps time step moved the lock code
In the convergence check of the loop run at tt, a 2 ps ceiling first moved the lock from codes
61/62 at +4.22 ps to 60/61 at +2.57 ps (earlier detector). With the final detector, 2 ps still
differs from 1 ps by 0.48 ps, against 0.21 ps for 1.5 ps, so every transient of the corner script
uses a 1.5 ps ceiling.

## Loop run at ff reversed at its first update
In the loop bench at ff (CI run R2), the first update read a late decision, the fast walk ended
after one step, and the loop walked one code an update from code 86, locking at cycle 124 against
84 at tt. The preset is written into the controller when reset releases, but during reset the line
holds the entry code, where fb at ff lies in the detector's late half cycle, and the new code takes
a few cycles to walk in. The model starts the same way and locks at cycle 123, so the agreement
figure holds (10%). It is left as it is, and the lock time of the loop run at ff carries it.

## Every mismatch seed drew the same offsets
In the first offset runs at tt, seeds 11 and 23 both balanced at −2.70 ps with d1 at 24.10 ps. The
seed had been set with rndseed in each run folder's .spiceinit, which ngspice 45 ignores for agauss,
and the corner header carries a seed option of its own, of which ngspice keeps the first it reads.
Every mismatch deck now puts `.options seed=N` ahead of the header. A two-device deck gives
different draws for two seeds and the same draw for one seed run twice.

## Mismatch spread past ±8 ps
With 15 mV on every device, the offset deck on the earlier cells spread the balance with a sigma of
4.11 ps at tt and placed seed 37 at +8.75 ps. The receiver alone gave 2.75 ps, the detector pair,
the shapers and outbuf about 1 ps each. The receiver's pairs, outbuf and the detector's sampling
pair are now split into repeated instances, each with its own offset. The loop bench at tt then
placed every seed between −4.85 and +3.86 ps.

## Two-fin p copies stalled the receiver
With the receiver's p pair split into eleven two-fin copies, the replica bench found no operating
point at tt and ff (node xrx.ptail), and a detector-deck transient took 5.6 times as long. The n
pair in two-fin copies and the p pair in four-fin copies run normally, so the p pair is six copies
of four fins. One seed still stopped with "timestep too small" at the same node, so the offset,
replica and detector decks start from zero volts.

## Offset read past the end of the run at ss
The first ss offset sweep failed with "lout to fb: no edge follows", since the last lout edge's fb
lands after the stop time when the replica takes 83 ps. Only lout edges with a full period after
them are read.

## Fine ramp did not reach vddl at ss
In an ss fine block run of the first unit-load trim, the 3-fin PMOS driver lifted the ramp only to
0.52 V with seven units on at trim 0, so the step stopped growing with load (2.15 ps at trim 3,
2.13 ps at trim 0). The driver had been sized for the old, lighter units. It is now 10 fins, and
the ss block run gives 2.47 to 3.57 ps a step over trims 7 to 0.

## Trim rails hid part of the load
With rail NMOS of 4, 8 and 16 fins, the tt fine block run gave 1.90 ps a step at trim 7 and
2.35 ps at trim 0, against 2.07 and 2.56 ps with the rails tied to ideal sources. A shared rail
follows the plates of every unit that is on. Each rail NMOS now has four fins for each capacitor
fin of one unit (8, 16 and 32).

## Trim rails switched too slowly for span_cal
In the ss fine bench, seeds 71 and 97 decided late at trims 0 to 3 but early at 4, and four other
seeds were late at 3 but early at 4. The 1-fin first inverters drove up to 48 fins of rail-driver
gate, so a rail took over 100 ps to settle and span_cal judged a trim on moving rails. The first
inverters are now 1, 2 and 4 fins, a rail settles about 40 ps after the trim edge, and every
seed's decisions are ordered by trim.

## Fine bench read the cycles after power-up
In the first tt fine bench, four seeds read a first fine step of 17 to 20 ps with fine 0 16 ps
short, and three read late at trim 0. With uic the coarse head's select latches start at zero, so
the first edge took coarse 1. The sweep deck starts those latches at coarse 2, and the calibration
deck skips two cycles.

## span_cal trimmed one seed to 1.28 coarse steps
span_cal compared one fine span against one coarse element. In a matched ss block run it called a
26.3 ps span short against a 23.7 ps step. Three attempts followed: 0.4 fF on short_out left three
ss seeds late at every trim (ratios up to 1.34); sharing span_cal's first element between the
paths with 1 fF gave 0.865 to 1.284 at tt, 0.817 to 1.228 at ss and 0.883 to 1.268 at ff, seed 83
worst each time, whose two first span_cal elements lay 3.8 ps further apart than matched. A split of
span_cal's error at tt put about 0.74 ps a step in the single element, 0.75 ps in the pair of fine
lines and 0.4 ps in the flop. In the fourth attempt span_cal weighs two fine spans against two
elements, with 1.75 fF on short_out, and the seeds read give 0.867 to 1.115 at tt, 0.811 to 1.123
at ss and 0.875 to 1.170 at ff. It costs 222 devices.

## Coarse select latch lost a move under mismatch
In the fine bench's sweep decks, seeds 41 and 101 at tt and ff and seed 101 at ss never took the
move from coarse 2 to 3 in the main line's head, and seed 101 at ss read a coarse step of 0.04 ps.
When in falls, element 2's slave pass device pulls sample_b low from qb = 0 against the master's
1-fin keeper, the master flips back, q and qb hang near 0.35 V for about 60 ps, and the old select
stays. The retiming passes now write the slave from two sample buffers (1-fin p, 2-fin n), so the
slave never loads the sample latch. In the fine bench of R11 every seed took the move at tt, ss
and ff, all 20 were monotonic with a DNL of at most 0.113 LSB, and the coarse bench at ss gave the
span and narrowest pulse of R5 to the printed digit.

## Calibrator mismatch widened the fine span
With every seed read (R11), the fine bench's trimmed span ratios spread from 0.811 to 1.299 at tt
against 0.874 to 1.210 untrimmed. Seed 157 is short in the main line's coarse step and long in its
fine line (untrimmed 1.210, 1.215 and 1.232 at tt, ss and ff), and span_cal, with its own elements,
fine lines and comparator drawn apart from the main line's, calls its span short and trims it to
1.299 at tt and 1.342 at ss. Runs at tt with mismatch on one group of span_cal at a time put the
sigma of its balance at 1.37 ps, 0.046 in span ratio: long2 and long3 1.10 ps, the fine lines at
full code 0.76 ps, at code 0 0.34 ps, and the saff 0.38 ps. None of it follows the main line's own
coarse step and fine span (sigma 0.075), and one trim step is 0.078, so a fraction of a step of
calibrator error costs a whole step. A model of the search built from those figures gives four
spans against four elements no gain at tt, and a span_cal without mismatch at best leaves the
untrimmed spread. The fix is to calibrate on the main line's own element and fine line. This is
open and listed under fine_span, after four attempts.

## Measurement skipped a stop close behind the start
In a control-cell sweep at ss with doubled wires, meas_ctrl missed every stop from 0 to 15 ps
behind the start (the case of an earlier CI run, where fb led ref_tap by 20.5 ps and the array
counted 7 instead of 0). ready, set by start_e through a three-high pull-up, finished about 17 ps
after ref_d had risen, and a risen ref_d blocks it. Two more inverters on each matched path put
ref_d three stages behind start_e, and the armed latch now takes start_b, so start_e drives ready
alone. The window deck then took every stop from 0 to 40 ps at tt and at ss with doubled wires.

## No common release serves an odd exit at a carry
The carry bench moved sel and the fine code together over one period at the two carries nearest
lock. At tt and 4.8 GHz every release phase gave a mixed edge at element 7, while element 6 left a
window of 26 ps. ss, ff and tt at 3.2 GHz gave the same picture. An edge through an odd exit uses
the select taken when the edge before it passed, a full period earlier, and takes the fine code
270 to 418 ps after that. Two ref-timed retimers of the bus were tried. The first wrote the old
code back through a keeper fed from its loaded output. The second, with its own keeper inverter,
kept a 191 ps window at element 6 but reached the line 86.5 ps after the pad edge, inside element
7's setup. The fine code must lag sel by one period at an even exit and two at an odd one. This is
open and listed.

## Seed placement took a receiver shift as a code move
The first placement moved each seed's dither pair by its whole balance shift. In the tt loop bench
before CI run R5, seed 11's rx and outbuf were 2.35 ps faster than matched while its balance moved
+0.41 ps, so the line had to balance 2.76 ps further on, yet the seed kept the matched pair, and
seed 71 printed −2.67 ps where its codes give −4.05 ps. A slower receiver moves every code's error
and not the pair, so the part of the shift in rx and outbuf now goes straight into the seed's
error and only the rest moves the pair. Worked again from the same run's log, the worst seed at tt
went from −4.85 to −4.93 ps.

## 3.2 GHz loop walked the wrong way first
In a 24-cycle trial of the 3.2 GHz loop at tt from preset 100 (model lock code 108.85), the first
update moved the code down to 98, and the loop then walked one code an update. The first decision
was made while the line still walked in from the entry code, as in the ff loop run of R2, and the
model does the same at tt and ff, holding lock for a filter period at about cycle 172. The 3.2 GHz
loop of make sweep is capped at 256 cycles instead of the loop bench's 220.

## ff loop at 3.2 GHz lost its time step in the receiver
In make sweep (R6), the ff loop run at 3.2 GHz stopped at 4.16 ns with "Timestep too small" at
node xdll.xrx.amp, the receiver's output stage input, with the receiver's pairs split into
repeated instances. The same receiver ran through the ff loop bench at 4.8 GHz and the ff
measurement at 3.2 GHz. This is open and listed, with the earlier operating-point failures of
the split receiver in mind.

## Hold and window benches timed out in CI
In the first CI run of this stage, hold.power_mw and window.missed_stops were not measured at any
corner. Both benches had time-outs of 20 and 15 minutes set from runs on a quiet machine (13 CPU
minutes of block runs and 5 of the hold deck, 11 CPU minutes of the window deck), and under CI's
load they took more than twice as long. Their time-outs are now 45 and 40 minutes, and the fine
bench's 30. The detector deck's bisections after a late and an early decision stop at 75 fs in the
block runs, which needs only the balance, so each block run takes twelve transients fewer.

## Fine runs ended before their last line edge
In make wire2 (R8) at ss, the corner script's fine block run and the fine bench's sweep deck both
failed on their last cycle, "no edge follows" at 7.13 ns and 3.17 ns: with doubled wires the line
edge of the last cycle read lands after that cycle ends, and both runs stopped at its end. Both
now run one cycle past the last cycle read. A rerun of the matched sweep deck at ff with the
longer run gave every ref, cout and lout edge of the shorter run at the same time to the time
step.

## Loop bench ran past its time-out under CI's own load
A clean-clone CI run of the R12 design on 8 cores failed: the loop bench ran past its 55-minute
time-out at tt, ss and ff, so mcd_code, phase_error, lock_tt, lock_corners and model_agreement
gave no value, and the benches took 4,076 s against 2,380 s in R12. For most of that hour 24
ngspice processes shared the 8 cores (the three loop runs, the fine bench's four slots at each
corner, the four ripple parts, and the hold, window and coarse decks), so each loop run got about
a third of a core. The same tt loop bench alone took 24.5 minutes and gave R12's figures to the
digit. Every ngspice run of the benches' scripts now starts through one machine-wide gate
(benches/cores.py) that holds the count of live ngspice processes to the cores the machine gives
CI. The loop run and the block runs are urgent and keep their priority, and every other run waits
while an urgent one waits, and runs at nice 10. The time-outs are set from CI's own load with
twice the wall time in hand, and the ripple bench's kick-free run, which no figure read, is gone.

## Controller missed setup by 0.6 ns behind late
The first flow run of dll_ctrl missed setup at the slow corner by 0.63 ns on 129 endpoints, all
behind the late input, and the repair after the tree could not close it. late comes from bbpd's
retimer on a ref edge, so it is still for only about 145 ps before ck_div rises at ss, and the
controller decoded it through the filter, the code arithmetic and the thermometer decode in the
same cycle. The controller now works out the next state for both decisions from its registered
state, and late only selects between the two in front of the flops. The two RTL versions were
proven equivalent with Yosys (equiv_make, equiv_simple and equiv_induct, 96 of 96 equivalence
cells proven), and the controller bench gave 49 cases and no failures. Flattened, the select was
mapped back into the logic ahead of it and late still passed ten gates, so each bit's select is
now a module (dll_ctrl_pick) that synthesis keeps whole. The load, which decoded meas_q through a
32-step count and an adder into the select compares, now marks the end of the leading run of
meas_q and takes the code and the select straight from that mark.

## Controller outputs missed one ref cycle at the slow corner
The next flow run met setup on every input but missed it by 63 ps on meas_arm, trim and the
other register outputs, which the constraints gave one ref cycle (208 ps) to reach their ports,
and by 89 ps on cal_arm. At the slow corner a register's output takes about 270 ps: 100 ps of
clock tree, 108 ps of the reset flop and the port buffer. The codes and meas_arm are now given two
ref cycles, since the line takes a code by the second ref edge, six ref cycles before the next
update reads it, and meas_q is given one ref cycle more to match. cal_arm gets one and a half ref
cycles, and cal_late as much more, since a scratch run of span_cal alone at ss put its decision
167 ps after its last launch, inside the ref cycle that cal_late is given after the arm.

## Hold repair on late and hold broke their setup
late and hold both change on a rising edge of ref, so each may change as little as 9 ps after
ck_div rises at ss and must settle 145 ps before the next rise. At the slow corner that leaves
every path from them a window of about 100 ps, between the hold time behind 100 ps of clock tree
and the setup time. The flow's repair at both corners took one window for both, the fast corner's
hold repair put delay buffers on branches shared with setup-critical paths, and the routed
layout missed setup by 18 ps at the slow corner with a hold miss of 4 ps beside it. Repairing only
at the slow corner, where both sides bind, with no hold margin, and passing hold through the same
kept select as late, so that every path from either ends in one mux, met both with 9 ps to spare.
The enable on hold is now that select, proven equivalent to the earlier RTL as above. cal_arm then
missed by 7 ps, and the half period that the arm, span_cal's decision and the calibration logic
share was split again from the routed figures (one and three quarter ref cycles for the arm).

## A planted fault stopped applying to the restructured controller
In the clean-clone CI run R17 every row was measured and all but fine_span met, but signoff ended
in SIGNOFF FAIL: the patch of the planted fault filter_run_kept no longer applied to the
controller after its decision logic moved into the generate block that works out both outcomes.
The patch was written again against the new RTL, and the controller bench of a patched copy gave
3 failures in 49 cases, as before. Each fault patch is now tried with patch --dry-run after a
change to the file it patches.

## CI took 89 minutes with the flow and the noise bench added
The clean-clone run R17 kept every loop bench inside its time-out, but took 89 minutes in all.
With eight ngspice runs busy, each ran at about 1.8 times its CPU time alone, so the machine gave
about four and a half cores of work. signoff runs eight benches at a time in row order, so the
window decks started 46 minutes in and ended the benches at 66 minutes, and the four faults then
ran one after another for 23 minutes. The deck benches, which signoff starts itself, also took
the count of ngspice processes to 9 for a moment, since only the benches' scripts pass the gate.
The rerun R18 took 91 minutes, with the same split. Fix (commit 169ab59): every ngspice run,
the deck benches' too, passes the gate of benches/cores.py, which ranks runs (the loop and block
runs first, then the long decks, then the rest at nice 10) and keeps a core for each loop run;
each block run is kept once per deck in build/blocks/, so the model bench reads the loop bench's
and the model fault reruns only the decks its patch changes; and signoff starts every bench at
once (-j 32), leaving the order to the gate. The clean-clone run R19 then took 38.8 minutes and 284 CPU minutes with at most 8 ngspice processes
at once, every figure unchanged, and ci_time and ngspice_at_once left the pending list.

## A corner test failed while the machine was busy
With a signoff run holding all eight cores, the pytest test that has a broken deck stop a long
one beside it failed: the machine-wide core gate let the long deck start and held the broken one
until the long one had ended, so no failure stopped it. The test depended on the load of the
machine it ran on. Fix: the test replaces the gate with an idle one of two cores in a folder of
its own, so both decks start together however busy the machine is. CI runs pytest before signoff,
so CI run R19 did not meet it.

## A sixteen-unit fine line lost edges at ss with doubled wires
The first sixteen-unit fine line added eight units to the eight-unit cell with its driver unchanged.
At ss with doubled wires, code 16 at trim 0, the driver pulled the ramp down to about 0.1 V and it
did not rise again within the low phase, so edges were lost. The coarse line's slow edge into the
driver used up much of the high half period as well. The driver now fires from the latch clock's
second inverter, whose sharper edge also closes the code latches one stage ahead of the driver, and
its PMOS has 28 fins. Code 16 at trim 0 now settles to 90% 91.4 ps after the driver's gate rises,
12.8 ps inside the 104.2 ps half period (scratch deck of the cell, ss, 4.8 GHz, wire 2).

## Controller missed setup by 46 ps with the calibration on the main line
The first controller with the calibration by comparison routed with −46.0 ps of setup slack at the
slow corner (hold +0.3 ps, fast-corner setup +31.6 ps). late fanned out to 87 pick cells, three
buffer levels, ahead of sel_code and first_late. Moving every bit that does not depend on late onto
its own pick gave −45 ps, and driving the outputs from the restore flag alone gave −46 ps.
Scratch flow runs of later versions, not kept as numbered runs, each routed and timed like the flow
bench (static timing of the routed layout), gave: one AND-OR gate from late to each flop behind a
hold mux, −27 ps (late's own paths met, with +12.5 ps of setup and +2.4 ps of hold, but hold passed
two gates behind a four-level buffer tree); kept codes registered as the line takes them, 48 more
flops, −37 ps, because the clock tree grew to 136 ps and the restore flag's mux to the ports missed
by as much; a latch and AND gate that stop the clock under hold, so that hold left every data path,
−74 ps of setup and −105 ps of hold, because the gate put 154 to 178 ps of clock tree ahead of the
flops and the hold repair padded late with a chain of small buffers that then drove 45 picks. The
window of late and hold at the slow corner is fixed, 145 ps before the edge and 9 ps after it, less
the flop's 23 ps of setup and 27 ps of hold, so what decides is how evenly the paths from the two
ports reach the flops.
Fix: late and hold reach each group of six flops through one select gate of their own (keep, take
late, take early) and each flop through one AND-OR gate of three pairs; the kept lock point is kept
as two thermometers, so that each exit bit under a stop is one gate from its flops; each third of
the line codes has a restore flag of its own; and the kept point, which needs lock to change, takes
no hold mux. In a scratch run the slow corner then met setup by 9.9 ps and hold by 7.4 ps, but the
fast corner missed hold by 2.4 ps from meas_q into the exit register, which the slow-corner repair
cannot see. Repairing at both corners met every figure: setup +5.5 ps at the slow corner, hold +5.9
ps at the fast one, 0 route violations (run R23a, static timing of the routed layout, and the same
in CI run R23). The controller bench gave the same 75 cases as before, every case line the same,
with 0 failures, the reset test 0 unknown bits, and the planted filter fault, written again for this
RTL, 3 failures. No equivalence proof was run on this version: the kept point's registers differ in
number from the earlier RTL.

## The measure element's balance load spread it across the corners
The measure element is a nand_step looped on itself, so it always falls on its light loop node
and rises on its heavy one, while a line element takes both directions in turn. Against the line
it then runs short where the PMOS is strong and long where it is weak. With an nfin 1 RVT gate and
0.02 fF on each loop node, the element came out 0.9% long at tt, 3.3% long at ss and 1.7% short at
ff (block runs of make sweep run R25a at 4.8 GHz, schematic, matched devices). Scratch runs of the measure
block deck at tt, ss and ff then tried other loads on the loop node: two RVT fins made every corner
3.5 to 5% long, since each fin adds 4 to 6%; a plain 0.2 fF capacitor gave 14%, 21% and 7% long,
because it scales with cscale and so lengthens the element most at ss; one SLVT fin alone left ff
2.1% short; and an SRAM-threshold gate, which met ff best, was set aside as a device that a logic
block should not need.
Fix: each loop node carries one LVT fin, whose channel charge slows the falling node most at ff,
and one RVT gate held off with its source and drain on vddl, which adds overlap load alone. The
element is now 1.6% long at tt, 3.4% long at ss and 0.4% short at ff, and the load lands within
0.49 steps of the model's lock code at 3.2, 4.0 and 4.8 GHz at every corner (make sweep run
R25b, schematic, matched devices). The ss
part, up to −0.44 step with the rounding, can't be taken out by a load on the loop node without
making ff short again.

## The fine line's delay falls on one edge of the strobe
The hold bench's split by block gave the fine line −4.67 of the −3.39 points of duty cycle that
the path adds at tt, against +0.93 for rx, −0.40 for the coarse line and +0.76 for outbuf (hold
bench at tt, schematic, held code 54). The switched loads slow only the fall of the node ahead of
the restoring stage, so the fine delay lands on the rising edge of lout alone, and the distortion
falls by about 0.84 points a fine code at tt, 1.0 at ss and 0.72 at ff (scratch deck of the fine
line, outbuf and replica over the fine code). Taking one fin off the restoring stage's NMOS (6 to
5) gives back about 1.7 ps of high time at tt, and the bench at the codes it held then gave 2.56,
1.19 and 1.18 points at tt, ss and ff. Stronger skews were tried in the scratch deck (12 p and 4 n
fins: −1.36 at tt and +2.76 at ss; 14 p and 5 n: −2.13, +1.80 and −0.88 at ff; 16 p and 5 n: −1.82
and +2.24), and none holds both tt and ss inside 2%, since ss was held at fine 2 and tt at fine 6.
After ready the controller keeps the lower code of its dither pair at fine 4 to 11, where the
scratch deck puts the whole path at about −0.9 to −7.5 points at tt after the change, so no fixed
ratio can meet 2% over that range.
Fix: the restoring stage keeps 12 p and 5 n fins, and the hold and ripple benches now hold the
model's lock code with fine 4 to 11, which at tt is not the form that the controller keeps after
ready. Meeting 2% needs the fine delay on both edges, a change of the fine line's units, or the
duty-cycle corrector of later work.

## The receiver's tails set its delay under mismatch at slow and cold
At ss, 0.665 V and −40 C the offset deck with offsets on rx alone gave the seeds' balance shifts a
sigma of 10.96 ps, and a scratch deck of rx alone, driven from the pad pair through 100 ohm into
ref's gate load, gave D1 from 44.9 to 72.0 ps against 54.3 ps matched. With offsets on one group
of rx at a time, the p tail gave 7.15 ps, the n tail 7.26 ps, the input pairs 2.54 ps and the
output inverter 0.85 ps (offset deck, schematic, 20 seeds). The RVT tails and pairs sit near
threshold there, so each tail's single 15 mV offset moves the self-bias and D1 by several ps.
Three attempts fell short before the design that was kept (rx-alone deck or offset deck at the
same crossing): splitting the RVT tails into 2-fin copies cut D1's sigma only from 6.36 to 2.52
ps; LVT tails alone gave 2.36 ps with D1 still at 42 ps; and LVT pairs with LVT tails met the sigma
(1.76 ps with offsets on rx, 2.65 ps with offsets everywhere) but moved the matched balance from
−2.60 to −3.65 ps and spread the replica offset over 2.2 ps across the corners, because the rx
copy behind the replica's shaper lagged rx on the pad with an LVT p pair. SLVT pairs with LVT tails
drew 60 to 75 µA at tt.
Fix: LVT tails and n pair, an SLVT p pair, and the output inverter split into 2-fin copies (5 p and
6 n). At the same crossing the offset deck's shift sigma is 0.94 ps with offsets on rx and 1.99 ps
with offsets everywhere (from 8.94), matched D1 is 19.7 ps, and rx's own rise against fall
difference is −0.22 ps (from −6.39). One rx now draws 66.9 µA from vdd at tt and 4.8 GHz, against
28.1 µA before.

## The step response at tt missed the model by 20.6% after the receiver changed
In CI run R28 (commit 8eb9f25) the loop run at tt reversed first 34 cycles after release against
41 in the model, so loop.step_agreement_pct read 20.59 against the specification's 20%, although
the settling areas agreed within 12.4% (schematic and model). Every other row of R28's spec check
passed. The receiver change raised the lock code at tt by about six fine codes, which moves the
preset and the first decision's timing.
Cause, from R28's loop record at tt read against the model's response from the same preset: both
walk 51, 53, 55, 57, 59 with the same errors to within 0.8 ps, but on transistors each code adds
2.31 to 2.33 ps against the model's 2.22 ps, so at code 59 the transistors stand at +1.56 ps and
the model at +0.79 ps, on either side of the balance (+1.13 ps in the model, +1.29 ps in the offset
deck). The transistors turn there; the model goes on to 61 and turns one update later. The codes
in the loop record show why the steps differ: after the hand-over the controller holds coarse 6
and runs fine units 5 to 11, while the fine block run measured only units 1 to 8. The fine line's
step grows along it (the matched fine bench at tt in R28, schematic: 2.01 ps for the first unit at
trim 4, 2.13 ps for the last), and R23 shows the same 5% gap (schematic, 2.17 ps in the loop, 2.06
ps in the block run) without a turn landing between the two.
Fix: the fine block run also holds fine 16 at every trim, and the model takes a step for units 1
to 8 and another for units 9 to 16 (fine_high_ps at each trim). No limit or bench figure changed.
The loop bench at tt (R29, schematic and model) then turned 42 cycles after release on transistors
and 41 in the model, settling areas within 1.4%, and CI run R30 gave 2.38, 5.74 and 10.0% at tt,
ss and ff.
