leidelaylock read-strobe DLL
============================

leidelaylock is the read-strobe delay-locked loop of a DRAM PHY on ASAP7 at 0.7 V. It delays the
system clock so that the read strobe (dqs_out) leaves its output buffer aligned with the clock at
the receiver input, at any clock frequency from 3.2 to 4.8 GHz. The delay is a 32-element NAND
coarse line followed by a switched-load fine line of sixteen units. Eight units add one coarse
step, so the fine codes 0 to 16 cover two coarse steps. The controller keeps the coarse code k and
the fine code f apart, and the delay is that of the total code 8k + f.

A replica of the receiver and the output buffer closes the loop around the line. The loop sets the
line to N·tCK − (D1' + D2'), where D1' and D2' are the replica's copies of the receiver delay D1
and the buffer delay D2, so the forward path D1 + line + D2 comes to N·tCK and dqs_out lines up
with the pad clock.

The loop starts by measurement. After reset a measure array of coarse elements times one clock
period less the replica delay, and the controller loads the coarse code from that count in a
single update (measure-controlled delay, MCD). A bang-bang phase detector then compares the replica
output (fb) with the reference, and the controller walks the total code until the phase dithers
about the balance point and declares lock. A fallback mode, selected by a register bit, skips the
measurement and walks the coarse line up from the entry point. After the first lock the controller
calibrates the fine line on the main line itself. It compares eight fine steps with the
neighbouring coarse step through the main detector, trims the units until the two match, and then
raises ready, from which on you can use the strobe.

Block diagram
-------------

::

    ck_p ──┐                                                   vddl domain
    ck_n ──┴─ rx ──ref──┬──> coarse_line ──> fine_line ──lout──> outbuf ──> dqs_out ──> next stage
                        │      ^ sel[31:0]     ^ fine_th[15:0], trim[2:0]
                        │      |               |          └──> replica: edge_shaper, rx, outbuf ──fb──┐
                        ├──> ref_delay ──> edge_shaper ──ref_p/ref_n──> bbpd (d) <── fb (clock) ───────┤
                        │                   └──ref_tap──> measure_array (stop)                         │
                        │                                 measure_array (start) <── fb ────────────────┘
                        ├──> div8 ──ck_div──> dll_ctrl (RTL) <── late, meas_q[31:0]
    rst_n, ck_stop ──> stop_sync (clocked by ref) ──> div8 reset, dll_ctrl hold;  rst_n ──> dll_ctrl

The receiver (rx) turns the complementary pad clock into the full-swing reference ref. Coarse code k
turns the clock back at element k, and sel[31:0] is a thermometer code with ones from bit k up, so a
code move changes exactly one element. Each element retimes its select bit in a master-slave latch
clocked by its own input, so the select changes only while that input is parked low and a move
never cuts a pulse. A load therefore walks into the line at about two elements a reference cycle.

The fine line is a driver into sixteen switched MOS-capacitor units and a restoring output stage.
Eight units add one coarse step, so the fine codes 0 to 16 cover two coarse steps, and any lock
point has a code both on its own coarse element and on the next one. A fine move carries into the
coarse code only past fine 16 or below 0. fine_th[15:0] is a thermometer code, and each unit
retimes its bit inside the cell while the line input is low. trim[2:0] sets the load of every
unit, and a lower trim adds load and so gives a longer fine step. A unit that is off adds no
trimmed load, so the delay at fine code 0 stays put over the trim range.

The replica passes an edge_shaper, a copy of rx loaded with a dummy of every load on ref, and a
copy of outbuf loaded like the next stage. The outbuf copy sits on vddl like outbuf, so that a
change of vddl alone moves fb with dqs_out and the loop follows it. A second edge_shaper on the reference side feeds the
detector and the measure stop, so the two shaper delays cancel, and ref_delay (two inverters on
ref) cancels the sampling delay of the detector's flop. The detector (bbpd) samples the shaped
reference on fb, retimes the decision on ref, and reports late only after two late cycles in a row.
div8 clocks the controller at ref/8, and stop_sync handles clock stops. The calibration needs no
block of its own, since it compares the main line's fine span with its own coarse step through the
replica and the detector that close the loop.

Supplies and operating range
----------------------------

The analog top has two supplies at the same nominal voltage, each anywhere in the range below.
vddl feeds the coarse line, the fine line, outbuf, the replica's outbuf copy and the measure
elements. vdd feeds the receiver, the replica's shaper and receiver copy, ref_delay and the
reference shaper, the detector, div8, stop_sync and the flops of the measure array. The controller dll_ctrl
is logic, and the power figure leaves it out.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Parameter
     - Range
   * - Clock frequency
     - 3.2 to 4.8 GHz
   * - vdd and vddl
     - 0.7 V ± 5% (0.665 to 0.735 V)
   * - Temperature
     - −40 to 125 C
   * - Resistors and capacitors
     - ± 20% about nominal
   * - Pad clock at ck_p and ck_n
     - complementary, 300 mV differential peak to peak about vdd/2, 25 ps edges, from 100 ohm
   * - Load on dqs_out
     - 8 fF and one INVx4 input
   * - Wire load
     - 1 fF on each net between blocks and 0.15 fF on each local net
   * - Controller clock ck_div
     - ref/8, 400 to 600 MHz

The benches run at three corners of process, supply and temperature, and the margins section
adds the crossings of these ranges and a doubled wire load.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 22

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 0.7 V
     - 25 C
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 125 C
     - 1.2 × nominal
   * - ff
     - fast
     - 0.735 V
     - −40 C
     - 0.8 × nominal

Operation
---------

Measure-controlled start
~~~~~~~~~~~~~~~~~~~~~~~~

While rst_n is low the controller holds the entry point (coarse 2, fine 0, trim 4) and stop_sync
holds div8 in reset. After rst_n is released, stop_sync keeps div8 stopped for a few more reference
cycles, so the controller leaves reset while ck_div is stopped. It then makes one update per ck_div
cycle, the first about eight reference cycles after the release.

The first update arms the measure array. The array starts on an fb edge and stops on the first
reference edge behind it, however close, and counts the coarse elements that fit in the interval, so
the count is in coarse steps at every corner. The second update loads coarse 2 + count with fine 4,
so that a residual of half a coarse step either way needs no carry. The third passes without a
decision while the load walks in, and the controller decides from the fourth on.

The controller then walks the fine code two codes per update until the first reversal, and one
code per update after that. Four alternating decisions declare lock, and from then on a majority
filter moves the code only after three equal decisions in a row. During acquisition the coarse code
stays within 2 and 29 (total code 16 to 248), and after lock it may use the whole line, coarse 0 to
31 (total code 0 to 264). lock rises at the first lock, and the lock-time figures count to it. The
calibration follows, and ready rises when it ends.

Fallback start
~~~~~~~~~~~~~~

With mode_fallback set, the controller does not measure. It starts at the same entry point, adds
one coarse step per update and ignores late decisions until it has seen an early one, because at
the entry point fb can lag ref by less than half a cycle and the first decisions may then say late.
At the first late decision after that it steps back one coarse step and walks the fine line to lock
as above. A walk that still sees early decisions at coarse 29 goes on in fine steps from there. The
calibration then runs as after a measured start.

Calibration
~~~~~~~~~~~

After the first lock, in either mode, the controller sets trim so that eight fine steps match the
coarse step of the element next to the lock point. It compares the two on the main line, through
the replica and the detector that close the loop, so no replica of the line enters the result.

1. The loop dithers on two fine codes, f1 and f1 + 1, at coarse code k, with the reference edge
   between their delays. The controller keeps this lock point, its trim and the search step.
2. It moves for one update to the comparison point (k + 1, f1 − 8) if f1 is 8 or more, else to
   (k − 1, f1 + 8), then for one more update to the other code of the pair, and reads the
   detector at each. Both points differ from the lock point by one coarse step less eight fine
   steps.
3. From k + 1, two late decisions mean that eight fine steps fall short of the coarse step, so trim
   goes down, which adds load to every unit. Two early decisions mean that the span is long, so
   trim goes up. One of each means that the span is within half a fine step of the coarse step.
   From k − 1 the signs swap.
4. The controller returns to the lock point, lets the fine loop follow the trim change until the
   filter reverses, and compares again.

The search starts at trim 4 and moves trim by two codes, then by one, and tries trim 0 with a
fourth comparison only if it is still needed. A comparison that reads one decision of each kind
ends the search. A span that is still short at trim 0, or still long at trim 7, sets cal_fail, and
the loop runs on that trim. As its last step the controller moves the lock point to its form with
the fine code within 4 to 12, so that a drift of about half a coarse step either way needs no
carry. cal_done and ready rise only once the filter has reversed on that form.

In the model, a calibration that ends after one comparison takes 72 to 73 reference cycles from
lock, and one of two to four comparisons takes 144 to 312 cycles (see Measure-controlled and
fallback modes).

Carries
~~~~~~~

In tracking only the fine code moves, and every carry keeps the total code 8k + f. One code past
fine 16 lands on (k + 1, 9), and a two-code step from fine 16 on (k + 1, 10). One code below fine 0
lands on (k − 1, 7), and a two-code step from fine 0 on (k − 1, 6). Two-code steps come only before
the first reversal. Since the calibration leaves the dither pair within fine 4 to 12, a locked loop
carries only after its balance has drifted by most of a coarse step.

Clock stop, reset and loss of lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Raise ck_stop at least four reference cycles before the last pad clock edge, and lower it once the
clock runs again. Two of those cycles pass stop_sync, one lets the line cells take a restored code
on their input's low phase, and one covers the line's own delay. stop_sync holds div8 while ck_div
is low, and hold clears lock and the filter at once. After the clock restarts the filter stays off
until lock is declared again.

A stop after ready keeps every code, trim included, so the loop relocks on the codes it held and
does not calibrate again. A stop during the calibration returns the line to the kept lock point and
its trim. hold sets a restore flag in the controller with no clock, and while the flag is set, sel,
fine_th and trim come from the kept lock point and trim. The first ck_div edge after hold falls
loads those codes into the registers and clears the flag. The loop then relocks on the lock point,
and the search resumes where it stopped.

A reset (rst_n low) returns the codes to the entry point and trim to 4, and the controller measures
and calibrates again after its release.

lock_lost rises after four filtered moves in one direction, after 56 updates without lock, or when
the code sits at a bound with the decisions pushing outward. It stays high until reset. After four
filtered moves in one direction, or at a bound, the controller also drops lock and reacquires from
the code it holds, and a calibration under way goes back to the trim of its kept lock point and
resumes at the next lock. While the loop follows a trim change or settles on the centred form, the
calibration does not apply the rule of four moves in one direction, because a trim change can move
the balance by several codes one way.

What the calibration does to the output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Use the strobe from ready on. Between lock and ready the calibration disturbs dqs_out in two ways.

- A move to or from a comparison point, and the last move to the centred form, change sel and
  fine_th together. The two take effect on different edges, so each such move can give up to one
  dqs_out edge that is a coarse step off (a mixed edge).
- After each trim change the balance moves, and the phase follows it in fine steps until the
  filter reverses again.

After ready the codes move only in fine steps, except at a carry, which can still give one mixed
edge. The model counts the edges around a carry after ready as mixed edges.

Ports and registers
-------------------

