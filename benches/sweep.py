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
MEASURE_FREQUENCIES = (3.2e9, 4.0e9, 4.8e9)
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

# Allow the calibration run a relock from the preset, the calibration and a filter period of
# ready. The plan gives the calibration about 290 to 480 cycles, so it gets 512.
CALIBRATION_LIMIT_CYCLES = 512
CALIBRATION_CYCLES = (corner.RESET_CYCLES + LOCK_LIMIT_CYCLES + CALIBRATION_LIMIT_CYCLES
                      + FILTER_CYCLES + 2)

# Controller status nets that the cold start runs save
STATUS = ["lock", "lock_lost", "cal_done", "cal_fail", "ready"]

# Names of the cold start's columns, by the run that gives each figure
WHOLE_RUN = "whole deck"
LOOP_RUN = "dll_loop"
MODEL_RUN = "model"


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
    run = corner.loop_run(env, env["run"], args.preset, args.trim, args.cycles)
    waves = corner.run_side_by_side([run], env["osdi"], slots=1)[run.name]
    figures, response = corner.loop_figures(waves, env["vdd"], run.t_end)
    result = {"preset": args.preset, "trim": args.trim, "cap_cycles": args.cycles,
              "locked": figures["locked"], "lock_cycle": response["lock_cycle"],
              "update_cycles": response["update_cycles"], "codes": response["codes"],
              "simulated_cycles": simulated_cycles(waves), "ngspice_cpu_s": run.cpu}
    if figures["locked"]:
        result.update(phase_error_ps=figures["phase_error_ps"],
                      worst_edge_error_ps=figures["worst_edge_error_ps"],
                      locked_codes=response["locked_codes"])
    return result


def held_stop(name, vdd):
    """Stop rule: once the named flag has held a filter period, and one more cycle closes its
    last edge."""
    filter_period = FILTER_CYCLES * corner.PERIOD

    def enough(waves):
        t, v = waves[name]
        if t[-1] < corner.PERIOD or v[0] >= vdd / 2:
            return None
        t_rise, held = dm.lock_window(t, v, vdd / 2, filter_period + corner.PERIOD)
        return t_rise + filter_period + corner.PERIOD if held else None

    return enough


def coldstart_run(env, cycles):
    """Whole deck from reset with the plain controller, until lock has held a filter period."""
    folder = env["run"]
    vvp = corner.compile_controller(folder, "controller_mcd", {"MCD_START": None})
    save = (["ck_p", "ck_n", "dqs_out", "ck_div", "rst_n", "meas_arm", "late"] + STATUS
            + corner.SEL + corner.FINE + corner.TRIM + corner.METER)
    text = corner.transistor_deck(env, vvp.name, cycles, save, True, corner.MEASURE_RESET_CYCLES)
    return corner.Run(folder, "coldstart", text, cycles * corner.PERIOD, report_every=2e-9,
                      stop=held_stop("lock", env["vdd"]), check_every=2e-9)


def calibration_run(env, coarse, fine, trim, cycles):
    """dll_loop preset at a lock point and trim with the calibration still to come, until ready
    has held a filter period."""
    if not (2 <= coarse <= 29 and 0 <= fine <= corner.FINE_BITS
            and 0 <= trim < corner.TRIM_CODES and cycles > corner.RESET_CYCLES):
        raise SweepError(f"preset coarse {coarse} fine {fine} trim {trim} for {cycles} cycles "
                         f"lies outside the working codes")
    folder = env["run"]
    vvp = corner.compile_controller(folder, "controller_calibrate",
                                    {"PRESET_K": coarse, "PRESET_F": fine, "PRESET_TRIM": trim,
                                     "PRESET_CAL_DONE": 0})
    save = (["ck_p", "ck_n", "dqs_out", "ck_div", "rst_n", "late"] + STATUS + corner.SEL
            + corner.FINE + corner.TRIM)
    text = corner.transistor_deck(env, vvp.name, cycles, save, False, corner.RESET_CYCLES)
    return corner.Run(folder, "calibration", text, cycles * corner.PERIOD, report_every=2e-9,
                      stop=held_stop("ready", env["vdd"]), check_every=2e-9)


def coldstart_job(env, args):
    run = coldstart_run(env, args.cycles)
    waves = corner.run_side_by_side([run], env["osdi"], slots=1)[run.name]
    return coldstart_figures(waves, env["vdd"], run.t_end) | {
        "cap_cycles": args.cycles, "simulated_cycles": simulated_cycles(waves),
        "ngspice_cpu_s": run.cpu}


