#!/usr/bin/env python3
"""Model sweep over frequency and corner"""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import cores  # noqa: E402
import dllmeasure as dm  # noqa: E402
import dllmodel  # noqa: E402
import sweep  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LOW_GHZ = 3.2
HIGH_GHZ = 4.8
STEP_GHZ = 0.05
STARTS = 100
PROCESSES = 3
TABLE = "model_sweep.txt"

# At most two ngspice runs at once for the block runs of every corner
BLOCK_SLOTS = 2

# Lock-time limits of the specification, in reference cycles; cal_cycles has none
LIMITS = {"mcd_lock_cycles": 128, "fallback_lock_cycles": 448, "relock_cycles": 48}
FIGURES = dllmodel.FIGURES
ASSERTIONS = "assertion_failures"


class ModelSweepError(RuntimeError):
    """A corner, a model run or an output that can't be read."""


def log(message):
    print(f"model-sweep: {message}", flush=True)


def frequencies(low_ghz, high_ghz, step_ghz):
    """Frequencies in Hz from low to high in whole steps, both ends included."""
    low, high, step = (round(value * 1000) for value in (low_ghz, high_ghz, step_ghz))
    if not (step > 0 and high >= low):
        raise ModelSweepError(f"no frequencies from {low_ghz} to {high_ghz} GHz in steps of "
                              f"{step_ghz} GHz")
    if (high - low) % step or abs(step - step_ghz * 1000) > 1e-6:
        raise ModelSweepError(f"{step_ghz} GHz steps do not reach {high_ghz} GHz from "
                              f"{low_ghz} GHz on whole MHz")
    return [megahertz * 1e6 for megahertz in range(low, high + 1, step)]


def label(frequency):
    return f"{frequency / 1e9:.2f} GHz"


# Block runs

def corner_environments(folder, corner_names):
    """The corner script's settings for each corner, its run folder under folder."""
    settings = sweep.corner_settings(folder, corner_names)
    osdi = corner.osdi_path()
    environments = {}
    for name in corner_names:
        header = settings[name]["header"]
        env = {"header": str(header), "netlist": str(settings[name]["netlist"]),
               "run": folder / name, "vdd": settings[name]["vdd"], "corner": name,
               "osdi": osdi}
        env.update(corner.header_facts(header.read_text()))
        env["run"].mkdir(parents=True, exist_ok=True)
        environments[name] = env
    return environments


def block_run_list(environments):
    """Every corner's block runs, named by corner and deck."""
    runs = {}
    for name, env in environments.items():
        for deck, text, tstop in corner.block_decks(env):
            runs[name, deck] = corner.QuietRun(env["run"] / "blocks" / deck, f"{name}_{deck}",
                                               text, tstop,
                                               report_every=1e-9 if tstop else None,
                                               rank=cores.LONG)
    return runs


def corner_params(environments, runs, results):
    """Each corner's model.params from its block runs, or the error that stopped it."""
    params, errors, cpu = {}, {}, {}
    for name, env in environments.items():
        mine = {deck: run for (owner, deck), run in runs.items() if owner == name}
        cpu[name] = sum(run.cpu or 0.0 for run in mine.values())
        failed = [f"{deck}: {results.get(run.name, 'not run')}" for deck, run in mine.items()
                  if not isinstance(results.get(run.name), (str, dict))]
        if failed:
            errors[name] = "; ".join(failed)
            log(f"{name}: block runs FAILED: {errors[name]}")
            continue
        try:
            outputs = {deck: results[run.name] for deck, run in mine.items()}
            path = corner.write_params(env, corner.block_params(outputs, env["vdd"],
                                                                   corner.vddl_volts(env)))
            params[name] = dllmodel.read_params(path)
        except (corner.BenchError, dm.MeasureError, dllmodel.ModelError) as error:
            errors[name] = str(error)
            log(f"{name}: block runs FAILED: {error}")
    return params, errors, cpu


def run_blocks(environments, slots):
    runs = block_run_list(environments)
    log(f"{len(runs)} block runs, {slots} at once")
    results = corner.run_side_by_side(list(runs.values()),
                                      next(iter(environments.values()))["osdi"], slots=slots)
    return corner_params(environments, runs, results)


