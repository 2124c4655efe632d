Design review
=============

The plan was broken down by concrete cases before any circuit was drawn. The table keeps each
finding with its failing case, its severity, the fix carried into the design, and the figure or
run that covers it. Status says whether the part that carries the fix is built, and whether the
covering figure is measured yet.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The replica's edge shaper adds its delay to fb only, so dqs_out leads by that delay
       (10 to 20 ps) with every other term at zero.
     - high
     - A second, identical edge_shaper on ref feeds the detector and the measure stop, so the
       two shaper delays cancel.
     - replica.offset_ps, loop.phase_error_ps
     - built
   * - R2
     - The replica's rx copy drove one buffer while ref drives the line, detector, divider,
       measure control and calibrator, so D1 - D1' was 4 to 8 ps of one sign at ss.
     - high
     - The rx copy carries a dummy of every ref load, and the outbuf copy's total load, fb's
       own fan-out included, equals the next stage.
     - replica.offset_ps, loop.phase_error_ps
     - built
   * - R3
     - Fallback mode at code 2 starts with fb less than half a cycle behind ref, so the first
       decision is late and the walk stops at once, then runs down to code 0.
     - high
     - The coarse walk ignores late until it has seen early, the code stays within 2 and 29,
       and lock_lost rises without lock in 448 cycles or at a pinned bound.
     - controller bench, model.fallback_lock_cycles
     - built; the controller bench runs both modes with the first decision early and late at
       3.2, 4.0 and 4.8 GHz, and model.fallback_lock_cycles is printed at each
   * - R4
     - A forward-only measure chain counts half steps, and unequal tap loads make the count two
       codes short at ff and 3.2 GHz.
     - high
     - Each measure element passes a forward and a return NAND, line taps carry the same dummy
       sampler input, and start and stop paths are matched.
     - loop.mcd_code_error
     - built; in the loop bench of the CI run the loaded code is 0.20, 0.18 and 0.43 steps from
       the locked codes at tt, ss and ff, at 4.8 GHz only
   * - R5
     - Measuring at fine 4 and loading fine 4 leaves a one-sided residual of 0 to 8 LSB.
     - medium
     - Measure at the entry point with fine 0 and load 2 + count with fine 4.
     - model.mcd_lock_cycles, controller bench
     - built; the controller bench forces residuals of 4, 12 and 14 codes of both signs
   * - R6
     - A clock stop stops ck_div too, so nothing in the controller sees it, and a reset on a
       ck_div edge can leave sel invalid.
     - high
     - stop_sync runs on ref and holds div8 only while ck_div is low, hold clears lock and the
       filter at once, and sel is checked at every update.
     - div8 reset cases, controller bench, model.relock_cycles
     - built; the controller bench stops the clock at each of the eight ref phases of ck_div
       and model.relock_cycles is printed, but no transistor case resets div8 at each phase
   * - R7
     - The exit moves at the divided clock's phase, so the line output can show a runt of one
       step while lock is high.
     - high
     - sel is retimed inside nand_step so it changes only while the element's input is parked.
       A single latch left half written when sel moved just before the input rose, so the
       retiming is master-slave. Under mismatch the slave's pass device wrote the old select
       back into the master's 1-fin keeper, so the slave is written from two buffers of the
       master.
     - coarse.min_pulse_ps, fine bench (every seed takes the coarse move)
     - built
   * - R8
     - At a coarse carry one edge sees the old coarse code with the new fine code.
     - medium
     - fine_th is retimed by the edge leaving the coarse line.
     - loop.worst_edge_error_ps
     - built
   * - R9
     - A 96-cycle loop run shows lock held for at most three updates, so neither the mean
       phase error nor the model comparison is settled.
     - high
     - Start nine fine steps below the model's lock code, run until lock has held one filter
       period, average the phase error over that period.
     - loop.locked, loop.phase_error_ps, loop.step_agreement_pct
     - built
   * - R10
     - The loop deck's CPU time was not counted.
     - medium
     - Measure the real rate and keep a CPU table.
     - the model's rate in the datasheet's section Design notes, Model, and the CI wall time in
       the README's section CI time
     - built
   * - R11
     - A three-step trim search never tries trim 0 and flags a good calibration as failed.
     - medium
     - A fourth decision at the end code, and cal_fail only if the span is still out of reach.
     - controller bench, fine.span_ratio
     - built in the controller; the bench's cases end at trim 0 and on a span out of reach
       (cal_fail), and the fine bench is open

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - With a one-hot exit, moving from element 10 to 9 changes two elements at slightly
       different times. An edge between them passes both unselected and dqs_out loses a
       pulse, while the narrowest-pulse figure still passes.
     - high
     - sel is a thermometer code, so a move changes one element only. The coarse bench counts
       output edges and prints a narrowest pulse of 0 when one is lost, and sweeps the moment
       of the move over the clock period.
     - coarse.min_pulse_ps
     - built
   * - S2
     - The loop runs with matched devices, yet D1 - D1' and the detector offset under 15 mV
       device mismatch reach about 3.7 ps and 2.6 ps at three sigma.
     - high
     - Run the replica path, shapers and detector over the fixed mismatch seeds and add each
       seed's offset to the locked error.
     - loop.phase_error_ps with mismatch seeds
     - built; the loop bench prints the phase error of each of the 20 seeds at every corner
       (R5)
   * - S3
     - At a coarse carry, element 9 takes its new select at once while the fine code waits for
       the next edge to leave the line, so one edge sees (10,7) and is 7 LSB late.
     - medium
     - Release sel and fine_th from one ref-timed event, and force carries both ways in the
       loop bench.
     - loop.worst_edge_error_ps with forced carries
     - open. The carry bench showed that no common release serves an odd exit element, whose
       edge uses the select taken a full period earlier: mixed_edges 8, 8, 6 and 10 at tt,
       ss, ff and tt at 3.2 GHz. The fine code must lag sel by one period at an even exit and
       two at an odd one. With doubled wires (make wire2) the tt lock codes sit on carries, and
       the loop run's worst edge came 20.69 ps late
   * - S4
     - rst_n reaches only stop_sync, so the controller cannot tell a reset from a clock stop
       and keeps its code after a reset at a new frequency.
     - high
     - dll_ctrl has its own asynchronous rst_n, released while ck_div is stopped, and hold
       serves clock stops only.
     - controller bench case with a reset from lock at a new frequency
     - built; the controller bench resets a locked loop and locks again at another frequency,
       both ways between 3.2 and 4.8 GHz

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R12
     - The first loop's CI took 100 minutes with three benches, and the planned benches with
       their doubled-wire twins would take about 90 minutes on eight cores.
     - high
     - Doubled-wire rows move to a recorded sweep, the loop bench runs its transistor runs side
       by side, the coarse bench is cut to one settled edge a code, and a convergence check
       chooses the time-step ceiling.
     - the measured CPU table and CI wall time in the README
     - built; the clean-clone CI run R19, with every ngspice run through the core gate, took 38.8
       minutes and 284 CPU minutes on eight cores
   * - R13
     - The detector's flop kept about 0.02 ps of its last decision, so a code inside that window
       decided late and early on alternate cycles and the loop dithered without lock.
     - high
     - The sampling flop precharges its pair drains and drives its latch through inverters
       (saff_isolated), and bbpd reports late only for two late cycles in a row, so an
       alternating code reads as early at any decision latency.
     - detector bench (window_ps, alternations) at every corner, controller bench window cases
     - built
   * - R14
     - Matched devices gave +4.2, +4.7 and +2.0 ps, leaving too little of the ±8 ps for
       mismatch at 2.6 sigma.
     - high
     - Centre the systematic part within ±2 ps, then split critical devices.
     - loop.phase_error_ps for every seed at every corner
     - built; the receiver, outbuf and detector pairs are split into repeated instances (R5)
   * - R15
     - Only 4.8 GHz had run on transistors.
     - medium
     - Recorded make targets at 3.2 and 4.0 GHz, model rows at three frequencies.
     - make sweep, model.*_cycles
     - built; make sweep recorded as R6
   * - R16
     - The loop bench loaded the kit's OSDI file from a literal path.
     - medium
     - Build the path from PDK_ROOT.
     - CI
     - built
   * - R17
     - Adding a seed's offset to the matched figure keeps the matched run's quantization.
     - medium
     - Place each seed's balance on the loop run's code grid.
     - loop.phase_error_ps for every seed
     - built; the part of a seed's shift in rx and outbuf is added to every code, and only the
       rest moves the dither pair
   * - R18
     - A preset three codes from a rough estimate leaves no phase step to compare.
     - high
     - Preset nine fine steps below the model's lock code, start the model the same distance
       from its own, judge mcd_code_error against the loop run's locked codes.
     - loop.step_agreement_pct, loop.mcd_code_error
     - built
   * - R19
     - A 12 or 14 LSB residual reaches the 128-cycle limit, and trimming the driver moves fine
       code 0 by about two codes.
     - medium
     - Arm the measurement on the first update after reset, trim the unit load.
     - controller bench residual cases, model.mcd_lock_cycles
     - built; the fine line trims the unit load, and fine code 0 moves by under 0.005 of a step
       over the trim range with matched devices (fine.trim_zero_shift_lsb)
   * - R20
     - The replica counted span_cal as a nand_step input on ref.
     - low
     - Size the dummy from span_cal's launch gate.
     - replica.offset_ps
     - built, and later removed with span_cal and its dummies on ref (R22)
   * - R21
     - The measurement skipped a stop edge 20.5 ps behind the start at ss with doubled wires.
     - medium
     - Take every stop edge from zero lead, and sweep the interval from 0 to 40 ps.
     - a measure bench at each corner, make wire2
     - built; meas_ctrl's matched paths are four stages each, and the window bench takes every
       stop from 0 to 40 ps (window.missed_stops), at wire 1 in CI, with doubled wires in
       make wire2 and at the four crossings of make crossings

