"""Tests of the recorded sweeps' measurements"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import corner  # noqa: E402
import sweep  # noqa: E402

VDD = 0.7
PS = 1e-12
PERIOD = corner.PERIOD
EDGE = 10 * PS


# Corner header

def test_header_vdd_known():
    text = "* ss\n.include models.pm\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n"
    assert sweep.header_vdd(text) == pytest.approx(0.665)


@pytest.mark.parametrize("text", [".temp 25\n.param rscale=1.0\n",
                                  ".param vdd=0.7\n.param vdd=0.735\n",
                                  ".param vdd=low\n",
                                  ".param vdd=7\n"])
def test_header_vdd_refuses_bad_headers(text):
    with pytest.raises(sweep.SweepError):
        sweep.header_vdd(text)


# Small figures

def test_load_error_steps_known_in_both_orders():
    assert sweep.load_error_steps(100, 96.7) == pytest.approx(0.4125)
    assert sweep.load_error_steps(96.7, 100) == pytest.approx(-0.4125)


def test_load_error_steps_refuses_missing_code():
    with pytest.raises(sweep.SweepError):
        sweep.load_error_steps(float("nan"), 96.7)


def test_cycles_after_counts_a_part_cycle_whole():
    assert sweep.cycles_after(10.2 * PERIOD, 0.0, PERIOD) == 11
    assert sweep.cycles_after(16 * PERIOD, 6 * PERIOD, PERIOD) == 10
    assert sweep.cycles_after(6.5 * PERIOD, 6 * PERIOD, PERIOD) == 1


def test_cycles_after_refuses_bad_input():
    with pytest.raises(sweep.SweepError):
        sweep.cycles_after(5 * PERIOD, 6 * PERIOD, PERIOD)
    with pytest.raises(sweep.SweepError):
        sweep.cycles_after(7 * PERIOD, 6 * PERIOD, 0.0)
    with pytest.raises(sweep.SweepError):
        sweep.cycles_after(float("nan"), 6 * PERIOD, PERIOD)


def test_binary_value_takes_bit_zero_first():
    assert sweep.binary_value([1, 0, 1]) == 5
    assert sweep.binary_value([0, 1, 1]) == 6
    assert sweep.binary_value([1, 1, 0]) == 3


@pytest.mark.parametrize("bits", [[], [1, 2, 0], [[1, 0], [0, 1]]])
def test_binary_value_refuses_garbled_bits(bits):
    with pytest.raises(sweep.SweepError):
        sweep.binary_value(bits)


def test_dither_codes_lowest_first():
    assert sweep.dither_codes([59, 58, 59, 58, 59, 58]) == "58/59"
    assert sweep.dither_codes(np.array([97, 96, 96])) == "96/97"


@pytest.mark.parametrize("codes", [[], [58.5, 59]])
def test_dither_codes_refuses_no_codes(codes):
    with pytest.raises(sweep.SweepError):
        sweep.dither_codes(codes)


def test_read_result_known(tmp_path):
    path = tmp_path / "result.json"
    path.write_text(json.dumps({"code": 60, "cpu_s": 12.5}))
    assert sweep.read_result(path) == {"code": 60, "cpu_s": 12.5}


@pytest.mark.parametrize("text", [None, "{\"code\": 6", "{}", "[1, 2]"])
def test_read_result_refuses_missing_or_garbled(tmp_path, text):
    path = tmp_path / "result.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sweep.SweepError):
        sweep.read_result(path)


def test_plain_converts_numpy_values():
    value = sweep.plain({"codes": np.array([58, 59]), "error": np.float64(1.5), "n": 3})
    assert json.loads(json.dumps(value)) == {"codes": [58, 59], "error": 1.5, "n": 3}


def test_format_table_lines_up_columns():
    rows = [("locked", [1, 0]), ("codes", ["58/59", "-"])]
    text = sweep.format_table("Title", ["tt", "ss"], rows, ["a note"])
    lines = text.splitlines()
    assert lines[0] == "Title"
    assert lines[3].split() == ["locked", "1", "0"]
    assert lines[4].split() == ["codes", "58/59", "-"]
    assert lines[-1] == "a note"
    assert len({len(line) for line in lines[2:5]}) == 1


# Synthetic cold start record

RELEASE = 6 * PERIOD
CROSS = 12.5 * PS
UPDATES = [RELEASE + (2.5 + 8 * k) * PERIOD for k in range(16)]
LOAD = 60
# Codes after each update: arm, load, skip, walk, then a dither on 58/59
CODES = [16, LOAD, LOAD, 62, 60, 58, 59, 58, 59, 58, 59, 58, 59, 58, 59, 58]
TRIMS = [4, 6, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5]
LOCK_UPDATE = 9
COUNT = 5
LATE_PS = 1.5


def steps(t, changes, initial):
    """A logic wave from initial that takes each (time, level) of changes in EDGE."""
    points_t, points_v = [0.0], [initial * VDD]
    for when, level in changes:
        points_t += [when, when + EDGE]
        points_v += [points_v[-1], level * VDD]
    return np.interp(t, points_t, points_v)


def coldstart_waves(t_end):
    t = np.arange(0.0, t_end, 1 * PS)
    cycles = int(t_end / PERIOD) + 1
    crossings = np.array([n * PERIOD + CROSS for n in range(cycles)])
    waves = {}

    # Pad pair, dqs_out late by LATE_PS, and ck_div
    pad = []
    for crossing in crossings - EDGE / 2:
        pad += [(crossing, 1), (crossing + PERIOD / 2, 0)]
    swing = steps(t, pad, 0) / VDD
    waves["ck_p"] = (t, 0.275 + 0.15 * swing)
    waves["ck_n"] = (t, 0.425 - 0.15 * swing)
    out = [(when + LATE_PS * PS, level) for when, level in pad]
    waves["dqs_out"] = (t, steps(t, out, 0))
    div = []
    for update in UPDATES:
        div += [(update, 1), (update + 4 * PERIOD, 0)]
    waves["ck_div"] = (t, steps(t, div, 0))

    # Control and status nets
    waves["rst_n"] = (t, steps(t, [(RELEASE, 1)], 0))
    waves["meas_arm"] = (t, steps(t, [(UPDATES[0] + PS, 1), (UPDATES[1] + PS, 0)], 0))
    waves["cal_arm"] = (t, steps(t, [(UPDATES[0] + PS, 1), (UPDATES[0] + 4 * PERIOD, 0)], 0))
    waves["lock"] = (t, steps(t, [(UPDATES[LOCK_UPDATE] + PS, 1)], 0))
    waves["cal_fail"] = (t, steps(t, [], 0))

    # Code, trim and count buses
    for j, name in enumerate(corner.SEL):
        changes = [(u + PS, int(j >= code // 8)) for u, code in zip(UPDATES, CODES)]
        waves[name] = (t, steps(t, changes, int(j >= 2)))
    for i, name in enumerate(corner.FINE):
        changes = [(u + PS, int(i < code % 8)) for u, code in zip(UPDATES, CODES)]
        waves[name] = (t, steps(t, changes, 0))
    for i, name in enumerate(corner.TRIM):
        changes = [(u + PS, (trim >> i) & 1) for u, trim in zip(UPDATES, TRIMS)]
        waves[name] = (t, steps(t, changes, (4 >> i) & 1))
    for i, name in enumerate(corner.METER):
        waves[name] = (t, steps(t, [(UPDATES[0] + 2 * PERIOD, int(i < COUNT))], 0))
    assert crossings[-1] > t[-1] - PERIOD
    return waves


def test_coldstart_figures_known():
    t_lock = UPDATES[LOCK_UPDATE] + PS + EDGE / 2
    t_end = t_lock + (sweep.FILTER_CYCLES + 1) * PERIOD
    result = sweep.coldstart_figures(coldstart_waves(t_end + 2 * PERIOD), VDD, t_end)
    assert result["release_cycle"] == pytest.approx((RELEASE + EDGE / 2) / PERIOD)
    assert result["loaded_code"] == LOAD
    assert result["lock_cycles_after_reset"] == math.ceil((t_lock - RELEASE) / PERIOD)
    assert result["trim"] == 5
    assert result["trims"][:4] == [4, 6, 5, 5]
    assert result["cal_fail"] == 0
    assert result["locked"] == 1
    assert sorted(set(result["locked_codes"])) == [58, 59]
    assert result["phase_error_ps"] == pytest.approx(LATE_PS, abs=0.05)
    assert result["worst_edge_error_ps"] == pytest.approx(LATE_PS, abs=0.05)
    assert result["mcd_code_error"] == pytest.approx(abs(LOAD - 58.5) / 8, abs=0.02)


def test_coldstart_figures_record_cut_before_lock():
    t_end = UPDATES[5]
    result = sweep.coldstart_figures(coldstart_waves(t_end + 2 * PERIOD), VDD, t_end)
    assert result["loaded_code"] == LOAD
    assert "lock_cycles_after_reset" not in result
    assert "locked" not in result


def test_coldstart_figures_record_cut_before_load():
    t_end = UPDATES[1] - PERIOD
    result = sweep.coldstart_figures(coldstart_waves(t_end + 2 * PERIOD), VDD, t_end)
    assert "loaded_code" not in result
    assert list(result["codes"]) == [16]


def test_coldstart_figures_needs_a_reset_release():
    t_end = UPDATES[3]
    waves = coldstart_waves(t_end)
    t = waves["rst_n"][0]
    waves["rst_n"] = (t, np.zeros_like(t))
    with pytest.raises(sweep.SweepError):
        sweep.coldstart_figures(waves, VDD, t_end)


# Sweep table

PARAMS = Path(__file__).resolve().parent / "cases" / "model_tt.params"


class Finished:
    """A job as the scheduler leaves it."""

    def __init__(self, label, corner_name, result=None, error=None):
        self.label = label
        self.corner = corner_name
        self.result = result
        self.error = error


def sweep_jobs():
    jobs = {}
    for name in ("tt", "ss"):
        jobs[name, "blocks"] = Finished(f"{name} blocks", name,
                                        {"params": str(PARAMS), "cpu_s": 480})
    jobs["tt", 3.2e9] = Finished("tt measurement 3.2 GHz", "tt",
                                 {"code": 110, "cpu_s": 300, "simulated_cycles": 20.1})
    jobs["tt", 4.0e9] = Finished("tt measurement 4.0 GHz", "tt",
                                 {"code": 84, "cpu_s": 270, "simulated_cycles": 19.0})
    jobs["tt", "loop"] = Finished("tt loop 3.2 GHz", "tt", {
        "preset": 103, "cap_cycles": 220, "locked": 1, "lock_cycle": 90, "phase_error_ps": -0.97,
        "worst_edge_error_ps": 2.06, "locked_codes": [112, 113, 112, 113, 112], "cpu_s": 1200,
        "simulated_cycles": 139.2})
    jobs["ss", 3.2e9] = Finished("ss measurement 3.2 GHz", "ss", error="ngspice exited with 1")
    jobs["ss", 4.0e9] = Finished("ss measurement 4.0 GHz", "ss",
                                 {"code": 80, "cpu_s": 280, "simulated_cycles": 19.0})
    jobs["ss", "loop"] = Finished("ss loop 3.2 GHz", "ss", {
        "preset": 103, "cap_cycles": 220, "locked": 0, "lock_cycle": None, "cpu_s": 1900,
        "simulated_cycles": 220.0})
    return jobs


def table_row(text, label):
    for line in text.splitlines():
        cells = [cell for cell in line.split("  ") if cell.strip()]
        if cells and cells[0].strip() == label:
            return [cell.strip() for cell in cells[1:]]
    raise AssertionError(f"no row {label!r} in\n{text}")


def test_sweep_table_known():
    text = sweep.sweep_table(sweep_jobs(), ["tt", "ss"], 41.0)
    assert table_row(text, "model lock code, 3.2 GHz") == ["112.24", "112.24"]
    assert table_row(text, "loaded code, 3.2 GHz") == ["110 (13/6)", "FAILED"]
    assert table_row(text, "load error (steps), 3.2 GHz") == ["-0.28", "-"]
    assert table_row(text, "load error (steps), 4.0 GHz") == ["+0.26", "-0.24"]
    assert table_row(text, "loop locked") == ["1", "0"]
    assert table_row(text, "loop phase_error_ps") == ["-0.97", "-"]
    assert table_row(text, "loop dither codes") == ["112/113", "-"]
    assert table_row(text, "loop mcd_code_error (steps)") == ["0.30", "-"]
    assert table_row(text, "CPU min, loop") == ["20.0", "31.7"]


def test_sweep_table_lists_failures_and_missed_lock():
    text = sweep.sweep_table(sweep_jobs(), ["tt", "ss"], 41.0)
    assert "ss measurement 3.2 GHz: FAILED: ngspice exited with 1" in text
    assert ("ss loop 3.2 GHz: no lock held for a filter period within 220 cycles, lock never "
            "rose") in text
    assert "tt loop 3.2 GHz: FAILED" not in text


def test_sweep_table_without_block_runs():
    jobs = sweep_jobs()
    jobs["tt", "blocks"] = Finished("tt blocks", "tt", error="path run failed")
    jobs["tt", "loop"] = Finished("tt loop 3.2 GHz", "tt", error="not run, since tt blocks failed")
    text = sweep.sweep_table(jobs, ["tt", "ss"], 41.0)
    assert table_row(text, "model lock code, 3.2 GHz") == ["-", "112.24"]
    assert table_row(text, "loaded code, 3.2 GHz") == ["110 (13/6)", "FAILED"]
    assert table_row(text, "loop locked") == ["FAILED", "0"]
    assert "tt blocks: FAILED: path run failed" in text


# Scheduler

class ScriptJob(sweep.Job):
    """A job whose process is a short Python script instead of a simulation."""

    def __init__(self, folder, label, slots, after=None, fail=False):
        super().__init__(label, "tt", "fake", folder / label, slots, 4.8e9, after=after)
        self.fail = fail

    def start(self, env):
        self.folder.mkdir(parents=True, exist_ok=True)
        ending = ("sys.exit(3)" if self.fail else
                  f"open({str(self.folder / sweep.RESULT)!r}, 'w').write(json.dumps("
                  "{'begin': begin, 'end': time.time(), 'cpu_s': 0.0}))")
        script = ("import json, sys, time\nbegin = time.time()\nprint('working', flush=True)\n"
                  f"time.sleep(0.3)\n{ending}\n")
        self.process = sweep.subprocess.Popen([sys.executable, "-c", script],
                                              stdout=sweep.subprocess.PIPE,
                                              stderr=sweep.subprocess.STDOUT)
        self.began = sweep.time.monotonic()


def busiest(jobs):
    """Largest number of slots in use at once, from the jobs' own start and end times."""
    times = sorted({job.result["begin"] for job in jobs})
    return max(sum(job.slots for job in jobs if job.result["begin"] <= t < job.result["end"])
               for t in times)


