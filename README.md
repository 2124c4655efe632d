# leidelaylock

leidelaylock is the read-strobe DLL of a DRAM PHY on ASAP7 at 0.7 V. It delays the system clock
so that the read strobe leaves the output buffer aligned with the clock at the receiver input, from
3.2 to 4.8 GHz. After reset a measure array times one clock period less the replica delay and loads
the coarse code in one update (measure-controlled delay). A bang-bang loop then holds the phase on a
32-element NAND coarse line and a switched-load fine line that splits one coarse step into eight.
A fallback mode walks the coarse line from the entry point instead, and a trim search sets the fine
span to one coarse step.

## Block diagram

```
 ck_p ──┐                                                   vddl domain
 ck_n ──┴─ rx ──ref──┬──> coarse_line ──> fine_line ──lout──> outbuf ──> dqs_out ──> next stage
                     │      ^ sel[31:0]     ^ fine_th[6:0], trim[2:0]
                     │      |               |          └──> replica: edge_shaper, rx, outbuf ──fb──┐
                     ├──> ref_delay ──> edge_shaper ──ref_p/ref_n──> bbpd (d) <── fb (clock) ───────┤
                     │                   └──ref_tap──> measure_array (stop)                         │
                     │                                 measure_array (start) <── fb ────────────────┘
                     ├──> div8 ──ck_div──> dll_ctrl (RTL) <── late, meas_q[31:0], cal_late
                     ├──> span_cal (launch)
 rst_n, ck_stop ──> stop_sync (clocked by ref) ──> div8 reset, dll_ctrl hold;  rst_n ──> dll_ctrl
```

