"""Tests of the recorded sweeps' measurements"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import corner  # noqa: E402
import dllmodel  # noqa: E402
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


# Synthetic records

CROSS = 12.5 * PS
LATE_PS = 1.5
FINE_STEP_PS = 2.1


def steps(t, changes, initial):
    """A logic wave from initial that takes each (time, level) of changes in EDGE."""
    points_t, points_v = [0.0], [initial * VDD]
    for when, level in changes:
        points_t += [when, when + EDGE]
        points_v += [points_v[-1], level * VDD]
    return np.interp(t, points_t, points_v)


def update_times(release, count):
    return [release + (2.5 + 8 * k) * PERIOD for k in range(count)]


def record_waves(t_end, release, updates, parts, trims, rises, late_ps=lambda cycle: LATE_PS):
    """Pad pair, dqs_out late by late_ps(cycle), ck_div, and the controller's outputs.

    parts holds (coarse, fine) after each update, trims the trim, and rises the update at which
    each flag rises (None keeps it low).
    """
    t = np.arange(0.0, t_end, 1 * PS)
    cycles = int(t_end / PERIOD) + 1
    crossings = np.array([n * PERIOD + CROSS for n in range(cycles)])
    waves = {}

    # Pad pair, dqs_out and ck_div
    pad, out = [], []
    for n, crossing in enumerate(crossings - EDGE / 2):
        pad += [(crossing, 1), (crossing + PERIOD / 2, 0)]
        out += [(crossing + late_ps(n) * PS, 1), (crossing + PERIOD / 2 + LATE_PS * PS, 0)]
    swing = steps(t, pad, 0) / VDD
    waves["ck_p"] = (t, 0.275 + 0.15 * swing)
    waves["ck_n"] = (t, 0.425 - 0.15 * swing)
    waves["dqs_out"] = (t, steps(t, out, 0))
    div = []
    for update in updates:
        div += [(update, 1), (update + 4 * PERIOD, 0)]
    waves["ck_div"] = (t, steps(t, div, 0))

    # Reset and status flags
    waves["rst_n"] = (t, steps(t, [(release, 1)], 0))
    for name in sweep.STATUS:
        rise = rises.get(name)
        waves[name] = (t, steps(t, [(updates[rise] + PS, 1)] if rise is not None else [], 0))

    # Code and trim buses
    for j, name in enumerate(corner.SEL):
        changes = [(u + PS, int(j >= coarse)) for u, (coarse, _) in zip(updates, parts)]
        waves[name] = (t, steps(t, changes, int(j >= 2)))
    for i, name in enumerate(corner.FINE):
        changes = [(u + PS, int(i < fine)) for u, (_, fine) in zip(updates, parts)]
        waves[name] = (t, steps(t, changes, 0))
    for i, name in enumerate(corner.TRIM):
        changes = [(u + PS, (trim >> i) & 1) for u, trim in zip(updates, trims)]
        waves[name] = (t, steps(t, changes, (4 >> i) & 1))
    assert crossings[-1] > t[-1] - PERIOD
    return waves


# Whole-deck cold start: arm, load, skip, walk, a dither on 58/59, and lock on the form (6, 10)
RELEASE = 6 * PERIOD
UPDATES = update_times(RELEASE, 16)
LOAD = 60
PARTS = [(2, 0), (7, 4), (7, 4), (7, 6), (7, 4), (7, 2), (7, 3), (7, 2), (7, 3), (6, 10),
         (6, 11), (6, 10), (6, 11), (6, 10), (6, 11), (6, 10)]
TRIMS = [4] * 11 + [3] * 5
LOCK_UPDATE = 9
COUNT = 5


def coldstart_waves(t_end):
    waves = record_waves(t_end, RELEASE, UPDATES, PARTS, TRIMS, {"lock": LOCK_UPDATE})
    t = waves["ck_p"][0]
    waves["meas_arm"] = (t, steps(t, [(UPDATES[0] + PS, 1), (UPDATES[1] + PS, 0)], 0))
    for i, name in enumerate(corner.METER):
        waves[name] = (t, steps(t, [(UPDATES[0] + 2 * PERIOD, int(i < COUNT))], 0))
    return waves


def test_coldstart_figures_known():
    t_lock = UPDATES[LOCK_UPDATE] + PS + EDGE / 2
    t_end = t_lock + (sweep.FILTER_CYCLES + 1) * PERIOD
    result = sweep.coldstart_figures(coldstart_waves(t_end + 2 * PERIOD), VDD, t_end)
    assert result["release_cycle"] == pytest.approx((RELEASE + EDGE / 2) / PERIOD)
    assert result["loaded_code"] == LOAD
    assert result["lock_cycles_after_reset"] == math.ceil((t_lock - RELEASE) / PERIOD)
    assert (result["lock_coarse"], result["lock_fine"]) == (6, 10)
    assert result["lock_trim"] == 4
    assert result["lock_cal_fail"] == 0
    assert result["trims"][:12] == [4] * 11 + [3]
    assert result["locked"] == 1
    assert sorted(set(result["locked_codes"])) == [58, 59]
    assert result["mcd_code_error"] == pytest.approx(abs(LOAD - 58.5) / 8, abs=0.02)


def test_coldstart_figures_lock_not_held():
    t_lock = UPDATES[LOCK_UPDATE] + PS + EDGE / 2
    t_end = t_lock + 3 * sweep.corner.UPDATE_CYCLES * PERIOD
    result = sweep.coldstart_figures(coldstart_waves(t_end + 2 * PERIOD), VDD, t_end)
    assert result["locked"] == 0
    assert (result["lock_coarse"], result["lock_fine"], result["lock_trim"]) == (6, 10, 4)
    assert "locked_codes" not in result and "mcd_code_error" not in result


def test_coldstart_figures_record_cut_before_the_codes_at_lock_settle():
    t_lock = UPDATES[LOCK_UPDATE] + PS + EDGE / 2
    t_end = t_lock + 2 * PERIOD
    result = sweep.coldstart_figures(coldstart_waves(t_end + 2 * PERIOD), VDD, t_end)
    assert result["locked"] == 0
    assert "lock_coarse" not in result and "lock_trim" not in result


def test_coldstart_figures_record_cut_before_lock():
    t_end = UPDATES[5]
    result = sweep.coldstart_figures(coldstart_waves(t_end + 2 * PERIOD), VDD, t_end)
    assert result["loaded_code"] == LOAD
    assert "lock_cycles_after_reset" not in result
    assert "locked" not in result and "lock_coarse" not in result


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


def test_code_parts_refuses_a_broken_fine_code():
    t_end = UPDATES[3]
    waves = coldstart_waves(t_end)
    t = waves["fine_th1"][0]
    waves["fine_th1"] = (t, np.zeros_like(t))
    with pytest.raises(sweep.dm.MeasureError):
        sweep.code_parts(waves, UPDATES[1] + 4 * PERIOD, VDD)


# dll_loop calibration run: relock on 58/59 from the preset (6, 10), comparisons at (7, 2) and
# (7, 3) with one mixed edge each, a search 4, 3, 2, 3, and ready at update 22
CAL_RELEASE = 10 * PERIOD
CAL_UPDATES = update_times(CAL_RELEASE, 30)
CAL_PARTS = ([(6, 10), (6, 11)] * 3 + [(7, 2), (7, 3)] + [(6, 10), (6, 11)] * 11)
CAL_TRIMS = [4] * 8 + [3] * 4 + [2] * 4 + [3] * 14
CAL_LOCK = 5
CAL_READY = 22
MIXED = {int(CAL_UPDATES[6] / PERIOD) + 1: 16.0, int(CAL_UPDATES[8] / PERIOD) + 1: -15.0}


def calibration_waves(t_end, rises=None):
    if rises is None:
        rises = {"lock": CAL_LOCK, "cal_done": CAL_READY, "ready": CAL_READY}
    return record_waves(t_end, CAL_RELEASE, CAL_UPDATES, CAL_PARTS, CAL_TRIMS, rises,
                        lambda cycle: MIXED.get(cycle, LATE_PS))


def test_calibration_figures_known():
    t_lock = CAL_UPDATES[CAL_LOCK] + PS + EDGE / 2
    t_ready = CAL_UPDATES[CAL_READY] + PS + EDGE / 2
    t_end = t_ready + (sweep.FILTER_CYCLES + 1) * PERIOD
    result = sweep.calibration_figures(calibration_waves(t_end + 2 * PERIOD), VDD, t_end)
    assert result["release_cycle"] == pytest.approx((CAL_RELEASE + EDGE / 2) / PERIOD)
    assert result["lock_cycles_after_reset"] == math.ceil((t_lock - CAL_RELEASE) / PERIOD)
    assert result["ready_cycles_after_lock"] == (CAL_READY - CAL_LOCK) * 8
    assert result["calibration_trims"] == CAL_TRIMS[CAL_LOCK:CAL_READY + 1]
    assert result["trim"] == 3
    assert result["cal_fail"] == 0
    assert result["ready_held"] == 1
    assert sorted(set(result["ready_codes"])) == [58, 59]
    assert result["phase_error_ps"] == pytest.approx(LATE_PS, abs=0.05)
    assert result["worst_edge_error_ps"] == pytest.approx(LATE_PS, abs=0.05)
    errors = np.asarray(result["calibration_edge_errors_ps"])
    assert errors.size == pytest.approx((CAL_READY - CAL_LOCK) * 8, abs=1)
    worst, wide, total = sweep.calibration_edges(errors, result["phase_error_ps"], FINE_STEP_PS)
    assert worst == pytest.approx(16.0, abs=0.05)
    assert (wide, total) == (2, errors.size)


def test_calibration_figures_without_ready():
    t_end = CAL_UPDATES[CAL_READY] + 2 * PERIOD
    rises = {"lock": CAL_LOCK}
    result = sweep.calibration_figures(calibration_waves(t_end + 2 * PERIOD, rises), VDD, t_end)
    assert "lock_cycles_after_reset" in result
    assert result["calibration_trims"][:5] == [4, 4, 4, 3, 3]
    assert "ready_cycles_after_lock" not in result and "trim" not in result
    assert "phase_error_ps" not in result


def test_calibration_figures_ready_cut_short():
    t_ready = CAL_UPDATES[CAL_READY] + PS + EDGE / 2
    t_end = t_ready + 2 * 8 * PERIOD
    result = sweep.calibration_figures(calibration_waves(t_end + 2 * PERIOD), VDD, t_end)
    assert result["trim"] == 3
    assert result["ready_held"] == 0
    assert "phase_error_ps" not in result


def test_calibration_figures_without_lock():
    t_end = CAL_UPDATES[10]
    result = sweep.calibration_figures(calibration_waves(t_end + 2 * PERIOD, {}), VDD, t_end)
    assert "lock_cycles_after_reset" not in result
    assert "calibration_trims" not in result


# Model step response in the cold start's terms

def model_response(lock=59, ready=131, cycles=300):
    edges = np.arange(cycles)
    errors = np.full(cycles, -0.3)
    errors[lock + 5] = 16.5
    errors[ready:ready + 24] = 1.8
    return {"edge_cycles": edges, "phase_error_ps": errors, "update_cycles": edges[::8],
            "codes": np.full(edges[::8].size, 62), "lock_cycle": lock, "ready_cycle": ready,
            "ready_trim": 4, "ready_cal_fail": 0}


def test_step_figures_known():
    result = sweep.step_figures(model_response(), 10)
    assert result["lock_cycles_after_reset"] == 49
    assert result["ready_cycles_after_lock"] == 72
    assert (result["trim"], result["cal_fail"]) == (4, 0)
    assert result["phase_error_ps"] == pytest.approx((24 * 1.8 - 24 * 0.3) / 48)
    assert result["worst_edge_error_ps"] == pytest.approx(1.8)
    assert len(result["calibration_edge_errors_ps"]) == 72
    worst, wide, _ = sweep.calibration_edges(result["calibration_edge_errors_ps"],
                                             result["phase_error_ps"], FINE_STEP_PS)
    assert worst == pytest.approx(16.5)
    assert wide == 1


def test_step_figures_short_or_unlocked():
    short = sweep.step_figures(model_response(cycles=150), 10)
    assert short["ready_cycles_after_lock"] == 72 and "phase_error_ps" not in short
    response = model_response()
    del response["ready_cycle"]
    assert set(sweep.step_figures(response, 10)) == {"lock_cycles_after_reset"}
    response["lock_cycle"] = None
    assert sweep.step_figures(response, 10) == {}


def test_span_error_pct_known():
    params = sweep.dllmodel.read_params(PARAMS)
    assert sweep.span_error_pct(params, 4) == pytest.approx(100 * (16.8 - 16.5) / 16.5)
    assert sweep.span_error_pct(params, 0) == pytest.approx(100 * (21.6 - 16.5) / 16.5)
    with pytest.raises(sweep.SweepError):
        sweep.span_error_pct(params, 8)


@pytest.mark.parametrize("errors, balance, step", [([], 1.0, 2.1), ([1.0, float("nan")], 1.0, 2.1),
                                                   ([1.0], float("nan"), 2.1), ([1.0], 1.0, 0.0)])
def test_calibration_edges_refuses_bad_input(errors, balance, step):
    with pytest.raises(sweep.SweepError):
        sweep.calibration_edges(errors, balance, step)


# Cold start decks, built without running ngspice

def deck_env(tmp_path):
    return {"header": str(tmp_path / "header_tt.spice"), "netlist": str(tmp_path / "cells.spice"),
            "run": tmp_path / "run", "vdd": VDD, "corner": "tt"}


def test_coldstart_run_deck(tmp_path):
    run = sweep.coldstart_run(deck_env(tmp_path), 40)
    assert " dll_analog\n" in run.text and " dll_loop\n" not in run.text
    assert "controller_mcd.vvp" in run.text and (tmp_path / "run" / "controller_mcd.vvp").is_file()
    assert run.tstop == pytest.approx(40 * PERIOD)
    saved = run.text.split(".save", 1)[1].splitlines()[0]
    for name in ["v(ready)", "v(cal_done)", "v(lock)", "v(fine_th15)", "v(q31)", "v(trim2)"]:
        assert name in saved
    assert "cal_arm" not in run.text


def test_calibration_run_deck(tmp_path):
    run = sweep.calibration_run(deck_env(tmp_path), 6, 10, 4, 700)
    assert " dll_loop\n" in run.text and " dll_analog\n" not in run.text
    assert "controller_calibrate.vvp" in run.text
    assert (tmp_path / "run" / "controller_calibrate.vvp").is_file()
    assert run.tstop == pytest.approx(700 * PERIOD)
    saved = run.text.split(".save", 1)[1].splitlines()[0]
    for name in ["v(ready)", "v(lock)", "v(cal_fail)", "v(fine_th15)", "v(trim0)", "v(rst_n)"]:
        assert name in saved


@pytest.mark.parametrize("coarse, fine, trim, cycles", [(6, 17, 4, 700), (1, 4, 4, 700),
                                                     (30, 4, 4, 700), (6, 4, 8, 700),
                                                     (6, -1, 4, 700), (6, 4, 4, 10)])
def test_calibration_run_refuses_a_preset_off_the_line(tmp_path, coarse, fine, trim, cycles):
    with pytest.raises(sweep.SweepError):
        sweep.calibration_run(deck_env(tmp_path), coarse, fine, trim, cycles)
    assert not (tmp_path / "run").exists()


def test_held_stop_waits_for_a_filter_period():
    t_ready = CAL_UPDATES[CAL_READY] + PS + EDGE / 2
    t_end = t_ready + (sweep.FILTER_CYCLES + 3) * PERIOD
    waves = calibration_waves(t_end)
    enough = sweep.held_stop("ready", VDD)
    assert enough(waves) == pytest.approx(t_ready + (sweep.FILTER_CYCLES + 1) * PERIOD,
                                          abs=0.5 * PS)
    short = {name: (t[t < t_ready + 10 * PERIOD], v[t < t_ready + 10 * PERIOD])
             for name, (t, v) in waves.items()}
    assert enough(short) is None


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
    jobs["tt", 4.8e9] = Finished("tt measurement 4.8 GHz", "tt",
                                 {"code": 52, "cpu_s": 160, "simulated_cycles": 14.0})
    jobs["tt", "loop"] = Finished("tt loop 3.2 GHz", "tt", {
        "preset": 103, "trim": 3, "cap_cycles": 220, "locked": 1, "lock_cycle": 90,
        "phase_error_ps": -0.97, "worst_edge_error_ps": 2.06, "locked_codes": [112, 113, 112, 113, 112], "cpu_s": 1200,
        "simulated_cycles": 139.2})
    jobs["ss", 3.2e9] = Finished("ss measurement 3.2 GHz", "ss", error="ngspice exited with 1")
    jobs["ss", 4.0e9] = Finished("ss measurement 4.0 GHz", "ss",
                                 {"code": 80, "cpu_s": 280, "simulated_cycles": 19.0})
    jobs["ss", 4.8e9] = Finished("ss measurement 4.8 GHz", "ss",
                                 {"code": 50, "cpu_s": 170, "simulated_cycles": 14.0})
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
    assert table_row(text, "loop trim (model's calibrated trim)") == ["3", "-"]
    assert table_row(text, "loop phase_error_ps") == ["-0.97", "-"]
    assert table_row(text, "loop dither codes") == ["112/113", "-"]
    assert table_row(text, "loop mcd_code_error (steps)") == ["0.30", "-"]
    assert table_row(text, "CPU min, loop") == ["20.0", "31.7"]
    assert table_row(text, "loaded code, 4.8 GHz") == ["52 (6/4)", "50 (6/2)"]


def test_sweep_table_element_ratio_known():
    params = dllmodel.read_params(PARAMS)
    ratio = params["meas_element_ps"] / params["coarse_step_ps"]
    text = sweep.sweep_table(sweep_jobs(), ["tt", "ss"], 41.0)
    assert table_row(text, "measure element / coarse step") == [f"{ratio:.4f}"] * 2


def test_sweep_table_without_loops():
    jobs = {key: job for key, job in sweep_jobs().items() if key[1] != "loop"}
    text = sweep.sweep_table(jobs, ["tt", "ss"], 12.0)
    assert table_row(text, "load error (steps), 4.0 GHz") == ["+0.26", "-0.24"]
    assert "loop locked" not in text
    assert "No 3.2 GHz loop ran" in text
    assert "ss measurement 3.2 GHz: FAILED: ngspice exited with 1" in text


def test_sweep_table_lists_failures_and_missed_lock():
    text = sweep.sweep_table(sweep_jobs(), ["tt", "ss"], 41.0)
    assert "ss measurement 3.2 GHz: FAILED: ngspice exited with 1" in text
    assert ("ss loop 3.2 GHz: no ready held for a filter period within 220 cycles, ready never "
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
    trims = []

    def calibrated_trim(params, folder, frequency):
        trims.append((params["coarse_step_ps"], Path(folder).parent.name, frequency))
        return 3

    def finish_at_once(jobs, corners, slots):
        for job in jobs:
            started[job.label] = (job.options(job) if job.options else [], corners[job.corner]["vdd"])
            if job.kind == "blocks":
                job.result = {"params": str(PARAMS), "cpu_s": 1.0}
            elif job.kind == "measure":
                job.result = {"code": 110, "cpu_s": 1.0, "simulated_cycles": 20.0}
            else:
                job.result = {"preset": 103, "trim": 3, "cap_cycles": 256, "locked": 1,
                              "lock_cycle": 120,
                              "phase_error_ps": 0.5, "worst_edge_error_ps": 1.5,
                              "locked_codes": [112, 113], "cpu_s": 1.0, "simulated_cycles": 170.0}

    monkeypatch.setattr(sweep, "run_jobs", finish_at_once)
    monkeypatch.setattr(sweep.dllmodel, "calibrated_trim", calibrated_trim)
    assert sweep.sweep(tmp_path, ["tt", "ff"], 6) == 0
    assert started["tt loop 3.2 GHz"] == (["--preset", "103", "--trim", "3", "--cycles", "256"],
                                          0.7)
    assert trims == [(16.5, "loop", 3.2e9)] * 2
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


class Stop(Exception):
    """Raised by a stand-in to end a job before any simulation."""


def test_loop_job_passes_the_trim(monkeypatch):
    seen = {}

    def loop_run(env, folder, preset, trim, cycles):
        seen.update(preset=preset, trim=trim, cycles=cycles)
        raise Stop

    monkeypatch.setattr(sweep.corner, "loop_run", loop_run)
    args = sweep.argparse.Namespace(preset=103, trim=3, cycles=256)
    with pytest.raises(Stop):
        sweep.loop_job({"run": Path("."), "osdi": None, "vdd": VDD}, args)
    assert seen == {"preset": 103, "trim": 3, "cycles": 256}


# Cold start wiring

WHOLE = {"release_cycle": 6.05, "trims": [4] * 12, "loaded_code": 60,
         "lock_cycles_after_reset": 57, "locked": 1, "lock_coarse": 6, "lock_fine": 10,
         "lock_trim": 4, "lock_cal_fail": 0, "locked_codes": [58, 59, 58, 59, 58, 59],
         "mcd_code_error": 0.19, "cap_cycles": 40, "simulated_cycles": 40.0, "cpu_s": 600.0}
LOOP = {"release_cycle": 10.05, "preset_coarse": 6, "preset_fine": 10, "preset_trim": 4,
        "lock_cycles_after_reset": 45, "calibration_trims": [4, 4, 3, 3, 2, 2, 3, 3],
        "ready_cycles_after_lock": 301, "trim": 3, "cal_fail": 0,
        "calibration_edge_errors_ps": [1.0, 17.5, 1.2, -14.0, 4.0, 0.5],
        "ready_held": 1, "ready_codes": [58, 59, 58, 59, 58, 59], "phase_error_ps": 1.1,
        "worst_edge_error_ps": 2.3, "cap_cycles": 700, "simulated_cycles": 360.5,
        "cpu_s": 3600.0}


def fake_coldstart(monkeypatch, whole=WHOLE, loop=LOOP, params=PARAMS):
    """Stand-ins for the jobs and the model runs; returns what they were asked."""
    asked = {}

    def finish_at_once(jobs, corners, slots):
        for job in jobs:
            if job.kind == "blocks":
                job.result = {"params": str(params), "cpu_s": 480.0}
                continue
            try:
                asked[job.kind] = job.options(job)
            except sweep.SweepError as error:
                job.error = str(error)
                continue
            job.result = dict(whole if job.kind == "coldstart" else loop)

    def step_response(params, folder, frequency, preset, cycles, reset_cycles, trim, calibrate):
        asked["step"] = (frequency, preset, cycles, reset_cycles, trim, calibrate)
        return model_response()

    rows = [(name, f, n) for f in (3.2e9, 4.0e9, 4.8e9)
            for name, n in (("mcd_lock_cycles", 53 if f == 4.8e9 else 67), ("cal_cycles", 290))]
    monkeypatch.setattr(sweep, "run_jobs", finish_at_once)
    monkeypatch.setattr(sweep.dllmodel, "figures", lambda params, folder: rows)
    monkeypatch.setattr(sweep.dllmodel, "step_response", step_response)
    return asked


def test_coldstart_compares_with_the_model(tmp_path, monkeypatch):
    corner_files(tmp_path, {"tt": 0.7})
    asked = fake_coldstart(monkeypatch)
    assert sweep.coldstart(tmp_path, 40, 700, 4) == 0
    assert asked["coldstart"] == ["--cycles", "40"]
    assert asked["calibration"] == ["--coarse", "6", "--fine", "10", "--trim", "4",
                                    "--cycles", "700"]
    assert asked["step"] == (4.8e9, 58, 690, 10, 4, True)
    text = (tmp_path / "coldstart.txt").read_text()
    assert text.splitlines()[3].split() == ["whole", "deck", "dll_loop", "model"]
    assert table_row(text, "loaded code") == ["60 (7/4)", "-", "-"]
    assert table_row(text, "lock, cycles after reset") == ["57", "45", "49"]
    assert table_row(text, "mcd_lock_cycles, worst of 100 starts") == ["-", "-", "53"]
    assert table_row(text, "cal_cycles, worst of 100 starts") == ["-", "-", "290"]
    assert table_row(text, "model lock code") == ["-", "-", "61.63"]
    assert table_row(text, "codes and trim at lock, the preset") == [
        "58 (6/10) t4", "58 (6/10) t4", "58 (7/2) t4"]
    assert table_row(text, "trims in turn, lock to ready") == ["-", "4 3 2 3", "-"]
    assert table_row(text, "trim picked") == ["-", "3", "4"]
    assert table_row(text, "ready, cycles after lock") == ["-", "301", "72"]
    assert table_row(text, "span error at the picked trim (%)") == ["-", "+9.1", "+1.8"]
    assert table_row(text, "worst dqs_out edge error, lock to ready (ps)") == [
        "-", "+17.50", "+16.50"]
    assert table_row(text, "edges beyond a fine step of the balance") == ["-", "3 of 6", "1 of 72"]
    assert table_row(text, "phase_error_ps after ready") == ["-", "+1.10", "+0.75"]
    assert table_row(text, "codes over the filter period after lock") == [
        "58 59 58 59 58 59", "-", "-"]
    assert table_row(text, "CPU min") == ["10.0", "60.0", "8.0"]
    assert "from the model's parameters" in text


def test_coldstart_without_lock_skips_the_calibration(tmp_path, monkeypatch):
    corner_files(tmp_path, {"tt": 0.7})
    whole = {key: value for key, value in WHOLE.items()
             if key in ("release_cycle", "trims", "loaded_code", "cap_cycles",
                        "simulated_cycles", "cpu_s")}
    asked = fake_coldstart(monkeypatch, whole=whole)
    assert sweep.coldstart(tmp_path, 40, 700, 4) == 1
    assert "step" not in asked
    text = (tmp_path / "coldstart.txt").read_text()
    assert "tt calibration 4.8 GHz: FAILED: the cold start gave no codes at lock" in text
    assert "tt cold start 4.8 GHz: no lock within 40 cycles" in text
    assert table_row(text, "trim picked") == ["-", "-", "-"]


def test_coldstart_fails_without_ready(tmp_path, monkeypatch):
    corner_files(tmp_path, {"tt": 0.7})
    loop = {key: value for key, value in LOOP.items()
            if key not in ("ready_held", "phase_error_ps", "worst_edge_error_ps", "ready_codes")}
    loop["ready_held"] = 0
    fake_coldstart(monkeypatch, loop=loop)
    assert sweep.coldstart(tmp_path, 40, 700, 4) == 1
    text = (tmp_path / "coldstart.txt").read_text()
    assert "tt calibration 4.8 GHz: no ready held for a filter period within 700 cycles" in text
    assert table_row(text, "edges beyond a fine step of the balance") == ["-", "-", "1 of 72"]


def test_coldstart_fails_on_a_garbled_model_parameter_file(tmp_path, monkeypatch):
    corner_files(tmp_path, {"tt": 0.7})
    garbled = tmp_path / "garbled.params"
    garbled.write_text(PARAMS.read_text().replace("coarse_step_ps = 16.5", "coarse_step_ps = x"))
    asked = fake_coldstart(monkeypatch, params=garbled)
    assert sweep.coldstart(tmp_path, 40, 700, 4) == 1
    assert "step" not in asked
    text = (tmp_path / "coldstart.txt").read_text()
    assert "model: FAILED" in text and "coarse_step_ps is not a number" in text
    assert table_row(text, "model lock code") == ["-", "-", "-"]
    assert table_row(text, "span error at the picked trim (%)") == ["-", "-", "-"]
