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
FINE_MAX = 16

# Lock run: coarse 10 from the start, the entry point from cycle LOCK_SWITCH on
LOCK_CYCLES = 10
LOCK_HIGH = 10
LOCK_ENTRY = 2
LOCK_SWITCH = 4
LOCK_HIGH_WINDOW = (2, 4)
LOCK_ENTRY_WINDOW = (7, 10)
LOCK_FORWARD_HOPS = 8

# Carries in slot order, as direction and fine steps. A carry up leaves (k, 16) for
# (k + 1, 8 + steps) and a carry down leaves (k + 1, 0) for (k, 8 - steps), so the total code
# 8k + f moves by the steps. Every one changes sel at element k.
CARRIES = [("up", 1), ("down", 1), ("up", 2), ("down", 2)]
MIXED = ("new fine", "new coarse")

# Held codes, as coarse offset from the element and fine code. Each differs from the one
# before it in one bus, and the fine line's ends at both coarse codes give every code's level.
HELD = [(0, FINE_MAX), (0, 0), (1, 0), (1, FINE_MAX)]
HOLD_CYCLES = 4
HOLD_PHASE = 0.5

# Sweep run: the held codes, then one slot a release phase, each carry taking every fourth
# phase. A slot moves across a carry and RETURN_CYCLES later moves the fine code alone to the
# next carry's start, and the next slot comes RETURN_CYCLES after that, since an edge can meet
# a move only within a period either side of it. The first slot comes SWEEP_GAP cycles after
# the last hold ends.
SWEEP_GAP = 3
SWEEP_PHASES = 16
RETURN_CYCLES = 2
TAIL_CYCLES = 3

# fine_th8 moves at every return and at no carry, since ups stay above fine 8 and downs below
RETURN_BIT = "fine_th8"

# The sweep at element k holds total codes 8k to 8k + 24, so k is chosen with 8k + 12 near lock
SWEEP_CENTRE = (FINE_MAX + cr.FINE_CODES) / 2
FIRST_ELEMENT = cr.ENTRY_CODE // cr.FINE_CODES
LAST_ELEMENT = 28

# Trim each move's reach by this much at both ends. Moves two periods apart have reaches that
# touch, and the interpolated crossings would otherwise overlap them by a few femtoseconds. No
# edge takes a code right at a period from its launch, so the trim loses none.
WINDOW_GUARD = 1e-12

# Eight fine steps against the coarse step, outside which the held levels are not read
SPAN_LIMITS = (0.5, 2.0)

# Edges further than this from the level of the code they are read as are logged, or fail the
# run where no move can reach them
TOLERANCE_CODES = 3

# Design run: the controller from reset, always told early, so it walks up two codes an update
DESIGN_RESET_CYCLES = 10
DESIGN_UPDATES = 3
UPDATE_CYCLES = 8

# How the moves reach the line, and by how many periods the fine code follows sel there
SCHEMES = {"together": "sel and fine code together", "lagged": "fine code one period after sel",
           "retimed": "through bus_retime"}
LAGS = {"together": 0, "lagged": 1, "retimed": 1}


class CarryError(ValueError):
    """Edges or codes that can't be read as a carry measurement."""


def log(message):
    print(f"carry: {message}", flush=True)


# Codes and plan

def carry_codes(direction, steps):
    """Codes before and after a carry, as coarse offset from its element and fine code."""
    if direction not in ("up", "down") or steps not in (1, 2):
        raise CarryError(f"no carry {direction} by {steps}")
    if direction == "up":
        return (0, FINE_MAX), (1, cr.FINE_CODES + steps)
    return (1, 0), (0, cr.FINE_CODES - steps)


def mixed_codes(before, after):
    """The codes of an edge that takes only one bus of a move, by the bus it took."""
    return {"new fine": (before[0], after[1]), "new coarse": (after[0], before[1])}


def carry_label(element, carry):
    before, after = carry_codes(*carry)
    return (f"{carry[0]} {carry[1]} at element {element}, ({element + before[0]}, {before[1]}) "
            f"to ({element + after[0]}, {after[1]})")


def exit_elements(code):
    """An even and an odd element whose carries lie nearest a total code."""
    if not np.isfinite(code):
        raise CarryError(f"lock code {code} is not a number")
    low = int(np.floor((code - SWEEP_CENTRE) / cr.FINE_CODES))
    low = min(max(low, FIRST_ELEMENT), LAST_ELEMENT - 1)
    return [low, low + 1]