The loop sets the line to N·tCK − (D1' + D2'), so the forward path D1 + line + D2 is N·tCK. The two
edge_shaper copies cancel, and ref_delay cancels the detector flop's sampling delay (see
[Design notes](#design-notes)).

## Results

The figures below come from R17, the CI run of this design, unless a row names another run; the
final CI run R19 gave every figure of this table again to the printed digit. R17
ran on the restructured controller, and the least and greatest figure of every row that R12 had,
compared in its table of rows, are R12's.
Transistor figures are schematic simulations in ngspice 45 with noiseless devices, matched unless
the row says mismatch. Mismatch is a 15 mV threshold offset on every device, drawn from 20 fixed
seeds. Model figures come from the real-number model in Icarus, whose parameters the corner script
measured on transistors at the same corner in the same run. The random jitter is a noise
estimate from simulated sensitivities and device noise, and the flow rows are static timing of
the routed controller. Rows not met or not built are in `signoff/pending`, and CI prints that
list.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| model.mcd_lock_cycles, 3.2 / 4.0 / 4.8 GHz | 67 / 75 / 51 | 83 / 67 / 51 | 51 / 75 / 83 | 128 max | model |
| model.fallback_lock_cycles, 3.2 / 4.0 / 4.8 GHz | 163 / 139 / 107 | 107 / 75 / 67 | 203 / 155 / 139 | 448 max | model |
| model.relock_cycles, 3.2 / 4.0 / 4.8 GHz | 43 / 43 / 43 | 43 / 27 / 27 | 27 / 43 / 43 | 48 max | model |
| loop.locked | 1 | 1 | 1 | 1 | schematic |
| loop.phase_error_ps, matched | −0.49 | +0.31 | −0.32 | −8 to +8 | schematic |
| loop.phase_error_ps, 20 mismatch seeds | −4.93 to +2.98 | −5.30 to +4.43 | −4.16 to +2.89 | −8 to +8 | schematic, mismatch |
| loop.worst_edge_error_ps | 1.59 | 1.82 | 1.18 | 10 max, stretch | schematic |
| loop.mcd_code_error (steps) | 0.20 | 0.18 | 0.43 | 1 max | schematic |
| loop.step_agreement_pct | 4.4 | 5.1 | 10.0 | 20 max | schematic and model |
| coarse.span_ps | 448.1 | 640.0 | 324.4 | 312.5 min | schematic |
| coarse.step_min_ps / step_max_ps | 16.48 / 16.70 | 23.49 / 23.92 | 11.88 / 12.14 | | schematic |
| coarse.min_pulse_ps | 86.3 | 76.1 | 91.4 | 60 min | schematic |
| replica.offset_ps | +0.76 | +0.23 | +0.68 | −4.5 to +4.5, stretch | schematic |
| fine.monotonic, 20 seeds | 1 | 1 | 1 | 1 | schematic, mismatch |
| fine.dnl_lsb, worst seed | 0.108 | 0.113 | 0.107 | 0.5 max | schematic, mismatch |
| fine.span_ratio, 20 seeds | 0.811 to **1.299** | 0.788 to **1.342** | 0.831 to 1.232 | 0.75 to 1.25 | schematic, mismatch |
| fine.span_ratio_untrimmed, 20 seeds | 0.874 to 1.210 | 0.846 to 1.215 | 0.913 to 1.232 | stretch | schematic, mismatch |
| fine.trim_zero_shift_lsb | 0.0003 | 0.0005 | 0.0041 | 1 max (own row) | schematic |
| window.missed_stops | 0 | 0 | 0 | 0 max (own row) | schematic |
| ripple.jitter_pp_ps | 5.18 | | | 10 max | schematic |
| hold.power_mw | 0.518 | 0.408 | 0.689 | 2 max at tt | schematic |
| hold.dcd_added_pct | **2.55** | **6.77** | 0.45 | 2 max, stretch | schematic |
| logic.failures / logic.cases | 0 / 49 | | | 0 max / 8 min | controller bench, model |
| logic.reset_unknown_bits | 0 | | | 0 max | Icarus reset test |
| flow.setup_slack_ns / hold_slack_ns, worst of slow and fast | 0.0064 / 0.0026 | | | 0 min | routed layout, static timing |
| flow.route_violations | 0 | | | 0 max | routed layout |
| noise.rj_rms_ps | 0.424 | 0.603 | 0.321 | 1.5 max, stretch | noise estimate |

Every seed of the fine bench now takes its coarse move, is monotonic and has a DNL of at most
0.12 LSB, but fine.span_ratio misses on seed 157 at tt and ss, and fine_span stays in
`signoff/pending`. That seed is long on its own (untrimmed 1.21 to 1.23), and span_cal, whose
elements, fine lines and comparator are drawn apart from the main line's, trims it the wrong way.
Runs at tt with mismatch on one group of span_cal at a time (R11) put the sigma of its balance at
0.046 in span ratio, against the main line's own 0.075 and a trim step of 0.078, so trimming
widens the spread (0.811 to 1.299 against 0.874 to 1.210 untrimmed at tt in R11), and no change
inside span_cal can bring it below the untrimmed spread. Calibrating on the main line's own element
and fine line is the fix, and it is not built.

Each model figure is the worst of 100 fixed-seed random start phases a mode and frequency. At
4.8 GHz the measurement run loaded coarse 7, 3 and 12 with fine 4 (counts of 5, 1 and
10), and the loop run locked on total codes 58/59, 29/30 and 96/97, against model lock
codes of 58.54, 29.62 and 96.30. The planted faults caught in R12 are listed under the runs below.

The loop's phase error under mismatch is the matched loop run's error moved by each seed's shift
of the detector balance in the offset deck, placed on the loop run's code grid:

| Static phase error, R12 | tt | ss | ff | Budget |
|---|---|---|---|---|
| Matched loop run (systematic and quantization) | −0.49 | +0.31 | −0.32 | ±2.0 and ±1.5 |
| Sigma of the 20 seeds' phase errors | 2.28 | 3.00 | 1.77 | 1.7 |
| Worst seed | −4.93 (seed 83) | −5.30 (seed 131) | −4.16 (seed 83) | ±8.0 |
| Fine step at the dither pair | 2.18 | 2.97 | 1.72 | |

The seeds' sigma includes the whole-code quantization of each placement. The split of the
mismatch by block ran only on the earlier, unsplit cells at tt (offset deck alone, R10): rx and its
replica copy 2.75 ps, the two shapers 1.01 ps, outbuf and its copy 0.95 ps and the detector pair
0.92 ps, 4.11 ps together. Splitting the receiver's and outbuf's pairs and the detector pair
brought the whole to 2.09 ps at tt in the offset deck.

### Margins with doubled wires and at the crossings

`make wire2` (R8) ran every row's bench again with every stated wire load doubled, at the three
corners of the main configuration. Its rows are stretch rows and gate nothing. The table gives
each row at wire 1 (R12, the CI run) and at wire 2 (R8). A dash is a figure that R8 could not
measure, and the misses are in bold.

| Row (figure) | Limit | wire 1, tt / ss / ff (R12) | wire 2, tt / ss / ff (R8) |
|---|---|---|---|
| coarse_span (coarse.span_ps) | 312.5 min | 448.1 / 640.0 / 324.4 | 556.6 / 831.9 / 383.5 |
| glitch_free (coarse.min_pulse_ps) | 60 min | 86.3 / 76.1 / 91.4 | 78.9 / **54.5** / 88.0 |
| mcd_lock (model.mcd_lock_cycles, 3.2, 4.0, 4.8 GHz) | 128 max | 67, 75, 51 / 83, 67, 51 / 51, 75, 83 | 59, 83, 83, and **40 failed lock checks at 4.0 GHz** / – / 51, 51, 67 |
| fallback_lock (model.fallback_lock_cycles) | 448 max | 163, 139, 107 / 107, 75, 67 / 203, 155, 139 | 123, 99, 83 / – / 171, 147, 107 |
| relock (model.relock_cycles) | 48 max | 43, 43, 43 / 43, 27, 27 / 27, 43, 43 | 43, 27, 27 / – / 27, 43, 27 |
| lock_corners (loop.locked) | 1 | 1 / 1 / 1 | 1 / – / 1 |
| mcd_code (loop.mcd_code_error) | 1 max | 0.20 / 0.18 / 0.43 | 0.58 / – / 0.05 |
| phase_error (loop.phase_error_ps), matched | ±8 | −0.49 / +0.31 / −0.32 | −0.74 / – / −0.02 |
| phase_error, 20 mismatch seeds | ±8 | −4.93 to +2.98 / −5.30 to +4.43 / −4.16 to +2.89 | −5.15 to +4.06 / – / −4.33 to +2.82 |
| edge_error (loop.worst_edge_error_ps) | 10 max, stretch | 1.59 / 1.82 / 1.18 | **20.69** / – / 1.02 |
| model_agreement (loop.step_agreement_pct) | 20 max | 4.4 / 5.1 / 10.0 | 9.8 / – / **310** |
| fine_monotonic (fine.monotonic, 20 seeds) | 1 | 1 / 1 / 1 | 1 / 1 / 1 |
| fine_dnl (fine.dnl_lsb, worst seed) | 0.5 max | 0.108 / 0.113 / 0.107 | 0.132 / 0.219 / 0.120 |
| fine_span (fine.span_ratio, 20 seeds) | 0.75 to 1.25 | 0.811 to **1.299** / 0.788 to **1.342** / 0.831 to 1.232 | 0.944 to **1.454** / 0.872 to **1.532** / 0.939 to **1.367** |
| trim_zero_shift (fine.trim_zero_shift_lsb) | 1 max | 0.0003 / 0.0005 / 0.0041 | 0.0003 / 0.0927 / 0.0036 |
| measure_stop_window (window.missed_stops) | 0 max | 0 / 0 / 0 | 0 / 0 / 0 |
| supply_jitter (ripple.jitter_pp_ps), tt | 10 max | 5.18 | 5.22 |
| power (hold.power_mw), tt | 2 max | 0.518 | 0.546 |
| dcd (hold.dcd_added_pct) | 2 max, stretch | **2.55** / **6.77** / 0.45 | 0.33 at tt |

At ss with doubled wires R8 first failed in the fine block run and the fine bench, whose last
cycle's line edge landed after the run ended. Both now run one cycle further (see
[Design failures](doc/failures.md)), and the ss fine bench was run again on the mended bench
through `signoff sim` (part of R8). The ss model, loop and hold benches still got no parameters:
the detector block run found its steady balance at −15.25 ps of fb lag, but after an early
decision the balance lay more than 0.42 ps later, outside the ±0.3 ps bracket of its second
bisection. At wire 1 the two lie inside that bracket at every corner. The other misses at wire 2
are the narrowest coarse pulse at ss, the fine span, which span_cal's mismatch and its centring
capacitor (scaled by cscale, not by wire) set, the tt lock codes landing on coarse carries (39.77
at 4.8 GHz, 55.98 at 4.0 GHz), where a mixed edge comes 20.69 ps late in the loop run and the model
fails its own lock assertion at 4.0 GHz, and the ff loop's first update, which reverses ten cycles
after release as in the 3.2 GHz loops. Each is a row of `signoff/pending`.

