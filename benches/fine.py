#!/usr/bin/env python3
"""leidelaylock fine bench"""

import sys

# Keep the bench's writes inside its run folder
sys.dont_write_bytecode = True

import argparse  # noqa: E402
import re  # noqa: E402
import resource  # noqa: E402
import subprocess  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner  # noqa: E402
import dllmeasure as dm  # noqa: E402
import mismatch  # noqa: E402

ROOT = corner.ROOT

FINE_MAX = corner.FINE_BITS
FINE_CODES = FINE_MAX + 1
SPAN_STEPS = 8
TRIM_CODES = 8
TRIM_MID = 4

# The lock point is the existing bench's element, coarse code 2 of a five-element head, with
# the reference between fine 4 and 5 at trim 4, where a measure-controlled load with no
# residual puts it. The comparison then reads the step of element 2 from below, on coarse
# code 1. A trim moves a lock point this low by two codes at most, so the loop's walk to its
# new pair is short, and the search seldom ends with a move to the pair's other form. Code 3
# is the neighbour that a pair at fine 8 or more would compare with.
LOCK_COARSE = 2
LOCK_FINE = 4
HEAD_ELEMENTS = 5

# First comparison's point and neighbour
# Coarse steps are read at the point's fine code, so that the untrimmed span and the first
# comparison read the same eight units.
ABOVE = LOCK_FINE >= SPAN_STEPS
NEIGHBOUR = LOCK_COARSE + 1 if ABOVE else LOCK_COARSE - 1
STEP_FINE = LOCK_FINE - SPAN_STEPS if ABOVE else LOCK_FINE + SPAN_STEPS

# The reference lies this far inside the dither pair, as a share of the pair's step
REFERENCE_INSIDE = 0.01

# The ceiling is 2 ps, where the first bench held 1 ps, so that the bench keeps its CPU time in
# CI. At tt, seeds 11 and 23 and the matched line read coarse steps up to 0.06 ps longer than
# at 1 ps, untrimmed span ratios up to 0.004 lower and DNL up to 0.012 LSB higher, and their
# searches ended on the same trims but one. That one's comparison point lay 0.012 ps above
# the reference at 1 ps and below it at 2 ps, and the search went on to trim 3.
CEILING = 2e-12

# A run that stops on a too-small time step is made again at this ceiling, and so is every
# later run of that line. At ff, seed 199's first run stopped so at the receiver's input 4 ns
# in at 2 ps.
RETRY_CEILING = 1e-12

# At most four ngspice runs at once, one thread each
SLOTS = 4

# fine_th, sel1 and sel2 move late in the cycle before the one they are meant for, and the
# cells retime them on the next low phase of their input. trim is not retimed, so it moves
# just after the pad edge of its own cycle, when the last cycle's edges have left the fine
# line and the new edge has not yet reached it.
CHANGE_PHASE = 0.9
TRIM_PHASE = 1.1

# Cycles after power-up that are not read
WARM = 1

# A new exit takes effect on the second edge after its select moves, so the first cycle on a
# new coarse code is not read
COARSE_HOLD = 2

# Runs of one chip, the sweep included, before it counts as a miss
MAX_PASSES = 8

HARNESS = ["tb/fine_cal_tb.sv", "rtl/dll_ctrl.sv"]

REPORT_EVERY = 1e-9

# A run stops once the last line edge is this far behind it, looked for every eighth of a cycle
STOP_MARGIN = 5e-12
STOP_CHECK = 0.125


class FineError(ValueError):
    """A waveform, code table or harness output that the fine bench can't read."""


def log(message):
    print(f"fine: {message}", flush=True)


# Measurements

def cycle_delays(starts, ends, cycles, period):
    """Delay from the one start edge in each cycle to the first end edge after it."""
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    ends = np.atleast_1d(np.asarray(ends, dtype=float))
    if not (np.isfinite(starts).all() and np.isfinite(ends).all()):
        raise FineError("an edge time is not finite")
    delays = []
    for cycle in cycles:
        inside = starts[(starts >= cycle * period) & (starts < (cycle + 1) * period)]
        if inside.size != 1:
            raise FineError(f"{inside.size} start edges in cycle {cycle}, one expected")
        try:
            end = dm.follow(inside, ends, period, f"cycle {cycle}")
        except dm.MeasureError as error:
            raise FineError(str(error)) from None
        delays.append(float(end[0] - inside[0]))
    return np.array(delays)


