"""Tests of the corner script's block-run and loop measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import corner  # noqa: E402
import dllmeasure as dm  # noqa: E402

VDD = 0.7
PS = 1e-12
STEP = 0.5 * PS
EDGE = 4 * PS
PERIOD = corner.PERIOD


def square(t, rises, high=VDD, low=0.0):
    """A wave that rises through mid-level at each time in rises and falls half a period later."""
    v = np.full_like(t, low)
    for rise in rises:
        up = np.clip((t - rise) / EDGE + 0.5, 0.0, 1.0)
        down = np.clip((t - rise - PERIOD / 2) / EDGE + 0.5, 0.0, 1.0)
        v = np.maximum(v, low + (high - low) * (up - down))
    return v


def inverted(t, falls):
    return VDD - square(t, falls)


def pair(t, rises, swing=0.15, common=0.35):
    """A differential pair whose legs cross rising at each time in rises."""
    s = square(t, rises, 1.0, -1.0)
    return common + swing / 2 * s, common - swing / 2 * s


def cycle_edges(cycles, offset):
    """Edge times offset into each cycle, offset being a number or a function of the cycle."""
    return np.array([n * PERIOD + (offset(n) if callable(offset) else offset) for n in cycles])


# Update times and codes

T_END = 20 * corner.UPDATE_CYCLES * PERIOD
TIME = np.arange(0.0, T_END, 1 * PS)
UPDATE = corner.UPDATE_CYCLES * PERIOD
FIRST_RISE = 0.3 * UPDATE


def clock(t, period, delay):
    phase = np.mod(t - delay, period)
    return np.where(phase < period / 2, VDD, 0.0)


def bus_waves(t, times, codes):
    """sel and fine_th nets holding total code codes[i] from times[i] on."""
    waves = {}
    index = np.searchsorted(times, t, side="right") - 1
    held = np.asarray(codes)[np.clip(index, 0, len(codes) - 1)]
    coarse, fine = held // 8, held % 8
    for j, name in enumerate(corner.SEL):
        waves[name] = (t, np.where(j >= coarse, VDD, 0.0))
    for i, name in enumerate(corner.FINE):
        waves[name] = (t, np.where(i < fine, VDD, 0.0))
    return waves


def test_update_times_are_ck_div_rises():
    waves = {"ck_div": (TIME, clock(TIME, UPDATE, FIRST_RISE))}
    rises = corner.update_times(waves, VDD)
    print(f"found {rises.size} ck_div rises")
    expected = FIRST_RISE + UPDATE * np.arange(rises.size)
    assert rises.size >= 18
    assert np.allclose(rises, expected, atol=2 * PS)

    # A fall at 0.8 of the period would put the first edge half a period off
    assert abs(rises[0] - FIRST_RISE) < 2 * PS


def test_codes_at_known_sequence():
    # Codes 54, 56, 61, 64 (a carry) and 3: coarse and fine both decoded
    change = np.array([0.0, 2e-9, 4e-9, 6e-9, 8e-9])
    codes = [54, 56, 61, 64, 3]
    waves = bus_waves(TIME, change, codes)
    got = corner.codes_at(waves, change + 1e-9, VDD)
    print(f"decoded {got.tolist()}")
    assert got.tolist() == codes


def test_codes_at_rejects_broken_select():
    waves = bus_waves(TIME, np.array([0.0]), [40])
    t, v = waves["sel7"]
    waves["sel7"] = (t, np.zeros_like(v))
    with pytest.raises(dm.MeasureError):
        corner.codes_at(waves, np.array([1e-9]), VDD)
    del waves["fine_th3"]
    with pytest.raises(dm.MeasureError):
        corner.codes_at(waves, np.array([1e-9]), VDD)


def test_settled_is_half_an_update_later():
    times = np.array([1e-9, 3e-9])
    assert np.allclose(corner.settled(times) - times, 0.5 * UPDATE)


def test_load_update_is_the_update_where_arm_falls():
    # Arm high from 1 ns to 3.1 ns, updates every 1.5 ns from 0.5 ns: the load is at 3.5 ns
    t = np.arange(0.0, 8e-9, 1 * PS)
    waves = {"meas_arm": (t, np.where((t > 1e-9) & (t < 3.1e-9), VDD, 0.0)),
             "ck_div": (t, clock(t, 1.5e-9, 0.5e-9))}
    assert corner.load_update(waves, VDD) == pytest.approx(3.5e-9, abs=2 * PS)

    # Check a run whose arm never falls, and one that starts armed
    waves["meas_arm"] = (t, np.where(t > 1e-9, VDD, 0.0))
    assert corner.load_update(waves, VDD) is None
    waves["meas_arm"] = (t, np.where(t < 3.1e-9, VDD, 0.0))
    assert corner.load_update(waves, VDD) is None


# Environment

def test_environment_needs_signoff_files(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(corner.BenchError):
        corner.environment()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing_cells.spice"))
    with pytest.raises(corner.BenchError):
        corner.environment()


def test_osdi_path_from_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corner.BenchError, match="PDK_ROOT is not set"):
        corner.osdi_path()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(corner.BenchError, match="is missing"):
        corner.osdi_path()
    model = tmp_path / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    model.parent.mkdir(parents=True)
    model.write_bytes(b"")
    assert corner.osdi_path() == model


def test_header_facts():
    text = "* ss\n.include x.pm\n.temp 125\n.param vdd=0.665\n.param wire=2\n"
    assert corner.header_facts(text) == {"temp": 125.0, "wire": 2.0}
    assert corner.header_facts("* no facts\n") == {}
    with pytest.raises(corner.BenchError):
        corner.header_facts(".temp hot\n")


def test_header_facts_split_supply():
    text = "* tt\n.temp 25\n.param vdd=0.7\n.param vddl=0.665\n.param wire=1\n"
    facts = corner.header_facts(text)
    assert facts["vddl"] == 0.665
    assert corner.vddl_volts({"vdd": 0.7, **facts}) == 0.665
    assert corner.vddl_volts({"vdd": 0.7}) == 0.7
    with pytest.raises(corner.BenchError):
        corner.header_facts(".param vddl=0.665\n.param vddl=0.735\n")
    with pytest.raises(corner.BenchError):
        corner.header_facts(".param vddl=low\n")


def test_element_ratio_known_both_ways():
    assert corner.element_ratio({"meas_element_ps": 11.833, "coarse_step_ps": 12.041}) == \
        pytest.approx(0.98273, abs=1e-5)
    assert corner.element_ratio({"meas_element_ps": 24.508, "coarse_step_ps": 23.722}) == \
        pytest.approx(1.03313, abs=1e-5)
    with pytest.raises(corner.BenchError):
        corner.element_ratio({"meas_element_ps": 16.0, "coarse_step_ps": 0.0})


def test_pwl_holds_levels():
    text = corner.pwl("a", "a", [(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 0.7)
    assert text == ("va a 0 pwl(0.000000e+00 0.0000 1.000000e-09 0.0000 1.010000e-09 0.7000 "
                    "3.000000e-09 0.7000 3.010000e-09 0.0000)")


# ngspice runs

@pytest.fixture(scope="module")
def osdi():
    return corner.osdi_path()


def test_run_fails_on_error(tmp_path, osdi):
    # An unknown subcircuit makes ngspice print an error yet exit 0
    deck = "broken deck\nx1 a 0 missing_cell\nr1 a 0 1k\n.tran 1p 10p\n.end\n"
    with pytest.raises(corner.BenchError):
        corner.run_side_by_side([corner.Run(tmp_path, "broken", deck, 10 * PS)], osdi)


def test_run_fails_short_of_tstop(tmp_path, osdi):
    deck = "short deck\nv1 a 0 1\nr1 a 0 1k\n.tran 1p 10p\n.end\n"
    with pytest.raises(corner.BenchError, match="ended at"):
        corner.run_side_by_side([corner.Run(tmp_path, "short", deck, 20 * PS)], osdi)


def test_run_passes_clean_decks(tmp_path, osdi):
    raw = "raw deck\nv1 a 0 pwl(0 0 5p 1)\nr1 a 0 1k\n.options acct\n.tran 1p 10p\n.end\n"
    control = ("control deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"answer = 42\"\n"
               ".endc\n.end\n")
    runs = [corner.Run(tmp_path / "raw", "raw", raw, 10 * PS),
            corner.Run(tmp_path / "control", "control", control)]
    results = corner.run_side_by_side(runs, osdi)
    t, v = results["raw"]["a"]
    assert t[-1] == pytest.approx(10 * PS)
    assert v[-1] == pytest.approx(1.0)
    assert runs[0].iterations > 0
    assert "answer = 42" in results["control"]


def test_run_stops_when_told(tmp_path, osdi):
    # Stop once the record passes 2 ns; the figures window ends at 1.5 ns, whatever the stop
    deck = ("long deck\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\nc1 a 0 1f\n.options acct\n"
            ".tran 1p 2000n 0 1p\n.end\n")

    def enough(waves):
        t = waves["a"][0]
        return 1.5e-9 if t[-1] > 2e-9 else None

    run = corner.Run(tmp_path, "long", deck, 2000e-9, stop=enough, check_every=0.1e-9)
    waves = corner.run_side_by_side([run], osdi)["long"]
    assert run.stopped and run.t_end == 1.5e-9
    assert 2e-9 < waves["a"][0][-1] < 2000e-9


# Path run

PATH_D1 = 25 * PS
PATH_FORWARD = 10 * PS
PATH_LINE_HIGH = 230 * PS
PATH_LINE_ENTRY = 70 * PS
PATH_D2 = 18 * PS
PATH_REPLICA = 60 * PS
PATH_SREF = 28 * PS
PATH_TAP = 24 * PS


def path_waves(line_high=PATH_LINE_HIGH, entry=PATH_LINE_ENTRY, swap=False):
    """Path-run nets with known delays, the line at coarse 10 and then at the entry point.

    At coarse 10 the line is longer than a period, so each lout edge falls after the next
    ref edge. fwd0 falls 8 ps after ref, fwd8 eight forward hops after that, and fwd9 rises
    about half way along the line; cout leads lout by 18 ps.
    """
    cycles = range(-2, corner.PATH_CYCLES + 2)
    t = np.arange(0.0, corner.PATH_CYCLES * PERIOD, STEP)
    pad = cycle_edges(cycles, 12.5 * PS)
    ref = pad + PATH_D1

    def line(n):
        return line_high if n < corner.PATH_SWITCH + 1 else entry

    lout = np.array([r + line(n) for n, r in zip(cycles, ref)])
    waves = {}
    waves["ck_p"], waves["ck_n"] = [(t, leg) for leg in pair(t, pad)]
    waves["xdll.ref"] = (t, square(t, ref))
    waves["xdll.lout"] = (t, square(t, lout))
    waves["xdll.cout"] = (t, square(t, lout - 18 * PS))
    waves["dqs_out"] = (t, square(t, lout + PATH_D2))
    waves["fb"] = (t, square(t, lout + PATH_REPLICA))
    waves["ref_tap"] = (t, square(t, ref + PATH_TAP))
    shaped = ref + PATH_SREF
    waves["xdll.ref_p"], waves["xdll.ref_n"] = [(t, leg) for leg in pair(t, shaped)]
    if swap:
        waves["xdll.ref_p"], waves["xdll.ref_n"] = waves["xdll.ref_n"], waves["xdll.ref_p"]
    for i in range(corner.PATH_HIGH_CODE):
        hop = ref + 8 * PS + i * PATH_FORWARD
        waves[f"xdll.xcoarse.fwd{i}"] = (t, inverted(t, hop) if i % 2 == 0 else square(t, hop))
    waves["xdll.xcoarse.fwd9"] = (t, square(t, ref + 0.48 * line_high))
    return waves


def test_path_params_known():
    params = corner.path_params(path_waves(), VDD)
    print(params)
    expected = {"d1_ps": 25, "line_entry_ps": 70, "coarse_step_ps": 20, "coarse_forward_ps": 10,
                "d2_ps": 18, "replica_ps": 60, "sref_ps": 28, "tap_ps": 24}
    assert params == pytest.approx(expected, abs=0.05)


def test_path_params_short_line():
    # A coarse step of 5 ps, where the line at coarse 10 is shorter than a period
    params = corner.path_params(path_waves(line_high=110 * PS), VDD)
    assert params["coarse_step_ps"] == pytest.approx(5.0, abs=0.05)


def test_path_params_swapped_reference_pair():
    # Swapped legs cross rising half a period later
    params = corner.path_params(path_waves(swap=True), VDD)
    assert params["sref_ps"] == pytest.approx(28 + PERIOD / PS / 2, abs=0.05)


def test_path_params_unsettled_line():
    waves = path_waves()
    t, v = waves["xdll.lout"]
    later = np.interp(t - 2 * PS, t, v)
    waves["xdll.lout"] = (t, np.where(t > 7 * PERIOD, later, v))
    with pytest.raises(corner.BenchError, match="has not settled"):
        corner.path_params(waves, VDD)


def test_path_params_missing_edges():
    waves = path_waves()
    t, _ = waves["fb"]
    waves["fb"] = (t, np.zeros_like(t))
    with pytest.raises(dm.MeasureError, match="lout to fb"):
        corner.path_params(waves, VDD)
    del waves["dqs_out"]
    with pytest.raises(KeyError):
        corner.path_params(waves, VDD)


# Fine run

def fine_step(trim):
    return (2.7 - 0.15 * trim) * PS


def fine_high(trim):
    return fine_step(trim) + 0.1 * PS


def fine_zero(trim):
    return (20.0 - 0.5 * (trim - corner.TRIM_MID)) * PS


def fine_waves(swap=False, trims=range(corner.TRIM_CODES)):
    """Fine-run nets whose line adds fine_zero(trim), fine_step(trim) for each of units 1 to 8
    and fine_high(trim) for each unit above after cout."""
    schedule = corner.fine_schedule(trims)
    cycles = schedule[-1][0] + 1
    t = np.arange(0.0, cycles * PERIOD, STEP)
    codes = {cycle: (trim, fine) for cycle, trim, fine in schedule}
    ref = cycle_edges(range(-1, cycles + 1), 37 * PS)
    cout = ref + 50 * PS
    lout = []
    for n, edge in zip(range(-1, cycles + 1), cout):
        trim, fine = codes.get(n, (0, 0))
        if swap:
            fine = corner.FINE_BITS - fine
        low, high = min(fine, corner.FINE_CODES), max(fine - corner.FINE_CODES, 0)
        lout.append(edge + fine_zero(trim) + low * fine_step(trim) + high * fine_high(trim))
    return {"ref": (t, square(t, ref)), "cout": (t, square(t, cout)),
            "lout": (t, square(t, np.array(lout)))}


def test_fine_params_known():
    params = corner.fine_params(fine_waves(), VDD)
    assert sorted(params) == sorted([f"fine_step_ps_t{t}" for t in range(8)]
                                    + [f"fine_zero_ps_t{t}" for t in range(8)]
                                    + [f"fine_high_ps_t{t}" for t in range(8)])
    for trim in range(corner.TRIM_CODES):
        assert params[f"fine_step_ps_t{trim}"] == pytest.approx(fine_step(trim) / PS, abs=0.01)
        assert params[f"fine_high_ps_t{trim}"] == pytest.approx(fine_high(trim) / PS, abs=0.01)
        assert params[f"fine_zero_ps_t{trim}"] == pytest.approx(-0.5 * (trim - 4), abs=0.01)


def test_fine_params_middle_trim_alone():
    params = corner.fine_params(fine_waves(trims=[corner.TRIM_MID]), VDD, [corner.TRIM_MID])
    assert params == pytest.approx({"fine_step_ps_t4": fine_step(4) / PS,
                                    "fine_high_ps_t4": fine_high(4) / PS,
                                    "fine_zero_ps_t4": 0.0}, abs=0.01)


def test_fine_params_without_the_middle_trim():
    with pytest.raises(corner.BenchError, match="no cycle at trim 4"):
        corner.fine_params(fine_waves(trims=[3]), VDD, [3])


def test_fine_params_swapped_codes():
    with pytest.raises(corner.BenchError, match="not later than fine 0"):
        corner.fine_params(fine_waves(swap=True), VDD)


# Measure run

MEASURE_ELEMENT = 16.5 * PS
MEASURE_OFFSET = 4 * PS


def measure_waves(element=MEASURE_ELEMENT, offset=MEASURE_OFFSET, late_taps=False):
    """Measure-run nets of an array that counts floor((stop - start - offset) / element)."""
    schedule = corner.measure_schedule()
    t_stop_run = (schedule[-1][0] + 2.5) * PERIOD
    t = np.arange(0.0, t_stop_run, STEP)
    waves = {"meas_arm": (t, np.zeros_like(t))}
    fb, arm = [], np.zeros_like(t)
    phases = {cycle: phase for cycle, phase in schedule}
    phase = schedule[0][1]
    for n in range(-1, int(t_stop_run / PERIOD) + 1):
        phase = phases.get(n, phase)
        fb.append(n * PERIOD + phase + 72 * PS)
        if n in phases:
            start = n * PERIOD + phase
            arm = np.where((t > start + 30 * PS) & (t < start + PERIOD + 100 * PS), VDD, arm)
    fb = np.array(fb)
    tap = cycle_edges(range(-1, int(t_stop_run / PERIOD) + 2), 62 * PS)
    waves["meas_arm"] = (t, arm)
    waves["fb"] = (t, square(t, fb))
    waves["ref_tap"] = (t, square(t, tap))

    # Latch each count 20 ps after the stop, until the next stop
    starts = np.array([n * PERIOD + p + 72 * PS for n, p in schedule])
    stops = tap[np.searchsorted(tap, starts, side="right")]
    waves["xmeasure.stop"] = (t, square(t, stops + 10 * PS))
    counts = np.clip(np.floor((stops - starts - offset) / element), 0, 32).astype(int)
    bits = np.zeros((32, t.size))
    for j, (stop, count) in enumerate(zip(stops, counts)):
        end = stops[j + 1] + 20 * PS if j + 1 < stops.size else t[-1] + 1
        held = (t >= stop + 20 * PS) & (t < end)
        bits[:count, held] = VDD
    for i, name in enumerate(corner.METER):
        waves[name] = (t, bits[i])
    for i in range(corner.MEASURE_TAPS):
        delay = 20 * PS + i * element + (1.0 * i * i * PS if late_taps else 0.0)
        waves[f"xmeasure.tap{i}"] = (t, square(t, starts + delay))
    return waves, stops - starts, counts


def test_measure_params_known():
    waves, spacings, counts = measure_waves()
    print(f"spacings {spacings / PS} ps, counts {counts}")
    params = corner.measure_params(waves, VDD)
    low, high = dm.count_offset(spacings, counts, MEASURE_ELEMENT)
    assert low < MEASURE_OFFSET <= high
    assert params["meas_element_ps"] == pytest.approx(16.5, abs=0.01)
    assert params["meas_offset_ps"] == pytest.approx((low + high) / 2 / PS, abs=0.01)
    assert abs(params["meas_offset_ps"] - 4.0) < 2.5


def test_measure_params_negative_offset():
    waves, _, _ = measure_waves(element=12 * PS, offset=-9 * PS)
    params = corner.measure_params(waves, VDD)
    assert params["meas_element_ps"] == pytest.approx(12.0, abs=0.01)
    assert abs(params["meas_offset_ps"] + 9.0) < 2.5


def test_measure_params_wrong_element():
    # Taps that slow down give an element the counts can't agree with
    waves, _, _ = measure_waves(late_taps=True)
    with pytest.raises(dm.MeasureError, match="agree on no offset"):
        corner.measure_params(waves, VDD)


def test_measure_params_missing_arm():
    waves, _, _ = measure_waves()
    t, _ = waves["meas_arm"]
    waves["meas_arm"] = (t, np.zeros_like(t))
    with pytest.raises(corner.BenchError, match="0 arm edges"):
        corner.measure_params(waves, VDD)


# Detector output

def test_detector_params_known():
    text = "detector bench: stage 0\noffset_ps = -5.137\nwindow_ps = 0.057\n"
    assert corner.detector_params(text) == {"detector_offset_ps": -5.137}


@pytest.mark.parametrize("text", [
    "window_ps = 0.057\n",
    "offset_ps = -5.1\noffset_ps = -5.2\n",
    "offset_ps = soon\n",
    "offset_ps = nan\n",
])
def test_detector_params_bad_output(text):
    with pytest.raises(corner.BenchError):
        corner.detector_params(text)


# Loop figures and step agreement

def loop_waves(errors, codes, lock_rise, cycles):
    """Loop-run nets: dqs_out edges with the given errors, codes held after each update."""
    t = np.arange(0.0, cycles * PERIOD, 1 * PS)
    pad = cycle_edges(range(cycles + 1), 40 * PS)
    waves = {}
    waves["ck_p"], waves["ck_n"] = [(t, leg) for leg in pair(t, pad)]
    waves["dqs_out"] = (t, square(t, pad[:len(errors)] + np.asarray(errors)))
    ck_div = clock(t, UPDATE, 12 * PERIOD)
    waves["ck_div"] = (t, ck_div)
    updates = 12 * PERIOD + UPDATE * np.arange(len(codes))
    waves.update(bus_waves(t, updates + 20 * PS, codes))
    waves["ready"] = (t, np.where(t > lock_rise, VDD, 0.0))
    return waves


def test_loop_figures_known():
    # Edges 20 ps early before lock half way into cycle 59, then +3 and +5 ps alternating,
    # one edge at +9
    cycles = 160
    errors = np.where(np.arange(cycles) < 60, -20.0, 3.0 + 2.0 * (np.arange(cycles) % 2)) * PS
    errors[70] = 9 * PS
    codes = [52, 54, 56, 58, 60, 62, 61, 62, 61, 62, 61, 62, 61, 62, 61, 62, 61, 62]
    lock_rise = 59.5 * PERIOD
    waves = loop_waves(errors, codes, lock_rise, cycles)
    t_end = lock_rise + 48 * PERIOD + PERIOD
    figures, response = corner.loop_figures(waves, VDD, t_end, c_load=60)
    print(figures)
    assert figures["locked"] == 1
    mean = np.mean(errors[60:108]) / PS
    assert figures["phase_error_ps"] == pytest.approx(mean, abs=0.05)
    assert figures["worst_edge_error_ps"] == pytest.approx(9.0, abs=0.05)

    # Updates at cycles 60 to 100 read 61 and 62 alternately, a mean of 61.5 against 60
    assert figures["mcd_code_error"] == pytest.approx(1.5 / 8, abs=0.01)
    assert response["lock_cycle"] == 59
    assert response["edge_cycles"][:3].tolist() == [0, 1, 2]


def test_loop_figures_split_supply_timed_at_half_vddl():
    # dqs_out swings to a vddl 5% below vdd, so its mid-swing comes before vdd/2
    cycles = 160
    errors = np.where(np.arange(cycles) < 60, -20.0, 3.0 + 2.0 * (np.arange(cycles) % 2)) * PS
    codes = [52, 54, 56, 58, 60, 62, 61, 62, 61, 62, 61, 62, 61, 62, 61, 62, 61, 62]
    lock_rise = 59.5 * PERIOD
    waves = loop_waves(errors, codes, lock_rise, cycles)
    vddl = 0.95 * VDD
    t, v = waves["dqs_out"]
    waves["dqs_out"] = (t, v * vddl / VDD)
    t_end = lock_rise + 48 * PERIOD + PERIOD
    mean = np.mean(errors[60:108]) / PS
    figures, _ = corner.loop_figures(waves, VDD, t_end, vddl=vddl)
    assert figures["phase_error_ps"] == pytest.approx(mean, abs=0.02)
    figures, _ = corner.loop_figures(waves, VDD, t_end)
    late = (0.5 / 0.95 - 0.5) * EDGE / PS
    assert late > 0.1
    assert figures["phase_error_ps"] == pytest.approx(mean + late, abs=0.02)


def test_loop_figures_lock_not_held():
    cycles = 120
    errors = np.full(cycles, 3 * PS)
    waves = loop_waves(errors, [52, 54, 56], 100 * PERIOD, cycles)
    figures, _ = corner.loop_figures(waves, VDD, cycles * PERIOD)
    assert figures == {"locked": 0}


def response(lock, reversal, level):
    """A model-style response: 20 updates from 40 up two a step, reversing at an update."""
    update_cycles = 18 + 8 * np.arange(20)
    codes = []
    code = 40
    for cycle in update_cycles:
        code += 2 if cycle < reversal else (1 if (cycle - reversal) // 8 % 2 else -1)
        codes.append(code)
    edges = np.arange(200)
    errors = np.where(edges < lock, level, 2.0)
    return {"edge_cycles": edges, "phase_error_ps": errors, "update_cycles": update_cycles,
            "codes": np.array(codes), "lock_cycle": lock, "final_ps": 2.0}


def test_step_agreement_known():
    # Reversals 56 and 64 cycles after release: 14.3%; areas 40 * 12 and 50 * 12 with locks
    # at 50 and 60, integrated to cycle 60: 25%
    transistor = response(50, 66, 14.0)
    model = response(60, 74, 14.0)
    assert corner.step_agreement(transistor, model, 40) == pytest.approx(25.0, abs=0.01)

    # Check the transistor run is the reference whichever is larger
    assert corner.step_agreement(model, transistor, 40) == pytest.approx(20.0, abs=0.01)


def test_step_agreement_reversal_dominates():
    transistor = response(50, 66, 14.0)
    model = response(50, 82, 14.0)
    assert corner.step_agreement(transistor, model, 40) == pytest.approx(16 / 56 * 100, abs=0.01)


def test_step_agreement_model_without_lock():
    transistor = response(50, 66, 14.0)
    model = response(50, 66, 14.0)
    model["lock_cycle"] = None
    with pytest.raises(corner.BenchError, match="never locked"):
        corner.step_agreement(transistor, model, 40)


def test_run_failure_ends_the_others(tmp_path, osdi, monkeypatch):
    # A deck that fails at once stops a long one running beside it. The machine-wide gate is
    # replaced by an idle one of two cores, so that both decks start together however busy the
    # machine is; on a machine whose cores were all taken the broken deck waited until the long
    # one had ended
    monkeypatch.setattr(corner.cores, "folder", lambda: tmp_path)
    monkeypatch.setattr(corner.cores, "running", lambda: 0)
    monkeypatch.setattr(corner.cores, "cores", lambda: 2)
    broken = "broken deck\nx1 a 0 missing_cell\nr1 a 0 1k\n.tran 1p 10p\n.end\n"
    long = "long deck\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\nc1 a 0 1f\n.tran 1p 2000n 0 1p\n.end\n"
    runs = [corner.Run(tmp_path / "long", "long", long, 2000e-9),
            corner.Run(tmp_path / "broken", "broken", broken, 10 * PS)]
    with pytest.raises(corner.BenchError, match="broken failed"):
        corner.run_side_by_side(runs, osdi)
    assert runs[0].process.returncode is not None
    assert runs[0].cpu is not None


# Offset deck

def offset_env(tmp_path, cells):
    """A corner whose netlist includes the given cell texts."""
    lines = ["* the cells of a bench"]
    for name, text in cells.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        lines.append(f'.include "{path}"')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.param vdd=0.7\n")
    return {"header": header, "netlist": netlist, "run": tmp_path, "vdd": VDD}


RX = ".subckt rx a b o vdd vss\nN1 o a vdd vdd pmos_rvt l=20n nfin=2\n.ends\n"
OUTBUF = ".subckt outbuf i o vddl vss\nN1 o i vss vss nmos_rvt l=20n nfin=5\n.ends\n"


def test_offset_sources_only_the_chosen_files(tmp_path):
    env = offset_env(tmp_path, {"rx": RX, "outbuf": OUTBUF})
    netlist, levels, devices = corner.offset_sources(env, tmp_path / "seed", 11, ["rx"])
    print(f"{devices} devices with offsets")
    assert (tmp_path / "seed" / "rx.spice").read_text().count("delvtrand") == 1
    assert "delvtrand" not in (tmp_path / "seed" / "outbuf.spice").read_text()
    assert "delvtrand" not in (tmp_path / "seed" / "bbpd.sp").read_text()
    assert devices == 1
    assert str(tmp_path / "seed" / "rx.spice") in Path(netlist).read_text()
    assert str(tmp_path / "seed" / "replica.sp") in levels

    # Every file of the deck carries offsets when no group is named
    _, _, every = corner.offset_sources(env, tmp_path / "every", 11)
    assert every > devices
    assert "delvtrand" in (tmp_path / "every" / "bbpd.sp").read_text()

    # Matched devices take the repository's files as they are
    netlist, levels, devices = corner.offset_sources(env, tmp_path / "matched", None)
    assert (netlist, devices) == (env["netlist"], 0)
    assert str(corner.ROOT / "spice" / "bbpd.sp") in levels


def test_offset_sources_garbled_netlist(tmp_path):
    env = offset_env(tmp_path, {"rx": RX})
    env["netlist"].write_text(env["netlist"].read_text() + "x1 a b rx\n")
    with pytest.raises(corner.BenchError, match="unparsed line"):
        corner.offset_sources(env, tmp_path / "seed", 11)
    env["netlist"].write_text("* nothing\n")
    with pytest.raises(corner.BenchError, match="includes no cell"):
        corner.offset_sources(env, tmp_path / "seed", 11)
    env = offset_env(tmp_path, {"rx": RX})
    with pytest.raises(corner.BenchError, match="holds a device"):
        corner.offset_sources(env, tmp_path / "seed", 11, ["edge_shaper"])


def test_offset_deck_places_its_ramp_and_seed(tmp_path):
    env = offset_env(tmp_path, {"rx": RX})
    text, tstop = corner.offset_deck(env, env["netlist"], "* levels", 0.0, 18 * PS, 37)
    lines = text.splitlines()
    assert "$" not in text
    assert lines.index(".options seed=37") < lines.index(f".include {env['header']}")
    line = next(line for line in lines if line.startswith("vline "))
    delay, period = float(line.split()[5]), float(line.split()[-1].rstrip(")"))
    print(f"ramp source starts at {delay / PS:.2f} ps, period {period / PS:.3f} ps")
    assert period == pytest.approx(PERIOD + corner.OFFSET_RAMP, rel=1e-5)

    # dqs_out of the first read cycle lands the half width before the centre, the source's
    # half edge and the pad's cancelling
    error = delay + corner.OFFSET_SETTLE * period + corner.LINE_DRIVE + 18 * PS
    error -= PERIOD * round(error / PERIOD)
    assert error == pytest.approx(-corner.OFFSET_HALF_WIDTH, abs=0.01 * PS)
    ramp_cycles = 2 * corner.OFFSET_HALF_WIDTH / corner.OFFSET_RAMP
    assert tstop > delay + (corner.OFFSET_SETTLE + ramp_cycles + 1) * period
    matched, _ = corner.offset_deck(env, env["netlist"], "* levels", 0.0, 18 * PS)
    assert ".option seed" not in matched.split(".include")[0]


def test_offset_sweep_moves_a_missed_ramp(tmp_path):
    env = offset_env(tmp_path, {"rx": RX})
    sweep = corner.OffsetSweep(env, tmp_path / "offset", 18 * PS, seeds=[11])
    runs = sweep.runs()
    assert [run.name for run in runs] == ["matched", "seed11"]
    assert ".options seed=11" in runs[1].text and runs[1].init == ""
    runs[1].cpu = 1.0

    # A ramp whose decisions stayed early goes again further on, until the tries run out
    def early(*_):
        raise dm.OutsideWindow("every decision was early", +1)

    original = corner.offset_balance
    corner.offset_balance = early
    try:
        again = sweep.follow_up(runs[1], {})
        assert [run.name for run in again] == ["seed11_2"]
        assert again[0].offset[1] > runs[1].offset[1]
        for _ in range(corner.OFFSET_TRIES - 1):
            again[0].cpu = 1.0
            last, again = again[0], sweep.follow_up(again[0], {})
        assert again == [] and last.offset[2] == corner.OFFSET_TRIES
        assert 11 in sweep.failures
    finally:
        corner.offset_balance = original
    with pytest.raises(corner.BenchError, match="no balance for matched"):
        sweep.shifts()


# Select latches start at the code, with the hierarchy prefix on every node
def test_select_latch_ic_known_answer():
    lines = corner.select_latch_ic(1, 2, 0.7, "xdll.xcoarse.").splitlines()
    assert lines == [
        ".ic v(xdll.xcoarse.xstep0.q)=0.0000", ".ic v(xdll.xcoarse.qb0)=0.7000",
        ".ic v(xdll.xcoarse.xstep0.sample)=0.0000", ".ic v(xdll.xcoarse.xstep0.sample_b)=0.7000",
        ".ic v(xdll.xcoarse.xstep0.sample_drv)=0.0000",
        ".ic v(xdll.xcoarse.xstep0.sample_drv_b)=0.7000",
        ".ic v(xdll.xcoarse.xstep1.q)=0.7000", ".ic v(xdll.xcoarse.qb1)=0.0000",
        ".ic v(xdll.xcoarse.xstep1.sample)=0.7000", ".ic v(xdll.xcoarse.xstep1.sample_b)=0.0000",
        ".ic v(xdll.xcoarse.xstep1.sample_drv)=0.7000",
        ".ic v(xdll.xcoarse.xstep1.sample_drv_b)=0.0000"]
    assert corner.select_latch_ic(0, 1, 0.7).startswith(".ic v(xstep0.q)=0.7000")


# Each bench makes the block runs it reads, in its own run folder

def block_env(tmp_path, bench):
    """Header and netlist as signoff writes them for a bench, in the bench's own folder."""
    folder = tmp_path / bench
    folder.mkdir()
    cell = folder / "cell.spice"
    cell.write_text("N1 d g s b nmos_rvt l=20n nfin=1\n")
    header = folder / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    netlist = folder / "cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n.include \"{cell}\"\n")
    return {"header": str(header), "netlist": str(netlist), "osdi": tmp_path / "model.osdi",
            "run": folder, "vdd": 0.7}


