#!/usr/bin/env python3
"""Random jitter estimate"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import integrate, optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import dllmeasure as dm  # noqa: E402
import dllmodel  # noqa: E402
import supply  # noqa: E402

FREQUENCY = 4.8e9
PERIOD = 1.0 / FREQUENCY
PS = 1e-12
FS = 1e-15
AC = 1e-18
FINE_BITS = 16
FINE_CODES = 8
TRIM_MID = 4

# 200 time steps a cycle, as for every jitter run
CEILING = PERIOD / 200

# Cycles before the first read, for the receiver's bias and the line to settle
SETTLE_CYCLES = 4

# Unkicked cycles of the kicked run, compared with the kick-free run to show the floor. A kick
# also shortens the time steps under an earlier edge still on its way out, which moved that
# edge by 3.2 fs at ss.
CHECK_CYCLES = 2
FLOOR = 5 * FS

# Cycles of the kick-free run whose delay is the reference, after the settling ones
STEADY_CYCLES = 3

# Kicks are triangles of this base, at offsets from each node's mid-swing crossing in units of
# its transition time, 60% of its swing over its mid-swing slope (the 20-80% time of a ramp)
KICK_BASE = 2e-12
KICK_OFFSETS = (-1.8, -0.9, 0.0, 0.8)

# Integration window around the kicks, in transition times, at whose ends the sensitivity is
# taken as zero. In a scratch run at tt with eight kicks on each of six nodes, these four
# samples and ends gave the integral of gamma squared within 7% of the eight on every node.
WINDOW = (-3.5, 1.5)

# Kick charges. The heavy nodes take more, since their shift would otherwise come near the few
# femtoseconds by which kicked and kick-free time grids differ.
KICK_CHARGE = 10 * AC
HEAVY_CHARGE = 40 * AC
HEAVY_NODES = ("ref", "lout", "dqs_out")

# The linearity kick doubles the charge of one kick, whose shift must double within this
LINEAR_NODE = "fwd1"
LINEAR_OFFSET = 1
LINEAR_TOLERANCE = 0.1

# Frequencies of the .noise sweeps, and the bands that set the white floor and the flicker fit
NOISE_START, NOISE_STOP, NOISE_POINTS = 1e3, 1e10, 5
WHITE_BAND = (1e8, 1e9)
FIT_TOLERANCE = 0.3

# Flicker is integrated from this frequency up to half the clock. Slower wander is a drift of
# the static phase, which the loop and the static phase budget take.
FLICKER_LOW = 1e6

# The node held for the .noise analysis floats on this inductor, and every other node is held
# through a short one, so the input-referred noise is the node's own noise current
HOLD_OPEN = 1e6
HOLD_SHORT = 1e-15
FREE_NODES = re.compile(r"stack|tail")
SHUNT = 1e10

BLOCKS = ("rx", "coarse", "fine", "outbuf")

# The coarse head exits at element 3, so elements 1 and 2 and return outputs 2 and 1 are
# interior ones, each loaded by a whole element on both sides
HEAD_EXIT = 3

# Kicked nodes by block, in path order
KICKED = [("rx", "xrx.bias"), ("rx", "xrx.amp"), ("rx", "ref"),
          ("coarse", "fwd1"), ("coarse", "fwd2"), ("coarse", "ret2"), ("coarse", "ret1"),
          ("coarse", "cout"), ("fine", "xfine.ramp"), ("fine", "lout"),
          ("outbuf", "xoutbuf.mid"), ("outbuf", "dqs_out")]


class NoiseError(RuntimeError):
    """A run, file or result that the estimate can't use."""


def log(message):
    print(f"noise: {message}", flush=True)


# Measurements