Analog top dll_analog
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 8 50

   * - Port
     - Dir
     - Function
   * - ck_p, ck_n
     - in
     - complementary pad clock
   * - dqs_out
     - out
     - delayed strobe into the next stage
   * - sel[31:0] (sel0 to sel31)
     - in
     - coarse exit from dll_ctrl, thermometer code
   * - fine_th[15:0] (fine_th0 to fine_th15)
     - in
     - fine code from dll_ctrl, thermometer code
   * - trim[2:0] (trim0 to trim2)
     - in
     - fine unit load from dll_ctrl
   * - meas_arm
     - in
     - arms the measure array for one measurement
   * - rst_n
     - in
     - reset, to stop_sync
   * - ck_stop
     - in
     - clock-stop request, to stop_sync
   * - ck_div
     - out
     - ref/8 from div8, the controller's clock
   * - hold
     - out
     - from stop_sync, freezes the controller's codes
   * - late
     - out
     - detector decision, high when fb lags
   * - q[31:0] (q0 to q31)
     - out
     - measure array count, a thermometer code, to meas_q[31:0]
   * - vdd, vddl, vss
     - supply
     - receiver and control supply, line and buffer supply, ground

Controller dll_ctrl
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 8 50

   * - Port
     - Dir
     - Function
   * - clk
     - in
     - ck_div
   * - rst_n
     - in
     - asynchronous reset to the entry point, released while ck_div is stopped
   * - hold
     - in
     - clears lock and the filter at once and freezes the codes, and during the calibration
       returns the line to the kept lock point and trim
   * - mode_fallback
     - in
     - register bit, 1 selects fallback mode
   * - late
     - in
     - detector decision, read by the loop and by the calibration
   * - meas_q[31:0]
     - in
     - measure array count
   * - sel[31:0]
     - out
     - coarse exit, thermometer code with ones from bit k up
   * - fine_th[15:0], trim[2:0]
     - out
     - fine code (thermometer, f ones from bit 0) and trim
   * - meas_arm
     - out
     - arms the measurement
   * - lock
     - out
     - high from the first lock until hold, a reset or a loss of lock
   * - lock_lost
     - out
     - loss of lock, high until reset
   * - cal_done
     - out
     - the calibration has ended and the filter has reversed on the centred lock point
   * - cal_fail
     - out
     - the calibration ended with the span out of reach at trim 0 or trim 7
   * - ready
     - out
     - lock and cal_done, the strobe is usable

The controller has one register bit. Everything else that you may want to read is controller
state, visible on its outputs.

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 50

   * - Name
     - Kind
     - Reset
     - Meaning
   * - mode_fallback
     - register bit
     - as set
     - 0 starts by measurement, 1 by the coarse walk. It is read at the first update after the
       release of rst_n, so set it before you release the reset.
   * - coarse code k
     - state on sel
     - 2
     - 0 to 31, ones of sel from bit k up
   * - fine code f
     - state on fine_th
     - 0
     - 0 to 16, the number of ones of fine_th
   * - total code
     - state
     - 16
     - 8k + f, 16 to 248 during acquisition and 0 to 264 after lock
   * - trim
     - state on trim
     - 4
     - 0 to 7, larger trims give a smaller fine step. The calibration sets it, a stop after
       ready keeps it, and a reset returns it to 4.
   * - kept lock point
     - state
     - entry point, trim 4
     - the lock point, its trim and the search step, kept by the calibration for a clock stop
       and driven onto sel, fine_th and trim while the restore flag is set

Performance
-----------

Every figure of this section was measured on this design, with the sixteen-unit fine line and
the calibration on the main line, by the clean-clone CI run R30 (see Runs for every run named
here). The runs R1 to R20 measured the earlier design, whose fine line had eight units and was
trimmed by a calibration replica (span_cal); where a later section quotes them, it says so.

Schematic figures are ngspice 45 transient runs of the transistor netlists with noiseless devices
and estimated wire loads, matched unless the row says mismatch. Mismatch is a 15 mV threshold
offset on every device, drawn from 20 fixed seeds. Model figures come from the real-number model
around the controller RTL in Icarus, whose parameters the corner script measured on transistors at
the same corner in the same run. A noise estimate combines device noise with simulated delay
sensitivities. Flow figures are static timing of the routed controller layout with its extracted
parasitics. The limits are the specification's. Misses are in bold, and stretch rows gate nothing.
Rows not met or not built are in ``signoff/pending``, and CI prints that list.

.. list-table::
   :header-rows: 1
   :widths: 24 12 11 11 11 6 13 12

   * - Row (figure)
     - Limit
     - tt
     - ss
     - ff
     - Run
     - Source
     - Status
   * - coarse_span (coarse.span_ps)
     - 312.5 ps min
     - 448.1
     - 640.0
     - 324.4
     - R30
     - schematic
     - met
   * - glitch_free (coarse.min_pulse_ps)
     - 60 ps min
     - 85.7
     - 76.5
     - 90.7
     - R30
     - schematic
     - met
   * - mcd_lock (model.mcd_lock_cycles), 3.2, 4.0, 4.8 GHz
     - 128 cycles max
     - 75, 83, 67
     - 67, 67, 51
     - 59, 75, 51
     - R30
     - model
     - met
   * - mcd_code (loop.mcd_code_error), 4.8 GHz
     - 1 step max
     - 0.075
     - 0.075
     - 0.175
     - R30
     - schematic
     - met
   * - fallback_lock (model.fallback_lock_cycles), 3.2, 4.0, 4.8 GHz
     - 448 cycles max
     - 171, 123, 91
     - 107, 75, 67
     - 211, 187, 147
     - R30
     - model
     - met
   * - relock (model.relock_cycles), 3.2, 4.0, 4.8 GHz
     - 48 cycles max
     - 27
     - 27
     - 27
     - R30
     - model
     - met
   * - cal_cycles (model.cal_cycles), 3.2, 4.0, 4.8 GHz
     - reported
     - 72, 72, 72
     - 145, 217, 144
     - 265, 241, 240
     - R30
     - model
     - reported
   * - phase_error (loop.phase_error_ps), matched
     - −8 to +8 ps
     - +0.77
     - +1.51
     - +1.29
     - R30
     - schematic
     - met
   * - phase_error (loop.phase_error_ps), 20 seeds
     - −8 to +8 ps
     - −0.11 to +5.08
     - −2.76 to +5.08
     - +0.42 to +3.94
     - R30
     - schematic, mismatch
     - met
   * - fine_monotonic (fine.monotonic), 20 seeds
     - 1
     - 1
     - 1
     - 1
     - R30
     - schematic, mismatch
     - met
   * - fine_dnl (fine.dnl_lsb), worst seed
     - 0.5 LSB max
     - 0.105
     - 0.128
     - 0.134
     - R30
     - schematic, mismatch
     - met
   * - fine_span (fine.span_ratio), 20 seeds and matched, at the trim the controller picks
     - 0.75 to 1.25
     - 0.925 to 1.139
     - 0.889 to 1.063
     - 0.915 to 1.132
     - R30
     - schematic, mismatch
     - met
   * - fine_span_untrimmed (fine.span_ratio_untrimmed), 20 seeds and matched
     - reported
     - 0.947 to 1.139
     - 0.843 to 1.024
     - 1.054 to 1.253
     - R30
     - schematic, mismatch
     - stretch
   * - supply_jitter (ripple.jitter_pp_ps)
     - 10 ps max at tt
     - 5.42
     - —
     - —
     - R30
     - schematic
     - met
   * - power (hold.power_mw)
     - 2 mW max at tt
     - 0.584
     - 0.467
     - 0.796
     - R30
     - schematic
     - met
   * - lock_tt (loop.locked)
     - 1 at tt
     - 1
     - —
     - —
     - R30
     - schematic
     - met
   * - lock_corners (loop.locked)
     - 1
     - 1
     - 1
     - 1
     - R30
     - schematic
     - met
   * - model_agreement (loop.step_agreement_pct)
     - 20% max
     - 2.38
     - 5.74
     - 10.0
     - R30
     - schematic and model
     - met
   * - logic_bench (logic.failures)
     - 0 max
     - 0
     - —
     - —
     - R30
     - model, controller bench
     - met
   * - logic_cases (logic.cases)
     - 8 min
     - 75
     - —
     - —
     - R30
     - model, controller bench
     - met
   * - logic_reset (logic.reset_unknown_bits)
     - 0 max
     - 0
     - —
     - —
     - R30
     - RTL reset test
     - met
   * - flow_setup (flow.setup_slack_ns), worst of slow and fast
     - 0 ns min
     - 0.0055
     - —
     - —
     - R30
     - routed layout, static timing
     - met
   * - flow_hold (flow.hold_slack_ns), worst of slow and fast
     - 0 ns min
     - 0.0059
     - —
     - —
     - R30
     - routed layout, static timing
     - met
   * - flow_violations (flow.route_violations)
     - 0 max
     - 0
     - —
     - —
     - R30
     - routed layout
     - met
   * - random_jitter (noise.rj_rms_ps)
     - 1.5 ps rms max, stretch
     - 0.393
     - 0.525
     - 0.304
     - R30
     - noise estimate
     - met
   * - dcd (hold.dcd_added_pct)
     - 2% max, stretch
     - 1.878 at coarse 7, fine 4
     - **3.703**
     - **7.113**
     - R30
     - schematic
     - **miss**, stretch
   * - replica_offset (replica.offset_ps)
     - −4.5 to +4.5 ps, stretch
     - −1.22
     - −0.32
     - −1.51
     - R30
     - schematic
     - met
   * - edge_error (loop.worst_edge_error_ps)
     - 10 ps max, stretch
     - 1.85
     - 3.12
     - 2.06
     - R30
     - schematic
     - met
   * - trim_zero_shift (fine.trim_zero_shift_lsb)
     - 1 LSB max
     - 0.0042
     - 0.0121
     - 0.0226
     - R30
     - schematic
     - met
   * - measure_stop_window (window.missed_stops)
     - 0 max
     - 0
     - 0
     - 0
     - R30
     - schematic
     - met
   * - fine_monotonic_short (fine_short.monotonic), seed 11
     - 1
     - 1
     - 1
     - 1
     - R30
     - schematic, mismatch
     - met

The rows whose limit applies at tt alone were measured at tt only, except power, whose ss and ff
figures are given for reference. The logic rows are run once, since the controller is logic. The
flow runs once and times the kit's slow and fast Liberty corners itself, and its rows give the
worst of the two in the tt column. cal_cycles is printed beside the lock figures and has no
limit. The last three rows are project rows. trim_zero_shift keeps the delay at fine code 0
within one fine step over the trim range, so that a trim change moves the lock point only
through the fine step. measure_stop_window checks that the measurement takes the first reference
edge from 0 to 40 ps behind its start. fine_monotonic_short reads the fine bench of one seed that
carries the planted fine unit fault (see Planted faults).

The fine_span figures are, for each seed, the span ratio at the trim that the controller RTL
picks in Icarus on that seed's own transistor delays, with the reference edge at its worst place
between the dither pair; every seed ended with cal_fail low. On the earlier design, span_cal
trimmed seed 157 out of the range (1.299 at tt and 1.342 at ss in R12, schematic with mismatch);
on this design seed 157 gives 0.936, 0.913 and 0.927 at tt, ss and ff (R30, schematic with
mismatch).

The open rows have these reasons.