# Model runs

def run_processes(commands, processes, poll=0.2):
    """Run (key, command, log path) entries, at most processes at once.

    Yields each key as its process ends, with its exit code, CPU seconds and wall seconds.
    """
    if processes < 1:
        raise ModelSweepError(f"{processes} processes")
    waiting = list(commands)
    active = {}
    try:
        while waiting or active:
            while waiting and len(active) < processes:
                key, command, path = waiting.pop(0)
                Path(path).parent.mkdir(parents=True, exist_ok=True)
                handle = open(path, "w")
                process = subprocess.Popen(command, cwd=Path(path).parent, stdout=handle,
                                           stderr=subprocess.STDOUT)
                active[process.pid] = (key, handle, time.monotonic())
            time.sleep(poll)
            for pid in list(active):
                done, status, usage = os.wait4(pid, os.WNOHANG)
                if not done:
                    continue
                key, handle, began = active.pop(pid)
                handle.close()
                yield key, {"returncode": os.waitstatus_to_exitcode(status),
                            "cpu_s": usage.ru_utime + usage.ru_stime,
                            "wall_s": time.monotonic() - began}
    finally:
        for pid, (key, handle, _) in active.items():
            os.kill(pid, signal.SIGTERM)
            os.waitpid(pid, 0)
            handle.close()


def parse_figures(lines, starts):
    """Figures and the assertion count of one figure bench output.

    Refuses an output that did not finish, lacks or repeats a figure, or whose starts do not
    add up to its figures.
    """
    values, counts, locked, worst = {}, {}, {}, {}
    assertions = None
    for line in lines:
        match = re.fullmatch(r"figure (\w+) = (\d+|none)", line)
        if match:
            name = match.group(1)
            if name in values:
                raise ModelSweepError(f"{name} given twice")
            values[name] = math.inf if match.group(2) == "none" else int(match.group(2))
            continue
        match = re.fullmatch(r"start (\w+) (\d+) (\d+|none)", line)
        if match:
            name = match.group(1)
            cycles = math.inf if match.group(3) == "none" else int(match.group(3))
            counts[name] = counts.get(name, 0) + 1
            locked[name] = locked.get(name, 0) + math.isfinite(cycles)
            worst[name] = max(worst.get(name, 0), cycles)
            continue
        match = re.fullmatch(r"assertion_failures = (\S+)", line)
        if match:
            if assertions is not None:
                raise ModelSweepError("assertion count given twice")
            if not match.group(1).isdigit():
                raise ModelSweepError(f"assertion count {match.group(1)!r}")
            assertions = int(match.group(1))
    if "done" not in lines:
        raise ModelSweepError("the bench did not finish")
    if assertions is None:
        raise ModelSweepError("no assertion count")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ModelSweepError(f"no {', '.join(missing)}")

    # Check the starts against the figures, one calibration for each reset start that locked
    expected = {name: starts for name in FIGURES}
    expected["cal_cycles"] = (locked.get("mcd_lock_cycles", 0)
                              + locked.get("fallback_lock_cycles", 0))
    for name in FIGURES:
        if counts.get(name, 0) != expected[name]:
            raise ModelSweepError(f"{counts.get(name, 0)} starts of {name}, {expected[name]} "
                                  f"expected")
        if counts.get(name) and worst[name] != values[name]:
            raise ModelSweepError(f"{name} = {shown_value(values[name])}, its worst start "
                                  f"{shown_value(worst[name])}")
    return {name: values[name] for name in FIGURES} | {ASSERTIONS: assertions}


def failures(figures):
    """What a run's figures miss: an assertion, a start without lock or ready, or a limit."""
    found = []
    if figures[ASSERTIONS]:
        found.append(f"{figures[ASSERTIONS]} assertion failures")
    for name in FIGURES:
        value = figures[name]
        if math.isinf(value):
            found.append(f"{name}: a start reached no {'ready' if name == 'cal_cycles' else 'lock'}"
                         f" within {dllmodel.CAP_CYCLES} cycles")
        elif name in LIMITS and value > LIMITS[name]:
            found.append(f"{name} {value} over its limit of {LIMITS[name]}")
    return found