def edge_shift(pad, out, reference, cycles, period=PERIOD):
    """Shift of each cycle's output edge from its pad crossing plus the reference delay.

    The output edge of a cycle is the one nearest that time, within a quarter period, so a
    path longer than a period keeps each edge with its own cycle.
    """
    pad = np.atleast_1d(np.asarray(pad, dtype=float))
    out = np.atleast_1d(np.asarray(out, dtype=float))
    cycles = np.atleast_1d(np.asarray(cycles, dtype=int))
    if not math.isfinite(reference):
        raise NoiseError(f"reference delay {reference!r} is not a number")
    if cycles.size == 0 or cycles.min() < 0 or cycles.max() >= pad.size:
        raise NoiseError(f"cycles {cycles.tolist()} lie outside the {pad.size} pad crossings")
    if out.size == 0:
        raise NoiseError("no output edges")
    expected = pad[cycles] + reference
    nearest = out[np.abs(out[None, :] - expected[:, None]).argmin(axis=1)]
    shift = nearest - expected
    far = np.abs(shift) > period / 4
    if far.any():
        raise NoiseError(f"cycle {cycles[far][0]} has no output edge within a quarter period of "
                         f"{expected[far][0]:.6g} s")
    return shift


def steady_delay(pad, out, estimate, cycles, floor=FLOOR, period=PERIOD):
    """Mean pad-to-output delay over the given cycles, which must agree within floor."""
    delays = estimate + edge_shift(pad, out, estimate, cycles, period)
    if np.ptp(delays) > floor:
        raise NoiseError(f"the kick-free delay moves by {np.ptp(delays) / FS:.2f} fs over cycles "
                         f"{list(cycles)}, more than the {floor / FS:.1f} fs floor")
    return float(np.mean(delays))


def sensitivity(shift, charge):
    """Impulse sensitivity in s/C from an edge shift and the charge that caused it."""
    charge = np.asarray(charge, dtype=float)
    if not (np.isfinite(charge).all() and (charge != 0).all()):
        raise NoiseError("a kick charge is zero or not finite")
    return np.asarray(shift, dtype=float) / charge


