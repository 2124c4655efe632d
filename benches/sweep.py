#!/usr/bin/env python3
"""Recorded transistor sweeps"""

import argparse
import json
import math
import os
import re
import resource
import selectors
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import dllmeasure as dm  # noqa: E402
import dllmodel  # noqa: E402

SCRIPT = Path(__file__).resolve()
CORNERS = ("tt", "ss", "ff")
MEASURE_FREQUENCIES = (3.2e9, 4.0e9)
LOOP_FREQUENCY = 3.2e9
COLDSTART_FREQUENCY = 4.8e9

# Make the block runs at the loop bench's frequency, so that model.params is the set that
# the loop bench measures at the corner
BLOCK_FREQUENCY = 4.8e9

# Give the 3.2 GHz loop more cycles than the loop bench's cap. In the model at tt and ff its
# first update reads a decision made while the line still walks in from the entry point, and a
# 24-cycle tt transistor run moved the same way. The loop then walks one code an update and
# has held lock for a filter period at about cycle 172 in the model.
LOOP_CYCLES = 256

SWEEP_SLOTS = 6
COLDSTART_SLOTS = 4
RESULT = "result.json"

# Allow the cold start the specification's 128 cycles from reset to lock, and a filter period
# to hold it
LOCK_LIMIT_CYCLES = 128
FILTER_CYCLES = corner.FILTER_PERIOD_UPDATES * corner.UPDATE_CYCLES
COLDSTART_CYCLES = corner.MEASURE_RESET_CYCLES + LOCK_LIMIT_CYCLES + FILTER_CYCLES + 2


class SweepError(RuntimeError):
    """A job that did not run to its end, or a result that can't be read."""


def log(message):
    print(f"sweep: {message}", flush=True)


# Measurements

def header_vdd(text):
    """Supply voltage from a corner header's .param vdd line."""
    values = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", text)
    if len(values) != 1:
        raise SweepError(f"the corner header sets vdd {len(values)} times")
    try:
        vdd = float(values[0])
    except ValueError:
        raise SweepError(f"the corner header's vdd is not a number: {values[0]!r}") from None
    if not 0.3 < vdd < 1.2:
        raise SweepError(f"the corner header's vdd of {vdd} V is not a supply of this kit")
    return vdd


def load_error_steps(loaded, lock):
    """Loaded total code less the model's lock code, in coarse steps."""
    if not (math.isfinite(loaded) and math.isfinite(lock)):
        raise SweepError(f"codes must be finite, got {loaded!r} and {lock!r}")
    return (loaded - lock) / corner.FINE_CODES


def cycles_after(t_event, t_start, period):
    """Reference cycles from t_start until t_event, a part cycle counting whole."""
    if not (math.isfinite(t_event) and math.isfinite(t_start)) or not period > 0:
        raise SweepError(f"times {t_event!r} and {t_start!r} with period {period!r}")
    if t_event < t_start:
        raise SweepError(f"the event at {t_event:.4g} s comes before the start at {t_start:.4g} s")
    # Allow for rounding where the event sits on a cycle boundary
    return math.ceil((t_event - t_start) / period - 1e-9)