`make crossings` (R9) ran each block's shortest bench, and the measurement run against the model's
lock code, once at four corners beyond the main three: slow and cold (ss, 0.665 V, −40 C), fast and
hot at low supply (ff, 0.665 V, 125 C), and passives at the far end of their spread from the
transistors (ss, 0.665 V, 125 C with rscale and cscale 0.8; ff, 0.735 V, −40 C with 1.2). All at
wire 1. It met every row but fine_span.

| Figure, R9 | slow, cold | fast, hot, 0.665 V | slow, passives low | fast, passives high | Limit |
|---|---|---|---|---|---|
| measure.code_error (loaded against lock code) | +0.035 (28 / 27.72) | +0.016 (68 / 67.88) | −0.333 (36 / 38.66) | +0.042 (84 / 83.66) | −1 to +1 steps |
| window.missed_stops | 0 | 0 | 0 | 0 | 0 max |
| coarse.span_ps | 566.4 | 423.9 | 576.1 | 354.0 | 312.5 min |
| coarse.min_pulse_ps | 80.5 | 87.6 | 81.0 | 89.7 | 60 min |
| replica.offset_ps | +0.005 | −0.500 | −0.138 | +1.036 | ±4.5, stretch |
| fine.monotonic, 20 seeds | 1 | 1 | 1 | 1 | 1 |
| fine.dnl_lsb, worst seed | 0.137 | 0.088 | 0.093 | 0.111 | 0.5 max |
| fine.span_ratio, 20 seeds | 0.822 to **1.322** | 0.801 to **1.346** | 0.830 to **1.346** | 0.849 to 1.247 | 0.75 to 1.25 |
| fine.span_ratio_untrimmed | 0.777 to 1.111 | 0.869 to 1.246 | 0.835 to 1.201 | 0.928 to 1.248 | |
| fine.trim_zero_shift_lsb | 0.0024 | 0.0031 | 0.0016 | 0.0016 | 1 max |
| hold.power_mw | 0.456 | 0.547 | 0.451 | 0.605 | 2 max at tt |
| hold.dcd_added_pct | 0.62 | **3.82** | **7.10** | **2.63** | 2 max, stretch |

The crossings were not run with doubled wires.

![Lock transient at tt](doc/lock_transient.png)

The lock transient above is the loop run at tt of R2, from preset code 50, nine codes below the
model's lock code: the phase error of each dqs_out edge and the total code at each update, with
lock marked, and the model's response from the same preset in grey. `doc/plots.py` makes it from
that run's folder.

