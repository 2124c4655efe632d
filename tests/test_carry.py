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


# Codes and levels

HELD_LEVELS = {(0, 0): -20.0 * PS, (0, 16): 12.0 * PS, (1, 0): -4.0 * PS, (1, 16): 28.0 * PS}


def test_carry_codes_keep_the_total_code():
    assert carry.carry_codes("up", 1) == ((0, 16), (1, 9))
    assert carry.carry_codes("up", 2) == ((0, 16), (1, 10))
    assert carry.carry_codes("down", 1) == ((1, 0), (0, 7))
    assert carry.carry_codes("down", 2) == ((1, 0), (0, 6))
    for direction, steps in carry.CARRIES:
        before, after = carry.carry_codes(direction, steps)
        moved = 8 * after[0] + after[1] - 8 * before[0] - before[1]
        assert moved == (steps if direction == "up" else -steps)


def test_carry_codes_refuse_an_unknown_carry():
    with pytest.raises(carry.CarryError):
        carry.carry_codes("up", 3)
    with pytest.raises(carry.CarryError):
        carry.carry_codes("sideways", 1)


def test_mixed_codes_take_one_bus_each():
    assert carry.mixed_codes((0, 16), (1, 9)) == {"new fine": (0, 9), "new coarse": (1, 16)}
    assert carry.mixed_codes((1, 0), (0, 6)) == {"new fine": (1, 6), "new coarse": (0, 0)}


def test_code_level_between_the_fine_line_ends():
    assert carry.code_level(HELD_LEVELS, (0, 9)) == pytest.approx(-2.0 * PS)
    assert carry.code_level(HELD_LEVELS, (1, 7)) == pytest.approx(10.0 * PS)
    assert carry.code_level(HELD_LEVELS, (1, 16)) == pytest.approx(28.0 * PS)


def test_code_level_refuses_a_code_outside_the_holds():
    with pytest.raises(carry.CarryError):
        carry.code_level(HELD_LEVELS, (2, 3))
    with pytest.raises(carry.CarryError):
        carry.code_level(HELD_LEVELS, (0, 17))


def test_check_levels_known_answer():
    fine_step, coarse_step = carry.check_levels(HELD_LEVELS)
    assert fine_step == pytest.approx(2.0 * PS)
    assert coarse_step == pytest.approx(16.0 * PS)


def test_check_levels_refuses_swapped_or_missing_holds():
    swapped = dict(HELD_LEVELS)
    swapped[(0, 0)], swapped[(0, 16)] = swapped[(0, 16)], swapped[(0, 0)]
    with pytest.raises(carry.CarryError):
        carry.check_levels(swapped)
    with pytest.raises(carry.CarryError):
        carry.check_levels(HELD_LEVELS | {(1, 0): -30.0 * PS, (1, 16): 2.0 * PS})
    with pytest.raises(carry.CarryError):
        carry.check_levels({code: level for code, level in HELD_LEVELS.items() if code != (1, 16)})
    with pytest.raises(carry.CarryError):
        carry.check_levels(HELD_LEVELS | {(1, 16): np.nan})


def test_check_levels_refuses_a_span_far_from_two_coarse_steps():
    # Eight fine steps of 0.5 ps against a 16 ps coarse step
    short = {(0, 0): -20.0 * PS, (0, 16): -12.0 * PS, (1, 0): -4.0 * PS, (1, 16): 4.0 * PS}
    with pytest.raises(carry.CarryError):
        carry.check_levels(short)
    long = {(0, 0): -20.0 * PS, (0, 16): 60.0 * PS, (1, 0): -4.0 * PS, (1, 16): 76.0 * PS}
    with pytest.raises(carry.CarryError):
        carry.check_levels(long)


def test_move_levels_of_a_carry_and_a_return():
    up = {"before": (0, 16), "after": (1, 9), "carry": ("up", 1)}
    found = carry.move_levels(HELD_LEVELS, up)
    assert found["before"] == pytest.approx(12.0 * PS)
    assert found["after"] == pytest.approx(14.0 * PS)
    assert found["new fine"] == pytest.approx(-2.0 * PS)
    assert found["new coarse"] == pytest.approx(28.0 * PS)
    back = {"before": (1, 9), "after": (1, 0), "carry": None}
    assert set(carry.move_levels(HELD_LEVELS, back)) == {"before", "after"}


