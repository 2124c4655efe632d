#!/usr/bin/env python3
"""Supply ripple and hold benches"""

import argparse
import cmath
import math
import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import dllmeasure as dm  # noqa: E402
import dllmodel  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"

FREQUENCY = 4.8e9
PS = 1e-12
COARSE_BITS = 32
FINE_BITS = 16
FINE_CODES = 8
TRIM_MID = 4
CODE_LOW, CODE_HIGH = 16, 239

# Hold the codes in the form the controller keeps after ready, the lower code of the dither pair
# at fine 4 to 11, because the fine line's delay falls on one edge and the duty cycle follows the
# fine code
CENTRE_LOW = 4

SEL = [f"sel{i}" for i in range(COARSE_BITS)]
FINE = [f"fine_th{i}" for i in range(FINE_BITS)]
TRIM = [f"trim{i}" for i in range(3)]
METER = [f"q{i}" for i in range(COARSE_BITS)]
LOOP_OUTPUTS = ["ck_div", "hold", "late"]

# Ripple of 14 mV peak-to-peak at 50 MHz, one period of which is 96 reference cycles
RIPPLE_HZ = 50e6
RIPPLE_PP = 14e-3

# The ripple period runs as four parts side by side, one thread each. Each part starts
# SETTLE_CYCLES early with the ripple phase continued backwards, and runs OVERLAP_CYCLES past
# its end into the next part's first cycles. Those shared cycles are compared, so a split that
# does not give the edges of one continuous run fails the bench. Only the first edge after
# power-up is off, by about 17 ps at tt, and from the second on a part's edges agree with the
# part before it within a few fs, so two settling cycles are enough.
RIPPLE_PARTS = 4
SETTLE_CYCLES = 2
OVERLAP_CYCLES = 2
SPLIT_TOLERANCE = 0.1 * PS
RIPPLE_SLOTS = 4

# Power and duty cycle over two ck_div periods after the start-up of div8
HOLD_SETTLE_CYCLES = 8
HOLD_CYCLES = 16
HOLD_BLOCK = 8
SETTLED_POWER = 0.02

# Forward path after the pad, each block with its output net, that net's supply and whether the
# block inverts. Every block passes an even number of inversions (rx its amplifier and output
# stage, the coarse line 2k + 2 NANDs at exit k, the fine line four inverters, outbuf two).
FORWARD_PATH = [("rx", "xdll.xloop.ref", "vdd", False),
                ("coarse", "xdll.xloop.cout", "vddl", False),
                ("fine", "xdll.xloop.lout", "vddl", False),
                ("outbuf", "dqs_out", "vddl", False)]

# Pad duty cycles of the hold runs, the first at every corner and the others at tt alone
DUTY_CASES = [0.50, 0.45, 0.55]

# Power budget at 4.8 GHz and tt, in mW
BUDGET_MW = [("rx and replica rx (static bias)", 0.45),
             ("coarse_line up to the exit, fine_line", 0.40),
             ("outbuf, replica outbuf, both edge_shapers", 0.50),
             ("bbpd, div8, stop_sync", 0.20),
             ("measure_array, idle after lock", 0.05)]


class SupplyError(RuntimeError):
    """A bench setting or run whose result can't be trusted."""


def log(message):
    print(f"supply: {message}", flush=True)


def bus(names):
    return " ".join(names)


# Measurements

def held_code(lock):
    """Nearest whole total code to the model's lock code, within the working codes."""
    if not math.isfinite(lock):
        raise SupplyError(f"lock code {lock!r} is not a number")
    code = int(round(lock))
    if not CODE_LOW <= code <= CODE_HIGH:
        raise SupplyError(f"lock code {lock:.2f} lies outside codes {CODE_LOW} to {CODE_HIGH}")
    return code


def centred_parts(code):
    """Coarse and fine code of a total code with fine 4 to 11. The controller centres the lower
    code of its dither pair instead, so at tt this is not the form it keeps after ready."""
    if not CODE_LOW <= code <= CODE_HIGH:
        raise SupplyError(f"code {code} lies outside codes {CODE_LOW} to {CODE_HIGH}")
    coarse, fine = divmod(code, FINE_CODES)

    # Stay on the lowest working element, as the controller does when the point below is out of
    # reach
    if fine < CENTRE_LOW and (coarse - 1) * FINE_CODES >= CODE_LOW:
        coarse, fine = coarse - 1, fine + FINE_CODES
    return coarse, fine