def binary_value(bits):
    """Value of a bus whose bit 0 comes first."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise SweepError(f"not a row of bits: {bits.tolist()}")
    return int(sum(int(bit) << i for i, bit in enumerate(bits)))


def trims_at(waves, times, vdd):
    """Trim code at each time, from the analog trim nets."""
    return [binary_value(row) for row in dm.sample_bus(waves, corner.TRIM, times, vdd / 2)]


def dither_codes(codes):
    """The codes a locked loop visits, lowest first, as 58/59."""
    codes = np.asarray(codes)
    if codes.size == 0 or not np.all(codes == np.round(codes)):
        raise SweepError(f"no whole codes to list: {codes.tolist()}")
    return "/".join(str(int(code)) for code in np.unique(codes))


def plain(value):
    """A result value as JSON can hold it."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def read_result(path):
    """A job's result file, refusing one that is missing, garbled or holds no figures."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise SweepError(f"can't read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise SweepError(f"{path} is not a result file: {error}") from None
    if not isinstance(result, dict) or not result:
        raise SweepError(f"{path} holds no figures")
    return result


def simulated_cycles(waves):
    t = next(iter(waves.values()))[0]
    return float(t[-1] / corner.PERIOD)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Jobs
# Each job runs in a process of its own, because set_frequency rebinds the corner script's
# period, which the stop rules of its runs read while they run.

def blocks_job(env, args):
    path = corner.block_runs(env)
    return {"params": str(path)}


def measure_job(env, args):
    run = corner.measurement_run(env, env["run"])
    waves = corner.run_side_by_side([run], env["osdi"], slots=1)[run.name]
    code = corner.loaded_code(waves, env["vdd"], run.t_end)
    return {"code": code, "simulated_cycles": simulated_cycles(waves), "ngspice_cpu_s": run.cpu}


def loop_job(env, args):
    run = corner.loop_run(env, env["run"], args.preset, args.cycles)
    waves = corner.run_side_by_side([run], env["osdi"], slots=1)[run.name]
    figures, response = corner.loop_figures(waves, env["vdd"], run.t_end)
    result = {"preset": args.preset, "cap_cycles": args.cycles, "locked": figures["locked"],
              "lock_cycle": response["lock_cycle"], "update_cycles": response["update_cycles"],
              "codes": response["codes"], "simulated_cycles": simulated_cycles(waves),
              "ngspice_cpu_s": run.cpu}
    if figures["locked"]:
        result.update(phase_error_ps=figures["phase_error_ps"],
                      worst_edge_error_ps=figures["worst_edge_error_ps"],
                      locked_codes=response["locked_codes"])
    return result


def coldstart_run(env, cycles):
    """Whole deck from reset with the plain controller, until lock has held a filter period."""
    folder = env["run"]
    vvp = corner.compile_controller(folder, "controller_mcd", {"MCD_START": None})
    save = (["ck_p", "ck_n", "dqs_out", "ck_div", "rst_n", "lock", "lock_lost", "cal_fail",
             "meas_arm", "cal_arm", "late"] + corner.SEL + corner.FINE + corner.TRIM
            + corner.METER)
    text = corner.transistor_deck(env, vvp.name, cycles, save, True, corner.MEASURE_RESET_CYCLES)
    vdd = env["vdd"]
    filter_period = FILTER_CYCLES * corner.PERIOD

    # Stop once lock has held a filter period, and one more cycle closes its last edge
    def enough(waves):
        t, v = waves["lock"]
        if t[-1] < corner.PERIOD or v[0] >= vdd / 2:
            return None
        t_lock, held = dm.lock_window(t, v, vdd / 2, filter_period + corner.PERIOD)
        return t_lock + filter_period + corner.PERIOD if held else None

    return corner.Run(folder, "coldstart", text, cycles * corner.PERIOD, report_every=2e-9,
                      stop=enough, check_every=2e-9)


def coldstart_job(env, args):
    run = coldstart_run(env, args.cycles)
    waves = corner.run_side_by_side([run], env["osdi"], slots=1)[run.name]
    return coldstart_figures(waves, env["vdd"], run.t_end) | {
        "cap_cycles": args.cycles, "simulated_cycles": simulated_cycles(waves),
        "ngspice_cpu_s": run.cpu}


def coldstart_figures(waves, vdd, t_end):
    """The start-up sequence of a cold start record, as far as the record goes."""
    waves = {name: (t[t <= t_end], v[t <= t_end]) for name, (t, v) in waves.items()}
    half = vdd / 2
    t_end = waves["ck_div"][0][-1]
    release = dm.crossings(*waves["rst_n"], half, "rise")
    if release.size != 1:
        raise SweepError(f"rst_n rose {release.size} times")
    t_release = float(release[0])

    # Log the codes, trim and flags after each update
    updates = corner.update_times(waves, vdd)
    updates = updates[corner.settled(updates) <= t_end]
    samples = corner.settled(updates)
    result = {"release_cycle": t_release / corner.PERIOD,
              "update_cycles": (updates - t_release) / corner.PERIOD,
              "codes": corner.codes_at(waves, samples, vdd) if updates.size else [],
              "trims": trims_at(waves, samples, vdd) if updates.size else []}
    flags = {name: dm.sample_bus(waves, [name], samples, half)[:, 0] if updates.size else []
             for name in ("meas_arm", "cal_arm", "lock", "cal_fail")}
    for i, cycle in enumerate(result["update_cycles"]):
        log(f"update {cycle:.1f} cycles after reset: code {result['codes'][i]}, trim "
            f"{result['trims'][i]}, meas_arm {flags['meas_arm'][i]}, cal_arm "
            f"{flags['cal_arm'][i]}, lock {flags['lock'][i]}")

    # Take the load where the record holds it
    try:
        result["loaded_code"] = corner.loaded_code(waves, vdd, t_end)
    except corner.BenchError as error:
        log(f"no load in the record: {error}")
        return result

    # Read lock, trim and phase error where the record holds them
    t_lock, _ = dm.lock_window(*waves["lock"], half, FILTER_CYCLES * corner.PERIOD)
    if t_lock is None:
        log("no lock in the record")
        return result
    result["lock_cycles_after_reset"] = cycles_after(t_lock, t_release, corner.PERIOD)
    result["trim"] = trims_at(waves, [t_lock], vdd)[0]
    result["cal_fail"] = int(dm.sample_bus(waves, ["cal_fail"], [t_lock], half)[0, 0])
    figures, response = corner.loop_figures(waves, vdd, t_end, result["loaded_code"])
    result["locked"] = figures["locked"]
    if figures["locked"]:
        result.update(phase_error_ps=figures["phase_error_ps"],
                      worst_edge_error_ps=figures["worst_edge_error_ps"],
                      mcd_code_error=figures["mcd_code_error"],
                      locked_codes=response["locked_codes"])
    return result


JOBS = {"blocks": blocks_job, "measure": measure_job, "loop": loop_job, "coldstart": coldstart_job}


def stop_job(signum, frame):
    # Raise, so that the corner script's run loop ends its ngspice runs on the way out
    raise SystemExit(f"signal {signum}")


def run_job(args):
    """One job in this process, with the corner from the SIGNOFF variables."""
    signal.signal(signal.SIGTERM, stop_job)
    result_path = None
    try:
        env = corner.environment()
        result_path = env["run"] / RESULT
        result_path.unlink(missing_ok=True)
        corner.set_frequency(args.frequency)
        log(f"{args.kind} at {args.frequency / 1e9:.1f} GHz, corner {env['corner']}, "
            f"vdd {env['vdd']} V, in {env['run']}")
        result = JOBS[args.kind](env, args)
    except (corner.BenchError, dm.MeasureError, dllmodel.ModelError, SweepError, OSError,
            KeyError) as error:
        print(f"sweep: FAILED: {error}", file=sys.stderr, flush=True)
        if result_path is not None:
            result_path.write_text(json.dumps({"error": str(error)}))
        return 1
    result["cpu_s"] = children_cpu()
    if "ngspice_cpu_s" in result:
        log(f"{result['simulated_cycles']:.1f} cycles in {result['ngspice_cpu_s']:.0f} ngspice "
            f"CPU s, {result['ngspice_cpu_s'] / result['simulated_cycles']:.1f} s a cycle")
    result_path.write_text(json.dumps(plain(result), indent=1) + "\n")
    log(f"{args.kind} done, {result['cpu_s'] / 60:.1f} CPU minutes")
    return 0


# Scheduler

class Job:
    def __init__(self, label, corner_name, kind, folder, slots, frequency, options=None,
                 after=None):
        self.label = label
        self.corner = corner_name
        self.kind = kind
        self.folder = Path(folder)
        self.slots = slots
        self.frequency = frequency
        self.options = options
        self.after = after
        self.process = None
        self.pending = b""
        self.result = None
        self.error = None
        self.wall = None

    def start(self, env):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / RESULT).unlink(missing_ok=True)
        command = [sys.executable, str(SCRIPT), "job", self.kind,
                   "--frequency", f"{self.frequency:.6e}"]
        command += self.options(self) if self.options else []
        variables = dict(os.environ, SIGNOFF_HEADER=str(env["header"]),
                         SIGNOFF_NETLIST=str(env["netlist"]), SIGNOFF_DIR=str(self.folder),
                         SIGNOFF_VDD=f"{env['vdd']}", SIGNOFF_CORNER=self.corner)
        self.process = subprocess.Popen(command, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, env=variables)
        self.began = time.monotonic()
        log(f"{self.label}: started in {self.folder}")

    def relay(self, chunk):
        *lines, self.pending = (self.pending + chunk).split(b"\n")
        for line in lines:
            print(f"{self.label} | {line.decode(errors='replace')}", flush=True)

    def finish(self):
        self.relay(self.pending + b"\n")
        self.process.wait()
        self.wall = time.monotonic() - self.began
        try:
            result = read_result(self.folder / RESULT)
        except SweepError as error:
            result = {"error": f"exit {self.process.returncode} and {error}"}
        if "error" in result:
            self.error = result["error"]
            log(f"{self.label}: FAILED: {self.error}")
        elif self.process.returncode != 0:
            self.error = f"exit {self.process.returncode}"
            log(f"{self.label}: FAILED with exit {self.process.returncode}")
        else:
            self.result = result
            log(f"{self.label}: done in {self.wall / 60:.1f} minutes, "
                f"{result['cpu_s'] / 60:.1f} CPU minutes")

    def terminate(self):
        if self.process is None or self.process.poll() is not None:
            return
        os.kill(self.process.pid, signal.SIGTERM)
        try:
            self.process.wait(timeout=30)
        except subprocess.TimeoutExpired:
            os.kill(self.process.pid, signal.SIGKILL)
            self.process.wait()


def run_jobs(jobs, corners, slots):
    """Start each job once its predecessor has ended and its slots are free."""
    widest = max(job.slots for job in jobs)
    if slots < widest:
        raise SweepError(f"{slots} slots, the block runs alone need {widest}")
    selector = selectors.DefaultSelector()
    waiting = list(jobs)
    active = []
    try:
        while waiting or active:
            free = slots - sum(job.slots for job in active)
            for job in list(waiting):
                if job.after is not None and job.after.result is None and job.after.error is None:
                    continue
                if job.after is not None and job.after.error is not None:
                    waiting.remove(job)
                    job.error = f"not run, since {job.after.label} failed"
                    log(f"{job.label}: {job.error}")
                    continue
                if job.slots > free:
                    continue
                waiting.remove(job)
                try:
                    job.start(corners[job.corner])
                except (SweepError, corner.BenchError, dllmodel.ModelError) as error:
                    job.error = str(error)
                    log(f"{job.label}: FAILED before it started: {error}")
                    continue
                selector.register(job.process.stdout, selectors.EVENT_READ, job)
                active.append(job)
                free -= job.slots
            if not active:
                continue
            for key, _ in selector.select(timeout=1.0):
                job = key.data
                chunk = os.read(key.fileobj.fileno(), 65536)
                if chunk:
                    job.relay(chunk)
                    continue
                selector.unregister(key.fileobj)
                job.finish()
                active.remove(job)
    finally:
        for job in active:
            job.terminate()


def corner_settings(folder, corner_names):
    """Header, cell netlist and supply of each corner, as the Makefile writes them."""
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise SweepError(f"missing {netlist}")
    corners = {}
    for name in corner_names:
        header = folder / f"header_{name}.spice"
        if not header.is_file():
            raise SweepError(f"missing {header}")
        corners[name] = {"header": header.resolve(), "netlist": netlist.resolve(),
                         "vdd": header_vdd(header.read_text())}
    return corners


def model_lock_code(blocks, frequency):
    params = dllmodel.read_params(blocks.result["params"])
    return dllmodel.lock_code(params, frequency)


# Tables

def format_table(title, columns, rows, notes):
    """A text table of rows (label, values), one value a column, then the notes."""
    width = max(len(label) for label, _ in rows)
    cells = [[str(value) for value in values] for _, values in rows]
    column_width = max([len(name) for name in columns] + [len(c) for row in cells for c in row])
    lines = [title, "", " " * width + "".join(f"  {name:>{column_width}}" for name in columns)]
    for (label, _), row in zip(rows, cells):
        lines.append(f"{label:<{width}}" + "".join(f"  {cell:>{column_width}}" for cell in row))
    if notes:
        lines += [""] + notes
    return "\n".join(lines) + "\n"


def figure(value, digits=2, sign=False):
    if value is None:
        return "-"
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def cpu_minutes(job):
    return figure(job.result["cpu_s"] / 60, 1) if job.result else "-"


# Sweep

def sweep(folder, corner_names, slots):
    corners = corner_settings(folder, corner_names)
    jobs = {}

    # Queue the block runs first, since the loop runs wait for their lock codes
    for name in corner_names:
        jobs[name, "blocks"] = Job(f"{name} blocks", name, "blocks", folder / name / "blocks",
                                   corner.SLOTS, BLOCK_FREQUENCY)

    # Preset each loop run from the lock code of its corner's block runs
    def loop_options(job):
        lock = model_lock_code(job.after, LOOP_FREQUENCY)
        preset = int(round(lock)) - corner.PRESET_BELOW
        if not corner.ENTRY_CODE <= preset <= corner.FINE_CODES * 29:
            raise SweepError(f"preset {preset} lies outside the working codes")
        log(f"{job.label}: model lock code {lock:.2f}, preset {preset}")
        return ["--preset", str(preset), "--cycles", str(LOOP_CYCLES)]

    for name in corner_names:
        jobs[name, "loop"] = Job(f"{name} loop {LOOP_FREQUENCY / 1e9:.1f} GHz", name, "loop",
                                 folder / name / "loop", 1, LOOP_FREQUENCY, loop_options,
                                 jobs[name, "blocks"])
    for name in corner_names:
        for frequency in MEASURE_FREQUENCIES:
            label = f"{frequency / 1e9:.1f}"
            jobs[name, frequency] = Job(f"{name} measurement {label} GHz", name, "measure",
                                        folder / name / f"measure_{label}", 1, frequency)

    began = time.monotonic()
    run_jobs(list(jobs.values()), corners, slots)
    wall = (time.monotonic() - began) / 60
    text = sweep_table(jobs, corner_names, wall)
    (folder / "sweep.txt").write_text(text)
    print(text, end="", flush=True)
    log(f"wrote {folder / 'sweep.txt'}")
    return 1 if any(job.error for job in jobs.values()) else 0


def sweep_table(jobs, corner_names, wall):
    rows, notes = [], []

    # Gather each corner's column
    columns = {}
    for name in corner_names:
        blocks = jobs[name, "blocks"]
        lock = {}
        if blocks.result:
            for frequency in MEASURE_FREQUENCIES + (LOOP_FREQUENCY,):
                try:
                    lock[frequency] = model_lock_code(blocks, frequency)
                except dllmodel.ModelError as error:
                    notes.append(f"{name}: no model lock code at {frequency / 1e9:.1f} GHz: "
                                 f"{error}")
        column = {}
        for frequency in MEASURE_FREQUENCIES:
            job = jobs[name, frequency]
            label = f"{frequency / 1e9:.1f} GHz"
            code = job.result["code"] if job.result else None
            column[f"model lock code, {label}"] = figure(lock.get(frequency))
            column[f"loaded code, {label}"] = (f"{code} ({code // 8}/{code % 8})"
                                               if code is not None else "FAILED")
            column[f"load error (steps), {label}"] = (
                figure(load_error_steps(code, lock[frequency]), sign=True)
                if code is not None and frequency in lock else "-")

        loop = jobs[name, "loop"]
        measured = jobs[name, LOOP_FREQUENCY].result
        result = loop.result or {}
        locked = result.get("locked")
        column["loop preset"] = result.get("preset", "-")
        column["loop locked"] = locked if loop.result else "FAILED"
        column["loop lock cycle"] = result.get("lock_cycle") if locked else "-"
        column["loop phase_error_ps"] = figure(result.get("phase_error_ps"), sign=True)
        column["loop worst_edge_error_ps"] = figure(result.get("worst_edge_error_ps"))
        column["loop dither codes"] = dither_codes(result["locked_codes"]) if locked else "-"
        column["loop mcd_code_error (steps)"] = (
            figure(dm.mcd_code_error(measured["code"], result["locked_codes"]))
            if locked and measured else "-")

        column["CPU min, block runs"] = cpu_minutes(blocks)
        for frequency in MEASURE_FREQUENCIES:
            key = f"CPU min, measurement {frequency / 1e9:.1f} GHz"
            column[key] = cpu_minutes(jobs[name, frequency])
        column["CPU min, loop"] = cpu_minutes(loop)
        for key, job in ((f"simulated cycles, measurement {f / 1e9:.1f} GHz", jobs[name, f])
                         for f in MEASURE_FREQUENCIES):
            column[key] = figure(job.result["simulated_cycles"], 1) if job.result else "-"
        column["simulated cycles, loop"] = figure(result.get("simulated_cycles"), 1)
        columns[name] = column

        # List each failure and each loop without lock
        for job in jobs.values():
            if job.corner == name and job.error:
                notes.append(f"{job.label}: FAILED: {job.error}")
        if loop.result and not locked:
            rose = ("lock never rose" if result["lock_cycle"] is None
                    else f"lock rose at cycle {result['lock_cycle']}")
            notes.append(f"{loop.label}: no lock held for a filter period within "
                         f"{result['cap_cycles']} cycles, {rose}")

    for label in columns[corner_names[0]]:
        rows.append((label, [columns[name][label] for name in corner_names]))
    notes += [f"The block runs ran at {BLOCK_FREQUENCY / 1e9:.1f} GHz.",
              f"Wall time {wall:.1f} minutes."]
    title = ("Recorded sweep: schematic transistor runs with matched, noiseless devices, wire=1\n"
             "Codes are total codes 8 coarse + fine, loaded codes with (coarse/fine)")
    return format_table(title, list(corner_names), rows, notes)


# Cold start

def coldstart(folder, cycles, slots):
    corners = corner_settings(folder, ["tt"])
    blocks = Job("tt blocks", "tt", "blocks", folder / "blocks", corner.SLOTS, BLOCK_FREQUENCY)
    start = Job(f"tt cold start {COLDSTART_FREQUENCY / 1e9:.1f} GHz", "tt", "coldstart",
                folder / "coldstart", 1, COLDSTART_FREQUENCY,
                lambda job: ["--cycles", str(cycles)])
    began = time.monotonic()
    run_jobs([start, blocks], corners, slots)

    # Run the model's lock figures on the same block runs
    model = {}
    if blocks.result:
        try:
            params = dllmodel.read_params(blocks.result["params"])
            model["lock_code"] = dllmodel.lock_code(params, COLDSTART_FREQUENCY)
            rows = dllmodel.figures(params, folder / "model")
            model["mcd_lock_cycles"] = next(value for key, frequency, value in rows
                                            if key == "mcd_lock_cycles"
                                            and frequency == COLDSTART_FREQUENCY)
        except (dllmodel.ModelError, StopIteration) as error:
            blocks.error = f"model: {error or 'no mcd_lock_cycles at the cold start frequency'}"
    wall = (time.monotonic() - began) / 60
    text = coldstart_table(start, blocks, model, wall)
    (folder / "coldstart.txt").write_text(text)
    print(text, end="", flush=True)
    log(f"wrote {folder / 'coldstart.txt'}")
    return 1 if start.error or blocks.error else 0


def coldstart_table(start, blocks, model, wall):
    result = start.result or {}
    code = result.get("loaded_code")
    trims = result.get("trims", [])
    search = [trims[0]] if trims else []
    for trim in trims[1:]:
        if trim != search[-1]:
            search.append(trim)
    lock_cycles = model.get("mcd_lock_cycles")
    if lock_cycles is not None:
        lock_cycles = f"{lock_cycles:.0f}" if math.isfinite(lock_cycles) else "none"
    rows = [
        ("reset released at cycle", figure(result.get("release_cycle"), 1)),
        ("loaded code", f"{code} ({code // 8}/{code % 8})" if code is not None else "-"),
        ("trims in turn", " ".join(str(t) for t in search) or "-"),
        ("trim chosen", result.get("trim", "-")),
        ("cal_fail", result.get("cal_fail", "-")),
        ("lock, cycles after reset", result.get("lock_cycles_after_reset", "-")),
        ("model mcd_lock_cycles, worst of 100 starts", lock_cycles or "-"),
        ("locked for a filter period", result.get("locked", "-")),
        ("locked codes", " ".join(str(c) for c in result["locked_codes"])
         if result.get("locked") else "-"),
        ("model lock code", figure(model.get("lock_code"))),
        ("phase_error_ps", figure(result.get("phase_error_ps"), sign=True)),
        ("worst_edge_error_ps", figure(result.get("worst_edge_error_ps"))),
        ("mcd_code_error (steps)", figure(result.get("mcd_code_error"))),
        ("cycles simulated", f"{figure(result.get('simulated_cycles'), 1)} of "
                             f"{result.get('cap_cycles', '-')}"),
        ("CPU min, cold start", cpu_minutes(start)),
        ("CPU min, block runs", cpu_minutes(blocks)),
    ]
    notes = [f"{job.label}: FAILED: {job.error}" for job in (start, blocks) if job.error]
    if start.result and "lock_cycles_after_reset" not in result:
        notes.append(f"{start.label}: no lock within {result['cap_cycles']} cycles")
    notes += [f"The block runs ran at {BLOCK_FREQUENCY / 1e9:.1f} GHz.",
              f"Wall time {wall:.1f} minutes."]
    title = (f"Cold start: tt, {COLDSTART_FREQUENCY / 1e9:.1f} GHz, measure-controlled mode from "
             f"reset, schematic transistor run with matched, noiseless devices, wire=1")
    return format_table(title, ["tt"], [(label, [value]) for label, value in rows], notes)


# Measurement bench

def measure_bench():
    """Block runs, then the measurement run at 4.8 GHz, at the sign-off tool's corner."""
    env = corner.environment()
    corner.log(f"corner {env['corner']}, vdd {env['vdd']} V, run in {env['run']}")
    lock = corner.lock_runs(env)
    corner.log(f"model lock code {lock:.2f} at {corner.FREQUENCY / 1e9:.1f} GHz")

    run = corner.measurement_run(env, env["run"] / "measure")
    waves = corner.run_side_by_side([run], env["osdi"])[run.name]
    code = corner.loaded_code(waves, env["vdd"], run.t_end)
    return [f"loaded_code = {code}", f"lock_code = {lock:.2f}",
            f"code_error = {load_error_steps(code, lock):.3f}"]


