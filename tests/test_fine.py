"""Tests of the fine bench's measurements and trim search"""

import shutil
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
CASES = Path(__file__).resolve().parent / "cases"


def edges_with_delays(delays, offset=10 * PS):
    starts = np.array([c * PERIOD + offset for c in range(len(delays))])
    return starts, starts + np.array(delays)


# Cycle delays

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


# Linearity and span

# Equal steps give no DNL, and a doubled step gives its known DNL
def test_linearity_known():
    steps, monotonic, dnl = fine.linearity(np.arange(17) * 2 * PS)
    assert monotonic == 1
    assert dnl == pytest.approx(0, abs=1e-9)
    assert np.allclose(steps, 2 * PS)
    delays = np.cumsum([0] + [2] * 15 + [4]) * PS
    _, monotonic, dnl = fine.linearity(delays)
    assert monotonic == 1
    assert dnl == pytest.approx(4 / (34 / 16) - 1)


# A step that goes back, or a line that runs backwards, is not monotonic
def test_linearity_not_monotonic():
    delays = np.cumsum([0, 2, 2, -0.5] + [2] * 13) * PS
    _, monotonic, dnl = fine.linearity(delays)
    assert monotonic == 0
    assert dnl > 1
    _, monotonic, dnl = fine.linearity(-np.arange(17) * 2 * PS)
    assert monotonic == 0
    assert dnl == pytest.approx(2)


def test_linearity_bad_input():
    with pytest.raises(fine.FineError):
        fine.linearity([1 * PS, 2 * PS])
    with pytest.raises(fine.FineError):
        fine.linearity([1 * PS, np.nan, 3 * PS])
    with pytest.raises(fine.FineError):
        fine.linearity([1 * PS, 2 * PS, 1 * PS])


# Eight steps of 2 ps against a 16 ps coarse step are one coarse step
def test_sweep_ratio_known():
    assert fine.sweep_ratio(100 * PS, 116 * PS, 16 * PS) == pytest.approx(1.0)
    assert fine.sweep_ratio(100 * PS, 108 * PS, 16 * PS) == pytest.approx(0.5)
    assert fine.sweep_ratio(116 * PS, 100 * PS, 16 * PS) == pytest.approx(-1.0)
    with pytest.raises(fine.FineError):
        fine.sweep_ratio(100 * PS, 116 * PS, 0.0)
    with pytest.raises(fine.FineError):
        fine.sweep_ratio(100 * PS, 116 * PS, -16 * PS)


# A line of 2.2 ps steps and a 16 ps coarse step, read from either neighbour
def test_comparison_ratio_known():
    coarse = {1: 0.0, 2: 16 * PS, 3: 32 * PS}

    def delay(code, fine_code):
        return 100 * PS + coarse[code] + 2.2 * PS * fine_code

    # From above, (3, 3) against (2, 11), and from below, (1, 13) against (2, 5)
    above = fine.comparison_ratio(delay(2, 11), delay(3, 3), 16 * PS, True)
    below = fine.comparison_ratio(delay(2, 5), delay(1, 13), 16 * PS, False)
    assert above == pytest.approx(1.1)
    assert below == pytest.approx(1.1)

    # A swapped side reads the span on the wrong side of one
    assert fine.comparison_ratio(delay(2, 11), delay(3, 3), 16 * PS, False) == pytest.approx(0.9)
    with pytest.raises(fine.FineError):
        fine.comparison_ratio(delay(2, 11), delay(3, 3), 0.0, True)
    with pytest.raises(fine.FineError):
        fine.comparison_ratio(np.nan, delay(3, 3), 16 * PS, True)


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


# The reference sits just inside each end of the dither pair
def test_references():
    places = fine.references(100 * PS, 102 * PS)
    assert places["low"] == pytest.approx(100 * PS + 2 * PS * fine.REFERENCE_INSIDE)
    assert places["high"] == pytest.approx(102 * PS - 2 * PS * fine.REFERENCE_INSIDE)
    assert 100 * PS < places["low"] < places["high"] < 102 * PS
    with pytest.raises(fine.FineError):
        fine.references(102 * PS, 100 * PS)


