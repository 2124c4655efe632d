"""Tests of the supply bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import supply  # noqa: E402
from dllmeasure import MeasureError, crossings  # noqa: E402
from supply import (  # noqa: E402
    SupplyError,
    average_power,
    check_polarity,
    centred_parts,
    code_levels,
    duty_cycle,
    duty_split,
    edge_delays,
    held_code,
    peak_to_peak,
    ripple_phase,
    window,
    worst_difference,
)

PS = 1e-12
PERIOD = 200 * PS
VDD = 0.7


def pad_grid(cycles, first=10 * PS):
    return first + PERIOD * np.arange(cycles)


# held_code and code_levels

def test_held_code_rounds_to_nearest():
    assert held_code(58.7) == 59
    assert held_code(30.2) == 30
    assert held_code(96.49) == 96


@pytest.mark.parametrize("lock", [15.2, 239.6, float("nan"), float("inf")])
def test_held_code_refuses_codes_outside_the_line(lock):
    with pytest.raises(SupplyError):
        held_code(lock)


def test_code_levels_known_code():
    # 59 is coarse 7 and fine 3, held as coarse 6 and fine 11; trim 4 sets trim2 alone
    sel, fine, trim = code_levels(59)
    assert sel == [0] * 6 + [1] * 26
    assert fine == [1] * 11 + [0] * 5
    assert trim == [0, 0, 1]


def test_code_levels_centred_already():
    # 54 is coarse 6 and fine 6, inside fine 4 to 11
    sel, fine, _ = code_levels(54)
    assert sel.index(1) == 6
    assert sum(fine) == 6


def test_centred_parts_both_sides_of_the_edge():
    assert centred_parts(60) == (7, 4)
    assert centred_parts(59) == (6, 11)
    assert centred_parts(63) == (7, 7)
    assert centred_parts(64) == (7, 8)
    # The lowest working element keeps its low fine codes
    assert centred_parts(17) == (2, 1)
    assert centred_parts(24) == (2, 8)


def test_code_levels_coarse_boundary():
    sel, fine, _ = code_levels(96)
    assert sel.index(1) == 11
    assert sum(fine) == 8
    with pytest.raises(SupplyError):
        code_levels(240)
    with pytest.raises(SupplyError):
        centred_parts(15)


# ripple_phase

def test_ripple_phase_continues_the_period():
    # At 4.8 GHz a quarter of the 20 ns ripple period is 24 cycles
    period = 1 / 4.8e9
    assert ripple_phase(0, 24, 0, period) == pytest.approx(0.0)
    assert ripple_phase(1, 24, 0, period) == pytest.approx(90.0)
    assert ripple_phase(3, 24, 0, period) == pytest.approx(270.0)

    # Four settling cycles start the part 15 degrees early
    assert ripple_phase(1, 24, 4, period) == pytest.approx(75.0)
    assert ripple_phase(0, 24, 4, period) == pytest.approx(345.0)


def test_ripple_phase_refuses_a_bad_part():
    with pytest.raises(SupplyError):
        ripple_phase(-1, 24, 4, PERIOD)
    with pytest.raises(SupplyError):
        ripple_phase(0, 0, 4, PERIOD)


# edge_delays and window

def test_edge_delays_known_offsets():
    pad = pad_grid(8)
    offsets = np.array([3.0, -2.0, 5.0, 1.0, 0.0, -4.0]) * PS
    out = pad[1:7] + offsets
    cycles, delays = edge_delays(pad, out, PERIOD)
    assert cycles.tolist() == [1, 2, 3, 4, 5, 6]
    assert delays == pytest.approx(offsets, abs=1e-3 * PS)
    assert peak_to_peak(delays) == pytest.approx(9 * PS, abs=1e-3 * PS)


def test_edge_delays_sign_follows_the_output():
    # An output edge after its pad crossing is late, so the delay is positive
    pad = pad_grid(4)
    _, late = edge_delays(pad, pad[1:3] + 7 * PS, PERIOD)
    _, early = edge_delays(pad, pad[1:3] - 7 * PS, PERIOD)
    assert late == pytest.approx([7 * PS, 7 * PS], abs=1e-3 * PS)
    assert early == pytest.approx([-7 * PS, -7 * PS], abs=1e-3 * PS)


def test_edge_delays_near_half_a_period_stay_together():
    # Phases of +98 and -98 ps are 4 ps apart across the wrap, not 196 ps
    pad = pad_grid(8)
    out = pad[1:6] + np.array([97.0, 99.0, 101.0, 98.0, 102.0]) * PS
    cycles, delays = edge_delays(pad, out, PERIOD)
    assert peak_to_peak(delays) == pytest.approx(5 * PS, abs=1e-3 * PS)
    assert np.unique(cycles).size == 5


def test_edge_delays_refuses_two_edges_in_one_cycle():
    pad = pad_grid(6)
    out = np.sort(np.concatenate((pad[1:4] + 2 * PS, [pad[2] + 20 * PS])))
    with pytest.raises(MeasureError, match="two output edges"):
        edge_delays(pad, out, PERIOD)


def test_edge_delays_refuses_edges_with_no_steady_phase():
    pad = pad_grid(8)
    out = pad[1:7] + np.array([0.0, 100.0, 50.0, -50.0, 10.0, 150.0]) * PS
    with pytest.raises(MeasureError, match="no steady phase"):
        edge_delays(pad, out, PERIOD)


@pytest.mark.parametrize("pad, out", [
    ([10 * PS], [12 * PS]),
    (pad_grid(4), []),
    (pad_grid(4), [50 * PS, 40 * PS]),
])
def test_edge_delays_refuses_missing_or_garbled_edges(pad, out):
    with pytest.raises(MeasureError):
        edge_delays(pad, out, PERIOD)


def test_window_picks_cycles_in_order():
    cycles = np.array([2, 3, 4, 5, 6])
    delays = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * PS
    assert window(cycles, delays, 3, 3) == pytest.approx(np.array([2.0, 3.0, 4.0]) * PS)


def test_window_refuses_a_missing_cycle():
    cycles = np.array([2, 3, 5, 6])
    delays = np.zeros(4)
    with pytest.raises(MeasureError, match="0 output edges in pad cycle 4"):
        window(cycles, delays, 2, 4)
    with pytest.raises(MeasureError):
        window(cycles, delays, 2, 0)


# peak_to_peak and worst_difference

def test_peak_to_peak_known_values():
    assert peak_to_peak([1.0, -3.0, 2.5]) == pytest.approx(5.5)
    assert peak_to_peak([-3.0, 2.5, 1.0]) == pytest.approx(5.5)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_peak_to_peak_refuses_short_or_garbled_input(values):
    with pytest.raises(MeasureError):
        peak_to_peak(values)


def test_worst_difference_takes_the_larger_magnitude_in_either_order():
    first = np.array([1.0, 2.0, 3.0])
    second = np.array([1.3, 1.5, 3.0])
    assert worst_difference(first, second) == pytest.approx(0.5)
    assert worst_difference(second, first) == pytest.approx(0.5)
    assert worst_difference(first[::-1], second[::-1]) == pytest.approx(0.5)


def test_worst_difference_refuses_unequal_records():
    with pytest.raises(MeasureError):
        worst_difference([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        worst_difference([], [])
    with pytest.raises(MeasureError):
        worst_difference([1.0, float("nan")], [1.0, 2.0])


# fit_residual

def test_fit_residual_of_a_known_line():
    # 0.2 ps a mV, with one edge 0.3 ps late and one 0.1 ps early of the line
    supplies = np.linspace(0.693, 0.707, 15)
    delays = 50 * PS + 0.2 * PS * (supplies - 0.7) * 1e3
    delays[3] += 0.3 * PS
    delays[11] -= 0.1 * PS
    slope, residual = supply.fit_residual(supplies, delays)
    assert slope / PS * 1e-3 == pytest.approx(0.2, rel=0.05)
    assert residual == pytest.approx(0.4 * PS, rel=0.1)

    # A falling line gives a negative slope and the same residual
    slope, again = supply.fit_residual(supplies, 2 * delays[0] - delays)
    assert slope < 0
    assert again == pytest.approx(residual, rel=1e-6)


def test_fit_residual_of_an_exact_line_is_zero():
    supplies = np.array([0.69, 0.70, 0.71])
    slope, residual = supply.fit_residual(supplies, 3e-9 * supplies)
    assert slope == pytest.approx(3e-9)
    assert residual == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("supplies, delays", [
    ([0.69, 0.70], [1e-12, 2e-12]),
    ([0.69, 0.70, 0.71], [1e-12, 2e-12]),
    ([0.69, 0.70, float("nan")], [1e-12, 2e-12, 3e-12]),
    ([0.70, 0.70, 0.70], [1e-12, 2e-12, 3e-12]),
])
def test_fit_residual_refuses_missing_or_garbled_input(supplies, delays):
    with pytest.raises(MeasureError):
        supply.fit_residual(supplies, delays)


# duty_cycle

def test_duty_cycle_of_known_edges():
    rises = pad_grid(5)
    falls = rises + 0.55 * PERIOD
    assert duty_cycle(rises, falls, rises[0], rises[4]) == pytest.approx(0.55)


def test_duty_cycle_from_a_waveform_with_swapped_edges():
    # A clock high for 40% of its period reads 0.4, and its complement 0.6
    t = np.arange(0, 6 * PERIOD, 0.5 * PS)
    high = (t % PERIOD) < 0.4 * PERIOD
    v = np.where(high, VDD, 0.0)
    rise, fall = crossings(t, v, VDD / 2, "rise"), crossings(t, v, VDD / 2, "fall")
    assert duty_cycle(rise, fall, PERIOD / 2, 5 * PERIOD) == pytest.approx(0.4, abs=0.01)
    assert duty_cycle(fall, rise, PERIOD / 2, 5 * PERIOD) == pytest.approx(0.6, abs=0.01)


def test_duty_cycle_counts_whole_cycles_only():
    # The last rise in the window has no next rise, so its cycle is left out
    rises = pad_grid(3)
    falls = rises + np.array([0.5, 0.3, 0.9]) * PERIOD
    assert duty_cycle(rises, falls, 0.0, 1.0) == pytest.approx(0.4)


def test_duty_cycle_refuses_a_missing_fall():
    rises = pad_grid(4)
    falls = rises[[0, 2, 3]] + 0.5 * PERIOD
    with pytest.raises(MeasureError, match="0 falling edges"):
        duty_cycle(rises, falls, 0.0, 1.0)


def test_duty_cycle_refuses_an_empty_window():
    rises = pad_grid(4)
    with pytest.raises(MeasureError, match="no whole cycle"):
        duty_cycle(rises, rises + 0.5 * PERIOD, 10 * PERIOD, 20 * PERIOD)


# duty_split and check_polarity

SPLIT_PATH = [("rx", "ref", False), ("coarse", "cout", True), ("fine", "lout", False),
              ("outbuf", "dqs_out", True)]
SPLIT_LEVELS = {"ref": VDD / 2, "cout": 0.3, "lout": 0.3, "dqs_out": 0.3}


def clock(t, rise, high, level):
    return np.where(((t - rise) % PERIOD) < high, level, 0.0)


def path_waves(pad_high):
    """Pad and path nets with known delays, cout and lout low while the pad is high."""
    t = np.arange(0, 8 * PERIOD, 0.5 * PS)
    pad = clock(t, 10.25 * PS, pad_high, 0.15)
    waves = {"ck_p": (t, 0.275 + pad), "ck_n": (t, 0.425 - pad)}

    # Delay from the pad's rise and fall to each net's following edges, in ps
    delays = {"ref": (20, 24), "cout": (50, 60), "lout": (80, 88), "dqs_out": (100, 109)}
    for net, (rise, fall) in delays.items():
        level = VDD if net == "ref" else 0.6
        high = pad_high + (fall - rise) * PS
        wave = clock(t, (10.25 + rise) * PS, high, level)
        waves[net] = (t, level - wave if net in ("cout", "lout") else wave)
    return waves


def test_duty_split_of_known_delays():
    # rx stretches the high time by 4 ps, the coarse line the low-active pulse by 6 ps more,
    # the fine line shortens it by 2 ps and outbuf stretches dqs_out's high time by 1 ps
    waves = path_waves(0.5 * PERIOD)
    duties, shares = duty_split(waves, SPLIT_PATH, SPLIT_LEVELS, 210 * PS, 1210 * PS)
    assert duties == pytest.approx([0.5, 0.52, 0.55, 0.54, 0.545], abs=1e-4)
    assert list(shares) == ["rx", "coarse", "fine", "outbuf"]
    assert [shares[block] for block in shares] == pytest.approx([0.02, 0.03, -0.01, 0.005],
                                                                abs=1e-4)
    assert sum(shares.values()) == pytest.approx(duties[-1] - duties[0], abs=1e-12)


def test_check_polarity_follows_the_pad_step():
    low = duty_split(path_waves(0.45 * PERIOD), SPLIT_PATH, SPLIT_LEVELS, 210 * PS, 1210 * PS)
    high = duty_split(path_waves(0.55 * PERIOD), SPLIT_PATH, SPLIT_LEVELS, 210 * PS, 1210 * PS)
    gains = check_polarity(low[0], high[0], ["ref", "cout", "lout", "dqs_out"])
    assert gains == pytest.approx([1.0] * 4, abs=1e-3)


def test_check_polarity_catches_an_inverted_net_read_as_it_is():
    # The coarse line inverts, so a path that calls it non-inverting turns the pad step around
    # from cout to lout, and outbuf turns it back
    path = [(block, net, False) for block, net, _ in SPLIT_PATH]
    low = duty_split(path_waves(0.45 * PERIOD), path, SPLIT_LEVELS, 210 * PS, 1210 * PS)
    high = duty_split(path_waves(0.55 * PERIOD), path, SPLIT_LEVELS, 210 * PS, 1210 * PS)
    with pytest.raises(SupplyError, match="cout moves .* wrong polarity"):
        check_polarity(low[0], high[0], ["ref", "cout", "lout", "dqs_out"])
    with pytest.raises(SupplyError, match="no step"):
        check_polarity(high[0], low[0], ["ref", "cout", "lout", "dqs_out"])


def test_duty_split_refuses_a_missing_net():
    waves = path_waves(0.5 * PERIOD)
    del waves["lout"]
    with pytest.raises(SupplyError, match="no wave of lout, the fine output"):
        duty_split(waves, SPLIT_PATH, SPLIT_LEVELS, 210 * PS, 1210 * PS)


# average_power

def test_average_power_of_a_steady_draw():
    t = np.linspace(0, 10 * PERIOD, 101)
    current = np.full_like(t, -1e-3)
    assert average_power(t, VDD, current, 0.0, 10 * PERIOD) == pytest.approx(0.7e-3)

    # A source that takes current in absorbs power
    assert average_power(t, VDD, -current, 0.0, 10 * PERIOD) == pytest.approx(-0.7e-3)


def test_average_power_of_a_pulse_train():
    # 2 mA for the first quarter of each period, none after it, averages 0.35 mW at 0.7 V
    t = np.arange(0, 4 * PERIOD + 0.05 * PS, 0.1 * PS)
    current = np.where((t % PERIOD) < PERIOD / 4, -2e-3, 0.0)
    power = average_power(t, VDD, current, PERIOD, 3 * PERIOD)
    assert power == pytest.approx(0.35e-3, rel=2e-3)


def test_average_power_window_ends_are_interpolated():
    # A ramp of current from 0 to -1 mA over 1 ns, averaged over its middle half
    t = np.array([0.0, 1e-9])
    current = np.array([0.0, -1e-3])
    assert average_power(t, 1.0, current, 0.25e-9, 0.75e-9) == pytest.approx(0.5e-3)
    assert average_power(t, 1.0, current, 0.0, 0.5e-9) == pytest.approx(0.25e-3)


@pytest.mark.parametrize("t, i, start, stop", [
    ([0.0, 1e-9], [0.0, 1e-3], -1e-10, 5e-10),
    ([0.0, 1e-9], [0.0, 1e-3], 5e-10, 2e-9),
    ([0.0, 1e-9], [0.0, 1e-3], 5e-10, 5e-10),
    ([0.0, 1e-9], [0.0], 0.0, 1e-9),
    ([0.0, 1e-9], [0.0, float("nan")], 0.0, 1e-9),
    ([1e-9, 0.0], [0.0, 1e-3], 0.0, 1e-9),
])
def test_average_power_refuses_missing_or_garbled_input(t, i, start, stop):
    with pytest.raises(MeasureError):
        average_power(t, VDD, i, start, stop)


# Decks

def test_ripple_split_is_whole_cycles():
    supply.corner.set_frequency(4.8e9)
    assert supply.cycles_per_part() == 24
    assert supply.ripple_ceiling() <= supply.corner.PERIOD / 200


def test_latch_ic_sets_the_exit():
    # 62 is held as coarse 7 and fine 6
    lines = supply.latch_ic(62, VDD, "xdll.xcoarse").splitlines()
    assert ".ic v(xdll.xcoarse.xstep6.q)=0.0000" in lines
    assert ".ic v(xdll.xcoarse.xstep7.q)=0.7000" in lines
    assert ".ic v(xdll.xcoarse.qb7)=0.0000" in lines
    assert supply.latch_ic(59, VDD, "xdll.xcoarse") == supply.latch_ic(54, VDD, "xdll.xcoarse")
    assert len(lines) == 6 * 32


def test_ripple_deck_carries_the_ripple_and_the_code():
    supply.corner.set_frequency(4.8e9)
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD}
    text = supply.ripple_deck(env, 62, 0, 30)
    assert "$" + "{" not in text
    phase = (360 - 360 / 96 * supply.SETTLE_CYCLES) % 360
    assert f"vvddl vddl 0 sin(0.7000 7.0000e-03 5.0000e+07 0 0 {phase:.6f})" in text
    assert "vsel7 sel7 0 0.7000" in text and "vsel6 sel6 0 0.0000" in text
    assert "vfine_th5 fine_th5 0 0.7000" in text and "vfine_th6 fine_th6 0 0.0000" in text
    assert f" {30 * supply.corner.PERIOD:.6e} " in text


def test_hold_deck_keeps_the_loads_off_the_dll_supplies():
    supply.corner.set_frequency(4.8e9)
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD}
    text = supply.hold_deck(env, 97, 25)
    assert "$" + "{" not in text
    assert "nnext_p next_out dqs_out next_vdd next_vdd" in text
    assert "Nlogic_p_q31 q31_b q31 logic logic" in text
    assert (".save v(ck_p) v(ck_n) v(xdll.xloop.ref) v(xdll.xloop.cout) v(xdll.xloop.lout) "
            "v(dqs_out) i(vvdd) i(vvddl)") in text


def test_hold_deck_moves_only_the_pad_fall():
    supply.corner.set_frequency(4.8e9)
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD}
    period = supply.corner.PERIOD
    for duty in (0.5, 0.45, 0.55):
        text = supply.hold_deck(env, 97, 25, duty)
        width = f"{duty * period - supply.corner.PAD_EDGE:.6e}"
        assert f"2.5000e-11 2.5000e-11 {width} {period:.6e})" in text
        assert f"pad duty cycle {100 * duty:.0f}%" in text.splitlines()[0]
    with pytest.raises(SupplyError):
        supply.hold_deck(env, 97, 25, 0.8)
