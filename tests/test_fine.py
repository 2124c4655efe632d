"""Tests of the fine bench's measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import corner  # noqa: E402
import fine  # noqa: E402

PS = 1e-12
PERIOD = 200 * PS


def edges_with_delays(delays, offset=10 * PS):
    starts = np.array([c * PERIOD + offset for c in range(len(delays))])
    return starts, starts + np.array(delays)


# Each cycle's delay comes back in order
def test_cycle_delays_known():
    starts, ends = edges_with_delays([50 * PS, 52 * PS, 49 * PS])
    delays = fine.cycle_delays(starts, ends, [0, 1, 2], PERIOD)
    assert np.allclose(delays, [50 * PS, 52 * PS, 49 * PS], atol=1e-16)
    assert np.allclose(fine.cycle_delays(starts, ends, [2, 0], PERIOD), [49 * PS, 50 * PS],
                       atol=1e-16)


# A missing, doubled or garbled edge fails
def test_cycle_delays_bad_edges():
    starts, ends = edges_with_delays([50 * PS, 52 * PS])
    with pytest.raises(fine.FineError):
        fine.cycle_delays(starts[:1], ends, [1], PERIOD)
    with pytest.raises(fine.FineError):
        fine.cycle_delays(np.append(starts, starts[1] + 5 * PS), ends, [1], PERIOD)
    with pytest.raises(fine.FineError):
        fine.cycle_delays(starts, ends[:1], [1], PERIOD)
    with pytest.raises(fine.FineError):
        fine.cycle_delays(starts, ends + PERIOD, [0], PERIOD)
    with pytest.raises(fine.FineError):
        fine.cycle_delays(starts, np.array([np.nan, 1e-9]), [0], PERIOD)


# Decisions are read after each clock edge, not before it
def test_read_decisions():
    starts, clocks = edges_with_delays([60 * PS, 60 * PS, 60 * PS, 60 * PS])
    levels = [1, 0, 0, 1]
    t = np.arange(0, 4 * PERIOD + 50 * PS, 1 * PS)
    v = np.zeros_like(t)
    for clock, level in zip(clocks, levels):
        v[t >= clock + 20 * PS] = 0.7 * level
    assert fine.read_decisions(starts, clocks, t, v, 0.35, [0, 1, 2, 3], PERIOD) == levels
    assert fine.read_decisions(starts, clocks, t, v, 0.35, [3, 0], PERIOD) == [1, 1]
    with pytest.raises(fine.FineError):
        fine.read_decisions(starts, clocks, t[:-1], v, 0.35, [0], PERIOD)
    with pytest.raises(fine.FineError):
        fine.read_decisions(starts, clocks, t[t < 3 * PERIOD], v[t < 3 * PERIOD], 0.35, [3],
                            PERIOD)


# The search ends on the highest trim whose span is not short, trim 0 included
@pytest.mark.parametrize("answer", range(8))
def test_trim_search_every_answer(answer):
    late = [int(t > answer) for t in range(8)]
    trim, fail, visited = fine.trim_search(late)
    assert trim == answer
    assert visited[0] == 4 and len(visited) == 4
    assert fail == int(answer == 7)


# A span short even at trim 0 fails
def test_trim_search_out_of_reach():
    assert fine.trim_search([1] * 8)[:2] == (0, 1)
    assert fine.trim_search([0] * 8)[:2] == (7, 1)
    assert fine.trim_search([0, 1, 1, 1, 1, 1, 1, 1])[:2] == (0, 0)


def test_trim_search_bad_input():
    with pytest.raises(fine.FineError):
        fine.trim_search([0] * 7)
    with pytest.raises(fine.FineError):
        fine.trim_search([0, 1, 2, 0, 0, 0, 0, 0])


# Equal steps give no DNL, and a doubled step gives its known DNL
def test_linearity_known():
    steps, monotonic, dnl = fine.linearity(np.arange(8) * 2 * PS)
    assert monotonic == 1
    assert dnl == pytest.approx(0, abs=1e-9)
    assert np.allclose(steps, 2 * PS)
    delays = np.cumsum([0, 2, 2, 2, 2, 2, 2, 4]) * PS
    _, monotonic, dnl = fine.linearity(delays)
    assert monotonic == 1
    assert dnl == pytest.approx(4 / (16 / 7) - 1)


# A step that goes back, or a line that runs backwards, is not monotonic
def test_linearity_not_monotonic():
    delays = np.cumsum([0, 2, 2, -0.5, 2, 2, 2, 2]) * PS
    _, monotonic, dnl = fine.linearity(delays)
    assert monotonic == 0
    assert dnl > 1
    _, monotonic, dnl = fine.linearity(-np.arange(8) * 2 * PS)
    assert monotonic == 0
    assert dnl == pytest.approx(2)


def test_linearity_bad_input():
    with pytest.raises(fine.FineError):
        fine.linearity([1 * PS, 2 * PS])
    with pytest.raises(fine.FineError):
        fine.linearity([1 * PS, np.nan, 3 * PS])
    with pytest.raises(fine.FineError):
        fine.linearity([1 * PS, 2 * PS, 1 * PS])


# Seven steps span seven eighths of the fine span
def test_span_ratio_known():
    assert fine.span_ratio(100 * PS, 114 * PS, 16 * PS) == pytest.approx(1.0)
    assert fine.span_ratio(100 * PS, 107 * PS, 16 * PS) == pytest.approx(0.5)
    assert fine.span_ratio(114 * PS, 100 * PS, 16 * PS) == pytest.approx(-1.0)
    with pytest.raises(fine.FineError):
        fine.span_ratio(100 * PS, 114 * PS, 0.0)
    with pytest.raises(fine.FineError):
        fine.span_ratio(100 * PS, 114 * PS, -16 * PS)


def test_zero_shift_known():
    assert fine.zero_shift_lsb([0, 1 * PS, -1 * PS, 0.5 * PS], 2 * PS) == pytest.approx(1.0)
    assert fine.zero_shift_lsb([-1 * PS, 0.5 * PS, 1 * PS, 0], 2 * PS) == pytest.approx(1.0)
    with pytest.raises(fine.FineError):
        fine.zero_shift_lsb([1 * PS], 2 * PS)
    with pytest.raises(fine.FineError):
        fine.zero_shift_lsb([0, 1 * PS], 0.0)
    with pytest.raises(fine.FineError):
        fine.zero_shift_lsb([0, np.nan], 2 * PS)


# The worst seed is found in either order
def test_worst_both_orders():
    assert fine.worst({"a": {"dnl_lsb": 0.1}, "b": {"dnl_lsb": 0.3}}, "dnl_lsb", abs) == "b"
    assert fine.worst({"b": {"dnl_lsb": 0.3}, "a": {"dnl_lsb": 0.1}}, "dnl_lsb", abs) == "b"
    results = {"a": {"span_ratio": 0.8}, "b": {"span_ratio": 1.1}}
    assert fine.worst(results, "span_ratio", lambda r: abs(r - 1)) == "a"
    results = {"b": {"span_ratio": 1.1}, "a": {"span_ratio": 0.8}}
    assert fine.worst(results, "span_ratio", lambda r: abs(r - 1)) == "a"
    with pytest.raises(fine.FineError):
        fine.worst({}, "dnl_lsb", abs)


# Every pass steps one code a cycle
def test_schedules():
    cal = fine.cal_rows()
    assert [row[1] for row in cal[fine.CAL_WARM:]] == list(range(8)) + [7]
    assert [row[0] for row in cal] == list(range(len(cal)))
    sweep = fine.sweep_rows(5)
    assert [row[0] for row in sweep] == list(range(len(sweep)))
    assert [row[2] for row in sweep[fine.SWEEP_WARM:fine.SWEEP_WARM + 8]] == list(range(8))
    assert {row[1] for row in sweep[:fine.SWEEP_WARM + 8]} == {5}
    assert sweep[-1][3] == fine.ENTRY_COARSE + 1 and sweep[-1][1] == fine.TRIM_MID
    zero = fine.zero_rows()
    assert [row[1] for row in zero[fine.SWEEP_WARM:fine.SWEEP_WARM + 8]] == list(range(8))
    assert [row[2] for row in zero[fine.SWEEP_WARM + 8:]] == list(range(1, 8))


# Code sources move once a cycle, late in the cycle
def test_schedule_sources():
    text = fine.schedule_sources(fine.sweep_rows(3), PERIOD, 0.7, ("fine", "trim", "sel"))
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["vtrim0"].startswith("vtrim0 trim0 0 pwl(0.000000e+00 0.7000 ")
    assert lines["vtrim2"].startswith("vtrim2 trim2 0 pwl(0.000000e+00 0.0000 ")
    change = (fine.SWEEP_WARM + 4 - 1 + fine.CHANGE_PHASE) * PERIOD
    assert f"{change:.6e} 0.0000" in lines["vfine_th3"]
    assert f"{change:.6e} 0.0000" not in lines["vfine_th4"]
    trim_change = (fine.SWEEP_WARM + 8 + fine.TRIM_PHASE - 1) * PERIOD
    assert f"{trim_change:.6e} 0.7000" in lines["vtrim0"]
    assert f"{trim_change:.6e} 0.0000" in lines["vtrim2"]
    only_trim = fine.schedule_sources(fine.cal_rows(), PERIOD, 0.7, ("trim",))
    assert sorted(line.split()[0] for line in only_trim.splitlines()) == ["vtrim0", "vtrim1",
                                                                           "vtrim2"]


# Include lines are replaced by the files they name, and a missing file fails
def test_inline_includes(tmp_path):
    cell = tmp_path / "inv.spice"
    cell.write_text(".subckt inv a y vdd vss\nN1 y a vss vss nmos_rvt l=20n nfin=1\n.ends\n")
    listing = tmp_path / "cells.spice"
    listing.write_text(f".include {cell}\n* rest\n")
    text = fine.inline_includes(listing)
    assert "N1 y a vss vss nmos_rvt" in text and ".include" not in text
    listing.write_text(f".include {tmp_path / 'missing.spice'}\n")
    with pytest.raises(corner.BenchError):
        fine.inline_includes(listing)


# Tuning-curve log line

def test_curve_line_reads_back_in_the_tuning_plot():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
    import tuning_plot
    delays = (60 + 2.1 * np.arange(fine.FINE_CODES)) * corner.PS
    lines = ["fine: " + fine.curve_line("matched", 4, delays),
             "fine: " + fine.curve_line("seed_11", 5, delays + 0.4 * corner.PS)]
    print("fine: two curve lines through the tuning plot's reader")
    curves = tuning_plot.read_fine("\n".join(lines))
    assert curves["seed_11"]["trim"] == 5
    assert curves["matched"]["trimmed"] == pytest.approx(60 + 2.1 * np.arange(8), abs=1e-3)


@pytest.mark.parametrize("delays", [np.arange(7) * 1e-12, np.full(8, np.nan)])
def test_curve_line_refuses_a_short_or_garbled_sweep(delays):
    with pytest.raises(fine.FineError):
        fine.curve_line("seed_11", 4, delays)
