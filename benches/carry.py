#!/usr/bin/env python3
"""Coarse carry bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as cr  # noqa: E402
import dllmeasure as dm  # noqa: E402

PS = 1e-12
FINE_MAX = 7

# Lock run: coarse 10 from the start, the entry point from cycle LOCK_SWITCH on
LOCK_CYCLES = 10
LOCK_HIGH = 10
LOCK_ENTRY = 2
LOCK_SWITCH = 4
LOCK_HIGH_WINDOW = (2, 4)
LOCK_ENTRY_WINDOW = (7, 10)
LOCK_FORWARD_HOPS = 8

# Sweep run: four held codes, then moves across the carry, up and down in turn, each at a
# later phase. The first move comes SWEEP_GAP cycles after the last hold ends, so no edge of a
# held mixed code reaches it. Moves are two cycles apart, three when the fine code lags sel
# by a period, since an edge can meet a move only within a period either side of it.
HOLD_CYCLES = 4
HOLD_PHASE = 0.5
SWEEP_GAP = 3
SWEEP_PHASES = 24
DESIGN_MOVES = 4
TAIL_CYCLES = 3

# Design run: the controller from reset, always told early, so it walks up two codes an update
DESIGN_RESET_CYCLES = 10
DESIGN_UPDATES = 3
UPDATE_CYCLES = 8

# Held codes of the sweep, as coarse offset from k and fine code
HELD = {"low": (0, FINE_MAX), "mixed_early": (0, 0), "high": (1, 0), "mixed_late": (1, FINE_MAX)}
HELD_ORDER = ["low", "mixed_early", "high", "mixed_late"]
MIXED = ("mixed_early", "mixed_late")

# How the moves reach the line, and by how many periods the fine code follows sel there
SCHEMES = {"together": "sel and fine code together", "lagged": "fine code one period after sel",
           "retimed": "through bus_retime"}
LAGS = {"together": 0, "lagged": 1, "retimed": 1}


class CarryError(ValueError):
    """Edges or codes that can't be read as a carry measurement."""


def log(message):
    print(f"carry: {message}", flush=True)


# Measurement

def launch_errors(pad_edges, out_edges, period):
    """Phase error of each output edge and the index of the pad edge that launched it.

    The loop holds the forward path at one period, so an output edge leaves one cycle after
    its launch.
    """
    errors = dm.phase_errors(pad_edges, out_edges, period)
    launches = dm.nearest_cycles(pad_edges, out_edges) - 1
    if np.any(np.abs(errors) > 0.4 * period):
        raise CarryError("an output edge lies more than 0.4 of a period from every pad edge, "
                         "so the path is not near one period")
    return launches, errors


def held_levels(launches, errors, holds):
    """Mean error of the settled edges of each held code.

    holds maps a label to the launch indices read for it.
    """
    levels = {}
    for label, wanted in holds.items():
        pick = np.isin(launches, wanted)
        if not pick.any():
            raise CarryError(f"no output edge was launched in the hold of {label}")
        levels[label] = float(np.mean(errors[pick]))
    return levels


def classify(errors, levels):
    """Label of the held code nearest each edge's error."""
    missing = [label for label in HELD_ORDER if label not in levels]
    if missing:
        raise CarryError(f"no level for {', '.join(missing)}")
    low, high = levels["low"], levels["high"]
    early, late = levels["mixed_early"], levels["mixed_late"]
    if not (early < min(low, high) and late > max(low, high)):
        raise CarryError(f"the mixed codes do not lie outside the pair: early {early / PS:.2f}, "
                         f"low {low / PS:.2f}, high {high / PS:.2f}, late {late / PS:.2f} ps")
    labels = np.array(HELD_ORDER)
    values = np.array([levels[label] for label in HELD_ORDER])
    errors = np.atleast_1d(np.asarray(errors, dtype=float))
    if errors.size == 0 or not np.isfinite(errors).all():
        raise CarryError("edge errors are empty or not finite")
    return labels[np.argmin(np.abs(errors[:, None] - values[None, :]), axis=1)]


