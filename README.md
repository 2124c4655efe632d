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

The table gives each row of the specification, and the project rows, with its limit and its worst
figure over the corners, seeds and frequencies, all from the clean-clone CI run R30, which ended in
SIGNOFF PASS. The last CI runs, R32 and R33, on a slower machine of the same kind, gave every figure
of this table again to the printed digit. The
datasheet's section Performance gives the figure at each corner and how each kind of figure is
made. Misses are in bold, and stretch rows gate nothing.

| Row (figure) | Limit | Worst figure, R30 | Kind |
|---|---|---|---|
| coarse_span (coarse.span_ps) | 312.5 ps min | 324.4 at ff | schematic |
| glitch_free (coarse.min_pulse_ps) | 60 ps min | 76.5 at ss | schematic |
| mcd_lock (model.mcd_lock_cycles) | 128 cycles max | 83 at tt, 4.0 GHz | model |
| mcd_code (loop.mcd_code_error), 4.8 GHz | 1 step max | 0.175 at ff | schematic |
| fallback_lock (model.fallback_lock_cycles) | 448 cycles max | 211 at ff, 3.2 GHz | model |
| relock (model.relock_cycles) | 48 cycles max | 27 | model |
| phase_error (loop.phase_error_ps), 20 seeds | −8 to +8 ps | +5.08 at tt, seed 179 | schematic, mismatch |
| fine_monotonic (fine.monotonic), 20 seeds | 1 | 1 | schematic, mismatch |
| fine_dnl (fine.dnl_lsb), worst seed | 0.5 LSB max | 0.134 at ff, seed 83 | schematic, mismatch |
| fine_span (fine.span_ratio), 20 seeds | 0.75 to 1.25 | 0.889 at ss, seed 71, to 1.139 at tt, seed 181 | schematic, mismatch |
| fine_span_untrimmed (fine.span_ratio_untrimmed), 20 seeds | reported, stretch | 0.843 at ss to 1.253 at ff | schematic, mismatch |
| supply_jitter (ripple.jitter_pp_ps) | 10 ps max at tt | 5.42 | schematic |
| power (hold.power_mw) | 2 mW max at tt | 0.584 | schematic |
| lock_tt (loop.locked) | 1 at tt | 1 | schematic |
| lock_corners (loop.locked) | 1 | 1 | schematic |
| model_agreement (loop.step_agreement_pct) | 20% max | 10.0 at ff | schematic and model |
| logic_bench (logic.failures) | 0 max | 0 | model, controller bench |
| logic_cases (logic.cases) | 8 min | 75 | model, controller bench |
| logic_reset (logic.reset_unknown_bits) | 0 max | 0 | RTL reset test in Icarus |
| flow_setup (flow.setup_slack_ns), worst of slow and fast | 0 ns min | 0.0055 | static timing of the routed layout |
| flow_hold (flow.hold_slack_ns), worst of slow and fast | 0 ns min | 0.0059 | static timing of the routed layout |
| flow_violations (flow.route_violations) | 0 max | 0 | routed layout |
| random_jitter (noise.rj_rms_ps) | 1.5 ps rms max, stretch | 0.525 at ss | noise estimate |
| dcd (hold.dcd_added_pct) | 2% max, stretch | **7.11** at ff (miss at every corner; 1.88 at tt is on a code that the controller does not keep) | schematic |
| replica_offset (replica.offset_ps) | −4.5 to +4.5 ps, stretch | −1.51 at ff | schematic |
| edge_error (loop.worst_edge_error_ps) | 10 ps max, stretch | 3.12 at ss | schematic |
| trim_zero_shift (fine.trim_zero_shift_lsb), project row | 1 LSB max | 0.0226 at ff | schematic |
| measure_stop_window (window.missed_stops), project row | 0 max | 0 | schematic |
| fine_monotonic_short (fine_short.monotonic), project row | 1 | 1 | schematic, mismatch |

## Crossings and duty cycle

``make crossings`` (R26, schematic) ran the loop bench with its 20 mismatch seeds at slow and cold,
fast and hot at low supply, both passives crossings, tt at −40 C, and tt with vddl at 0.665 and
0.735 V. The worst seeds lie within −3.64 to +5.27 ps, inside ±8 ps at every crossing, and with
vddl 5% either side of vdd the matched loop locks at +1.28 and +1.44 ps. ``make sweep`` (R27,
schematic) loads within −0.52 to +0.47 steps of the model's lock code at 3.2, 4.0 and 4.8 GHz at
tt, ss and ff.

