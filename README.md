# leidelaylock

leidelaylock is the read-strobe DLL of a DRAM PHY on ASAP7 at 0.7 V. It delays the system clock
so that the read strobe leaves the output buffer aligned with the clock at the receiver input, from
3.2 to 4.8 GHz. After reset a measure array times one clock period less the replica delay and loads
the coarse code in one update (measure-controlled delay). A bang-bang loop then holds the phase on a
32-element NAND coarse line and a switched-load fine line of sixteen units, eight of which add one
coarse step, so its codes 0 to 16 cover two coarse steps and the locked loop never carries into the
coarse code. A fallback mode walks the coarse line from the entry point instead. After the first
lock a calibration compares eight fine steps with the coarse step on the main line itself, through
the main detector, trims the fine span to one coarse step and raises ready.

[The datasheet](doc/datasheet.rst) gives the operation, the ports and registers, every figure at
every corner, the margins, the design notes, the benches and the record of runs.

## Block diagram

```
 ck_p ──┐                                                   vddl domain
 ck_n ──┴─ rx ──ref──┬──> coarse_line ──> fine_line ──lout──> outbuf ──> dqs_out ──> next stage
                     │      ^ sel[31:0]     ^ fine_th[15:0], trim[2:0]
                     │      |               |          └──> replica: edge_shaper, rx, outbuf ──fb──┐
                     ├──> ref_delay ──> edge_shaper ──ref_p/ref_n──> bbpd (d) <── fb (clock) ───────┤
                     │                   └──ref_tap──> measure_array (stop)                         │
                     │                                 measure_array (start) <── fb ────────────────┘
                     ├──> div8 ──ck_div──> dll_ctrl (RTL) <── late, meas_q[31:0]
 rst_n, ck_stop ──> stop_sync (clocked by ref) ──> div8 reset, dll_ctrl hold;  rst_n ──> dll_ctrl
```

The loop sets the line to N·tCK − (D1' + D2'), so the forward path D1 + line + D2 is N·tCK. The two
edge_shaper copies cancel, and ref_delay cancels the detector flop's sampling delay (see the
datasheet's section Block diagram).

## Results

The table gives each row of the specification, and the two project rows trim_zero_shift and
measure_stop_window, with its limit, its worst figure over the corners, seeds and frequencies, the
run that measured it and the kind of figure. The datasheet's section Performance gives the figure
at each corner, the later CI runs that gave the same figures and how each kind of figure is made.
Misses are in bold, and stretch rows gate nothing.

| Row (figure) | Limit | Worst figure | Run | Kind |
|---|---|---|---|---|
| coarse_span (coarse.span_ps) | 312.5 ps min | 324.4 at ff | R12 | schematic |
| glitch_free (coarse.min_pulse_ps) | 60 ps min | 76.1 at ss | R12 | schematic |
| mcd_lock (model.mcd_lock_cycles) | 128 cycles max | 83 at ss, 3.2 GHz, and at ff, 4.8 GHz | R12 | model |
| mcd_code (loop.mcd_code_error), 4.8 GHz | 1 step max | 0.43 at ff | R12 | schematic |
| fallback_lock (model.fallback_lock_cycles) | 448 cycles max | 203 at ff, 3.2 GHz | R12 | model |
| relock (model.relock_cycles) | 48 cycles max | 43 | R12 | model |
| phase_error (loop.phase_error_ps), 20 seeds | −8 to +8 ps | −5.30 at ss, seed 131 | R12 | schematic, mismatch |
| fine_monotonic (fine.monotonic), 20 seeds | 1 | 1 | R12 | schematic, mismatch |
| fine_dnl (fine.dnl_lsb), worst seed | 0.5 LSB max | 0.113 at ss | R12 | schematic, mismatch |
| fine_span (fine.span_ratio), 20 seeds | 0.75 to 1.25 | **1.342** at ss, seed 157 (miss) | R12 | schematic, mismatch |
| fine_span_untrimmed (fine.span_ratio_untrimmed), 20 seeds | reported, stretch | 0.846 at ss to 1.232 at ff | R12 | schematic, mismatch |
| supply_jitter (ripple.jitter_pp_ps) | 10 ps max at tt | 5.18 | R12 | schematic |
| power (hold.power_mw) | 2 mW max at tt | 0.518 | R12 | schematic |
| lock_tt (loop.locked) | 1 at tt | 1 | R12 | schematic |
| lock_corners (loop.locked) | 1 | 1 | R12 | schematic |
| model_agreement (loop.step_agreement_pct) | 20% max | 10.0 at ff | R12 | schematic and model |
| logic_bench (logic.failures) | 0 max | 0 | R12 | model, controller bench |
| logic_cases (logic.cases) | 8 min | 49 | R12 | model, controller bench |
| logic_reset (logic.reset_unknown_bits) | 0 max | 0 | R12 | RTL reset test in Icarus |
| flow_setup (flow.setup_slack_ns), worst of slow and fast | 0 ns min | 0.0064 | R16 | static timing of the routed layout |
| flow_hold (flow.hold_slack_ns), worst of slow and fast | 0 ns min | 0.0026 | R16 | static timing of the routed layout |
| flow_violations (flow.route_violations) | 0 max | 0 | R16 | routed layout |
| random_jitter (noise.rj_rms_ps) | 1.5 ps rms max, stretch | 0.6032 at ss | R15 | noise estimate |
| dcd (hold.dcd_added_pct) | 2% max, stretch | **6.77** at ss (miss) | R12 | schematic |
| replica_offset (replica.offset_ps) | −4.5 to +4.5 ps, stretch | +0.76 at tt | R12 | schematic |
| edge_error (loop.worst_edge_error_ps) | 10 ps max, stretch | 1.82 at ss | R12 | schematic |
| trim_zero_shift (fine.trim_zero_shift_lsb), project row | 1 LSB max | 0.0041 at ff | R12 | schematic |
| measure_stop_window (window.missed_stops), project row | 0 max | 0 | R12 | schematic |