def test_classify_known_answer():
    levels = {"before": 12.0 * PS, "after": 14.0 * PS, "new fine": -2.0 * PS,
              "new coarse": 28.0 * PS}
    labels = carry.classify(np.array([12.5, 13.9, -1.0, 27.0, 22.0]) * PS, levels)
    assert labels == ["before", "after", "new fine", "new coarse", "new coarse"]


def test_classify_with_the_levels_in_either_order():
    levels = {"before": 14.0 * PS, "after": 12.0 * PS}
    assert carry.classify(np.array([13.9, 12.1]) * PS, levels) == ["before", "after"]
    levels = {"after": 12.0 * PS, "before": 14.0 * PS}
    assert carry.classify(np.array([13.9, 12.1]) * PS, levels) == ["before", "after"]


def test_classify_refuses_an_error_that_is_not_finite():
    with pytest.raises(carry.CarryError):
        carry.classify(np.array([1.0, np.nan]) * PS, {"before": 0.0})
    with pytest.raises(carry.CarryError):
        carry.classify(np.array([1.0]) * PS, {})


# Moves and their edges

def test_move_windows_reach_a_period_further_with_a_lagged_fine_code():
    moves = [{"carry": ("up", 1)}, {"carry": None}]
    windows = carry.move_windows([10 * T, 12 * T + T], moves, T, lag=T)
    guard = carry.WINDOW_GUARD
    assert windows[0] == pytest.approx((9 * T + guard, 12 * T - guard))
    assert windows[1] == pytest.approx((12 * T + guard, 14 * T - guard))
    with pytest.raises(carry.CarryError):
        carry.move_windows([10 * T], moves, T)


def test_attribute_known_answer():
    windows = [(PAD[10] - T + 30 * PS, PAD[10] + T + 30 * PS),
               (PAD[13] - T + 60 * PS, PAD[13] + T + 60 * PS)]
    launches = np.array([9, 10, 11, 12, 13, 14, 20])
    owner = carry.attribute(PAD, launches, windows)
    assert list(owner) == [-1, 0, 0, -1, 1, 1, -1]


def test_attribute_refuses_windows_that_overlap():
    windows = [(PAD[10] - T, PAD[10] + T), (PAD[11] - T, PAD[11] + T)]
    with pytest.raises(carry.CarryError):
        carry.attribute(PAD, np.array([5]), windows)
    with pytest.raises(carry.CarryError):
        carry.attribute(PAD, np.array([5]), windows[::-1])


def test_worst_counts_in_either_order():
    moves = [{"carry": ("up", 1)}, {"carry": None}, {"carry": ("up", 1)}, {"carry": ("down", 1)}]
    counts = [1, 0, 2, 0]
    phases = [10 * PS, 0.0, 60 * PS, 30 * PS]
    worst = carry.worst_counts(moves, counts, phases)
    assert worst[("up", 1)] == (2, [pytest.approx(60 * PS)])
    assert worst[("down", 1)] == (0, [pytest.approx(30 * PS)])
    worst = carry.worst_counts(moves[::-1], counts[::-1], phases[::-1])
    assert worst[("up", 1)] == (2, [pytest.approx(60 * PS)])
    with pytest.raises(carry.CarryError):
        carry.worst_counts(moves, counts[:3], phases)


# Plan

def test_sweep_plan_cycles_the_carries_and_covers_a_period():
    plan = carry.sweep_plan(T, 6 * PS, phases=8)
    carries = [move for move in plan if move["carry"]]
    swept = [move for move in carries if not move["design"]]
    design = [move for move in carries if move["design"]]
    assert [move["carry"] for move in swept] == carry.CARRIES * 2
    assert [move["carry"] for move in design] == carry.CARRIES
    assert [move["phase"] for move in swept] == pytest.approx(list(np.arange(8) * T / 8))
    assert all(move["phase"] == 6 * PS for move in design)

    # Each carry starts where the move before it ended, and a return moves the fine code alone
    code = carry.HELD[0]
    for move in plan:
        assert move["before"] == code
        if move["carry"] is None:
            assert move["after"][0] == move["before"][0]
        code = move["after"]


def test_sweep_plan_spaces_every_move_two_periods_apart():
    for lag in (0, 1):
        plan = carry.sweep_plan(T, 6 * PS, phases=8, lag_cycles=lag)
        times = np.array([move["cycle"] * T + move["phase"] + (lag * T if move["carry"] is None
                                                               else 0.0) for move in plan])
        assert np.min(np.diff(times)) >= 2 * T - 1e-15
        assert plan[0]["cycle"] == carry.sweep_start()


