"""Tests of the noise bench's estimate"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise  # noqa: E402
from noise import NoiseError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

PS = 1e-12
FS = 1e-15
AC = 1e-18
PERIOD = noise.PERIOD
OMEGA = 2 * math.pi * noise.FREQUENCY


def pad_grid(cycles, first=10 * PS):
    return first + PERIOD * np.arange(cycles)


# edge_shift

# A path longer than a period still pairs each cycle with its own output edge
def test_edge_shift_long_path():
    pad = pad_grid(6)
    reference = 300 * PS
    extra = np.array([0, 1, -2, 3, 0, 0]) * FS
    shift = noise.edge_shift(pad, pad + reference + extra, reference, [1, 2, 3])
    assert shift == pytest.approx([1 * FS, -2 * FS, 3 * FS], abs=1e-20)
    assert noise.edge_shift(pad, pad + reference, reference, range(6)) == pytest.approx(
        np.zeros(6), abs=1e-20)


def test_edge_shift_bad_input():
    pad = pad_grid(6)
    out = pad + 50 * PS
    for cycles in ([-1], [6], []):
        with pytest.raises(NoiseError, match="outside"):
            noise.edge_shift(pad, out, 50 * PS, cycles)
    with pytest.raises(NoiseError, match="no output edges"):
        noise.edge_shift(pad, [], 50 * PS, [1])
    with pytest.raises(NoiseError, match="not a number"):
        noise.edge_shift(pad, out, float("nan"), [1])

    # Drop cycle 2's output edge, so its nearest is a whole period away
    with pytest.raises(NoiseError, match="cycle 2"):
        noise.edge_shift(pad, np.delete(out, 2), 50 * PS, [1, 2, 3])


# steady_delay

# The mean delay comes back however rough the estimate, within a quarter period
def test_steady_delay_known():
    pad = pad_grid(8)
    out = pad + 120 * PS + np.array([0, 0, 0, 0, 1, -1, 3, 0]) * FS
    for estimate in (120 * PS, 110 * PS, 140 * PS):
        delay = noise.steady_delay(pad, out, estimate, [4, 5, 6])
        assert delay == pytest.approx(120 * PS + 1 * FS, abs=1e-20)


def test_steady_delay_moving():
    pad = pad_grid(8)
    out = pad + 120 * PS + np.array([0, 0, 0, 0, 0, 3, 8, 0]) * FS
    with pytest.raises(NoiseError, match="8.00 fs"):
        noise.steady_delay(pad, out, 120 * PS, [4, 5, 6])


# sensitivity

def test_sensitivity_known():
    assert noise.sensitivity(1 * FS, 10 * AC) == pytest.approx(100.0)
    gamma = noise.sensitivity([2 * FS, -4 * FS], [10 * AC, 40 * AC])
    assert gamma == pytest.approx([200.0, -100.0])


@pytest.mark.parametrize("charge", [0.0, float("nan"), float("inf"), [10 * AC, 0.0]])
def test_sensitivity_bad_charge(charge):
    with pytest.raises(NoiseError, match="charge"):
        noise.sensitivity([1 * FS, 1 * FS], charge)


# jitter_variance

# Constant sensitivity and a density ramp, which the trapezoid rule takes exactly
def test_jitter_variance_known():
    tau = np.linspace(-10 * PS, 5 * PS, 4)
    gamma = np.full(4, 100.0)
    density = np.linspace(1e-24, 4e-24, 4)
    expected = 100.0 ** 2 * 2.5e-24 * 15 * PS / 2
    assert noise.jitter_variance(tau, gamma, density) == pytest.approx(expected, rel=1e-12)


# Sampled white current of one-sided density S has variance S / (2 dt), and the edge shift is
# the sum of gamma i dt, so a fixed-seed draw checks the factor of one half
def test_jitter_variance_against_draws():
    step = 0.5 * PS
    tau = np.arange(-8 * PS, 4 * PS + step / 2, step)
    gamma = 150.0 * np.exp(-((tau / (3 * PS)) ** 2))
    density = 2e-24 * (1 + 0.5 * np.cos(tau / (4 * PS)))
    rng = np.random.default_rng(7)
    currents = rng.standard_normal((20000, tau.size)) * np.sqrt(density / (2 * step))
    drawn = np.var(currents @ (gamma * step))
    estimate = noise.jitter_variance(tau, gamma, density)
    print(f"edge variance {estimate:.4e} s^2 from the integral, {drawn:.4e} s^2 from draws")
    assert drawn == pytest.approx(estimate, rel=0.04)


def test_jitter_variance_bad_input():
    tau = np.array([0.0, 1.0, 2.0]) * PS
    gamma = np.ones(3)
    density = np.ones(3) * 1e-24
    with pytest.raises(NoiseError, match="one sampled transition"):
        noise.jitter_variance(tau[:1], gamma[:1], density[:1])
    with pytest.raises(NoiseError, match="one sampled transition"):
        noise.jitter_variance(tau, gamma[:2], density)
    with pytest.raises(NoiseError, match="do not increase"):
        noise.jitter_variance(tau[::-1], gamma, density)
    with pytest.raises(NoiseError, match="not finite"):
        noise.jitter_variance(tau, [1.0, float("nan"), 1.0], density)
    with pytest.raises(NoiseError, match="negative"):
        noise.jitter_variance(tau, gamma, [1e-24, -1e-24, 1e-24])


# flicker_gain and flicker_variance

def test_flicker_gain_known():
    tau = np.linspace(0, 10 * PS, 5)
    gain = noise.flicker_gain(tau, np.full(5, 100.0), np.full(5, 4e-18))
    assert gain == pytest.approx(100.0 * 2e-9 * 10 * PS, rel=1e-12)

    # Opposite halves of a transition cancel, since slow noise adds in amplitude
    gain = noise.flicker_gain(tau, [100.0, 100.0, 0.0, -100.0, -100.0], np.full(5, 4e-18))
    assert gain == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("coefficient", [-1e-18, float("nan"), float("inf")])
def test_flicker_gain_bad_coefficient(coefficient):
    with pytest.raises(NoiseError, match="flicker coefficient"):
        noise.flicker_gain([0.0, PS], [1.0, 1.0], [1e-18, coefficient])


def test_flicker_variance_known():
    variance = noise.flicker_variance(1e-16, 1e6, 2.4e9)
    assert variance == pytest.approx(1e-32 * math.log(2400), rel=1e-12)
    assert noise.flicker_variance(2e-16, 1e3, 1e6) == pytest.approx(4e-32 * 3 * math.log(10))


@pytest.mark.parametrize("low, high", [(0.0, 1e6), (-1e3, 1e6), (1e6, 1e6), (1e7, 1e6)])
def test_flicker_variance_empty_band(low, high):
    with pytest.raises(NoiseError, match="empty"):
        noise.flicker_variance(1e-16, low, high)


# split_density

FREQ = np.logspace(3, 10, 36)


def test_split_density_exact():
    white, coefficient = noise.split_density(FREQ, 2e-24 + 4e-18 / FREQ)
    assert white == pytest.approx(2e-24, rel=1e-6)
    assert coefficient == pytest.approx(4e-18, rel=1e-6)

    # Pure white noise keeps a zero flicker coefficient
    white, coefficient = noise.split_density(FREQ, np.full(FREQ.size, 3e-24))
    assert white == pytest.approx(3e-24, rel=1e-6)
    assert coefficient == pytest.approx(0.0, abs=1e-30)


# fwd1's spectrum at tt: the floor is the last point's, the coefficient the first point's excess
def test_split_density_fwd1_case():
    freq, density = noise.read_noise(CASES / "noise_fwd1_tt.txt", 36)
    white, coefficient = noise.split_density(freq, density)
    print(f"fwd1 at tt: white {white:.4e} A^2/Hz, flicker coefficient {coefficient:.4e} A^2")
    assert white == pytest.approx(1.29122342e-12 ** 2, rel=1e-3)
    assert coefficient == pytest.approx((density[0] - white) * 1e3, rel=1e-3)


def test_split_density_bad_input():
    density = 2e-24 + 4e-18 / FREQ
    with pytest.raises(NoiseError, match="3 frequencies"):
        noise.split_density(FREQ[:3], density[:3])
    with pytest.raises(NoiseError, match="densities"):
        noise.split_density(FREQ, density[:-1])
    with pytest.raises(NoiseError, match="zero, negative"):
        noise.split_density(FREQ, np.where(FREQ == 1e6, 0.0, density))
    with pytest.raises(NoiseError, match="not finite"):
        noise.split_density(FREQ, np.where(FREQ == 1e6, np.nan, density))
    low = FREQ[FREQ <= 1e7]
    with pytest.raises(NoiseError, match="no frequency between"):
        noise.split_density(low, 2e-24 + 4e-18 / low)

    # A bump of one point to twice the fit is more than the tolerance
    with pytest.raises(NoiseError, match="misses the density"):
        noise.split_density(FREQ, np.where(FREQ == 1e6, 2, 1) * density)


# read_noise

def test_read_noise_fwd1_case():
    freq, density = noise.read_noise(CASES / "noise_fwd1_tt.txt", points=36)
    assert freq.size == 36
    assert freq[0] == 1e3 and freq[-1] == 1e10
    assert density[0] == pytest.approx(7.12449481e-11 ** 2, rel=1e-12)
    assert density[-1] == pytest.approx(1.29122342e-12 ** 2, rel=1e-12)
    with pytest.raises(NoiseError, match="36 frequencies, expected 35"):
        noise.read_noise(CASES / "noise_fwd1_tt.txt", points=35)


@pytest.mark.parametrize("name, message", [
    ("noise_columns.txt", r":2: 3 columns, expected 2"),
    ("noise_empty.txt", r"0 rows"),
    ("noise_garbled.txt", r":3: non-numeric line"),
    ("noise_nan.txt", r"not finite"),
    ("noise_negative.txt", r"zero or negative"),
])
def test_read_noise_bad_cases(name, message):
    with pytest.raises(NoiseError, match=message):
        noise.read_noise(CASES / name)


def test_read_noise_missing(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        noise.read_noise(tmp_path / "noise0.txt")


def test_read_noise_header_and_order(tmp_path):
    path = tmp_path / "noise0.txt"
    path.write_text("frequency inoise_spectrum\n 1e3 2e-12\n 1e4 1e-12\n")
    freq, density = noise.read_noise(path)
    assert freq == pytest.approx([1e3, 1e4])
    assert density == pytest.approx([4e-24, 1e-24])
    path.write_text(" 1e4 2e-12\n 1e3 1e-12\n")
    with pytest.raises(NoiseError, match="do not increase"):
        noise.read_noise(path)
    path.write_text(" 0 2e-12\n 1e3 1e-12\n")
    with pytest.raises(NoiseError, match="above zero"):
        noise.read_noise(path)


# phase_noise

# 0.1 ps rms of white jitter on every edge of 4.8 GHz, spread over 0 to 2.4 GHz
def test_phase_noise_white_known():
    sigma = 0.1 * PS
    level = noise.phase_noise([1e6, 1e8], sigma ** 2, 0.0)
    expected = 10 * math.log10(OMEGA ** 2 * 2 * sigma ** 2 / noise.FREQUENCY / 2)
    assert level == pytest.approx([expected, expected], abs=1e-9)
    assert expected == pytest.approx(-147.224, abs=1e-3)

    # Both sidebands over the Nyquist band give back the phase variance
    assert 2 * 10 ** (expected / 10) * noise.FREQUENCY / 2 == pytest.approx(
        (OMEGA * sigma) ** 2, rel=1e-12)


def test_phase_noise_flicker_known():
    level = noise.phase_noise([1e4, 1e5, 1e6], 0.0, 1e-32)
    assert level[0] == pytest.approx(10 * math.log10(OMEGA ** 2 * 1e-32 / 1e4 / 2), abs=1e-9)
    assert np.diff(level) == pytest.approx([-10.0, -10.0], abs=1e-9)


# node_crossing

def trapezoid(t, rise_start, rise_end, fall_start, fall_end, vdd=0.7):
    up = np.clip((t - rise_start) / (rise_end - rise_start), 0, 1)
    down = np.clip((t - fall_start) / (fall_end - fall_start), 0, 1)
    return vdd * (up - down)


# A linear 20 ps rise and 10 ps fall, each crossed at its middle
def test_node_crossing_ramps():
    t = np.arange(0, 500 * PS, 0.1 * PS)
    v = trapezoid(t, 50 * PS, 70 * PS, 150 * PS, 160 * PS)
    cross, transition = noise.node_crossing(t, v, 30 * PS)
    assert cross == pytest.approx(60 * PS, abs=1e-16)
    assert transition == pytest.approx(12 * PS, rel=1e-6)
    cross, transition = noise.node_crossing(t, v, 100 * PS)
    assert cross == pytest.approx(155 * PS, abs=1e-16)
    assert transition == pytest.approx(6 * PS, rel=1e-6)


# On a tanh edge, 0.6 of the swing over the mid-swing slope is 1.2 a
def test_node_crossing_tanh():
    t = np.arange(0, 400 * PS, 0.05 * PS)
    a = 5 * PS
    v = 0.35 * (1 + np.tanh((t - 100 * PS) / a))
    cross, transition = noise.node_crossing(t, v, 40 * PS)
    assert cross == pytest.approx(100 * PS, abs=1e-16)
    assert transition == pytest.approx(1.2 * a, rel=1e-3)


def test_node_crossing_bad_waves():
    t = np.arange(0, 500 * PS, 0.1 * PS)
    with pytest.raises(NoiseError, match="does not move"):
        noise.node_crossing(t, np.full(t.size, 0.35), 30 * PS)
    with pytest.raises(NoiseError, match="no samples"):
        noise.node_crossing(t, trapezoid(t, 50 * PS, 70 * PS, 150 * PS, 160 * PS), 600 * PS)


# coarse_head and path_nodes

def test_coarse_head_exit_three():
    lines = noise.coarse_head(3).splitlines()
    steps = [line.split() for line in lines if line.startswith("Xstep")]
    assert len(steps) == 5
    assert steps[0] == ["Xstep0", "ref", "ret1", "0", "vddl", "fwd0", "cout", "qb0", "vddl",
                        "0", "nand_step"]
    assert steps[3] == ["Xstep3", "fwd2", "ret4", "vddl", "qb2", "fwd3", "ret3", "qb3", "vddl",
                        "0", "nand_step"]

    # The element beyond the exit parks its return input high
    assert steps[4][2] == "vddl" and steps[4][3] == "vddl"
    assert len(lines) == 5 * 4 + 4
    assert not any(line.startswith("Cret0 ") for line in lines)


def test_path_nodes_follow_the_head():
    path = noise.path_nodes(3)
    assert path == ["xrx.amp", "ref", "fwd0", "fwd1", "fwd2", "xstep3.turn", "ret3", "ret2",
                    "ret1", "cout", "xfine.ramp", "lout", "xoutbuf.mid", "dqs_out"]

    # Every line node of the path is an output of one of the head's elements
    outputs = {field for line in noise.coarse_head(3).splitlines() if line.startswith("Xstep")
               for field in line.split()[5:7]}
    assert {node for node in path if node[:3] in ("fwd", "ret")} <= outputs
    assert noise.path_nodes(3) == noise.path_nodes()

    # Every kicked node but the receiver's bias is crossed on the path
    assert {node for _, node in noise.KICKED} - set(path) == {"xrx.bias"}


# node_weights

def counted_by_edge(coarse):
    """Line transitions of coarse code c by stand-in node, counted one by one."""
    counts = {"fwd1": 0, "fwd2": 0, "ret2": 0, "ret1": 0}
    for j in range(coarse + 1):
        counts["fwd1" if j % 2 else "fwd2"] += 1
    for j in range(coarse, 0, -1):
        counts["ret1" if j % 2 else "ret2"] += 1
    return counts


def test_node_weights_known():
    weights = noise.node_weights(7)
    assert [weights[n] for n in ("fwd1", "fwd2", "ret2", "ret1")] == [4, 4, 3, 4]
    weights = noise.node_weights(8)
    assert [weights[n] for n in ("fwd1", "fwd2", "ret2", "ret1")] == [4, 5, 4, 4]
    weights = noise.node_weights(1)
    assert [weights[n] for n in ("fwd1", "fwd2", "ret2", "ret1")] == [1, 1, 0, 1]


def test_node_weights_every_code():
    line = ("fwd1", "fwd2", "ret2", "ret1")
    for coarse in range(1, 30):
        weights = noise.node_weights(coarse)
        assert {n: weights[n] for n in line} == counted_by_edge(coarse), coarse
        assert sum(weights[n] for n in line) + weights["cout"] == 2 * coarse + 2
        assert all(weights[n] == 1 for _, n in noise.KICKED if n not in line)
    with pytest.raises(NoiseError, match="no element"):
        noise.node_weights(0)


# kick_plan

def fake_crossings():
    nodes = [node for _, node in noise.KICKED]
    return {node: (1e-9 + 10 * PS * k, (3 + k) * PS) for k, node in enumerate(nodes)}


def test_kick_plan_layout():
    crossings = fake_crossings()
    plan = noise.kick_plan(crossings, 6, 6)
    print(f"{len(plan)} kicks in cycles {plan[0][4]} to {plan[-1][4]}")
    assert 20 <= len(plan) <= 50
    assert [entry[4] for entry in plan] == list(range(6, 6 + len(plan)))

    # Every node and offset once, and the linearity kick last at twice the charge
    pairs = [(node, k) for _, node, k, _, _, _ in plan[:-1]]
    assert sorted(pairs) == sorted((node, k) for _, node in noise.KICKED
                                   for k in range(len(noise.KICK_OFFSETS)))
    block, node, k, charge, cycle, _ = plan[-1]
    assert (block, node, k) == ("coarse", noise.LINEAR_NODE, noise.LINEAR_OFFSET)
    single = next(entry for entry in plan[:-1] if entry[1] == node and entry[2] == k)
    assert charge == pytest.approx(2 * single[3])

    # Heavy nodes take more charge
    for _, node, _, charge, _, _ in plan[:-1]:
        expected = 40 * AC if node in ("ref", "lout", "dqs_out") else 10 * AC
        assert charge == pytest.approx(expected)


def test_kick_plan_times():
    crossings = fake_crossings()
    plan = noise.kick_plan(crossings, 6, 5)
    for _, node, k, _, cycle, time in plan:
        cross, transition = crossings[node]
        expected = cross + noise.KICK_OFFSETS[k] * transition + (cycle - 5) * PERIOD
        assert time == pytest.approx(expected, abs=1e-18)
    _, node, k, _, cycle, time = plan[-1]
    assert time == pytest.approx(1e-9 + 30 * PS - 0.9 * 6 * PS + (cycle - 5) * PERIOD, abs=1e-18)


def test_kick_plan_missing_node():
    crossings = fake_crossings()
    del crossings["lout"]
    with pytest.raises(KeyError):
        noise.kick_plan(crossings, 6, 6)


# noise_control

def test_noise_control_known():
    held = ["fwd1", "ref", "cout"]
    analyses = [(0, {0: 0.1, 1: 0.2, 2: 0.35}),
                (1, {0: 0.100004, 1: 0.3, 2: 0.35})]
    text = noise.noise_control(analyses, held)
    assert text.splitlines() == [
        ".control",
        "set strict_errorhandling",
        "alter vhold0 dc = 0.100000",
        "alter vhold1 dc = 0.200000",
        "alter vhold2 dc = 0.350000",
        "alter lhold0 = 1.0e+06",
        "noise v(fwd1) inoise0 dec 5 1.0e+03 1.0e+10",
        "setplot noise1",
        "wrdata noise0.txt inoise_spectrum",
        "alter lhold0 = 1.0e-15",
        "alter vhold1 dc = 0.300000",
        "alter lhold1 = 1.0e+06",
        "noise v(ref) inoise1 dec 5 1.0e+03 1.0e+10",
        "setplot noise3",
        "wrdata noise1.txt inoise_spectrum",
        "alter lhold1 = 1.0e-15",
        ".endc",
    ]


# held_nodes

def test_held_nodes_known():
    names = ["ref", "i(vvdd)", "vvdd#branch", "xrx.tail", "xstep0.stack1", "vdd", "vddl", "0",
             "fine_th3", "trim1", "ck_p_source", "ck_p", "fwd1", "xfine.ramp"]
    assert noise.held_nodes(names) == ["ck_p", "fwd1", "ref", "xfine.ramp"]
    assert noise.held_nodes({name: None for name in names}) == noise.held_nodes(names)


# write_table

def table_blocks():
    return {"rx": {"white": 1e-28, "gain_squared": 1e-34},
            "coarse": {"white": 4e-28, "gain_squared": 3e-34},
            "fine": {"white": 2e-28, "gain_squared": 0.0},
            "outbuf": {"white": 1e-28, "gain_squared": 1e-35}}


def test_write_table_known(tmp_path, capsys):
    path = tmp_path / "noise.csv"
    noise.write_table(path, table_blocks(), "tt", 59)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# corner tt, code 59, 4.8 GHz,")
    assert lines[1] == ("frequency_hz,rx_dbc_hz,coarse_dbc_hz,fine_dbc_hz,outbuf_dbc_hz,"
                        "total_dbc_hz")
    rows = np.array([[float(x) for x in line.split(",")] for line in lines[2:]])
    assert rows.shape == (61, 6)
    assert rows[0, 0] == pytest.approx(1e4)
    assert rows[-1, 0] == pytest.approx(noise.FREQUENCY / 2)

    # Each block by closed form, and the total as the sum of the blocks' powers
    freq = rows[:, 0]
    for column, name in enumerate(noise.BLOCKS, start=1):
        block = table_blocks()[name]
        density = 2 * block["white"] / noise.FREQUENCY + block["gain_squared"] / freq
        assert rows[:, column] == pytest.approx(10 * np.log10(OMEGA ** 2 * density / 2),
                                                abs=1e-3)
    power = (10 ** (rows[:, 1:5] / 10)).sum(axis=1)
    assert rows[:, 5] == pytest.approx(10 * np.log10(power), abs=5e-3)
    assert "phase noise by block" in capsys.readouterr().out


def test_write_table_missing_block(tmp_path):
    blocks = table_blocks()
    del blocks["fine"]
    with pytest.raises(KeyError):
        noise.write_table(tmp_path / "noise.csv", blocks, "tt", 59)


# Input checks added after the first tt run

@pytest.mark.parametrize("gamma, coefficient", [
    ([1.0, 2.0], [1.0, 1.0, 1.0]),
    ([1.0, float("nan"), 1.0], [1.0, 1.0, 1.0]),
])
def test_flicker_gain_refuses_misshapen_or_garbled_samples(gamma, coefficient):
    with pytest.raises(noise.NoiseError):
        noise.flicker_gain([0.0, 1.0, 2.0], gamma, coefficient)


@pytest.mark.parametrize("white, gain", [(-1e-26, 0.0), (float("nan"), 0.0), (0.0, 0.0)])
def test_phase_noise_refuses_a_variance_that_gives_none(white, gain):
    with pytest.raises(noise.NoiseError):
        noise.phase_noise([1e6, 1e7], white, gain)


def test_phase_noise_refuses_offset_zero():
    with pytest.raises(noise.NoiseError):
        noise.phase_noise([0.0, 1e7], 1e-26, 0.0)
