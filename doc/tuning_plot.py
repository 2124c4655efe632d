#!/usr/bin/env python3
"""Tuning-curve plots from a signoff run"""

import argparse
import math
import re
import sys
from pathlib import Path

DOC = Path(__file__).resolve().parent

COARSE_CODES = 32
FINE_CODES = 8
WORKING_CODES = (2, 29)
CORNER_ORDER = ("tt", "ss", "ff")

COARSE_LINE = re.compile(r"^code (\S+) delay (\S+) ps settled,")
FINE_LINE = re.compile(r"^fine: (\S+): fine codes at trim (\S+?)(, untrimmed)?: (.*) ps\s*$")


class TuningError(ValueError):
    """A run folder or log that holds no readable tuning curve."""


def log(message):
    print(f"tuning_plot: {message}", flush=True)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TuningError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TuningError(f"{what}: {text!r} is not finite")
    return value


def code(text, what, count):
    try:
        value = int(text)
    except ValueError:
        raise TuningError(f"{what}: {text!r} is not a code") from None
    if not 0 <= value < count:
        raise TuningError(f"{what}: code {value} is outside 0 to {count - 1}")
    return value


# Log readers

def read_coarse(text, source="coarse log"):
    """Settled delay in ps of every coarse code, code 0 first, from the coarse deck's log."""
    delays = {}
    for line in text.splitlines():
        match = COARSE_LINE.match(line.strip())
        if not match:
            continue
        what = f"{source}: {line.strip()!r}"
        index = code(match[1], what, COARSE_CODES)
        if index in delays:
            raise TuningError(f"{source}: coarse code {index} is printed twice")
        delays[index] = number(match[2], what)
    if not delays:
        raise TuningError(f"{source}: no 'code N delay X ps settled' lines, so the coarse deck "
                          f"printed no delay levels")
    missing = [c for c in range(COARSE_CODES) if c not in delays]
    if missing:
        raise TuningError(f"{source}: coarse codes {missing} have no delay")
    return [delays[c] for c in range(COARSE_CODES)]


def read_fine(text, source="fine log"):
    """Delays in ps at fine codes 0 to 7 of the matched line and of each seed, at the trim its
    calibration chose and, where logged, at trim 4 (untrimmed)."""
    curves = {}
    for line in text.splitlines():
        match = FINE_LINE.match(line.strip())
        if not match:
            continue
        what = f"{source}: {line.strip()!r}"
        name, kind = match[1], "untrimmed" if match[3] else "trimmed"
        trim = code(match[2], what, 8)
        words = match[4].split()
        if len(words) != FINE_CODES:
            raise TuningError(f"{what}: {len(words)} delays, {FINE_CODES} expected")
        sweeps = curves.setdefault(name, {})
        if kind in sweeps:
            raise TuningError(f"{source}: {name} has two {kind} fine code sweeps")
        sweeps[kind] = [number(word, what) for word in words]
        if kind == "trimmed":
            sweeps["trim"] = trim
    if not curves:
        raise TuningError(f"{source}: no 'fine: NAME: fine codes at trim T: d0 ... d7 ps' "
                          f"lines, so the fine bench logged no code sweep")
    for name, sweeps in curves.items():
        if "trimmed" not in sweeps:
            raise TuningError(f"{source}: {name} has no fine code sweep at its own trim")
    if "matched" not in curves:
        raise TuningError(f"{source}: no fine code sweep of the matched line")
    if len(curves) < 2:
        raise TuningError(f"{source}: no fine code sweep of a mismatch seed")
    return curves


# Run folders

def corner_key(name):
    return (CORNER_ORDER.index(name) if name in CORNER_ORDER else len(CORNER_ORDER), name)


def bench_logs(run, bench, log_name):
    """The log of each corner's run of one bench, from RUN/spec/BENCH/CORNER/."""
    folder = Path(run) / "spec" / bench
    logs = {path.parent.name: path for path in folder.glob(f"*/{log_name}")}
    if not logs:
        raise TuningError(f"{run}: no {bench} bench runs (no spec/{bench}/*/{log_name})")
    return {name: logs[name] for name in sorted(logs, key=corner_key)}


