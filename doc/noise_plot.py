#!/usr/bin/env python3
"""Phase noise plot from a noise bench run"""

import argparse
import math
import re
import sys
from pathlib import Path

DOC = Path(__file__).resolve().parent

BLOCKS = ("rx", "coarse", "fine", "outbuf", "total")
HEADER = "frequency_hz," + ",".join(f"{block}_dbc_hz" for block in BLOCKS)
CORNER_ORDER = ("tt", "ss", "ff", "sf", "fs")
CODE = re.compile(r"\bcode (\d+)\b")


class NoisePlotError(ValueError):
    """A run folder or table that holds no readable phase noise."""


def log(message):
    print(f"noise_plot: {message}", flush=True)


# Table reader

def read_table(text, source="noise.csv"):
    """Offsets in Hz, phase noise in dBc/Hz by block, and the code named in the comment line."""
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines or not lines[0][1].startswith("#"):
        raise NoisePlotError(f"{source}: no comment line first, so the bench did not write it")
    if len(lines) < 2 or lines[1][1] != HEADER:
        found = lines[1][1] if len(lines) > 1 else "nothing"
        raise NoisePlotError(f"{source}: columns are {found!r}, expected {HEADER!r}")
    match = CODE.search(lines[0][1])

    # Read the rows
    rows = []
    for number, line in lines[2:]:
        fields = line.split(",")
        if len(fields) != len(BLOCKS) + 1:
            raise NoisePlotError(f"{source}:{number}: {len(fields)} fields, expected "
                                 f"{len(BLOCKS) + 1}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise NoisePlotError(f"{source}:{number}: {field.strip()!r} is not a number") \
                    from None
            if not math.isfinite(value):
                raise NoisePlotError(f"{source}:{number}: {field.strip()!r} is not finite")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise NoisePlotError(f"{source}: {len(rows)} rows, a curve needs at least two")

    # Check the offsets
    freq = [row[0] for row in rows]
    if freq[0] <= 0 or any(b <= a for a, b in zip(freq, freq[1:])):
        raise NoisePlotError(f"{source}: offset frequencies do not increase from above zero")
    levels = {block: [row[k] for row in rows] for k, block in enumerate(BLOCKS, start=1)}
    return {"freq": freq, "levels": levels, "code": int(match[1]) if match else None}


# Run folders

def corner_key(name):
    return (CORNER_ORDER.index(name) if name in CORNER_ORDER else len(CORNER_ORDER), name)


def corner_tables(run):
    """Each corner's table, from RUN/spec/noise/CORNER/noise.csv, tt first."""
    paths = {path.parent.name: path for path in (Path(run) / "spec" / "noise").glob("*/noise.csv")}
    if not paths:
        raise NoisePlotError(f"{run}: no noise bench runs (no spec/noise/*/noise.csv)")
    tables = {}
    for name in sorted(paths, key=corner_key):
        log(f"reading {paths[name]}")
        try:
            text = paths[name].read_text(errors="replace")
        except OSError as error:
            raise NoisePlotError(f"can't read {paths[name]}: {error}") from None
        tables[name] = read_table(text, str(paths[name]))
    return tables


# Plot

def pyplot():
    # Import matplotlib only to draw, so the reader needs nothing beyond Python
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def draw(tables, name, output):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(tables), sharey=True, squeeze=False,
                                figsize=(2.4 + 2.8 * len(tables), 3.8))
    styles = {"total": {"color": "k", "linewidth": 1.6}}
    for axis, (corner, table) in zip(axes[0], tables.items()):
        for block in BLOCKS:
            style = styles.get(block, {"linewidth": 0.9})
            axis.semilogx(table["freq"], table["levels"][block], label=block, **style)
        code = f", code {table['code']}" if table["code"] is not None else ""
        axis.set_title(f"{corner}{code}", fontsize=9)
        axis.set_xlabel("offset frequency (Hz)")
        axis.grid(True, which="major", color="0.9", linewidth=0.5)
        axis.legend(fontsize=7, loc="upper right")
    axes[0][0].set_ylabel("single-sideband phase noise (dBc/Hz)")
    figure.suptitle(f"{name}: phase noise added by the read-strobe path, by block\n"
                    f"an estimate from simulated sensitivities and device noise, not a "
                    f"measurement", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    log(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="leidelaylock phase noise plot")
    parser.add_argument("run", type=Path,
                        help="signoff run or sim folder, the one that holds spec/noise")
    parser.add_argument("--output", type=Path, default=DOC / "phase_noise.png",
                        help="PNG file to write")
    parser.add_argument("--name", help="the run's name, for the title (default the folder's)")
    args = parser.parse_args(argv)

    # Read every corner before drawing anything
    try:
        if not args.run.is_dir():
            raise NoisePlotError(f"{args.run} is not a folder")
        tables = corner_tables(args.run)
    except NoisePlotError as error:
        print(f"noise_plot: FAILED: {error}", file=sys.stderr, flush=True)
        return 1

    draw(tables, args.name or args.run.resolve().name, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