.. list-table::
   :header-rows: 1
   :widths: 18 62

   * - Row
     - Reason
   * - dcd
     - The duty-cycle distortion added from the pad to dqs_out was 1.49% at tt on the cells
       before the receiver's and outbuf's devices were split into repeated instances for
       matching. R5 and R12 gave 2.55, 6.77 and 0.45% at tt, ss and ff on the split cells of the
       earlier design, and R30 gives the figures above on this design, with the pad's duty cycle
       at 45 and 55% at tt giving 1.911 and 1.870%. The hold bench splits the distortion by block
       (section Crossings of the ranges): the fine line's switched loads slow the rising edge
       alone, about 0.7 to 1.0 point a fine code, so no fixed ratio of p to n holds the centred
       codes inside 2%. The hold bench holds the model's lock code with fine 4 to 11, which at
       tt is coarse 7, fine 4. The calibration centres the lower code of the dither pair instead,
       and at tt it keeps coarse 6 with fine 11 and 12, where the row fails. The pending list
       gives the reason (dcd_stretch).

Static phase error
~~~~~~~~~~~~~~~~~~

The phase error is taken from the pad crossing of ck_p and ck_n to dqs_out at vdd/2, and averaged
over one filter period (six updates) after ready. The earlier design's runs read it after lock,
as that design had no ready output. Under mismatch each seed's shift of the detector
balance, found in an open-loop offset deck, is placed on the code grid that the matched loop run
measured, and its phase error is the one at the midpoint of the two codes that the loop would
dither between.

The table and the split by block below were measured on the earlier design, with its eight-unit
fine line trimmed by span_cal.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Static phase error in ps, R12, earlier design
     - tt
     - ss
     - ff
     - Budget
   * - Matched loop run (systematic and quantization)
     - −0.49
     - +0.31
     - −0.32
     - ±2.0 and ±1.5
   * - Sigma of the 20 seeds' phase errors
     - 2.28
     - 3.00
     - 1.77
     - 1.7
   * - Worst seed
     - −4.93 (seed 83)
     - −5.30 (seed 131)
     - −4.16 (seed 83)
     - ±8.0
   * - Fine step at the dither pair
     - 2.18
     - 2.97
     - 1.72
     -

The seeds' sigma includes the whole-code quantization of each placement. It is above its budget
share of 1.7 ps at every corner, while every seed stays within ±8 ps. The split of the mismatch
by block was run only on the earlier, unsplit cells at tt (offset deck alone, R10), where the
receiver and its replica copy gave 2.75 ps, the two shapers 1.01 ps, outbuf and its copy 0.95 ps
and the detector pair 0.92 ps, 4.11 ps together. Splitting the receiver's and outbuf's pairs and
the detector pair brought the whole to 2.09 ps at tt in the offset deck.

.. figure:: lock_transient.png
   :alt: phase error and total code of the transistor loop at tt against the model

   The transistor loop at tt and 4.8 GHz in R2, from preset code 50, nine codes below the model's
   lock code. The upper panel gives the phase error of each dqs_out edge and the lower one the
   total code at each update, with lock marked by the dashed line and the model's response from
   the same preset in grey. R2 ran on the earlier design, with its eight-unit fine line, and on
   the cells before the matching pairs were split.
   ``doc/plots.py`` draws it from that run's folder.

Tuning curves
~~~~~~~~~~~~~

The coarse bench moves the code from 0 to 31 and back with a 4.8 GHz clock running, and reads each
code's delay off an output edge whose falling edges before and after took the same code. The
fine line follows as the coarse line's load, at fine code 0 and trim 4. The plot and the table
below were measured on the earlier design, whose eight-unit fine line loaded the coarse line with
16 fins where the sixteen-unit line loads it with 10. The block runs of R21a gave a coarse step of
16.61 ps at tt on this design.

.. figure:: coarse_tuning.png
   :alt: coarse line delay against coarse code at each corner

   Coarse line delay, line input to output, at every coarse code. The shaded codes 2 to 29 are the
   working codes, and the legend gives the span over them at each corner. The title names the
   run that the plot was drawn from.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Coarse step in ps, R12, earlier design
     - tt
     - ss
     - ff
   * - Smallest over codes 2 to 29 (coarse.step_min_ps)
     - 16.48
     - 23.49
     - 11.88
   * - Largest over codes 2 to 29 (coarse.step_max_ps)
     - 16.70
     - 23.92
     - 12.14

The fine block run of R21a, with matched devices at tt, gives a fine step of 2.702 ps at trim 0,
2.055 ps at trim 4 and 1.553 ps at trim 7, and its path block run puts the line at the entry point
(coarse 2, fine 0, trim 4) at 85.72 ps. Scratch runs of the fine line's own cell deck with matched
devices at 4.8 GHz gave the figures below. Each trim step moves the span ratio (eight fine steps
over one coarse step) by about 0.08, and the delay at fine code 0 moves by at most 0.001 ps over the
trim range at every corner. The cell deck puts the line at coarse 2, fine 0 and trim 4 at 83.8 ps at
tt, against 73.7 ps for the earlier eight-unit line.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16

   * - Fine line cell deck, matched
     - tt
     - ss
     - ff
   * - Fine step at trim 0 to trim 7, ps
     - 2.772 to 1.570
     - 3.344 to 2.128
     - 2.356 to 1.182
   * - Span ratio at trim 0 to trim 7
     - 1.301 to 0.749
     - 1.140 to 0.720
     - 1.519 to 0.782
   * - Worst DNL, LSB
     - 0.122
     - 0.117
     - 0.110

A span ratio of 1 lies inside the trim range at every corner. At trim 0 at ss with doubled wires,
fine code 16 settles to 90% 91.4 ps after the driver's gate rises, 12.8 ps inside the 104.2 ps half
period.

The fine bench sweeps fine codes 0 to 16 at trim 4 on the main fine line behind a five-element
coarse head at coarse 2, for the matched line and for each of the 20 seeds, and then runs the
controller's search on each seed's own delays (see Fine, supply and window benches).

.. figure:: fine_tuning.png
   :alt: fine line delay against fine code, matched line and the seeds' spread

   Fine line delay above fine code 0 at every fine code 0 to 16, from the fine bench of R30 on
   this design's sixteen-unit line. The matched line is drawn at trim 4, and the 20 mismatch
   seeds at trim 4 (shaded). The title names the run.

Both plots are drawn by ``doc/tuning_plot.py`` from the run folder of the CI run R30, on this
design.

Measure-controlled and fallback modes
-------------------------------------

The model compares both modes at the three corners and three frequencies. Each figure is the worst
lock time, in reference cycles from the release of reset, over 100 fixed-seed random start phases.
The model also prints model.cal_cycles, the worst time from lock to ready over the same starts.

On this design the model bench at tt (R21a) gave lock in 51 to 75 cycles in measure-controlled
mode and in 115 to 147 cycles in fallback mode over the three frequencies, a relock in 27 cycles
and a calibration of 72 to 73 cycles. With the controller bench's synthetic tt parameters over
100 starts, the calibration takes 73, 73 and 72 cycles at 3.2, 4.0 and 4.8 GHz. Those parameters
end the search after one comparison, and cases with two to four comparisons take 144 to 312 cycles.

The table below is from R12, on the earlier design with its eight-unit fine line and span_cal.

.. list-table::
   :header-rows: 2
   :widths: 12 11 11 11 11 11 11

   * - Lock cycles, model, R12, earlier design
     - tt
     -
     - ss
     -
     - ff
     -
   * - Frequency
     - MCD
     - fallback
     - MCD
     - fallback
     - MCD
     - fallback
   * - 3.2 GHz
     - 67
     - 163
     - 83
     - 107
     - 51
     - 203
   * - 4.0 GHz
     - 75
     - 139
     - 67
     - 75
     - 75
     - 155
   * - 4.8 GHz
     - 51
     - 107
     - 51
     - 67
     - 83
     - 139
   * - Limit
     - 128
     - 448
     - 128
     - 448
     - 128
     - 448

On the earlier design the measured start locked in at most 83 cycles and the fallback start in at
most 203, both well inside their limits. The fallback walk is longest where the lock code is high,
at ff and 3.2 GHz, and shortest at ss and 4.8 GHz. The relock figure (model.relock_cycles in the
performance table) starts from ready after a measured start, with the codes held through a 1 µs
clock stop, so it does not depend on the mode that reached lock. The earlier design's relock
started from lock, as it had no ready output.

Fallback mode has been measured only in the model. The measure-controlled mode has also run on
transistors, at 4.8 GHz in the loop bench of R12, in the cold start R7 and in the sweep R6, all on
the earlier design, which the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 20

   * - Measure-controlled mode on transistors
     - tt
     - ss
     - ff
   * - 4.8 GHz, R12: count and loaded code
     - count 5, coarse 7, fine 4
     - count 1, coarse 3, fine 4
     - count 10, coarse 12, fine 4
   * - 4.8 GHz, R12: locked codes of the loop run, model lock code
     - 58/59, 58.54
     - 29/30, 29.62
     - 96/97, 96.30
   * - 4.8 GHz, R12: loaded against locked (loop.mcd_code_error)
     - 0.20 steps
     - 0.18 steps
     - 0.43 steps
   * - 3.2 GHz, R6: model lock code, loaded code, error
     - 108.65, 108, −0.08 steps
     - 64.78, 68, +0.40 steps
     - 165.20, 172, +0.85 steps
   * - 4.0 GHz, R6: model lock code, loaded code, error
     - 78.52, 84, +0.68 steps
     - 43.69, 44, +0.04 steps
     - 123.76, 132, **+1.03 steps** (miss)
   * - 3.2 GHz loop from nine codes below the model, R6
     - locked at cycle 124, −0.54 ps, codes 108/109, worst edge 1.62 ps
     - stopped one output edge short of its reading window
     - stopped at 4.16 ns, time step too small in the receiver

``make sweep`` (R6) measured at the entry point and loaded the codes above, against the model's
lock code from block runs at the same corner. At ff and 4.0 GHz the load lands just past one step
from the model's lock code, since the measure element is about 4% short of the coarse step at ff
and the count is high. No 4.0 GHz loop ran, so the load is judged against the model's lock code
there. The 3.2 GHz loop at ss was stopped by its lock rule one output edge before the filter
period that its reading needs, and at ff it lost its time step at the receiver's output-stage
input (xrx.amp). The load at ff and 4.0 GHz and the 3.2 GHz loops at ss and ff are listed in
``signoff/pending``. R6 ran on the tree of the previous stage, before span_cal's last change and
before the coarse elements gained their sample buffers.

On this design ``make sweep SWEEP_ARGS=--no-loop`` (R27, schematic, matched devices) measured at
3.2, 4.0 and 4.8 GHz at tt, ss and ff against the model's lock code from its own block runs, with
the measure element balanced at ff. Every load lands within one step. No 3.2 GHz loop ran in R27.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - R27
     - tt
     - ss
     - ff
   * - measure element over coarse step
     - 1.0153
     - 1.0339
     - 0.9963
   * - 3.2 GHz: model lock code, loaded code, error
     - 110.15, 108, −0.27
     - 64.15, 60, −0.52
     - 168.27, 172, +0.47
   * - 4.0 GHz: model lock code, loaded code, error
     - 80.00, 76, −0.50
     - 43.42, 44, +0.07
     - 126.09, 124, −0.26
   * - 4.8 GHz: model lock code, loaded code, error
     - 59.97, 60, +0.00
     - 29.60, 28, −0.20
     - 98.77, 100, +0.15

The error is made of the count's rounding, up to half a step, the element's ratio times the
count, and the array's offset. At ss the last two make up to −0.44 step, which no load on the
element's loop node takes out without making ff short again.