def attribute(pad_edges, launches, releases, period, lag=0.0):
    """Move each edge belongs to, or -1.

    An edge launched at pad edge n samples the coarse code no earlier than one period before
    n and the fine code no later than one period after it, so only a sel release up to a
    period either side of n, or a fine release lag later, can reach it.
    """
    releases = np.atleast_1d(np.asarray(releases, dtype=float))
    if releases.size > 1 and np.min(np.diff(releases)) < 1.9 * period + lag:
        raise CarryError("releases closer than two periods and the lag can't be told apart")
    pad = np.asarray(pad_edges, dtype=float)
    owner = np.full(len(launches), -1)
    for j, n in enumerate(launches):
        if not 0 <= n < pad.size:
            continue
        near = np.flatnonzero((releases > pad[n] - period - lag) & (releases < pad[n] + period))
        if near.size == 1:
            owner[j] = near[0]
    return owner


def mixed_counts(owner, labels, moves):
    """Mixed edges of each move."""
    counts = np.zeros(moves, dtype=int)
    for move, label in zip(owner, labels):
        if move >= 0 and label in MIXED:
            counts[move] += 1
    return counts


def release_phases(pad_edges, releases, period):
    """Time of each release after the pad edge before it."""
    pad = np.asarray(pad_edges, dtype=float)
    releases = np.atleast_1d(np.asarray(releases, dtype=float))
    index = np.searchsorted(pad, releases, side="right") - 1
    if (index < 0).any():
        raise CarryError("a release comes before the first pad edge")
    phases = releases - pad[index]
    if (phases >= period * 1.01).any():
        raise CarryError("a release lies more than a period after its pad edge")
    return phases


def safe_window(phases, mixed, period):
    """Widest arc of release phases with no mixed edge, as (start, end, width).

    Each clean phase stands for the arc half way to its neighbours, so a window ends half way
    between its last clean phase and the first mixed one. The phases are folded into one
    period. width is the period when no phase mixed and zero when every phase did.
    """
    phases = np.mod(np.atleast_1d(np.asarray(phases, dtype=float)), period)
    mixed = np.atleast_1d(np.asarray(mixed)).astype(bool)
    if phases.size < 2 or phases.size != mixed.size:
        raise CarryError("need at least two release phases, each with its mixed flag")

    # Merge repeats of a phase, since either direction mixing rules it out
    order = np.argsort(phases)
    phases, mixed = phases[order], mixed[order]
    unique, inverse = np.unique(np.round(phases / (1e-3 * PS)), return_inverse=True)
    clean = np.ones(unique.size, dtype=bool)
    for index, flag in zip(inverse, mixed):
        if flag:
            clean[index] = False
    at = np.array([phases[inverse == i][0] for i in range(unique.size)])
    if clean.all():
        return None, None, period
    if not clean.any():
        return None, None, 0.0

    # Walk the circle from a mixed phase and keep the longest clean run
    start = int(np.flatnonzero(~clean)[0])
    size = at.size
    best = (0.0, None, None)
    run = []
    for step in range(1, size + 1):
        i = (start + step) % size
        if clean[i]:
            run.append(i)
            continue
        if run:
            before = at[(run[0] - 1) % size]
            after = at[i]
            lo = at[run[0]] - np.mod(at[run[0]] - before, period) / 2
            hi = at[run[-1]] + np.mod(after - at[run[-1]], period) / 2
            width = np.mod(hi - lo, period)
            if width > best[0]:
                best = (width, np.mod(lo, period), np.mod(hi, period))
        run = []
    return best[1], best[2], best[0]


