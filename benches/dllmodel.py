#!/usr/bin/env python3
"""Real-number model driver"""

import argparse
import math
import os
import re
import selectors
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl" / "dll_ctrl.sv"
PRESET = ROOT / "benches" / "dll_ctrl_preset.svh"

BLOCKS = ["pad_clock", "model_params", "rx_model", "coarse_element_model", "coarse_line_model",
          "fine_line_model", "outbuf_model", "replica_model", "shaper_model", "bbpd_model",
          "meas_ctrl_model", "measure_array_model", "div8_model", "stop_sync_model",
          "dll_model"]
BENCHES = {"figures": "dll_figures_tb", "step": "dll_step_tb"}

KEYS = (["d1_ps", "line_entry_ps", "coarse_step_ps", "coarse_forward_ps"]
        + [f"fine_step_ps_t{t}" for t in range(8)]
        + [f"fine_zero_ps_t{t}" for t in range(8)]
        + [f"fine_high_ps_t{t}" for t in range(8)]
        + ["d2_ps", "replica_ps", "sref_ps", "tap_ps", "detector_offset_ps", "meas_element_ps",
           "meas_offset_ps"])
INFORMATIONAL = ["vdd_v", "temp_c", "wire"]
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
WORD = re.compile(r"[^\s=]+")

FREQUENCIES = (3.2e9, 4.0e9, 4.8e9)
FIGURES = ("mcd_lock_cycles", "fallback_lock_cycles", "relock_cycles", "cal_cycles")
SEED = 1
# Give up on a start after this many reference cycles without lock
CAP_CYCLES = 1024
CODE_LOW, CODE_HIGH = 16, 239
TRIM_MID = 4


class ModelError(RuntimeError):
    """A parameter file, compile or model run that can't be trusted."""


def log(message):
    print(f"model: {message}", flush=True)