| Run | What ran |
|---|---|
| R20 | The release check, `signoff run signoff/leidelaylock.toml --release -j 32` on a clean clone of fbc9775 beside shared, with an empty HOME, on 8 cores: 41.8 minutes, 309 CPU minutes, SIGNOFF FAIL with fine_span the only open item (see CI time) |
| R19 | `.ci/run` on a clean clone of c4a30c6 beside a copy of shared, with an empty HOME, on 8 cores, with nothing else running: 38.8 minutes in all, `make test` 2,310 s, of which `signoff run` took 1,810 s for the benches and 481 s for the faults, 284 CPU minutes; SIGNOFF OPEN with every failing item in `signoff/pending`, every figure as in R17 |
| R17 | `.ci/run` on a clean clone of the restructured controller, 89 minutes, SIGNOFF FAIL on a planted fault's patch that no longer applied; every row measured (see `doc/failures.md`) |
| R12 | `.ci/run` on a clean clone of 98eb697 beside a copy of shared, with an empty HOME, on 8 cores, with nothing else running: about 3,110 s in all, of which `make test` took 3,102 s and `signoff run` 2,380 s for the benches and 705 s for the faults. It ended in SIGNOFF OPEN with every failing item in `signoff/pending` |
| R8 | `make wire2` on ecde2a8, beside the R11 scratch runs of span_cal (one ngspice run at a time), 54 minutes of wall time; then the fine bench at ss with doubled wires through `signoff sim sweeps/leidelaylock_wire2.toml` on ca1d0da, after the fine decks were made to run one cycle further |
| R9 | `make crossings` on ca1d0da, beside the last R11 scratch runs of span_cal, 25 minutes of wall time |
| R11 | Scratch runs of this stage: `signoff sim` of the fine bench at tt, ss and ff and of the coarse bench at ss after nand_step gained its sample buffers, and span_cal's calibration deck at tt with mismatch on one group of devices at a time, over the 20 seeds, with a model of the trim search built from those figures |
| R5 | The CI run of the previous stage, on 5ad2a5f: 3,573 s in all, SIGNOFF OPEN |
| R6 | `make sweep` at tt, ss and ff, on the tree of the previous stage, before span_cal's last change (span_cal is idle in these runs after its search) and before nand_step's sample buffers, run beside CI R5 at the lowest priority, 141.7 minutes of wall time |
| R7 | `make coldstart` at tt, on the same tree as R6 |
| R10 | Scratch runs of the previous stage outside signoff: the fine bench at each step of its four span_cal attempts, the carry bench, the offset deck by block on the earlier cells, and the window control-cell sweep |
| R2 | The CI run of the previous stage, on the cells before the pairs were split |
| R3 | The time-step convergence check: the loop run at tt from preset 50 for 150 cycles without the early stop, at ceilings of 1, 1.5 and 2 ps, on the circuits of R2 |
| R4 | The detector deck with bbpd's sampling flop a plain saff, at tt, ss and ff, previous decisions forced ±1 ps |
| R1 | The CI run of the first closed loop, quoted only for its doubled-wire figures |

The planted faults caught in R12 are the majority filter that keeps its run count
(logic.failures), the measure element with an 11-fin balance gate (model.mcd_lock_cycles) and the
fine unit switched by an NMOS (fine.monotonic 0 on all 20 seeds at tt, ss and ff, with a DNL of up
to 1.91 LSB).

### Measurement at 3.2 and 4.0 GHz, and the cold start

`make sweep` (R6) measured at the entry point and loaded these codes, against the model's lock code
from block runs at the same corner:

| Total code, R6 | tt | ss | ff |
|---|---|---|---|
| 3.2 GHz: model lock code, loaded code, error in steps | 108.65, 108, −0.08 | 64.78, 68, +0.40 | 165.20, 172, +0.85 |
| 4.0 GHz: model lock code, loaded code, error in steps | 78.52, 84, +0.68 | 43.69, 44, +0.04 | 123.76, 132, +1.03 |
| 3.2 GHz loop from nine codes below the model | locked at cycle 124, −0.54 ps, codes 108/109, worst edge 1.62 ps | stopped one edge short of its reading window (see below) | stopped at 4.16 ns, time step too small at xrx.amp |

At ff and 4.0 GHz the load lands just past one step from the model's lock code, since the measure
element is about 4% short of the coarse step at ff. At ss the loop run was stopped by its own lock
rule one output edge short of the filter period that its reading needs. Both are listed, with the
ff failure, in `signoff/pending`.

`make coldstart` (R7) ran reset, measurement, load, trim search and lock in one transistor run of
`dll_analog` at tt and 4.8 GHz. Reset released at cycle 6, the array counted 5 and the controller
loaded 60 (coarse 7, fine 4), the trim search went 4, 6, 5, 4 and kept trim 4, and lock came 51
cycles after reset, as the model's worst of 100 starts (51). The loop locked on codes 58/59 with
−0.49 ps, worst edge 1.59 ps. The run took 22.7 CPU minutes and its block runs 12.8.

## Datasheet

`doc/datasheet.rst` is the product datasheet. It gives the design, its ports and registers, every
figure of every row with its corner, its run and whether it comes from the model, the schematic,
static timing or the noise estimate, both start modes side by side at 3.2, 4.0 and 4.8 GHz, the
margins with doubled wires and at the crossings, the controller's layout and timing and the
random-jitter estimate. Its plots are drawn by committed scripts from named runs: the tuning
curves by `doc/tuning_plot.py`, the lock transient by `doc/plots.py`, the phase noise by block by
`doc/noise_plot.py` and the controller layout by `flow/layout.py` (`make plots`).

## Commands