def together_window(passages, input_falls, cout_rises, period):
    """Window for a release of sel and fine code at one instant, from the sampling instants.

    An edge takes the exit element's select as it stood when that element's input last fell
    before the edge passed it, and the fine code as it stood when the edge left the coarse
    line. A release between the fine sampling of one edge and the coarse sampling of the
    next reaches both codes of the same edge. Returns the lead of the coarse sampling on the
    passage, the gap from coarse to fine sampling, the instants that open and close each
    window, and its width.
    """
    passages = np.atleast_1d(np.asarray(passages, dtype=float))
    falls = np.atleast_1d(np.asarray(input_falls, dtype=float))
    rises = np.atleast_1d(np.asarray(cout_rises, dtype=float))
    if passages.size < 2:
        raise CarryError("need at least two edges through the exit element")
    index = np.searchsorted(falls, passages - 0.5 * PS) - 1
    if (index < 0).any():
        raise CarryError("an edge passed the exit element before its input had fallen")
    coarse = falls[index]
    fine = dm.follow(passages, rises, period, "exit element to cout")
    gap = fine - coarse
    if np.ptp(gap) > 0.05 * period:
        raise CarryError(f"the coarse to fine sampling gap moves by {np.ptp(gap) / PS:.1f} ps")
    width = max(0.0, period - float(np.mean(gap)))
    return {"lead": float(np.mean(passages - coarse)), "gap": float(np.mean(gap)),
            "opens": fine[:-1], "closes": coarse[1:], "width": width}


def inside_arc(phase, start, end, period):
    """Whether a phase lies on the arc from start to end, all folded into one period."""
    return np.mod(phase - start, period) < np.mod(end - start, period)


# Decks

def sel_levels(coarse):
    return [int(j >= coarse) for j in range(cr.COARSE_BITS)]


def latch_ic(coarse, vdd):
    """Start every select latch at a coarse code, so the line needs no walk in."""
    return cr.select_latch_ic(coarse, cr.COARSE_BITS, vdd, "xcoarse.")


def bus_wires():
    return "\n".join(f"cw_{name} {name} 0 {{1f*wire*cscale}}"
                     for name in cr.SEL + cr.FINE + cr.TRIM)


def element_input(k):
    return "ref" if k == 0 else f"xcoarse.fwd{k - 1}"


def fill(env, codes, ic, save, cycles, template="carry.sp"):
    fields = {"header": env["header"], "netlist": env["netlist"], "levels": cr.levels(),
              "vdd": f"{env['vdd']:.4f}", "codes": codes, "sel": cr.bus(cr.SEL),
              "fine": cr.bus(cr.FINE), "trim": cr.bus(cr.TRIM), "bus_wires": bus_wires(),
              "ic": ic, "save": " ".join(f"v({n})" for n in save),
              "ceiling": f"{cr.CEILING:.3e}", "tstop": f"{cycles * cr.PERIOD:.6e}"}
    fields.update(cr.pad_fields(env["vdd"]))
    return cr.fill(template, fields), cycles * cr.PERIOD


def held_sources(env, sel_steps, fine_steps):
    """Bench sources for every code bit, trim at its middle code."""
    vdd = env["vdd"]
    sources = []
    for j, name in enumerate(cr.SEL):
        sources.append(cr.pwl(name, name, [(t, bits[j]) for t, bits in sel_steps], vdd))
    for i, name in enumerate(cr.FINE):
        sources.append(cr.pwl(name, name, [(t, int(i < fine)) for t, fine in fine_steps], vdd))
    sources += [f"v{name} {name} 0 {vdd * ((cr.TRIM_MID >> i) & 1):.4f}"
                for i, name in enumerate(cr.TRIM)]
    return "\n".join(sources)


def lock_deck(env):
    """Codes held at coarse 10 and then at the entry point, fine 0."""
    t_switch = (LOCK_SWITCH + 0.5) * cr.PERIOD
    sel = [(0.0, sel_levels(LOCK_HIGH)), (t_switch, sel_levels(LOCK_ENTRY))]
    codes = held_sources(env, sel, [(0.0, 0)])
    save = (["ck_p", "ck_n", "ref", "cout", "lout", "dqs_out"]
            + [f"xcoarse.fwd{i}" for i in range(LOCK_HIGH)])
    return fill(env, codes, latch_ic(LOCK_HIGH, env["vdd"]), save, LOCK_CYCLES)


