"""Tests of the DLL waveform measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from dllmeasure import (  # noqa: E402
    MeasureError,
    OutsideWindow,
    code_errors,
    count_offset,
    crossings,
    decode_thermometer,
    diff_crossings,
    dither_grid,
    element_delay,
    first_reversal,
    follow,
    format_params,
    leading_ones,
    lock_window,
    mcd_code_error,
    mean_over_whole_periods,
    nearest_cycles,
    phase_errors,
    ramp_balance,
    raw_progress,
    read_raw,
    read_wrdata,
    relative_difference,
    sample_bus,
    seed_phase_error,
    settling_area,
    total_code,
    worst_edge_error,
)

PS = 1e-12
FS = 1e-15
VDD = 0.7

# meas_clock_phase.txt is three 250 ps cycles written in wrdata layout from straight-line
# segments sampled at every corner of the segments, so linear interpolation is exact.
# ck_p swings 0.2 to 0.5 V over 50 to 75 ps and back over 175 to 200 ps. ck_n makes the
# opposite swing 5 ps later, so ck_p - ck_n crosses zero at 65 ps rising and 190 ps falling,
# while ck_p alone crosses 0.35 V at 62.5 ps. dqs_out swings 0 to 0.7 V in 20 ps edges centred
# at 72.5, 313 and 569 ps rising and 125 ps later falling, which puts it 7.5 ps late, 2 ps
# early and 4 ps late against the differential clock.
CLOCK_FILE = CASES / "meas_clock_phase.txt"
CLOCK_NAMES = ["ck_p", "ck_n", "dqs_out"]
PERIOD = 250 * PS
DIFF_RISE = np.array([65.0, 315.0, 565.0]) * PS
DIFF_FALL = np.array([190.0, 440.0, 690.0]) * PS
OUT_RISE = np.array([72.5, 313.0, 569.0]) * PS
OUT_FALL = np.array([197.5, 438.0, 694.0]) * PS
OUT_ERRORS = np.array([7.5, -2.0, 4.0]) * PS


@pytest.fixture(scope="module")
def clock():
    return read_wrdata(CLOCK_FILE, CLOCK_NAMES)


def ramp_edges(edges, t_stop, step=1 * PS, width=20 * PS):
    """0 to VDD trapezoid whose 0.35 V crossings sit exactly at the given alternating edges."""
    t = np.arange(0.0, t_stop + step / 2, step)
    v = np.zeros_like(t)
    for index, edge in enumerate(edges):
        rising = index % 2 == 0
        shape = np.clip((t - edge) / width + 0.5, 0.0, 1.0) * VDD
        v = np.where(t >= edge - width / 2, shape if rising else VDD - shape, v)
    return t, v


# read_wrdata

def test_read_wrdata_known_file(clock):
    assert list(clock) == CLOCK_NAMES
    for t, v in clock.values():
        assert t.size == v.size == 58
        assert t[0] == 0.0
        assert t[-1] == pytest.approx(750 * PS, abs=FS)

    # Check samples that sit at segment corners
    t, v = clock["dqs_out"]
    assert v[np.argmin(abs(t - 72.5 * PS))] == pytest.approx(0.35)
    t, v = clock["ck_n"]
    assert v[np.argmin(abs(t - 80 * PS))] == pytest.approx(0.2)


def test_read_wrdata_skips_name_header():
    # meas_names.txt carries the wr_vecnames header, a rises at 5 ps and b falls at 5 ps
    waves = read_wrdata(CASES / "meas_names.txt", ["a", "b"])
    t, v = waves["a"]
    assert t.size == 4
    assert crossings(t, v, VDD / 2, "rise") == pytest.approx([5 * PS], abs=FS)
    assert crossings(*waves["b"], VDD / 2, "fall") == pytest.approx([5 * PS], abs=FS)


def test_read_wrdata_wrong_name_count(clock):
    with pytest.raises(MeasureError, match="6 columns, expected 4"):
        read_wrdata(CLOCK_FILE, ["ck_p", "ck_n"])
    with pytest.raises(MeasureError, match="distinct"):
        read_wrdata(CLOCK_FILE, ["ck_p", "ck_p", "dqs_out"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["a", "b"])


# The garbled files are four rows of a good two-vector file with one line spoiled, an empty
# file, and a wr_vecnames header with no rows under it
@pytest.mark.parametrize("name, message", [
    ("meas_bad_columns.txt", r":3: 3 columns, expected 4"),
    ("meas_bad_text.txt", r":3: non-numeric line"),
    ("meas_bad_nan.txt", r":3: non-numeric value"),
    ("meas_bad_time.txt", r":4: time of a does not increase"),
    ("meas_empty.txt", r"0 data rows"),
    ("meas_header_only.txt", r"0 data rows"),
])
def test_read_wrdata_garbled(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, ["a", "b"])


# crossings

def test_crossings_known_file(clock):
    t, v = clock["dqs_out"]
    assert crossings(t, v, VDD / 2, "rise") == pytest.approx(OUT_RISE, abs=FS)
    assert crossings(t, v, VDD / 2, "fall") == pytest.approx(OUT_FALL, abs=FS)

    # Check a single-ended clock against its own level
    t, v = clock["ck_p"]
    assert crossings(t, v, 0.35, "rise") == pytest.approx(np.array([62.5, 312.5, 562.5]) * PS, abs=FS)


def test_crossings_level_on_ramp():
    # A 0 to 0.7 V ramp over 100 ps passes 0.2 V at 100 * 0.2 / 0.7 ps
    t = np.array([0.0, 100.0, 200.0]) * PS
    v = np.array([0.0, 0.7, 0.7])
    assert crossings(t, v, 0.2, "rise") == pytest.approx([200 / 7 * PS], abs=FS)
    assert crossings(t, v, 0.2, "fall").size == 0


def test_crossings_sine():
    # A 4.8 GHz sine about 0.35 V, advanced by 0.1 rad, rises through it at n T and falls at n T + T / 2, less the advance
    period = 1 / 4.8e9
    t = np.arange(0.0, 3 * period, 0.1 * PS)
    v = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * t / period + 0.1)
    rise = crossings(t, v, VDD / 2, "rise")
    fall = crossings(t, v, VDD / 2, "fall")
    offset = 0.1 / (2 * np.pi) * period
    assert rise == pytest.approx(np.arange(1, 4) * period - offset, abs=10 * FS)
    assert fall == pytest.approx(np.arange(3) * period + period / 2 - offset, abs=10 * FS)


def test_crossings_bad_input():
    t = np.array([0.0, 1.0, 2.0]) * PS
    with pytest.raises(MeasureError, match="edge must be"):
        crossings(t, [0.0, 0.7, 0.0], 0.35, "rising")
    with pytest.raises(MeasureError, match="equal length"):
        crossings(t, [0.0, 0.7], 0.35, "rise")
    with pytest.raises(MeasureError, match="does not increase"):
        crossings(t[::-1], [0.0, 0.7, 0.0], 0.35, "rise")
    with pytest.raises(MeasureError, match="not finite"):
        crossings(t, [0.0, np.nan, 0.0], 0.35, "rise")


# diff_crossings

def test_diff_crossings_known_file(clock):
    t, ck_p = clock["ck_p"]
    _, ck_n = clock["ck_n"]
    assert diff_crossings(t, ck_p, ck_n, "rise") == pytest.approx(DIFF_RISE, abs=FS)
    assert diff_crossings(t, ck_p, ck_n, "fall") == pytest.approx(DIFF_FALL, abs=FS)

    # Check that swapping the pair swaps the edges
    assert diff_crossings(t, ck_n, ck_p, "rise") == pytest.approx(DIFF_FALL, abs=FS)


def test_diff_crossings_skewed_pair():
    # vp rises 0.2 to 0.5 V over 0 to 30 ps and vn falls 0.5 to 0.2 V over 10 to 70 ps,
    # so vp - vn = -0.35 V + 0.015 V/ps * t between 10 and 30 ps and is zero at 70/3 ps
    t = np.arange(0.0, 101.0) * PS
    vp = np.interp(t, np.array([0, 30]) * PS, [0.2, 0.5])
    vn = np.interp(t, np.array([10, 70]) * PS, [0.5, 0.2])
    assert diff_crossings(t, vp, vn, "rise") == pytest.approx([70 / 3 * PS], abs=FS)
    assert diff_crossings(t, vp, vn, "fall").size == 0


def test_diff_crossings_bad_input():
    t = np.array([0.0, 1.0, 2.0]) * PS
    with pytest.raises(MeasureError, match="unequal shapes"):
        diff_crossings(t, [0.2, 0.5, 0.2], [0.5, 0.2], "rise")
    with pytest.raises(MeasureError, match="edge must be"):
        diff_crossings(t, [0.2, 0.5, 0.2], [0.5, 0.2, 0.5], "up")


# decode_thermometer

@pytest.mark.parametrize("bits, count", [
    ([0, 0, 0, 0, 0, 0, 0], 0),
    ([1, 0, 0, 0, 0, 0, 0], 1),
    ([1, 1, 1, 0, 0, 0, 0], 3),
    ([1, 1, 1, 1, 1, 1, 1], 7),
    ([True, True, False], 2),
    ([1] * 19 + [0] * 13, 19),
])
def test_decode_thermometer_known(bits, count):
    assert decode_thermometer(bits) == count


def test_decode_thermometer_broken_patterns():
    # A bubble and a reversed bus both fail, and both count their ones when tolerated
    for bits in ([1, 1, 0, 1, 0, 0, 0], [0, 0, 0, 0, 1, 1, 1]):
        with pytest.raises(MeasureError, match="not a thermometer"):
            decode_thermometer(bits)
        assert decode_thermometer(bits, tolerate=True) == 3


def test_decode_thermometer_bad_input():
    with pytest.raises(MeasureError, match="other than 0 and 1"):
        decode_thermometer([0.7, 0.7, 0.0])
    with pytest.raises(MeasureError, match="no bits"):
        decode_thermometer([])


# total_code

def sel_for(coarse, width=32):
    return [0] * coarse + [1] * (width - coarse)


def fine_for(fine, width=16):
    return [1] * fine + [0] * (width - fine)


@pytest.mark.parametrize("coarse, fine, code", [
    (0, 0, 0),
    (9, 3, 75),
    (2, 4, 20),
    (31, 7, 255),
    (6, 11, 59),
    (7, 16, 72),
])
def test_total_code_known(coarse, fine, code):
    assert total_code(sel_for(coarse), fine_for(fine)) == code


def test_total_code_same_delay_both_forms():
    assert total_code(sel_for(7), fine_for(3)) == total_code(sel_for(6), fine_for(11)) == 59


def test_total_code_bad_patterns():
    with pytest.raises(MeasureError, match="no bit set"):
        total_code([0] * 32, fine_for(0))

    # Check a one-hot sel, a sel with a hole and a swapped pair of buses
    with pytest.raises(MeasureError, match="not set from bit 9"):
        total_code([0] * 9 + [1] + [0] * 22, fine_for(0))
    with pytest.raises(MeasureError, match="not set from bit 3"):
        total_code([0, 0, 0, 1, 1, 0] + [1] * 26, fine_for(0))
    with pytest.raises(MeasureError, match="not set from bit 0"):
        total_code(fine_for(3), sel_for(9, width=16))

    with pytest.raises(MeasureError, match="fine_th: not a thermometer"):
        total_code(sel_for(9), [1, 0, 1] + [0] * 13)
    with pytest.raises(MeasureError, match="line has 16"):
        total_code(sel_for(9), [1] * 17)
    with pytest.raises(MeasureError, match="other than 0 and 1"):
        total_code([0.0, 0.7], fine_for(0))


# sample_bus

@pytest.fixture(scope="module")
def bus():
    # Three bits that rise through 0.35 V at 100, 300 and 500 ps in 20 ps edges
    waves = {}
    for bit, edge in enumerate([100, 300, 500]):
        waves[f"q{bit}"] = ramp_edges([edge * PS], 700 * PS)
    return waves


def test_sample_bus_known(bus):
    names = ["q0", "q1", "q2"]
    times = np.array([50, 200, 400, 600]) * PS
    bits = sample_bus(bus, names, times, VDD / 2)
    assert bits.tolist() == [[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]]
    assert [decode_thermometer(row) for row in bits] == [0, 1, 2, 3]

    # Check the bit order follows names
    assert sample_bus(bus, names[::-1], times, VDD / 2).tolist() == \
        [[0, 0, 0], [0, 0, 1], [0, 1, 1], [1, 1, 1]]


def test_sample_bus_threshold(bus):
    # Halfway up the first edge q0 sits at 0.175 V
    assert sample_bus(bus, ["q0"], [95 * PS], VDD / 2).tolist() == [[0]]
    assert sample_bus(bus, ["q0"], [95 * PS], 0.1).tolist() == [[1]]


def test_sample_bus_bad_input(bus):
    with pytest.raises(MeasureError, match="no waveform named 'q3'"):
        sample_bus(bus, ["q0", "q3"], [50 * PS], VDD / 2)
    with pytest.raises(MeasureError, match="leave the record"):
        sample_bus(bus, ["q0"], [50 * PS, 800 * PS], VDD / 2)
    with pytest.raises(MeasureError, match="no values"):
        sample_bus(bus, ["q0"], [], VDD / 2)


# phase_errors

def test_phase_errors_known_file(clock):
    t, ck_p = clock["ck_p"]
    _, ck_n = clock["ck_n"]
    ref = diff_crossings(t, ck_p, ck_n, "rise")
    out = crossings(*clock["dqs_out"], VDD / 2, "rise")
    assert phase_errors(ref, out, PERIOD) == pytest.approx(OUT_ERRORS, abs=FS)


def test_phase_errors_wrap():
    # Reference edges at 0 and 250 ps; each output edge's answer is worked by hand
    ref = np.array([0.0, 250.0]) * PS
    out = np.array([-20.0, 125.0, 130.0, 740.0]) * PS
    expected = np.array([-20.0, 125.0, -120.0, -10.0]) * PS
    assert phase_errors(ref, out, PERIOD) == pytest.approx(expected, abs=FS)

    # Check an output edge one whole cycle behind, as at N = 2
    assert phase_errors([0.0], [253 * PS], PERIOD) == pytest.approx([3 * PS], abs=FS)


def test_phase_errors_bad_input():
    with pytest.raises(MeasureError, match="reference edges: no edges"):
        phase_errors([], [1 * PS], PERIOD)
    with pytest.raises(MeasureError, match="output edges: edge times do not increase"):
        phase_errors([0.0, PERIOD], [2 * PS, 1 * PS], PERIOD)
    with pytest.raises(MeasureError, match="period must be a positive"):
        phase_errors([0.0], [1 * PS], -PERIOD)


# lock_window

def test_lock_window_known_file():
    # meas_lock.txt rises from 0 to 0.7 V over 1.00 to 1.02 ns and stays high to 4 ns
    t, v = read_wrdata(CASES / "meas_lock.txt", ["lock"])["lock"]
    t_lock, held = lock_window(t, v, VDD / 2, 2e-9)
    assert t_lock == pytest.approx(1.01e-9, abs=FS)
    assert held

    # Check a hold time that runs past the end of the record
    t_lock, held = lock_window(t, v, VDD / 2, 3.5e-9)
    assert t_lock == pytest.approx(1.01e-9, abs=FS)
    assert not held


def test_lock_window_drop():
    # Lock rises at 1 ns, drops at 2 ns and rises again at 3 ns for good
    t, v = ramp_edges(np.array([1000, 2000, 3000]) * PS, 6000 * PS)
    t_lock, held = lock_window(t, v, VDD / 2, 1.5e-9)
    assert t_lock == pytest.approx(1e-9, abs=FS)
    assert not held
    assert lock_window(t, v, VDD / 2, 0.5e-9) == (pytest.approx(1e-9, abs=FS), True)


def test_lock_window_never_locks():
    t = np.array([0.0, 1e-9, 2e-9])
    assert lock_window(t, [0.0, 0.3, 0.0], VDD / 2, 0.5e-9) == (None, False)


def test_lock_window_bad_input():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="already high"):
        lock_window(t, [0.7, 0.7, 0.7], VDD / 2, 0.5e-9)
    with pytest.raises(MeasureError, match="hold_time must be a positive"):
        lock_window(t, [0.0, 0.7, 0.7], VDD / 2, 0.0)
    with pytest.raises(MeasureError, match="lock: time does not increase"):
        lock_window(t[::-1], [0.0, 0.7, 0.7], VDD / 2, 0.5e-9)


# mean_over_whole_periods

def test_mean_over_whole_periods_known():
    # Edges every 4.8 GHz cycle. The two before t_start carry 50 ps of start-up error, the
    # five whole 4-cycle periods from t_start repeat 1, 3, 5, 7 ps (mean 4 ps), and the
    # partial tail from 22 T on carries -60 ps, so keeping any of it moves the mean.
    period = 1 / 4.8e9
    times = np.arange(24) * period
    errors = np.concatenate([[50.0, 50.0], np.tile([1.0, 3.0, 5.0, 7.0], 5), [-60.0, -60.0]]) * PS
    mean = mean_over_whole_periods(times, errors, 2 * period, 4 * period)
    assert mean == pytest.approx(4 * PS, abs=FS)


def test_mean_over_whole_periods_single_period():
    # Edges at 0 to 4 T with errors 2, 4, 6, 8 and 100 ps: the fifth edge only closes the period
    times = np.arange(5) * PERIOD
    errors = np.array([2.0, 4.0, 6.0, 8.0, 100.0]) * PS
    assert mean_over_whole_periods(times, errors, 0.0, 4 * PERIOD) == pytest.approx(5 * PS, abs=FS)


def test_mean_over_whole_periods_too_short():
    times = np.arange(4) * PERIOD
    errors = np.array([2.0, 4.0, 6.0, 8.0]) * PS
    with pytest.raises(MeasureError, match="no whole period"):
        mean_over_whole_periods(times, errors, 0.0, 4 * PERIOD)
    with pytest.raises(MeasureError, match="no whole period"):
        mean_over_whole_periods(times, errors, 10 * PERIOD, PERIOD)


def test_mean_over_whole_periods_bad_input():
    times = np.arange(5) * PERIOD
    with pytest.raises(MeasureError, match="equal length"):
        mean_over_whole_periods(times, [1.0, 2.0], 0.0, PERIOD)
    with pytest.raises(MeasureError, match="period_len must be a positive"):
        mean_over_whole_periods(times, np.ones(5), 0.0, 0.0)
    with pytest.raises(MeasureError, match="not finite"):
        mean_over_whole_periods(times, [1.0, np.nan, 1.0, 1.0, 1.0], 0.0, PERIOD)


# worst_edge_error

@pytest.mark.parametrize("errors, worst", [
    ([1.0, -3.0, 2.5], -3.0),
    ([2.5, 1.0, -3.0], -3.0),
    ([-3.0, 2.5, 1.0], -3.0),
    ([-1.0, 3.0, -2.5], 3.0),
    ([-2.5, -1.0, 3.0], 3.0),
    ([3.0, -2.5, -1.0], 3.0),
])
def test_worst_edge_error_both_orders(errors, worst):
    assert worst_edge_error(np.array(errors) * PS) == pytest.approx(worst * PS, abs=FS)


def test_worst_edge_error_bad_input():
    with pytest.raises(MeasureError, match="no values"):
        worst_edge_error([])
    with pytest.raises(MeasureError, match="not finite"):
        worst_edge_error([1.0, np.inf])


# mcd_code_error

def test_mcd_code_error_known():
    # Load 8 (2 + 7) + 4 = 76 against codes dithering 84 and 85 (mean 84.5) is 8.5 LSB
    codes = [84, 85, 84, 85]
    assert mcd_code_error(76, codes) == pytest.approx(1.0625)

    # Check a load above the lock codes, 92 against 84.5
    assert mcd_code_error(92, codes) == pytest.approx(0.9375)


def test_mcd_code_error_bad_input():
    with pytest.raises(MeasureError, match="no values"):
        mcd_code_error(76, [])
    with pytest.raises(MeasureError, match="finite"):
        mcd_code_error(float("nan"), [84])


# read_raw

# meas_ramp.bin is the raw file that ngspice -b -r writes for meas_ramp.sp. a rises from 0 to
# 0.7 V over 100 to 120 ps and falls back over 300 to 320 ps, and b is half of a through a
# 1k/1k divider. Each segment corner is a time point, so a crosses 0.35 V at 110 ps rising and
# 310 ps falling.
RAW_FILE = CASES / "meas_ramp.bin"


def test_read_raw_known_file():
    waves = read_raw(RAW_FILE)
    assert list(waves) == ["a", "b"]
    t, a = waves["a"]
    assert t.size == 420
    assert t[-1] == pytest.approx(400 * PS, abs=FS)
    assert crossings(t, a, 0.35, "rise") == pytest.approx([110 * PS], abs=FS)
    assert crossings(t, a, 0.35, "fall") == pytest.approx([310 * PS], abs=FS)

    # Check b is the divided copy, not a second a
    assert np.allclose(waves["b"][1], a / 2, atol=1e-9)
    assert waves["b"][1].max() == pytest.approx(0.35, abs=1e-9)


def test_read_raw_partial(tmp_path):
    # A file still being written says 0 points and may end inside a point
    blob = RAW_FILE.read_bytes()
    header_end = blob.index(b"Binary:\n") + len(b"Binary:\n")
    writing = blob[:header_end].replace(b"No. Points: 420     ", b"No. Points: 0       ")
    path = tmp_path / "writing.raw"
    path.write_bytes(writing + blob[header_end:header_end + 100 * 24 + 13])
    t, a = read_raw(path, partial=True)["a"]
    assert t.size == 100
    assert raw_progress(path) == pytest.approx(t[-1], abs=FS)

    # Check the same file fails when read as finished
    with pytest.raises(MeasureError, match="did not finish"):
        read_raw(path)


def test_raw_progress_before_data(tmp_path):
    blob = RAW_FILE.read_bytes()
    path = tmp_path / "header.raw"
    path.write_bytes(blob[:blob.index(b"Binary:\n") + 8])
    assert raw_progress(path) is None
    assert raw_progress(tmp_path / "absent.raw") is None


def test_read_raw_truncated(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(RAW_FILE.read_bytes()[:-24])
    with pytest.raises(MeasureError, match="header gives 420 points"):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"Binary:", b"Binery:", "no 'Binary:' line"),
    (b"Flags: real", b"Flags: cplx", "only real data"),
    (b"No. Variables: 3", b"No. Variables: x", "variable or point count"),
    (b"\t1\tv(a)\tvoltage", b"\t7\tv(a)\tvoltage", "garbled variable line"),
    (b"\t2\tv(b)", b"\t2\tv(a)", "repeated variable names"),
])
def test_read_raw_garbled(tmp_path, old, new, message):
    blob = RAW_FILE.read_bytes()
    assert old in blob
    path = tmp_path / "garbled.raw"
    path.write_bytes(blob.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read raw file"):
        read_raw(tmp_path / "absent.raw")


# follow

def test_follow_known():
    # Each start edge takes the first later edge, never one before or at the same time
    start = np.array([10.0, 50.0, 90.0]) * PS
    ends = np.array([5.0, 12.0, 30.0, 50.0, 61.0, 95.0]) * PS
    assert follow(start, ends, 20 * PS) == pytest.approx(np.array([12.0, 61.0, 95.0]) * PS)


def test_follow_fails():
    start = np.array([10.0, 50.0]) * PS
    with pytest.raises(MeasureError, match="none within"):
        follow(start, np.array([12.0, 80.0]) * PS, 20 * PS)
    with pytest.raises(MeasureError, match="no edge follows"):
        follow(start, np.array([12.0]) * PS, 20 * PS)
    with pytest.raises(MeasureError, match="no edges"):
        follow([], np.array([12.0]) * PS, 20 * PS)


# element_delay

def test_element_delay_known():
    # Taps every 16.5 ps from 40 ps, with +-0.2 ps alternating noise, fit to 16.5 ps
    times = (40.0 + 16.5 * np.arange(6) + 0.2 * (-1) ** np.arange(6)) * PS
    assert element_delay(times) == pytest.approx(16.5 * PS, abs=0.2 * PS)
    assert element_delay(times[::2]) == pytest.approx(33 * PS, abs=0.1 * PS)


def test_element_delay_bad_input():
    with pytest.raises(MeasureError, match="at least three"):
        element_delay(np.array([1.0, 2.0]) * PS)
    with pytest.raises(MeasureError, match="not switch in order"):
        element_delay(np.array([1.0, 3.0, 2.0, 4.0]) * PS)


# leading_ones

@pytest.mark.parametrize("bits, count", [
    ([0, 0, 0, 0], 0),
    ([1, 1, 0, 0], 2),
    ([1, 1, 1, 1], 4),
    ([1, 1, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0], 5),
])
def test_leading_ones_known(bits, count):
    assert leading_ones(bits) == count


def test_leading_ones_bad_input():
    with pytest.raises(MeasureError, match="other than 0 and 1"):
        leading_ones([1, 0.5])


# count_offset

def test_count_offset_known():
    # A 16.5 ps element with a 4 ps offset counts 5 at 91 to 101 ps and 6 from 103 ps, so the
    # spacings 91, 96, 101, 106 and 111 ps bound the offset to (2, 7] ps
    spacings = np.array([91.0, 96.0, 101.0, 106.0, 111.0]) * PS
    counts = np.floor((spacings - 4 * PS) / (16.5 * PS))
    assert counts.tolist() == [5, 5, 5, 6, 6]
    low, high = count_offset(spacings, counts, 16.5 * PS)
    assert low == pytest.approx(2 * PS, abs=FS)
    assert high == pytest.approx(7 * PS, abs=FS)

    # Check the order of the measurements does not matter
    assert count_offset(spacings[::-1], counts[::-1], 16.5 * PS) == pytest.approx((low, high))


def test_count_offset_negative():
    # An array that counts one more than the spacing allows has a negative offset
    spacings = np.array([40.0, 45.0, 50.0]) * PS
    counts = np.floor((spacings + 6 * PS) / (10 * PS))
    low, high = count_offset(spacings, counts, 10 * PS)
    assert low < -6 * PS <= high


def test_count_offset_clipped_counts():
    # A zero count bounds the offset from below only, a full count from above only
    low, high = count_offset(np.array([5.0, 30.0]) * PS, [0, 2], 10 * PS)
    assert (low, high) == pytest.approx((0.0, 10 * PS))
    low, high = count_offset(np.array([330.0, 300.0]) * PS, [32, 29], 10 * PS, size=32)
    assert (low, high) == pytest.approx((0.0, 10 * PS))
    with pytest.raises(MeasureError, match="one side only"):
        count_offset(np.array([5.0]) * PS, [0], 10 * PS)


def test_count_offset_inconsistent():
    # A longer spacing that counts fewer elements fits no offset
    with pytest.raises(MeasureError, match="agree on no offset"):
        count_offset(np.array([90.0, 120.0]) * PS, [6, 5], 16.5 * PS)


def test_count_offset_bad_input():
    with pytest.raises(MeasureError, match="2 spacings and 1 counts"):
        count_offset(np.array([90.0, 95.0]) * PS, [5], 16.5 * PS)
    with pytest.raises(MeasureError, match="whole numbers"):
        count_offset(np.array([90.0]) * PS, [5.5], 16.5 * PS)
    with pytest.raises(MeasureError, match="whole numbers"):
        count_offset(np.array([90.0]) * PS, [33], 16.5 * PS)
    with pytest.raises(MeasureError, match="element must be a positive"):
        count_offset(np.array([90.0]) * PS, [5], -16.5 * PS)


# nearest_cycles

def test_nearest_cycles_known():
    ref = np.arange(5) * PERIOD
    edges = np.array([-0.2, 0.4, 0.6, 2.49, 4.3]) * PERIOD
    assert nearest_cycles(ref, edges).tolist() == [0, 0, 1, 2, 4]


def test_nearest_cycles_bad_input():
    with pytest.raises(MeasureError, match="at least two"):
        nearest_cycles([0.0], [1 * PS])
    with pytest.raises(MeasureError, match="edges: no edges"):
        nearest_cycles([0.0, PERIOD], [])


# first_reversal

def test_first_reversal_known():
    # From 40 the code climbs two an update, overshoots 52 and turns back at cycle 82
    cycles = np.array([18, 26, 34, 42, 50, 58, 66, 74, 82, 90])
    codes = [42, 44, 46, 48, 50, 52, 54, 54, 53, 54]
    assert first_reversal(cycles, codes, 40) == 82


def test_first_reversal_downward():
    # A walk down reverses on the first move up, and a held code is no reversal
    cycles = np.array([10, 18, 26, 34, 42])
    assert first_reversal(cycles, [58, 58, 56, 57, 56], 60) == 34


def test_first_reversal_fails():
    cycles = np.array([10, 18, 26])
    with pytest.raises(MeasureError, match="never moved"):
        first_reversal(cycles, [40, 40, 40], 40)
    with pytest.raises(MeasureError, match="never reversed"):
        first_reversal(cycles, [42, 44, 46], 40)
    with pytest.raises(MeasureError, match="3 update cycles and 2 codes"):
        first_reversal(cycles, [42, 44], 40)
    with pytest.raises(MeasureError, match="do not increase"):
        first_reversal(cycles[::-1], [42, 44, 46], 40)


# settling_area

def test_settling_area_known():
    # Errors -20, -10, 4, 6 and 5 ps about a final 5 ps, summed over cycles 10 to 13
    cycles = np.array([9, 10, 11, 12, 13, 14])
    errors = np.array([-40.0, -20.0, -10.0, 4.0, 6.0, 5.0])
    assert settling_area(cycles, errors, 5.0, 10, 14) == pytest.approx(25 + 15 + 1 + 1)

    # Check the sign of the final error counts
    assert settling_area(cycles, errors, -5.0, 10, 14) == pytest.approx(15 + 5 + 9 + 11)


def test_settling_area_bad_input():
    cycles = np.array([9, 10, 11])
    with pytest.raises(MeasureError, match="is empty"):
        settling_area(cycles, [1.0, 2.0, 3.0], 0.0, 11, 11)
    with pytest.raises(MeasureError, match="no edge between"):
        settling_area(cycles, [1.0, 2.0, 3.0], 0.0, 20, 30)
    with pytest.raises(MeasureError, match="3 edge cycles and 2 errors"):
        settling_area(cycles, [1.0, 2.0], 0.0, 9, 12)
    with pytest.raises(MeasureError, match="finite"):
        settling_area(cycles, [1.0, 2.0, 3.0], float("nan"), 9, 12)


# relative_difference

def test_relative_difference_known():
    # The second value is the reference, so the two orders differ
    assert relative_difference(48.0, 40.0) == pytest.approx(20.0)
    assert relative_difference(40.0, 48.0) == pytest.approx(100 / 6)
    assert relative_difference(-30.0, -40.0) == pytest.approx(25.0)


def test_relative_difference_bad_input():
    with pytest.raises(MeasureError, match="reference value is zero"):
        relative_difference(1.0, 0.0)
    with pytest.raises(MeasureError, match="finite"):
        relative_difference(float("inf"), 1.0)


# format_params

def test_format_params_known():
    text = format_params({"d1_ps": 25.0587, "corner": "tt", "wire": 1}, "made at tt")
    assert text == "# made at tt\nd1_ps = 25.0587\ncorner = tt\nwire = 1.0000\n"


def test_format_params_bad_values():
    with pytest.raises(MeasureError, match="not finite"):
        format_params({"d1_ps": float("nan")}, "title")
    with pytest.raises(MeasureError, match="one word"):
        format_params({"corner": "slow hot"}, "title")


# ramp_balance

RAMP = np.arange(-12.0, 12.01, 0.5) * PS


def test_ramp_balance_known_turn():
    late = (RAMP > 1.2 * PS).astype(int)
    print(f"turn between {RAMP[late.argmax() - 1] / PS:+.2f} and {RAMP[late.argmax()] / PS:+.2f} ps")
    assert ramp_balance(RAMP, late) == pytest.approx(1.25 * PS, abs=1e-3 * PS)

    # A turn at the far side of zero moves the answer by the same amount
    late = (RAMP > -3.8 * PS).astype(int)
    assert ramp_balance(RAMP, late) == pytest.approx(-3.75 * PS, abs=1e-3 * PS)


def test_ramp_balance_outside_the_window():
    with pytest.raises(OutsideWindow) as early:
        ramp_balance(RAMP, np.zeros(RAMP.size, dtype=int))
    assert early.value.side == +1
    with pytest.raises(OutsideWindow) as late:
        ramp_balance(RAMP, np.ones(RAMP.size, dtype=int))
    assert late.value.side == -1


def test_ramp_balance_garbled():
    # A decision that turns back, a ramp that runs backwards, and mismatched lengths
    late = (RAMP > 0).astype(int)
    late[5] = 1
    with pytest.raises(MeasureError, match="turn 3 times"):
        ramp_balance(RAMP, late)
    with pytest.raises(MeasureError, match="late first"):
        ramp_balance(RAMP, 1 - (RAMP > 0).astype(int))
    with pytest.raises(MeasureError, match="do not grow"):
        ramp_balance(RAMP[::-1], (RAMP > 0).astype(int))
    with pytest.raises(MeasureError, match="errors and"):
        ramp_balance(RAMP[:-1], (RAMP > 0).astype(int))
    with pytest.raises(MeasureError, match="other than 0 and 1"):
        ramp_balance(RAMP, np.full(RAMP.size, 0.5))


# code_errors and dither_grid

UPDATE_TIME = 8 * 208.333 * PS


def locked_edges(codes, errors_by_code, guard_edges=3, settle_error=9 * PS):
    """Edges a period apart, eight an update, the first three after each update off by settle_error."""
    period = UPDATE_TIME / 8
    updates = np.arange(len(codes)) * UPDATE_TIME + 0.3 * period
    edges, errors = [], []
    for k, code in enumerate(codes):
        for n in range(8):
            edges.append(updates[k] + (n + 0.5) * period)
            errors.append(errors_by_code[code] + (settle_error if n < guard_edges else 0.0))
    return updates, np.array(edges), np.array(errors), period


def test_code_errors_known_grid():
    updates, edges, errors, period = locked_edges([58, 58, 58, 59, 59, 59],
                                                  {58: -2.0 * PS, 59: 0.5 * PS})
    grid = code_errors(edges, errors, updates, [58, 58, 58, 59, 59, 59], 3 * period)
    print(f"grid {dict((c, round(e / PS, 3)) for c, e in grid.items())}")
    assert sorted(grid) == [58, 59]
    assert grid[58] == pytest.approx(-2.0 * PS, abs=1e-6 * PS)
    assert grid[59] == pytest.approx(0.5 * PS, abs=1e-6 * PS)

    # Without the guard the settling edges pull each code late
    grid = code_errors(edges, errors, updates, [58, 58, 58, 59, 59, 59], 0.0)
    assert grid[58] > -2.0 * PS + 2 * PS


def test_code_errors_garbled():
    updates, edges, errors, period = locked_edges([58, 59], {58: -2.0 * PS, 59: 0.5 * PS})
    with pytest.raises(MeasureError, match="update times and"):
        code_errors(edges, errors, updates, [58], period)
    with pytest.raises(MeasureError, match="output edges and"):
        code_errors(edges, errors[:-1], updates, [58, 59], period)
    with pytest.raises(MeasureError, match="no edge lies"):
        code_errors(edges[:2], errors[:2], updates[-1:], [59], period)
    with pytest.raises(MeasureError, match="not finite"):
        code_errors(edges, np.full(edges.size, np.nan), updates, [58, 59], period)


def test_dither_grid_known_and_garbled():
    low, error, step = dither_grid({59: 0.5 * PS, 58: -2.0 * PS})
    assert low == 58
    assert error == pytest.approx(-2.0 * PS)
    assert step == pytest.approx(2.5 * PS)
    with pytest.raises(MeasureError, match="held 1 codes"):
        dither_grid({58: 0.0})
    with pytest.raises(MeasureError, match="held 3 codes"):
        dither_grid({57: -4 * PS, 58: -2 * PS, 59: 0.5 * PS})
    with pytest.raises(MeasureError, match="not adjacent"):
        dither_grid({57: -4 * PS, 59: 0.5 * PS})
    with pytest.raises(MeasureError, match="not later"):
        dither_grid({58: 0.5 * PS, 59: -2.0 * PS})


# seed_phase_error

# ss-like grid: codes 32/33 at -1.5 and +1.5 ps, the loop's mean -0.2 ps, balance at +0.3 ps
LOOP = dict(loop_error=-0.2 * PS, low_code=32, low_error=-1.5 * PS, step=3.0 * PS,
            matched_balance=0.3 * PS)


@pytest.mark.parametrize("shift_ps, error_ps, code", [
    (0.0, -0.2, 32),      # matched, the loop's own figure
    (1.1, -0.2, 32),      # stays inside the gap
    (1.3, 2.8, 33),       # crosses code 33, one step later
    (3.2, 2.8, 33),
    (4.3, 5.8, 34),       # two codes later
    (-1.7, -0.2, 32),
    (-1.9, -3.2, 31),     # one code earlier
    (-5.0, -6.2, 30),
])
def test_seed_lands_on_its_dither_pair(shift_ps, error_ps, code):
    error, low = seed_phase_error(shift=shift_ps * PS, forward=0.0, **LOOP)
    print(f"shift {shift_ps:+.1f} ps: codes {low}/{low + 1}, {error / PS:+.2f} ps")
    assert low == code
    assert error == pytest.approx(error_ps * PS, abs=1e-6 * PS)


def test_seed_placement_clamps_the_matched_balance():
    # A deck balance beyond code 33 is taken just below it, so a zero shift keeps the pair
    far = dict(LOOP, matched_balance=2.5 * PS)
    assert seed_phase_error(shift=0.0, forward=0.0, **far)[1] == 32
    assert seed_phase_error(shift=0.01 * PS, forward=0.0, **far)[1] == 33
    near = dict(LOOP, matched_balance=-4.0 * PS)
    assert seed_phase_error(shift=-0.01 * PS, forward=0.0, **near)[1] == 31


@pytest.mark.parametrize("shift_ps, forward_ps, error_ps, code", [
    (1.0, 1.0, 0.8, 32),    # a slower receiver moves every code, not the dither pair
    (-1.0, -1.0, -1.2, 32),
    (1.0, -2.0, 0.8, 33),   # the balance moved 3 ps along the line, less 2 ps in the buffers
    (-2.5, 0.5, -2.7, 31),  # 3 ps the other way, plus 0.5 ps in the buffers
])
def test_seed_forward_shift_moves_every_code(shift_ps, forward_ps, error_ps, code):
    error, low = seed_phase_error(shift=shift_ps * PS, forward=forward_ps * PS, **LOOP)
    print(f"shift {shift_ps:+.1f} ps, forward {forward_ps:+.1f} ps: codes {low}/{low + 1}, "
          f"{error / PS:+.2f} ps")
    assert low == code
    assert error == pytest.approx(error_ps * PS, abs=1e-6 * PS)


def test_seed_placement_garbled():
    with pytest.raises(MeasureError, match="step must be a positive"):
        seed_phase_error(shift=0.0, forward=0.0, **dict(LOOP, step=0.0))
    with pytest.raises(MeasureError, match="shift is not finite"):
        seed_phase_error(shift=float("nan"), forward=0.0, **LOOP)
    with pytest.raises(MeasureError, match="forward shift is not finite"):
        seed_phase_error(shift=0.0, forward=float("nan"), **LOOP)
    with pytest.raises(MeasureError, match="matched balance is not finite"):
        seed_phase_error(shift=0.0, forward=0.0, **dict(LOOP, matched_balance=float("inf")))
