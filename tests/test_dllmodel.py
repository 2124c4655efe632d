"""Tests of the real-number model driver"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import dllmodel  # noqa: E402
from dllmodel import ModelError, lock_code, read_params, step_response  # noqa: E402

# model_tt.params is synthetic. Its line is 70 ps at code 16 with 16.5 ps a coarse step and
# 2.1 ps a fine step at trim 4, and fb lags the shaped reference by line + 69 - 30 ps, so
# the detector (offset -5 ps) balances where the line is N*T - 44 ps.
TT = CASES / "model_tt.params"
TT_BALANCE_PS = 25 + 20 + 30 - 5 - 69


@pytest.fixture(scope="module")
def tt():
    return read_params(TT)


def edited(tmp_path, name, change):
    """Copy of model_tt.params with one change, written under tmp_path."""
    lines = TT.read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def drop(key):
    return lambda lines: [line for line in lines if not line.startswith(f"{key} ")]


def repeat(key):
    return lambda lines: lines + [line for line in lines if line.startswith(f"{key} ")]


def replace(key, text):
    return lambda lines: [f"{key} = {text}" if line.startswith(f"{key} ") else line
                          for line in lines]


BAD_FILES = {
    "missing": drop("tap_ps"),
    "repeated": repeat("d2_ps"),
    "unknown": lambda lines: lines + ["d3_ps = 4"],
    "text": replace("replica_ps", "69ps"),
    "empty_value": replace("sref_ps", ""),
    "no_equals": lambda lines: lines + ["meas_offset_ps -3"],
    "corner_twice": lambda lines: lines + ["corner = ss"],
    "calibrator_offset": lambda lines: lines + ["cal_offset_ps = -0.3"],
}


# read_params

def test_read_params_known_values(tt):
    assert tt["corner"] == "tt"
    assert tt["d1_ps"] == 25.0
    assert tt["coarse_step_ps"] == 16.5
    assert tt["fine_step_ps_t7"] == 1.65
    assert tt["fine_zero_ps_t0"] == 0.6
    assert tt["detector_offset_ps"] == -5.0
    assert tt["wire"] == 1.0
    assert len(tt) == len(dllmodel.KEYS) + 4


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_read_params_refuses(tmp_path, case):
    path = edited(tmp_path, f"model_{case}.params", BAD_FILES[case])
    with pytest.raises(ModelError):
        read_params(path)


def test_read_params_missing_file(tmp_path):
    with pytest.raises(ModelError):
        read_params(tmp_path / "model.params")


def test_read_params_refuses_a_line_the_model_cant_build(tmp_path):
    path = edited(tmp_path, "model_forward.params", replace("coarse_forward_ps", "17"))
    with pytest.raises(ModelError, match="coarse_forward_ps"):
        read_params(path)


@pytest.mark.parametrize("case", ["missing", "repeated", "unknown", "text"])
def test_model_reader_refuses(tmp_path, case):
    """The model's own reader, which the controller bench uses, refuses the same files."""
    vvp = dllmodel.compile_bench(tmp_path, "step")
    path = edited(tmp_path, f"model_{case}.params", BAD_FILES[case])
    result = subprocess.run(["vvp", "-n", str(vvp), f"+params={path}", "+period_ps=208.333",
                             "+preset_code=52", "+cycles=20", "+reset_cycles=10"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode != 0 and "model_params" in output, output


# lock_code

def test_lock_code_hand_answer(tt):
    # 4.8 GHz: the line must be 208.333 - 44 = 164.333 ps, between code 61 (163.0 ps) and
    # 62 (165.1 ps)
    assert lock_code(tt, 4.8e9) == pytest.approx(61 + 1.3333 / 2.1, abs=0.002)

    # 3.2 GHz: 268.5 ps, just above code 112 (268.0 ps)
    assert lock_code(tt, 3.2e9) == pytest.approx(112 + 0.5 / 2.1, abs=0.002)


def test_lock_code_takes_the_next_period_when_the_first_is_short(tt):
    # 9.6 GHz: N = 1 needs 60.2 ps, below code 16, so N = 2 gives the 4.8 GHz answer
    assert lock_code(tt, 9.6e9) == pytest.approx(lock_code(tt, 4.8e9), abs=1e-6)


def test_lock_code_across_a_coarse_carry(tt):
    # 212 ps needs 168.0 ps, between code 63 (167.2 ps) and 64 (169.0 ps)
    assert lock_code(tt, 1e12 / 212.0) == pytest.approx(63 + 0.8 / 1.8, abs=0.002)


def test_lock_code_sees_a_detector_offset_sign_slip(tt):
    # Moving the detector offset by +1 ps needs 1 ps more line, half a fine step
    moved = dict(tt, detector_offset_ps=tt["detector_offset_ps"] + 1.0)
    assert lock_code(moved, 4.8e9) - lock_code(tt, 4.8e9) == pytest.approx(1 / 2.1, abs=0.002)


def test_lock_code_out_of_range(tt):
    with pytest.raises(ModelError):
        lock_code(tt, 1.0e9)


# Output checks

def test_check_output_catches_failures():
    good = ["model_params: x loaded, corner tt", "assertion_failures = 0", "done"]
    dllmodel.check_output("bench", 0, good)
    with pytest.raises(ModelError):
        dllmodel.check_output("bench", 0, good[:-1])
    with pytest.raises(ModelError):
        dllmodel.check_output("bench", 1, good)
    with pytest.raises(ModelError):
        dllmodel.check_output("bench", 0, ["dll_model: assertion failed at 1.0 ps: x"] + good)
    with pytest.raises(ModelError):
        dllmodel.check_output("bench", 0, ["assertion_failures = 3", "done"])


# Model runs

def test_step_response_walks_to_lock(tt, tmp_path):
    """From nine codes below the lock code, the loop must walk up and lock by cycle 90."""
    target = lock_code(tt, 4.8e9)
    preset = 52
    response = step_response(tt, tmp_path, 4.8e9, preset, cycles=150, reset_cycles=10)
    codes = response["codes"]
    updates = response["update_cycles"]
    print(f"codes {codes.tolist()}, lock at {response['lock_cycle']}")

    # The first update follows the release of reset
    assert updates[0] == 11
    assert codes[0] > preset

    # Walk up to the lock code and lock
    assert response["lock_cycle"] is not None
    assert response["lock_cycle"] <= 90
    after = codes[updates >= response["lock_cycle"]]
    assert np.all(np.abs(after - target) < 1.0)

    # Hold every edge within one fine step of the balance once locked
    errors = response["phase_error_ps"][response["edge_cycles"] > response["lock_cycle"] + 1]
    assert errors.size > 40
    assert np.all(np.abs(errors - TT_BALANCE_PS) <= 2.1 + 0.01)


def test_step_response_raises_on_an_assertion(tt, tmp_path):
    """Coarse code 1 is outside 2 to 29, so the first update's check fails."""
    with pytest.raises(ModelError, match="assertion failed"):
        step_response(tt, tmp_path, 4.8e9, 8 + 4, cycles=30, reset_cycles=10)


def test_step_response_refuses_a_trim_out_of_range(tt, tmp_path):
    with pytest.raises(ModelError, match="trim"):
        step_response(tt, tmp_path, 4.8e9, 52, cycles=30, reset_cycles=10, trim=8)


def test_step_response_holds_a_preset_trim(tt, tmp_path):
    """A start preset calibrated at trim 2 locks on trim 2's longer fine step."""
    response = step_response(tt, tmp_path, 4.8e9, 52, cycles=150, reset_cycles=10, trim=2)
    assert response["lock_cycle"] is not None
    errors = response["phase_error_ps"][response["edge_cycles"] > response["lock_cycle"] + 1]
    assert errors.size > 40
    assert np.all(np.abs(errors - TT_BALANCE_PS) <= tt["fine_step_ps_t2"] + 0.01)


# Coarse steps of 19.2 and 13.2 ps put eight fine steps at trim 2 and at trim 6, 2.4 ps short
# and long at trim 4, past the window of one fine step
@pytest.mark.parametrize("coarse_step, low, high", [(19.2, 1, 3), (13.2, 5, 7)])
def test_calibrated_trim_follows_the_span(tt, tmp_path, coarse_step, low, high):
    params = dict(tt, coarse_step_ps=coarse_step)
    trim = dllmodel.calibrated_trim(params, tmp_path, 4.8e9)
    assert low <= trim <= high


def test_calibrated_trim_keeps_a_span_within_reach(tt, tmp_path):
    assert dllmodel.calibrated_trim(tt, tmp_path, 4.8e9) == 4


def test_figures_rows(tt, tmp_path):
    rows = dllmodel.figures(tt, tmp_path, starts=2)
    names = {(name, frequency) for name, frequency, _ in rows}
    for frequency in dllmodel.FREQUENCIES:
        for name in dllmodel.FIGURES + ("starts", "speed_cycles_per_s"):
            assert (name, frequency) in names
    for name, _, value in rows:
        assert value > 0 and (math.isfinite(value) or name in dllmodel.FIGURES)
    assert "cal_cycles" in dllmodel.FIGURES