def code_levels(code):
    """sel, fine_th and trim bits of a total code in its centred form at trim 4, bit 0 first."""
    coarse, fine = centred_parts(code)
    sel = [int(j >= coarse) for j in range(COARSE_BITS)]
    fine_th = [int(i < fine) for i in range(FINE_BITS)]
    trim = [(TRIM_MID >> i) & 1 for i in range(len(TRIM))]
    if dm.total_code(sel, fine_th) != code:
        raise SupplyError(f"code {code} does not decode back to itself")
    return sel, fine_th, trim


def ripple_phase(part, part_cycles, settle_cycles, period, ripple_hz=RIPPLE_HZ):
    """Ripple phase in degrees at a part's time zero, so its window continues one period."""
    if part < 0 or part_cycles <= 0 or settle_cycles < 0:
        raise SupplyError(f"part {part} of {part_cycles} cycles after {settle_cycles} is not "
                          f"a part of the period")
    start = (part * part_cycles - settle_cycles) * period
    return (360.0 * ripple_hz * start) % 360.0


def edge_delays(pad_edges, out_edges, period):
    """Pad cycle and delay of each output edge.

    Each output edge is timed from its nearest pad crossing, then unwrapped about the circular
    mean of the phases, so a phase near half a period does not split into two groups.
    """
    pad = np.atleast_1d(np.asarray(pad_edges, dtype=float))
    if pad.size < 2:
        raise dm.MeasureError(f"{pad.size} pad crossings, at least two are needed")
    errors = dm.phase_errors(pad, out_edges, period)
    out = np.asarray(out_edges, dtype=float)

    # Unwrap about the circular mean
    mean = np.mean(np.exp(2j * np.pi * errors / period))
    if abs(mean) < 0.5:
        raise dm.MeasureError("the output edges hold no steady phase against the pad clock")
    center = cmath.phase(mean) * period / (2 * np.pi)
    offsets = errors - center
    delays = center + offsets - period * np.ceil(offsets / period - 0.5)

    # Number each edge by the pad cycle it belongs to
    cycles = np.rint((out - delays - pad[0]) / period).astype(int)
    repeated = cycles[1:][np.diff(cycles) == 0]
    if repeated.size:
        raise dm.MeasureError(f"two output edges in pad cycle {repeated[0]}")
    return cycles, delays


def window(cycles, delays, first, count):
    """Delays of pad cycles first to first + count - 1, one output edge in each."""
    cycles = np.asarray(cycles)
    delays = np.asarray(delays, dtype=float)
    if count < 1:
        raise dm.MeasureError(f"a window of {count} cycles")
    picked = []
    for cycle in range(first, first + count):
        found = np.flatnonzero(cycles == cycle)
        if found.size != 1:
            raise dm.MeasureError(f"{found.size} output edges in pad cycle {cycle}")
        picked.append(delays[found[0]])
    return np.array(picked)


def peak_to_peak(values):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size < 2 or not np.isfinite(values).all():
        raise dm.MeasureError(f"peak-to-peak needs two finite values or more, got "
                              f"{values.tolist()}")
    return float(values.max() - values.min())


def fit_residual(supplies, delays):
    """Slope of delay against supply, and the peak-to-peak of what a straight line leaves."""
    supplies = np.atleast_1d(np.asarray(supplies, dtype=float))
    delays = np.atleast_1d(np.asarray(delays, dtype=float))
    if supplies.size < 3 or supplies.shape != delays.shape:
        raise dm.MeasureError(f"a fit needs three or more pairs, got {supplies.size} supplies "
                              f"and {delays.size} delays")
    if not (np.isfinite(supplies).all() and np.isfinite(delays).all()):
        raise dm.MeasureError("a fit input holds a value that is not finite")
    if np.ptp(supplies) == 0:
        raise dm.MeasureError("the supply does not move, so the delay has no slope against it")
    slope, offset = np.polyfit(supplies, delays, 1)
    return float(slope), peak_to_peak(delays - (slope * supplies + offset))