def jitter_variance(tau, gamma, density):
    """Edge variance from sensitivity and noise current samples through one transition.

    density is the one-sided current density in A^2/Hz, so white noise of that density has a
    two-sided density of half of it and the variance is the integral of gamma^2 density / 2.
    """
    tau = np.asarray(tau, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    density = np.asarray(density, dtype=float)
    if tau.ndim != 1 or tau.size < 2 or gamma.shape != tau.shape or density.shape != tau.shape:
        raise NoiseError(f"{tau.size} times, {gamma.size} sensitivities and {density.size} "
                         f"densities do not make one sampled transition")
    if (np.diff(tau) <= 0).any():
        raise NoiseError("sample times do not increase")
    if not (np.isfinite(gamma).all() and np.isfinite(density).all()):
        raise NoiseError("a sensitivity or density is not finite")
    if (density < 0).any():
        raise NoiseError("a noise density is negative")
    return float(integrate.trapezoid(gamma ** 2 * density / 2, tau))


def flicker_gain(tau, gamma, coefficient):
    """Integral of gamma times the square root of the flicker coefficient, in s.

    Flicker noise moves slowly against one transition, so its samples add in amplitude, and
    the edge wander has a one-sided density of gain^2 / f.
    """
    tau = np.asarray(tau, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    coefficient = np.asarray(coefficient, dtype=float)
    if tau.ndim != 1 or tau.size < 2 or gamma.shape != tau.shape or coefficient.shape != tau.shape:
        raise NoiseError(f"{tau.size} times, {gamma.size} sensitivities and {coefficient.size} "
                         f"flicker coefficients do not make one sampled transition")
    if not np.isfinite(gamma).all():
        raise NoiseError("a sensitivity is not finite")
    if (coefficient < 0).any() or not np.isfinite(coefficient).all():
        raise NoiseError("a flicker coefficient is negative or not finite")
    return float(integrate.trapezoid(gamma * np.sqrt(coefficient), tau))


def flicker_variance(gain, low, high):
    """Variance of edge wander with one-sided density gain^2 / f between low and high."""
    if not 0 < low < high:
        raise NoiseError(f"band {low:.3g} to {high:.3g} Hz is empty")
    return gain ** 2 * math.log(high / low)


def split_density(freq, density, white_band=WHITE_BAND, tolerance=FIT_TOLERANCE):
    """White floor and flicker coefficient of S(f) = white + coefficient / f.

    The fit weighs each point by its own size, and fails if any point lies further than the
    tolerance from it.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 4 or density.shape != freq.shape:
        raise NoiseError(f"{freq.size} frequencies and {density.size} densities")
    if not (np.isfinite(density).all() and (density > 0).all()):
        raise NoiseError("a noise density is zero, negative or not finite")
    if not ((freq >= white_band[0]) & (freq <= white_band[1])).any():
        raise NoiseError(f"no frequency between {white_band[0]:.3g} and {white_band[1]:.3g} Hz")
    matrix = np.column_stack([1 / density, 1 / (freq * density)])
    (white, coefficient), _ = optimize.nnls(matrix, np.ones_like(freq))
    model = white + coefficient / freq
    worst = float(np.max(np.abs(model / density - 1)))
    if worst > tolerance:
        raise NoiseError(f"white plus flicker misses the density by {100 * worst:.0f}%")
    return white, coefficient


def read_noise(path, points=None):
    """Frequencies and one-sided noise current densities in A^2/Hz from a wrdata file of
    ngspice's inoise_spectrum, which is in A/sqrt(Hz)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read noise file ({error.strerror})") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or (not rows and fields[0] == "frequency"):
            continue
        if len(fields) != 2:
            raise NoiseError(f"{path}:{number}: {len(fields)} columns, expected 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: non-numeric line {line.strip()!r}") from None
    if len(rows) < 2:
        raise NoiseError(f"{path}: {len(rows)} rows, a spectrum needs at least two")
    data = np.array(rows)
    freq, amplitude = data[:, 0], data[:, 1]
    if points is not None and freq.size != points:
        raise NoiseError(f"{path}: {freq.size} frequencies, expected {points}")
    if not (np.isfinite(data).all()):
        raise NoiseError(f"{path}: holds a value that is not finite")
    if (np.diff(freq) <= 0).any() or freq[0] <= 0:
        raise NoiseError(f"{path}: frequencies do not increase from above zero")
    if (amplitude <= 0).any():
        raise NoiseError(f"{path}: a noise density is zero or negative")
    return freq, amplitude ** 2


def phase_noise(freq, white_variance, gain_squared, frequency=FREQUENCY):
    """Single-sideband phase noise in dBc/Hz of a clock whose edges carry white jitter of the
    given variance and flicker wander of density gain^2 / f."""
    freq = np.asarray(freq, dtype=float)
    if not (math.isfinite(white_variance) and math.isfinite(gain_squared)
            and white_variance >= 0 and gain_squared >= 0 and white_variance + gain_squared > 0):
        raise NoiseError(f"white variance {white_variance!r} and flicker gain squared "
                         f"{gain_squared!r} give no phase noise")
    if not (np.isfinite(freq).all() and (freq > 0).all()):
        raise NoiseError("an offset frequency is zero, negative or not finite")
    delay_density = 2 * white_variance / frequency + gain_squared / freq
    return 10 * np.log10((2 * np.pi * frequency) ** 2 * delay_density / 2)


def node_crossing(t, v, after, period=PERIOD):
    """First mid-swing crossing of a node after a time, and its transition time, taken as
    60% of the swing over the mid-swing slope (the 20-80% time of a straight ramp).

    Mid-swing is taken from the node's range over the period that follows.
    """
    inside = (t >= after) & (t <= after + period)
    if inside.sum() < 3:
        raise NoiseError(f"no samples in the period after {after:.6g} s")
    low, high = v[inside].min(), v[inside].max()
    swing = high - low
    if swing <= 0:
        raise NoiseError(f"the node does not move in the period after {after:.6g} s")
    level = low + swing / 2
    times = np.concatenate([dm.crossings(t, v, level, edge) for edge in ("rise", "fall")])
    times = np.sort(times[(times > after) & (times < after + period)])
    if times.size == 0:
        raise NoiseError(f"no mid-swing crossing in the period after {after:.6g} s")
    cross = times[0]
    step = 0.25 * PS
    slope = abs(np.interp(cross + step, t, v) - np.interp(cross - step, t, v)) / (2 * step)
    if slope <= 0:
        raise NoiseError(f"the node is flat at its crossing at {cross:.6g} s")
    return cross, 0.6 * swing / slope


# Decks

def coarse_head(exit_element):
    lines = []
    last = exit_element + 1
    for j in range(last + 1):
        source = "ref" if j == 0 else f"fwd{j - 1}"
        ret_in = "vddl" if j == last else f"ret{j + 1}"
        sel = "vddl" if j >= exit_element else "0"
        previous = "vddl" if j == 0 else f"qb{j - 1}"
        ret_out = "cout" if j == 0 else f"ret{j}"
        lines += [f"Xstep{j} {source} {ret_in} {sel} {previous} fwd{j} {ret_out} qb{j} vddl 0 "
                  f"nand_step",
                  f"Ndummy{j} 0 fwd{j} 0 0 nmos_rvt l=20n nfin=2",
                  f"Cfwd{j} fwd{j} 0 {{0.15f*wire*cscale}}",
                  f"Cqb{j} qb{j} 0 {{0.15f*wire*cscale}}"]
        if j:
            lines.append(f"Cret{j} ret{j} 0 {{0.15f*wire*cscale}}")
    return "\n".join(lines)


def path_nodes(exit_element=HEAD_EXIT):
    """Nodes the rising edge passes from the receiver to dqs_out, in order."""
    return (["xrx.amp", "ref"] + [f"fwd{j}" for j in range(exit_element)]
            + [f"xstep{exit_element}.turn"] + [f"ret{j}" for j in range(exit_element, 0, -1)]
            + ["cout", "xfine.ramp", "lout", "xoutbuf.mid", "dqs_out"])


def node_weights(coarse):
    """How many transitions on the lock code's path each kicked node stands for.

    A rising edge at ref leaves forward outputs rising at odd elements and return outputs
    rising at even ones, whatever the exit, so fwd1, fwd2, ret2 and ret1 stand for every
    forward and return output of the line but cout, each counted by its edge. The exit
    element's turn output is counted as the forward output it stands in for.
    """
    if coarse < 1:
        raise NoiseError(f"coarse code {coarse} has no element before its exit")
    weights = {node: 1 for _, node in KICKED}
    weights["fwd1"] = coarse // 2 + (coarse % 2)
    weights["fwd2"] = coarse - coarse // 2 + (1 - coarse % 2)
    rising = sum(1 for j in range(1, coarse + 1) if j % 2 == 0)
    weights["ret2"] = rising
    weights["ret1"] = coarse - rising
    return weights


def code_sources(code, vdd):
    fine = code % FINE_CODES
    lines = [f"vfine_th{i} fine_th{i} 0 {vdd * (i < fine):.4f}" for i in range(FINE_BITS)]
    lines += [f"vtrim{i} trim{i} 0 {vdd * ((TRIM_MID >> i) & 1):.4f}" for i in range(3)]
    return "\n".join(lines)


def source_nodes():
    """Nodes that the deck's own sources drive, which the noise deck must not hold again."""
    return ({"0", "vdd", "vddl", "ck_p_source", "ck_n_source"}
            | {f"fine_th{i}" for i in range(FINE_BITS)} | {f"trim{i}" for i in range(3)})


def deck(env, code, exit_element, title, analysis):
    fields = {"title": title, "header": env["header"], "netlist": env["netlist"],
              "vdd": f"{env['vdd']:.4f}", "vddl": f"{corner.vddl_volts(env):.4f}",
              "exit": exit_element,
              "head": coarse_head(exit_element),
              "fine": " ".join(f"fine_th{i}" for i in range(FINE_BITS)),
              "trim": " ".join(f"trim{i}" for i in range(3)),
              "codes": code_sources(code, env["vdd"]), "analysis": analysis}
    fields.update(corner.pad_fields(env["vdd"]))
    return corner.fill("noise.sp", fields)


def transient(env, exit_element, kicks, save, cycles):
    """The .tran part of a deck: kick sources, the select latches' start and the run."""
    lines = ["* Charge kicks"]
    by_node = {}
    for node, time, charge in kicks:
        by_node.setdefault(node, []).append((time, charge))
    for index, (node, pulses) in enumerate(by_node.items()):
        points = ["0 0"]
        for time, charge in sorted(pulses):
            peak = 2 * charge / KICK_BASE
            points += [f"{time - KICK_BASE / 2:.6e} 0", f"{time:.6e} {peak:.6e}",
                       f"{time + KICK_BASE / 2:.6e} 0"]
        lines.append(f"ikick{index} 0 {node} pwl({' '.join(points)})")
    lines += ["", "* Start the select latches at the exit",
              corner.select_latch_ic(exit_element, exit_element + 2, env["vdd"]), "",
              f".save {save}", ".options method=trap acct",
              f".tran {CEILING:.4e} {cycles * PERIOD:.6e} 0 {CEILING:.4e} uic"]
    return "\n".join(lines)


def noise_control(analyses, held):
    """.control block of the .noise runs: each analysis sets every held node, frees its own
    node and writes its input-referred spectrum.

    analyses is a list of (node index, {held index: volts}), held the list of held nodes.
    """
    lines = [".control", "set strict_errorhandling"]
    previous = {}
    for number, (index, volts) in enumerate(analyses):
        for k, value in volts.items():
            if abs(previous.get(k, math.inf) - value) > 1e-5:
                lines.append(f"alter vhold{k} dc = {value:.6f}")
        previous = volts
        lines += [f"alter lhold{index} = {HOLD_OPEN:.1e}",
                  f"noise v({held[index]}) inoise{index} dec {NOISE_POINTS} {NOISE_START:.1e} "
                  f"{NOISE_STOP:.1e}",
                  f"setplot noise{2 * number + 1}",
                  f"wrdata noise{number}.txt inoise_spectrum",
                  f"alter lhold{index} = {HOLD_SHORT:.1e}"]
    lines.append(".endc")
    return "\n".join(lines)


def noise_deck(env, code, held, kicked, analyses):
    """Every node held through a short inductor, a zero current source on each kicked node,
    and the analyses. ngspice's default solver is kept, since KLU breaks .noise."""
    lines = ["* Hold every node at its voltage in the kick-free run"]
    for k, node in enumerate(held):
        lines += [f"vhold{k} hold{k} 0 dc 0", f"lhold{k} hold{k} {node} {HOLD_SHORT:.1e}"]
    lines += ["", "* Noise inputs"]
    for node in kicked:
        k = held.index(node)
        lines.append(f"inoise{k} 0 {node} dc 0 ac 0")

    # Shunt every node, so the internal nodes of devices whose source and drain are tied have
    # a DC path. Without it the operating point at ff (-40 C) fails.
    lines += ["", f".options rshunt={SHUNT:.0e}", "", noise_control(analyses, held)]
    return deck(env, code, HEAD_EXIT, "device noise at the kick-free bias points",
                "\n".join(lines))


def held_nodes(names):
    """Nodes of a saved run that the noise deck holds: every circuit node but the sources'
    own and the internal stack and tail nodes, which settle through their devices."""
    skip = source_nodes()
    return sorted(name for name in names
                  if not name.startswith("i(") and "#" not in name and name not in skip
                  and not FREE_NODES.search(name))


# Runs

def pad_edges(waves):
    t = waves["ck_p"][0]
    return dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise")


def output_edges(waves, vdd):
    return dm.crossings(*waves["dqs_out"], vdd / 2, "rise")


def crossing_plan(waves, cycle):
    """Mid-swing crossing and transition time of every path node on the rising edge of a cycle,
    each the first after its predecessor's, starting an eighth of a period before the pad
    crossing, since every stage is faster than half a period."""
    start = pad_edges(waves)[cycle] - PERIOD / 8
    found = {"xrx.bias": node_crossing(*waves["xrx.bias"], start)}
    for node in path_nodes():
        found[node] = node_crossing(*waves[node], start)
        start = found[node][0]
    return found


def kick_plan(crossings, first_cycle, reference_cycle):
    """(block, node, offset index, charge, cycle, time) of every kick, one a cycle, with the
    linearity kick last."""
    entries = [(block, node, k, HEAVY_CHARGE if node in HEAVY_NODES else KICK_CHARGE)
               for block, node in KICKED for k in range(len(KICK_OFFSETS))]
    linear = [entry for entry in entries if entry[1] == LINEAR_NODE and entry[2] == LINEAR_OFFSET]
    if len(linear) != 1:
        raise NoiseError(f"the linearity kick's node {LINEAR_NODE} is not kicked")
    block, node, k, charge = linear[0]
    entries.append((block, node, k, 2 * charge))
    plan = []
    for cycle, (block, node, k, charge) in enumerate(entries, start=first_cycle):
        cross, transition = crossings[node]
        time = cross + KICK_OFFSETS[k] * transition + (cycle - reference_cycle) * PERIOD
        plan.append((block, node, k, charge, cycle, time))
    return plan


def run_decks(env, code):
    """The kick-free run, then the kicked run beside the .noise runs at its bias points."""
    vdd = env["vdd"]
    quiet_cycles = SETTLE_CYCLES + STEADY_CYCLES + 2
    text = deck(env, code, HEAD_EXIT, "kick-free",
                transient(env, HEAD_EXIT, [], "all", quiet_cycles))
    quiet = corner.Run(env["run"] / "quiet", "quiet", text, quiet_cycles * PERIOD,
                       report_every=1e-9)
    waves = corner.run_side_by_side([quiet], env["osdi"], slots=1)["quiet"]

    # Time the kick-free path and each node's crossing
    steady = list(range(SETTLE_CYCLES, SETTLE_CYCLES + STEADY_CYCLES))
    pad = pad_edges(waves)
    crossings = crossing_plan(waves, steady[-1])
    estimate = crossings["dqs_out"][0] - pad[steady[-1]]
    reference = steady_delay(pad, output_edges(waves, vdd), estimate, steady)
    log(f"kick-free pad to dqs_out delay {reference / PS:.3f} ps over cycles {steady}")
    for node in path_nodes() + ["xrx.bias"]:
        cross, transition = crossings[node]
        log(f"  {node}: crosses {(cross - crossings['xrx.amp'][0]) / PS:+.2f} ps from the "
            f"receiver's amp node, transition time {transition / PS:.2f} ps")

    # Place the kicks and the bias points
    first = SETTLE_CYCLES + CHECK_CYCLES
    plan = kick_plan(crossings, first, steady[-1])
    cycles = plan[-1][4] + 2
    kicks = [(node, time, charge) for _, node, _, charge, _, time in plan]
    text = deck(env, code, HEAD_EXIT, f"{len(kicks)} charge kicks",
                transient(env, HEAD_EXIT, kicks, "v(ck_p) v(ck_n) v(dqs_out)", cycles))
    kicked = corner.Run(env["run"] / "kicked", "kicked", text, cycles * PERIOD,
                        report_every=2e-9)
    held = held_nodes(waves)
    missing = [node for _, node in KICKED if node not in held]
    if missing:
        raise NoiseError(f"kicked nodes {missing} are not held in the noise deck")
    analyses = []
    for _, node, _, _, cycle, time in plan[:-1]:
        bias = time - (cycle - steady[-1]) * PERIOD
        volts = {k: float(np.interp(bias, *waves[name])) for k, name in enumerate(held)}
        analyses.append((held.index(node), volts))
    text = noise_deck(env, code, held, [node for _, node in KICKED], analyses)
    devices = corner.Run(env["run"] / "devices", "devices", text)
    log(f"{len(kicks)} kicks in {cycles} cycles, and {len(analyses)} .noise analyses with "
        f"{len(held)} nodes held")
    results = corner.run_side_by_side([kicked, devices], env["osdi"], slots=2)
    for run in (quiet, kicked, devices):
        log(f"{run.name}: {run.cpu / 60:.2f} CPU minutes")
    if re.search(r"(?i)\bklu\b", results["devices"]):
        raise NoiseError("the .noise runs used KLU, which breaks .noise")
    return reference, crossings, plan, results["kicked"], len(analyses)


def node_figures(plan, shifts, crossings, spectra):
    """Variance of white noise and flicker gain of every kicked node."""
    figures = {}
    for _, node in KICKED:
        rows = [k for k, entry in enumerate(plan[:-1]) if entry[1] == node]
        cross, transition = crossings[node]
        tau = np.array([WINDOW[0]] + [KICK_OFFSETS[plan[k][2]] for k in rows] + [WINDOW[1]])
        tau = tau * transition
        gamma = np.concatenate([[0.0], sensitivity(shifts[rows],
                                                   [plan[k][3] for k in rows]), [0.0]])
        white = np.array([spectra[k][0] for k in rows])
        flicker = np.array([spectra[k][1] for k in rows])
        white = np.concatenate([white[:1], white, white[-1:]])
        flicker = np.concatenate([flicker[:1], flicker, flicker[-1:]])
        figures[node] = {"variance": jitter_variance(tau, gamma, white),
                         "gain": flicker_gain(tau, gamma, flicker),
                         "gamma": gamma[1:-1], "white": white[1:-1], "flicker": flicker[1:-1]}
    return figures


def noise_bench(env, code):
    vdd = env["vdd"]
    coarse = code // FINE_CODES
    reference, crossings, plan, waves, count = run_decks(env, code)

    # Read each kick's shift against the kick-free delay
    pad = pad_edges(waves)
    out = output_edges(waves, vdd)
    check = edge_shift(pad, out, reference, range(SETTLE_CYCLES, SETTLE_CYCLES + CHECK_CYCLES))
    log(f"unkicked cycles of the kicked run lie {', '.join(f'{c / FS:+.2f}' for c in check)} fs "
        f"from the kick-free delay")
    if np.abs(check).max() > FLOOR:
        raise NoiseError(f"the kicked run's unkicked cycles differ from the kick-free run by "
                         f"up to {np.abs(check).max() / FS:.2f} fs, more than {FLOOR / FS:.1f} fs")
    shifts = edge_shift(pad, out, reference, [entry[4] for entry in plan])

    # Check that the shift grows with the charge
    single = next(k for k, entry in enumerate(plan[:-1])
                  if entry[1] == LINEAR_NODE and entry[2] == LINEAR_OFFSET)
    ratio = shifts[-1] / (2 * shifts[single])
    log(f"linearity: {LINEAR_NODE} at {KICK_OFFSETS[LINEAR_OFFSET]:+.1f} transition times moved "
        f"{shifts[single] / FS:+.2f} fs for {plan[single][3] / AC:.0f} aC and "
        f"{shifts[-1] / FS:+.2f} fs for twice that, {100 * (ratio - 1):+.2f}% from double")
    if not abs(ratio - 1) <= LINEAR_TOLERANCE:
        raise NoiseError(f"the edge shift is not linear in the kick charge: doubling it gave "
                         f"{ratio:.3f} times double")

    # Split each bias point's noise into white and flicker
    points = NOISE_POINTS * round(math.log10(NOISE_STOP / NOISE_START)) + 1
    spectra = []
    frequencies = None
    for number in range(count):
        freq, density = read_noise(env["run"] / "devices" / f"noise{number}.txt", points)
        if frequencies is not None and not np.allclose(freq, frequencies, rtol=1e-9):
            raise NoiseError(f"noise{number}.txt has other frequencies than the first")
        frequencies = freq
        try:
            spectra.append(split_density(freq, density))
        except NoiseError as error:
            raise NoiseError(f"noise{number}.txt ({plan[number][1]}): {error}") from None
    figures = node_figures(plan, shifts, crossings, spectra)

    # Weigh the head's nodes up to the lock code's path
    weights = node_weights(coarse)
    high = FREQUENCY / 2
    blocks = {}
    for block in BLOCKS:
        nodes = [node for b, node in KICKED if b == block]
        variance = sum(weights[node] * figures[node]["variance"] for node in nodes)
        gain_squared = sum(weights[node] * figures[node]["gain"] ** 2 for node in nodes)
        blocks[block] = {"white": variance, "gain_squared": gain_squared,
                         "flicker": flicker_variance(math.sqrt(gain_squared), FLICKER_LOW, high)}
    for _, node in KICKED:
        figure = figures[node]
        log(f"{node}: gamma {' '.join(f'{g:+.3e}' for g in figure['gamma'])} s/C, white "
            f"{' '.join(f'{w:.3e}' for w in figure['white'])} A^2/Hz, flicker coefficient "
            f"{' '.join(f'{f:.3e}' for f in figure['flicker'])} A^2, x{weights[node]}: "
            f"{math.sqrt(figure['variance']) / PS * 1e3:.2f} fs rms white, flicker gain "
            f"{abs(figure['gain']) / PS * 1e3:.3f} fs")

    write_table(env["run"] / "noise.csv", blocks, env["corner"], code)
    return blocks


def table_frequencies():
    return np.logspace(4, math.log10(FREQUENCY / 2), 61)


def write_table(path, blocks, corner_name, code):
    """Phase noise of each block and of the whole path, for the plot."""
    freq = table_frequencies()
    columns = {block: phase_noise(freq, blocks[block]["white"], blocks[block]["gain_squared"])
               for block in BLOCKS}
    columns["total"] = phase_noise(freq, sum(b["white"] for b in blocks.values()),
                                   sum(b["gain_squared"] for b in blocks.values()))
    lines = [f"# corner {corner_name}, code {code}, {FREQUENCY / 1e9:.1f} GHz, single-sideband "
             f"phase noise in dBc/Hz from the noise bench's estimate",
             "frequency_hz," + ",".join(f"{name}_dbc_hz" for name in columns)]
    for k, f in enumerate(freq):
        lines.append(f"{f:.6e}," + ",".join(f"{columns[name][k]:.3f}" for name in columns))
    path.write_text("\n".join(lines) + "\n")
    log(f"phase noise by block in {path}")


def main():
    parser = argparse.ArgumentParser(description="leidelaylock random jitter estimate")
    parser.add_argument("--code", type=int,
                        help="hold this total code instead of the model's lock code, which "
                             "skips the block runs (scratch runs only)")
    args = parser.parse_args()

    try:
        env = corner.environment()
        corner.set_frequency(FREQUENCY)
        log(f"corner {env['corner']}, vdd {env['vdd']} V, {FREQUENCY / 1e9:.1f} GHz, run in "
            f"{env['run']}")

        # Hold the model's lock code at the corner
        if args.code is None:
            lock = corner.lock_runs(env, FREQUENCY)
            code = supply.held_code(lock)
            log(f"model lock code {lock:.2f}, held at {code}")
        else:
            code = supply.held_code(args.code)
            log(f"code {code} given on the command line, not the model's lock code")
        coarse, fine = divmod(code, FINE_CODES)
        log(f"coarse {coarse}, fine {fine}, trim {TRIM_MID}; the coarse head exits at element "
            f"{HEAD_EXIT}, and its interior elements stand for the {2 * coarse + 2} line "
            f"transitions of coarse {coarse}")

        blocks = noise_bench(env, code)
    except (NoiseError, supply.SupplyError, corner.BenchError, dm.MeasureError,
            dllmodel.ModelError, OSError,
            KeyError, IndexError, ValueError) as error:
        print(f"noise: FAILED: {error}", file=sys.stderr)
        return 1

    # Report
    white = sum(block["white"] for block in blocks.values())
    flicker = sum(block["flicker"] for block in blocks.values())
    log("this is an estimate from simulated sensitivities and device noise, never a measured "
        "jitter: ngspice devices are silent in transient")
    log("left out: the replica, the shapers, ref_delay and the detector, whose noise reaches "
        "dqs_out only through the loop's code, which moves by whole fine steps after filtered "
        "decisions; the divider and stop_sync, which do not time the edge; and the "
        "supplies and the pad clock, which are the system's")
    log(f"white noise, one-sided densities integrated as gamma^2 S / 2: "
        f"{math.sqrt(white) / PS:.4f} ps rms")
    log(f"flicker from {FLICKER_LOW / 1e6:.0f} MHz to {FREQUENCY / 2e9:.1f} GHz: "
        f"{math.sqrt(flicker) / PS:.4f} ps rms; slower wander is a drift of the static phase")
    figures = {"rj_rms_ps": math.sqrt(white + flicker) / PS}
    for name in BLOCKS:
        figures[f"rj_{name}_ps"] = math.sqrt(blocks[name]["white"] + blocks[name]["flicker"]) / PS
    figures["rj_white_ps"] = math.sqrt(white) / PS
    figures["rj_flicker_ps"] = math.sqrt(flicker) / PS
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"noise: FAILED: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