def linearity(delays):
    """Steps, monotonic flag and largest DNL in mean steps of a fine code sweep."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3 or not np.isfinite(delays).all():
        raise FineError("a fine sweep needs at least three finite delays")
    steps = np.diff(delays)
    mean = (delays[-1] - delays[0]) / steps.size
    if mean == 0:
        raise FineError("the sweep has no span, so DNL has no scale")
    monotonic = int((steps > 0).all())
    dnl = float(np.max(np.abs(steps / abs(mean) - 1)))
    return steps, monotonic, dnl


def sweep_ratio(low, high, coarse_step):
    """Eight fine steps, from the delay at one fine code to the delay eight codes up, over one
    coarse step."""
    if not coarse_step > 0:
        raise FineError(f"coarse step {coarse_step!r} is not positive")
    return float((high - low) / coarse_step)


def comparison_ratio(lock, point, coarse_step, above):
    """Eight fine steps over one coarse step, from a comparison's delays.

    The point lies one coarse code above the lock point and eight fine codes below it, or one
    below and eight up. It is later than the lock point by the coarse step less the eight fine
    steps between the two fine codes, or earlier by it.
    """
    if not coarse_step > 0:
        raise FineError(f"coarse step {coarse_step!r} is not positive")
    if not (np.isfinite(lock) and np.isfinite(point)):
        raise FineError("a comparison delay is not finite")
    offset = (lock - point) if above else (point - lock)
    return float(1 + offset / coarse_step)


def zero_shift_lsb(zero_by_trim, step):
    """Largest move of the fine 0 delay over the trims, in fine steps."""
    zero = np.asarray(zero_by_trim, dtype=float)
    if zero.size < 2 or not np.isfinite(zero).all():
        raise FineError("need the fine 0 delay at two trims or more")
    if not step > 0:
        raise FineError(f"fine step {step!r} is not positive")
    return float(np.ptp(zero) / step)


def worst(results, figure, bad):
    """Name of the result whose figure is worst by bad (larger is worse)."""
    if not results:
        raise FineError("no results to compare")
    return max(results, key=lambda name: bad(results[name][figure]))


def references(low, high):
    """Reference delays just above the lower code of a dither pair and just below the upper."""
    if not high > low:
        raise FineError(f"the dither pair's upper delay {high!r} is not above its lower {low!r}")
    inside = REFERENCE_INSIDE * (high - low)
    return {"low": low + inside, "high": high - inside}


def predict_pair(sweep, zero, full, trim, reference):
    """Fine code just below the reference at another trim, from a chip's sweep at trim 4.

    The matched line's delays at fine 0 and 16 (zero, full, by trim) give how a trim moves
    code 0 and scales the steps, and the chip's own steps are scaled alike.
    """
    sweep = np.asarray(sweep, dtype=float)
    if sweep.shape != (FINE_CODES,) or not np.isfinite(sweep).all():
        raise FineError(f"need {FINE_CODES} finite delays at trim {TRIM_MID}")
    if trim not in zero or trim not in full or TRIM_MID not in zero or TRIM_MID not in full:
        raise FineError(f"the matched line has no fine 0 and {FINE_MAX} at trims {TRIM_MID} and "
                        f"{trim}")
    span = full[TRIM_MID] - zero[TRIM_MID]
    if not span > 0:
        raise FineError("the matched line's span at trim 4 is not positive")
    scale = (full[trim] - zero[trim]) / span
    predicted = sweep[0] + (zero[trim] - zero[TRIM_MID]) + (sweep - sweep[0]) * scale
    below = np.nonzero(predicted < reference)[0]
    code = int(below[-1]) if below.size else 0
    return min(code, FINE_MAX - 1)


# Controller harness

def case_text(coarse, reference, delays):
    """A case for the controller harness: delays by (coarse, trim, fine), in s."""
    sides = {coarse - 1: "delay_k_minus_1", coarse: "delay_k", coarse + 1: "delay_k_plus_1"}
    lines = [f"coarse = {coarse}", f"reference_ps = {reference / corner.PS:.5f}"]
    for (code, trim, fine), delay in sorted(delays.items()):
        if code not in sides or not 0 <= trim < TRIM_CODES or not 0 <= fine <= FINE_MAX:
            raise FineError(f"delay at codes ({code}, {fine}) and trim {trim} lies off the "
                            f"harness table of coarse {coarse - 1} to {coarse + 1}")
        if not np.isfinite(delay):
            raise FineError(f"delay at codes ({code}, {fine}) and trim {trim} is not finite")
        lines.append(f"{sides[code]}_t{trim}_f{fine} = {delay / corner.PS:.5f}")
    return "\n".join(lines) + "\n"


def read_harness(output):
    """The search as the harness prints it: each comparison, and the missing delay or the
    trim and cal_fail at the end."""
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (-?\d+)\s*", line)
        if match:
            if match[1] in values:
                raise FineError(f"the harness printed {match[1]} twice")
            values[match[1]] = int(match[2])
    comparisons = []
    fields = ("trim", "lock_coarse", "lock_fine", "first_coarse", "first_fine", "second_coarse",
              "second_fine", "first_late", "second_late")
    while f"comparison_{len(comparisons) + 1}_trim" in values:
        number = len(comparisons) + 1
        try:
            comparisons.append({name: values[f"comparison_{number}_{name}"] for name in fields})
        except KeyError as error:
            raise FineError(f"comparison {number} has no {error.args[0]}") from None
    result = {"comparisons": comparisons, "missing": None}
    if "fine_cal_tb: stopped on a missing delay" in output:
        try:
            result["missing"] = tuple(values[f"missing_{name}"]
                                      for name in ("coarse", "trim", "fine"))
        except KeyError as error:
            raise FineError(f"the harness stopped on a missing delay but printed no "
                            f"{error.args[0]}") from None
        return result
    if "fine_cal_tb: done" not in output:
        raise FineError("the harness ended without its done line")
    for name in ("trim", "cal_fail", "cal_done", "comparisons"):
        if name not in values:
            raise FineError(f"the harness printed no {name}")
    if values["comparisons"] != len(comparisons) or not comparisons:
        raise FineError(f"the harness counted {values['comparisons']} comparisons and printed "
                        f"{len(comparisons)}")
    if values["cal_done"] != 1:
        raise FineError("the harness ended without cal_done")
    result.update(trim=values["trim"], cal_fail=values["cal_fail"])
    return result


def compile_harness(folder):
    """The controller harness compiled with the controller RTL, in the run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "fine_cal_tb.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-o", str(program),
               "-s", "fine_cal_tb"] + [str(ROOT / path) for path in HARNESS]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise FineError(f"the controller harness does not compile:\n{done.stderr[-2000:]}")
    return program