Review of the margins
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R22
     - In the fine bench at tt over the 20 seeds the untrimmed span ratio stays within 0.874 to
       1.210, inside the row at every corner, but span_cal's own mismatch (sigma 0.046) adds to
       the main line's (0.075). Seed 157 trims to 1.299 at tt and 1.342 at ss, to 1.532 with
       doubled wires and to 1.32 to 1.35 at three crossings, so the calibration fails the row,
       not the line.
     - high
     - Calibrate on the main line. With sixteen fine codes the controller weighs eight fine steps
       against the neighbouring coarse step through the main detector, and span_cal goes.
     - fine.span_ratio for every seed at every corner in CI, make wire2 and make crossings, and
       controller bench cases for each comparison outcome, the end codes and cal_fail
     - built. The fine line has sixteen units, the controller calibrates by comparison and
       span_cal is gone. The controller bench cases pass (75 of 75). In the CI run R23
       (schematic, mismatch) fine.span_ratio, at the trim the controller picks on each seed's
       own delays, is 0.889 to
       1.109 at tt, 0.893 to 1.071 at ss and 0.906 to 1.134 at ff over the 20 seeds and the
       matched line, every seed with cal_fail low. make wire2 ran only its tt loop on this
       design (R21f), and make crossings has no run on it (wire2_fine_span and
       crossings_fine_span stay pending)
   * - R23
     - With doubled wires at tt and 4.8 GHz the lock code is 39.77, so the dither crosses from
       fine 7 onto the next coarse element. sel and fine_th act on different edges, and the loop
       run's worst edge is 20.69 ps. At 4.0 GHz the model locks on 55.98 and fails its own lock
       assertion 40 times, and at tt and 3.2 GHz the same showed as edges of +15.2, +19.5 and
       −12.3 ps (S3).
     - high
     - Sixteen fine codes, with a carry only past fine 16 or below 0 and into the middle of the
       range, so that a locked dither never carries.
     - loop.worst_edge_error_ps at a lock point forced onto a former carry, the carry bench's
       mixed edges a carry, and the model's lock assertion at 3.2, 4.0 and 4.8 GHz
     - built. The fine line has sixteen units and the controller carries only past its ends. In
       the controller bench a drift of 1.5 coarse steps carries once with lock held and no
       mixed edge. In R23 loop.worst_edge_error_ps is 2.55, 2.63 and 1.58 ps at tt, ss and ff
       (schematic), and the model ran every start with no failed assertion at every corner, as
       it did over the 0.05 GHz sweep R21b (model). The carry bench at tt (R21e, schematic) gave
       one mixed edge a carry at the controller's release phase and up to two at an odd element
       over the phases. make wire2 at tt (R21f, schematic) locked at code 36.86 with trim 2, off
       the former carry, with a worst edge of 2.69 ps
   * - R24
     - The hold bench adds 6.77% of duty-cycle distortion at ss, 2.55% at tt and 7.10% slow with
       passives low. Both strobe edges sample data, so at 4.8 GHz 6.77% takes 14 ps from one
       half of every data eye.
     - medium
     - Find which blocks add it, rise against fall through rx, the NAND line, the fine line and
       outbuf, and balance them. The duty-cycle corrector of later work takes out the rest.
     - hold.dcd_added_pct at every corner, with the share of each block
     - built, row missed (stretch). The hold bench prints the split by block and holds the
       model's lock code with fine 4 to 11, which at tt is not the form that the controller
       keeps after ready. The fine line adds most, about 0.7 to 1.0 point a fine code on the
       rising edge alone, and one fin off its restoring stage's NMOS was the cheap balance.
       make crossings R26 gave 2.30 to 7.78% (schematic); the rest needs the
       fine delay on both edges or the duty-cycle corrector
   * - R25
     - In make sweep at ff and 4.0 GHz the measure element is about 4% shorter than the line
       element, the count of about 15 reads high, and the load lands 1.03 steps from the lock
       code, beyond the one step that the specification allows. The CI row at 4.8 GHz sees only
       0.43.
     - medium
     - Balance the measure element against the line element at ff, where its error weighs most.
     - the measurement at 3.2 and 4.0 GHz at every corner in make sweep, and measure.code_error
       in make crossings
     - built and met. The element ratio is 1.015, 1.034 and 0.996 at tt, ss and ff, and make
       sweep R27 loaded within −0.52 to +0.47 steps at 3.2, 4.0 and 4.8 GHz at every corner
       (schematic); measure.code_error in make crossings R26 is −0.28 to +0.14
   * - R26
     - make sweep gave no 3.2 GHz loop figure at ss or ff. At ss the run's own lock rule stopped
       it one edge before the filter period that its reading needs, and at ff ngspice stopped at
       4.16 ns with the time step too small at the receiver's amp node.
     - medium
     - Run on to the reading's last edge, and find and mend what stalls the receiver at ff, be it
       a bench edge, an initial condition or the cell.
     - the 3.2 GHz loop at tt, ss and ff in make sweep
     - open, not built in this change. The run to the last edge and the mend at ff are still to
       be built
   * - R27
     - make wire2 wrote no parameters at ss. After an early decision the detector's balance lay
       0.42 ps from the steady one, outside the ±0.3 ps bracket of the second bisection, so the
       model, loop and hold rows at ss went unmeasured.
     - low
     - Widen the bracket when the first one holds no crossing, and report the shift found.
     - every doubled-wire row at ss in make wire2
     - open, not built in this change. The detector block run that widens its bracket is still
       to be built