def printing_decks_of(env, lock_only=False):
    """Decks that print their results, named as the block runs."""
    names = ["detector", "path", "fine"] if lock_only else ["detector", "measure", "path", "fine"]
    return [(name, f"title\n.include {env['header']}\n", None) for name in names]


@pytest.fixture
def blocks(monkeypatch):
    """Block runs that print their deck's name, with every run and its folder counted."""
    monkeypatch.setattr(corner, "block_decks", printing_decks_of)
    monkeypatch.setattr(corner, "block_params", lambda results, vdd, vddl: results)
    monkeypatch.setattr(corner, "write_params", lambda env, params: params)
    made = []

    def run_side_by_side(runs, osdi):
        made.extend((run.folder.parents[1].name, run.name) for run in runs)
        for run in runs:
            run.cpu = 1.0
        return {run.name: f"made {run.name} in {run.folder}" for run in runs}

    monkeypatch.setattr(corner, "run_side_by_side", run_side_by_side)
    return made


def test_block_runs_made_again_by_each_bench(tmp_path, blocks):
    first = corner.block_runs(block_env(tmp_path, "model"))
    second = corner.block_runs(block_env(tmp_path, "loop"))
    every = ["detector", "measure", "path", "fine"]
    assert blocks == [("model", name) for name in every] + [("loop", name) for name in every]
    assert first["detector"] == f"made detector in {tmp_path / 'model' / 'blocks' / 'detector'}"
    assert second["detector"] == f"made detector in {tmp_path / 'loop' / 'blocks' / 'detector'}"
    assert not (tmp_path / "build").exists()