def model_commands(vvp, params_files, frequency_list, starts, seed, folder):
    """The figure bench at every corner and frequency, with a log file each."""
    commands = []
    for name, params_file in params_files.items():
        for frequency in frequency_list:
            command = ["vvp", "-n", str(vvp), f"+params={params_file}",
                       f"+period_ps={1e12 / frequency:.6f}", f"+starts={starts}",
                       f"+seed={seed}", f"+cap={dllmodel.CAP_CYCLES}"]
            path = folder / name / "model" / f"figures_{frequency / 1e6:.0f}MHz.log"
            commands.append(((name, frequency), command, path))
    return commands


def model_sweep(params, folder, frequency_list, starts, seed=dllmodel.SEED,
                processes=PROCESSES):
    """The figure bench over every corner and frequency; each run's figures or error."""
    model = folder / "model"
    vvp = dllmodel.compile_bench(model, "figures")
    params_files = {}
    for name, values in params.items():
        params_files[name] = folder / name / "model" / "model_run.params"
        params_files[name].parent.mkdir(parents=True, exist_ok=True)
        dllmodel.write_params(values, params_files[name])
    commands = model_commands(vvp, params_files, frequency_list, starts, seed, folder)
    paths = {key: path for key, _, path in commands}
    log(f"{len(commands)} model runs of {starts} starts a mode, seed {seed}, {processes} at once")

    records = {}
    for key, ended in run_processes(commands, processes):
        name, frequency = key
        record = dict(ended)
        try:
            lines = paths[key].read_text(errors="replace").splitlines()
            if ended["returncode"] != 0:
                raise ModelSweepError(f"vvp exited with {ended['returncode']}")
            record["figures"] = parse_figures(lines, starts)
            record["failures"] = failures(record["figures"])
        except (ModelSweepError, OSError) as error:
            record["error"] = f"{paths[key]}: {error}"
        records[key] = record
        shown = (", ".join(f"{figure} {shown_value(value)}"
                           for figure, value in record["figures"].items())
                 if "figures" in record else f"FAILED: {record['error']}")
        log(f"{name} {label(frequency)}: {shown}, {ended['cpu_s']:.1f} CPU s")
    return records


# Table

def shown_value(value):
    return "none" if isinstance(value, float) and math.isinf(value) else str(value)


def worst_figures(records, name):
    """Worst value of each figure over a corner's runs, with its frequency, and the sum of
    assertion failures."""
    mine = {frequency: record["figures"] for (owner, frequency), record in records.items()
            if owner == name and "figures" in record}
    if not mine:
        return {}
    worst = {}
    for figure in FIGURES:
        frequency = max(sorted(mine), key=lambda f: mine[f][figure])
        worst[figure] = (mine[frequency][figure], frequency)
    worst[ASSERTIONS] = (sum(figures[ASSERTIONS] for figures in mine.values()), None)
    return worst


def sweep_table(records, corner_names, frequency_list, starts, notes):
    """Each corner's figures at every frequency, then the worst of each per corner."""
    columns = list(FIGURES) + [ASSERTIONS]
    text = []
    for name in corner_names:
        rows = []
        for frequency in frequency_list:
            record = records.get((name, frequency), {})
            if "figures" in record:
                rows.append((label(frequency), [shown_value(record["figures"][column])
                                                for column in columns]))
            else:
                rows.append((label(frequency), ["FAILED"] * len(columns)))
        text.append(sweep.format_table(f"{name}: worst of {starts} starts a mode", columns,
                                       rows, []))

    summary = []
    for figure in columns:
        cells = []
        for name in corner_names:
            worst = worst_figures(records, name).get(figure)
            if worst is None:
                cells.append("-")
            elif worst[1] is None:
                cells.append(shown_value(worst[0]))
            else:
                cells.append(f"{shown_value(worst[0])} at {worst[1] / 1e9:.2f}")
        summary.append((f"worst {figure}" if figure != ASSERTIONS else "assertion failures, all "
                        "frequencies", cells))
    text.append(sweep.format_table("Worst of each figure per corner (cycles at GHz)",
                                   list(corner_names), summary, notes))
    return "\n".join(text)