def calibration_job(env, args):
    run = calibration_run(env, args.coarse, args.fine, args.trim, args.cycles)
    waves = corner.run_side_by_side([run], env["osdi"], slots=1)[run.name]
    return calibration_figures(waves, env["vdd"], run.t_end) | {
        "preset_coarse": args.coarse, "preset_fine": args.fine, "preset_trim": args.trim,
        "cap_cycles": args.cycles, "simulated_cycles": simulated_cycles(waves),
        "ngspice_cpu_s": run.cpu}


def cut(waves, t_end):
    return {name: (t[t <= t_end], v[t <= t_end]) for name, (t, v) in waves.items()}


def release_time(waves, vdd):
    release = dm.crossings(*waves["rst_n"], vdd / 2, "rise")
    if release.size != 1:
        raise SweepError(f"rst_n rose {release.size} times")
    return float(release[0])


def code_parts(waves, time, vdd):
    """Coarse and fine code at a time, from the analog sel and fine_th nets."""
    sel = dm.sample_bus(waves, corner.SEL, [time], vdd / 2)[0]
    fine_bits = dm.sample_bus(waves, corner.FINE, [time], vdd / 2)[0]
    total = dm.total_code(sel, fine_bits)
    fine = dm.decode_thermometer(fine_bits)
    return (total - fine) // corner.FINE_CODES, fine


def flag_at(waves, name, time, vdd):
    return int(dm.sample_bus(waves, [name], [time], vdd / 2)[0, 0])


def update_log(waves, vdd, t_release, t_end):
    """Update times, and the codes, trim and flags after each update, logged as they go."""
    updates = corner.update_times(waves, vdd)
    updates = updates[corner.settled(updates) <= t_end]
    samples = corner.settled(updates)
    log_rows = {"update_cycles": (updates - t_release) / corner.PERIOD,
                "codes": corner.codes_at(waves, samples, vdd) if updates.size else [],
                "trims": trims_at(waves, samples, vdd) if updates.size else []}
    flags = {name: dm.sample_bus(waves, [name], samples, vdd / 2)[:, 0] if updates.size else []
             for name in ("meas_arm", "lock", "cal_done", "ready") if name in waves}
    for i, cycle in enumerate(log_rows["update_cycles"]):
        log(f"update {cycle:.1f} cycles after reset: code {log_rows['codes'][i]}, trim "
            f"{log_rows['trims'][i]}, "
            + ", ".join(f"{name} {values[i]}" for name, values in flags.items()))
    return updates, log_rows


def coldstart_figures(waves, vdd, t_end):
    """Load and lock of a whole-deck cold start record, as far as the record goes."""
    waves = cut(waves, t_end)
    t_end = waves["ck_div"][0][-1]
    t_release = release_time(waves, vdd)
    updates, log_rows = update_log(waves, vdd, t_release, t_end)
    result = {"release_cycle": t_release / corner.PERIOD} | log_rows

    # Take the load where the record holds it
    try:
        result["loaded_code"] = corner.loaded_code(waves, vdd, t_end)
    except corner.BenchError as error:
        log(f"no load in the record: {error}")
        return result

    # Read the codes and trim of the update that raised lock
    filter_period = FILTER_CYCLES * corner.PERIOD
    t_lock, held = dm.lock_window(*waves["lock"], vdd / 2, filter_period)
    if t_lock is None:
        log("no lock in the record")
        return result
    result["lock_cycles_after_reset"] = cycles_after(t_lock, t_release, corner.PERIOD)
    result["locked"] = int(held)
    every_update = corner.update_times(waves, vdd)
    raised = every_update[every_update <= t_lock]
    if raised.size == 0 or corner.settled(raised[-1]) > t_end:
        log("the record ends before the codes at lock settle")
        return result
    sample = corner.settled(raised[-1])
    result["lock_coarse"], result["lock_fine"] = code_parts(waves, sample, vdd)
    result["lock_trim"] = trims_at(waves, [sample], vdd)[0]
    result["lock_cal_fail"] = flag_at(waves, "cal_fail", sample, vdd)
    log(f"lock {result['lock_cycles_after_reset']} cycles after reset at coarse "
        f"{result['lock_coarse']} fine {result['lock_fine']} trim {result['lock_trim']}")

    # Compare the load with the codes over the filter period after lock
    if held:
        window = updates[(updates >= t_lock) & (updates < t_lock + filter_period)]
        result["locked_codes"] = corner.codes_at(waves, corner.settled(window), vdd)
        result["mcd_code_error"] = dm.mcd_code_error(result["loaded_code"],
                                                     result["locked_codes"])
    return result


