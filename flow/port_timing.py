# Window of late and hold around ck_div

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "flow" / "port_timing.sp"
CELLS = ["saff", "saff_isolated", "tspc_div2"]
BLOCKS = ["bbpd", "div8", "stop_sync"]
CORNERS = {
    "tt": ("7nm_TT.pm", 25, 0.7, 1.0),
    "ss": ("7nm_SS.pm", 125, 0.665, 1.2),
    "ff": ("7nm_FF.pm", -40, 0.735, 0.8),
}
REF_PERIOD = 208.333e-12
SETTLE = 1.2e-9


class PortTimingError(Exception):
    pass


def crossings(t, v, level, rising):
    above = v > level
    index = np.where(above[1:] != above[:-1])[0]
    index = index[(v[index + 1] > v[index]) == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def delays_after(edges, reference):
    """Delay of each edge after the latest reference edge before it."""
    result = []
    for edge in edges:
        before = reference[reference < edge]
        if before.size:
            result.append(edge - before[-1])
    if not result:
        raise PortTimingError("no edge followed a reference edge")
    return np.array(result)


def write_deck(folder, corner):
    model, temperature, vdd, scale = CORNERS[corner]
    pdk = Path(os.environ["PDK_ROOT"]) / "asap7" / "models"
    includes = [ROOT / "build" / "cells" / f"{cell}.spice" for cell in CELLS]
    includes += [ROOT / "spice" / f"{block}.sp" for block in BLOCKS]
    for path in includes:
        if not path.is_file():
            raise PortTimingError(f"missing {path} (run make netlists)")
    lines = [f"port timing at {corner}", f".include {pdk / 'ngspice' / model}",
             f".temp {temperature}", f".param vdd={vdd}", f".param rscale={scale}",
             f".param cscale={scale}", ".param wire=1"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {DECK}", ".control", "run",
              f"wrdata waves_{corner}.txt v(ref) v(ck_div) v(late) v(hold)", "quit", ".endc", ".end"]
    (folder / f"port_timing_{corner}.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {pdk / 'osdi' / 'bsimcmg.osdi'}\n")


def window(folder, corner):
    """Latest change of late and hold before a ck_div rise, and earliest after it (s)."""
    data = np.loadtxt(folder / f"waves_{corner}.txt")
    if data.ndim != 2 or data.shape[1] != 8:
        raise PortTimingError(f"unexpected waveform columns at {corner}")
    t = data[:, 0]
    keep = t > SETTLE
    half = CORNERS[corner][2] / 2
    ref, ck_div, late, hold = (data[:, column] for column in (1, 3, 5, 7))
    ref_rise = crossings(t, ref, half, True)
    ref_fall = crossings(t, ref, half, False)
    divider = delays_after(crossings(t[keep], ck_div[keep], half, True), ref_fall)
    changes = []
    for wave in (late, hold):
        for rising in (True, False):
            changes.append(delays_after(crossings(t[keep], wave[keep], half, rising), ref_rise))
    changes = np.concatenate(changes)
    before = REF_PERIOD / 2 + divider.min() - changes.max()
    after = REF_PERIOD / 2 - divider.max() + changes.min()
    return divider, changes, before, after



def main():
    parser = argparse.ArgumentParser(description="Time late and hold against ck_div on transistors.")
    parser.add_argument("out", help="folder for the decks and waveforms")
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for corner in CORNERS:
        print(f"port_timing: running {corner}", flush=True)
        write_deck(folder, corner)
        result = subprocess.run(["ngspice", f"port_timing_{corner}.sp"], cwd=folder,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
        (folder / f"port_timing_{corner}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not (folder / f"waves_{corner}.txt").is_file():
            raise PortTimingError(f"ngspice failed at {corner}")
        divider, changes, before, after = window(folder, corner)
        print(f"port_timing: {corner}: ck_div {divider.min() * 1e12:.1f} to "
              f"{divider.max() * 1e12:.1f} ps after ref falls, late and hold "
              f"{changes.min() * 1e12:.1f} to {changes.max() * 1e12:.1f} ps after ref rises, "
              f"still from {before * 1e12:.1f} ps before ck_div rises to "
              f"{after * 1e12:.1f} ps after", flush=True)


if __name__ == "__main__":
    try:
        main()
    except PortTimingError as error:
        sys.exit(f"port_timing: {error}")