def sweep_start():
    return len(HELD) * HOLD_CYCLES + SWEEP_GAP


def slot_cycles(lag_cycles):
    return 2 * RETURN_CYCLES + lag_cycles


def sweep_plan(period, design_phase, phases=SWEEP_PHASES, lag_cycles=0):
    """Every move of the sweep in time order.

    Each move is a dict of cycle, phase, before, after, carry (direction and steps, or None for
    a return of the fine code alone) and design. Slot i crosses CARRIES[i % 4] at i / phases of
    a period after the pad edge, so each carry meets phases spread over the period, offset from
    the other carries' phases. One slot of each carry at the design's phase follows.
    """
    if phases < len(CARRIES) or phases % len(CARRIES):
        raise CarryError(f"{phases} release phases can't be shared out evenly over "
                         f"{len(CARRIES)} carries")
    slots = [(i * period / phases, False) for i in range(phases)]
    slots += [(design_phase, True)] * len(CARRIES)
    moves = []
    cycle = sweep_start()
    for i, (phase, design) in enumerate(slots):
        # Leave a cycle more before the design's slots, whose phase may come earlier in its
        # period than the last swept one
        if i == phases:
            cycle += 1
        carry = CARRIES[i % len(CARRIES)]
        before, after = carry_codes(*carry)
        start = carry_codes(*CARRIES[(i + 1) % len(CARRIES)])[0]
        moves.append({"cycle": cycle, "phase": phase, "before": before, "after": after,
                      "carry": carry, "design": design})
        moves.append({"cycle": cycle + RETURN_CYCLES, "phase": phase, "before": after,
                      "after": start, "carry": None, "design": design})
        cycle += slot_cycles(lag_cycles)
    return moves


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


def check_levels(levels):
    """Fine step and coarse step from the held levels.

    Both must rise with the code, and eight fine steps must lie within SPAN_LIMITS of the
    coarse step, or a mixed code can't be told from the pair it comes between.
    """
    missing = [code for code in HELD if code not in levels]
    if missing:
        raise CarryError(f"no level for the held codes {missing}")
    if not np.isfinite([levels[code] for code in HELD]).all():
        raise CarryError("a held level is not finite")
    spans = [levels[(coarse, FINE_MAX)] - levels[(coarse, 0)] for coarse in (0, 1)]
    steps = [levels[(1, fine)] - levels[(0, fine)] for fine in (0, FINE_MAX)]
    if min(spans) <= 0 or min(steps) <= 0:
        raise CarryError(f"the held levels do not rise with the code: fine spans "
                         f"{spans[0] / PS:.2f} and {spans[1] / PS:.2f} ps, coarse steps "
                         f"{steps[0] / PS:.2f} and {steps[1] / PS:.2f} ps")
    fine_step, coarse_step = float(np.mean(spans)) / FINE_MAX, float(np.mean(steps))
    ratio = cr.FINE_CODES * fine_step / coarse_step
    if not SPAN_LIMITS[0] <= ratio <= SPAN_LIMITS[1]:
        raise CarryError(f"eight fine steps make {ratio:.2f} of the coarse step")
    return fine_step, coarse_step


def code_level(levels, code):
    """Error level of a code, between the held levels of the fine line's ends at its coarse code."""
    coarse, fine = code
    if not 0 <= fine <= FINE_MAX:
        raise CarryError(f"fine code {fine} lies outside 0 to {FINE_MAX}")
    try:
        low, high = levels[(coarse, 0)], levels[(coarse, FINE_MAX)]
    except KeyError:
        raise CarryError(f"no held level at coarse offset {coarse}") from None
    return low + (high - low) * fine / FINE_MAX


def move_levels(levels, move):
    """Level of each code an edge can take at a move, by label."""
    found = {"before": code_level(levels, move["before"]),
             "after": code_level(levels, move["after"])}
    if move["carry"] is not None:
        found.update({label: code_level(levels, code)
                      for label, code in mixed_codes(move["before"], move["after"]).items()})
    return found


def classify(errors, levels):
    """Label of the level nearest each error; levels maps a label to its error."""
    if not levels:
        raise CarryError("no level to classify against")
    labels = list(levels)
    values = np.array([levels[label] for label in labels], dtype=float)
    errors = np.atleast_1d(np.asarray(errors, dtype=float))
    if errors.size == 0 or not np.isfinite(errors).all() or not np.isfinite(values).all():
        raise CarryError("edge errors or levels are empty or not finite")
    return [labels[i] for i in np.argmin(np.abs(errors[:, None] - values[None, :]), axis=1)]