def calibration_figures(waves, vdd, t_end):
    """Relock, calibration and the phase after ready of a calibration run record."""
    waves = cut(waves, t_end)
    t_end = waves["ck_div"][0][-1]
    t_release = release_time(waves, vdd)
    updates, log_rows = update_log(waves, vdd, t_release, t_end)
    result = {"release_cycle": t_release / corner.PERIOD} | log_rows
    filter_period = FILTER_CYCLES * corner.PERIOD

    # Lock and ready
    t_lock, _ = dm.lock_window(*waves["lock"], vdd / 2, filter_period)
    if t_lock is None:
        log("no lock in the record")
        return result
    result["lock_cycles_after_reset"] = cycles_after(t_lock, t_release, corner.PERIOD)
    t_ready, held = dm.lock_window(*waves["ready"], vdd / 2, filter_period)
    t_search = t_ready if t_ready is not None else t_end
    during = (updates >= t_lock - corner.PERIOD / 2) & (updates < t_search)
    result["calibration_trims"] = [trim for trim, inside in zip(log_rows["trims"], during)
                                   if inside]
    if t_ready is None:
        log("no ready in the record")
        return result
    result["ready_cycles_after_lock"] = cycles_after(t_ready, t_lock, corner.PERIOD)
    sample = min(t_ready + corner.PERIOD / 2, t_end)
    result["trim"] = trims_at(waves, [sample], vdd)[0]
    result["cal_fail"] = flag_at(waves, "cal_fail", sample, vdd)
    log(f"ready {result['ready_cycles_after_lock']} cycles after lock at trim {result['trim']}"
        + (", cal_fail" if result["cal_fail"] else ""))

    # Edges between lock and ready
    t = waves["ck_p"][0]
    ref_edges = dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise")
    out_edges = dm.crossings(*waves["dqs_out"], vdd / 2, "rise")
    errors = dm.phase_errors(ref_edges, out_edges, corner.PERIOD)
    between = (out_edges >= t_lock) & (out_edges < t_ready)
    result["calibration_edge_errors_ps"] = errors[between] / corner.PS

    # Phase after ready
    figures, response = corner.loop_figures(waves, vdd, t_end)
    result["ready_held"] = figures["locked"]
    if figures["locked"]:
        result.update(phase_error_ps=figures["phase_error_ps"],
                      worst_edge_error_ps=figures["worst_edge_error_ps"],
                      ready_codes=response["locked_codes"])
    return result


def step_figures(response, reset_cycles):
    """The model's step response from a preset with the calibration to come, in the cold
    start's terms."""
    lock = response["lock_cycle"]
    if lock is None:
        return {}
    result = {"lock_cycles_after_reset": lock - reset_cycles}
    ready = response.get("ready_cycle")
    if ready is None:
        return result
    edges = np.asarray(response["edge_cycles"])
    errors = np.asarray(response["phase_error_ps"], dtype=float)
    after = (edges >= ready) & (edges < ready + FILTER_CYCLES)
    result.update(ready_cycles_after_lock=ready - lock, trim=response["ready_trim"],
                  cal_fail=response["ready_cal_fail"],
                  calibration_edge_errors_ps=errors[(edges >= lock) & (edges < ready)])
    if edges.size and edges[-1] >= ready + FILTER_CYCLES and after.any():
        result.update(phase_error_ps=float(np.mean(errors[after])),
                      worst_edge_error_ps=abs(dm.worst_edge_error(errors[after])))
    return result


def span_error_pct(params, trim):
    """Eight fine steps at a trim against the coarse step, in percent of the coarse step."""
    if not 0 <= trim < corner.TRIM_CODES:
        raise SweepError(f"trim {trim} out of range")
    span = corner.FINE_CODES * params[f"fine_step_ps_t{trim}"]
    return 100 * (span - params["coarse_step_ps"]) / params["coarse_step_ps"]