def test_sweep_plan_refuses_phases_that_do_not_share_out():
    with pytest.raises(carry.CarryError):
        carry.sweep_plan(T, 6 * PS, phases=10)


def test_return_bit_moves_at_every_return_and_no_carry():
    bit = int(carry.RETURN_BIT.removeprefix("fine_th"))
    for move in carry.sweep_plan(T, 6 * PS, phases=8):
        toggles = (move["before"][1] > bit) != (move["after"][1] > bit)
        assert toggles == (move["carry"] is None)


def test_exit_elements_either_side_of_the_lock_code():
    assert carry.exit_elements(62.7) == [6, 7]
    assert carry.exit_elements(68.0) == [7, 8]
    assert carry.exit_elements(75.9) == [7, 8]
    assert carry.exit_elements(3.0) == [2, 3]
    assert carry.exit_elements(400.0) == [27, 28]
    with pytest.raises(carry.CarryError):
        carry.exit_elements(np.nan)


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
    """A trace that toggles at each edge time before stop, with short ramps."""
    t, v = [0.0], [high if start_high else 0.0]
    level = start_high
    for edge in edges[np.asarray(edges) < stop - ramp]:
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


# Synthetic sweep

SWEEP_T = 1 / 4.8e9
ELEMENT = 6
CODE_STEP = 2 * PS


def sweep_schedule(plan, period):
    """Bus changes at their vdd/2 crossings, as (time, coarse offset or None, fine)."""
    steps = [(0.0, carry.HELD[0][0], carry.HELD[0][1])]
    for n, (coarse, fine) in enumerate(carry.HELD[1:] + carry.HELD[:1], start=1):
        steps.append(((n * carry.HOLD_CYCLES + carry.HOLD_PHASE) * period, coarse, fine))
    for move in plan:
        t = move["cycle"] * period + carry.cr.PAD_EDGE / 2 + move["phase"]
        steps.append((t, move["after"][0] if move["carry"] else None, move["after"][1]))
    return steps


def bus_at(steps, t, part):
    values = [step[part] for step in steps if step[0] <= t and step[part] is not None]
    return values[-1] if values else steps[0][part]


def sweep_waves(plan, lead, gap, vdd=0.7):
    """Waves of a sweep whose edges take sel lead after launch and the fine code gap later.

    Every code's error is its total code times CODE_STEP, less 24 ps.
    """
    period = SWEEP_T
    cycles = plan[-1]["cycle"] + carry.RETURN_CYCLES + carry.TAIL_CYCLES
    pad = np.arange(cycles) * period + carry.cr.PAD_EDGE / 2
    stop = cycles * period
    steps = sweep_schedule(plan, period)
    codes, out = [], []
    for n in range(cycles - 1):
        coarse = bus_at(steps, pad[n] + lead, 1)
        fine = bus_at(steps, pad[n] + lead + gap, 2)
        codes.append((coarse, fine))
        out.append(pad[n + 1] + (8 * coarse + fine) * CODE_STEP - 24 * PS)
    t_p, ck_p = square(np.sort(np.concatenate([pad, pad + period / 2])), vdd, stop=stop)
    waves = {"ck_p": (t_p, ck_p), "ck_n": (t_p, vdd - ck_p),
             "dqs_out": square(np.sort(np.concatenate([out, np.array(out) + period / 2])), vdd,
                               stop=stop)}

    # Buses at the line, each toggling where its bit changes
    sel = [t for (t, coarse, _), (_, was, _) in zip(steps[1:], steps)
           if coarse is not None and coarse != bus_at(steps, t - 1 * PS, 1)]
    waves[f"sel{ELEMENT}"] = square(np.array(sel), vdd, start_high=True, stop=stop)
    for bit in (0, 8, 15):
        moves = [t for t, _, fine in steps[1:]
                 if (fine > bit) != (bus_at(steps, t - 1 * PS, 2) > bit)]
        waves[f"fine_th{bit}"] = square(np.array(moves), vdd, start_high=True, stop=stop)

    # Exit element input and cout, an even exit with a window
    passages = pad + 85 * PS
    waves[f"xcoarse.fwd{ELEMENT - 1}"] = square(np.sort(np.concatenate(
        [passages[1:] - period / 2, passages])), vdd, stop=stop)
    waves["cout"] = square(np.sort(np.concatenate([pad + 158 * PS, pad + 158 * PS + period / 2])),
                           vdd, stop=stop)
    return waves, pad, codes


