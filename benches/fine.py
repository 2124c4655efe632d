#!/usr/bin/env python3
"""leidelaylock fine bench"""

import sys

# Keep the bench's writes inside its run folder
sys.dont_write_bytecode = True

import argparse  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import dllmeasure as dm  # noqa: E402
import mismatch  # noqa: E402

ROOT = corner.ROOT
LEVELS = ["spice/replica.sp", "spice/span_cal.sp"]

FINE_CODES = 8
TRIM_CODES = 8
TRIM_MID = 4
TRIM_MAX = TRIM_CODES - 1
ENTRY_COARSE = 2

# Fine steps of 1 to 4 ps are read from these runs, so the ceiling is held at 1 ps
CEILING = 1e-12

# At most four ngspice runs at once, one thread each
SLOTS = 4

# fine_th and sel2 move late in the cycle before the one they are meant for, and the cells
# retime them on the next low phase of their input. trim is not retimed, so it moves just after
# the pad edge of its own cycle, when the last cycle's edges have left the fine lines and the
# new edge has not yet reached them.
CHANGE_PHASE = 0.9
TRIM_PHASE = 1.1

# Cycles after power-up that are not read. span_cal's flop and select latches start from
# zero, and its first decision can be wrong.
CAL_WARM = 2
SWEEP_WARM = 1
HEAD_ELEMENTS = 5

# A new exit takes effect on the second edge after sel2 moves
COARSE_HOLD = 2

CAL_SEED_STEP = 1

REPORT_EVERY = 1e-9


class FineError(ValueError):
    """A waveform or decision list that the fine bench can't read."""


def log(message):
    print(f"fine: {message}", flush=True)


# Measurements

def cycle_delays(starts, ends, cycles, period):
    """Delay from the one start edge in each cycle to the first end edge after it."""
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    ends = np.atleast_1d(np.asarray(ends, dtype=float))
    if not (np.isfinite(starts).all() and np.isfinite(ends).all()):
        raise FineError("an edge time is not finite")
    delays = []
    for cycle in cycles:
        inside = starts[(starts >= cycle * period) & (starts < (cycle + 1) * period)]
        if inside.size != 1:
            raise FineError(f"{inside.size} start edges in cycle {cycle}, one expected")
        try:
            end = dm.follow(inside, ends, period, f"cycle {cycle}")
        except dm.MeasureError as error:
            raise FineError(str(error)) from None
        delays.append(float(end[0] - inside[0]))
    return np.array(delays)


def read_decisions(starts, clocks, t, v, threshold, cycles, period):
    """The flop's output half a period after its clock edge that follows each cycle's start."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise FineError("decision waveform needs equal time and value vectors")
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    delays = cycle_delays(starts, clocks, cycles, period)
    decisions = []
    for cycle, delay in zip(cycles, delays):
        start = starts[(starts >= cycle * period) & (starts < (cycle + 1) * period)][0]
        at = start + delay + period / 2
        if at > t[-1]:
            raise FineError(f"the run ends before the decision of cycle {cycle} can be read")
        decisions.append(int(np.interp(at, t, v) > threshold))
    return decisions


def trim_search(late):
    """Trim that dll_ctrl's calibration reaches from span_cal's decision at each trim.

    A binary search from the top bit, starting at trim 4: a late decision (span short)
    clears the bit under test. The fourth decision, at the end trim, sets cal_fail where the
    span is still out of reach there. Returns the trim, cal_fail and the trims visited.
    """
    late = list(late)
    if len(late) != TRIM_CODES or any(bit not in (0, 1) for bit in late):
        raise FineError(f"need {TRIM_CODES} decisions of 0 or 1, got {late}")
    trim = TRIM_MID
    visited = [trim]
    for bit in (2, 1, 0):
        keep = 0 if late[trim] else 1
        trim = (trim & ~(1 << bit)) | (keep << bit)
        if bit:
            trim |= 1 << (bit - 1)
        visited.append(trim)
    fail = int((trim == 0 and late[trim] == 1) or (trim == TRIM_MAX and late[trim] == 0))
    return trim, fail, visited


def linearity(delays):
    """Steps, monotonic flag and largest DNL in mean steps of a fine code sweep."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3 or not np.isfinite(delays).all():
        raise FineError("a fine sweep needs at least three finite delays")
    steps = np.diff(delays)
    mean = (delays[-1] - delays[0]) / steps.size
    if mean == 0:
        raise FineError("the sweep has no span, so DNL has no scale")
    monotonic = int((steps > 0).all())
    dnl = float(np.max(np.abs(steps / abs(mean) - 1)))
    return steps, monotonic, dnl