def read_logs(run, bench, log_name, reader):
    curves = {}
    for name, path in bench_logs(run, bench, log_name).items():
        log(f"reading {path}")
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise TuningError(f"can't read {path}: {error}") from None
        curves[name] = reader(text, str(path))
    return curves


def coarse_curves(run):
    return read_logs(run, "coarse", "run.log", read_coarse)


def fine_curves(run):
    return read_logs(run, "fine", "command.log", read_fine)


# Plots

def pyplot():
    # Import matplotlib only to draw, since CI runs the readers' tests without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def draw_coarse(curves, name, output):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 4.0))

    # Shade the working codes
    low, high = WORKING_CODES
    axis.axvspan(low - 0.5, high + 0.5, color="0.93", label=f"working codes {low} to {high}")
    for corner, delays in curves.items():
        span = delays[high] - delays[low]
        axis.plot(range(COARSE_CODES), delays, ".-", markersize=4, linewidth=1,
                  label=f"{corner}, span {span:.1f} ps")
    axis.set_xlabel("coarse code")
    axis.set_ylabel("delay, line input to output (ps)")
    axis.set_xlim(-0.5, COARSE_CODES - 0.5)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title(f"{name}: coarse line delay at each code, 4.8 GHz clock", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    log(f"wrote {output}")


def rises(sweeps, kind):
    """Each seed's delays from its own fine code 0, so the coarse head's offset drops out."""
    return [[d - curve[kind][0] for d in curve[kind]]
            for name, curve in sweeps.items() if name != "matched" and kind in curve]


def draw_fine(curves, name, output):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(curves), sharey=True, squeeze=False,
                                figsize=(2.6 + 2.2 * len(curves), 3.6))
    codes = list(range(FINE_CODES))
    for axis, (corner, sweeps) in zip(axes[0], curves.items()):

        # Shade the seeds at their own trims, and outline them at trim 4
        seeds = rises(sweeps, "trimmed")
        axis.fill_between(codes, [min(c) for c in zip(*seeds)], [max(c) for c in zip(*seeds)],
                          color="0.85", label=f"{len(seeds)} seeds, own trim")
        for rise in seeds:
            axis.plot(codes, rise, color="0.6", linewidth=0.5)
        untrimmed = rises(sweeps, "untrimmed")
        if untrimmed:
            for edge, label in ((min, f"{len(untrimmed)} seeds, trim 4"), (max, None)):
                axis.plot(codes, [edge(c) for c in zip(*untrimmed)], "--", color="C1",
                          linewidth=0.8, label=label)

        matched = sweeps["matched"]
        axis.plot(codes, [d - matched["trimmed"][0] for d in matched["trimmed"]], "o-",
                  markersize=3, color="C0", label=f"matched, trim {matched['trim']}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("fine code")
        axis.legend(fontsize=7, loc="upper left")
    axes[0][0].set_ylabel("delay above fine code 0 (ps)")
    figure.suptitle(f"{name}: fine line delay against fine code", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    log(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="leidelaylock tuning-curve plots")
    parser.add_argument("run", type=Path,
                        help="signoff run folder, the one that holds spec/coarse and spec/fine")
    parser.add_argument("name", help="the run's name, for the titles")
    parser.add_argument("--only", choices=("coarse", "fine"),
                        help="draw one of the two plots (default both)")
    parser.add_argument("--output", type=Path, default=DOC, help="folder for the PNG files")
    args = parser.parse_args()

    try:
        if not args.run.is_dir():
            raise TuningError(f"{args.run} is not a folder")
        wanted = [args.only] if args.only else ["coarse", "fine"]

        # Read every log before drawing anything
        curves = {}
        if "coarse" in wanted:
            curves["coarse"] = coarse_curves(args.run)
        if "fine" in wanted:
            curves["fine"] = fine_curves(args.run)
    except TuningError as error:
        print(f"tuning_plot: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    if "coarse" in curves:
        draw_coarse(curves["coarse"], args.name, args.output / "coarse_tuning.png")
    if "fine" in curves:
        draw_fine(curves["fine"], args.name, args.output / "fine_tuning.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