def expected_counts(plan, pad, lead, gap):
    """Edges each carry reaches with one bus and not the other."""
    counts = []
    for move in plan:
        if move["carry"] is None:
            continue
        release = move["cycle"] * SWEEP_T + carry.cr.PAD_EDGE / 2 + move["phase"]
        counts.append(int(np.sum((pad + lead < release) & (release <= pad + lead + gap))))
    return counts


def worst_expected(plan, counts):
    moves = [move for move in plan if move["carry"]]
    worst = {}
    for move, count in zip(moves, counts):
        worst[move["carry"]] = max(worst.get(move["carry"], 0), count)
    design = {carry_: sum(c for m, c in zip(moves, counts) if m["design"] and m["carry"] == carry_)
              for carry_ in carry.CARRIES}
    return worst, design


# Edges take sel 0.6 of a period before launch, so with a gap of 0.7 a release from 0.1 to 0.4
# of a period after the pad edge meets no edge, and with a gap of 1.4 one from 0.4 to 0.8
# meets two
@pytest.mark.parametrize("gap, design_phase", [(0.7, 40 * PS), (0.7, 150 * PS), (1.4, 40 * PS)])
def test_sweep_figures_count_the_mixed_edges_of_each_carry(gap, design_phase):
    lead, gap = -0.6 * SWEEP_T, gap * SWEEP_T
    plan = carry.sweep_plan(SWEEP_T, design_phase, phases=16)
    waves, pad, _ = sweep_waves(plan, lead, gap)
    found = carry.sweep_figures(waves, 0.7, SWEEP_T, ELEMENT, plan, "together")
    counts = expected_counts(plan, pad, lead, gap)
    worst, design = worst_expected(plan, counts)
    assert found["worst"] == worst
    assert found["design"] == design
    assert set(worst.values()) == ({1} if gap < SWEEP_T else {2})

    # The clean arc lies between one edge's fine sampling and the next edge's sel sampling
    assert found["window"] == pytest.approx(max(0.0, SWEEP_T - gap), abs=SWEEP_T / 16 + 0.1 * PS)


def test_sweep_figures_at_the_design_phase_inside_and_outside_the_window():
    lead, gap = -0.6 * SWEEP_T, 0.7 * SWEEP_T
    for phase, mixed in ((40 * PS, 0), (150 * PS, 1)):
        plan = carry.sweep_plan(SWEEP_T, phase, phases=16)
        waves, pad, _ = sweep_waves(plan, lead, gap)
        found = carry.sweep_figures(waves, 0.7, SWEEP_T, ELEMENT, plan, "together")
        assert set(found["design"].values()) == {mixed}


def test_sweep_figures_refuse_a_missing_move():
    plan = carry.sweep_plan(SWEEP_T, 40 * PS, phases=16)
    waves, _, _ = sweep_waves(plan, -0.6 * SWEEP_T, 0.7 * SWEEP_T)
    t, v = waves[carry.RETURN_BIT]
    waves[carry.RETURN_BIT] = (t, np.where(t > 40 * SWEEP_T, v[np.searchsorted(t, 40 * SWEEP_T)],
                                           v))
    with pytest.raises(carry.CarryError):
        carry.sweep_figures(waves, 0.7, SWEEP_T, ELEMENT, plan, "together")


def test_sweep_figures_refuse_an_edge_at_no_code():
    plan = carry.sweep_plan(SWEEP_T, 40 * PS, phases=16)
    waves, pad, codes = sweep_waves(plan, -0.6 * SWEEP_T, 0.7 * SWEEP_T)

    # Move one edge that no move reaches by 10 ps
    times = [move["cycle"] * SWEEP_T + carry.cr.PAD_EDGE / 2 + move["phase"] for move in plan]
    windows = carry.move_windows(times, plan, SWEEP_T)
    clear = [n for n in range(carry.sweep_start(), len(codes))
             if carry.attribute(pad, [n], windows)[0] < 0]
    assert clear
    t, v = waves["dqs_out"]
    edge = pad[clear[0] + 1] + (8 * codes[clear[0]][0] + codes[clear[0]][1]) * CODE_STEP - 24 * PS
    waves["dqs_out"] = (np.where(np.abs(t - edge) < 2 * PS, t + 10 * PS, t), v)
    with pytest.raises(carry.CarryError):
        carry.sweep_figures(waves, 0.7, SWEEP_T, ELEMENT, plan, "together")