def verdict(records, corner_names, frequency_list, block_errors):
    """Every failure of the sweep, one line each."""
    lines = [f"{name}: block runs FAILED: {error}" for name, error in block_errors.items()]
    for name in corner_names:
        if name in block_errors:
            continue
        for frequency in frequency_list:
            record = records.get((name, frequency))
            if record is None:
                lines.append(f"{name} {label(frequency)}: not run")
            elif "error" in record:
                lines.append(f"{name} {label(frequency)}: FAILED: {record['error']}")
            else:
                lines += [f"{name} {label(frequency)}: {failure}"
                          for failure in record["failures"]]
    return lines


def cost_notes(records, corner_names, block_cpu, block_wall, model_wall, processes):
    notes = []
    for name in corner_names:
        mine = [record for (owner, _), record in records.items() if owner == name]
        model_cpu = sum(record["cpu_s"] for record in mine)
        notes.append(f"{name}: block runs {block_cpu.get(name, 0.0) / 60:.1f} CPU minutes, model "
                     f"{model_cpu:.0f} CPU s over {len(mine)} frequencies.")
    notes.append(f"Wall time {block_wall / 60:.1f} minutes for the block runs, {BLOCK_SLOTS} "
                 f"ngspice runs at once, and {model_wall / 60:.1f} minutes for the model, "
                 f"{processes} runs at once.")
    return notes


def run(folder, corner_names, frequency_list, starts, processes):
    environments = corner_environments(folder, corner_names)

    # Block runs of every corner at the loop bench's frequency
    began = time.monotonic()
    params, block_errors, block_cpu = run_blocks(environments, BLOCK_SLOTS)
    block_wall = time.monotonic() - began

    # Model at every corner whose block runs gave parameters
    began = time.monotonic()
    records = model_sweep(params, folder, frequency_list, starts, processes=processes) \
        if params else {}
    model_wall = time.monotonic() - began

    problems = verdict(records, corner_names, frequency_list, block_errors)
    notes = ([f"Each corner's model parameters come from its block runs at "
              f"{corner.FREQUENCY / 1e9:.1f} GHz in this folder. The model runs seed "
              f"{dllmodel.SEED} and gives up on a start after {dllmodel.CAP_CYCLES} cycles "
              f"without lock or ready.",
              f"The limits are {LIMITS['mcd_lock_cycles']} cycles for mcd_lock_cycles, "
              f"{LIMITS['fallback_lock_cycles']} for fallback_lock_cycles and "
              f"{LIMITS['relock_cycles']} for relock_cycles, and cal_cycles has none."]
             + cost_notes(records, corner_names, block_cpu, block_wall, model_wall, processes)
             + ([f"FAILED: {line}" for line in problems] or ["Every start passed."]))
    title = ("Model sweep: the real-number model on the parameters of schematic transistor "
             "block runs with matched, noiseless devices, wire=1")
    text = title + "\n\n" + sweep_table(records, corner_names, frequency_list, starts, notes)
    (folder / TABLE).write_text(text)
    print(text, end="", flush=True)
    log(f"wrote {folder / TABLE}")
    return 1 if problems else 0


def main():
    parser = argparse.ArgumentParser(description="leidelaylock model sweep")
    parser.add_argument("--folder", type=Path, default=Path("build/model_sweep"))
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--low-ghz", type=float, default=LOW_GHZ)
    parser.add_argument("--high-ghz", type=float, default=HIGH_GHZ)
    parser.add_argument("--step-ghz", type=float, default=STEP_GHZ)
    parser.add_argument("--starts", type=int, default=STARTS)
    parser.add_argument("--processes", type=int, default=PROCESSES)
    args = parser.parse_args()
    try:
        frequency_list = frequencies(args.low_ghz, args.high_ghz, args.step_ghz)
        if args.starts < 1 or not 1 <= args.processes <= PROCESSES:
            raise ModelSweepError(f"{args.starts} starts with {args.processes} processes")
        return run(args.folder.resolve(), args.corners, frequency_list, args.starts,
                   args.processes)
    except (ModelSweepError, sweep.SweepError, corner.BenchError, dllmodel.ModelError,
            OSError) as error:
        print(f"model-sweep: FAILED: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