def span_ratio(zero, full, coarse_step, codes=FINE_CODES):
    """Fine span, codes mean steps from fine 0 to fine codes - 1, over one coarse step."""
    if not coarse_step > 0:
        raise FineError(f"coarse step {coarse_step!r} is not positive")
    return float((full - zero) * codes / (codes - 1) / coarse_step)


def zero_shift_lsb(zero_by_trim, step):
    """Largest move of the fine 0 delay over the trims, in fine steps."""
    zero = np.asarray(zero_by_trim, dtype=float)
    if zero.size < 2 or not np.isfinite(zero).all():
        raise FineError("need the fine 0 delay at two trims or more")
    if not step > 0:
        raise FineError(f"fine step {step!r} is not positive")
    return float(np.ptp(zero) / step)


def worst(results, figure, bad):
    """Name of the result whose figure is worst by bad (larger is worse)."""
    if not results:
        raise FineError("no results to compare")
    return max(results, key=lambda name: bad(results[name][figure]))


# Decks

def schedule_sources(rows, period, vdd, nets):
    """PWL sources for the nets named in nets ("fine", "trim", "sel") from rows of
    (cycle, trim, fine, coarse)."""
    def steps(level, phase=CHANGE_PHASE):
        points = [(0.0, level(rows[0]))]
        points += [((row[0] - 1 + phase) * period, level(row)) for row in rows[1:]]
        return points

    sources = []
    if "fine" in nets:
        for i in range(FINE_CODES - 1):
            sources.append(corner.pwl(f"fine_th{i}", f"fine_th{i}",
                                      steps(lambda r, i=i: int(i < r[2])), vdd))
    if "trim" in nets:
        for i in range(3):
            sources.append(corner.pwl(f"trim{i}", f"trim{i}",
                                      steps(lambda r, i=i: (r[1] >> i) & 1, TRIM_PHASE), vdd))
    if "sel" in nets:
        sources.append(corner.pwl("sel2", "sel2", steps(lambda r: int(r[3] == ENTRY_COARSE)),
                                  vdd))
    return "\n".join(sources)


def cal_rows():
    """span_cal at every trim, one cycle each, and a last cycle in which the last decision
    settles."""
    rows = [(c, 0, 0, ENTRY_COARSE) for c in range(CAL_WARM)]
    rows += [(CAL_WARM + t, t, 0, ENTRY_COARSE) for t in range(TRIM_CODES)]
    rows.append((CAL_WARM + TRIM_CODES, TRIM_MAX, 0, ENTRY_COARSE))
    return rows


def sweep_rows(trim):
    """Fine 0 to 7 at the chosen trim, fine 0 and 7 at trim 4, then coarse 3."""
    rows = [(c, trim, 0, ENTRY_COARSE) for c in range(SWEEP_WARM)]
    rows += [(SWEEP_WARM + f, trim, f, ENTRY_COARSE) for f in range(FINE_CODES)]
    mid = SWEEP_WARM + FINE_CODES
    rows += [(mid, TRIM_MID, 0, ENTRY_COARSE), (mid + 1, TRIM_MID, FINE_CODES - 1, ENTRY_COARSE)]
    rows += [(mid + 2 + k, TRIM_MID, 0, ENTRY_COARSE + 1) for k in range(COARSE_HOLD)]
    return rows


