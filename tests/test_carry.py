"""Carry bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import carry  # noqa: E402
import dllmeasure as dm  # noqa: E402

PS = 1e-12
T = 208.33 * PS
PAD = np.arange(40) * T + 12.5 * PS
LEVELS = {"low": 1.9 * PS, "mixed_early": -13.1 * PS, "high": 3.4 * PS, "mixed_late": 18.4 * PS}


# Edges and levels

def test_launch_errors_known_answer():
    errors = np.array([2.0, -13.0, 18.0]) * PS
    out = PAD[[5, 6, 7]] + errors
    launches, found = carry.launch_errors(PAD, out, T)
    assert list(launches) == [4, 5, 6]
    assert np.allclose(found, errors)


def test_launch_errors_refuses_an_edge_far_from_every_pad_edge():
    with pytest.raises(carry.CarryError):
        carry.launch_errors(PAD, PAD[[5, 6]] + 0.45 * T, T)


def test_launch_errors_refuses_unordered_edges():
    with pytest.raises(dm.MeasureError):
        carry.launch_errors(PAD, PAD[[6, 5]], T)


def test_held_levels_mean_of_each_hold():
    launches = np.array([2, 3, 6, 7])
    errors = np.array([1.0, 3.0, -12.0, -14.0]) * PS
    levels = carry.held_levels(launches, errors, {"low": [2, 3], "mixed_early": [6, 7]})
    assert levels["low"] == pytest.approx(2.0 * PS)
    assert levels["mixed_early"] == pytest.approx(-13.0 * PS)


def test_held_levels_refuses_an_empty_hold():
    with pytest.raises(carry.CarryError):
        carry.held_levels(np.array([2, 3]), np.array([1.0, 2.0]) * PS, {"low": [10, 11]})


# Classification

def test_classify_known_answer():
    errors = np.array([2.5, 2.9, -12.0, 17.0, 1.0]) * PS
    labels = carry.classify(errors, LEVELS)
    assert list(labels) == ["low", "high", "mixed_early", "mixed_late", "low"]


def test_classify_with_the_pair_in_either_order():
    levels = dict(LEVELS, low=3.4 * PS, high=1.9 * PS)
    labels = carry.classify(np.array([3.3, 2.0]) * PS, levels)
    assert list(labels) == ["low", "high"]


def test_classify_refuses_mixed_levels_inside_the_pair():
    with pytest.raises(carry.CarryError):
        carry.classify(np.array([1.0]) * PS, dict(LEVELS, mixed_early=2.5 * PS))


def test_classify_refuses_a_missing_level():
    levels = {key: value for key, value in LEVELS.items() if key != "mixed_late"}
    with pytest.raises(carry.CarryError):
        carry.classify(np.array([1.0]) * PS, levels)


def test_classify_refuses_an_error_that_is_not_finite():
    with pytest.raises(carry.CarryError):
        carry.classify(np.array([1.0, np.nan]) * PS, LEVELS)


# Moves and their edges

def test_attribute_and_count_known_answer():
    releases = np.array([PAD[10] + 30 * PS, PAD[13] + 60 * PS])
    launches = np.array([9, 10, 11, 12, 13, 14, 20])
    owner = carry.attribute(PAD, launches, releases, T)
    assert list(owner) == [-1, 0, 0, -1, 1, 1, -1]
    labels = np.array(["low", "mixed_early", "high", "high", "mixed_late", "low", "mixed_late"])
    assert list(carry.mixed_counts(owner, labels, 2)) == [1, 1]


def test_attribute_reaches_a_period_further_with_a_lagged_fine_code():
    releases = np.array([PAD[10] + 30 * PS])
    owner = carry.attribute(PAD, np.array([9, 10, 11, 12, 13]), releases, T, lag=T)
    assert list(owner) == [-1, 0, 0, 0, -1]
    owner = carry.attribute(PAD, np.array([9, 10, 11, 12, 13]), releases, T)
    assert list(owner) == [-1, 0, 0, -1, -1]


def test_attribute_refuses_releases_too_close():
    with pytest.raises(carry.CarryError):
        carry.attribute(PAD, np.array([5]), PAD[[10, 11]], T)
    with pytest.raises(carry.CarryError):
        carry.attribute(PAD, np.array([5]), PAD[[10, 12]], T, lag=T)


def test_release_phases_known_answer():
    releases = np.array([PAD[3] + 6 * PS, PAD[7] + 150 * PS])
    assert np.allclose(carry.release_phases(PAD, releases, T), [6 * PS, 150 * PS])


def test_release_phases_refuses_a_release_before_the_first_pad_edge():
    with pytest.raises(carry.CarryError):
        carry.release_phases(PAD, np.array([1 * PS]), T)


# Safe window

STEP = T / 24
PHASES = np.arange(24) * STEP


def test_safe_window_known_answer():
    mixed = (PHASES > 9.5 * STEP) | (PHASES < 2.5 * STEP)
    start, end, width = carry.safe_window(PHASES, mixed, T)
    assert start == pytest.approx(2.5 * STEP)
    assert end == pytest.approx(9.5 * STEP)
    assert width == pytest.approx(7 * STEP)


def test_safe_window_across_the_period_end():
    mixed = (PHASES > 4.5 * STEP) & (PHASES < 18.5 * STEP)
    start, end, width = carry.safe_window(PHASES, mixed, T)
    assert start == pytest.approx(18.5 * STEP)
    assert end == pytest.approx(4.5 * STEP)
    assert width == pytest.approx(10 * STEP)


def test_safe_window_in_either_phase_order():
    mixed = (PHASES > 9.5 * STEP) | (PHASES < 2.5 * STEP)
    order = np.arange(24)[::-1]
    assert carry.safe_window(PHASES[order], mixed[order], T) == pytest.approx(
        carry.safe_window(PHASES, mixed, T))


def test_safe_window_takes_the_widest_of_two():
    mixed = np.isin(np.arange(24), [0, 5, 6])
    start, end, width = carry.safe_window(PHASES, mixed, T)
    assert width == pytest.approx(17 * STEP)
    assert start == pytest.approx(6.5 * STEP)


def test_safe_window_when_a_repeat_mixes():
    phases = np.concatenate([PHASES, [PHASES[3]]])
    mixed = np.concatenate([np.zeros(24, dtype=bool), [True]])
    _, _, width = carry.safe_window(phases, mixed, T)
    assert width == pytest.approx(23 * STEP)


def test_safe_window_every_phase_or_none():
    assert carry.safe_window(PHASES, np.zeros(24, dtype=bool), T) == (None, None, T)
    assert carry.safe_window(PHASES, np.ones(24, dtype=bool), T) == (None, None, 0.0)


def test_safe_window_refuses_unequal_lengths():
    with pytest.raises(carry.CarryError):
        carry.safe_window(PHASES, np.zeros(23, dtype=bool), T)


# Plan and codes

def test_sweep_plan_alternates_and_covers_a_period():
    plan = carry.sweep_plan(T, 6 * PS, phases=8)
    swept, design = plan[:8], plan[8:]
    assert [up for _, _, up in swept] == [True, False] * 4
    assert [phase for _, phase, _ in swept] == pytest.approx(list(np.arange(8) * T / 8))
    assert all(phase == 6 * PS for _, phase, _ in design)
    releases = np.array([cycle * T + phase for cycle, phase, _ in plan])
    assert np.min(np.diff(releases)) >= 1.9 * T


def test_sweep_plan_spaces_lagged_moves_a_cycle_further():
    plan = carry.sweep_plan(T, 6 * PS, phases=8, lag_cycles=1)
    releases = np.array([cycle * T + phase for cycle, phase, _ in plan])
    assert np.min(np.diff(releases)) >= 2.9 * T


def test_carries_either_side_of_the_lock_code():
    assert carry.carries_near(62.7) == [6, 7]
    assert carry.carries_near(64.0) == [7, 8]


# Sampling instants

def test_together_window_at_an_even_exit():
    passages = PAD[2:6] + 85 * PS
    falls = np.sort(np.concatenate([PAD[1:7] + 85 * PS - T / 2]))
    cout = PAD[2:7] + 158 * PS
    found = carry.together_window(passages, falls, cout, T)
    assert found["lead"] == pytest.approx(T / 2)
    assert found["gap"] == pytest.approx(158 * PS - 85 * PS + T / 2)
    assert found["width"] == pytest.approx(T - found["gap"])
    assert found["closes"][0] - found["opens"][0] == pytest.approx(found["width"])


def test_together_window_closed_at_an_odd_exit():
    passages = PAD[2:6] + 95 * PS
    falls = PAD[1:7] + 95 * PS
    found = carry.together_window(passages, falls, PAD[2:7] + 158 * PS, T)
    assert found["lead"] == pytest.approx(T)
    assert found["width"] == 0.0


def test_together_window_refuses_an_edge_before_any_fall():
    with pytest.raises(carry.CarryError):
        carry.together_window(PAD[2:5], PAD[3:6], PAD[2:7] + 150 * PS, T)


def test_inside_arc_either_side_of_the_period_end():
    assert carry.inside_arc(170 * PS, 145 * PS, 187 * PS, T)
    assert not carry.inside_arc(6 * PS, 145 * PS, 187 * PS, T)
    assert carry.inside_arc(6 * PS, 190 * PS, 20 * PS, T)
    assert not carry.inside_arc(100 * PS, 190 * PS, 20 * PS, T)


# Design release

def square(edges, high, start_high=False, ramp=2 * PS, stop=60 * T):
    """A trace that toggles at each edge time, with short ramps."""
    t, v = [0.0], [high if start_high else 0.0]
    level = start_high
    for edge in edges:
        t += [edge - ramp / 2, edge + ramp / 2]
        v += [v[-1], 0.0 if level else high]
        level = not level
    t.append(stop)
    v.append(v[-1])
    return np.array(t), np.array(v)


def design_waves(bit_phase, vdd=0.7):
    cycles = np.arange(60)
    pad = cycles * T + 12.5 * PS
    t_p, ck_p = square(np.sort(np.concatenate([pad, pad + T / 2])), vdd)
    ck_n = vdd - ck_p
    waves = {"ck_p": (t_p, ck_p), "ck_n": (t_p, ck_n)}
    waves["ref"] = square(np.sort(np.concatenate([pad + 23 * PS, pad + T / 2 + 23 * PS])), vdd)
    rises = pad[carry.DESIGN_RESET_CYCLES + 3::8] + T - 2 * PS
    waves["ck_div"] = square(np.sort(np.concatenate([rises, rises + 4 * T])), vdd)
    moves = rises[rises < 55 * T] + 2 * PS + bit_phase
    for name in carry.cr.SEL + carry.cr.FINE:
        waves[name] = square(moves, vdd)
    return waves


def test_design_release_known_answer():
    phase = carry.design_release(design_waves(6 * PS), 0.7, T)
    assert phase == pytest.approx(6 * PS, abs=0.1 * PS)


def test_design_release_across_the_pad_edge():
    phase = carry.design_release(design_waves(-8 * PS), 0.7, T)
    assert phase == pytest.approx(T - 8 * PS, abs=0.1 * PS)


def test_design_release_refuses_a_bus_that_never_moves():
    waves = design_waves(6 * PS)
    for name in carry.cr.SEL + carry.cr.FINE:
        waves[name] = (waves[name][0], np.zeros_like(waves[name][1]))
    with pytest.raises(carry.CarryError):
        carry.design_release(waves, 0.7, T)