def run_harness(program, folder, name, coarse, reference, delays):
    """Run the controller from lock through its trim search on a chip's delays."""
    case = folder / f"{name}.txt"
    case.write_text(case_text(coarse, reference, delays))
    done = subprocess.run(["vvp", "-n", str(program), f"+case={case}", "+adaptive"],
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "fatal" in done.stdout.lower():
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise FineError(f"{name}: the harness failed: " + " | ".join(tail))
    return read_harness(done.stdout)


def final_comparison(search):
    """The last comparison at the trim that the search ended on."""
    at_trim = [c for c in search["comparisons"] if c["trim"] == search["trim"]]
    if not at_trim:
        raise FineError(f"no comparison ran at the final trim {search['trim']}")
    return at_trim[-1]


# Decks

def plan(codes, warm=WARM):
    """Rows (cycle, trim, fine, coarse) that hold each code of codes, (coarse, trim, fine), for
    one cycle in the order given, and the cycle to read for each."""
    if not codes:
        raise FineError("a run needs at least one code")
    first = codes[0]
    rows = [(c, first[1], first[2], first[0]) for c in range(warm)]
    reads = {}
    cycle, coarse_now = warm, first[0]
    for coarse, trim, fine in codes:
        if (coarse, trim, fine) in reads:
            raise FineError(f"codes ({coarse}, {fine}) at trim {trim} are asked for twice")
        if coarse != coarse_now:
            for _ in range(COARSE_HOLD - 1):
                rows.append((cycle, trim, fine, coarse))
                cycle += 1
            coarse_now = coarse
        rows.append((cycle, trim, fine, coarse))
        reads[(coarse, trim, fine)] = cycle
        cycle += 1
    return rows, reads


def order(codes):
    """Codes grouped by coarse code, the lock point's first, then by trim and fine code."""
    return sorted(set(codes), key=lambda code: (code[0] != LOCK_COARSE, code[0], code[1], code[2]))


def schedule_sources(rows, period, vdd):
    """PWL sources of the fine code, trim and exit selects from rows of
    (cycle, trim, fine, coarse)."""
    def steps(level, phase=CHANGE_PHASE):
        points = [(0.0, level(rows[0]))]
        points += [((row[0] - 1 + phase) * period, level(row)) for row in rows[1:]]
        return points

    sources = []
    for i in range(FINE_MAX):
        sources.append(corner.pwl(f"fine_th{i}", f"fine_th{i}",
                                  steps(lambda r, i=i: int(i < r[2])), vdd))
    for i in range(3):
        sources.append(corner.pwl(f"trim{i}", f"trim{i}",
                                  steps(lambda r, i=i: (r[1] >> i) & 1, TRIM_PHASE), vdd))
    for j in (1, 2):
        sources.append(corner.pwl(f"sel{j}", f"sel{j}", steps(lambda r, j=j: int(r[3] <= j)),
                                  vdd))
    return "\n".join(sources)


def inline_includes(path):
    """A netlist with its .include lines replaced by the files they name."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise corner.BenchError(f"{path}: can't read the include line {line!r}")
            target = Path(words[1].strip("'\""))
            if not target.is_file():
                raise corner.BenchError(f"{path}: includes {target}, which is missing")
            lines.append(target.read_text())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def write_netlist(env, matched):
    """Cell netlist for the decks, with or without mismatch."""
    folder = env["run"] / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    text = inline_includes(env["netlist"])
    if not matched:
        text, devices = mismatch.with_mismatch(text)
        log(f"gave {devices} devices of the cells a {mismatch.SIGMA_V * 1e3:.0f} mV threshold "
            f"offset")
    path = folder / f"cells_{'matched' if matched else 'mismatch'}.spice"
    path.write_text(text)
    return path


def seed_option(seed):
    # ngspice 45 draws agauss from the deck's seed option and ignores rndseed in .spiceinit,
    # so the draw is fixed here. Every run of a seed has the same devices in the same order,
    # so each draws the same offsets.
    if seed is None:
        return "* matched devices"
    return f".options seed={seed}"


def deck(env, netlist, rows, seed, ceiling=CEILING):
    vdd = env["vdd"]
    # Run a cycle past the last row, whose line edge lands after its cycle ends at ss with
    # doubled wires
    cycles = rows[-1][0] + 2
    fields = {"header": env["header"], "netlist": str(netlist), "seed": seed_option(seed),
              "vdd": f"{vdd:.4f}", "vddl": f"{corner.vddl_volts(env):.4f}",
              "codes": schedule_sources(rows, corner.PERIOD, vdd),
              "save": "v(ref) v(lout)", "ceiling": f"{ceiling:.3e}",
              "tstop": f"{cycles * corner.PERIOD:.6e}",
              "ic": corner.select_latch_ic(rows[0][3], HEAD_ELEMENTS, vdd)}
    fields.update(corner.pad_fields(vdd))
    text = corner.fill("fine_sweep.sp", fields)

    # Give the bench's own devices their offsets too
    if seed is not None:
        text, _ = mismatch.with_mismatch(text)
    return text, cycles * corner.PERIOD


class LineRun(corner.Run):
    """A run of held codes that stops once the line edge of its last read cycle is in."""

    def __init__(self, folder, name, text, tstop, reads, vdd):
        super().__init__(folder, name, text, tstop, report_every=REPORT_EVERY,
                         stop=self.line_done, check_every=STOP_CHECK * corner.PERIOD)
        self.reads = reads
        self.vdd = vdd
        self.last = max(reads.values())

    def start(self, osdi):
        started = super().start(osdi)

        # Look for the last edge only from the middle of its cycle on
        self.next_check = (self.last + 0.5) * corner.PERIOD
        return started

    def line_done(self, waves):
        """Time at which the last read cycle's line edge is in, or None before it."""
        half = self.vdd / 2
        t = waves["ref"][0]
        ref = dm.crossings(*waves["ref"], half, "rise")
        ref = ref[ref >= self.last * corner.PERIOD]
        if ref.size == 0:
            return None
        lout = dm.crossings(*waves["lout"], half, "rise")
        lout = lout[lout > ref[0]]
        if lout.size == 0 or t[-1] < lout[0] + STOP_MARGIN:
            return None
        return float(t[-1])


def read_delays(waves, vdd, reads):
    """Line delay of each code read, by (coarse, trim, fine)."""
    half = vdd / 2
    ref = dm.crossings(*waves["ref"], half, "rise")
    lout = dm.crossings(*waves["lout"], half, "rise")
    codes = list(reads)
    delays = cycle_delays(ref, lout, [reads[code] for code in codes], corner.PERIOD)
    return dict(zip(codes, delays))


# Chips

def sweep_codes(matched):
    """Fine 0 to 16 at trim 4 on the lock point's element, and the first comparison's codes on
    the element above, which give its coarse step too. The matched line adds fine 0 and 16 at
    every other trim."""
    codes = [(LOCK_COARSE, TRIM_MID, f) for f in range(FINE_CODES)]
    if matched:
        codes += [(LOCK_COARSE, t, f) for t in range(TRIM_CODES) if t != TRIM_MID
                  for f in (0, FINE_MAX)]
    codes += [(NEIGHBOUR, TRIM_MID, f) for f in (STEP_FINE, STEP_FINE + 1)]
    return codes


class Chip:
    """One line, matched or of one seed: its delays, runs and searches."""

    def __init__(self, name, seed, netlist):
        self.name = name
        self.seed = seed
        self.netlist = netlist
        self.delays = {}
        self.passes = 0
        self.searches = {}
        self.ceiling = CEILING

    def run(self, env, codes, ceiling=None):
        ceiling = ceiling or self.ceiling
        self.passes += 1
        if self.passes > MAX_PASSES:
            raise FineError(f"{self.name}: the search still needs delays after {MAX_PASSES} runs")
        rows, reads = plan(order(codes))
        text, tstop = deck(env, self.netlist, rows, self.seed, ceiling)
        run = LineRun(env["run"] / self.name / f"pass_{self.passes}",
                      f"{self.name}_{self.passes}", text, tstop, reads, env["vdd"])
        run.codes, run.ceiling = list(codes), ceiling
        return run

    def sweep(self, trim=TRIM_MID):
        return np.array([self.delays[(LOCK_COARSE, trim, f)] for f in range(FINE_CODES)])

    def picked(self):
        """Trims that the searches ended on."""
        return sorted({search["trim"] for search in self.searches.values()})

    def unswept(self):
        """Codes 0 to 16 at each trim that a search ended on, where not yet simulated."""
        return [(LOCK_COARSE, trim, f) for trim in self.picked() for f in range(FINE_CODES)
                if (LOCK_COARSE, trim, f) not in self.delays]

    def coarse_step(self, upper):
        """Step of the coarse code upper over the one below it, at trim 4."""
        return (self.delays[(upper, TRIM_MID, STEP_FINE)]
                - self.delays[(upper - 1, TRIM_MID, STEP_FINE)])

    def untrimmed(self):
        """Eight fine steps of the sweep, those that the first comparison weighs, over the
        neighbour's coarse step."""
        sweep = self.sweep()
        low, high = sorted((LOCK_FINE, STEP_FINE))
        return sweep_ratio(sweep[low], sweep[high],
                           self.coarse_step(max(LOCK_COARSE, NEIGHBOUR)))

    def search(self, program, folder):
        """Run the harness at both reference places; the codes still missing, or none."""
        sweep = self.sweep()
        places = references(sweep[LOCK_FINE], sweep[LOCK_FINE + 1])
        missing = {}
        for place, reference in places.items():
            result = run_harness(program, folder, f"{self.name}_{place}_{self.passes}",
                                 LOCK_COARSE, reference, self.delays)
            self.searches[place] = dict(result, reference=reference)
            if result["missing"]:
                missing[place] = result["missing"]
        return missing

    def wanted(self, missing, zero, full):
        """Codes for the next run: what each search stopped on, the walk of the lock point at
        that trim to its predicted pair, and that pair's comparison codes."""
        codes = set()
        sweep = self.sweep()
        for place, (coarse, trim, fine) in missing.items():
            codes.add((coarse, trim, fine))
            comparisons = self.searches[place]["comparisons"]
            kept = comparisons[-1]["lock_fine"] if comparisons else LOCK_FINE
            pair = predict_pair(sweep, zero, full, trim, self.searches[place]["reference"])
            for f in range(min(kept, pair), max(kept, pair + 1) + 1):
                codes.add((LOCK_COARSE, trim, f))
            if pair >= SPAN_STEPS:
                point = (LOCK_COARSE + 1, pair - SPAN_STEPS)
            else:
                point = (LOCK_COARSE - 1, pair + SPAN_STEPS)
            codes.update({(point[0], trim, point[1]), (point[0], trim, point[1] + 1)})

        # Add the coarse step of any neighbour that a comparison may read
        for coarse in {code[0] for code in codes} - {LOCK_COARSE}:
            codes.add((coarse, TRIM_MID, STEP_FINE))
        return sorted(code for code in codes if code not in self.delays)


def chip_figures(chip):
    """A chip's figures. DNL is the largest at the trims the searches ended on, and monotonic
    holds only where every sweep made, at trim 4 and at those trims, rises at every code."""
    ps = corner.PS
    sweep = chip.sweep()
    steps, monotonic, _ = linearity(sweep)
    dnl = 0.0
    for trim in chip.picked():
        trimmed_steps, trimmed_monotonic, trimmed_dnl = linearity(chip.sweep(trim))
        monotonic = min(monotonic, trimmed_monotonic)
        dnl = max(dnl, trimmed_dnl)
        log(f"{chip.name}: steps at trim {trim} "
            f"{' '.join(f'{s / ps:.3f}' for s in trimmed_steps)} ps, DNL {trimmed_dnl:.3f} LSB")
    step = chip.coarse_step(max(LOCK_COARSE, NEIGHBOUR))
    untrimmed = chip.untrimmed()

    # Keep the reference place whose trimmed span is further from the coarse step
    outcomes = {}
    for place, search in chip.searches.items():
        last = final_comparison(search)
        up = last["first_coarse"] > last["lock_coarse"]
        compared = chip.coarse_step(max(last["first_coarse"], last["lock_coarse"]))
        ratio = comparison_ratio(
            chip.delays[(last["lock_coarse"], search["trim"], last["lock_fine"])],
            chip.delays[(last["first_coarse"], search["trim"], last["first_fine"])], compared,
            up)
        visited = [c["trim"] for c in search["comparisons"]]
        outcomes[place] = {"span_ratio": ratio, "trim": search["trim"],
                           "cal_fail": search["cal_fail"], "visited": visited}
        log(f"{chip.name}: reference {place} ({search['reference'] / ps:.3f} ps): trims "
            f"{' '.join(str(t) for t in visited)}, trim {search['trim']}, cal_fail "
            f"{search['cal_fail']}, span ratio {ratio:.3f} from the comparison at "
            f"({last['lock_coarse']}, {last['lock_fine']}) and ({last['first_coarse']}, "
            f"{last['first_fine']})")
    place = worst(outcomes, "span_ratio", lambda r: abs(r - 1))
    figures = dict(outcomes[place], monotonic=monotonic, dnl_lsb=dnl,
                   span_ratio_untrimmed=untrimmed, place=place)
    log(f"{chip.name}: steps {' '.join(f'{s / ps:.3f}' for s in steps)} ps, coarse step "
        f"{step / ps:.2f} ps, untrimmed span ratio {untrimmed:.3f} from fine "
        f"{min(LOCK_FINE, STEP_FINE)} to {max(LOCK_FINE, STEP_FINE)} and "
        f"{sweep_ratio(sweep[0], sweep[-1], 2 * step):.3f} from half of fine 0 "
        f"to {FINE_MAX}, DNL {dnl:.3f} LSB after trim")
    log(f"{chip.name}: worst at the reference {place}: trim {figures['trim']}, cal_fail "
        f"{figures['cal_fail']}, span ratio {figures['span_ratio']:.3f}")
    log(curve_line(chip.name, TRIM_MID, sweep))
    return figures


def curve_line(name, trim, delays):
    """Log line of the delay at every fine code, for the tuning plot."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (FINE_CODES,) or not np.isfinite(delays).all():
        raise FineError(f"{name}: need {FINE_CODES} finite delays at trim {trim}")
    return (f"{name}: fine codes at trim {trim}, untrimmed: "
            f"{' '.join(f'{d / corner.PS:.3f}' for d in delays)} ps")


def matched_trims(chip):
    """The matched line's delays at fine 0 and 16 by trim."""
    zero = {t: chip.delays[(LOCK_COARSE, t, 0)] for t in range(TRIM_CODES)}
    full = {t: chip.delays[(LOCK_COARSE, t, FINE_MAX)] for t in range(TRIM_CODES)}
    return zero, full


def run_chips(env, matched, varied, seeds):
    """The matched line and each seed: a sweep, then a run for the codes that each search
    stops on, at most SLOTS runs at once. The seeds' later runs wait for the matched line's
    trims, which predict their codes, and a matched line that can't be read fails the bench.
    A seed whose run, waveform or search can't be read is returned among the misses."""
    vdd = env["vdd"]
    folder = env["run"] / "harness"
    program = compile_harness(folder)
    chips = {"matched": Chip("matched", None, matched)}
    chips.update({f"seed_{seed}": Chip(f"seed_{seed}", seed, varied) for seed in seeds})
    waiting = [(name, chip.run(env, sweep_codes(chip.seed is None)))
               for name, chip in chips.items()]
    active, parked = [], []
    trims = None
    results, misses, cpu = {}, {}, []
    readable = (corner.BenchError, FineError, dm.MeasureError, OSError)

    def miss(name, reason):
        if name == "matched":
            raise FineError(f"the matched line could not be read: {reason}")
        misses[name] = reason
        log(f"{name}: MISS, {reason}")

    # Run a chip's search, and queue a run for the delays it stops on
    def advance(name):
        chip = chips[name]
        try:
            missing = chip.search(program, folder)
            if not missing:
                codes = chip.unswept()
                if not codes:
                    results[name] = chip_figures(chip)
                    return
                log(f"{name}: sweeping fine 0 to {FINE_MAX} at trim "
                    f"{', '.join(str(t) for t in chip.picked())}, where the search ended")
                waiting.insert(0, (name, chip.run(env, codes)))
                return
            codes = chip.wanted(missing, *trims)
            log(f"{name}: the search needs {len(codes)} more delays, (coarse, trim, fine) "
                f"{' '.join(str(code) for code in codes)}")
            waiting.insert(0, (name, chip.run(env, codes)))
        except readable as error:
            miss(name, str(error))

    try:
        while waiting or active:
            corner.start_waiting(waiting, active, SLOTS, env["osdi"], key=lambda entry: entry[1])
            time.sleep(1.0)
            for entry in list(active):
                name, run = entry
                if not run.poll():
                    continue
                active.remove(entry)
                cpu.append(run.cpu)

                # Run again at a finer ceiling where the time step ran out, and keep a seed
                # whose run can't be read as a miss, and go on with the rest
                try:
                    chips[name].delays.update(read_delays(run.finish(), vdd, run.reads))
                except readable as error:
                    if "timestep too small" in str(error).lower() and run.ceiling > RETRY_CEILING:
                        log(f"{run.name}: the time step ran out at a {run.ceiling / corner.PS:g} ps "
                            f"ceiling, run again at {RETRY_CEILING / corner.PS:g} ps")
                        chips[name].ceiling = RETRY_CEILING
                        try:
                            waiting.insert(0, (name, chips[name].run(env, run.codes)))
                        except readable as again:
                            miss(name, str(again))
                        continue
                    miss(name, f"{run.name}: {error}")
                    continue
                if name == "matched" and trims is None:
                    trims = matched_trims(chips[name])
                    for parked_name in parked:
                        advance(parked_name)
                    parked.clear()
                if trims is None:
                    parked.append(name)
                    log(f"{name}: swept, waiting for the matched line's trims")
                else:
                    advance(name)
    finally:
        for _, run in active:
            run.terminate()
        for _, run in waiting:
            run.gate.release()
    return chips, results, misses, cpu


def main():
    parser = argparse.ArgumentParser(description="leidelaylock fine bench")
    parser.add_argument("--seeds", nargs="+", type=int, default=mismatch.SEEDS,
                        choices=mismatch.SEEDS, metavar="SEED",
                        help="mismatch seeds to run, from the fixed list; all of them if none")
    seeds = parser.parse_args().seeds
    began = time.monotonic()

    try:
        env = corner.environment()
        log(f"corner {env['corner']}, {len(seeds)} seeds and the matched line, "
            f"{SLOTS} runs at a time, {CEILING / corner.PS:.1f} ps ceiling")
        matched = write_netlist(env, True)
        varied = write_netlist(env, False)
        chips, results, misses, cpu = run_chips(env, matched, varied, seeds)
        line = chips["matched"]
        zero, full = matched_trims(line)
        sweep = line.sweep()
        step = (sweep[-1] - sweep[0]) / FINE_MAX
        shift = zero_shift_lsb([zero[t] for t in range(TRIM_CODES)], step)
        results.pop("matched")
        results = {f"seed_{seed}": results[f"seed_{seed}"] for seed in seeds
                   if f"seed_{seed}" in results}
        if not results:
            raise FineError("no seed could be read")
    except (corner.BenchError, FineError, dm.MeasureError, mismatch.MismatchError,
            OSError) as error:
        print(f"fine: FAILED: {error}", flush=True)
        return 1

    # Report the matched line's trim behaviour
    ps = corner.PS
    log(f"matched line: fine 0 at trims 0 to 7 "
        f"{' '.join(f'{zero[t] / ps:.2f}' for t in range(TRIM_CODES))} ps, step "
        f"{' '.join(f'{(full[t] - zero[t]) / FINE_MAX / ps:.3f}' for t in range(TRIM_CODES))} ps "
        f"at trims 0 to 7")

    # Print every seed's figures
    for name in results:
        figures = results[name]
        print(f"monotonic = {figures['monotonic']}")
        print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
        print(f"span_ratio = {figures['span_ratio']:.4f}")
        print(f"span_ratio_untrimmed = {figures['span_ratio_untrimmed']:.4f}")
    print(f"trim_zero_shift_lsb = {shift:.4f}")

    # Name the worst seeds and the trims
    dnl_worst = worst(results, "dnl_lsb", abs)
    span_worst = worst(results, "span_ratio", lambda r: abs(r - 1))
    log(f"worst DNL {results[dnl_worst]['dnl_lsb']:.3f} LSB at {dnl_worst}, worst span ratio "
        f"{results[span_worst]['span_ratio']:.3f} at {span_worst}")
    log("trim by seed, with the trims its search visited: " + ", ".join(
        f"{name[5:]} {results[name]['trim']} ({' '.join(str(t) for t in results[name]['visited'])})"
        for name in results))
    failed = [name for name in results if results[name]["cal_fail"]]
    log(f"cal_fail at {', '.join(failed)}" if failed else "no seed ended in cal_fail")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{len(cpu)} ngspice runs, {sum(cpu) / 60:.1f} ngspice CPU minutes, "
        f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU minutes with the harness, "
        f"{(time.monotonic() - began) / 60:.1f} minutes of wall time")

    # Fail on any seed that could not be read
    if misses:
        for name, reason in misses.items():
            log(f"miss at {name}: {reason}")
        print(f"fine: FAILED: {len(misses)} of {len(seeds)} seeds could not be read "
              f"({', '.join(misses)})", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