def lock_estimate(waves, vdd, period):
    """Path delays at the entry point and coarse 10, and the total code where the path is one period."""
    half = vdd / 2
    t = waves["ck_p"][0]
    pad = dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise")
    rise = {name: dm.crossings(*waves[name], half, "rise") for name in ("ref", "cout", "lout", "dqs_out")}
    found = {}
    for label, window in (("high", LOCK_HIGH_WINDOW), ("entry", LOCK_ENTRY_WINDOW)):
        edges = pad[(pad >= window[0] * period) & (pad < window[1] * period)]
        ref = dm.follow(edges, rise["ref"], period / 2, "pad to ref")
        if label == "high":
            last = f"xcoarse.fwd{LOCK_HIGH - 1}"
            far = dm.follow(ref, dm.crossings(*waves[last], half, "rise"), period, "ref to " + last)
            cout = dm.follow(far, rise["cout"], period, last + " to cout")
            first = dm.follow(ref, dm.crossings(*waves["xcoarse.fwd0"], half, "fall"), period / 2,
                              "ref to fwd0")
            hop = f"xcoarse.fwd{LOCK_FORWARD_HOPS}"
            end = dm.follow(first, dm.crossings(*waves[hop], half, "fall"), period, "fwd0 to " + hop)
            found["forward"] = float(np.mean(end - first)) / LOCK_FORWARD_HOPS
        else:
            cout = dm.follow(ref, rise["cout"], period, "ref to cout")
        lout = dm.follow(cout, rise["lout"], period / 2, "cout to lout")
        out = dm.follow(lout, rise["dqs_out"], period / 2, "lout to dqs_out")
        found[label] = {"d1": float(np.mean(ref - edges)), "line": float(np.mean(lout - ref)),
                        "fine": float(np.mean(lout - cout)), "d2": float(np.mean(out - lout))}
    entry = found["entry"]
    step = (found["high"]["line"] - entry["line"]) / (LOCK_HIGH - LOCK_ENTRY)
    target = period - entry["d1"] - entry["d2"]
    code = cr.FINE_CODES * (LOCK_ENTRY + (target - entry["line"]) / step)
    log(f"lock run: d1 {entry['d1'] / PS:.2f} ps, line at the entry {entry['line'] / PS:.2f} ps, "
        f"coarse step {step / PS:.2f} ps, forward hop {found['forward'] / PS:.2f} ps, "
        f"fine line at code 0 {entry['fine'] / PS:.2f} ps, d2 {entry['d2'] / PS:.2f} ps, "
        f"path of one period at total code {code:.1f}")
    return code