def zero_rows():
    """Fine 0 at every trim, then fine 1 to 7 at trim 4."""
    rows = [(c, 0, 0, ENTRY_COARSE) for c in range(SWEEP_WARM)]
    rows += [(SWEEP_WARM + t, t, 0, ENTRY_COARSE) for t in range(TRIM_CODES)]
    rows += [(SWEEP_WARM + TRIM_CODES + f - 1, TRIM_MID, f, ENTRY_COARSE)
             for f in range(1, FINE_CODES)]
    return rows


def inline_includes(path):
    """A netlist with its .include lines replaced by the files they name."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise corner.BenchError(f"{path}: can't read the include line {line!r}")
            target = Path(words[1].strip("'\""))
            if not target.is_file():
                raise corner.BenchError(f"{path}: includes {target}, which is missing")
            lines.append(target.read_text())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def write_netlists(env, matched):
    """Cell netlists and SPICE levels for the decks, with or without mismatch."""
    folder = env["run"] / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    label = "matched" if matched else "mismatch"
    texts = {"cells": inline_includes(env["netlist"])}
    for level in LEVELS:
        texts[Path(level).stem] = (ROOT / level).read_text()
    paths = {}
    devices = 0
    for name, text in texts.items():
        if not matched:
            text, count = mismatch.with_mismatch(text)
            devices += count
        path = folder / f"{name}_{label}.spice"
        path.write_text(text)
        paths[name] = path
    if not matched:
        log(f"gave {devices} devices of the cells and levels a {mismatch.SIGMA_V * 1e3:.0f} mV "
            f"threshold offset")
    return paths


def seed_option(seed):
    # ngspice 45 draws agauss from the deck's seed option and ignores rndseed in .spiceinit,
    # so the draw is fixed here
    if seed is None:
        return "* matched devices"
    return f".options seed={seed}"


def deck(env, paths, template, rows, nets, save, seed, extra="", ic=""):
    vdd = env["vdd"]
    # Run a cycle past the last row, whose line edge lands after its cycle ends at ss with
    # doubled wires
    cycles = rows[-1][0] + 2
    fields = {"header": env["header"], "netlist": str(paths["cells"]),
              "levels": "\n".join(f".include {paths[Path(level).stem]}" for level in LEVELS),
              "seed": seed_option(seed), "vdd": f"{vdd:.4f}",
              "codes": schedule_sources(rows, corner.PERIOD, vdd, nets) + extra,
              "save": " ".join(f"v({n})" for n in save), "ceiling": f"{CEILING:.3e}",
              "tstop": f"{cycles * corner.PERIOD:.6e}", "ic": ic}
    fields.update(corner.pad_fields(vdd))
    text = corner.fill(template, fields)

    # Give the bench's own devices their offsets too
    if seed is not None:
        text, _ = mismatch.with_mismatch(text)
    return text, cycles * corner.PERIOD


def cal_run(env, paths, name, seed):
    # span_cal's devices are other devices than the main line's, so its deck draws from the
    # next seed. The same seed would give the first devices of both decks equal offsets.
    text, tstop = deck(env, paths, "fine_cal.sp", cal_rows(), ("trim",),
                       ["ref", "cal_late", "xspan.long_out"],
                       None if seed is None else seed + CAL_SEED_STEP,
                       f"\nvcal_arm cal_arm 0 {env['vdd']:.4f}")
    return corner.Run(env["run"] / name / "cal", f"{name}_cal", text, tstop,
                      report_every=REPORT_EVERY)


def head_ic(vdd):
    """Select latches of the coarse head at the entry code, as the line holds them after a load."""
    return corner.select_latch_ic(ENTRY_COARSE, HEAD_ELEMENTS, vdd)


def sweep_run(env, paths, name, seed, rows):
    text, tstop = deck(env, paths, "fine_sweep.sp", rows, ("fine", "trim", "sel"),
                       ["ref", "cout", "lout"], seed, ic=head_ic(env["vdd"]))
    return corner.Run(env["run"] / name / "sweep", f"{name}_sweep", text, tstop,
                      report_every=REPORT_EVERY)


# Passes

def edges(waves, name, vdd):
    return dm.crossings(*waves[name], vdd / 2, "rise")


def line_delays(waves, vdd, cycles):
    return cycle_delays(edges(waves, "ref", vdd), edges(waves, "lout", vdd), cycles,
                        corner.PERIOD)


def read_cal(waves, vdd):
    """span_cal's decision at every trim, trim 0 first."""
    cycles = [CAL_WARM + t for t in range(TRIM_CODES)]
    return read_decisions(edges(waves, "ref", vdd), edges(waves, "xspan.long_out", vdd),
                          *waves["cal_late"], vdd / 2, cycles, corner.PERIOD)