def test_lock_runs_make_only_the_lock_code_decks(tmp_path, blocks, monkeypatch):
    monkeypatch.setattr(corner, "path_params", lambda waves, vdd, vddl: {"coarse_step_ps": 16.5})
    monkeypatch.setattr(corner, "fine_params", lambda waves, vdd, trims, vddl: {"trims": trims})
    monkeypatch.setattr(corner, "detector_params", lambda output: {"detector_offset_ps": 1.0})
    seen = {}

    def lock_code(params, frequency):
        seen.update(params, frequency=frequency)
        return 61.5

    monkeypatch.setattr(corner.dllmodel, "lock_code", lock_code)
    assert corner.lock_runs(block_env(tmp_path, "hold")) == 61.5
    assert blocks == [("hold", "detector"), ("hold", "path"), ("hold", "fine")]
    assert seen["trims"] == [corner.TRIM_MID]
    assert seen["frequency"] == corner.FREQUENCY


def test_block_runs_failure_fails_the_bench(tmp_path, monkeypatch, blocks):
    def run_side_by_side(runs, osdi):
        raise corner.BenchError("detector deck printed offset_ps 0 times")

    monkeypatch.setattr(corner, "run_side_by_side", run_side_by_side)
    with pytest.raises(corner.BenchError, match="offset_ps 0 times"):
        corner.block_runs(block_env(tmp_path, "model"))