def calibration_edges(errors_ps, balance_ps, fine_step_ps):
    """Worst edge error, and the number of edges more than one fine step from the balance."""
    errors = np.asarray(errors_ps, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise SweepError(f"no edge errors to read: {errors.tolist()}")
    if not (math.isfinite(balance_ps) and fine_step_ps > 0):
        raise SweepError(f"balance {balance_ps!r} ps with a fine step of {fine_step_ps!r} ps")
    wide = int(np.count_nonzero(np.abs(errors - balance_ps) > fine_step_ps))
    return dm.worst_edge_error(errors), wide, int(errors.size)


JOBS = {"blocks": blocks_job, "measure": measure_job, "loop": loop_job,
        "coldstart": coldstart_job, "calibration": calibration_job}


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

def sweep(folder, corner_names, slots, loops=True):
    corners = corner_settings(folder, corner_names)
    jobs = {}

    # Queue the block runs first, since the loop runs wait for their lock codes
    for name in corner_names:
        jobs[name, "blocks"] = Job(f"{name} blocks", name, "blocks", folder / name / "blocks",
                                   corner.SLOTS, BLOCK_FREQUENCY)

    # Preset each loop run from the lock code of its corner's block runs, at the trim that
    # the model calibrates to from them
    def loop_options(job):
        params = dllmodel.read_params(job.after.result["params"])
        lock = dllmodel.lock_code(params, LOOP_FREQUENCY)
        preset = int(round(lock)) - corner.PRESET_BELOW
        if not corner.ENTRY_CODE <= preset <= corner.FINE_CODES * 29:
            raise SweepError(f"preset {preset} lies outside the working codes")
        trim = dllmodel.calibrated_trim(params, job.folder / "model_calibration", LOOP_FREQUENCY)
        log(f"{job.label}: model lock code {lock:.2f}, preset {preset}, model's calibrated "
            f"trim {trim}")
        return ["--preset", str(preset), "--trim", str(trim), "--cycles", str(LOOP_CYCLES)]

    for name in corner_names if loops else []:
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
        params = dllmodel.read_params(blocks.result["params"]) if blocks.result else None
        column["measure element / coarse step"] = (
            figure(corner.element_ratio(params), 4) if params else "-")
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

        loop = jobs.get((name, "loop"))
        result = (loop.result if loop else None) or {}
        locked = result.get("locked")
        if loop:
            measured = jobs[name, LOOP_FREQUENCY].result
            column["loop preset"] = result.get("preset", "-")
            column["loop trim (model's calibrated trim)"] = result.get("trim", "-")
            column["loop locked"] = locked if loop.result else "FAILED"
            column["loop lock cycle"] = result.get("lock_cycle") if locked else "-"
            column["loop phase_error_ps"] = figure(result.get("phase_error_ps"), sign=True)
            column["loop worst_edge_error_ps"] = figure(result.get("worst_edge_error_ps"))
            column["loop dither codes"] = (dither_codes(result["locked_codes"]) if locked
                                           else "-")
            column["loop mcd_code_error (steps)"] = (
                figure(dm.mcd_code_error(measured["code"], result["locked_codes"]))
                if locked and measured else "-")

        column["CPU min, block runs"] = cpu_minutes(blocks)
        for frequency in MEASURE_FREQUENCIES:
            key = f"CPU min, measurement {frequency / 1e9:.1f} GHz"
            column[key] = cpu_minutes(jobs[name, frequency])
        if loop:
            column["CPU min, loop"] = cpu_minutes(loop)
        for key, job in ((f"simulated cycles, measurement {f / 1e9:.1f} GHz", jobs[name, f])
                         for f in MEASURE_FREQUENCIES):
            column[key] = figure(job.result["simulated_cycles"], 1) if job.result else "-"
        if loop:
            column["simulated cycles, loop"] = figure(result.get("simulated_cycles"), 1)
        columns[name] = column

        # List each failure and each loop without lock
        for job in jobs.values():
            if job.corner == name and job.error:
                notes.append(f"{job.label}: FAILED: {job.error}")
        if loop and loop.result and not locked:
            rose = ("ready never rose" if result["lock_cycle"] is None
                    else f"ready rose at cycle {result['lock_cycle']}")
            notes.append(f"{loop.label}: no ready held for a filter period within "
                         f"{result['cap_cycles']} cycles, {rose}")

    for label in columns[corner_names[0]]:
        rows.append((label, [columns[name][label] for name in corner_names]))
    notes.append(f"The block runs ran at {BLOCK_FREQUENCY / 1e9:.1f} GHz.")
    if any(kind == "loop" for _, kind in jobs):
        notes.append(f"Each loop run starts with the calibration done at the trim that the model "
                     f"calibrates to at {LOOP_FREQUENCY / 1e9:.1f} GHz from its corner's block "
                     f"runs, so ready rises with lock, and its lock cycle and figures are read "
                     f"from ready.")
    else:
        notes.append(f"No {LOOP_FREQUENCY / 1e9:.1f} GHz loop ran: the sweep was started with "
                     f"--no-loop.")
    notes.append(f"Wall time {wall:.1f} minutes.")
    title = ("Recorded sweep: schematic transistor runs with matched, noiseless devices, wire=1\n"
             "Codes are total codes 8 coarse + fine, loaded codes with (coarse/fine)")
    return format_table(title, list(corner_names), rows, notes)


# Cold start

def coldstart(folder, cycles, calibration_cycles, slots):
    corners = corner_settings(folder, ["tt"])
    label = f"{COLDSTART_FREQUENCY / 1e9:.1f} GHz"
    blocks = Job("tt blocks", "tt", "blocks", folder / "blocks", corner.SLOTS, BLOCK_FREQUENCY)
    start = Job(f"tt cold start {label}", "tt", "coldstart", folder / "coldstart", 1,
                COLDSTART_FREQUENCY, lambda job: ["--cycles", str(cycles)])

    # Preset the calibration run at the codes and trim that the cold start locked on
    def calibration_options(job):
        result = job.after.result
        if "lock_coarse" not in result:
            raise SweepError("the cold start gave no codes at lock to preset")
        log(f"{job.label}: preset at coarse {result['lock_coarse']} fine {result['lock_fine']} "
            f"trim {result['lock_trim']}, calibration to come")
        return ["--coarse", str(result["lock_coarse"]), "--fine", str(result["lock_fine"]),
                "--trim", str(result["lock_trim"]), "--cycles", str(calibration_cycles)]

    calibration = Job(f"tt calibration {label}", "tt", "calibration", folder / "calibration",
                      1, COLDSTART_FREQUENCY, calibration_options, start)
    began = time.monotonic()
    run_jobs([start, blocks, calibration], corners, slots)
    model, model_error = coldstart_model(folder, blocks, start, calibration_cycles)
    wall = (time.monotonic() - began) / 60
    text = coldstart_table(start, calibration, blocks, model, model_error, wall)
    (folder / "coldstart.txt").write_text(text)
    print(text, end="", flush=True)
    log(f"wrote {folder / 'coldstart.txt'}")
    reached = (start.result or {}).get("locked") and (calibration.result or {}).get("ready_held")
    return 0 if reached and not (start.error or calibration.error or blocks.error
                                 or model_error) else 1


def coldstart_model(folder, blocks, start, calibration_cycles):
    """The model's figures from the cold start's block runs: its lock code and worst lock and
    calibration times, and its step response from the calibration run's preset."""
    model = {}
    if not blocks.result:
        return model, None
    try:
        params = dllmodel.read_params(blocks.result["params"])
        model["params"] = params
        model["lock_code"] = dllmodel.lock_code(params, COLDSTART_FREQUENCY)
        rows = dllmodel.figures(params, folder / "model")
        for name in ("mcd_lock_cycles", "cal_cycles"):
            values = [value for key, frequency, value in rows
                      if key == name and frequency == COLDSTART_FREQUENCY]
            if len(values) != 1:
                raise SweepError(f"the model gave {len(values)} values of {name} at "
                                 f"{COLDSTART_FREQUENCY / 1e9:.1f} GHz")
            model[name] = values[0]
        result = start.result or {}
        if "lock_coarse" in result:
            preset = corner.FINE_CODES * result["lock_coarse"] + result["lock_fine"]
            response = dllmodel.step_response(
                params, folder / "model_step", COLDSTART_FREQUENCY, preset,
                calibration_cycles - corner.RESET_CYCLES, corner.RESET_CYCLES,
                result["lock_trim"], calibrate=True)
            model["step"] = step_figures(response, corner.RESET_CYCLES)
    except (dllmodel.ModelError, SweepError, KeyError) as error:
        log(f"model: FAILED: {error}")
        return model, str(error)
    return model, None


def whole_cycles(value):
    if value is None:
        return "-"
    return f"{value:.0f}" if math.isfinite(value) else "none"


def coarse_fine(total, coarse=None, fine=None):
    """A total code with its coarse and fine parts, split as given or with fine below 8."""
    if total is None:
        return "-"
    if coarse is None:
        coarse, fine = divmod(total, corner.FINE_CODES)
    return f"{total} ({coarse}/{fine})"


def edge_columns(figures, params):
    """Worst edge error from lock to ready, and the edges beyond one fine step of the balance."""
    if "calibration_edge_errors_ps" not in figures:
        return "-", "-"
    errors = figures["calibration_edge_errors_ps"]
    worst = figure(dm.worst_edge_error(errors), sign=True) if len(errors) else "-"
    if params is None or "phase_error_ps" not in figures or not len(errors):
        return worst, "-"
    step = params[f"fine_step_ps_t{figures['trim']}"]
    _, wide, total = calibration_edges(errors, figures["phase_error_ps"], step)
    return worst, f"{wide} of {total}"


def coldstart_table(start, calibration, blocks, model, model_error, wall):
    whole = start.result or {}
    loop = calibration.result or {}
    step = model.get("step", {})
    params = model.get("params")
    rows = []

    def row(label, whole_value="-", loop_value="-", model_value="-"):
        rows.append((label, [whole_value, loop_value, model_value]))

    # Reset, load and lock on the whole deck
    row("reset released at cycle", figure(whole.get("release_cycle"), 1),
        figure(loop.get("release_cycle"), 1),
        str(corner.RESET_CYCLES) if step else "-")
    row("loaded code", coarse_fine(whole.get("loaded_code")))
    row("model lock code", model_value=figure(model.get("lock_code")))
    row("lock, cycles after reset", whole.get("lock_cycles_after_reset", "-"),
        loop.get("lock_cycles_after_reset", "-"), step.get("lock_cycles_after_reset", "-"))
    row("mcd_lock_cycles, worst of 100 starts",
        model_value=whole_cycles(model.get("mcd_lock_cycles")))
    row("lock held for a filter period", whole.get("locked", "-"))
    locked_codes = whole.get("locked_codes") if whole.get("locked") else None
    row("codes over the filter period after lock",
        " ".join(str(c) for c in locked_codes) if locked_codes is not None else "-")
    row("mcd_code_error (steps)", figure(whole.get("mcd_code_error")))

    # Preset of the calibration run, and the model's from the same codes
    if "lock_coarse" in whole:
        total = corner.FINE_CODES * whole["lock_coarse"] + whole["lock_fine"]
        row("codes and trim at lock, the preset",
            f"{coarse_fine(total, whole['lock_coarse'], whole['lock_fine'])} t{whole['lock_trim']}",
            f"{coarse_fine(total, loop['preset_coarse'], loop['preset_fine'])} "
            f"t{loop['preset_trim']}" if loop else "-",
            f"{coarse_fine(total)} t{whole['lock_trim']}" if step else "-")
    else:
        row("codes and trim at lock, the preset")

    # Calibration
    search = []
    for trim in loop.get("calibration_trims", []):
        if not search or trim != search[-1]:
            search.append(trim)
    row("trims in turn, lock to ready", loop_value=" ".join(str(t) for t in search) or "-")
    row("trim picked", loop_value=loop.get("trim", "-"), model_value=step.get("trim", "-"))
    row("cal_fail", loop_value=loop.get("cal_fail", "-"), model_value=step.get("cal_fail", "-"))
    row("ready, cycles after lock", loop_value=loop.get("ready_cycles_after_lock", "-"),
        model_value=step.get("ready_cycles_after_lock", "-"))
    row("cal_cycles, worst of 100 starts", model_value=whole_cycles(model.get("cal_cycles")))
    spans = [figure(span_error_pct(params, figures["trim"]), 1, sign=True)
             if params and "trim" in figures else "-" for figures in (loop, step)]
    row("span error at the picked trim (%)", loop_value=spans[0], model_value=spans[1])
    loop_edges, step_edges = edge_columns(loop, params), edge_columns(step, params)
    row("worst dqs_out edge error, lock to ready (ps)", loop_value=loop_edges[0],
        model_value=step_edges[0])
    row("edges beyond a fine step of the balance", loop_value=loop_edges[1],
        model_value=step_edges[1])

    # Phase after ready
    row("ready held for a filter period", loop_value=loop.get("ready_held", "-"))
    ready_codes = loop.get("ready_codes") if loop.get("ready_held") else None
    row("codes after ready",
        loop_value=" ".join(str(c) for c in ready_codes) if ready_codes is not None else "-")
    row("phase_error_ps after ready", loop_value=figure(loop.get("phase_error_ps"), sign=True),
        model_value=figure(step.get("phase_error_ps"), sign=True))
    row("worst_edge_error_ps after ready", loop_value=figure(loop.get("worst_edge_error_ps")),
        model_value=figure(step.get("worst_edge_error_ps")))

    # Cost
    row("cycles simulated", f"{figure(whole.get('simulated_cycles'), 1)} of "
                            f"{whole.get('cap_cycles', '-')}",
        f"{figure(loop.get('simulated_cycles'), 1)} of {loop.get('cap_cycles', '-')}")
    row("CPU min", cpu_minutes(start), cpu_minutes(calibration), cpu_minutes(blocks))

    notes = [f"{job.label}: FAILED: {job.error}" for job in (start, calibration, blocks)
             if job.error]
    if model_error:
        notes.append(f"model: FAILED: {model_error}")
    if start.result and "lock_cycles_after_reset" not in whole:
        notes.append(f"{start.label}: no lock within {whole['cap_cycles']} cycles")
    elif start.result and not whole.get("locked"):
        notes.append(f"{start.label}: lock did not hold for a filter period")
    if calibration.result and not loop.get("ready_held"):
        notes.append(f"{calibration.label}: no ready held for a filter period within "
                     f"{loop['cap_cycles']} cycles")
    notes += [
        f"The {WHOLE_RUN} column is dll_analog from reset with the measure-controlled start, "
        f"until lock has held a filter period.",
        f"The {LOOP_RUN} column is the closed-loop blocks preset at the codes and trim of the "
        f"update that raised lock in the {WHOLE_RUN} run, with cal_done low, so that the "
        f"calibration starts at its first lock, until ready has held a filter period. Its "
        f"cycles count from its own reset.",
        f"The {MODEL_RUN} column is the model on the parameters of the same block runs: the "
        f"worst of 100 starts, and its step response from the same total code and trim with "
        f"the calibration to come, the fine code split below 8. The block runs' CPU time "
        f"stands in it.",
        "The span error is eight fine steps at the picked trim against the coarse step, from "
        "the model's parameters of those block runs, not from the calibration run.",
        "Edges beyond a fine step count the dqs_out edges from lock to ready more than one fine "
        "step at the picked trim (model parameters) from the phase error after ready.",
        f"The block runs ran at {BLOCK_FREQUENCY / 1e9:.1f} GHz.",
        f"Wall time {wall:.1f} minutes."]
    title = (f"Cold start through calibration: tt, {COLDSTART_FREQUENCY / 1e9:.1f} GHz, "
             f"measure-controlled mode from reset, schematic transistor runs with matched, "
             f"noiseless devices, wire=1\n"
             "Codes are total codes 8 coarse + fine with (coarse/fine), trims as t")
    return format_table(title, [WHOLE_RUN, LOOP_RUN, MODEL_RUN], rows, notes)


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
    sweep_parser.add_argument("--no-loop", action="store_true",
                              help="measurements only, without the 3.2 GHz loop runs")
    cold_parser = commands.add_parser("coldstart",
                                      help="tt cold start at 4.8 GHz through calibration")
    cold_parser.add_argument("--folder", type=Path, default=Path("build/coldstart"))
    cold_parser.add_argument("--cycles", type=int, default=COLDSTART_CYCLES)
    cold_parser.add_argument("--calibration-cycles", type=int, default=CALIBRATION_CYCLES)
    cold_parser.add_argument("--slots", type=int, default=COLDSTART_SLOTS)
    job_parser = commands.add_parser("job", help="one job, started by the sweep")
    job_parser.add_argument("kind", choices=sorted(JOBS))
    job_parser.add_argument("--frequency", type=float, required=True)
    job_parser.add_argument("--preset", type=int)
    job_parser.add_argument("--coarse", type=int)
    job_parser.add_argument("--fine", type=int)
    job_parser.add_argument("--trim", type=int)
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
            return sweep(args.folder.resolve(), args.corners, args.slots, not args.no_loop)
        return coldstart(args.folder.resolve(), args.cycles, args.calibration_cycles,
                         args.slots)
    except (SweepError, OSError) as error:
        print(f"sweep: FAILED: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