def read_sweep(waves, vdd):
    """Fine 0 to 7 at the chosen trim, fine 0 and 7 at trim 4, and the coarse step."""
    codes = line_delays(waves, vdd, [SWEEP_WARM + f for f in range(FINE_CODES)])
    mid = SWEEP_WARM + FINE_CODES
    zero_mid, full_mid = line_delays(waves, vdd, [mid, mid + 1])
    coarse = line_delays(waves, vdd, [mid + 1 + COARSE_HOLD])[0]
    return {"codes": codes, "zero_mid": zero_mid, "full_mid": full_mid,
            "coarse_step": coarse - zero_mid}


def read_zero(waves, vdd):
    """Fine 0 at every trim and the fine sweep at trim 4 of the matched line."""
    zero = line_delays(waves, vdd, [SWEEP_WARM + t for t in range(TRIM_CODES)])
    rest = line_delays(waves, vdd, [SWEEP_WARM + TRIM_CODES + f - 1
                                    for f in range(1, FINE_CODES)])
    return zero, np.concatenate([[zero[TRIM_MID]], rest])


def chip_figures(name, late, sweep):
    ps = corner.PS
    trim, fail, visited = trim_search(late)
    codes = sweep["codes"]
    steps, monotonic, dnl = linearity(codes)
    figures = {"monotonic": monotonic, "dnl_lsb": dnl,
               "span_ratio": span_ratio(codes[0], codes[-1], sweep["coarse_step"]),
               "span_ratio_untrimmed": span_ratio(sweep["zero_mid"], sweep["full_mid"],
                                                  sweep["coarse_step"]),
               "trim": trim, "cal_fail": fail}
    log(f"{name}: span_cal late by trim {''.join(str(b) for b in late)} (trim 0 first), "
        f"search {' '.join(str(t) for t in visited)}, trim {trim}, cal_fail {fail}")
    log(f"{name}: steps {' '.join(f'{s / ps:.3f}' for s in steps)} ps, coarse step "
        f"{sweep['coarse_step'] / ps:.2f} ps, span ratio {figures['span_ratio']:.3f} "
        f"(untrimmed {figures['span_ratio_untrimmed']:.3f}), DNL {dnl:.3f} LSB, fine 0 "
        f"{codes[0] / ps:.2f} ps at trim {trim} and {sweep['zero_mid'] / ps:.2f} ps at trim 4")
    log(curve_line(name, trim, codes))
    return figures