def move_windows(times, moves, period, lag=0.0):
    """Pad edges each move can reach, as (first, last) times.

    times is each move's release at the line: sel for a carry and the fine code for a return.
    An edge launched at pad edge n takes the coarse code no earlier than one period before n
    and the fine code no later than one period after it, so a carry's sel reaches launches up
    to a period either side, and its fine code, lag later, a lag further. A return moves the
    fine code alone.
    """
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size != len(moves):
        raise CarryError(f"{times.size} release times for {len(moves)} moves")
    return [(t - period + WINDOW_GUARD, t + period + (lag if move["carry"] else 0.0) - WINDOW_GUARD)
            for t, move in zip(times, moves)]


def attribute(pad_edges, launches, windows):
    """Move each edge belongs to, or -1, from the pad edges each move can reach."""
    windows = np.asarray(windows, dtype=float).reshape(-1, 2)
    order = np.argsort(windows[:, 0])
    if np.any(windows[order[1:], 0] < windows[order[:-1], 1]):
        raise CarryError("two moves can reach the same edge, so their edges can't be told apart")
    pad = np.asarray(pad_edges, dtype=float)
    owner = np.full(len(launches), -1)
    for j, n in enumerate(launches):
        if not 0 <= n < pad.size:
            continue
        inside = np.flatnonzero((windows[:, 0] < pad[n]) & (pad[n] < windows[:, 1]))
        if inside.size == 1:
            owner[j] = inside[0]
    return owner


def label_edges(pad_edges, launches, errors, moves, windows, levels, tolerance, first):
    """Code each edge of the sweep took, and the mixed edges of each move.

    Edges launched from pad edge first on are read. An edge that no move can reach must sit at
    the level of the code in force. Returns the owner and label of each edge, the count of
    mixed edges of each move and notes on edges far from their level.
    """
    owner = attribute(pad_edges, launches, windows)
    pad = np.asarray(pad_edges, dtype=float)
    ends = np.array([end for _, end in windows])
    counts = np.zeros(len(moves), dtype=int)
    labels = [""] * len(launches)
    notes = []
    for i, (n, error, move) in enumerate(zip(launches, errors, owner)):
        if n < first or n >= pad.size:
            continue

        # Check an edge clear of every move against the code then held
        if move < 0:
            passed = np.flatnonzero(ends <= pad[n])
            code = moves[passed[-1]]["after"] if passed.size else moves[0]["before"]
            level = code_level(levels, code)
            if abs(error - level) > tolerance:
                raise CarryError(f"the edge launched at pad edge {n}, which no move reaches, "
                                 f"lies {(error - level) / PS:+.2f} ps from the level of the "
                                 f"held code {code}")
            labels[i] = "held"
            continue

        # Read an edge a move reaches as the nearest of that move's codes
        found = move_levels(levels, moves[move])
        label = classify([error], found)[0]
        labels[i] = label
        if label in MIXED:
            counts[move] += 1
        if abs(error - found[label]) > tolerance:
            notes.append(f"the edge launched at pad edge {n} lies "
                         f"{(error - found[label]) / PS:+.2f} ps from the {label} level")
    return owner, labels, counts, notes


def worst_counts(moves, counts, phases):
    """Most mixed edges a single move of each carry gave, and the release phases where it did."""
    if not len(moves) == len(counts) == len(phases):
        raise CarryError(f"{len(moves)} moves, {len(counts)} counts and {len(phases)} phases")
    worst = {}
    for move, count, phase in zip(moves, counts, phases):
        if move["carry"] is None:
            continue
        count = int(count)
        best = worst.get(move["carry"])
        if best is None or count > best[0]:
            worst[move["carry"]] = (count, [float(phase)])
        elif count == best[0]:
            best[1].append(float(phase))
    return worst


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
              "vdd": f"{env['vdd']:.4f}", "vddl": f"{cr.vddl_volts(env):.4f}",
              "codes": codes, "sel": cr.bus(cr.SEL),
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


