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
     - the rate and CI wall time in the README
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
     - built
   * - R21
     - The measurement skipped a stop edge 20.5 ps behind the start at ss with doubled wires.
     - medium
     - Take every stop edge from zero lead, and sweep the interval from 0 to 40 ps.
     - a measure bench at each corner, make wire2
     - built; meas_ctrl's matched paths are four stages each, and the window bench takes every
       stop from 0 to 40 ps (window.missed_stops), at wire 1 in CI, with doubled wires in
       make wire2 and at the four crossings of make crossings