def worst_difference(first, second):
    """Largest magnitude of the difference between two records of the same edges."""
    first = np.atleast_1d(np.asarray(first, dtype=float))
    second = np.atleast_1d(np.asarray(second, dtype=float))
    if first.size == 0 or first.shape != second.shape:
        raise dm.MeasureError(f"records of {first.size} and {second.size} edges")
    if not (np.isfinite(first).all() and np.isfinite(second).all()):
        raise dm.MeasureError("an edge record holds a value that is not finite")
    return float(np.abs(first - second).max())


def duty_cycle(rises, falls, start, stop):
    """High time over period, summed over the whole cycles that rise in [start, stop)."""
    rises = np.atleast_1d(np.asarray(rises, dtype=float))
    falls = np.atleast_1d(np.asarray(falls, dtype=float))
    if not (np.isfinite(rises).all() and np.isfinite(falls).all()):
        raise dm.MeasureError("an edge time is not finite")
    if (np.diff(rises) <= 0).any() or (np.diff(falls) <= 0).any():
        raise dm.MeasureError("edge times do not increase")
    index = np.flatnonzero((rises >= start) & (rises < stop))
    index = index[index + 1 < rises.size]
    if index.size == 0:
        raise dm.MeasureError(f"no whole cycle rises between {start:.4g} and {stop:.4g} s")
    high = low = 0.0
    for k in index:
        inside = falls[(falls > rises[k]) & (falls < rises[k + 1])]
        if inside.size != 1:
            raise dm.MeasureError(f"{inside.size} falling edges in the cycle from "
                                  f"{rises[k]:.6g} s")
        high += inside[0] - rises[k]
        low += rises[k + 1] - inside[0]
    return high / (high + low)


def duty_split(waves, path, levels, start, stop):
    """Duty cycle at the pad and at each net of the forward path, and the signed share each
    block adds, over the whole cycles that rise in [start, stop).

    path holds (block, net, inverts) in order, and levels the threshold of each net. Behind an
    odd number of inverting blocks a net is read low-active, so its duty is the low time over
    the period.
    """
    t = waves["ck_p"][0]
    duties = [duty_cycle(dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise"),
                         dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "fall"),
                         start, stop)]
    active_high = True
    for block, net, inverts in path:
        if net not in waves:
            raise SupplyError(f"the run saved no wave of {net}, the {block} output")
        active_high ^= inverts
        rises = dm.crossings(*waves[net], levels[net], "rise")
        falls = dm.crossings(*waves[net], levels[net], "fall")
        if not active_high:
            rises, falls = falls, rises
        duties.append(duty_cycle(rises, falls, start, stop))
    shares = {block: after - before
              for (block, _, _), before, after in zip(path, duties, duties[1:])}
    return duties, shares


def check_polarity(low, high, nets):
    """Each net's duty step over the pad's between two pad duty cycles.

    low and high are duty_split's duties at the lower and the higher pad duty. A net read with
    the wrong polarity turns the pad's step around, so a step that is not positive is refused.
    """
    step = high[0] - low[0]
    if step <= 0:
        raise SupplyError(f"pad duty {100 * low[0]:.2f}% and {100 * high[0]:.2f}% give no step")
    gains = []
    for net, before, after in zip(nets, low[1:], high[1:]):
        if after - before <= 0:
            raise SupplyError(f"{net} moves {100 * (after - before):+.2f} points for "
                              f"{100 * step:+.2f} points at the pad, so it is read with the "
                              f"wrong polarity")
        gains.append((after - before) / step)
    return gains


def average_power(t, v, i, start, stop):
    """Mean power a voltage source delivers over [start, stop].

    ngspice counts a source's current positive into its + node, so a source that delivers
    power carries a negative current.
    """
    t = np.asarray(t, dtype=float)
    v = np.broadcast_to(np.asarray(v, dtype=float), t.shape)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.size < 2 or i.shape != t.shape:
        raise dm.MeasureError(f"time and current need one dimension and equal length, got "
                              f"shapes {t.shape} and {i.shape}")
    if not (np.isfinite(t).all() and np.isfinite(v).all() and np.isfinite(i).all()):
        raise dm.MeasureError("a supply record holds a value that is not finite")
    if (np.diff(t) <= 0).any():
        raise dm.MeasureError("time does not increase")
    if not (t[0] <= start < stop <= t[-1]):
        raise dm.MeasureError(f"window {start:.4g} to {stop:.4g} s leaves the record "
                              f"{t[0]:.4g} to {t[-1]:.4g} s")

    # Integrate -v i with the window ends interpolated
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    power = -np.interp(times, t, v) * np.interp(times, t, i)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(times)) / 2 / (stop - start))