def read_params(path):
    """Read model.params: every delay once, numbers only, no unknown key."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}") from error
    params = {}
    for number, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise ModelError(f"{path} line {number}: not a name = value line: {raw!r}")
        name, text = (part.strip() for part in line.split("=", 1))
        if name in params:
            raise ModelError(f"{path} line {number}: {name} given twice")
        if name == "corner":
            if not WORD.fullmatch(text):
                raise ModelError(f"{path} line {number}: corner is not a word: {text!r}")
            params[name] = text
            continue
        if name not in KEYS and name not in INFORMATIONAL:
            raise ModelError(f"{path} line {number}: unknown key {name}")
        if not NUMBER.fullmatch(text):
            raise ModelError(f"{path} line {number}: {name} is not a number: {text!r}")
        params[name] = float(text)
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    check_params(params, path)
    return params


def check_params(params, source):
    """Refuse values that the model's line can't represent."""
    if params["coarse_step_ps"] <= 0 or params["meas_element_ps"] <= 0:
        raise ModelError(f"{source}: coarse_step_ps and meas_element_ps must be positive")
    if not 0 < params["coarse_forward_ps"] < params["coarse_step_ps"]:
        raise ModelError(f"{source}: coarse_forward_ps must lie between 0 and coarse_step_ps")
    for key in ("d1_ps", "d2_ps", "replica_ps", "sref_ps", "tap_ps"):
        if params[key] < 0:
            raise ModelError(f"{source}: {key} is negative")
    if abs(params["fine_zero_ps_t4"]) > 1e-6:
        raise ModelError(f"{source}: fine_zero_ps_t4 is not zero")
    for t in range(8):
        for key in (f"fine_step_ps_t{t}", f"fine_high_ps_t{t}"):
            if params[key] <= 0:
                raise ModelError(f"{source}: {key} is not positive")
        fixed = params["line_entry_ps"] - 2 * params["coarse_step_ps"] + params[f"fine_zero_ps_t{t}"]
        if fixed < 0:
            raise ModelError(f"{source}: the fine line's delay at code 0 and trim {t} is negative")


def write_params(params, path):
    """Write a checked parameter set for the model to read."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError(f"parameters lack {', '.join(missing)}")
    values = {}
    for key in KEYS + INFORMATIONAL:
        if key in params:
            values[key] = float(params[key])
            if not math.isfinite(values[key]):
                raise ModelError(f"{key} = {values[key]}")
    check_params(values, "parameters")
    lines = ["# Written by benches/dllmodel.py from a checked parameter set"]
    if "corner" in params:
        lines.append(f"corner = {params['corner']}")
    lines += [f"{key} = {value!r}" for key, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def as_params(params):
    """Take a parameter set, or read one from a path."""
    if isinstance(params, (str, Path)):
        return read_params(params)
    return params


def line_delay(params, code, trim=TRIM_MID):
    """Line delay at an integer total code, from ref to lout."""
    coarse, fine = divmod(code, 8)
    return (params["line_entry_ps"] + (coarse - 2) * params["coarse_step_ps"]
            + params[f"fine_zero_ps_t{trim}"] + fine * params[f"fine_step_ps_t{trim}"])


def lock_code(params, frequency_hz):
    """Fractional total code where the detector balances, for the smallest N in range.

    fb lags the shaped reference by line + replica - sref - N*T, and the detector balances
    where that lag equals detector_offset_ps. The code is interpolated between the two
    integer codes whose line delays bracket the balance.
    """
    if frequency_hz <= 0:
        raise ModelError(f"frequency {frequency_hz} Hz")
    period = 1e12 / frequency_hz
    base = params["sref_ps"] + params["detector_offset_ps"] - params["replica_ps"]
    longest = line_delay(params, CODE_HIGH)
    n = 0
    while n * period + base <= longest:
        target = n * period + base
        for code in range(CODE_LOW, CODE_HIGH):
            low, high = line_delay(params, code), line_delay(params, code + 1)
            if low <= target <= high and high > low:
                return code + (target - low) / (high - low)
        n += 1
    raise ModelError(f"no lock point within codes {CODE_LOW} to {CODE_HIGH} at "
                     f"{frequency_hz / 1e9:g} GHz")


def sources(bench):
    return [MODEL / f"{name}.sv" for name in BLOCKS] + [RTL, MODEL / f"{BENCHES[bench]}.sv"]


def compile_bench(run_dir, bench):
    """Build one bench in the run folder, again only when a source is newer."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    target = run_dir / f"{BENCHES[bench]}.vvp"
    inputs = sources(bench) + ([PRESET] if bench == "step" else [])
    for path in inputs:
        if not path.is_file():
            raise ModelError(f"missing {path.relative_to(ROOT)}")
    if target.is_file() and all(path.stat().st_mtime <= target.stat().st_mtime for path in inputs):
        return target
    log(f"compiling {BENCHES[bench]}")
    command = ["iverilog", "-g2012", "-Wall", "-I", str(PRESET.parent), "-s", BENCHES[bench],
               "-o", str(target)] + [str(path) for path in sources(bench)]
    result = subprocess.run(command, capture_output=True, text=True)
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if "error" in line.lower()]
    if result.returncode != 0 or problems:
        target.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed for {BENCHES[bench]}:\n{result.stdout}{result.stderr}")
    return target


def check_output(name, returncode, lines):
    """Raise on a failed run, a failed assertion or a run that did not finish."""
    failures = [line for line in lines if "assertion failed" in line or "FATAL" in line
                or "ERROR" in line]
    counts = [line for line in lines if line.startswith("assertion_failures = ")]
    if not counts:
        failures.append("no assertion count")
    elif counts[-1] != "assertion_failures = 0":
        failures.append(counts[-1])
    if returncode != 0 or failures or "done" not in lines:
        detail = "\n".join(failures[:20]) or "\n".join(lines[-10:])
        raise ModelError(f"{name} failed (exit {returncode}):\n{detail}")


def run_figure_benches(vvp, params_file, starts, seed, run_dir):
    """All frequencies side by side, one vvp each, with progress as the starts finish."""
    selector = selectors.DefaultSelector()
    runs = {}
    for frequency in FREQUENCIES:
        label = f"{frequency / 1e9:.1f} GHz"
        command = ["vvp", "-n", str(vvp), f"+params={params_file}",
                   f"+period_ps={1e12 / frequency:.6f}", f"+starts={starts}", f"+seed={seed}",
                   f"+cap={CAP_CYCLES}"]
        process = subprocess.Popen(command, cwd=run_dir, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT)
        run = {"label": label, "frequency": frequency, "process": process, "lines": [],
               "pending": b"", "start": time.monotonic(), "worst": {}}
        runs[frequency] = run
        selector.register(process.stdout, selectors.EVENT_READ, run)
        log(f"{label}: {starts} starts a mode, seed {seed}")

    # Read whole lines as they come, since the three runs interleave
    open_runs = len(runs)
    while open_runs:
        for key, _ in selector.select():
            run = key.data
            chunk = os.read(key.fileobj.fileno(), 65536)
            if not chunk:
                selector.unregister(key.fileobj)
                run["process"].wait()
                run["elapsed"] = time.monotonic() - run["start"]
                if run["pending"]:
                    run["lines"].append(run["pending"].decode(errors="replace"))
                open_runs -= 1
                continue
            *complete, run["pending"] = (run["pending"] + chunk).split(b"\n")
            for line in complete:
                line = line.decode(errors="replace")
                run["lines"].append(line)
                report_progress(run, line, starts)
    return runs


def report_progress(run, line, starts):
    if "assertion failed" in line or "FATAL" in line:
        log(f"{run['label']}: {line}")
    match = re.fullmatch(r"start (\w+) (\d+) (\d+|none)", line)
    if not match:
        return
    name, index, value = match.group(1), int(match.group(2)), match.group(3)
    cycles = math.inf if value == "none" else int(value)
    run["worst"][name] = max(run["worst"].get(name, 0), cycles)
    if (index + 1) % 10 == 0 or cycles == math.inf:
        log(f"{run['label']}: {name} {index + 1}/{starts} starts, worst {run['worst'][name]}")


def figures(params, run_dir, starts=100, seed=SEED):
    """Worst lock and calibration times over fixed-seed start phases at 3.2, 4.0 and 4.8 GHz.

    Returns (name, frequency_hz, value) rows: the three lock figures and cal_cycles (from lock
    to ready after each reset start) in reference cycles (math.inf where a start did not lock
    or reach ready within CAP_CYCLES), the number of starts, and the model's speed in
    reference cycles a second.
    """
    if starts < 1:
        raise ModelError(f"{starts} starts")
    params = as_params(params)
    run_dir = Path(run_dir).resolve()
    vvp = compile_bench(run_dir, "figures")
    params_file = run_dir / "model_run.params"
    write_params(params, params_file)
    runs = run_figure_benches(vvp, params_file, starts, seed, run_dir)

    rows = []
    errors = []
    for frequency, run in runs.items():
        lines = run["lines"]
        try:
            check_output(f"figure bench at {run['label']}", run["process"].returncode, lines)
        except ModelError as error:
            errors.append(str(error))
        values = {}
        for line in lines:
            match = re.fullmatch(r"figure (\w+) = (\d+|none)", line)
            if match:
                values[match.group(1)] = math.inf if match.group(2) == "none" else int(match.group(2))
        cycles = next((int(line.split("=")[1]) for line in lines
                       if line.startswith("ref_cycles = ")), None)
        for name in FIGURES:
            if name not in values:
                errors.append(f"{run['label']}: no {name} in the bench output")
                continue
            rows.append((name, frequency, values[name]))
        if cycles is None:
            errors.append(f"{run['label']}: no cycle count in the bench output")
            continue
        speed = cycles / run["elapsed"]
        rows.append(("starts", frequency, starts))
        rows.append(("speed_cycles_per_s", frequency, speed))
        log(f"{run['label']}: {cycles} reference cycles in {run['elapsed']:.1f} s, "
            f"{speed:.0f} cycles/s")
    if errors:
        shown = "; ".join(f"{name} {frequency / 1e9:.1f} GHz = {value}"
                          for name, frequency, value in rows if name in FIGURES)
        raise ModelError("\n".join(errors) + (f"\nfigures before the failure: {shown}" if shown else ""))
    return rows


def step_response(params, run_dir, frequency_hz, preset_code, cycles, reset_cycles,
                  trim=TRIM_MID, calibrate=False):
    """Run the model as the transistor loop run starts, from a preset total code.

    The controller starts calibrated at trim, or with calibrate set starts the calibration
    from trim at its first lock, with the total code split as 8k + f with f below 8. The first pad crossing is reference cycle 0, rst_n rises at crossing
    reset_cycles, and the run goes on for cycles reference cycles after that. Each dqs_out
    edge belongs to the cycle of its nearest pad crossing.
    """
    if not 0 <= preset_code <= 255 or not 0 <= trim <= 7 or cycles < 1 or reset_cycles < 1:
        raise ModelError(f"preset {preset_code} trim {trim}, {cycles} cycles, "
                         f"{reset_cycles} reset cycles")
    params = as_params(params)
    run_dir = Path(run_dir).resolve()
    vvp = compile_bench(run_dir, "step")
    params_file = run_dir / "model_run.params"
    write_params(params, params_file)
    command = ["vvp", "-n", str(vvp), f"+params={params_file}",
               f"+period_ps={1e12 / frequency_hz:.6f}", f"+preset_code={int(preset_code)}",
               f"+cycles={int(cycles)}", f"+reset_cycles={int(reset_cycles)}",
               f"+preset_trim={int(trim)}"] + (["+calibrate"] if calibrate else [])
    log(f"step response at {frequency_hz / 1e9:g} GHz from code {preset_code} trim {trim}, "
        f"{cycles} cycles after {reset_cycles} in reset")
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    check_output("step bench", result.returncode, lines)

    edges, errors, updates, codes, lock, ready = [], [], [], [], None, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "edge" and len(words) == 3:
                edges.append(int(words[1]))
                errors.append(float(words[2]))
            elif words[0] == "update" and len(words) == 3:
                updates.append(int(words[1]))
                codes.append(int(words[2]))
            elif words[0] == "lock" and len(words) == 2 and lock is None:
                lock = int(words[1])
            elif words[0] == "ready" and len(words) == 4 and ready is None:
                ready = tuple(int(word) for word in words[1:])
        except ValueError as error:
            raise ModelError(f"step bench: unparsed line {line!r}") from error
    if not edges or not updates:
        raise ModelError("step bench printed no edges or no updates")
    log(f"step response: {len(edges)} edges, {len(updates)} updates, "
        + (f"lock at cycle {lock}" if lock is not None else "no lock"))
    response = {"edge_cycles": np.array(edges), "phase_error_ps": np.array(errors),
                "update_cycles": np.array(updates), "codes": np.array(codes), "lock_cycle": lock}
    if ready is not None:
        response.update(ready_cycle=ready[0], ready_trim=ready[1], ready_cal_fail=ready[2])
    return response


def calibrated_trim(params, run_dir, frequency_hz, cycles=CAP_CYCLES, reset_cycles=10):
    """Trim that the model's controller calibrates to at a frequency, started at its lock
    code."""
    preset = int(round(lock_code(as_params(params), frequency_hz)))
    response = step_response(params, run_dir, frequency_hz, preset, cycles, reset_cycles,
                             calibrate=True)
    if "ready_trim" not in response:
        raise ModelError(f"the model did not reach ready within {cycles} cycles of a start at "
                         f"code {preset}")
    log(f"calibrated to trim {response['ready_trim']} at cycle {response['ready_cycle']}"
        + (", cal_fail" if response["ready_cal_fail"] else ""))
    return response["ready_trim"]


def main():
    parser = argparse.ArgumentParser(description="Run the real-number model by hand")
    commands = parser.add_subparsers(dest="command", required=True)
    figure_parser = commands.add_parser("figures", help="lock times at 3.2, 4.0 and 4.8 GHz")
    figure_parser.add_argument("params")
    figure_parser.add_argument("run_dir")
    figure_parser.add_argument("--starts", type=int, default=100)
    figure_parser.add_argument("--seed", type=int, default=SEED)
    step_parser = commands.add_parser("step", help="response from a preset code")
    step_parser.add_argument("params")
    step_parser.add_argument("run_dir")
    step_parser.add_argument("--preset", type=int, required=True)
    step_parser.add_argument("--frequency", type=float, default=4.8e9)
    step_parser.add_argument("--cycles", type=int, default=150)
    step_parser.add_argument("--reset-cycles", type=int, default=10)
    step_parser.add_argument("--trim", type=int, default=TRIM_MID)
    args = parser.parse_args()

    try:
        params = read_params(args.params)
        if args.command == "figures":
            for frequency in FREQUENCIES:
                log(f"lock code at {frequency / 1e9:.1f} GHz: {lock_code(params, frequency):.2f}")
            for name, frequency, value in figures(params, args.run_dir, args.starts, args.seed):
                shown = f"{value:.0f}" if isinstance(value, float) and math.isfinite(value) else value
                print(f"{name} {frequency / 1e9:.1f} GHz = {shown}")
        else:
            log(f"lock code: {lock_code(params, args.frequency):.2f}")
            response = step_response(params, args.run_dir, args.frequency, args.preset,
                                     args.cycles, args.reset_cycles, args.trim)
            for cycle, code in zip(response["update_cycles"], response["codes"]):
                print(f"update {cycle} code {code}")
            print(f"lock_cycle = {response['lock_cycle']}")
    except ModelError as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