# A trim that lengthens every step by a quarter moves the pair below the reference down
def test_predict_pair_known():
    sweep = 80 * PS + 2 * PS * np.arange(17)
    zero = {4: 80 * PS, 2: 80.1 * PS, 6: 79.9 * PS}
    full = {4: 112 * PS, 2: 120.1 * PS, 6: 103.9 * PS}
    reference = 80 * PS + 2 * PS * 11.5
    assert fine.predict_pair(sweep, zero, full, 4, reference) == 11
    assert fine.predict_pair(sweep, zero, full, 2, reference) == 9
    assert fine.predict_pair(sweep, zero, full, 6, reference) == 15
    assert fine.predict_pair(sweep, zero, full, 6, 200 * PS) == 15
    assert fine.predict_pair(sweep, zero, full, 2, 10 * PS) == 0
    with pytest.raises(fine.FineError):
        fine.predict_pair(sweep, zero, full, 3, reference)
    with pytest.raises(fine.FineError):
        fine.predict_pair(sweep[:16], zero, full, 2, reference)


# Harness

def read_case(path):
    """The delays of a harness case by (coarse, trim, fine), with its coarse code and
    reference."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = (word.strip() for word in line.split("="))
            values[name] = float(value)
    coarse = int(values.pop("coarse"))
    reference = values.pop("reference_ps") * PS
    offsets = {"delay_k_minus_1": -1, "delay_k": 0, "delay_k_plus_1": 1}
    delays = {}
    for name, value in values.items():
        side, trim, fine_code = name.rsplit("_", 2)
        delays[(coarse + offsets[side], int(trim[1:]), int(fine_code[1:]))] = value * PS
    return coarse, reference, delays


def test_case_text_round_trip(tmp_path):
    coarse, reference, delays = read_case(CASES / "fine_cal_line.txt")
    assert len(delays) == 3 * 8 * 17
    case = tmp_path / "case.txt"
    case.write_text(fine.case_text(coarse, reference, delays))
    again = read_case(case)
    assert again[0] == coarse and again[1] == pytest.approx(reference)
    assert again[2].keys() == delays.keys()
    assert all(again[2][key] == pytest.approx(delays[key], abs=1e-17) for key in delays)
    with pytest.raises(fine.FineError):
        fine.case_text(coarse, reference, {(coarse + 2, 4, 0): 100 * PS})
    with pytest.raises(fine.FineError):
        fine.case_text(coarse, reference, {(coarse, 4, 17): 100 * PS})
    with pytest.raises(fine.FineError):
        fine.case_text(coarse, reference, {(coarse, 4, 0): np.nan})


DONE = """fine_cal_tb: case.txt loaded, 408 of 408 delays, coarse 9, reference 161.130 ps
lock_coarse = 9
lock_fine = 5
comparison_1_trim = 4
comparison_1_lock_coarse = 9
comparison_1_lock_fine = 5
comparison_1_first_coarse = 8
comparison_1_first_fine = 13
comparison_1_second_coarse = 8
comparison_1_second_fine = 14
comparison_1_first_late = 1
comparison_1_second_late = 1
comparisons = 1
trim = 6
cal_fail = 0
cal_done = 1
cal_updates = 22
fine_cal_tb: done
"""


def test_read_harness_done():
    result = fine.read_harness(DONE)
    assert result["trim"] == 6 and result["cal_fail"] == 0 and result["missing"] is None
    assert result["comparisons"] == [{"trim": 4, "lock_coarse": 9, "lock_fine": 5,
                                      "first_coarse": 8, "first_fine": 13, "second_coarse": 8,
                                      "second_fine": 14, "first_late": 1, "second_late": 1}]


def test_read_harness_missing():
    text = DONE.split("comparisons = ")[0]
    text += "missing_coarse = 9\nmissing_trim = 6\nmissing_fine = 5\n"
    text += "fine_cal_tb: stopped on a missing delay after 9 updates\n"
    result = fine.read_harness(text)
    assert result["missing"] == (9, 6, 5)
    assert len(result["comparisons"]) == 1 and "trim" not in result


# A harness output that is cut short, doubled or without its end fails
@pytest.mark.parametrize("text", [
    DONE.replace("fine_cal_tb: done\n", ""),
    DONE.replace("cal_fail = 0\n", ""),
    DONE.replace("cal_done = 1", "cal_done = 0"),
    DONE.replace("comparisons = 1", "comparisons = 2"),
    DONE.replace("comparison_1_first_late = 1\n", ""),
    DONE + "trim = 5\n",
    DONE.split("comparisons = ")[0] + "fine_cal_tb: stopped on a missing delay after 9 updates\n",
    "",
])
def test_read_harness_refuses(text):
    with pytest.raises(fine.FineError):
        fine.read_harness(text)


# The last comparison at the final trim is the one read
def test_final_comparison():
    comparisons = [{"trim": 4, "lock_fine": 11}, {"trim": 2, "lock_fine": 10},
                   {"trim": 3, "lock_fine": 10}, {"trim": 2, "lock_fine": 9}]
    assert fine.final_comparison({"trim": 2, "comparisons": comparisons})["lock_fine"] == 9
    assert fine.final_comparison({"trim": 3, "comparisons": comparisons})["lock_fine"] == 10
    with pytest.raises(fine.FineError):
        fine.final_comparison({"trim": 5, "comparisons": comparisons})


needs_icarus = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                  reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    print("fine: compiling the controller harness")
    return fine.compile_harness(tmp_path_factory.mktemp("harness"))


# The synthetic line locks on fine 5 and 6 of coarse 9 and reads a long span from below, so
# the search moves to trim 6 and ends there
@needs_icarus
def test_harness_full_table(harness, tmp_path):
    coarse, reference, delays = read_case(CASES / "fine_cal_line.txt")
    result = fine.run_harness(harness, tmp_path, "full", coarse, reference, delays)
    assert result["missing"] is None
    assert (result["trim"], result["cal_fail"]) == (6, 0)
    assert [c["trim"] for c in result["comparisons"]] == [4, 6]
    first = result["comparisons"][0]
    assert (first["lock_coarse"], first["lock_fine"]) == (9, 5)
    assert (first["first_coarse"], first["first_fine"]) == (8, 13)
    assert (first["first_late"], first["second_late"]) == (1, 1)


# Started from trim 4 alone and given each delay it stops on, the search reaches the full
# table's answer and asks only for delays at the trims it visits
@needs_icarus
def test_harness_adaptive(harness, tmp_path):
    coarse, reference, table = read_case(CASES / "fine_cal_line.txt")
    delays = {key: value for key, value in table.items() if key[1] == 4}
    asked = []
    for attempt in range(40):
        result = fine.run_harness(harness, tmp_path, f"pass_{attempt}", coarse, reference, delays)
        if result["missing"] is None:
            break
        assert result["missing"] not in delays
        asked.append(result["missing"])
        delays[result["missing"]] = table[result["missing"]]
    print(f"fine: the adaptive search asked for {len(asked)} delays: {asked}")
    assert result["missing"] is None
    assert (result["trim"], result["cal_fail"]) == (6, 0)
    assert asked and {trim for _, trim, _ in asked} == {6}


# A case whose delays can't reach a decision fails
@needs_icarus
def test_harness_refuses_an_unlockable_case(harness, tmp_path):
    coarse, _, table = read_case(CASES / "fine_cal_line.txt")
    with pytest.raises(fine.FineError):
        fine.run_harness(harness, tmp_path, "below", coarse, 10 * PS, table)


# Runs

# Each code is held for one read cycle, and a new coarse code adds one that is not read
def test_plan():
    codes = [(2, 4, 0), (2, 4, 1), (3, 4, 3), (3, 4, 4), (2, 6, 11)]
    rows, reads = fine.plan(codes)
    assert [row[0] for row in rows] == list(range(len(rows)))
    assert rows[0] == (0, 4, 0, 2)
    assert reads == {(2, 4, 0): 1, (2, 4, 1): 2, (3, 4, 3): 4, (3, 4, 4): 5, (2, 6, 11): 7}
    for (coarse, trim, fine_code), cycle in reads.items():
        assert rows[cycle] == (cycle, trim, fine_code, coarse)
    assert rows[3][3] == 3 and rows[6][3] == 2
    with pytest.raises(fine.FineError):
        fine.plan(codes + [(2, 4, 1)])
    with pytest.raises(fine.FineError):
        fine.plan([])


# The lock point's element comes first, then the others by code, trim and fine code
def test_order():
    codes = [(3, 4, 4), (1, 4, 3), (2, 6, 9), (2, 4, 11), (3, 4, 3), (2, 4, 11)]
    assert fine.order(codes) == [(2, 4, 11), (2, 6, 9), (1, 4, 3), (3, 4, 3), (3, 4, 4)]


# Code sources move once a cycle, late in the cycle, and trim early in its own
def test_schedule_sources():
    rows, _ = fine.plan([(2, 4, f) for f in range(17)] + [(3, 5, 3), (1, 5, 13)])
    text = fine.schedule_sources(rows, PERIOD, 0.7)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert sorted(lines) == sorted([f"vfine_th{i}" for i in range(16)]
                                   + ["vtrim0", "vtrim1", "vtrim2", "vsel1", "vsel2"])
    assert lines["vtrim2"] == "vtrim2 trim2 0 pwl(0.000000e+00 0.7000)"
    assert lines["vtrim0"].startswith("vtrim0 trim0 0 pwl(0.000000e+00 0.0000 ")
    edge = corner.CONTROL_EDGE

    # fine_th3 rises for fine 4, late in the cycle before it
    change = (fine.WARM + 4 - 1 + fine.CHANGE_PHASE) * PERIOD
    assert f"{change:.6e} 0.0000 {change + edge:.6e} 0.7000" in lines["vfine_th3"]
    assert f"{change:.6e}" not in lines["vfine_th4"]

    # trim0 rises for trim 5 just after the first cycle on coarse 3 begins
    trim_change = (fine.WARM + 17 - 1 + fine.TRIM_PHASE) * PERIOD
    assert f"{trim_change:.6e} 0.0000 {trim_change + edge:.6e} 0.7000" in lines["vtrim0"]

    # sel2 falls for coarse 3, and both selects are high for coarse 1
    assert lines["vsel2"].startswith("vsel2 sel2 0 pwl(0.000000e+00 0.7000 ")
    assert lines["vsel1"].startswith("vsel1 sel1 0 pwl(0.000000e+00 0.0000 ")
    to_three = (fine.WARM + 17 - 1 + fine.CHANGE_PHASE) * PERIOD
    assert f"{to_three:.6e} 0.7000 {to_three + edge:.6e} 0.0000" in lines["vsel2"]
    to_one = (fine.WARM + 19 - 1 + fine.CHANGE_PHASE) * PERIOD
    assert f"{to_one:.6e} 0.0000 {to_one + edge:.6e} 0.7000" in lines["vsel1"]
    assert f"{to_one:.6e} 0.0000 {to_one + edge:.6e} 0.7000" in lines["vsel2"]


# A run stops only once the last read cycle's line edge is in
def test_line_done(tmp_path, monkeypatch):
    monkeypatch.setattr(corner, "PERIOD", PERIOD)
    run = fine.LineRun(tmp_path, "line", "", 4 * PERIOD, {(2, 4, 0): 1, (2, 4, 1): 2}, 0.7)
    t = np.arange(0, 3 * PERIOD, 1 * PS)

    def square(edges, width):
        v = np.zeros_like(t)
        for edge in edges:
            v[(t >= edge) & (t < edge + width)] = 0.7
        return v

    ref = square([c * PERIOD + 20 * PS for c in range(3)], PERIOD / 2)
    lout = square([c * PERIOD + 110 * PS for c in range(3)], PERIOD / 2)
    for end, done in ((2 * PERIOD + 100 * PS, False), (2 * PERIOD + 112 * PS, False),
                      (2 * PERIOD + 120 * PS, True)):
        keep = t <= end
        waves = {"ref": (t[keep], ref[keep]), "lout": (t[keep], lout[keep])}
        assert (run.line_done(waves) is not None) == done


# Chips

def synthetic_chip(unit=2.1 * PS, coarse_step=16.8 * PS):
    chip = fine.Chip("seed_11", 11, None)
    for code in (1, 2, 3):
        for trim in range(8):
            step = unit * (1 + 0.08 * (4 - trim))
            for fine_code in range(17):
                chip.delays[(code, trim, fine_code)] = (70 * PS + code * coarse_step
                                                        + step * fine_code)
    return chip


def search(trims, lock_fines, final, point_coarse=1):
    """A finished search whose comparisons read from below, or from above on coarse 3."""
    shift = 8 if point_coarse < 2 else -8
    comparisons = [{"trim": trim, "lock_coarse": 2, "lock_fine": lock,
                    "first_coarse": point_coarse, "first_fine": lock + shift,
                    "second_coarse": point_coarse, "second_fine": lock + shift + 1,
                    "first_late": 0, "second_late": 1}
                   for trim, lock in zip(trims, lock_fines)]
    return {"comparisons": comparisons, "missing": None, "trim": final, "cal_fail": 0,
            "reference": 100 * PS}


# The reference place whose trimmed span lies further from one is kept, in either order
@pytest.mark.parametrize("places", [("low", "high"), ("high", "low")])
def test_chip_figures_keeps_the_worse_place(places):
    chip = synthetic_chip()
    searches = {"low": search([4, 2, 3], [4, 3, 3], 3), "high": search([4], [4], 4)}
    chip.searches = {place: searches[place] for place in places}
    figures = fine.chip_figures(chip)
    assert figures["place"] == "low" and figures["trim"] == 3
    assert figures["visited"] == [4, 2, 3]
    assert figures["span_ratio"] == pytest.approx(8 * 2.1 * 1.08 / 16.8)
    assert figures["span_ratio_untrimmed"] == pytest.approx(1.0)
    assert figures["monotonic"] == 1 and figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)


# A pair that climbs to fine 8 or more compares with the element above
def test_chip_figures_from_above():
    chip = synthetic_chip()
    chip.searches = {"low": search([4, 6], [9, 9], 6, point_coarse=3),
                     "high": search([4], [4], 4)}
    figures = fine.chip_figures(chip)
    assert figures["trim"] == 6
    assert figures["span_ratio"] == pytest.approx(8 * 2.1 * 0.84 / 16.8)


# The untrimmed span is read from the sweep's own steps, against the neighbour's step
def test_chip_untrimmed_known():
    chip = synthetic_chip(coarse_step=16.8 * PS)
    for fine_code in range(17):
        chip.delays[(1, 4, fine_code)] += 0.8 * PS
    assert chip.untrimmed() == pytest.approx(8 * 2.1 / 16.0)


# The next run holds the walk to the predicted pair and that pair's comparison codes
def test_chip_wanted():
    chip = synthetic_chip()
    matched = synthetic_chip()
    zero = {t: matched.delays[(2, t, 0)] for t in range(8)}
    full = {t: matched.delays[(2, t, 16)] for t in range(8)}
    sweep = chip.sweep()
    reference = fine.references(sweep[4], sweep[5])["low"]
    chip.delays = {key: value for key, value in chip.delays.items()
                   if key[1] == 4 and (key[0] == 2 or (key[0] == 1 and key[2] in (12, 13)))}
    chip.searches = {"low": dict(search([4], [4], None), reference=reference)}

    # At trim 2 each step is 16% longer, so the pair falls from 4 to 3
    assert chip.wanted({"low": (2, 2, 4)}, zero, full) == [
        (1, 2, 11), (1, 2, 12), (2, 2, 3), (2, 2, 4)]

    # At trim 7 the pair climbs to 5
    assert chip.wanted({"low": (2, 7, 4)}, zero, full) == [
        (1, 7, 13), (1, 7, 14), (2, 7, 4), (2, 7, 5), (2, 7, 6)]

    # A pair at fine 8 or more has its points on coarse 3, whose step is read at trim 4
    chip.searches["low"]["reference"] = sweep[11] + 0.1 * PS
    chip.searches["low"]["comparisons"][0]["lock_fine"] = 11
    assert chip.wanted({"low": (2, 6, 11)}, zero, full) == [
        (2, 6, 11), (2, 6, 12), (2, 6, 13), (2, 6, 14), (3, 4, 12), (3, 6, 5), (3, 6, 6)]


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

def test_curve_line():
    delays = (60 + 2.1 * np.arange(17)) * corner.PS
    line = fine.curve_line("seed_11", 4, delays)
    assert line.startswith("seed_11: fine codes at trim 4, untrimmed: 60.000 62.100 ")
    assert line.endswith(" 93.600 ps")


@pytest.mark.parametrize("delays", [np.arange(16) * 1e-12, np.full(17, np.nan)])
def test_curve_line_refuses_a_short_or_garbled_sweep(delays):
    with pytest.raises(fine.FineError):
        fine.curve_line("seed_11", 4, delays)


# DNL comes from the sweep at the trim the search ended on, and a step that falls there fails
# monotonic even where the sweep at trim 4 rises
def test_chip_figures_linearity_after_trim():
    chip = synthetic_chip()
    chip.searches = {"low": search([4, 2, 3], [4, 3, 3], 3), "high": search([4], [4], 4)}
    chip.delays[(2, 3, 6)] += 1.0 * PS
    figures = fine.chip_figures(chip)
    step = 2.1 * 1.08
    assert figures["dnl_lsb"] == pytest.approx(1.0 / step, rel=0.02)
    assert figures["monotonic"] == 1

    chip.delays[(2, 3, 6)] += 2.0 * PS
    assert fine.chip_figures(chip)["monotonic"] == 0

    # A kink at a trim no search ended on is not read
    other = synthetic_chip()
    other.searches = {"low": search([4, 2, 3], [4, 3, 3], 3), "high": search([4], [4], 4)}
    other.delays[(2, 5, 6)] += 3.0 * PS
    assert fine.chip_figures(other)["dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_chip_unswept_asks_for_the_picked_trims():
    chip = synthetic_chip()
    chip.searches = {"low": search([4, 2, 3], [4, 3, 3], 3), "high": search([4], [4], 4)}
    assert chip.picked() == [3, 4]
    assert chip.unswept() == []
    del chip.delays[(2, 3, 16)]
    assert chip.unswept() == [(2, 3, 16)]