The hold bench splits the added duty-cycle distortion by block, in points of duty cycle at the
model's lock code held with fine 4 to 11, which at tt is not the form that the controller keeps
after ready. The fine line's switched loads slow the rising edge alone, so its share follows the
fine code, and the stretch row dcd stays unmet.

| Block, R26 (schematic) | ss, −40 C | ff, 0.665 V, 125 C | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---|---|---|
| rx | +0.20 | +0.18 | +0.29 | −0.02 |
| coarse line at the lock code | −0.18 | −0.65 | −0.95 | −0.16 |
| fine line | −3.65 | −8.17 | −4.99 | −3.57 |
| outbuf | +1.33 | +0.87 | +1.27 | +0.76 |
| hold.dcd_added_pct | **2.30** | **7.78** | **4.38** | **3.00** |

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
last recorded CI run, R33, a clean clone of this design beside shared with a fresh empty HOME on
8 cores, which the datasheet's section Runs describes. Its machine's cores took about 2.5 times
the CPU minutes of R30's (261.3 CPU minutes and 37.7 minutes of wall time there), and every figure
came out as in R30. `make test` took 5,429 s of its 90.7 minutes, over CI's bound of 60 minutes;
bringing the CPU minutes down is later work. The longest bench, fine at ff, took 77.5 minutes, and
each time-out is now at least twice its bench's longer wall time of R32 and R33.

| Bench in R33, census | CPU minutes, tt / ss / ff | Wall minutes, tt / ss / ff | ngspice runs |
|---|---|---|---|
| coarse | 13.3 / 13.3 / 14.1 | 28.2 / 41.9 / 51.6 | 1 / 1 / 1 |
| fine | 30.4 / 28.2 / 46.2 | 73.8 / 74.5 / 77.5 | 80 / 72 / 104 |
| fine_short | 3.6 / 3.3 / 4.2 | 62.3 / 58.4 / 64.4 | 8 / 6 / 10 |
| flow | 21.1 | 17.9 | 0 |
| hold | 38.5 / 14.7 / 17.2 | 52.8 / 28.4 / 31.8 | 6 / 4 / 4 |
| logic | 0.2 | 0.2 | 0 |
| loop | 56.2 / 49.5 / 67.1 | 65.1 / 66.1 / 64.9 | 27 / 27 / 27 |
| model | 11.1 / 11.9 / 12.4 | 8.6 / 20.0 / 20.4 | 4 / 4 / 4 |
| noise | 10.2 / 9.9 / 9.4 | 64.4 / 57.6 / 60.1 | 6 / 6 / 6 |
| replica | 1.6 / 1.8 / 1.7 | 3.6 / 52.0 / 56.9 | 1 / 1 / 1 |
| ripple | 31.9 | 56.0 | 7 |
| window | 25.7 / 23.9 / 18.6 | 54.6 / 50.0 / 39.3 | 1 / 1 / 1 |
| fault fine_unit_switch_type (fine_short) | 3.3 / 3.7 / 3.5 | 6.6 / 7.0 / 6.4 | 8 / 8 / 8 |
| fault flow_route_iterations (flow) | 16.1 | 12.2 | 0 |
| fault filter_run_kept (logic) | 0.2 | 0.2 | 0 |
| fault measure_balance_fins (model) | 10.7 / 10.1 / 11.5 | 5.9 / 5.1 / 4.8 | 4 / 4 / 4 |
| all benches and faults | 650.2 | 90.7 (the CI run) | at most 8 at once |

A bench's CPU minutes count every process of its run folder, and its wall minutes run from its
first to its last process, sampled every 2 s. Each bench makes the block runs it reads in its own
run folder: the loop and model benches all four (path, measure, fine, detector), the hold, ripple
and noise benches the three that set the lock code. A short run waits at the core gate behind the
long ones, so the wall minutes of the noise and fine_short benches, and of replica at ss and ff,
are mostly waiting. The datasheet's section CI time describes the gate, the
time-outs and the release check.