def curve_line(name, trim, delays):
    """Log line of the delay at every fine code, for the tuning plot."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (FINE_CODES,) or not np.isfinite(delays).all():
        raise FineError(f"{name}: need {FINE_CODES} finite delays at trim {trim}")
    return (f"{name}: fine codes at trim {trim}: "
            f"{' '.join(f'{d / corner.PS:.3f}' for d in delays)} ps")


def run_chips(env, matched, varied, seeds):
    """The matched line's trim run, then each seed's calibration and sweep, at most SLOTS runs
    at once. A seed's sweep starts as soon as its calibration has been read, and a seed whose run
    or waveform can't be read is returned among the misses."""
    vdd = env["vdd"]
    waiting = [("matched", None, sweep_run(env, matched, "matched", None, zero_rows()))]
    for seed in seeds:
        waiting.append((f"seed_{seed}", seed, cal_run(env, varied, f"seed_{seed}", seed)))
    active = []
    lates, results, misses, cpu = {}, {}, {}, []
    try:
        while waiting or active:
            corner.start_waiting(waiting, active, SLOTS, env["osdi"], key=lambda entry: entry[2])
            time.sleep(1.0)
            for entry in list(active):
                name, seed, run = entry
                if not run.poll():
                    continue
                active.remove(entry)
                cpu.append(run.cpu)
                if seed is None:
                    results[name] = read_zero(run.finish(), vdd)
                    continue

                # Keep a seed whose run or waveform can't be read as a miss, and go on with the rest
                try:
                    waves = run.finish()
                    if name not in lates:
                        lates[name] = read_cal(waves, vdd)
                        trim = trim_search(lates[name])[0]
                        log(f"{name}: calibration read, sweeping fine 0 to 7 at trim {trim}")
                        waiting.insert(0, (name, seed, sweep_run(env, varied, name, seed,
                                                                 sweep_rows(trim))))
                    else:
                        results[name] = chip_figures(name, lates[name], read_sweep(waves, vdd))
                except (corner.BenchError, FineError, dm.MeasureError) as error:
                    misses[name] = f"{run.name}: {error}"
                    log(f"{name}: MISS, {misses[name]}")
    finally:
        for _, _, run in active:
            run.terminate()
        for _, _, run in waiting:
            run.gate.release()
    return results, misses, cpu


def main():
    parser = argparse.ArgumentParser(description="leidelaylock fine bench")
    parser.add_argument("--seeds", nargs="+", type=int, default=mismatch.SEEDS,
                        choices=mismatch.SEEDS, metavar="SEED",
                        help="mismatch seeds to run, from the fixed list; all of them if none")
    seeds = parser.parse_args().seeds

    try:
        env = corner.environment()
        log(f"corner {env['corner']}, {len(seeds)} seeds and the matched line, "
            f"{SLOTS} runs at a time, {CEILING / corner.PS:.1f} ps ceiling")
        matched = write_netlists(env, True)
        varied = write_netlists(env, False)
        results, misses, cpu = run_chips(env, matched, varied, seeds)
        zero, sweep = results.pop("matched")
        if not results:
            raise FineError("no seed could be read")
        step = (sweep[-1] - sweep[0]) / (FINE_CODES - 1)
        shift = zero_shift_lsb(zero, step)
    except (corner.BenchError, FineError, dm.MeasureError, mismatch.MismatchError,
            OSError) as error:
        print(f"fine: FAILED: {error}", flush=True)
        return 1

    # Report the matched line's trim behaviour
    ps = corner.PS
    log(f"matched line: fine 0 at trims 0 to 7 {' '.join(f'{d / ps:.2f}' for d in zero)} ps, "
        f"step {step / ps:.3f} ps at trim 4")
    log(curve_line("matched", TRIM_MID, sweep))

    # Print every seed's figures
    for name in results:
        figures = results[name]
        print(f"monotonic = {figures['monotonic']}")
        print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
        print(f"span_ratio = {figures['span_ratio']:.4f}")
        print(f"span_ratio_untrimmed = {figures['span_ratio_untrimmed']:.4f}")
    print(f"trim_zero_shift_lsb = {shift:.4f}")

    # Name the worst seeds and the trims
    dnl_worst = worst(results, "dnl_lsb", abs)
    span_worst = worst(results, "span_ratio", lambda r: abs(r - 1))
    log(f"worst DNL {results[dnl_worst]['dnl_lsb']:.3f} LSB at {dnl_worst}, worst span ratio "
        f"{results[span_worst]['span_ratio']:.3f} at {span_worst}")
    log("trim by seed: " + ", ".join(f"{name[5:]} {results[name]['trim']}" for name in results))
    failed = [name for name in results if results[name]["cal_fail"]]
    log(f"cal_fail at {', '.join(failed)}" if failed else "no seed ended in cal_fail")
    log(f"{len(cpu)} ngspice runs, {sum(cpu) / 60:.1f} CPU minutes")

    # Fail on any seed that could not be read
    if misses:
        for name, reason in misses.items():
            log(f"miss at {name}: {reason}")
        print(f"fine: FAILED: {len(misses)} of {len(seeds)} seeds could not be read "
              f"({', '.join(misses)})", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