Review of the revised fine range and calibration
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R28
     - With doubled wires at tt and 4.8 GHz the balance is at total code 39.77. The load (5, 4)
       walks down and carries to (4, 7), and the loop locks on fine 7 and 8. The comparison then
       needs (k − 1, 15) and (k − 1, 16), and with fifteen switched units code 16 does not
       exist, so the comparison reads one way only or the code wraps and the search trims the
       wrong way (1.18 where 1.02 could be reached). Every carry leaves a dither on this pair.
     - high
     - Switch all sixteen units, so that the fine code runs from 0 to 16, and keep the total code
       at a carry. One code past 16 lands on (k + 1, 9), one below 0 on (k − 1, 7), and a
       two-code step from fine 0 on (k − 1, 6).
     - controller bench cases with the pair 7 and 8 reached by a carry up and by a carry down,
       and with lock points at fine 0 and 16
     - built. The fine line has sixteen units and the controller carries as the fix says. The
       cases pass in the controller bench of this design (75 of 75)
   * - R29
     - At tt and 4.8 GHz the loop locks on (7, 2) and (7, 3), and the first comparison moves to
       (6, 10), which changes sel by one element and fine_th by eight units, still on different
       edges. One edge sees (6, 2), 17.6 ps early, or (7, 10), 15.6 ps late, and up to eight such
       edges come in a calibration (22 to 26 ps at ss). The model's assertion that lock holds
       the phase within a fine step would fail in ordinary starts, and a loop bench that reads
       just after lock would read during the calibration.
     - high
     - lock keeps its meaning for the lock-time rows, and a new output ready (lock and cal_done)
       says when the strobe is usable. The model's phase assertion and the loop bench's reading
       start at ready, the CI loop run presets trim and cal_done, and the datasheet states what
       the calibration does to the output.
     - model figures with no failed assertion at every frequency and corner, the loop bench
       reading after ready, and model.cal_cycles
     - built. The controller has ready, the model asserts the phase from ready, the loop run is
       preset at the model's calibrated trim with cal_done set and reads from ready, and the
       datasheet's section Operation says what the calibration does to the output.
       In R23 model.cal_cycles is 72 to 73, 144 to 145 and 168 to 265 at tt, ss and ff (model),
       with no failed model assertion, and the loop, read from ready, gives a phase error of
       −5.88 to +5.33 ps over the 20 seeds at the three corners (schematic, mismatch). The controller bench ends with no failed
       model assertion
   * - R30
     - At tt the loop locks on fine 6 and 7, a comparison reads short and trim goes from 4 to 2,
       so the balance moves to code 5.68 and code 7 is 1.32 steps late. A clock stop there takes
       five decisions after the restart, 51 cycles, and six (59 cycles) from a pair at 12 and
       13, and a stop at a comparison point at ss takes 51 to 59 cycles, past 48. A comparison
       also lasts 9 to 15 updates, not six to eight.
     - medium
     - Keep the lock point, the trim it was found at and the search state. A stop during the
       calibration returns to that lock point and trim, and the search resumes after the relock.
     - controller bench and model cases with the stop at each phase of the calibration, and
       model.relock_cycles
     - built. The controller keeps the lock point, its trim and the search step, and restores
       them under hold (R36). In the controller bench a stop at each phase of the calibration
       relocks in 26 to 27 cycles, and model.relock_cycles is 27 at tt, ss and ff in R23 (model)
   * - R31
     - At ff and 4.8 GHz a count of 10 loads (12, 4), and the loop locks on (12, 0) and (12, 1),
       0.45 ps above fine 0. A drift of 0.45 ps carries to (11, 7) after one filtered move, with
       a mixed edge of about 12 ps while locked, and leaves the pair on 7 and 8 (R28). Fine 4 was
       the middle of the old range and lies near the bottom of the new one.
     - medium
     - When the search ends, move the lock point to its form with the fine code within 4 to 12.
     - controller bench cases with a drift of half a coarse step each way after ready and no
       carry, and the carry bench
     - built as the last step of the calibration. The drift cases pass in the controller bench
       with no carry. The carry bench has no figure on this design recorded yet
   * - R32
     - The fine bench ran 26 cycles a seed and took 45 CPU minutes in the CI run of the margins.
       Codes 0 to 15 at two elements and every trim that the search visits would take about 72
       cycles a seed on a larger deck, 2.8 times as many, which adds 73 to 153 CPU minutes and
       brings CI to 63 to 76 minutes at the 6.4 cores that it kept busy.
     - medium
     - Sweep codes 0 to 16 once, simulate only the comparison codes at each trim that the search
       visits, take the untrimmed span from three codes, run the seeds in eight slots, and keep
       the planted fine-line fault on a bench of a few seeds. Rebuild the CPU table from a
       measured run.
     - the CI run's time in the README
     - built. The fine bench sweeps fine 0 to 16 once at trim 4 and then simulates only the codes
       that each seed's search stops on, and the planted fine unit fault runs on the two-seed
       bench fine_short with its own row fine_monotonic_short. In R23 the fine bench took 11.7 to
       15.3 CPU minutes a corner, fine_short 1.3 to 1.5 and its planted fault 1.1 to 1.4, and CI's
       benches and faults 257.5 CPU minutes in all; the README's CI table gives the last CI
       run, R24