In the cold start R7 (``make coldstart``) at tt and 4.8 GHz, on the earlier design, one transistor
run of the whole dll_analog went through reset, measurement, load, span_cal's trim search and lock.
Reset was released at cycle 6, the array counted 5 and the controller loaded total code 60 (coarse
7, fine 4). The trim search visited 4, 6, 5 and 4 and kept trim 4. Lock came 51 cycles after reset,
the same as the model's worst of 100 starts, on codes 58/59 with −0.49 ps of phase error and a worst
edge of 1.59 ps. The run took 22.7 CPU minutes and its block runs 12.8.

On this design the cold start R21g (``make coldstart``) runs in two transistor runs at tt and
4.8 GHz, since the calibration lasts a few hundred cycles. The first is the whole dll_analog from
reset until lock has held a filter period, and the second is dll_loop preset at the codes and trim
of the update that raised lock, with the calibration to come, until ready has held a filter period.
The table gives both beside the model on the parameters of the same block runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Whole deck
     - dll_loop
     - Model
   * - Loaded code
     - 52 (6/4)
     - −
     - −
   * - Lock, cycles after reset
     - 75
     - 51
     - 49 (worst of 100 starts 75)
   * - mcd_code_error
     - 0.28 step
     - −
     - −
   * - Trims visited, lock to ready
     - −
     - 4, 6, 5
     - 4
   * - Trim picked, cal_fail
     - −
     - 5, 0
     - 4, 0
   * - Ready, cycles after lock
     - −
     - 240
     - 72
   * - Span error at the picked trim, from the model's parameters
     - −
     - −9.0%
     - −1.0%
   * - Worst dqs_out edge between lock and ready
     - −
     - −19.65 ps
     - −18.02 ps
   * - Edges more than one fine step from the balance, lock to ready
     - −
     - 52 of 240
     - 1 of 71
   * - Phase error after ready
     - −
     - −1.16 ps
     - −0.39 ps
   * - Worst edge after ready
     - −
     - 2.14 ps
     - 1.41 ps
   * - CPU minutes
     - 26.5
     - 30.7
     - 5.6 with the block runs

On transistors the search read trim 4 long at its reference place and settled on trim 5, whose
eight fine steps fall 9% short of the coarse step by the model's parameters. That lies within the
accuracy of one comparison, which reads the span within one fine step, and inside the
specification's 25%. The edges off the balance during the calibration are the moves to and from the
comparison points, which change sel and fine_th together, and the loop's walks after each trim
change. Use the strobe from ready, as Operation describes. The runs took 58 minutes of wall time.

Margins
-------

Doubled wire load
~~~~~~~~~~~~~~~~~

``make wire2`` (R8) ran every row's bench again with every stated wire load doubled, at the three
corners of the main configuration. Those rows are stretch rows and gate nothing. The table gives
each row at wire 1 (R12, the CI run) and at wire 2 (R8), both on the earlier design with its
eight-unit fine line and span_cal. A dash is a figure that R8 could not measure, and misses are in
bold.

.. list-table::
   :header-rows: 1
   :widths: 26 12 26 26

   * - Row (figure)
     - Limit
     - wire 1, tt / ss / ff (R12)
     - wire 2, tt / ss / ff (R8)
   * - coarse_span (coarse.span_ps)
     - 312.5 min
     - 448.1 / 640.0 / 324.4
     - 556.6 / 831.9 / 383.5
   * - glitch_free (coarse.min_pulse_ps)
     - 60 min
     - 86.3 / 76.1 / 91.4
     - 78.9 / **54.5** / 88.0
   * - mcd_lock (model.mcd_lock_cycles, 3.2, 4.0, 4.8 GHz)
     - 128 max
     - 67, 75, 51 / 83, 67, 51 / 51, 75, 83
     - 59, 83, 83, and **40 failed lock checks at 4.0 GHz** / – / 51, 51, 67
   * - fallback_lock (model.fallback_lock_cycles)
     - 448 max
     - 163, 139, 107 / 107, 75, 67 / 203, 155, 139
     - 123, 99, 83 / – / 171, 147, 107
   * - relock (model.relock_cycles)
     - 48 max
     - 43, 43, 43 / 43, 27, 27 / 27, 43, 43
     - 43, 27, 27 / – / 27, 43, 27
   * - lock_corners (loop.locked)
     - 1
     - 1 / 1 / 1
     - 1 / – / 1
   * - mcd_code (loop.mcd_code_error)
     - 1 max
     - 0.20 / 0.18 / 0.43
     - 0.58 / – / 0.05
   * - phase_error (loop.phase_error_ps), matched
     - ±8
     - −0.49 / +0.31 / −0.32
     - −0.74 / – / −0.02
   * - phase_error, 20 mismatch seeds
     - ±8
     - −4.93 to +2.98 / −5.30 to +4.43 / −4.16 to +2.89
     - −5.15 to +4.06 / – / −4.33 to +2.82
   * - edge_error (loop.worst_edge_error_ps)
     - 10 max, stretch
     - 1.59 / 1.82 / 1.18
     - **20.69** / – / 1.02
   * - model_agreement (loop.step_agreement_pct)
     - 20 max
     - 4.4 / 5.1 / 10.0
     - 9.8 / – / **310**
   * - fine_monotonic (fine.monotonic, 20 seeds)
     - 1
     - 1 / 1 / 1
     - 1 / 1 / 1
   * - fine_dnl (fine.dnl_lsb, worst seed)
     - 0.5 max
     - 0.108 / 0.113 / 0.107
     - 0.132 / 0.219 / 0.120
   * - fine_span (fine.span_ratio, 20 seeds)
     - 0.75 to 1.25
     - 0.811 to **1.299** / 0.788 to **1.342** / 0.831 to 1.232
     - 0.944 to **1.454** / 0.872 to **1.532** / 0.939 to **1.367**
   * - trim_zero_shift (fine.trim_zero_shift_lsb)
     - 1 max
     - 0.0003 / 0.0005 / 0.0041
     - 0.0003 / 0.0927 / 0.0036
   * - measure_stop_window (window.missed_stops)
     - 0 max
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - supply_jitter (ripple.jitter_pp_ps), tt
     - 10 max
     - 5.18
     - 5.22
   * - power (hold.power_mw), tt
     - 2 max
     - 0.518
     - 0.546
   * - dcd (hold.dcd_added_pct)
     - 2 max, stretch
     - **2.55** / **6.77** / 0.45
     - 0.33 at tt

At ss with doubled wires R8 first failed in the fine block run and the fine bench, whose last
cycle's line edge landed after the run ended. Both now run one cycle further (see the failure
log, Design failures), and the ss fine bench was run again on the mended bench through
``signoff sim`` (part of R8). The model, loop and hold benches at ss still got no parameters. The
detector block run found its steady balance at −15.25 ps of fb lag, but after an early decision
the balance lay more than 0.42 ps later, outside the ±0.3 ps bracket of its second bisection. At
wire 1 the two lie inside that bracket at every corner. The other misses at wire 2 have these
causes.

- The narrowest coarse pulse at ss is 54.5 ps.
- The fine span spread further. span_cal's mismatch and its centring capacitor set it, and the
  capacitor scaled with the capacitor spread (cscale) and not with the wire load, so its balance
  moved with the wire. Seed 157 ended in cal_fail at ss.
- At tt the lock codes land on coarse carries (39.77 at 4.8 GHz, 55.98 at 4.0 GHz). A mixed edge
  comes 20.69 ps late in the loop run, and the model fails its lock check at 4.0 GHz.
- At ff the loop run's first update reverses ten cycles after release, as in the 3.2 GHz loops,
  and the loop locks at cycle 132 against 67 in the model.

Each of these misses is a row of ``signoff/pending``. The sixteen-unit fine line and the
calibration on the main line are the fix built for the fine span and for the lock codes on
carries, and no doubled-wire run of them is recorded yet.

