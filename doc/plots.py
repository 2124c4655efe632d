#!/usr/bin/env python3
"""Datasheet plots from a loop bench run"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import corner  # noqa: E402
import dllmeasure as dm  # noqa: E402
import dllmodel  # noqa: E402


def preset_code(run):
    """The loop run's preset, as the corner script logged it."""
    log = (run / "command.log").read_text(errors="replace")
    match = re.search(r"model: preset (\d+), lock", log)
    if not match:
        raise SystemExit(f"plots: no preset line in {run / 'command.log'}")
    return int(match.group(1))


def lock_transient(run, vdd, output, label):
    """Phase error of every dqs_out edge and the total code at each update, with the model's."""
    raw = run / "loop" / "loop.raw"
    print(f"plots: reading {raw}", flush=True)
    waves = dm.read_raw(raw, partial=True)

    # Edges, errors and codes of the transistor run
    t = waves["ck_p"][0]
    ref = dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise")
    out = dm.crossings(*waves["dqs_out"], vdd / 2, "rise")
    errors = dm.phase_errors(ref, out, corner.PERIOD)
    updates = corner.update_times(waves, vdd)
    samples = corner.settled(updates)
    samples = samples[samples < t[-1]]
    codes = corner.codes_at(waves, samples, vdd)
    t_lock, _ = dm.lock_window(*waves["lock"], vdd / 2, 1e-12)

    # Run the model from the same preset
    preset = preset_code(run)
    print(f"plots: model step response from code {preset}", flush=True)
    params = dllmodel.read_params(run / "model.params")
    with tempfile.TemporaryDirectory() as folder:
        model = dllmodel.step_response(params, Path(folder), corner.FREQUENCY, preset,
                                       corner.MODEL_CYCLES, corner.RESET_CYCLES)
    model_edges = np.asarray(model["edge_cycles"]) * corner.PERIOD
    model_updates = np.asarray(model["update_cycles"]) * corner.PERIOD
    shown = model_edges <= t[-1]

    # Draw the two panels
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    upper.axhspan(-8, 8, color="0.9")
    upper.plot(out * 1e9, errors * 1e12, ".", markersize=3, label="transistors")
    upper.plot(model_edges[shown] * 1e9, np.asarray(model["phase_error_ps"])[shown], ".",
               markersize=2, color="0.4", label="model")
    upper.set_ylabel("phase error (ps)")
    upper.legend(fontsize=7, loc="lower right")
    lower.step(samples * 1e9, codes, where="post", label="transistors")
    keep = model_updates <= t[-1]
    lower.step(model_updates[keep] * 1e9, np.asarray(model["codes"])[keep], where="post",
               color="0.4", linestyle=":", label="model")
    lower.set_ylabel("total code 8k + f")
    lower.set_xlabel("time (ns)")
    if t_lock is not None:
        for axis in (upper, lower):
            axis.axvline(t_lock * 1e9, color="0.5", linestyle="--")
    upper.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="leidelaylock datasheet plots")
    parser.add_argument("run", type=Path,
                        help="run folder of a loop bench (holds loop/loop.raw and model.params)")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--label", default="transistor loop at tt, 4.8 GHz")
    parser.add_argument("--output", type=Path,
                        default=Path(__file__).resolve().parent / "lock_transient.png")
    args = parser.parse_args()
    lock_transient(args.run, args.vdd, args.output, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