## Commands

| Command | What it does |
|---|---|
| `make sim` | Runs the loop bench at tt through `signoff sim` and prints its figures |
| `make test` | Runs everything CI runs: netlists, RTL lint, the controller's Icarus benches, the pytest tests and `signoff run` |

`bash .ci/run` installs the packages the build uses, runs `make test` and prints `signoff/pending`.
The datasheet's section Commands gives the sweeps and the other targets that run outside CI.

The project needs `signoff`, the sign-off command, beside the tools that the datasheet's section
Tools lists. `signoff run signoff/leidelaylock.toml` ends in one line. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, and that list is printed by CI.

## CI time

While `make test` runs, `benches/census.py` samples every process every 2 s, and CI prints each
bench's CPU and wall minutes and the most ngspice processes at once. The table gives them for the
last recorded CI run, R19, which the datasheet's section Runs describes.

| Bench in R19, census | CPU minutes, tt / ss / ff | Wall minutes, tt / ss / ff | ngspice runs |
|---|---|---|---|
| coarse | 5.5 / 5.1 / 5.9 | 10.7 / 10.2 / 7.8 | 1 / 1 / 1 |
| fine | 12.9 / 12.0 / 13.8 | 26.3 / 28.9 / 30.1 | 41 / 41 / 41 |
| flow | 3.5 | 3.3 | 0 |
| hold | 6.5 / 13.2 / 6.2 | 24.3 / 21.8 / 14.1 | 1 / 5 / 1 |
| logic | 0.0 | 0.0 | 0 |
| loop | 23.5 / 21.2 / 38.5 | 27.9 / 29.7 / 29.7 | 23 / 24 / 27 |
| model | 0.1 / 0.1 / 0.2 | 5.0 / 5.1 / 5.8 | 0 / 0 / 0 |
| noise | 1.3 / 1.2 / 1.3 | 23.9 / 22.6 / 26.4 | 3 / 3 / 3 |
| replica | 0.5 / 0.7 / 0.6 | 0.6 / 20.7 / 22.2 | 1 / 1 / 1 |
| ripple | 23.2 | 21.5 | 8 |
| window | 10.6 / 11.1 / 11.1 | 19.3 / 21.5 / 13.1 | 1 / 1 / 1 |
| fault fine_unit_switch_type (fine) | 12.9 / 11.8 / 13.8 | 6.5 / 8.0 / 6.9 | 41 / 41 / 41 |
| fault flow_route_iterations (flow) | 3.7 | 3.5 | 0 |
| fault filter_run_kept (logic) | 0.0 | 0.0 | 0 |
| fault measure_balance_fins (model) | 4.1 / 3.7 / 4.5 | 2.3 / 2.1 / 3.4 | 3 / 3 / 3 |
| all benches and faults | 284.2 | 38.8 (the CI run) | at most 8 at once |

These figures are from R19, before each bench made the block runs it reads in its own run folder. A
bench's CPU minutes count every process of its run folder, and its wall minutes run from its first
to its last process, sampled every 2 s. In R19 the block runs (path, measure, fine, detector)
counted under the bench that made them first, usually the loop bench, and the model bench read them
from the block cache, so its own CPU was small, and its count of 0 ngspice runs means that it made
none itself. A short run waits at the core gate behind the long ones, so the wall minutes of the
replica and noise benches are mostly waiting. The datasheet's section CI time describes the gate,
the time-outs and the release check.