def sweep_deck(env, element, design_phase, scheme, phases=SWEEP_PHASES):
    """Held codes around the carries at an element, then a slot of moves at each phase.

    scheme is "together" (sel and fine code move at once, as the controller drives them),
    "lagged" (the bench moves the fine code one period after sel) or "retimed" (the moves
    pass bus_retime on their way to the line).
    """
    period = cr.PERIOD
    edge = cr.CONTROL_EDGE
    lag_cycles = 1 if scheme == "lagged" else 0

    # Hold four codes, changing one bus at a time
    sel = [(0.0, sel_levels(element + HELD[0][0]))]
    fine = [(0.0, HELD[0][1])]
    for n, (coarse, code) in enumerate(HELD[1:] + HELD[:1], start=1):
        t = (n * HOLD_CYCLES + HOLD_PHASE) * period - edge / 2
        sel.append((t, sel_levels(element + coarse)))
        fine.append((t, code))

    # Move across each carry and back, each phase counted from the pad crossing
    plan = sweep_plan(period, design_phase, phases, LAGS[scheme])
    for move in plan:
        t = move["cycle"] * period + cr.PAD_EDGE / 2 + move["phase"] - edge / 2
        if move["carry"]:
            sel.append((t, sel_levels(element + move["after"][0])))
        fine.append((t + lag_cycles * period, move["after"][1]))
    cycles = plan[-1]["cycle"] + RETURN_CYCLES + LAGS[scheme] + TAIL_CYCLES

    sources = held_sources(env, sel, fine)
    save = ["ck_p", "ck_n", "cout", "dqs_out", f"sel{element}", "fine_th0", RETURN_BIT,
            f"fine_th{FINE_MAX - 1}", element_input(element)]
    if scheme == "retimed":
        sources = retimed(sources)
        save.append(f"sel_in{element}")
    text, tstop = fill(env, sources, latch_ic(element + HELD[0][0], env["vdd"]), save, cycles)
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
    analog_in = cr.bus(cr.CTRL_IN[:-cr.COARSE_BITS] + ["0"] * cr.COARSE_BITS)
    codes = f"""vrst_n rst_n_source 0 pwl(0 0 {t_release:.6e} 0 {t_release + 20e-12:.6e} {high})
rrst_n rst_n_source rst_n 100
vck_stop ck_stop 0 0
vmode_fallback mode_fallback 0 0
vlate late 0 0
xdiv8 ref div_rst ck_div vdd 0 div8
xstop ref rst_n ck_stop hold div_rst vdd 0 stop_sync
cw_ck_div ck_div 0 {{1f*wire*cscale}}
cw_hold hold 0 {{1f*wire*cscale}}
cw_div_rst div_rst 0 {{1f*wire*cscale}}
cw_meas_arm meas_arm 0 {{1f*wire*cscale}}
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


def sweep_figures(waves, vdd, period, element, plan, scheme):
    """Mixed edges of each carry, the safe window and the sampling instants."""
    half = vdd / 2
    t = waves["ck_p"][0]
    pad = dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise")
    out = dm.crossings(*waves["dqs_out"], half, "rise")
    launches, errors = launch_errors(pad, out, period)

    # Read the levels of the held codes
    holds = {code: [n * HOLD_CYCLES + 2, n * HOLD_CYCLES + 3] for n, code in enumerate(HELD)}
    levels = held_levels(launches, errors, holds)
    fine_step, coarse_step = check_levels(levels)
    log(f"element {element}: held codes at " + ", ".join(
        f"({element + coarse}, {fine}) {levels[(coarse, fine)] / PS:+.2f}" for coarse, fine in HELD)
        + f" ps, fine step {fine_step / PS:.3f} ps, coarse step {coarse_step / PS:.2f} ps")

    # Time each move as sel or the return bit crosses vdd/2, at the line and at the bus source
    after = (sweep_start() - 1) * period
    carries = [i for i, move in enumerate(plan) if move["carry"]]
    returns = [i for i, move in enumerate(plan) if not move["carry"]]
    source = f"sel_in{element}" if scheme == "retimed" else f"sel{element}"
    found = {"sel at the line": (bit_moves(waves[f"sel{element}"], half, after), carries),
             "sel at the source": (bit_moves(waves[source], half, after), carries),
             f"{RETURN_BIT} at the line": (bit_moves(waves[RETURN_BIT], half, after), returns)}
    for name, (moved, wanted) in found.items():
        if moved.size != len(wanted):
            raise CarryError(f"element {element}: {name} moved {moved.size} times in the sweep, "
                             f"the plan has {len(wanted)} such moves")
    times = np.zeros(len(plan))
    times[carries] = found["sel at the line"][0]
    times[returns] = found[f"{RETURN_BIT} at the line"][0]
    phases = release_phases(pad, found["sel at the source"][0], period)
    lag = LAGS[scheme] * period

    # Read each edge as a code of the move that reaches it
    windows = move_windows(times, plan, period, lag)
    owner, labels, counts, notes = label_edges(pad, launches, errors, plan, windows, levels,
                                               TOLERANCE_CODES * fine_step, sweep_start() - 1)
    for note in notes:
        log(f"note: element {element}: {note}")
    phase_of = dict(zip(carries, phases))
    for edge, (n, label, move) in enumerate(zip(launches, labels, owner)):
        if label not in MIXED:
            continue
        coarse, fine = mixed_codes(plan[move]["before"], plan[move]["after"])[label]
        log(f"mixed edge: carry {carry_label(element, plan[move]['carry'])}, released "
            f"{phase_of[move] / PS:.1f} ps after the pad edge"
            + (" (the design's phase)" if plan[move]["design"] else "")
            + f": the edge launched at pad edge {n} took ({element + coarse}, {fine}), "
            f"{errors[edge] / PS:+.2f} ps")

    # Time the fine code against sel where the two do not move together
    if scheme != "together":
        spread = []
        for i, release in zip(carries, times[carries]):
            bit = f"fine_th{FINE_MAX - 1}" if plan[i]["carry"][0] == "up" else "fine_th0"
            moved = bit_moves(waves[bit], half, release - 0.25 * period)
            if moved.size == 0:
                raise CarryError(f"{bit} never moved after the carry at {release * 1e9:.3f} ns")
            spread.append(moved[0] - release)
        log(f"element {element}: the fine code moves {min(spread) / PS:.1f} to "
            f"{max(spread) / PS:.1f} ps after sel on the line")
    if scheme == "retimed":
        line_phase = release_phases(pad, times[carries], period)
        log(f"element {element}: sel reaches the line {np.min(line_phase) / PS:.1f} to "
            f"{np.max(line_phase) / PS:.1f} ps after the pad edge")

    # Find the sampling instants in the first hold
    element_wave = waves[element_input(element)]
    falls = dm.crossings(*element_wave, half, "fall")
    passages = dm.follow(pad[2:HOLD_CYCLES],
                         dm.crossings(*element_wave, half, "fall" if element % 2 else "rise"),
                         period, "pad edge to the exit element")
    sampling = together_window(passages, falls, dm.crossings(*waves["cout"], half, "rise"), period)
    edges = release_phases(pad, np.array([sampling["opens"][0], sampling["closes"][0]]), period)
    carry_moves = [plan[i] for i in carries]
    design_phase = carry_moves[-1]["phase"]
    reached = sampling["width"] > 0 and inside_arc(design_phase, edges[0], edges[1], period)
    log(f"element {element}: an edge takes sel {sampling['lead'] / PS:.1f} ps before it passes "
        f"the exit element and the fine code {sampling['gap'] / PS:.1f} ps after sel, so a "
        f"release of both at once has a window of {sampling['width'] / PS:.1f} ps"
        + (f", from {edges[0] / PS:.1f} to {edges[1] / PS:.1f} ps after the pad edge"
           if sampling["width"] > 0 else "")
        + f", and the controller's release at {design_phase / PS:.1f} ps "
        + ("lies inside it" if reached else "mixes"))

    # Sum up each carry, swept and at the design's phase
    carry_counts = counts[carries]
    worst = worst_counts(carry_moves, carry_counts, phases)
    design = {}
    for carry in CARRIES:
        picks = [k for k, move in enumerate(carry_moves) if move["carry"] == carry]
        swept = [k for k in picks if not carry_moves[k]["design"]]
        mixed_at = [f"{phases[k] / PS:.1f}" for k in swept if carry_counts[k]]
        design[carry] = int(sum(carry_counts[k] for k in picks if carry_moves[k]["design"]))
        count, where = worst[carry]
        log(f"carry {carry_label(element, carry)}: {len(mixed_at)} of {len(swept)} release "
            f"phases mixed" + (f", at {' '.join(mixed_at)} ps" if mixed_at else "")
            + f"; {design[carry]} mixed edges at the design's phase; at most {count} a carry"
            + (f", at {' '.join(f'{phase / PS:.1f}' for phase in where)} ps" if count else ""))

    # Fold every carry into one window
    swept = [k for k, move in enumerate(carry_moves) if not move["design"]]
    start, end, width = safe_window(phases[swept], carry_counts[swept] > 0, period)
    if start is None:
        log(f"element {element}, {SCHEMES[scheme]}: window {width / PS:.1f} ps, "
            f"{'no phase mixed' if width else 'every phase mixed'}")
    else:
        log(f"element {element}, {SCHEMES[scheme]}: window from {start / PS:.1f} to "
            f"{end / PS:.1f} ps after the pad edge, {width / PS:.1f} ps wide")
    planned = np.array([move["phase"] for move in carry_moves])
    if scheme != "retimed" and np.max(np.abs(np.mod(phases - planned + period / 2, period)
                                             - period / 2)) > 0.1 * period:
        log("note: the measured release phases differ from the plan by more than a tenth "
            "of a period")
    return {"worst": {carry: worst[carry][0] for carry in CARRIES}, "design": design,
            "window": width, "start": start, "end": end}


# Bench

def carry_bench(env, frequency, scheme, phases=SWEEP_PHASES, elements=None):
    cr.set_frequency(frequency)
    period = cr.PERIOD
    vdd = env["vdd"]
    osdi = env["osdi"]
    folder = env["run"] / f"carry_{frequency / 1e9:.1f}GHz_{scheme}"

    # Find the lock code and time the design's release side by side
    text, tstop = lock_deck(env)
    lock = cr.Run(folder / "lock", "lock", text, tstop, report_every=1e-9)
    vvp = cr.compile_controller(folder / "design", "controller_design",
                                {"PRESET_K": 2, "PRESET_F": 0})
    text, tstop = design_deck(env, vvp.name)
    design = cr.Run(folder / "design", "design", text, tstop, report_every=2e-9)
    waves = cr.run_side_by_side([lock, design], osdi, slots=2)
    code = lock_estimate(waves["lock"], vdd, period)
    design_phase = design_release(waves["design"], vdd, period)
    cpu = {"lock": lock.cpu, "design": design.cpu}

    # Sweep the release across the carries at each element
    elements = elements or exit_elements(code)
    log(f"sweeping the carries at elements {', '.join(str(e) for e in elements)}, "
        f"{phases} release phases, {phases // len(CARRIES)} a carry")
    runs, plans = [], {}
    for element in elements:
        text, tstop, plans[element] = sweep_deck(env, element, design_phase, scheme, phases)
        runs.append(cr.Run(folder / f"sweep{element}", f"sweep{element}", text, tstop,
                           report_every=2e-9))
    waves = cr.run_side_by_side(runs, osdi, slots=min(len(runs), cr.SLOTS))
    results = {}
    for run, element in zip(runs, elements):
        results[element] = sweep_figures(waves[run.name], vdd, period, element, plans[element],
                                         scheme)
        cpu[run.name] = run.cpu
    log("CPU minutes: " + ", ".join(f"{name} {seconds / 60:.2f}" for name, seconds in cpu.items())
        + f", {sum(cpu.values()) / 60:.2f} in all")

    # List the carries in the order their figures are printed
    order = [(element, carry) for element in elements for carry in CARRIES]
    log("mixed_edges are printed for the carries " + "; ".join(
        carry_label(element, carry) for element, carry in order))
    return {"mixed_edges": [results[element]["worst"][carry] for element, carry in order],
            "window_ps": min(r["window"] for r in results.values()) / PS,
            "release_phase_ps": design_phase / PS,
            "lock_code": code}


def main():
    parser = argparse.ArgumentParser(description="leidelaylock coarse carry bench")
    parser.add_argument("--frequency-ghz", type=float, default=4.8)
    parser.add_argument("--scheme", choices=sorted(SCHEMES), default="together",
                        help="how the moves reach the line in the sweep")
    parser.add_argument("--phases", type=int, default=SWEEP_PHASES,
                        help="release phases over one period, shared out over the four carries")
    parser.add_argument("--elements", type=int, nargs="*",
                        help="elements whose carries are swept, instead of an even and an odd "
                             "one nearest lock")
    args = parser.parse_args()
    try:
        env = cr.environment()
        log(f"corner {env['corner']}, vdd {env['vdd']} V, {args.frequency_ghz:.1f} GHz, "
            f"{SCHEMES[args.scheme]}, run in {env['run']}")
        figures = carry_bench(env, args.frequency_ghz * 1e9, args.scheme, args.phases,
                              args.elements)
    except (cr.BenchError, dm.MeasureError, CarryError, OSError, KeyError) as error:
        print(f"carry: FAILED: {error}", file=sys.stderr)
        return 1
    for count in figures["mixed_edges"]:
        print(f"mixed_edges = {count}")
    print(f"window_ps = {figures['window_ps']:.4g}")
    print(f"release_phase_ps = {figures['release_phase_ps']:.4g}")
    print(f"lock_code = {figures['lock_code']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