def test_run_jobs_keeps_to_its_slots(tmp_path, capsys):
    wide = ScriptJob(tmp_path, "wide", 2)
    jobs = [wide] + [ScriptJob(tmp_path, f"narrow{i}", 1) for i in range(3)]
    jobs.append(ScriptJob(tmp_path, "after", 1, after=wide))
    sweep.run_jobs(jobs, {"tt": {}}, 2)
    assert all(job.result and not job.error for job in jobs)
    assert busiest(jobs) == 2
    assert jobs[-1].result["begin"] >= wide.result["end"]
    assert "narrow1 | working" in capsys.readouterr().out


def test_run_jobs_skips_the_followers_of_a_failed_job(tmp_path):
    failed = ScriptJob(tmp_path, "blocks", 2, fail=True)
    follower = ScriptJob(tmp_path, "loop", 1, after=failed)
    other = ScriptJob(tmp_path, "measure", 1)
    sweep.run_jobs([failed, follower, other], {"tt": {}}, 3)
    assert failed.error and failed.result is None
    assert follower.process is None and "blocks failed" in follower.error
    assert other.result and not other.error


def test_run_jobs_refuses_too_few_slots(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.run_jobs([ScriptJob(tmp_path, "blocks", 3)], {"tt": {}}, 2)


# Sweep wiring

def corner_files(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(".include cells\n")
    for name, vdd in names.items():
        (folder / f"header_{name}.spice").write_text(f"* {name}\n.param vdd={vdd}\n")


def test_sweep_presets_the_loop_from_the_block_runs(tmp_path, monkeypatch):
    corner_files(tmp_path, {"tt": 0.7, "ff": 0.735})
    started = {}

    def finish_at_once(jobs, corners, slots):
        for job in jobs:
            started[job.label] = (job.options(job) if job.options else [], corners[job.corner]["vdd"])
            if job.kind == "blocks":
                job.result = {"params": str(PARAMS), "cpu_s": 1.0}
            elif job.kind == "measure":
                job.result = {"code": 110, "cpu_s": 1.0, "simulated_cycles": 20.0}
            else:
                job.result = {"preset": 103, "cap_cycles": 256, "locked": 1, "lock_cycle": 120,
                              "phase_error_ps": 0.5, "worst_edge_error_ps": 1.5,
                              "locked_codes": [112, 113], "cpu_s": 1.0, "simulated_cycles": 170.0}

    monkeypatch.setattr(sweep, "run_jobs", finish_at_once)
    assert sweep.sweep(tmp_path, ["tt", "ff"], 6) == 0
    assert started["tt loop 3.2 GHz"] == (["--preset", "103", "--cycles", "256"], 0.7)
    assert started["ff measurement 4.0 GHz"] == ([], 0.735)
    assert table_row((tmp_path / "sweep.txt").read_text(), "loop dither codes") == ["112/113"] * 2


def test_sweep_fails_on_a_failed_job(tmp_path, monkeypatch):
    corner_files(tmp_path, {"tt": 0.7})

    def fail_measurements(jobs, corners, slots):
        for job in jobs:
            if job.kind == "measure":
                job.error = "ngspice exited with 1"
            elif job.kind == "blocks":
                job.result = {"params": str(PARAMS), "cpu_s": 1.0}
            else:
                job.result = {"preset": 103, "cap_cycles": 256, "locked": 0, "lock_cycle": None,
                              "cpu_s": 1.0, "simulated_cycles": 256.0}

    monkeypatch.setattr(sweep, "run_jobs", fail_measurements)
    assert sweep.sweep(tmp_path, ["tt"], 6) == 1
    text = (tmp_path / "sweep.txt").read_text()
    assert "tt measurement 3.2 GHz: FAILED: ngspice exited with 1" in text
    assert table_row(text, "loop locked") == ["0"]


def test_sweep_needs_every_corner_header(tmp_path):
    corner_files(tmp_path, {"tt": 0.7})
    with pytest.raises(sweep.SweepError):
        sweep.sweep(tmp_path, ["tt", "ss"], 6)


def test_coldstart_compares_with_the_model(tmp_path, monkeypatch):
    corner_files(tmp_path, {"tt": 0.7})

    def finish_at_once(jobs, corners, slots):
        for job in jobs:
            if job.kind == "blocks":
                job.result = {"params": str(PARAMS), "cpu_s": 480.0}
            else:
                assert job.options(job) == ["--cycles", "40"]
                job.result = {"release_cycle": 6.05, "trims": [4, 4, 2, 3, 3], "loaded_code": 60,
                              "lock_cycles_after_reset": 57, "trim": 3, "cal_fail": 0,
                              "locked": 1, "locked_codes": [58, 59, 58], "phase_error_ps": -0.9,
                              "worst_edge_error_ps": 2.1, "mcd_code_error": 0.2,
                              "cap_cycles": 40, "simulated_cycles": 40.0, "cpu_s": 600.0}

    rows = [("mcd_lock_cycles", f, n) for f, n in ((3.2e9, 67), (4.0e9, 51), (4.8e9, 53))]
    monkeypatch.setattr(sweep, "run_jobs", finish_at_once)
    monkeypatch.setattr(sweep.dllmodel, "figures", lambda params, folder: rows)
    assert sweep.coldstart(tmp_path, 40, 4) == 0
    text = (tmp_path / "coldstart.txt").read_text()
    assert table_row(text, "lock, cycles after reset") == ["57"]
    assert table_row(text, "model mcd_lock_cycles, worst of 100 starts") == ["53"]
    assert table_row(text, "trims in turn") == ["4 2 3"]
    assert table_row(text, "model lock code") == ["61.63"]
    assert table_row(text, "locked codes") == ["58 59 58"]