def main():
    parser = argparse.ArgumentParser(description="leidelaylock recorded sweeps")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("measure", help="measurement run at 4.8 GHz, as a bench of signoff")
    sweep_parser = commands.add_parser("sweep", help="measurement and loop at 3.2 and 4.0 GHz")
    sweep_parser.add_argument("--folder", type=Path, default=Path("build/sweep"))
    sweep_parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    sweep_parser.add_argument("--slots", type=int, default=SWEEP_SLOTS)
    cold_parser = commands.add_parser("coldstart", help="tt cold start at 4.8 GHz")
    cold_parser.add_argument("--folder", type=Path, default=Path("build/coldstart"))
    cold_parser.add_argument("--cycles", type=int, default=COLDSTART_CYCLES)
    cold_parser.add_argument("--slots", type=int, default=COLDSTART_SLOTS)
    job_parser = commands.add_parser("job", help="one job, started by the sweep")
    job_parser.add_argument("kind", choices=sorted(JOBS))
    job_parser.add_argument("--frequency", type=float, required=True)
    job_parser.add_argument("--preset", type=int)
    job_parser.add_argument("--cycles", type=int)
    args = parser.parse_args()

    if args.command == "job":
        return run_job(args)
    if args.command == "measure":
        try:
            lines = measure_bench()
        except (corner.BenchError, dm.MeasureError, dllmodel.ModelError, SweepError, OSError,
                KeyError) as error:
            print(f"sweep: FAILED: {error}", file=sys.stderr)
            return 1
        for line in lines:
            print(line, flush=True)
        return 0
    try:
        if args.command == "sweep":
            return sweep(args.folder.resolve(), args.corners, args.slots)
        return coldstart(args.folder.resolve(), args.cycles, args.slots)
    except (SweepError, OSError) as error:
        print(f"sweep: FAILED: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