# Decks

def fill(template, fields):
    try:
        return Template((BLOCKS / template).read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise SupplyError(f"block deck {template}: bad field {error}") from None


def code_sources(code, vdd):
    sel, fine_th, trim = code_levels(code)
    lines = []
    for names, bits in ((SEL, sel), (FINE, fine_th), (TRIM, trim)):
        lines += [f"v{name} {name} 0 {vdd * bit:.4f}" for name, bit in zip(names, bits)]
    return "\n".join(lines)


def latch_ic(code, vdd, prefix):
    """Every coarse select latch at the held code, since the line walks in only two
    elements a cycle from power-up."""
    return corner.select_latch_ic(centred_parts(code)[0], COARSE_BITS, vdd, prefix + ".")


def logic_loads(nets):
    lines = []
    for net in nets:
        lines += [f"Nlogic_n_{net} {net}_b {net} 0 0 nmos_rvt l=20n nfin=3 $ INVx1 input",
                  f"Nlogic_p_{net} {net}_b {net} logic logic pmos_rvt l=20n nfin=3 $ INVx1 input",
                  f"cw_{net}_b {net}_b 0 {{0.15f*wire*cscale}}"]
    return "\n".join(lines)


def common_fields(env, code):
    vdd = env["vdd"]
    fields = {"header": env["header"], "netlist": env["netlist"], "levels": corner.levels(),
              "vdd": f"{vdd:.4f}", "vddl": f"{corner.vddl_volts(env):.4f}",
              "codes": code_sources(code, vdd), "sel": bus(SEL),
              "fine": bus(FINE), "trim": bus(TRIM)}
    fields.update(corner.pad_fields(vdd))
    return fields


def ripple_deck(env, code, part, cycles):
    """dll_loop with codes held and vddl rippling."""
    vdd = env["vdd"]
    period = corner.PERIOD
    phase = ripple_phase(part, cycles_per_part(), SETTLE_CYCLES, period)
    vddl = (f"vvddl vddl 0 sin({corner.vddl_volts(env):.4f} {RIPPLE_PP / 2:.4e} "
            f"{RIPPLE_HZ:.4e} 0 0 {phase:.6f})")
    title = f"part {part + 1} of {RIPPLE_PARTS}, ripple phase {phase:.2f} degrees at time zero"
    save = ["ck_p", "ck_n", "vddl", "xdll.ref", "xdll.cout", "xdll.lout", "dqs_out"]
    fields = common_fields(env, code)
    fields.update({"title": title, "vddl": vddl, "logic_loads": logic_loads(LOOP_OUTPUTS),
                   "ic": latch_ic(code, vdd, "xdll.xcoarse"),
                   "save": " ".join(f"v({name})" for name in save),
                   "ceiling": f"{ripple_ceiling():.4e}", "tstop": f"{cycles * period:.6e}"})
    return fill("ripple.sp", fields)


def hold_deck(env, code, cycles, duty=0.5):
    vdd = env["vdd"]
    if not 0.3 <= duty <= 0.7:
        raise SupplyError(f"pad duty cycle {duty} lies outside 0.3 to 0.7")
    save = ["v(ck_p)", "v(ck_n)"] + [f"v({net})" for _, net, _, _ in FORWARD_PATH]
    save += ["i(vvdd)", "i(vvddl)"]
    ic = latch_ic(code, vdd, "xdll.xloop.xcoarse")
    ic += f"\n.ic v(xdll.xmeasure.threshold)={corner.THRESHOLD_RATIO * vdd:.4f}"
    fields = common_fields(env, code)

    # Keep the pad edges and move the fall, so the high time at the crossing is duty periods
    fields["pad_width"] = f"{duty * corner.PERIOD - corner.PAD_EDGE:.6e}"
    fields.update({"title": f"pad duty cycle {100 * duty:.0f}%", "meter": bus(METER),
                   "logic_loads": logic_loads(LOOP_OUTPUTS + METER),
                   "ic": ic, "save": " ".join(save), "ceiling": f"{corner.CEILING:.3e}",
                   "tstop": f"{cycles * corner.PERIOD:.6e}"})
    return fill("hold.sp", fields)


def cycles_per_part():
    cycles = 1 / (corner.PERIOD * RIPPLE_HZ * RIPPLE_PARTS)
    if abs(cycles - round(cycles)) > 1e-9:
        raise SupplyError(f"the ripple period is not a whole number of cycles in each of "
                          f"{RIPPLE_PARTS} parts")
    return int(round(cycles))


def ripple_ceiling():
    """The time-step ceiling that gives 200 steps a cycle."""
    return corner.PERIOD / 200


# Benches

def pad_edges(waves):
    t = waves["ck_p"][0]
    return dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise")


def run_delays(waves, vdd, settle, node="dqs_out"):
    """Pad cycle and delay of each rising edge of a node, from the last cycle before settle."""
    out = dm.crossings(*waves[node], vdd / 2, "rise")
    out = out[out > (settle - 1) * corner.PERIOD]
    return edge_delays(pad_edges(waves), out, corner.PERIOD)


def ripple_bench(env, code):
    """jitter_pp_ps over one ripple period."""
    vdd = env["vdd"]
    period = corner.PERIOD
    part_cycles = cycles_per_part()

    # End each part with the cycle of its last shared edge. An edge counts in the pad cycle
    # whose crossing it lies within half a period of, so it lands before that cycle ends.
    cycles = SETTLE_CYCLES + part_cycles + OVERLAP_CYCLES
    folder = env["run"] / "ripple"
    log(f"ripple: {RIPPLE_PP * 1e3:.0f} mV peak-to-peak at {RIPPLE_HZ / 1e6:.0f} MHz on vddl "
        f"about {vdd:.3f} V, code {code}, {RIPPLE_PARTS} parts of {part_cycles} cycles after "
        f"{SETTLE_CYCLES} settling cycles, ceiling {ripple_ceiling() / PS:.3f} ps")

    runs = [corner.Run(folder / f"part{k}", f"part{k}", ripple_deck(env, code, k, cycles),
                       cycles * period, report_every=1e-9, rank=corner.cores.LONG)
            for k in range(RIPPLE_PARTS)]
    waves = corner.run_side_by_side(runs, env["osdi"], slots=RIPPLE_SLOTS)
    for run in runs:
        log(f"{run.name}: {run.cpu / 60:.2f} CPU minutes, "
            f"{run.points / (run.t_end / period):.0f} time points a cycle")

    # Time each part's window and the cycles it shares with the next part
    parts, heads, tails, supplies = [], [], [], []
    for k in range(RIPPLE_PARTS):
        cycle, delay = run_delays(waves[f"part{k}"], vdd, SETTLE_CYCLES)
        parts.append(window(cycle, delay, SETTLE_CYCLES, part_cycles))
        edges = pad_edges(waves[f"part{k}"])[SETTLE_CYCLES:SETTLE_CYCLES + part_cycles]
        supplies.append(np.interp(edges + parts[-1], *waves[f"part{k}"]["vddl"]))
        heads.append(parts[-1][:OVERLAP_CYCLES])
        tails.append(window(cycle, delay, SETTLE_CYCLES + part_cycles, OVERLAP_CYCLES))
        log(f"part {k + 1}: dqs_out delay {parts[-1].min() / PS:.3f} to "
            f"{parts[-1].max() / PS:.3f} ps")

    # Check that each part continues the one before it
    split = max(worst_difference(tails[k], heads[(k + 1) % RIPPLE_PARTS])
                for k in range(RIPPLE_PARTS))
    log(f"edges shared by neighbouring parts agree within {split / PS:.4f} ps")
    if split > SPLIT_TOLERANCE:
        raise SupplyError(f"neighbouring parts differ by {split / PS:.3f} ps on shared edges, "
                          f"more than {SPLIT_TOLERANCE / PS:.2f} ps, so the split does not give "
                          f"the edges of one run")

    # Show where along the path the jitter builds up
    delays = np.concatenate(parts)
    for node in ("xdll.ref", "xdll.cout", "xdll.lout"):
        spread = []
        for k in range(RIPPLE_PARTS):
            cycle, delay = run_delays(waves[f"part{k}"], vdd, SETTLE_CYCLES, node)
            spread.append(window(cycle, delay, SETTLE_CYCLES, part_cycles))
        spread = np.concatenate(spread)
        log(f"{node.split('.')[-1]}: {peak_to_peak(spread) / PS:.3f} ps peak-to-peak "
            f"against the pad crossings")
    supplies = np.concatenate(supplies)
    slope, residual = fit_residual(supplies, delays)
    log(f"vddl at the dqs_out edges spans {peak_to_peak(supplies) * 1e3:.2f} mV, and the delay "
        f"moves {slope / PS * 1e-3:+.3f} ps a mV of vddl")
    log(f"a straight line in vddl leaves {residual / PS:.4f} ps peak-to-peak of the delay (a "
        f"noiseless run, not random jitter)")
    log(f"with ripple: {delays.size} edges, mean delay {np.mean(delays) / PS:.3f} ps")
    return {"jitter_pp_ps": peak_to_peak(delays) / PS}


def hold_name(duty):
    return "hold" if duty == 0.5 else f"hold_{100 * duty:.0f}"


def hold_window(waves, cycles):
    """First and last pad crossing of the cycles that the hold figures average over."""
    pad = pad_edges(waves)
    if pad.size <= HOLD_SETTLE_CYCLES + HOLD_CYCLES:
        raise SupplyError(f"{pad.size} pad crossings in {cycles} cycles")
    start, stop = pad[HOLD_SETTLE_CYCLES], pad[HOLD_SETTLE_CYCLES + HOLD_CYCLES]
    if not math.isclose(stop - start, HOLD_CYCLES * corner.PERIOD, rel_tol=1e-3):
        raise SupplyError(f"the pad crossings span {(stop - start) / corner.PERIOD:.3f} cycles")
    return start, stop


def hold_bench(env, code):
    """Power of vdd and vddl and the added duty-cycle distortion with codes held."""
    vdd = env["vdd"]
    vddl = corner.vddl_volts(env)
    period = corner.PERIOD
    cycles = HOLD_SETTLE_CYCLES + HOLD_CYCLES + 1
    duties = DUTY_CASES if env["corner"] == "tt" else DUTY_CASES[:1]
    log(f"hold: pad duty cycle {', '.join(f'{100 * duty:.0f}%' for duty in duties)}, "
        f"{cycles} cycles each")
    runs = [corner.Run(env["run"] / hold_name(duty), hold_name(duty),
                       hold_deck(env, code, cycles, duty), cycles * period, report_every=1e-9,
                       rank=corner.cores.LONG)
            for duty in duties]
    results = corner.run_side_by_side(runs, env["osdi"], slots=len(runs))
    for run in runs:
        log(f"{run.name}: {run.cpu / 60:.2f} CPU minutes")
    waves = results["hold"]
    start, stop = hold_window(waves, cycles)

    # Average each supply's power, and each ck_div period's to show it has settled
    power = {}
    for name, supply, volts in (("vdd", "i(vvdd)", vdd), ("vddl", "i(vvddl)", vddl)):
        t, current = waves[supply]
        power[name] = average_power(t, volts, current, start, stop)
        blocks = [average_power(t, volts, current, start + k * HOLD_BLOCK * period,
                                start + (k + 1) * HOLD_BLOCK * period)
                  for k in range(HOLD_CYCLES // HOLD_BLOCK)]
        log(f"{name}: {power[name] * 1e3:.4f} mW, by ck_div period "
            f"{', '.join(f'{p * 1e3:.4f}' for p in blocks)} mW")
        if peak_to_peak(blocks) > SETTLED_POWER * abs(power[name]):
            raise SupplyError(f"{name} power moves by {peak_to_peak(blocks) * 1e3:.4f} mW "
                              f"between ck_div periods, so the run has not settled")
    total = power["vdd"] + power["vddl"]
    budget = sum(value for _, value in BUDGET_MW)
    log(f"total {total * 1e3:.4f} mW against {budget:.2f} mW in the architecture's power budget")
    log(f"  vdd feeds rx, the replica, both edge_shapers, ref_delay, bbpd, div8, stop_sync and "
        f"the measure array's flops and control: {power['vdd'] * 1e3:.4f} mW")
    log(f"  vddl feeds the coarse line, the fine line, outbuf and the measure "
        f"elements: {power['vddl'] * 1e3:.4f} mW")
    for label, value in BUDGET_MW:
        log(f"  budget: {label}, {value:.2f} mW")

    # Time dqs_out from the pad to show that the held code sits near lock
    cycle, delay = run_delays(waves, vddl, HOLD_SETTLE_CYCLES)
    held = window(cycle, delay, HOLD_SETTLE_CYCLES, HOLD_CYCLES)
    log(f"dqs_out {np.mean(held) / PS:+.2f} ps from the pad crossings at code {code}")

    # Split the duty cycle that dqs_out adds to the pad's by block, in every case
    levels = {net: (vdd if rail == "vdd" else vddl) / 2 for _, net, rail, _ in FORWARD_PATH}
    path = [(block, net, inverts) for block, net, _, inverts in FORWARD_PATH]
    nets = [net.split(".")[-1] for _, net, _, _ in FORWARD_PATH]
    split = {}
    for duty in duties:
        name = hold_name(duty)
        split[duty] = duty_split(results[name], path, levels, *hold_window(results[name], cycles))
        points, shares = split[duty]
        added = points[-1] - points[0]
        log(f"pad duty {100 * duty:.0f}% ({name}): duty cycle "
            + ", ".join(f"{100 * value:.3f}% at {net}" for net, value in zip(["pad"] + nets,
                                                                              points)))
        log(f"pad duty {100 * duty:.0f}% ({name}): "
            + ", ".join(f"{block} {100 * share:+.3f}" for block, share in shares.items())
            + f" points, {100 * added:+.3f} points added ({added * period / PS:+.2f} ps of "
            f"high time)")

    # Check each net's polarity against the pad's duty step
    if len(duties) > 1:
        low, high = min(duties), max(duties)
        gains = check_polarity(split[low][0], split[high][0], nets)
        log(f"duty step from pad duty {100 * low:.0f}% to {100 * high:.0f}% over the pad's: "
            + ", ".join(f"{gain:.3f} at {net}" for net, gain in zip(nets, gains))
            + ", so every net follows the pad with the polarity it is read with")

    _, shares = split[DUTY_CASES[0]]
    figures = {"power_mw": total * 1e3,
               "dcd_added_pct": [100 * abs(split[duty][0][-1] - split[duty][0][0])
                                 for duty in duties]}
    figures.update({f"dcd_{block}_pct": 100 * share for block, share in shares.items()})
    return figures


def main():
    parser = argparse.ArgumentParser(description="leidelaylock supply benches")
    parser.add_argument("bench", choices=["ripple", "hold"])
    args = parser.parse_args()

    try:
        env = corner.environment()
        corner.set_frequency(FREQUENCY)
        log(f"{args.bench} at corner {env['corner']}, vdd {env['vdd']} V, "
            f"{FREQUENCY / 1e9:.1f} GHz, run in {env['run']}")

        # Hold the model's lock code at the corner, from this bench's own block runs
        lock = corner.lock_runs(env, FREQUENCY)
        code = held_code(lock)
        coarse, fine = centred_parts(code)
        log(f"model lock code {lock:.2f}, held at {code} in its centred form (coarse {coarse}, "
            f"fine {fine}, trim {TRIM_MID})")

        bench = ripple_bench if args.bench == "ripple" else hold_bench
        figures = bench(env, code)
    except (SupplyError, corner.BenchError, dm.MeasureError, dllmodel.ModelError, OSError,
            KeyError, IndexError) as error:
        print(f"supply: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        values = value if isinstance(value, list) else [value]
        if not all(math.isfinite(one) for one in values):
            print(f"supply: FAILED: {name} is {value}", file=sys.stderr)
            return 1
        for one in values:
            print(f"{name} = {one:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