| Command | What it does |
|---|---|
| `make sim` | Runs the loop bench at tt through `signoff sim` and prints its figures |
| `make test` | Runs everything CI runs: netlists, RTL lint, the controller's Icarus benches, the pytest tests and `signoff run` |
| `make wire2` | Runs every bench again with wire loads doubled, outside CI (`sweeps/leidelaylock_wire2.toml`) |
| `make sweep` | Runs the measurement at 3.2 and 4.0 GHz and the closed loop at 3.2 GHz on transistors at tt, ss and ff, outside CI, and writes `build/sweep/sweep.txt` |
| `make coldstart` | Runs reset, measurement, load, trim search and lock in one transistor run at tt and 4.8 GHz, outside CI, and writes `build/coldstart/coldstart.txt` |
| `make crossings` | Runs each block's shortest bench at the crossings of the ranges (slow and cold, fast and hot at low supply, passives against transistors), outside CI (`sweeps/leidelaylock_crossings.toml`) |
| `make logic-bench` | Runs the controller bench closed around the model, and the reset test |
| `make flow` | Takes `dll_ctrl` through the kit's OpenROAD flow into `build/flow`, times it at the slow and fast corners and draws `doc/controller_layout.png` |
| `make port-timing` | Times late and hold against ck_div on transistors at tt, ss and ff, for the window in `flow/constraint.sdc` |
| `make plots RUN=… NAME=…` | Draws the tuning curves, the phase noise by block and the controller layout from a `signoff run` folder |

`bash .ci/run` installs the packages the build uses, runs `make test` and prints `signoff/pending`.

## Tools