Crossings of the ranges
~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` (R26, this design) ran each block's shortest bench and the measurement run at
four corners beyond the main three, all at wire 1: slow and cold (ss, 0.665 V, −40 C), fast and
hot at low supply (ff, 0.665 V, 125 C), and passives at the far end of their spread from the
transistors (ss, 0.665 V, 125 C with rscale and cscale 0.8, and ff, 0.735 V, −40 C with 1.2). The
loop bench, with its 20 mismatch seeds, ran at those four, at tt and −40 C, and at tt with vddl at
0.665 V and at 0.735 V while vdd stays at 0.7 V. Every row was met but the stretch row dcd. The
run took 51 minutes on 8 cores beside make sweep R27.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure, R26
     - ss, −40 C
     - ff, 0.665 V, 125 C
     - ss, 125 C, passives 0.8
     - ff, −40 C, passives 1.2
     - tt, −40 C
     - Limit
   * - loop.phase_error_ps, matched
     - −2.58
     - +2.16
     - −0.16
     - +1.25
     - −0.16
     - ±8 ps
   * - loop.phase_error_ps, 20 seeds
     - −3.64 to +2.99
     - −0.90 to +4.55
     - −1.19 to +5.27
     - −1.40 to +3.41
     - −1.04 to +4.32
     - ±8 ps
   * - loop.mcd_code_error
     - 0.075
     - 0.200
     - 0.175
     - 0.200
     - 0.300
     - 1 step max
   * - measure.code_error
     - −0.249
     - +0.139
     - −0.279
     - −0.244
     - not run
     - ±1 step
   * - window.missed_stops
     - 0
     - 0
     - 0
     - 0
     - not run
     - 0 max
   * - coarse.span_ps
     - 566.4
     - 423.9
     - 576.1
     - 354.0
     - not run
     - 312.5 min
   * - replica.offset_ps
     - −0.94
     - −1.06
     - −0.75
     - −1.02
     - not run
     - ±4.5, stretch
   * - fine.span_ratio, 20 seeds
     - 0.895 to 1.047
     - 0.931 to 1.136
     - 0.894 to 1.078
     - 0.941 to 1.140
     - not run
     - 0.75 to 1.25
   * - hold.dcd_added_pct
     - **2.296**
     - **7.778**
     - **4.375**
     - **2.996**
     - not run
     - 2 max, stretch
   * - hold.power_mw
     - 0.464
     - 0.652
     - 0.512
     - 0.694
     - not run
     - 2 max at tt

The loop at tt with split supplies (R26, schematic) locks at +1.28 ps with vddl at 0.665 V and at
+1.44 ps with vddl at 0.735 V, and its 20 seeds lie within −1.87 to +3.79 ps and +0.51 to +4.66
ps. The replica's outbuf copy sits on vddl, so fb follows dqs_out within 0.08 ps over vddl ±5%
(offset deck at tt, scratch runs). What remains is the detector's reading of fb, whose swing is
vddl, against its own vdd-referenced threshold, which moved the balance by −0.73 and +0.46 ps at
the two ends. With the copy on vdd the same scratch runs moved it by +0.28 and −0.53 ps, as the
input of the replica's shaper partly follows lout's swing, so the move was small either way.

At slow and cold the receiver's delay had spread the 20 seeds from −19.4 to +19.6 ps on the
earlier receiver, whose RVT tails sat near threshold. The split of the offset deck by device
group there and the change of rx are in the failure log.

Controller layout and timing
----------------------------

The controller dll_ctrl is taken through the kit's stock OpenROAD flow for ASAP7 by
``flow/run.py``, with the configuration in ``flow/config.mk`` and the constraints in
``flow/constraint.sdc``. Synthesis runs at the slow Liberty corner, since the platform's default
fast corner would leave it blind to the paths that set setup. Timing repair runs at the slow and
the fast corner, with the slow window of late and hold at both, and aims 10 ps past zero in setup
and at zero in hold, since the constraints carry the derate already. The fast corner is repaired
too because meas_q and mode_fallback may change at the edge itself, and their shortest paths
into the exit register missed hold there by 2.4 ps when only the slow corner was repaired. After the clock tree it runs
again from the constraints read anew with the propagated clock (``flow/post_cts.tcl``).
The routed layout is then timed with its extracted parasitics at each corner on its own, with a
5% derate on cells and wires in both directions.

ck_div is ref/8, 1667 ps at 4.8 GHz. The clock is constrained at 1500 ps, which keeps slack for
the duty cycle and jitter of ck_div. A ref cycle is 208.4 ps.

.. list-table::
   :header-rows: 1
   :widths: 20 8 16 10 46

   * - Port
     - Dir
     - Max delay (ps)
     - Min delay (ps)
     - Reason
   * - late, hold
     - in
     - 1355
     - 9
     - Launched on ref, so they hold still for less than one ref cycle around each ck_div edge.
       The window was measured on transistors by ``flow/port_timing.py`` at 145 ps before the
       edge and 9 ps after it at ss. The ff window (125 and 60 ps) is used at the fast corner.
   * - meas_q[31:0]
     - in
     - 1041.9
     - 0
     - settles three ref cycles after meas_arm, which is given two
   * - mode_fallback
     - in
     - 750
     - 0
     - written while rst_n holds the controller
   * - rst_n
     - in
     - 396.6 from the falling edge
     - 0, removal not checked
     - released while ck_div is stopped, one ref cycle ahead of hold
   * - sel, fine_th, trim
     - out
     - 1083.3
     - 0
     - two ref cycles to the port, and retimed in the line cells
   * - meas_arm
     - out
     - 1083.3
     - 0
     - two ref cycles, and taken on meas_ctrl's own edges
   * - lock, lock_lost, cal_done, cal_fail, ready
     - out
     - 750
     - 0
     - read by slower logic

The flow's repair takes the ss window for late and hold at both corners, because setup and hold
through these inputs both bind at the slow corner. The paths from hold to sel, fine_th and trim are not timed.
hold sets the restore flag with no clock, the codes follow it to the kept lock point while ck_div
is stopped, and the line cells take the change on their own input's low phase.

The flow figures below are from R23a, a flow run of this design's controller made like the flow
bench (``python3 flow/run.py``) before the CI run.

.. list-table::
   :header-rows: 1
   :widths: 50 30

   * - Flow figure, R23a (static timing of the routed layout, 5% derate)
     - Value
   * - Setup slack at the slow corner
     - 5.5 ps
   * - Setup slack at the fast corner
     - 50.3 ps
   * - Hold slack at the slow corner
     - 9.3 ps
   * - Hold slack at the fast corner
     - 5.9 ps
   * - Detailed-route violations
     - 0
   * - Area after synthesis
     - 164.1 µm², 111 flops
   * - Instances after routing, without fill
     - 2058, 215.1 µm²
   * - Utilisation of the core
     - 45%
   * - Flow and timing, CPU and wall minutes
     - 10.0 and 6.3

In R23a setup binds at the slow corner on the paths from late and hold, and hold at the fast
corner on meas_q. In R16, on the earlier design, setup bound at the slow corner on cal_arm and on
the paths from late, and hold at the fast corner. late and hold leave every path from them a window of about 100 ps at the slow corner,
between the hold time behind some 100 ps of clock tree and the setup time, and a hold buffer put on
a branch shared with a setup-critical path closes it. Earlier runs of this flow missed for that
reason, as the failure log records. With a route-iteration cap planted in a copy of the flow
configuration, the router left 4 violations and flow_violations caught it.

The controller took its present structure for this timing. late settles only about 145 ps before
ck_div rises at ss, which is too little for the filter, the code arithmetic and the thermometer
decode behind it. The controller therefore works out its next state for both decisions from its
registered state, and late selects one of the two in front of the flops. Each group of six state
bits takes three select lines (keep, take late, take early) from one gate each on late and hold,
and each bit passes a small module of its own (dll_ctrl_pick, one AND-OR gate of three pairs),
which synthesis keeps whole, so that late and hold, which freezes the codes, stay two gates from
the flops however the logic ahead is mapped. The kept lock point is kept as two thermometers, so
that each exit bit shown under a clock stop is one gate from its flops, and each third of the line
codes has a restore flag of its own. The load
takes its coarse code and its select straight from the end of the leading run of ones in meas_q,
with no count or adder. On the earlier design Yosys proved the restructured RTL equivalent to the
RTL before it (equiv_make, equiv_simple and equiv_induct, 96 of 96 equivalence cells proven), and
a controller bench run of it gave 49 cases and no failures. R12 ran on the RTL before the
restructuring and R17 on the restructured one, with the same figures. The controller of this
design, with the calibration on the main line, keeps that structure; its select lines and kept
thermometers came in to close timing (the failure log gives the versions tried), and its
controller bench gave the same 75 cases, every case line the same, as the RTL before them. No
equivalence proof was run on it.

.. figure:: controller_layout.png
   :alt: routed layout of the controller dll_ctrl, routing layers M2 to M7

   Routed layout of this design's dll_ctrl from R23a, drawn by ``flow/layout.py`` from the
   flow's final GDS. Only the routing layers M2 to M7 are drawn, since the cells and the fill would
   hide the wires.

Random jitter
-------------

The random jitter that the path from the pad to dqs_out adds is an estimate from simulated
sensitivities and device noise, not a measured jitter. ngspice has no periodic noise analysis and
its devices are silent in transient, so the noise bench builds the estimate in two parts. One
transient of the path at 4.8 GHz places small charge kicks (10 aC, and 40 aC on ref, lout and
dqs_out) at four points around each node's transition, one kick a cycle, and reads each node's
impulse sensitivity from the shift of the rising dqs_out edge. A .noise analysis at the bias
point of every kick, taken from a kick-free run, gives the noise current of the kicked node. The
product of the squared sensitivity and the noise density is integrated over each transition, and
a fit of each density to a white floor and a 1/f part splits white noise from flicker. Flicker is
integrated from 1 MHz to half the clock (2.4 GHz), because slower wander is a drift of the static
phase. The path is built with a coarse head that exits at element 3 and stands for the whole
line, and its nodes are weighted up to the number of transitions on the lock code's path.

Each corner held the whole code nearest the model's lock code at trim 4, which was 30 at ss and
96 at ff in R15. At every corner the transient carried 49 kicks in 56 cycles and the bias points
took 48 .noise analyses. Doubling one kick's charge on fwd1 doubled its shift within 10% (−0.48% at
tt, +0.01% at ss and −5.54% at ff). These runs and the table below were on the earlier design,
with its eight-unit fine line.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14

   * - Random jitter in ps rms, noise estimate, earlier design
     - tt, R14
     - ss, R15
     - ff, R15
   * - rx (noise.rj_rx_ps)
     - 0.1468
     - 0.1811
     - 0.1170
   * - coarse (noise.rj_coarse_ps)
     - 0.3741
     - 0.4970
     - 0.2944
   * - fine (noise.rj_fine_ps)
     - 0.1246
     - 0.2759
     - 0.04456
   * - outbuf (noise.rj_outbuf_ps)
     - 0.05321
     - 0.08869
     - 0.02828
   * - Total (noise.rj_rms_ps)
     - 0.4242
     - 0.6032
     - 0.3211
   * - White (noise.rj_white_ps)
     - 0.424
     - 0.6029
     - 0.321
   * - Flicker, 1 MHz to 2.4 GHz (noise.rj_flicker_ps)
     - 0.01191
     - 0.01728
     - 0.008823

The coarse line contributes most at every corner, and white noise makes up nearly all of the
total. The worst corner, ss, stays well inside the stretch limit of 1.5 ps rms.

The estimate leaves out the replica, the shapers, ref_delay and the detector, whose noise reaches
dqs_out only through the loop's code, which moves by whole fine steps after filtered decisions. It
also leaves out the divider and stop_sync, which do not time the edge, and the supplies
and the pad clock, which belong to the system. Supply ripple has its own row, supply_jitter.

.. figure:: phase_noise.png
   :alt: phase noise at dqs_out by block

   Single-sideband phase noise that the path adds at dqs_out, by block and in total, at 4.8 GHz.
   It is a noise estimate, drawn by ``doc/noise_plot.py`` from the noise bench of one run. The
   title names the run folder, and each panel names its corner and the code it held.

Known limitations
-----------------

- sel and fine_th still take effect on different edges, so a move that changes both, at a carry or
  at a move to or from a comparison point of the calibration, can give one dqs_out edge with the
  new coarse code and the old fine code. An edge through an odd exit element uses the select taken
  a full period earlier, so no common release phase serves it. After ready such an edge comes only
  at a carry, once the balance has drifted by most of a coarse step. On the earlier design, where
  every fine move past 7 carried, the carry bench counted 8, 8, 6 and 10 mixed edges at tt, ss, ff
  and tt at 3.2 GHz. The loop bench does not force carries.
- The split of the phase error's mismatch budget by block was run only on the earlier cells at tt.
- meas_ctrl takes a stop edge from 2.5 ps ahead of its start (5 ps at ss with doubled wires), a
  margin of 2.5 to 3 ps with matched devices, and the window bench has no mismatch run.
- No transistor run applies the reset to div8 at each ref phase. The model and the controller bench
  take div8 and stop_sync from their cycle counts.
- At ss with doubled wires the first line edge after a down move at an even element comes 8 ps
  early, and whether it reaches dqs_out is not analysed.
- The fine line's delay falls on the rising edge of the strobe alone, so the added duty-cycle
  distortion follows the fine code and misses the stretch limit (see the failure log and
  ``signoff/pending``).

Design notes
------------

Coarse and fine lines
~~~~~~~~~~~~~~~~~~~~~

The coarse line is 32 nand_step elements. The slave latch of each element is written from two
buffers of the sample latch, never from its nodes. A slave that still held the old select once
wrote it back through its pass device into the sample latch's 1-fin keepers under mismatch, and
the move was lost. An element beyond the exit takes S = 1 at once, so the line comes up right from
any power-up state.

The fine line is 187 devices. Its input loads the coarse line with 10 fins (5p + 5n). The driver
fires from the second inverter of the latch clock (sample_b), whose edge also closes the code
latches one stage ahead of the driver, so every unit's bit is settled before the edge reaches the
units. The latch clock's inverters are 5p/5n and 14p/12n fins. The driver has a 28-fin PMOS and
eight repeated 1-fin NMOS devices and is not trimmed. Each unit has a code latch whose gates and
inverter are 1p/1n fins, a 6-fin PMOS switch, a 1-fin clamp, trim capacitors of 4, 8 and 16 fins and
2 untrimmed fins to vss. trim[2:0] drives three trim rails, which hold the source and drain of the
4, 8 and 16-fin capacitors in every unit. The restoring output stage is 12p/6n fins.

Detector
~~~~~~~~

The detector's sampling flop (``saff_isolated``) is clocked by fb and samples the shaped
reference. It precharges its pair drains while fb is low and drives its SR latch through two
inverters, so neither the sense nodes nor the latch keep a trace of the last decision. Two pull-up
resistors in bbpd lift the shaped reference's common mode to about 0.47 V, so both input devices
stay on through evaluation. Two saff stages retime the decision on ref. bbpd reports late only for
two late cycles in a row because a code whose decision alternated every cycle would otherwise show
the same decision at each read, one cycle in eight, and the loop would never see four alternating
decisions. The flop balances with fb about 6.8 ps ahead of the shaped reference at tt, and
``ref_delay``, whose two inverters on ref are skewed for a fast rise, takes that out.

Measure array
~~~~~~~~~~~~~

The measure array times fb against the next shaped reference edge. Its control cell (meas_ctrl)
takes the stop from the shaper's ``tap``, the shaped edge while still at full swing, and the start
from fb itself. The array's elements are coarse-line NAND steps. meas_ctrl passes one start edge
after arm and the first tap edge behind it, however close. Its start and stop paths are four
matched inverter stages each, and the stop side is enabled by the third start stage, so a tap edge
that follows the start by 0 ps, or leads it by up to 2.5 ps (5 ps at ss with doubled wires), is
still taken and counts 0. Fine code 4 of the load covers that lead.

Matching
~~~~~~~~

Mismatch is a 15 mV threshold offset on every device, whatever its size, so matching comes only
from splitting a device into repeated instances. The receiver's p pair is six copies of four fins
and its n pair ten copies of two fins, outbuf's first stage five copies of one fin and its output
stage four copies of five fins, and the detector's sampling pair two copies of one fin. The
receiver's p pair in two-fin copies left ngspice without an operating point, and splitting the
edge shapers slowed the detector deck by half again for about 1 ps of sigma, so they keep their
earlier sizes.

Model
~~~~~

The model in ``model/`` is one SystemVerilog file a block around the controller RTL, run in
Icarus. Edges pass between blocks as numbered events, each delayed by its block's equation. Each
coarse element retimes its select on its own input, as the cell does. The model's parameters are
in ``model.params``, which the corner script writes in its run folder from four block runs at the
corner.

- The closed-loop blocks with codes held at coarse 10 and at the entry point give d1, the line,
  the coarse step and forward delay, d2, the replica, the shaped reference and its tap.
- The fine line read at fine 0, 8 and 16 at every trim gives the delay at fine 0 and the step
  over units 1 to 8 and over units 9 to 16 at each trim. Each unit of the upper half adds about
  3% more than one of the lower half at tt (2.122 against 2.058 ps at trim 4, loop bench run
  R29, schematic), and after the hand-over the controller runs the upper half.
- The measure array with five start-to-stop spacings gives the element delay and the count offset.
- The detector deck gives its balance, at the loop run's 1.5 ps ceiling.

The model asserts that the code stays within its bounds, that sel agrees with the coarse code, and
that from ready on every edge lies within one fine step of the balance while nothing disturbs the
loop. A move to or from a comparison point can give one edge a coarse step off, so the phase is
watched only from ready. The edges around a carry after ready are counted as mixed edges, not as
failures of that assertion.

The model takes the clock-to-output delays of div8 and the controller as zero, so in R2 its
updates fell one reference cycle before those of the transistor loop run. The model ran at 4,900
to 9,900 reference cycles a second in R2, one Icarus process a frequency, while other runs shared
the machine. On the earlier design the model bench ran 100 starts of each mode at each frequency
in about 10 seconds.

Verification
------------

Controller bench
~~~~~~~~~~~~~~~~

The controller bench (``tb/dll_bench.sv``) closes the loop around the model on a synthetic tt
parameter set (``tests/cases/model_tt.params``, round numbers near the tt figures, not a
measurement) and runs 75 cases. On this design all 75 pass with no failed model assertion, the
controller's own bench (``tb/dll_ctrl_tb.sv``) passes its 80 cases, and the reset test finds no
unknown output bit. The cases cover both modes with the first decision early and late at 3.2, 4.0
and 4.8 GHz, load residuals of ±4, ±12 and ±14 codes, the clock stop at each of the eight ref
phases of ck_div at 3.2 and 4.8 GHz, a reset from lock followed by another frequency, a detector
that alternates inside a window of 0.02 and 0.5 ps at two decision latencies, loss of lock by
drift and by a pinned code, the majority filter, and frequency steps while locked.

For the calibration they cover each comparison outcome from k + 1 and from k − 1, lock points at
fine 0, 8 and 16, and the pair 7 and 8 reached by a carry down and by a carry up. They include a
calibration whose answer is trim 0, cal_fail on a span short at trim 0 and long at trim 7, and a
search that ends long at trim 3. A clock stop at each phase of the calibration, with a ck_stop lead
of four reference cycles, relocks in 26 to 27 cycles. A reset during the calibration relocks in
67 cycles, judged against 128 since a reset measures again. The search leaves a residual of ±0.9
fine step with the tt and the ff parameters. A drift of half a coarse step each way after ready
needs no carry, and a drift of 1.5 coarse steps carries once with lock held and no mixed edge.

Loop bench
~~~~~~~~~~

``benches/corner.py loop`` first makes the four block runs, three at a time, and writes
``model.params``. Each bench makes the block runs it reads in its own run folder. The loop and
model benches run all four (path, measure, fine, detector), while hold, ripple, noise and the
measurement bench run only the decks that set the lock code (path, the fine line at trim 4
alone, and the detector's balance). The fine block run reads fine 0, 8 and 16 at each trim. The
detector's block run leaves out the resolve and alternation runs of the detector bench and runs at
the loop run's 1.5 ps ceiling. At tt it put the balance at 6.83 ps at 1.5 ps and at 1 ps, against
6.76 ps at 0.5 ps, one bisection step apart, in 93 CPU seconds against 254.

The loop bench then takes the model's lock code at 4.8 GHz and the model's calibrated trim, the trim
that the model's controller reaches in a calibration started at that lock code. It starts two
transistor runs side by side, one ngspice thread and one folder each. The measurement run is the
whole ``dll_analog`` with the controller released just after its first update, so the next update
loads the count. It stops once the load has settled, after about 14 cycles. The loop run is
``dll_loop`` with the measure array's control cell as its load, preset nine fine steps below the
model's lock code at the model's calibrated trim with cal_done set, so that it tracks without
calibrating and ready rises at lock. Reset is held for ten cycles so that the first decision comes
from real edges. The run stops once ready has held one filter period (six updates, 48 reference
cycles), with a cap of 220 cycles. The corner script reads each raw file as ngspice writes it,
reports the simulated time every 2 ns, and ends the run by that rule, so the result does not depend
on the machine's speed.

loop.phase_error_ps is the mean over the filter period after ready, from the pad crossing of ck_p
and ck_n to dqs_out at vdd/2. loop.mcd_code_error compares the loaded code with the loop run's
locked codes over the same period. loop.step_agreement_pct runs the model from the same preset and
takes the larger relative difference, against the transistors, of the time to the first reversal and
of the area of \|phase error − final phase error\| until lock. The model starts at the same trim. At
ff the preset is applied when reset releases while the line still holds the entry code, so the first
update reads a decision made at the entry point, reverses at once and walks one code an update. The
model does the same, and on the earlier design lock came at cycle 123 in the model and 124 on
transistors.

Beside these two runs the loop bench runs the open-loop offset deck once with matched devices and
once for each of the 20 fixed mismatch seeds, in the same three slots. The deck drives lout from a
25 ps source through 100 ohm into a copy of the fine line's output stage, so lout has the edge rate
it has in the loop, and moves it 0.5 ps later every cycle over ±8 ps. It holds the pad clock, rx,
ref with the loads it has in ``dll_loop``, ref_delay, the shaper, the replica, bbpd, and outbuf into
its next stage, and finds the phase error at which the detector's decision turns, with the seed's
rx and outbuf delays there. The part of a seed's shift that its rx and outbuf add to every code
goes straight into its phase error. The rest moves the balance along the line, and is placed on
the code grid that the loop run measured (its two locked codes and the error of each), so the
seed's phase error is the error at the midpoint of the two codes the loop would dither between
there. loop.phase_error_ps is printed for the matched loop run first and then once a seed.

Every transient of the corner script uses a 1.5 ps ceiling, chosen by the convergence check R3 on
the earlier design's loop run, which the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 10 14 20

   * - Ceiling
     - CPU minutes
     - Newton iterations
     - Lock
     - Codes after lock
     - Phase error
   * - 1 ps
     - 17.5
     - 109,181
     - cycle 84
     - 58/59
     - −1.18 ps
   * - 1.5 ps
     - 13.6
     - 84,149
     - cycle 84
     - 58/59
     - −0.97 ps (0.21 ps off)
   * - 2 ps
     - 11.1
     - 67,060
     - cycle 84
     - 58/59
     - −0.70 ps (0.48 ps off)

Coarse bench
~~~~~~~~~~~~

``benches/coarse.sp`` moves the code one code a period, up and down, so each move meets the clock
at a phase about one element delay later than the last and each sweep crosses the whole period.
The deck prints the measured phase of every move and prints no pulse figure if a sweep leaves more
than a tenth of the period without one. At high codes the edge that a code's delay is read off
entered the line before the new code had reached every element it affects. Waiting for that would
take 51 more periods at ss, counted from the schedule. In schematic runs of both decks at each
corner before R2 (``signoff sim`` of the new deck, scratch runs of the earlier one, which held each
code almost two periods) the delays agreed within 0.03 ps. A lost or added edge at the output
gives min_pulse_ps = 0.

Fine, supply and window benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/fine.py`` runs the matched line and each of the 20 mismatch seeds on one deck, a
five-element coarse head, the main fine line, outbuf into its next stage and the replica. The first
run of each line sweeps fine codes 0 to 16 at trim 4 on coarse 2, and reads the first comparison's
codes on coarse 1, which give the coarse step as well. The matched line adds fine 0 and fine 16 at
every other trim, which give fine.trim_zero_shift_lsb. The controller's search (dll_ctrl in the
harness ``tb/fine_cal_tb.sv``) then runs on each seed's own delays, with the reference just inside
either end of the dither pair at fine 4 and 5. Each later run of a seed simulates only the codes
that its searches stopped on, until both searches end. fine.span_ratio is the span that the last
comparison reads, eight fine steps over the coarse step next to the lock point, at the worse of
the two reference places. fine.span_ratio_untrimmed takes fine 4 to 12 of the sweep over the same
coarse step, and fine.monotonic and fine.dnl_lsb come from the sweep. The log gives each seed's
visited trims, its end trim and cal_fail, and every line's delay at each fine code at trim 4, which
``doc/tuning_plot.py`` draws.

The planted fine unit fault runs on a fine bench of two seeds (fine_short, seeds 11 and 23), whose
project row fine_monotonic_short reads its monotonic flag.

``benches/supply.py ripple`` holds the code nearest the model's 4.8 GHz lock code in
``dll_loop``, with vdd clean and 14 mV peak-to-peak of 50 MHz on vddl. The 96-cycle ripple period
runs as four parts side by side, each starting two cycles early with the ripple phase continued
and running two cycles into the next part, and the bench fails if the shared edges differ by more
than 0.1 ps. Only the first edge after power-up is off, so two settling cycles suffice. The
kick-free run that this bench once made beside the parts is gone, since no figure read it, and the
log gives in its place what a straight line in vddl leaves of the delay.

``benches/supply.py hold`` holds the same code in ``dll_analog``, with the controller's outputs
held by bench sources and its inputs loaded by one INVx1 input each, and averages the power of vdd
and vddl over 16 cycles after 8 settling cycles. dcd_added_pct is the magnitude of the change in
duty cycle from the pad to dqs_out, and its sign is logged.

``benches/window.sp`` drives meas_ctrl and the measure array from the replica and the reference
shaper, moves fb 5 ps earlier against ref_tap every three cycles, for start-to-stop intervals from
0 to +40 ps, arms the array before each interval, and checks that the array took the first tap
edge behind the start and counted within one of the interval over the element delay. Up to R20 the
sweep also ran the intervals of −10 and −5 ps, which no figure read, and the margin of the stop
edge below zero in the pending list comes from those runs.

Carry bench
~~~~~~~~~~~

``benches/carry.py`` holds the fine line's ends on both sides of a coarse carry, then moves across
the carry at release phases spread over one period, with sel and fine_th driven together by bench
sources. It takes carries up from fine 16 and down from fine 0, of one and of two codes, at an even
and an odd exit element, returns each by a move of the fine code alone, and counts the dqs_out
edges of each carry that took a mixed code, against levels read from the held codes. It also times
the design's own release, ck_div from div8 and the controller's outputs through the bridges. It is
a bench of ``benches/list.toml`` for ``signoff sim`` with no row yet.

Planted faults
~~~~~~~~~~~~~~

The planted faults caught in R12, on the earlier design, are the majority filter that keeps its
run count (logic.failures), the measure element with an 11-fin balance gate
(model.mcd_lock_cycles) and the fine unit switched by an NMOS (fine.monotonic 0 on all 20 seeds at
tt, ss and ff, with a DNL of up to 1.91 LSB). On this design the fine unit fault runs on the
two-seed fine bench fine_short, and its row is fine_monotonic_short.

CI time
~~~~~~~

Every ngspice run passes one machine-wide gate (``benches/cores.py``), which counts the live
ngspice processes and starts a run only while fewer than the machine's cores are running. The deck
benches (coarse, replica, detector, window) pass it too, since ``benches/deck.py`` runs each plain
deck through the gate and prints its output for signoff. Runs have three ranks: urgent (the loop
run and the block runs, which set the wall time of the loop and model benches), long (the coarse
and window decks, the hold run and the four ripple parts) and short (the rest). A run waits while
one of a higher rank waits, so the longest runs take the cores first, and every run that is not
urgent runs at nice 10. The loop bench reserves a core for its loop run from its start, while its
block runs and measurement run go first, so that no later run can take that core. signoff starts
up to 32 benches at once (``-j 32`` in the Makefile), and the gate, not signoff's order of rows,
decides which ngspice run takes a free core. Each bench makes the block runs it reads in its own
run folder (see Loop bench).

The clean-clone CI runs of this design, R23 and R24, ended in SIGNOFF PASS with every row met and
all four planted faults caught, and R24 printed every figure of R23 again. R28, after the
crossings work changed the receiver, the measure element, the fine restoring stage and the
replica's supply, failed model_agreement at tt alone; R30, with the model's two fine steps, ended
in SIGNOFF PASS with every row met and all four faults caught, in 37.7 minutes and 261.3 CPU
minutes. Every bench of R30 ended with more than half its time-out in hand, with at most 8 ngspice
processes at once. R32 and R33 (section Runs) ran the same design on a slower machine of this kind
and passed with the same figures, in 82.5 and 90.7 minutes, over CI's bound of 60; the README's
section CI time gives R33's minutes bench by bench. Bringing the CPU minutes down is later work.

The last clean-clone CI run of the earlier design, R19, passed inside CI's bound of 60 minutes and
ended in SIGNOFF OPEN with every failing item on the pending list (fine_span only) and all four
planted faults caught.
The README's section CI time gives its CPU and wall minutes bench by bench and in total, and the
most ngspice processes at once. ``make test`` took 2,310 s, of which signoff's benches took
1,810 s and the four faults 481 s. The loop runs took their cores first. The tt loop run took
837 CPU s, against 924 s alone in R13 and 1,660 s in R17, so each loop bench ended with more than
three times its wall time in hand before its 100-minute time-out.

The time-outs live in ``benches/list.toml``, whose comment gives how they were set: twice each
bench's longer wall time of R32 and R33, which the replica bench's wait at the core gate in R32
(49.1 of 50 minutes at ss) made necessary. Several now lie past CI's hard limit of 120 minutes, so
on this machine a hang of one of them ends at that limit.

The release check R20, ``signoff run signoff/leidelaylock.toml --release -j 32`` on a clean clone of
commit fbc9775 beside shared, with an empty HOME, on 8 cores, ran once and ended in SIGNOFF FAIL. It
must, while any item is open, because the release bars allow nothing on the pending list and
fine_span (1.3416 at ss, seed 157) was open, a part then still to be built (the calibration on the
main line, which this design now builds). Every other row passed, all four planted faults were
caught, and every printed figure came out as in R19 (the fine bench's seeds in another order, as
they end side by side). It took 41.8 minutes (the benches 2,045 s, the faults 464 s) and 309 CPU
minutes. Its census saw 9 ngspice processes at once twice, at 32 and 36 minutes, when two pytest
runs started on the same machine beside it ran the side-by-side failure test, whose two small decks
pass an idle gate of their own. The benches themselves kept to 8. Every row still in
``signoff/pending`` says that it is a part still to be built, and what part, and none is yet put as
out of reach.

CI on a machine of this kind with 2 cores is not yet run. At R19's CPU minutes (see the README's
section CI time) it would need about 142 minutes of wall time at full load, past CI's hard limit of
120, and bringing the CPU minutes toward 200 is later work. The run before R19, R18 (commit
74054a6), took 91 minutes and 609 CPU minutes with 9 ngspice processes at once, since signoff
started eight benches at a time in row order, the deck benches did not pass the gate, and under that
load each ngspice run took about 1.8 times its CPU time alone (see the failure log, Design
failures).

The detector deck is also a bench of its own in ``benches/list.toml``, for ``signoff sim``, but
signoff runs no bench that no row uses, so in CI it runs only as a block run.

Tools and files
---------------

Tools
~~~~~

Besides ``signoff``, the sign-off command, the project needs ngspice 45 with its OSDI loader,
xschem, Icarus Verilog, Verilator, Yosys with its slang frontend, OpenROAD and the OpenROAD flow
scripts under ``$FLOW_HOME``, Python 3 with numpy, scipy and pytest (matplotlib for the plots in
``doc/``, and KLayout's Python module for the layout image), and the ASAP7 kit under
``$PDK_ROOT``.

Commands
~~~~~~~~

The README's section Commands gives ``make sim`` and ``make test``. You can run these targets on
their own, and the sweeps among them run outside CI.

.. list-table::
   :header-rows: 1
   :widths: 24 56

   * - Command
     - What it does
   * - ``make wire2``
     - Runs every bench again with wire loads doubled, outside CI
       (``sweeps/leidelaylock_wire2.toml``)
   * - ``make sweep``
     - Runs the measurement at 3.2 and 4.0 GHz and the closed loop at 3.2 GHz on transistors at
       tt, ss and ff, outside CI, and writes ``build/sweep/sweep.txt``
   * - ``make coldstart``
     - Runs reset, measurement, load and lock on the whole deck at tt and 4.8 GHz, then the
       calibration to ready on ``dll_loop`` preset at those lock codes and trim, beside the
       model from the same parameters, outside CI, and writes ``build/coldstart/coldstart.txt``
   * - ``make model-sweep``
     - Runs the model from 3.2 to 4.8 GHz in 0.05 GHz steps at tt, ss and ff, each corner from
       its own block runs, outside CI
   * - ``make crossings``
     - Runs each block's shortest bench at the crossings of the ranges (slow and cold, fast and
       hot at low supply, passives against transistors), outside CI
       (``sweeps/leidelaylock_crossings.toml``)
   * - ``make logic-bench``
     - Runs the controller bench closed around the model, and the reset test
   * - ``make flow``
     - Takes ``dll_ctrl`` through the kit's OpenROAD flow into ``build/flow``, times it at the
       slow and fast corners and draws ``doc/controller_layout.png``
   * - ``make port-timing``
     - Times late and hold against ck_div on transistors at tt, ss and ff, for the window in
       ``flow/constraint.sdc``
   * - ``make plots RUN=… NAME=…``
     - Draws the tuning curves, the phase noise by block and the controller layout from a
       ``signoff run`` folder

The plots of this datasheet are drawn by committed scripts from named runs: the tuning curves by
``doc/tuning_plot.py``, the lock transient by ``doc/plots.py``, the phase noise by block by
``doc/noise_plot.py`` and the controller layout by ``flow/layout.py``.

Folder layout
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 66

   * - Folder
     - Contents
   * - ``cells/``
     - xschem leaf cells and the ASAP7 device symbols
   * - ``spice/``
     - SPICE levels above the leaf cells, up to ``dll_analog``
   * - ``rtl/``
     - the controller ``dll_ctrl`` and its d_cosim wrapper
   * - ``model/``
     - the real-number models of the analog blocks around the controller RTL
   * - ``tb/``
     - the controller bench closed around the model, the smoke bench and the reset test
   * - ``benches/``
     - ngspice decks, block-run templates, the corner script, its measurement module, the model
       driver and the bench list
   * - ``signoff/``
     - the sign-off configuration, the locked limits and the pending list
   * - ``sweeps/``
     - the doubled-wire configuration and its locked limits
   * - ``doc/``
     - the datasheet, the review table, the failure log, the plots and the scripts that draw them
   * - ``tests/``
     - pytest tests, their cases, and fault patches
   * - ``flow/``
     - the controller's OpenROAD flow, with its configuration and constraints, the script that
       runs and times it, the layout image script and the port-timing deck

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 8 72

   * - Run
     - What ran
   * - R33
     - ``.ci/run`` on a clean clone of commit 32d3c96 (R32's time-outs) beside a copy of shared,
       with a fresh empty HOME, on 8 cores of the same machine, whose cores now took about 2.5
       times R30's CPU minutes: SIGNOFF PASS, 24 of 24 spec items, all four planted faults caught,
       values identical to R32's; 90.7 minutes and 650.2 CPU minutes, with at most 8 ngspice
       processes at once. replica at ff took 56.9 of its 100 minutes, fine at ff 77.5 of 145.
   * - R32
     - ``.ci/run`` on a clean clone of commit ec8a5e2 beside a copy of shared, with a fresh empty
       HOME, on 8 cores of a machine of this kind whose cores took about 2.2 times R30's CPU
       minutes, after the documents' duty-cycle wording alone had changed: SIGNOFF PASS, 24 of 24
       spec items, all four planted faults caught, every figure of the section Performance again;
       82.5 minutes and 580.8 CPU minutes, with at most 8 ngspice processes at once. replica at ss
       took 49.1 of its 50 minutes, nearly all at the core gate.
   * - R31
     - ``.ci/run`` on a clean clone of commit a3d5e24 beside a copy of shared, with a fresh empty
       HOME, on 8 cores, after a rewrite of the fine block run's unit counts with the same
       arithmetic: SIGNOFF PASS, every printed figure of R30 again to the digit, all four planted
       faults caught, 37.1 minutes and 261.2 CPU minutes; fine at ff, the longest bench, took 31.7
       of its 85 minutes, with at most 8 ngspice processes at once.
   * - R30
     - ``.ci/run`` on a clean clone of commit b62fc6c beside a copy of shared, with a fresh empty
       HOME, on 8 cores: SIGNOFF PASS, 24 of 24 spec items, all four planted faults caught, 37.7
       minutes and 261.3 CPU minutes of benches and faults. Every figure of the section
       Performance comes from it.
   * - R29
     - ``make sim`` (the loop bench at tt through ``signoff sim``, schematic and model) on the
       working tree of commit ab3a666 with the fine block run's third code and the model's two fine
       steps: first reversal
       42 cycles after release on transistors and 41 in the model, settling areas within 1.4%,
       loop.step_agreement_pct 2.381, matched phase error +0.767 ps, seeds −0.106 to +5.084 ps,
       10.7 minutes wall and 21.7 CPU minutes.
   * - R28
     - ``.ci/run`` on a clean clone of commit 8eb9f25 beside a copy of shared, with a fresh empty
       HOME, on 8 cores, with the receiver, measure element, fine restoring stage, replica supply
       and hold bench of the crossings work: SIGNOFF FAIL, 23 of 24 spec items, because
       loop.step_agreement_pct read 20.59% at tt against 20% (the failure log gives the cause),
       all four planted faults caught, 38.7 minutes and 269.0 CPU minutes of benches and faults.
   * - R27
     - ``make sweep SWEEP_ARGS=--no-loop`` at tt, ss and ff on commit c065713: measurements at 3.2,
       4.0 and 4.8 GHz, every load within one step of the model's lock code, 37.6 minutes.
   * - R26
     - ``make crossings`` on commit c065713: block benches at four crossings, the loop bench with
       20 seeds at seven (the four, tt at −40 C, vddl at 0.665 and 0.735 V), every row met but the
       stretch row dcd, 51 minutes beside R27.
   * - R25a, R25b
     - ``make sweep SWEEP_ARGS=--no-loop`` before and after the measure element was balanced at
       ff, on the earlier receiver (commits 1959c9a and 0300f84), 13.5 and 13.3 minutes.
   * - R24
     - ``.ci/run`` on a clean clone of commit d8197a1 beside a copy of shared, with a fresh empty
       HOME, on 8 cores, after one controller function was folded into another (flow figures of
       R23a to the digit in a flow run before it): SIGNOFF PASS, every figure of R23 again to the
       printed digit, all four planted faults caught, 37.1 minutes and 253.9 CPU minutes of
       benches and faults.
   * - R23
     - ``.ci/run`` on a clean clone of commit 5a81aa6 beside shared, with an empty HOME, on 8
       cores: SIGNOFF PASS, every row met, the stretch row dcd missed at tt (3.385%), all four
       planted faults caught, 37.0 minutes and 257.5 CPU minutes of benches and faults. It gives
       every figure of the section Performance and the README's tables. Its flow bench gave the
       figures of R23a to the digit.
   * - R23a
     - ``python3 flow/run.py`` on the controller of commit 3bf8f22 (the run was made on a
       working copy whose RTL, constraints and flow configuration differ from it in comments
       only), repaired at both corners: setup slack 5.5 ps at the slow corner and 50.3 ps at the fast one, hold slack 9.3 and
       5.9 ps, 0 route violations, 10.0 CPU and 6.3 wall minutes. Routed layout, static timing.
   * - R22
     - ``.ci/run`` on a clean clone of commit 726a020 beside shared, with an empty HOME, cut off
       when the machine was shut down, so no verdict or census was printed. Its flow bench gave
       setup slack −46.0 ps at the slow corner (hold +0.3 ps), the controller miss that the
       failure log records; the fine_short bench took 28.9 wall minutes at ss and ff against its
       30-minute time-out, which was raised to 60.
   * - R21g
     - ``make coldstart`` at tt and 4.8 GHz on this design: the whole dll_analog from reset to
       lock, then dll_loop from the lock codes through the calibration to ready, beside the
       model. Measure-controlled and fallback modes gives its table. Schematic, 57.2 CPU minutes
       of ngspice.
   * - R21f
     - ``signoff sim sweeps/leidelaylock_wire2.toml loop --corner tt``: the loop bench at tt with
       doubled wires on this design. The model's lock code was 36.86 at 4.8 GHz (calibrated trim
       2), where the earlier design's lock code of 39.77 sat on a carry from fine 7 and gave a
       20.69 ps worst edge. The loop locked at cycle 60 on codes 35 and 36, with no carry, a
       worst edge of 2.69 ps, phase errors over the 20 seeds of −4.08 to +2.88 ps,
       mcd_code_error 0.05 step and step_agreement_pct 20.59 (a stretch row at wire 2, limit
       20). Schematic, 10.8 minutes of wall time.
   * - R21e
     - ``signoff sim`` of the carry bench at tt. At the controller's own release phase every
       forced carry, up from fine 16 and down from fine 0, one and two codes, at the even and
       odd exit elements 6 and 5, gave exactly one mixed edge. Swept over the release phase, a
       carry at the odd element gave up to two, and the even element had a clean window of
       39.1 ps. Schematic, 16.7 CPU minutes.
   * - R21d
     - ``signoff sim`` of the fine bench at ss and at ff on this design. fine.span_ratio lay
       within 0.893 to 1.071 at ss and 0.906 to 1.134 at ff over the 20 seeds, DNL after trim at
       most 0.139 and 0.307 LSB, every seed monotonic, no cal_fail, trim_zero_shift_lsb 0.0093
       and 0.0088. At ff three runs of seed 199 stopped on a too-small time step at the 2 ps
       ceiling and were made again at 1 ps. Schematic with mismatch, 14.5 and 19.8 CPU minutes.
   * - R21c
     - ``signoff sim`` of the loop bench at tt on this design: locked at cycle 84 on codes 53
       and 54 (model lock code 54.28, calibrated trim 4), phase errors over the 20 seeds of
       −5.88 to +2.00 ps, worst edge 2.55 ps, mcd_code_error 0.175 step, step_agreement_pct 7.05.
       Schematic, 14.7 minutes of wall time, the loop run 753 CPU s.
   * - R21b
     - ``make model-sweep``: the model over 3.2 to 4.8 GHz in 0.05 GHz steps, 100 starts each,
       at tt, ss and ff, each corner's parameters from its own block runs. No start failed an
       assertion. The worst figures were mcd_lock_cycles 83, 91 and 75 (tt, ss, ff),
       fallback_lock_cycles 163, 115 and 211, relock_cycles 27 at every frequency, and
       cal_cycles 217, 264 and 265. Model, 11.6 minutes of wall time.
   * - R21a
     - ``signoff sim`` of the model bench at tt on this design, with the sixteen-unit fine line and
       the calibration on the main line, from its own schematic block runs. It gave
       mcd_lock_cycles 51 to 75, fallback_lock_cycles 115 to 147, relock_cycles 27 and
       cal_cycles 72 to 73 over 3.2, 4.0 and 4.8 GHz. Its block runs gave a fine step of 2.702 ps
       at trim 0, 2.055 ps at trim 4 and 1.553 ps at trim 7, a coarse step of 16.61 ps and the
       line at the entry point at 85.72 ps.
   * - R20
     - The release check, ``signoff run signoff/leidelaylock.toml --release -j 32`` on a clean
       clone of commit fbc9775 beside shared, with an empty HOME, on 8 cores. It ended in SIGNOFF
       FAIL with fine_span the only open item, as CI time describes.
   * - R19
     - The CI run of the scheduling that passes every ngspice run through the core gate,
       ``.ci/run`` (``make test`` with ``signoff run``) on a clean clone of commit c4a30c6 beside
       a copy of shared, on 8 cores with nothing else running and an empty HOME. It ended in
       SIGNOFF OPEN with every failing item in ``signoff/pending``, every row but fine_span met
       and all four planted faults caught, and every figure came out as R17 printed it. CI time
       and the README's section CI time give its times.
   * - R18
     - The CI run of the earlier design after the fix of the planted filter fault's patch, ``make
       test``
       with ``signoff run`` on a clean clone of commit 74054a6, on 8 cores with nothing else
       running. It ended in SIGNOFF OPEN, with every row but fine_span met and all four planted
       faults caught. CI time gives its times.
   * - R17
     - The CI run of the restructured controller, ``.ci/run`` on a clean clone, on 8 cores with
       nothing else running. It took 89 minutes. Every row was measured and every row but
       fine_span met, but it ended in SIGNOFF FAIL, because the planted filter fault's patch no
       longer applied to the restructured controller (see the failure log, Design failures).
       The tuning curves, the phase noise plot and the layout image are drawn from this run.
   * - R16
     - ``signoff sim signoff/leidelaylock.toml flow``, the controller flow alone, in 6.2 minutes
       wall and 8.9 CPU minutes, on the RTL and constraints of R17. Four earlier runs of the flow
       missed setup or hold on the way there, as the failure log records.
   * - R15
     - ``signoff sim signoff/leidelaylock.toml noise --corner ss,ff``, in 14.1 minutes wall and
       42.5 CPU minutes with its block runs, of which the noise decks took 5.8.
   * - R14
     - ``signoff sim signoff/leidelaylock.toml noise --corner tt``, in 10.3 minutes wall and
       17 CPU minutes with its block runs, of which the noise decks took 2.2. Its run folder has
       since been emptied, and only its printed figures are kept.
   * - R13
     - ``signoff sim signoff/leidelaylock.toml loop --corner tt``, through the machine-wide ngspice
       gate of ``benches/cores.py`` while other runs shared the machine, in 19.95 minutes wall and
       34.5 CPU minutes. Its run folder is gone, and only its printed figures are kept.
   * - R12
     - The CI run of the earlier design, ``.ci/run`` (``make test`` with ``signoff run``) on a clean
       clone of commit 98eb697 beside a copy of shared, with an empty HOME, on 8 cores with
       nothing else running. It took about 3,110 s in all, of which ``make test`` took 3,102 s
       and ``signoff run`` 2,380 s for the benches and 705 s for the faults. It ended in SIGNOFF
       OPEN with every failing item on the pending list.
   * - R11
     - Scratch runs of the earlier design's last stage. ``signoff sim`` ran the fine bench at tt, ss
       and ff and the
       coarse bench at ss after nand_step gained its sample buffers, and span_cal's calibration
       deck ran at tt with mismatch on one group of devices at a time, over the 20 seeds, with a
       model of the trim search built from those figures.
   * - R10
     - Scratch runs of the previous stage outside signoff, which were the fine bench at each step
       of its four span_cal attempts, the carry bench, the offset deck by block on the earlier
       cells, and the window control-cell sweep.
   * - R9
     - ``make crossings``, each block's shortest bench at four crossings of the ranges, on commit
       ca1d0da beside the last R11 scratch runs of span_cal, in 25 minutes of wall time.
   * - R8
     - ``make wire2``, every bench with wire loads doubled, on commit ecde2a8 beside the R11
       scratch runs of span_cal (one ngspice run at a time), in 54 minutes of wall time. The
       fine bench at ss with doubled wires then ran again through ``signoff sim
       sweeps/leidelaylock_wire2.toml`` on commit ca1d0da, after its decks were made to run one
       cycle further.
   * - R7
     - ``make coldstart`` at tt, on the tree of R6.
   * - R6
     - ``make sweep`` at tt, ss and ff, the measurement at 3.2 and 4.0 GHz and the loop at
       3.2 GHz, on the tree of the previous stage, before span_cal's last change (span_cal is
       idle in these runs after its search) and before nand_step's sample buffers. It ran beside
       CI R5 at the lowest priority, in 141.7 minutes of wall time.
   * - R5
     - The CI run of the previous stage, on commit 5ad2a5f. It took 3,573 s in all and ended in
       SIGNOFF OPEN.
   * - R4
     - The detector deck with bbpd's sampling flop a plain saff, at tt, ss and ff, with the
       previous decisions forced ±1 ps.
   * - R3
     - The time-step convergence check, the loop run at tt from preset 50 for 150 cycles without
       the early stop, at ceilings of 1, 1.5 and 2 ps, on the circuits of R2.
   * - R2
     - An earlier CI run, on the cells before the matching pairs were split.
   * - R1
     - The CI run of the first closed loop, quoted only for its doubled-wire figures.

Every run from R1 to R20 ran on the earlier design, whose fine line had eight units and was trimmed
by span_cal.