def carries_near(code):
    """The two carries either side of a total code, by the element that changes."""
    k = int(np.floor((code - (FINE_MAX + 0.5)) / cr.FINE_CODES))
    k = min(max(k, cr.ENTRY_CODE // cr.FINE_CODES - 1), 28)
    return [k, k + 1]


def sweep_start():
    return len(HELD_ORDER) * HOLD_CYCLES + SWEEP_GAP


def move_cycles(lag_cycles):
    return 2 + lag_cycles


def sweep_plan(period, design_phase, phases=SWEEP_PHASES, lag_cycles=0):
    """(cycle, phase, up) of every move: the swept phases, then repeats at the design's phase."""
    spacing = move_cycles(lag_cycles)
    first = sweep_start()
    moves = []
    for i in range(phases):
        moves.append((first + spacing * i, i * period / phases, i % 2 == 0))
    first += spacing * len(moves) + 1
    for i in range(DESIGN_MOVES):
        moves.append((first + spacing * i, design_phase, i % 2 == 0))
    return moves


def sweep_deck(env, k, design_phase, scheme, phases=SWEEP_PHASES):
    """Held codes around the carry at element k, then moves across it.

    scheme is "together" (sel and fine code move at once, as the controller drives them),
    "lagged" (the bench moves the fine code one period after sel) or "retimed" (the moves
    pass bus_retime on their way to the line).
    """
    period = cr.PERIOD
    edge = cr.CONTROL_EDGE
    lag_cycles = 1 if scheme == "lagged" else 0
    codes = {label: (k + dk, fine) for label, (dk, fine) in HELD.items()}

    # Hold four codes, changing one bus at a time
    sel = [(0.0, sel_levels(codes["low"][0]))]
    fine = [(0.0, codes["low"][1])]
    for n, label in enumerate(HELD_ORDER[1:] + ["low"], start=1):
        t = (n * HOLD_CYCLES + HOLD_PHASE) * period - edge / 2
        sel.append((t, sel_levels(codes[label][0])))
        fine.append((t, codes[label][1]))

    # Move across the carry, each phase counted from the pad crossing
    plan = sweep_plan(period, design_phase, phases, LAGS[scheme])
    for cycle, phase, up in plan:
        t = cycle * period + cr.PAD_EDGE / 2 + phase - edge / 2
        label = "high" if up else "low"
        sel.append((t, sel_levels(codes[label][0])))
        fine.append((t + lag_cycles * period, codes[label][1]))
    cycles = plan[-1][0] + move_cycles(LAGS[scheme]) + TAIL_CYCLES

    sources = held_sources(env, sel, fine)
    save = ["ck_p", "ck_n", "cout", "dqs_out", f"sel{k}", "fine_th0", element_input(k)]
    if scheme == "retimed":
        sources = retimed(sources)
        save += [f"sel_in{k}", "fine_in0"]
    text, tstop = fill(env, sources, latch_ic(k, env["vdd"]), save, cycles)
    return text, tstop, plan


def retimed(sources):
    """Bench sources moved onto the retimer's inputs, and the retimer between them and the line."""
    for name in cr.SEL:
        sources = sources.replace(f"v{name} {name} 0", f"v{name} {name.replace('sel', 'sel_in')} 0")
    for name in cr.FINE:
        sources = sources.replace(f"v{name} {name} 0",
                                  f"v{name} {name.replace('fine_th', 'fine_in')} 0")
    inputs = [name.replace("sel", "sel_in") for name in cr.SEL]
    inputs += [name.replace("fine_th", "fine_in") for name in cr.FINE]
    wires = "\n".join(f"cw_{name} {name} 0 {{1f*wire*cscale}}" for name in inputs)
    return (f"{sources}\n.include {cr.BLOCKS / 'carry_retime.sp'}\n"
            f"xretime ref {cr.bus(inputs)} {cr.bus(cr.SEL)} {cr.bus(cr.FINE)} vddl 0 bus_retime\n"
            f"{wires}")


def design_deck(env, vvp):
    """Receiver, div8 and stop_sync on ref, and the controller through its bridges."""
    vdd = env["vdd"]
    common = vdd / 2
    high = f"{vdd:.4f}"
    t_release = DESIGN_RESET_CYCLES * cr.PERIOD
    digital_in = cr.bus("d_" + name for name in cr.CTRL_IN)
    digital_out = cr.bus("d_" + name for name in cr.CTRL_OUT)
    analog_in = cr.bus(cr.CTRL_IN[:6] + ["0"] * cr.COARSE_BITS)
    codes = f"""vrst_n rst_n_source 0 pwl(0 0 {t_release:.6e} 0 {t_release + 20e-12:.6e} {high})
rrst_n rst_n_source rst_n 100
vck_stop ck_stop 0 0
vmode_fallback mode_fallback 0 0
vlate late 0 0
vcal_late cal_late 0 0
xdiv8 ref div_rst ck_div vdd 0 div8
xstop ref rst_n ck_stop hold div_rst vdd 0 stop_sync
cw_ck_div ck_div 0 {{1f*wire*cscale}}
cw_hold hold 0 {{1f*wire*cscale}}
cw_div_rst div_rst 0 {{1f*wire*cscale}}
cw_meas_arm meas_arm 0 {{1f*wire*cscale}}
cw_cal_arm cal_arm 0 {{1f*wire*cscale}}
abridge_in [{analog_in}] [{digital_in}] to_digital
.model to_digital adc_bridge in_low={common:.4f} in_high={common:.4f} rise_delay=1e-12 fall_delay=1e-12
actrl [{digital_in}] [{digital_out}] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12
abridge_out [{digital_out}] [{cr.bus(cr.CTRL_OUT)}] to_analog
.model to_analog dac_bridge out_low=0 out_high={high} out_undef={common:.4f} t_rise=10e-12 t_fall=10e-12"""
    cycles = DESIGN_RESET_CYCLES + (DESIGN_UPDATES + 1) * UPDATE_CYCLES
    save = ["ck_p", "ck_n", "ref", "ck_div", "rst_n"] + cr.SEL + cr.FINE
    return fill(env, codes, "", save, cycles, "carry_release.sp")


def design_release(waves, vdd, period):
    """Phase of the controller's code moves after the pad edge, logged with ck_div's rise."""
    half = vdd / 2
    t = waves["ck_p"][0]
    pad = dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise")
    ref_fall = dm.crossings(*waves["ref"], half, "fall")
    updates = dm.crossings(*waves["ck_div"], half, "rise")
    updates = updates[updates > DESIGN_RESET_CYCLES * period]
    if updates.size < 2:
        raise CarryError(f"ck_div rose {updates.size} times after reset")
    moves = []
    for name in cr.SEL + cr.FINE:
        t_bit, v_bit = waves[name]
        for edge in ("rise", "fall"):
            found = dm.crossings(t_bit, v_bit, half, edge)
            moves += list(found[found > DESIGN_RESET_CYCLES * period + period])
    if not moves:
        raise CarryError("no code bit moved after reset")
    moves = np.sort(np.array(moves))
    update_phase = release_phases(pad, updates, period)
    move_phase = release_phases(pad, moves, period)
    falls = ref_fall[ref_fall < updates[0]]
    if falls.size == 0:
        raise CarryError("ref never fell before ck_div rose")
    log(f"design run: ck_div rises {update_phase[0] / PS:.2f} ps after the pad edge "
        f"({(updates[0] - falls[-1]) / PS:.2f} ps after ref falls), "
        f"code bits cross vdd/2 from {np.min(move_phase) / PS:.2f} to "
        f"{np.max(move_phase) / PS:.2f} ps after the pad edge, {moves.size} bit moves")
    spread = np.mod(move_phase - move_phase[0] + period / 2, period) - period / 2
    if np.ptp(spread) > 0.1 * period:
        raise CarryError("the code bits moved at phases more than a tenth of a period apart")
    return float(np.mod(move_phase[0] + np.mean(spread), period))


def bit_moves(wave, half, after):
    t, v = wave
    found = np.concatenate([dm.crossings(t, v, half, "rise"), dm.crossings(t, v, half, "fall")])
    return np.sort(found[found > after])


def sweep_figures(waves, vdd, period, k, plan, scheme):
    """Mixed edges of each move, the safe window and the sampling instants."""
    half = vdd / 2
    t = waves["ck_p"][0]
    pad = dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise")
    out = dm.crossings(*waves["dqs_out"], half, "rise")
    launches, errors = launch_errors(pad, out, period)

    # Read the levels of the held codes
    holds = {label: [n * HOLD_CYCLES + 2, n * HOLD_CYCLES + 3] for n, label in enumerate(HELD_ORDER)}
    levels = held_levels(launches, errors, holds)
    log(f"carry at element {k}: held codes at " + ", ".join(
        f"{label} {levels[label] / PS:+.2f}" for label in HELD_ORDER) + " ps")
    labels = classify(errors, levels)

    # Time each release as sel crosses vdd/2, at the line and at the bus source
    after = (sweep_start() - 1) * period
    releases = bit_moves(waves[f"sel{k}"], half, after)
    sources = bit_moves(waves[f"sel_in{k}" if scheme == "retimed" else f"sel{k}"], half, after)
    for name, found in (("line", releases), ("source", sources)):
        if found.size != len(plan):
            raise CarryError(f"sel{k} moved {found.size} times at the {name} in the sweep, "
                             f"the plan has {len(plan)}")
    phases = release_phases(pad, sources, period)
    lag = LAGS[scheme] * period
    owner = attribute(pad, launches, releases, period, lag)
    counts = mixed_counts(owner, labels, len(plan))
    stray = [(int(n), str(label)) for n, label, move in zip(launches, labels, owner)
             if move < 0 and label in MIXED and n >= sweep_start() - 1]
    if stray:
        raise CarryError(f"mixed edges outside every move, launched at {stray[:4]}")
    if scheme != "together":
        fine_moves = bit_moves(waves["fine_th0"], half, after)
        if fine_moves.size != len(plan):
            raise CarryError(f"fine_th0 moved {fine_moves.size} times, the plan has {len(plan)}")
        spread = (fine_moves - releases) / PS
        log(f"carry at element {k}: the fine code moves {np.min(spread):.1f} to "
            f"{np.max(spread):.1f} ps after sel on the line")
    if scheme == "retimed":
        line_phase = release_phases(pad, releases, period)
        log(f"carry at element {k}: sel reaches the line {np.min(line_phase) / PS:.1f} to "
            f"{np.max(line_phase) / PS:.1f} ps after the pad edge")

    # Find the sampling instants in the first hold
    element = waves[element_input(k)]
    falls = dm.crossings(*element, half, "fall")
    passages = dm.follow(pad[2:HOLD_CYCLES], dm.crossings(*element, half, "fall" if k % 2 else "rise"),
                         period, "pad edge to the exit element")
    sampling = together_window(passages, falls, dm.crossings(*waves["cout"], half, "rise"), period)
    edges = release_phases(pad, np.array([sampling["opens"][0], sampling["closes"][0]]), period)
    design_phase = plan[-1][1]
    reached = sampling["width"] > 0 and inside_arc(design_phase, edges[0], edges[1], period)
    log(f"carry at element {k}: an edge takes sel {sampling['lead'] / PS:.1f} ps before it passes "
        f"the exit element and the fine code {sampling['gap'] / PS:.1f} ps after sel, so a "
        f"release of both at once has a window of {sampling['width'] / PS:.1f} ps"
        + (f", from {edges[0] / PS:.1f} to {edges[1] / PS:.1f} ps after the pad edge"
           if sampling["width"] > 0 else "")
        + f", and the controller's release at {design_phase / PS:.1f} ps "
        + ("lies inside it" if reached else "mixes"))

    # Fold both directions into one window
    sweep_moves = len(plan) - DESIGN_MOVES
    start, end, width = safe_window(phases[:sweep_moves], counts[:sweep_moves] > 0, period)
    for direction, up in (("up", True), ("down", False)):
        moves = [i for i in range(sweep_moves) if plan[i][2] == up]
        mixed_at = [f"{phases[i] / PS:.1f}" for i in moves if counts[i]]
        log(f"carry at element {k}, {direction}: {len(mixed_at)} of {len(moves)} release "
            f"phases mixed" + (f", at {' '.join(mixed_at)} ps" if mixed_at else ""))
    if start is None:
        log(f"carry at element {k}, {SCHEMES[scheme]}: window {width / PS:.1f} ps, "
            f"{'no phase mixed' if width else 'every phase mixed'}")
    else:
        log(f"carry at element {k}, {SCHEMES[scheme]}: window from {start / PS:.1f} to "
            f"{end / PS:.1f} ps after the pad edge, {width / PS:.1f} ps wide")
    design = counts[sweep_moves:]
    log(f"carry at element {k}: releases at the design's phase "
        f"{np.mean(phases[sweep_moves:]) / PS:.1f} ps mixed {int(design.sum())} edges in "
        f"{DESIGN_MOVES} moves")
    planned = np.array([phase for _, phase, _ in plan])
    if scheme != "retimed" and np.max(np.abs(np.mod(phases - planned + period / 2, period)
                                             - period / 2)) > 0.1 * period:
        log("note: the measured release phases differ from the plan by more than a tenth "
            "of a period")
    return {"mixed": int(design.sum()), "window": width, "start": start, "end": end}


# Bench

def carry_bench(env, frequency, scheme, phases=SWEEP_PHASES, carries=None):
    cr.set_frequency(frequency)
    period = cr.PERIOD
    vdd = env["vdd"]
    osdi = env["osdi"]
    folder = env["run"] / f"carry_{frequency / 1e9:.1f}GHz_{scheme}"

    # Find the lock code
    text, tstop = lock_deck(env)
    run = cr.Run(folder / "lock", "lock", text, tstop, report_every=1e-9)
    waves = cr.run_side_by_side([run], osdi, slots=1)
    code = lock_estimate(waves["lock"], vdd, period)
    cpu = {"lock": run.cpu}

    # Time the design's release
    vvp = cr.compile_controller(folder / "design", "controller_design",
                                {"PRESET_K": 2, "PRESET_F": 0})
    text, tstop = design_deck(env, vvp.name)
    run = cr.Run(folder / "design", "design", text, tstop, report_every=2e-9)
    waves = cr.run_side_by_side([run], osdi, slots=1)
    design_phase = design_release(waves["design"], vdd, period)
    cpu["design"] = run.cpu

    # Sweep the release across each carry
    results = {}
    for k in carries or carries_near(code):
        text, tstop, plan = sweep_deck(env, k, design_phase, scheme, phases)
        name = f"sweep{k}"
        run = cr.Run(folder / name, name, text, tstop, report_every=2e-9)
        waves = cr.run_side_by_side([run], osdi, slots=1)
        results[k] = sweep_figures(waves[name], vdd, period, k, plan, scheme)
        cpu[name] = run.cpu
    log("CPU minutes: " + ", ".join(f"{name} {seconds / 60:.2f}" for name, seconds in cpu.items()))
    return {"mixed_edges": sum(r["mixed"] for r in results.values()),
            "window_ps": min(r["window"] for r in results.values()) / PS,
            "release_phase_ps": design_phase / PS,
            "lock_code": code}


def main():
    parser = argparse.ArgumentParser(description="leidelaylock coarse carry bench")
    parser.add_argument("--frequency-ghz", type=float, default=4.8)
    parser.add_argument("--scheme", choices=sorted(SCHEMES), default="together",
                        help="how the moves reach the line in the sweep")
    parser.add_argument("--phases", type=int, default=SWEEP_PHASES,
                        help="release phases over one period, up and down in turn")
    parser.add_argument("--carries", type=int, nargs="*",
                        help="elements whose carry is swept, instead of the two nearest lock")
    args = parser.parse_args()
    try:
        env = cr.environment()
        log(f"corner {env['corner']}, vdd {env['vdd']} V, {args.frequency_ghz:.1f} GHz, "
            f"{SCHEMES[args.scheme]}, run in {env['run']}")
        figures = carry_bench(env, args.frequency_ghz * 1e9, args.scheme, args.phases,
                              args.carries)
    except (cr.BenchError, dm.MeasureError, CarryError, OSError, KeyError) as error:
        print(f"carry: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"mixed_edges = {figures['mixed_edges']}")
    print(f"window_ps = {figures['window_ps']:.4g}")
    print(f"release_phase_ps = {figures['release_phase_ps']:.4g}")
    print(f"lock_code = {figures['lock_code']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
