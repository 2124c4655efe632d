#!/usr/bin/env python3
"""Tuning-curve plots from a signoff run"""

import argparse
import math
import re
import sys
from pathlib import Path

DOC = Path(__file__).resolve().parent

COARSE_CODES = 32
FINE_CODES = 17
TRIM_CODES = 8
TRIM_MID = 4
SPAN_UNITS = 8
WORKING_CODES = (2, 29)
CORNER_ORDER = ("tt", "ss", "ff")

COARSE_LINE = re.compile(r"^code (\S+) delay (\S+) ps settled,")

# Fine bench lines, each found by its start and then read whole
CURVE_START = re.compile(r"^fine: \S+: fine codes at")
CURVE_LINE = re.compile(r"^fine: (\S+): fine codes at trim (\S+), untrimmed: (.*) ps$")
CURVE_FORM = "fine: NAME: fine codes at trim 4, untrimmed: d0 ... d16 ps"
TRIMS_START = "fine: matched line: fine 0 at trims"
TRIMS_LINE = re.compile(r"^fine: matched line: fine 0 at trims 0 to 7 (.*) ps, "
                        r"step (.*) ps at trims 0 to 7$")
TRIMS_FORM = ("fine: matched line: fine 0 at trims 0 to 7 z0 ... z7 ps, step s0 ... s7 ps at "
              "trims 0 to 7")
STEPS_START = re.compile(r"^fine: matched: steps (?!at trim )")
STEPS_LINE = re.compile(r"^fine: matched: steps [^,]* ps, coarse step (\S+) ps, ")
STEPS_FORM = "fine: matched: steps ... ps, coarse step X ps, ..."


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


def numbers(text, count, what, kind="delays"):
    words = text.split()
    if len(words) != count:
        raise TuningError(f"{what}: {len(words)} {kind}, {count} expected")
    return [number(word, what) for word in words]


def read_fine(text, source="fine log"):
    """The fine bench's figures for the plot, from its log: curves, the delays in ps at fine
    codes 0 to 16 at trim 4 of the matched line and of each seed, and for the matched line
    trim_zero and trim_step, its fine 0 delay and fine step in ps at trims 0 to 7, and
    coarse_step, the coarse step in ps that its span is compared with."""
    curves, trims, coarse_step = {}, None, None
    for line in text.splitlines():
        line = line.strip()
        what = f"{source}: {line!r}"

        # Read a curve at trim 4
        if CURVE_START.match(line):
            match = CURVE_LINE.match(line)
            if not match:
                raise TuningError(f"{what}: garbled, expected '{CURVE_FORM}'")
            name = match[1]
            trim = code(match[2], what, TRIM_CODES)
            if trim != TRIM_MID:
                raise TuningError(f"{what}: a curve at trim {trim}, the bench sweeps at trim "
                                  f"{TRIM_MID}")
            if name in curves:
                raise TuningError(f"{source}: {name} has two fine code curves")
            curves[name] = numbers(match[3], FINE_CODES, what)

        # Read the matched line's fine 0 and step at each trim
        elif line.startswith(TRIMS_START):
            match = TRIMS_LINE.match(line)
            if not match:
                raise TuningError(f"{what}: garbled, expected '{TRIMS_FORM}'")
            if trims is not None:
                raise TuningError(f"{source}: the matched line's trims are logged twice")
            trims = (numbers(match[1], TRIM_CODES, what),
                     numbers(match[2], TRIM_CODES, what, "steps"))

        # Read the matched line's coarse step
        elif STEPS_START.match(line):
            match = STEPS_LINE.match(line)
            if not match:
                raise TuningError(f"{what}: garbled, expected '{STEPS_FORM}'")
            if coarse_step is not None:
                raise TuningError(f"{source}: the matched line's coarse step is logged twice")
            coarse_step = number(match[1], what)

    if not curves:
        raise TuningError(f"{source}: no '{CURVE_FORM}' lines, so the fine bench logged no "
                          f"fine code curve")
    if "matched" not in curves:
        raise TuningError(f"{source}: no fine code curve of the matched line")
    if len(curves) < 2:
        raise TuningError(f"{source}: no fine code curve of a mismatch seed")
    if trims is None:
        raise TuningError(f"{source}: no '{TRIMS_START}' line, so the matched line's trims "
                          f"are not logged")
    if coarse_step is None:
        raise TuningError(f"{source}: no '{STEPS_FORM}' line, so the matched line's coarse "
                          f"step is not logged")
    return {"curves": curves, "trim_zero": trims[0], "trim_step": trims[1],
            "coarse_step": coarse_step}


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
    return read_logs(run, "coarse", "command.log", read_coarse)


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


def rises(curves):
    """Each seed's delays from its own fine code 0, so the coarse head's offset drops out."""
    return [[d - delays[0] for d in delays] for name, delays in curves.items()
            if name != "matched"]


def trim_lines(fine):
    """The matched line's delay at each fine code at each trim, from its fine 0 and step
    there, above its fine 0 at trim 4."""
    base = fine["trim_zero"][TRIM_MID]
    return [[zero - base + step * f for f in range(FINE_CODES)]
            for zero, step in zip(fine["trim_zero"], fine["trim_step"])]


def spans(fine):
    """The span of eight fine units at each trim of the matched line."""
    return [SPAN_UNITS * step for step in fine["trim_step"]]


def draw_fine(curves, name, output):
    plt = pyplot()
    figure, axes = plt.subplots(2, len(curves), sharey="row", squeeze=False,
                                gridspec_kw={"height_ratios": (3, 2)},
                                figsize=(2.6 + 2.2 * len(curves), 5.6))
    codes = list(range(FINE_CODES))
    trims = list(range(TRIM_CODES))
    for column, (corner, fine) in enumerate(curves.items()):
        axis = axes[0][column]

        # Shade the seeds behind the matched line
        seeds = rises(fine["curves"])
        axis.fill_between(codes, [min(c) for c in zip(*seeds)], [max(c) for c in zip(*seeds)],
                          color="0.88", label=f"{len(seeds)} seeds")
        for rise in seeds:
            axis.plot(codes, rise, color="0.65", linewidth=0.5)

        # Outline the matched line's reach at trims 0 and 7, straight from fine 0 to 16
        lines = trim_lines(fine)
        for trim, label in ((0, "matched, trims 0 and 7, mean step"), (TRIM_CODES - 1, None)):
            axis.plot(codes, lines[trim], "--", color="C1", linewidth=0.8, label=label)
        matched = fine["curves"]["matched"]
        axis.plot(codes, [d - matched[0] for d in matched], "o-", markersize=3, color="C0",
                  label=f"matched, trim {TRIM_MID}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("fine code")
        axis.legend(fontsize=7, loc="upper left")

        # Compare eight units at each trim with the coarse step
        axis = axes[1][column]
        coarse = fine["coarse_step"]
        axis.axhline(coarse, color="0.4", linewidth=0.8, label=f"coarse step {coarse:.2f} ps")
        axis.plot(trims, spans(fine), "o-", markersize=3, color="C0", label="matched")
        axis.set_xlabel("trim")
        axis.set_xticks(trims)
        axis.legend(fontsize=7, loc="upper right")
    axes[0][0].set_ylabel("delay above fine code 0 (ps)")
    axes[1][0].set_ylabel(f"span of {SPAN_UNITS} fine units (ps)")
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