# The lock code decks run the fine line at the middle trim alone
def test_lock_only_decks(tmp_path):
    env = block_env(tmp_path, "noise")
    decks = {name: (text, tstop) for name, text, tstop in corner.block_decks(env, True)}
    assert list(decks) == ["detector", "path", "fine"]
    whole = {name: (text, tstop) for name, text, tstop in corner.block_decks(env)}
    assert list(whole) == ["detector", "measure", "path", "fine"]
    assert decks["fine"][1] < whole["fine"][1] / 3
    assert decks["path"] == whole["path"]


# The detector's block run keeps the balance alone
def test_detector_deck_balance_only(tmp_path):
    text = corner.detector_deck(block_env(tmp_path, "model"))
    assert "let every_figure = 0\n" in text and "let every_figure = 1\n" not in text
    assert corner.DETECTOR_BLOCK_STEPS in text and corner.DETECTOR_FINE_STEPS not in text
    assert "let step_max = 1.500e-12\n" in text and corner.DETECTOR_FINE_CEILING not in text


def test_detector_deck_missing_line(tmp_path, monkeypatch):
    monkeypatch.setattr(corner, "DETECTOR_EVERY_FIGURE", "let every_result = 1\n")
    with pytest.raises(corner.BenchError, match="every_result"):
        corner.detector_deck(block_env(tmp_path, "model"))