Findings from transistor runs
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R33
     - At tt and 4.8 GHz, locked, outbuf sits on vddl and its replica copy on vdd. When vddl alone
       falls by 20 mV and stays there, the loop follows the line, which both paths share, but not
       outbuf's own change, and the balance settles about 3 ps late. A transistor loop run with a
       20 mV step on vddl held lock with lock_lost low, went to +8.5 ps and came back to a dither
       at +1.7 to +4.0 ps. Each supply may lie anywhere within 0.7 V ± 5%, so vddl 35 mV below
       vdd adds about 5 ps, and with the worst seed's +4.43 ps the error passes +8 ps.
     - medium
     - Put the outbuf copy, and the part of the replica that stands for the buffer, on vddl, so
       that the loop sees what the supply does to D2. The ripple bench holds its codes, so its
       figure stays as it is.
     - the loop run, or a block run of the offset deck, with vddl 5% below and above vdd at tt,
       printed as a crossing in make crossings
     - built and met. With vddl at 0.665 and 0.735 V the loop locks at +1.28 and +1.44 ps
       matched, and the 20 seeds lie within −1.87 to +4.66 ps (make crossings R26, schematic).
       fb now follows dqs_out within 0.08 ps over vddl ±5%; what is left is the detector's
       vdd-referenced reading of the vddl-swing fb
   * - R34
     - At ss, 0.665 V and −40 C and 4.8 GHz, a crossing within the specification's ranges, the
       matched loop locks at −2.37 ps and loads within 0.075 step, but the offset deck gives D1
       from 44.9 to 72.0 ps over the 20 seeds against 54.4 ps matched. The seeds' phase errors run
       from −19.4 to +19.6 ps, six of them outside ±8 ps, because rx and its replica copy are
       separate instances and the self-biased receiver's delay is several times as sensitive to
       a threshold offset there as at tt (sigma about 9 ps against 2.3 ps). At tt and −40 C one
       seed falls outside (−9.15 to +4.78 ps). The crossings run so far took the replica bench
       matched only, so none of them saw it.
     - high
     - Find which devices of rx set its delay spread at slow and cold, with the offset deck split
       by device group, and cut the spread there, by more repeated instances, more overdrive at
       0.665 V and −40 C, or a receiver whose delay depends less on its tail. The loop bench's
       20-seed phase error joins the crossings.
     - loop.phase_error_ps over the 20 seeds at ss and at tt at −40 C in make crossings, and the
       offset deck's split by block there
     - built and met. The tails set the spread (7.2 ps each of 11.0 ps sigma); rx now has LVT
       tails and n pair, an SLVT p pair and a split output inverter. make crossings R26 gave
       −3.64 to +2.99 ps over the 20 seeds at ss and −40 C and −1.04 to +4.32 ps at tt and
       −40 C (schematic, mismatch)