The project needs ngspice 45 with its OSDI loader, xschem, Icarus Verilog, Verilator, Yosys with
its slang frontend, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy,
scipy and pytest (matplotlib for the plots in `doc/`, and KLayout's Python module for the layout
image), the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run signoff/leidelaylock.toml` ends in one line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, and that
list is printed by CI.

## Folder layout

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and the ASAP7 device symbols |
| `spice/` | SPICE levels above the leaf cells, up to `dll_analog` |
| `rtl/` | the controller `dll_ctrl` and its d_cosim wrapper |
| `model/` | the real-number models of the analog blocks around the controller RTL |
| `tb/` | the controller bench closed around the model, the smoke bench and the reset test |
| `benches/` | ngspice decks, block-run templates, the corner script, its measurement module, the model driver and the bench list |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | the doubled-wire configuration and its locked limits |
| `doc/` | the datasheet, the review table, the failure log, the plots and the scripts that draw them |
| `tests/` | pytest tests, their cases, and fault patches |
| `flow/` | the controller's OpenROAD flow: its configuration and constraints, the script that runs and times it, the layout image script and the port-timing deck |

## Design notes

The coarse line is 32 nand_step elements. Coarse code k turns the clock back at element k, and
sel[31:0] is a thermometer code (ones from bit k up), so one code move changes one element. Each
element retimes its sel bit in a master-slave latch clocked by its own input, so the select changes
only while the element's input is parked low. The slave is written from two buffers of the sample
latch, never from its nodes: a slave that still held the old select once wrote it back through its
pass device into the sample latch's 1-fin keepers under mismatch, and the move was lost. An element
beyond the exit takes S = 1 at once, so the line comes up right from any power-up state, and a load
walks in at about two elements a cycle.

The fine line is a driver into eight switched MOS-capacitor units and a restoring stage. Eight
units on add one coarse step. The main line uses seven (fine codes 0 to 7), so a fine move past 7
carries into the coarse code. trim[2:0] sets the load of every unit: each unit carries 2, 4 and
8-fin MOS capacitors whose source and drain sit on three trim rails, so a unit that is off adds no
trimmed load and the delay at fine code 0 stays put. At tt a step runs from 2.70 ps at trim 0 to
1.64 ps at trim 7, and code 0 moves by less than 0.005 of a step over the trim range. fine_th is
retimed inside the cell while the line output is low.

span_cal weighs two fine lines with every unit on against two coarse elements and two fine lines
with every unit off, on paths that share their first element, so the mismatch of one element or one
fine line counts half in each step. A saff decides which path arrives first, and late says the span
is short. The controller's binary search of trim reads one decision a step.

The detector's sampling flop (`saff_isolated`) is clocked by fb and samples the shaped reference.
It precharges its pair drains while fb is low and drives its SR latch through two inverters, so
neither the sense nodes nor the latch keep a trace of the last decision. Two pull-up resistors in
bbpd lift the shaped reference's common mode to about 0.47 V, so both input devices stay on through
evaluation. Two saff stages retime the decision on ref, and bbpd reports late only for two late
cycles in a row. A code whose decision alternated every cycle would otherwise show the same
decision at each read, one cycle in eight, and the loop would never see four alternating
decisions. The flop balances with fb about 6.8 ps ahead of the shaped reference at tt, and
`ref_delay`, two inverters on ref skewed for a fast rise, takes that out.

The measure array times fb against the next shaped reference edge. Its control cell takes the stop
from the shaper's `tap`, the shaped edge while still at full swing, and the start from fb itself.
The array's elements are coarse-line NAND steps, so the count is in coarse steps at every corner.
meas_ctrl passes one start edge after arm and the first tap edge behind it, however close. Its
start and stop paths are four matched inverter stages each, and the stop side is enabled by the
third start stage, so a tap edge that follows the start by 0 ps, or leads it by up to 2.5 ps (5 ps
at ss with doubled wires), is still taken and counts 0. Fine code 4 of the load covers that lead.

Mismatch is a 15 mV threshold offset on every device, whatever its size, so matching comes only
from splitting a device into repeated instances. The receiver's p pair is six copies of four fins
and its n pair ten copies of two fins, outbuf's first stage five copies of one fin and its output
stage four copies of five fins, and the detector's sampling pair two copies of one fin. The
receiver's p pair in two-fin copies left ngspice without an operating point, and splitting the
edge shapers slowed the detector deck by half again for about 1 ps of sigma, so they keep their
earlier sizes.

### Controller

`dll_ctrl` runs on ck_div, one update a ck_div cycle. In measure-controlled mode it arms the
measure array at the first update after reset, loads coarse 2 + count with fine 4 at the second,
lets the third pass without a decision while the load walks in, and decides from the fourth. It
then walks the total code 8k + f two codes an update until the first reversal and one code after
that. Four alternating decisions declare lock and turn on the majority filter, which moves the code
only after three equal decisions in a row.

In fallback mode (mode_fallback = 1) the controller adds one coarse step an update from the entry
point, ignores late until it has seen an early decision, steps back one coarse step at the first
late after that, and walks the fine line. During acquisition the coarse code stays within 2 and 29.

The trim search runs alongside both starts. It is a binary search from the top bit, starting at
trim 4, with one cal_late decision an update, and it takes a fourth decision at the code it ends
on. cal_fail is set only when
that decision still says the span is out of reach, and the loop then runs on that code. cal_arm is
high only in the high half of ck_div, so each decision the search reads was made with the trim it
judges. Lock is not declared before the search ends.

late settles only about 145 ps before ck_div rises at ss, so the controller works out its next
state for both decisions from its registers, and late only selects one of them in front of the
flops, through dll_ctrl_pick, a one-bit select that synthesis keeps as a module. The load takes
its code and select straight from the end of the leading run of meas_q.

hold from stop_sync freezes every code and clears lock and the filter at once, and after the
restart the filter stays off until lock. rst_n returns to the entry point and measures again.
lock_lost rises after four filtered moves in one direction, after 56 updates without lock, or with
the code at a bound and decisions pushing outward.

| Port of dll_ctrl | Dir | Meaning |
|---|---|---|
| clk | in | ck_div, ref / 8 |
| rst_n | in | asynchronous reset, released while ck_div is stopped |
| hold | in | from stop_sync, clears lock and the filter and freezes the codes |
| mode_fallback | in | register bit, 1 selects fallback mode |
| late, cal_late | in | detector and calibrator decisions |
| meas_q[31:0] | in | measure array count, a thermometer code |
| sel[31:0] | out | coarse exit, thermometer code |
| fine_th[6:0], trim[2:0] | out | fine code and trim |
| meas_arm, cal_arm | out | arm the measurement and the calibrator |
| lock, lock_lost, cal_fail | out | status |

### Model

The model in `model/` is one SystemVerilog file a block around the controller RTL, run in Icarus.
Edges pass between blocks as numbered events, each delayed by its block's equation. Each coarse
element retimes its select on its own input, as the cell does. The model's parameters are in
`model.params`, which the corner script writes in its run folder from four block runs at the corner:
the closed-loop blocks with codes held at coarse 10 and at the entry point (d1, the line, the coarse
step and forward delay, d2, the replica, the shaped reference and its tap), the fine line at every
trim (fine step, the delay at fine 0, span_cal's offset), the measure array with five start-to-stop
spacings (element delay and count offset), and the detector deck (its balance). The model asserts
that the code stays within its bounds, that sel agrees with the coarse code, and that lock holds
every edge within one fine step of the balance while nothing disturbs the loop.

The model takes the clock-to-output delays of div8 and the controller as zero, so in R2 its
updates fell one reference cycle before those of the transistor loop run. The model ran at 4,900
to 9,900 reference cycles a second in R2, one Icarus process a frequency,
while other runs shared the machine. The model bench runs 100 starts of each mode at each frequency
in about 10 seconds.

The controller bench (`tb/dll_bench.sv`) closes the loop around the model on a synthetic tt
parameter set (`tests/cases/model_tt.params`, round numbers near the tt figures, not a measurement)
and runs 49 cases: both modes with the first decision early and late at 3.2, 4.0 and 4.8 GHz, load
residuals of ±4, ±12 and ±14 codes, the clock stop at each of the eight ref phases of ck_div at 3.2
and 4.8 GHz, calibrations that end at trim 0 and on a span out of reach, a reset from lock followed
by another frequency, a detector that alternates inside a window of 0.02 and 0.5 ps at two
decision latencies, loss of lock by drift and by a pinned code, the majority filter, and frequency
steps while locked.

### The loop bench

`benches/corner.py loop` first takes the four block runs, three at a time, and writes
`model.params`. The loop, model, hold, ripple and measure benches at one corner need the same
block runs, so the first of them to start makes them while it holds a lock in `build/blocks/`,
under a digest of the four decks with every file they include, the OSDI model and the scripts
that write and read them. The others wait on that lock and copy its `model.params`, and a bench
stopped while it holds the lock leaves nothing there. It takes the model's lock code at 4.8 GHz and starts two transistor runs side by
side, one ngspice thread and one folder each. The measurement run is the whole `dll_analog` with
the controller released just after its first update, so the next update loads the count; it stops
once the load has settled, after about 14 cycles. The loop run is `dll_loop` with the measure
array's control cell as its load, preset nine fine steps below the model's lock code, with reset
held for ten cycles so that the first decision comes from real edges. It stops once lock has held
one filter period (six updates, 48 reference cycles), with a cap of 220 cycles. The corner script
reads each raw file as ngspice writes it, reports the simulated time every 2 ns, and ends the run
by that rule, so the result does not depend on the machine's speed.

loop.phase_error_ps is the mean over the filter period after lock, from the pad crossing of ck_p
and ck_n to dqs_out at vdd/2. loop.mcd_code_error compares the loaded code with the loop run's
locked codes over the same period. loop.step_agreement_pct runs the model from the same preset and
takes the larger relative difference, against the transistors, of the time to the first reversal
and of the area of |phase error − final phase error| until lock. At ff the preset is applied when
reset releases while the line still holds the entry code, so the first update reads a decision
made at the entry point, reverses at once and walks one code an update. The model does the same,
and lock comes at cycle 123 in the model and 124 on transistors.

Beside these two runs the loop bench runs the open-loop offset deck once with matched devices
and once for each of the 20 fixed mismatch seeds, in the same three slots. The deck drives lout
from a 25 ps source through 100 ohm into a copy of the fine line's output stage, so lout has the
edge rate it has in the loop, and moves it 0.5 ps later every cycle over ±8 ps. It holds the pad
clock, rx, ref with the loads it has in `dll_loop`, ref_delay, the shaper, the replica, bbpd, and
outbuf into its next stage, and finds the phase error at which the detector's decision turns,
with the seed's rx and outbuf delays there. The part of a seed's shift that its rx and outbuf add
to every code goes straight into its phase error. The rest moves the balance along the line, and
is placed on the code grid that the loop run measured (its two locked codes and the error of
each), so the seed's phase error is the error at the midpoint of the two codes the loop would
dither between there. loop.phase_error_ps is printed for the matched loop run first and then once
a seed.

Every transient of the corner script uses a 1.5 ps ceiling, chosen by the convergence check R3:

| Ceiling | CPU minutes | Newton iterations | Lock | Codes after lock | Phase error |
|---|---|---|---|---|---|
| 1 ps | 17.5 | 109,181 | cycle 84 | 58/59 | −1.18 ps |
| 1.5 ps | 13.6 | 84,149 | cycle 84 | 58/59 | −0.97 ps (0.21 ps off) |
| 2 ps | 11.1 | 67,060 | cycle 84 | 58/59 | −0.70 ps (0.48 ps off) |

### The coarse bench

`benches/coarse.sp` moves the code up from 0 to 31 and down again, one code a period with the
4.8 GHz clock running, so each move meets the clock at a phase about one element delay later than
the last and each sweep crosses the whole period. The deck prints the measured phase of every move
and prints no pulse figure if a sweep leaves more than a tenth of the period without one. Each
code's delay is read off an output edge whose falling edges before and after took the same code.
At high codes that edge entered the line before the new code had reached every element it
affects. Waiting for that would take 51 more periods at ss, counted from the schedule. In
schematic runs of both decks at each corner before R2 (`signoff sim` of the new deck, scratch runs
of the earlier one, which held each code almost two periods) the delays agreed within 0.03 ps. A lost or added edge at the output
gives min_pulse_ps = 0.

### Fine, supply and window benches

`benches/fine.py` runs each of the 20 mismatch seeds in two decks. The first is span_cal alone,
stepped through every trim with one decision each, and dll_ctrl's binary search, with its fourth
decision and cal_fail, is then applied to those decisions in the script. The second deck is a
five-element coarse head, the main fine line, outbuf into its next stage and the replica, swept
over fine codes 0 to 7 at the chosen trim and at trim 4, with a move from coarse 2 to 3 for the
coarse step. Both decks run one cycle past the last cycle read, whose line edge lands after the
cycle ends at ss with doubled wires. A matched run gives fine.trim_zero_shift_lsb. The span_cal deck draws the seed's
offsets and the main-line deck the next seed's, since two decks of different netlists with one
seed give their first devices the same offsets. The log gives every seed's delay at each fine
code at its trim, and the matched line's at trim 4, which `doc/tuning_plot.py` draws.

`benches/supply.py ripple` holds the code nearest the model's 4.8 GHz lock code in `dll_loop`,
with vdd clean and 14 mV peak-to-peak of 50 MHz on vddl. The 96-cycle ripple period runs as four
parts side by side, each starting two cycles early with the ripple phase continued and running
two cycles into the next part, and the bench fails if the shared edges differ by more than 0.1 ps.
Only the first edge after power-up is off, so two settling cycles suffice. The kick-free run that
this bench once made beside the parts is gone, since no figure read it, and the log gives in its
place what a straight line in vddl leaves of the delay.
`benches/supply.py hold` holds the same code in `dll_analog`, with the controller's outputs held
by bench sources and its inputs loaded by one INVx1 input each, and averages the power of vdd and
vddl over 16 cycles after 8 settling cycles. dcd_added_pct is the magnitude of the change in duty
cycle from the pad to dqs_out, and its sign is logged.

`benches/window.sp` drives meas_ctrl and the measure array from the replica and the reference
shaper, moves fb 5 ps earlier against ref_tap every three cycles, for start-to-stop intervals
from −10 to +40 ps, arms the array before each interval, and checks that the array took the first tap edge behind the start and
counted within one of the interval over the element delay.

`benches/carry.py` holds the four codes around a coarse carry near lock, then moves across the
carry up and down at release phases spread over one period, with sel and fine_th driven together
by bench sources, and counts the dqs_out edges that took a mixed code. It also times the design's
own release, ck_div from div8 and the controller's outputs through the bridges. It is a bench of
`benches/list.toml` for `signoff sim` with no row yet, since its figure still misses.

### CI time

Every ngspice run passes one machine-wide gate (`benches/cores.py`), which counts the live
ngspice processes and starts a run only while fewer than the machine's cores are running. The
deck benches (coarse, replica, detector, window) pass it too: `benches/deck.py` runs each plain
deck through the gate and prints its output for signoff. Runs have three ranks: urgent (the loop
run and the block runs, which set the wall time of the loop and model benches), long (the coarse
and window decks, the hold run and the four ripple parts) and short (the rest). A run waits while
one of a higher rank waits, so the longest runs take the cores first, and every run that is not
urgent runs at nice 10. The loop bench reserves a core for its loop run from its start, while
its block runs and measurement run go first, so that no later run can take that core. signoff
starts up to 32 benches at once (`-j 32` in the Makefile), and the gate, not signoff's order of
rows, decides which ngspice run takes a free core. Each block run (path, measure, fine,
detector) is made once for each deck at a corner and kept in `build/blocks/` under a digest of
its deck with every file it includes and the OSDI model, so the loop and model benches share
them, and a fault that changes one cell reruns only the decks that include it. While `make test`
runs, `benches/census.py` samples every process every 2 s, and CI prints each bench's CPU and
wall minutes and the most ngspice processes at once.

The final clean-clone run R19 (commit c4a30c6, 8 cores, nothing else running, empty HOME) passed
in 38.8 minutes, inside CI's bound of 60, and ended in SIGNOFF OPEN with every failing item on
the pending list (fine_span only) and all four planted faults caught. `make test` took 2,310 s:
signoff's benches 1,810 s and the four faults 481 s. Its census counted 284 CPU minutes in all
benches and faults, against 609 in R18, and at most 8 ngspice processes at once on the 8 cores.
The loop runs took their cores first: the tt loop run took 837 CPU s, against 924 s alone in
R13 and 1,660 s in R17, so each loop bench ended in 28 to 30 minutes, with more than three times
its wall time in hand before its 100-minute time-out. R19 changed no figure of the results table
(see Results).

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

A bench's CPU minutes count every process of its run folder and its wall minutes run from its
first to its last process, sampled every 2 s. The block runs (path, measure, fine, detector) count
under the bench that made them first, usually the loop bench, and the model bench reads them from
the block cache, so its own CPU is small; a count of 0 ngspice runs for the model bench means it
made none itself. A short run waits at the gate behind the long ones, so the wall minutes of the
replica and noise benches are mostly waiting. Each bench's time-out in `benches/list.toml` is at
least twice its wall time in R19 and in the release run R20 below (loop 100, fine 85, window 65,
hold 60, ripple 60, noise 60, replica 50, coarse 45, model 40 minutes), inside CI's hard limit of
120. The replica and noise time-outs were raised after R19 (commit fbc9775), as their wall time
with the wait came to 22 and 26 minutes, and the window and coarse time-outs after R20, where
window at ss took 31.7 minutes and coarse at tt 21.8.

The release check R20, `signoff run signoff/leidelaylock.toml --release -j 32` on a clean clone of
commit fbc9775 beside shared, with an empty HOME, on 8 cores, ran once and ended in SIGNOFF FAIL,
as it must while any item is open: the release bars allow nothing on the pending list, and
fine_span (1.3416 at ss, seed 157) is open, a part still to be built (the calibration on the main
line). Every other row passed, all four planted faults were caught, and every printed figure came
out as in R19 (the fine bench's seeds in another order, as they end side by side). It took 41.8
minutes (the benches 2,045 s, the faults 464 s) and 309 CPU minutes. Its census saw 9 ngspice processes at once twice, at 32 and 36 minutes, when two pytest runs started
on the same machine beside it ran the side-by-side failure test, whose two small decks pass an
idle gate of their own; the benches themselves kept to 8. Every row still in `signoff/pending`
says that it is a part still to be built, and what part; none is yet put as out of reach.

CI on a machine of this kind with 2 cores is not yet run. At R19's 284 CPU minutes it would need
about 142 minutes of wall time at full load, past CI's hard limit of 120; bringing the CPU minutes
toward 200 is part of a later issue. The run before R19, R18 (commit 74054a6), took 91 minutes
and 609 CPU minutes with 9 ngspice processes at once, since signoff started eight benches at a
time in row order, the deck benches did not pass the gate, and under that load each ngspice run
took about 1.8 times its CPU time alone (see `doc/failures.md`).

The detector deck is also a bench of its own in `benches/list.toml`, for `signoff sim`, but signoff
runs no bench that no row uses, so in CI it runs only as a block run.