Review of the calibration plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R35
     - At tt and 4.8 GHz with a measured start the loop locks on 58/59, which is (7, 2)/(7, 3),
       and when the search ends the lock point moves to (6, 10)/(6, 11). At ff (12, 0)/(12, 1)
       moves to (11, 8)/(11, 9), and only ss stays put. The move changes sel and fine_th
       together, so one edge can come a coarse step off (16.6 ps at tt, 12.0 ps at ff). The two
       forms differ by the search's residual of up to about ±1.1 fine steps, so the new pair can
       sit a code off the balance for the 24 cycles that the filter needs to move it. With ready
       rising with cal_done, both come after ready, where the model asserts the phase and the
       static phase error is read.
     - high
     - Make the move to the centred form the last step of the calibration, and raise cal_done
       and ready only once the filter has reversed on the new form.
     - model and controller bench cases at tt and ff with a residual of one fine step either
       way, the model's assertion from ready at every start, and the cold start through the
       calibration on transistors
     - built in the controller. The residual cases (±0.9 fine step with the tt and ff
       parameters) pass in the controller bench with no failed model assertion. The model's
       assertion held at every start at every corner in R23 and over the sweep R21b (model), and
       make coldstart at tt (R21g, schematic) ran from lock through the calibration to ready:
       trim 5, ready 240 cycles after lock and a phase error of −1.16 ps after ready
   * - R36
     - At tt, a clock stop at a comparison point (k + 1, f1 − 8) with ck_stop four reference
       cycles ahead of the stop. div8 is reset only while ck_div is low, and hold clears the
       controller's lock state with no clock, so no ck_div edge comes while hold is high, and the
       codes and trim are flops on ck_div. The return to the lock point that R30 asks for can
       then come only at the first update after the restart, whose decision comes from edges
       through the comparison codes and has to be dropped, and the relock takes about
       10 + 8 + 32 = 50 cycles, past 48.
     - high
     - Bring the lock point and its trim to the line before the clock stops, for example on a
       ck_div edge under hold, with the datasheet's ck_stop lead raised to match, so that a stop
       at any phase of the calibration restarts on the lock point.
     - controller bench and model cases with the stop at each phase of the calibration (R30),
       model.relock_cycles, and a transistor case of stop_sync, div8 and the controller's
       restore
     - built as a restore under hold. A flop that hold sets with no clock drives sel, fine_th
       and trim from the kept lock point and trim, and the first ck_div edge after hold falls
       loads them into the registers and clears it. The datasheet asks for a ck_stop lead of
       four reference cycles. In the controller bench a stop at each phase relocks in 26 to 27
       cycles with that lead, and model.relock_cycles is 27 at tt, ss and ff in R23 (model). The
       transistor case of stop_sync, div8 and the restore has no recorded run
