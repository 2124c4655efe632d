#!/usr/bin/env python3
"""leidelaylock corner script"""

import argparse
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dllmeasure as dm  # noqa: E402
import cores  # noqa: E402
import dllmodel  # noqa: E402
import mismatch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"

FREQUENCY = 4.8e9
PERIOD = 1.0 / FREQUENCY
UPDATE_CYCLES = 8
COARSE_BITS = 32
FINE_BITS = 16
FINE_CODES = 8
TRIM_CODES = 8
TRIM_MID = 4
ENTRY_CODE = 16
PS = 1e-12

# Every transient of the bench runs at this ceiling. In the convergence check at tt the loop
# run at 1.5 ps kept the lock codes of the 1 ps run and moved the phase error by 0.2 ps, and
# at 2 ps by 0.5 ps.
CEILING = 1.5e-12

# At most three ngspice runs of a bench at once, one thread each, and never more on the
# machine than it has cores
SLOTS = 3

PAD_SWING = 0.075
PAD_EDGE = 25e-12
SOURCE_OHMS = 100
CONTROL_EDGE = 10e-12

# A filter period is two majority windows of three updates, the shortest cycle in which
# the filtered code can step away and back
FILTER_PERIOD_UPDATES = 6

# Edges this many cycles after an update are read as the new code's
CODE_GUARD = 3

# Hold reset long enough that the detector's first decision comes from real edges
RESET_CYCLES = 10
PRESET_BELOW = 9
MEASURE_RESET_CYCLES = 6
MEASURE_CYCLES = 26
LOOP_CYCLES = 220
MODEL_CYCLES = 400

# Path block run: coarse 10 from power-up, the entry point from PATH_SWITCH on
PATH_CYCLES = 10
PATH_HIGH_CODE = 10
PATH_SWITCH = 4
PATH_HIGH_WINDOW = (2, 4)
PATH_ENTRY_WINDOW = (6, 9)
PATH_FORWARD_HOPS = 8

# Fine block run, two cycles each of fine 0, 8 and 16 at every trim. The controller runs the
# line's upper half after a hand-over, where each unit adds more than in the lower half (the
# matched fine bench at tt: 2.01 ps for the first unit, 2.13 ps for the last), so the model
# takes one step for each half.
FINE_START = 3
FINE_SEQUENCE = [0, 0, FINE_CODES, FINE_CODES, FINE_BITS, FINE_BITS]
FINE_CHANGE = 45e-12

# Measure block run: one measurement every two cycles, each start one step earlier
MEASURE_FIRST = 2
MEASURE_COUNT = 5
MEASURE_STEP = 5e-12
MEASURE_START_PHASE = 0.47
MEASURE_ARM_RISE = 30e-12
MEASURE_ARM_FALL = PERIOD + 100e-12
MEASURE_TAPS = 7
THRESHOLD_RATIO = 0.65

# Bisection steps of the detector deck around its balance, and of its block run
DETECTOR_FINE_STEPS = "    let steps = 9\n"
DETECTOR_BLOCK_STEPS = "    let steps = 3\n"
DETECTOR_EVERY_FIGURE = "let every_figure = 1\n"
DETECTOR_BALANCE_ONLY = "let every_figure = 0\n"
DETECTOR_FINE_CEILING = "let step_max = 0.5e-12\n"

# Offset deck: the line output ramps later by OFFSET_RAMP a cycle over twice the half width
# around its centre, read from cycle OFFSET_SETTLE on
OFFSET_RAMP = 0.5e-12
OFFSET_HALF_WIDTH = 8e-12
OFFSET_SETTLE = 3
OFFSET_TRIES = 3
OFFSET_READ = 0.6
OFFSET_LEVELS = ["spice/replica.sp", "spice/ref_delay.sp", "spice/bbpd.sp"]

# Devices that carry an offset in the budget split, by the file that holds them
OFFSET_GROUPS = {"rx": ["rx"], "outbuf": ["outbuf"], "shapers": ["edge_shaper", "ref_delay"],
                 "detector": ["saff_isolated"]}

# Time from the bench source's mid-swing to lout's, counted when the ramp is placed
LINE_DRIVE = 8e-12

LEVELS = ["spice/coarse_line.sp", "spice/replica.sp", "spice/ref_delay.sp", "spice/bbpd.sp",
          "spice/div8.sp", "spice/stop_sync.sp", "spice/measure_array.sp", "spice/dll_analog.sp"]
RTL = ["benches/dll_ctrl_preset.sv", "rtl/dll_ctrl_cosim.sv", "rtl/dll_ctrl.sv"]

SEL = [f"sel{i}" for i in range(COARSE_BITS)]
FINE = [f"fine_th{i}" for i in range(FINE_BITS)]
TRIM = [f"trim{i}" for i in range(3)]
METER = [f"q{i}" for i in range(COARSE_BITS)]
CTRL_IN = ["ck_div", "rst_n", "hold", "mode_fallback", "late"] + METER
CTRL_OUT = SEL + FINE + TRIM + ["meas_arm", "lock", "lock_lost", "cal_done", "cal_fail", "ready"]

PARAM_NAMES = dllmodel.KEYS


class BenchError(RuntimeError):
    """A simulation that did not run to its end, or a result that can't be read."""


def set_frequency(frequency):
    """Run every deck of this process at another clock frequency."""
    global FREQUENCY, PERIOD, MEASURE_ARM_FALL
    if not 3.0e9 <= frequency <= 5.0e9:
        raise BenchError(f"{frequency / 1e9:.2f} GHz lies outside the DLL's range")
    FREQUENCY = frequency
    PERIOD = 1.0 / frequency
    MEASURE_ARM_FALL = PERIOD + 100e-12


def log(message):
    print(f"corner: {message}", flush=True)


def bus(names):
    return " ".join(names)


# Environment

def environment():
    """Corner settings from the sign-off tool."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run through signoff")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")
    run = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    env = {"header": header, "netlist": netlist, "run": run, "vdd": vdd,
           "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"), "osdi": osdi_path()}
    env.update(header_facts(Path(header).read_text()))
    return env


def osdi_path():
    """The kit's BSIM-CMG OSDI model, found under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's OSDI model can't be found")
    path = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise BenchError(f"the kit's OSDI model {path} is missing")
    return path


def header_facts(text):
    """Temperature, wire factor and vddl from the corner header, where it states them."""
    facts = {}
    temp = re.search(r"(?im)^\s*\.temp\s+(\S+)", text)
    wire = re.search(r"(?im)^\s*\.param\s+wire\s*=\s*(\S+)", text)
    vddl = re.findall(r"(?im)^\s*\.param\s+vddl\s*=\s*(\S+)", text)
    if len(vddl) > 1:
        raise BenchError(f"the corner header sets vddl {len(vddl)} times")
    try:
        if temp:
            facts["temp"] = float(temp.group(1))
        if wire:
            facts["wire"] = float(wire.group(1))
        if vddl:
            facts["vddl"] = float(vddl[0])
    except ValueError:
        raise BenchError("the corner header has a temperature, wire factor or vddl that is not "
                         "a number") from None
    return facts


def vddl_volts(env):
    """Supply of the lines and outbuf: the header's vddl where a crossing splits the supplies,
    else vdd."""
    return env.get("vddl", env["vdd"])


def write_spiceinit(folder, osdi, extra=""):
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n{extra}")


def levels():
    return "\n".join(f".include {ROOT / level}" for level in LEVELS)


def pad_fields(vdd):
    common = vdd / 2
    return {"pad_low": f"{common - PAD_SWING:.4f}", "pad_high": f"{common + PAD_SWING:.4f}",
            "edge": f"{PAD_EDGE:.4e}", "pad_width": f"{PERIOD / 2 - PAD_EDGE:.6e}",
            "period": f"{PERIOD:.6e}"}


def pwl(name, net, steps, vdd, edge=CONTROL_EDGE):
    """A bench source that holds logic levels and moves between them in edge."""
    points = [(0.0, steps[0][1])]
    for t, level in steps[1:]:
        if level != points[-1][1]:
            points += [(t, points[-1][1]), (t + edge, level)]
    text = " ".join(f"{t:.6e} {level * vdd:.4f}" for t, level in points)
    return f"v{name} {net} 0 pwl({text})"


def fill(template, fields):
    try:
        return Template((BLOCKS / template).read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise BenchError(f"block deck {template}: bad field {error}") from None


# ngspice runs

class Run:
    """One ngspice run in its own folder, writing its raw file as it goes.

    A run without tstop is a deck with its own .control block, read from its output.
    """

    def __init__(self, folder, name, text, tstop=None, report_every=None, stop=None,
                 check_every=None, init="", rank=cores.SHORT, reservation=None):
        self.folder = Path(folder)
        self.gate = cores.Gate(rank, name, reservation)
        self.init = init
        self.name = name
        self.text = text
        self.tstop = tstop
        self.report_every = report_every
        self.stop = stop
        self.check_every = check_every
        self.raw = self.folder / f"{name}.raw"
        self.log_path = self.folder / f"{name}.log"
        self.process = None
        self.t_end = None
        self.stopped = False
        self.cpu = None
        self.iterations = None
        self.points = None

    def try_start(self, osdi):
        """Start the run if the machine has a free core for it; True if it started."""
        if self.gate.try_start(lambda: self.start(osdi)) is None:
            return False
        return True

    def start(self, osdi):
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder, osdi, self.init)
        deck = self.folder / f"{self.name}.sp"
        deck.write_text(self.text)
        self.raw.unlink(missing_ok=True)
        self.handle = open(self.log_path, "w")
        command = ["ngspice", "-b", deck.name]
        if self.tstop is not None:
            command[2:2] = ["-r", self.raw.name]
        self.process = subprocess.Popen(command, cwd=self.folder, stdout=self.handle,
                                        stderr=subprocess.STDOUT)
        cores.set_nice(self.process.pid, self.gate.urgent)
        self.next_report = self.report_every
        self.next_check = self.check_every
        log(f"{self.name}: started" + (f", {self.tstop * 1e9:.2f} ns at most" if self.tstop else "")
            + (", urgent" if self.gate.urgent else f", rank {self.gate.rank}"))
        return True

    def reap(self, flags):
        """Collect the ngspice process once it has ended, with its CPU time; True if it has."""
        pid, status, usage = os.wait4(self.process.pid, flags)
        if not pid:
            return False
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        self.handle.close()
        return True

    def poll(self):
        """Advance the run's bookkeeping; True once it has ended."""
        if self.process.returncode is not None or self.reap(os.WNOHANG):
            return True

        # Report the simulated time reached
        if self.tstop is None:
            return False
        reached = dm.raw_progress(self.raw)
        if reached is None:
            return False
        if self.report_every and reached >= self.next_report:
            log(f"{self.name}: {reached * 1e9:.2f} ns ({reached / PERIOD:.0f} cycles)")
            while self.next_report <= reached:
                self.next_report += self.report_every

        # Stop once the run holds what its figures need
        if self.stop and reached >= self.next_check:
            while self.next_check <= reached:
                self.next_check += self.check_every
            t_end = self.stop(dm.read_raw(self.raw, partial=True))
            if t_end is not None:
                self.t_end = t_end
                self.stopped = True
                log(f"{self.name}: has what it needs up to {t_end * 1e9:.2f} ns, stopped at "
                    f"{reached * 1e9:.2f} ns")
                self.terminate()
                return True
        return False

    def terminate(self):
        # Signal by process id, since Popen.send_signal would reap an ended process and
        # lose its CPU time
        if self.process.returncode is not None:
            return
        os.kill(self.process.pid, signal.SIGTERM)
        for _ in range(100):
            if self.reap(os.WNOHANG):
                return
            time.sleep(0.1)
        os.kill(self.process.pid, signal.SIGKILL)
        self.reap(0)

    def finish(self):
        """Check the log and the raw file, since ASAP7 can abort with exit code 0."""
        output = self.log_path.read_text(errors="replace")
        problems = [line.strip() for line in output.replace("\r", "\n").splitlines()
                    if re.search(r"(?i)\berror\b|aborted|timestep too small|"
                                 r"simulation interrupted|cannot open|could not find|"
                                 r"unknown subckt|no such file|non-existent node", line)]
        if problems:
            raise BenchError(f"{self.name} failed:\n" + "\n".join(problems[:20]))
        if not self.stopped and self.process.returncode != 0:
            raise BenchError(f"{self.name}: ngspice exited with {self.process.returncode}")
        if self.tstop is None:
            log(f"{self.name}: ended, {self.cpu:.1f} CPU s")
            return output
        waves = dm.read_raw(self.raw, partial=self.stopped)
        t = next(iter(waves.values()))[0]
        self.points = t.size
        if not self.stopped:
            if t[-1] < self.tstop * (1 - 1e-6):
                raise BenchError(f"{self.name}: the run ended at {t[-1] * 1e9:.3f} ns of "
                                 f"{self.tstop * 1e9:.3f} ns")
            self.t_end = t[-1]
            match = re.search(r"Total iterations\s*=\s*(\d+)", output)
            if not match:
                raise BenchError(f"{self.name}: no iteration count in the log")
            self.iterations = int(match.group(1))
            log(f"{self.name}: ended at {t[-1] * 1e9:.2f} ns, {self.cpu:.1f} CPU s, "
                f"{self.iterations} Newton iterations, {self.points} time points")
        else:
            log(f"{self.name}: stopped at {t[-1] * 1e9:.2f} ns, {self.cpu:.1f} CPU s, "
                f"{self.points} time points (a stopped ngspice prints no iteration count)")
        return waves


def run_side_by_side(runs, osdi, slots=SLOTS, follow_up=None):
    """Run ngspice decks, at most slots at once, and return each run's result by name.

    follow_up(run, result), where given, is called as each run ends and returns further runs
    to queue.
    """
    waiting = list(runs)
    active = []
    waves = {}
    try:
        while waiting or active:
            start_waiting(waiting, active, slots, osdi)
            time.sleep(1.0)
            for run in list(active):
                if run.poll():
                    active.remove(run)
                    waves[run.name] = run.finish()
                    if follow_up:
                        waiting.extend(follow_up(run, waves[run.name]))
    finally:
        for run in active:
            run.terminate()
        for run in waiting:
            run.gate.release()
    return waves


def start_waiting(waiting, active, slots, osdi, key=lambda run: run):
    """Start waiting runs, highest rank first, while the bench has slots and the machine cores.

    key gives the Run of a waiting entry."""
    for entry in sorted(waiting, key=lambda entry: -key(entry).gate.rank):
        if len(active) >= slots:
            return
        if not key(entry).try_start(osdi):
            return
        waiting.remove(entry)
        active.append(entry)


# Block runs

def select_latch_ic(coarse, elements, vdd, prefix=""):
    """.ic lines that start the first elements' select latches at a coarse code.

    prefix is the hierarchy of the coarse line's elements and of its qb nets, with its dot.
    """
    lines = []
    for j in range(elements):
        level = vdd * (j >= coarse)
        for node, value in ((f"xstep{j}.q", level), (f"qb{j}", vdd - level),
                            (f"xstep{j}.sample", level), (f"xstep{j}.sample_b", vdd - level),
                            (f"xstep{j}.sample_drv", level),
                            (f"xstep{j}.sample_drv_b", vdd - level)):
            lines.append(f".ic v({prefix}{node})={value:.4f}")
    return "\n".join(lines)


def path_deck(env):
    """Closed-loop blocks with the codes held: coarse 10, then the entry point."""
    vdd = env["vdd"]
    t_switch = (PATH_SWITCH + 0.5) * PERIOD
    sources = []
    for j, name in enumerate(SEL):
        steps = [(0.0, int(j >= PATH_HIGH_CODE))]
        if 2 <= j < PATH_HIGH_CODE:
            steps.append((t_switch, 1))
        sources.append(pwl(name, name, steps, vdd))
    sources += [f"v{name} {name} 0 0" for name in FINE]
    sources += [f"v{name} {name} 0 {vdd * ((TRIM_MID >> i) & 1):.4f}" for i, name in enumerate(TRIM)]
    # Start every element's select latch at coarse 10, since the line would walk there from
    # power-up two elements a cycle
    ic = select_latch_ic(PATH_HIGH_CODE, COARSE_BITS, vdd, "xdll.xcoarse.")
    save = (["ck_p", "ck_n", "xdll.ref", "xdll.cout", "xdll.lout", "dqs_out", "fb", "ref_tap",
             "xdll.ref_p", "xdll.ref_n"]
            + [f"xdll.xcoarse.fwd{i}" for i in range(PATH_HIGH_CODE)])
    fields = {"header": env["header"], "netlist": env["netlist"], "levels": levels(),
              "vdd": f"{vdd:.4f}", "vddl": f"{vddl_volts(env):.4f}",
              "codes": "\n".join(sources), "sel": bus(SEL),
              "fine": bus(FINE), "trim": bus(TRIM), "ic": ic,
              "save": " ".join(f"v({n})" for n in save),
              "ceiling": f"{CEILING:.3e}", "tstop": f"{PATH_CYCLES * PERIOD:.6e}"}
    fields.update(pad_fields(vdd))
    return fill("path.sp", fields), PATH_CYCLES * PERIOD


def in_window(edges, window):
    """Edges from the start of cycle window[0] to the start of cycle window[1]."""
    return edges[(edges >= window[0] * PERIOD) & (edges < window[1] * PERIOD)]


def path_params(waves, vdd, vddl=None):
    """Delays of the forward path, replica and shaped reference from the path run.

    The line, outbuf and the replica's outbuf copy swing to vddl, and are timed at its half.
    """
    half = vdd / 2
    line_half = (vdd if vddl is None else vddl) / 2
    t = waves["ck_p"][0]
    pad = dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise")
    rise = {name: dm.crossings(*waves[name], half, "rise") for name in ["xdll.ref", "ref_tap"]}
    rise.update({name: dm.crossings(*waves[name], line_half, "rise")
                 for name in ["xdll.cout", "xdll.lout", "dqs_out", "fb"]})
    shaped = dm.diff_crossings(t, waves["xdll.ref_p"][1], waves["xdll.ref_n"][1], "rise")

    # Time each window's edges from the pad crossing
    figures = {}
    for label, window in (("coarse 10", PATH_HIGH_WINDOW), ("entry", PATH_ENTRY_WINDOW)):
        edges = in_window(pad, window)
        ref = dm.follow(edges, rise["xdll.ref"], PERIOD / 2, "pad to ref")
        if label == "coarse 10":
            # Follow the edge out along the line, so a delay past one period is not mistaken
            last = f"xdll.xcoarse.fwd{PATH_HIGH_CODE - 1}"
            far = dm.follow(ref, dm.crossings(*waves[last], line_half, "rise"), PERIOD,
                            "ref to " + last)
            cout = dm.follow(far, rise["xdll.cout"], PERIOD, last + " to cout")
            first = dm.crossings(*waves["xdll.xcoarse.fwd0"], line_half, "fall")
            hop = f"xdll.xcoarse.fwd{PATH_FORWARD_HOPS}"
            start = dm.follow(ref, first, PERIOD / 2, "ref to fwd0")
            end = dm.follow(start, dm.crossings(*waves[hop], line_half, "fall"), PERIOD,
                            "fwd0 to " + hop)
            figures["forward"] = np.mean(end - start) / PATH_FORWARD_HOPS
        else:
            cout = dm.follow(ref, rise["xdll.cout"], PERIOD, "ref to cout")
        lout = dm.follow(cout, rise["xdll.lout"], PERIOD / 2, "cout to lout")
        out = dm.follow(lout, rise["dqs_out"], PERIOD / 2, "lout to dqs_out")
        fb = dm.follow(lout, rise["fb"], PERIOD, "lout to fb")
        sref = dm.follow(ref, shaped, PERIOD, "ref to the shaped reference")
        tap = dm.follow(ref, rise["ref_tap"], PERIOD, "ref to ref_tap")
        line = lout - ref
        log(f"path run, {label}: line {', '.join(f'{d / PS:.2f}' for d in line)} ps, "
            f"d1 {np.mean(ref - edges) / PS:.2f}, d2 {np.mean(out - lout) / PS:.2f}, "
            f"replica {np.mean(fb - lout) / PS:.2f}, sref {np.mean(sref - ref) / PS:.2f}, "
            f"tap {np.mean(tap - ref) / PS:.2f} ps")
        if np.ptp(line) > 0.5 * PS:
            raise BenchError(f"path run, {label}: the line delay moves by "
                             f"{np.ptp(line) / PS:.2f} ps over the window, so it has not settled")
        figures[label] = {"line": np.mean(line), "d1": np.mean(ref - edges),
                          "d2": np.mean(out - lout), "replica": np.mean(fb - lout),
                          "sref": np.mean(sref - ref), "tap": np.mean(tap - ref)}

    entry = figures["entry"]
    step = (figures["coarse 10"]["line"] - entry["line"]) / (PATH_HIGH_CODE - 2)
    return {"d1_ps": entry["d1"] / PS, "line_entry_ps": entry["line"] / PS,
            "coarse_step_ps": step / PS, "coarse_forward_ps": figures["forward"] / PS,
            "d2_ps": entry["d2"] / PS, "replica_ps": entry["replica"] / PS,
            "sref_ps": entry["sref"] / PS, "tap_ps": entry["tap"] / PS}


def fine_schedule(trims):
    """(cycle, trim, fine) for every cycle of the fine run after the start."""
    schedule = []
    for position, trim in enumerate(trims):
        for k, fine in enumerate(FINE_SEQUENCE):
            schedule.append((FINE_START + len(FINE_SEQUENCE) * position + k, trim, fine))
    return schedule


def fine_deck(env, trims):
    """Fine line with its driver and loads through the given trims."""
    vdd = env["vdd"]
    schedule = fine_schedule(list(trims))
    # Run a cycle past the last one read, whose line edge lands after its cycle ends at ss
    # with doubled wires
    cycles = schedule[-1][0] + 2
    sources = []
    for i, name in enumerate(FINE):
        steps = [(0.0, 0)] + [(c * PERIOD + FINE_CHANGE, int(i < fine)) for c, _, fine in schedule]
        sources.append(pwl(name, name, steps, vdd))
    for i, name in enumerate(TRIM):
        steps = [(0.0, 0)] + [(c * PERIOD + FINE_CHANGE, (trim >> i) & 1) for c, trim, _ in schedule]
        sources.append(pwl(name, name, steps, vdd))
    save = ["ref", "lout"]
    fields = {"header": env["header"], "netlist": env["netlist"], "levels": levels(),
              "vdd": f"{vdd:.4f}", "vddl": f"{vddl_volts(env):.4f}",
              "codes": "\n".join(sources), "fine": bus(FINE),
              "trim": bus(TRIM), "save": " ".join(f"v({n})" for n in save),
              "ceiling": f"{CEILING:.3e}", "tstop": f"{cycles * PERIOD:.6e}"}
    fields.update(pad_fields(vdd))
    return fill("fine.sp", fields), cycles * PERIOD


def fine_params(waves, vdd, trims=range(TRIM_CODES), vddl=None):
    """Fine step over units 1 to 8 and over units 9 to 16, and the delay at fine code 0
    against the middle trim's, at each trim of the run."""
    trims = list(trims)
    half = vdd / 2
    ref = dm.crossings(*waves["ref"], half, "rise")
    lout = dm.crossings(*waves["lout"], (vdd if vddl is None else vddl) / 2, "rise")

    # Delay of the line output in each cycle
    def delay(cycle):
        edges = ref[(ref >= cycle * PERIOD) & (ref < (cycle + 1) * PERIOD)]
        if edges.size != 1:
            raise BenchError(f"fine run: {edges.size} ref edges in cycle {cycle}")
        return float(dm.follow(edges, lout, PERIOD, "ref to lout")[0] - edges[0])

    # Take the second cycle of each code, since fine_th waits for cout to fall before it
    # is taken and trim acts at once
    zero, step, high = {}, {}, {}
    for position, trim in enumerate(trims):
        first = FINE_START + len(FINE_SEQUENCE) * position
        zero[trim], middle, full = delay(first + 1), delay(first + 3), delay(first + 5)
        step[trim] = (middle - zero[trim]) / FINE_CODES
        high[trim] = (full - middle) / (FINE_BITS - FINE_CODES)
        log(f"fine run, trim {trim}: fine 0 at {zero[trim] / PS:.2f} ps, step {step[trim] / PS:.3f} ps "
            f"over units 1 to {FINE_CODES} and {high[trim] / PS:.3f} ps over units "
            f"{FINE_CODES + 1} to {FINE_BITS}")
        if step[trim] <= 0 or high[trim] <= 0:
            raise BenchError(f"fine run, trim {trim}: fine {FINE_CODES} is not later than fine 0, "
                             f"or fine {FINE_BITS} than fine {FINE_CODES}")
    if TRIM_MID not in zero:
        raise BenchError(f"the fine run holds no cycle at trim {TRIM_MID}")

    params = {}
    for trim in trims:
        params[f"fine_step_ps_t{trim}"] = step[trim] / PS
    for trim in trims:
        params[f"fine_zero_ps_t{trim}"] = (zero[trim] - zero[TRIM_MID]) / PS
    for trim in trims:
        params[f"fine_high_ps_t{trim}"] = high[trim] / PS
    return params


def measure_schedule():
    """Cycle and start-source phase of each measurement."""
    return [(MEASURE_FIRST + 2 * j, MEASURE_START_PHASE * PERIOD - j * MEASURE_STEP)
            for j in range(MEASURE_COUNT)]


def measure_deck(env):
    """Measure array with its control cell, timing start and stop edges at set spacings."""
    vdd = env["vdd"]
    schedule = measure_schedule()
    cycles = schedule[-1][0] + 3

    # Start source, a clock whose phase steps earlier before each measurement
    points = [(0.0, 0.0)]
    for n in range(cycles + 1):
        phase = min([p for c, p in schedule if c <= n] or [schedule[0][1]])
        rise = n * PERIOD + phase
        points += [(rise, 0.0), (rise + PAD_EDGE, vdd), (rise + PERIOD / 2, vdd),
                   (rise + PERIOD / 2 + PAD_EDGE, 0.0)]
    start = "vline line_source 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"

    # Arm each measurement while the start clock is low
    steps = [(0.0, 0)]
    for cycle, phase in schedule:
        rise = cycle * PERIOD + phase
        steps += [(rise + MEASURE_ARM_RISE, 1), (rise + MEASURE_ARM_FALL, 0)]
    arm = pwl("meas_arm", "meas_arm", steps, vdd)

    save = (["ref_tap", "fb", "meas_arm", "xmeasure.go", "xmeasure.stop"] + METER
            + [f"xmeasure.tap{i}" for i in range(MEASURE_TAPS)])
    fields = {"header": env["header"], "netlist": env["netlist"], "levels": levels(),
              "vdd": f"{vdd:.4f}", "vddl": f"{vddl_volts(env):.4f}",
              "start": start, "arm": arm, "meter": bus(METER),
              "meter_wires": "\n".join(f"cw_{q} {q} 0 {{1f*wire*cscale}}" for q in METER),
              "threshold": f"{THRESHOLD_RATIO * vdd:.4f}",
              "save": " ".join(f"v({n})" for n in save),
              "ceiling": f"{CEILING:.3e}", "tstop": f"{cycles * PERIOD:.6e}"}
    fields.update(pad_fields(vdd))
    return fill("measure.sp", fields), cycles * PERIOD


def measure_params(waves, vdd, vddl=None):
    """Element delay and offset of the measure array."""
    half = vdd / 2
    arm = dm.crossings(*waves["meas_arm"], half, "rise")
    fb = dm.crossings(*waves["fb"], (vdd if vddl is None else vddl) / 2, "rise")
    tap = dm.crossings(*waves["ref_tap"], half, "rise")
    stop = dm.crossings(*waves["xmeasure.stop"], half, "rise")
    if arm.size != MEASURE_COUNT:
        raise BenchError(f"measure run: {arm.size} arm edges, expected {MEASURE_COUNT}")

    # Start, stop and count of each measurement
    t_start = dm.follow(arm, fb, PERIOD, "arm to fb")
    t_stop = dm.follow(t_start, tap, PERIOD, "fb to ref_tap")
    dm.follow(t_stop, stop, PERIOD / 2, "ref_tap to the array's stop")
    spacing = t_stop - t_start
    bits = dm.sample_bus(waves, METER, t_stop + PERIOD, half)
    counts = np.array([dm.leading_ones(row) for row in bits])

    # Element delay from the taps of the first measurement
    taps = [dm.follow(t_start[:1], dm.crossings(*waves[f"xmeasure.tap{i}"], half, "rise"),
                      2 * PERIOD, f"fb to tap{i}")[0] for i in range(MEASURE_TAPS)]
    element = dm.element_delay(taps[1:])
    low, high = dm.count_offset(spacing, counts, element, COARSE_BITS)
    log(f"measure run: spacings {', '.join(f'{s / PS:.2f}' for s in spacing)} ps counted "
        f"{', '.join(str(c) for c in counts)}, element {element / PS:.3f} ps, offset from "
        f"{low / PS:.2f} to {high / PS:.2f} ps")
    return {"meas_element_ps": element / PS, "meas_offset_ps": (low + high) / 2 / PS}


def plain_deck(env, path):
    """A plain bench deck with the corner's header and cells included after its title."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    title, _, body = path.read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {env['header']}\n.include {env['netlist']}\n{body}"


def detector_deck(env):
    """The detector deck for the block runs.

    The model needs the balance only, so the bisections after a late and after an early
    decision stop at 75 fs instead of about 1 fs, and the resolve and alternation runs, which
    no parameter reads, are left out. That saves 14 of the deck's 34 transients. The deck runs
    at the loop run's ceiling, so that the model takes the detector that the loop run has. At tt
    the balance came out 6.83 ps at 1.5 ps and at 1 ps against 6.76 ps at 0.5 ps, one step of
    the bisection apart, in 93 CPU s against 254. The detector bench itself keeps the fine
    steps and the fine time step that resolve its window.
    """
    text = plain_deck(env, ROOT / "benches" / "detector.sp")
    for old, new in ((DETECTOR_FINE_STEPS, DETECTOR_BLOCK_STEPS),
                     (DETECTOR_EVERY_FIGURE, DETECTOR_BALANCE_ONLY),
                     (DETECTOR_FINE_CEILING, f"let step_max = {CEILING:.3e}\n")):
        if text.count(old) != 1:
            raise BenchError(f"the detector deck has no single line '{old.strip()}' to change")
        text = text.replace(old, new)
    return text


def detector_params(output):
    values = re.findall(r"(?m)^offset_ps\s*=\s*(\S+)", output)
    if len(values) != 1:
        raise BenchError(f"detector deck printed offset_ps {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"detector deck printed offset_ps = {values[0]!r}") from None
    if not np.isfinite(value):
        raise BenchError(f"detector deck printed offset_ps = {value}")
    return {"detector_offset_ps": value}


def block_decks(env, lock_only=False):
    """The block runs' decks, longest first: (name, text, tstop).

    lock_only keeps the decks that set the lock code: the path, the fine line at the middle trim
    and the detector's balance.
    """
    decks = [("detector", detector_deck(env), None)]
    if not lock_only:
        decks.append(("measure",) + measure_deck(env))
    decks.append(("path",) + path_deck(env))
    decks.append(("fine",) + fine_deck(env, [TRIM_MID] if lock_only else range(TRIM_CODES)))
    return decks


def run_blocks(env, decks):
    """Run block decks side by side in this bench's run folder, and return them by name."""
    folder = env["run"] / "blocks"
    runs = [Run(folder / name, name, text, tstop, report_every=1e-9 if tstop else None,
                rank=cores.URGENT) for name, text, tstop in decks]
    results = run_side_by_side(runs, env["osdi"])
    log(f"block runs: {sum(run.cpu for run in runs) / 60:.1f} CPU minutes")
    return results


def block_runs(env):
    """Every block run of the corner, and the model's parameters from them in model.params."""
    results = run_blocks(env, block_decks(env))
    return write_params(env, block_params(results, env["vdd"], vddl_volts(env)))


def lock_runs(env, frequency=None):
    """The block runs that set the lock code, and the model's lock code from them."""
    results = run_blocks(env, block_decks(env, lock_only=True))
    params = path_params(results["path"], env["vdd"], vddl_volts(env))
    params.update(fine_params(results["fine"], env["vdd"], [TRIM_MID], vddl_volts(env)))
    params.update(detector_params(results["detector"]))
    return dllmodel.lock_code(params, frequency or FREQUENCY)


def block_params(results, vdd, vddl=None):
    params = {}
    params.update(path_params(results["path"], vdd, vddl))
    params.update(fine_params(results["fine"], vdd, vddl=vddl))
    params.update(measure_params(results["measure"], vdd, vddl))
    params.update(detector_params(results["detector"]))
    log(f"measure element {params['meas_element_ps']:.3f} ps against the coarse step "
        f"{params['coarse_step_ps']:.3f} ps, ratio {element_ratio(params):.4f}")
    return params


def element_ratio(params):
    """Measure element over the line's coarse step."""
    if not params["coarse_step_ps"] > 0:
        raise BenchError(f"coarse step of {params['coarse_step_ps']} ps")
    return params["meas_element_ps"] / params["coarse_step_ps"]


def write_params(env, params):
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    values = {name: params[name] for name in PARAM_NAMES}
    values["corner"] = re.sub(r"\W", "_", env["corner"])
    values["vdd_v"] = env["vdd"]
    if "temp" in env:
        values["temp_c"] = env["temp"]
    if "wire" in env:
        values["wire"] = env["wire"]
    path = env["run"] / "model.params"
    path.write_text(dm.format_params(values, f"model parameters, generated by the corner "
                                             f"script at corner {values['corner']}"))
    log(f"wrote {path}")
    for name in PARAM_NAMES:
        log(f"  {name} = {values[name]:.3f}")
    return path


# Offset deck

def offset_sources(env, folder, seed, stems=None):
    """Cell netlist and levels of the offset deck, with device offsets drawn for a seed.

    stems names the files whose devices carry an offset, every file when None. Without a seed
    the repository's files are included as they are.
    """
    levels_text = "\n".join(f".include {ROOT / level}" for level in OFFSET_LEVELS)
    if seed is None:
        return env["netlist"], levels_text, 0

    # Find the cell files the corner's netlist includes
    cells = []
    for line in Path(env["netlist"]).read_text().splitlines():
        match = re.match(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$', line)
        if match:
            cells.append(Path(match.group(1)))
        elif line.strip() and not line.lstrip().startswith("*"):
            raise BenchError(f"{env['netlist']}: unparsed line {line.strip()!r}")
    if not cells:
        raise BenchError(f"{env['netlist']} includes no cell")

    # Write each file with its offsets into the run folder
    folder.mkdir(parents=True, exist_ok=True)
    devices = 0
    written = {}
    for path in cells + [ROOT / level for level in OFFSET_LEVELS]:
        text = path.read_text()
        if stems is None or path.stem in stems:
            try:
                text, count = mismatch.with_mismatch(text)
            except mismatch.MismatchError as error:
                raise BenchError(f"{path}: {error}") from None
            devices += count
        target = folder / path.name
        target.write_text(text)
        written[path] = target
    if stems is not None and not devices:
        raise BenchError(f"no file among {', '.join(sorted(stems))} holds a device")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {written[path]}\n" for path in cells))
    levels_text = "\n".join(f".include {written[ROOT / level]}" for level in OFFSET_LEVELS)
    return netlist, levels_text, devices


def offset_deck(env, netlist, levels_text, centre, d2, seed=None):
    """The offset deck with its ramp placed so that dqs_out's error crosses centre midway."""
    vdd = env["vdd"]
    ramp_cycles = int(round(2 * OFFSET_HALF_WIDTH / OFFSET_RAMP)) + 1
    line_period = PERIOD + OFFSET_RAMP

    # Place the first read cycle's dqs_out at centre less the half width
    first = centre - OFFSET_HALF_WIDTH - OFFSET_SETTLE * OFFSET_RAMP
    delay = float(np.mod(first - d2 - LINE_DRIVE, PERIOD))
    tstop = delay + (OFFSET_SETTLE + ramp_cycles + 1.5) * line_period
    save = ["ck_p", "ck_n", "ref", "lout", "dqs_out", "fb", "xbbpd.decision"]
    fields = {"header": env["header"], "netlist": netlist, "levels": levels_text,
              "seed": "* matched devices" if seed is None else mismatch.seed_option(seed).strip(),
              "vdd": f"{vdd:.4f}", "vddl": f"{vddl_volts(env):.4f}",
              "ramp": f"{OFFSET_RAMP / PS:g} ps",
              "line_delay": f"{delay:.6e}", "line_edge": f"{PAD_EDGE:.4e}",
              "line_width": f"{PERIOD / 2 - PAD_EDGE:.6e}", "line_period": f"{line_period:.6e}",
              "save": " ".join(f"v({n})" for n in save),
              "ceiling": f"{CEILING:.3e}", "tstop": f"{tstop:.6e}"}
    fields.update(pad_fields(vdd))
    return fill("offset.sp", fields), tstop


def offset_balance(waves, vdd, vddl=None):
    """Phase error at the detector's balance and the forward delays there."""
    half = vdd / 2
    line_half = (vdd if vddl is None else vddl) / 2
    t = waves["ck_p"][0]
    pad = dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise")
    rise = {"ref": dm.crossings(*waves["ref"], half, "rise")}
    rise.update({name: dm.crossings(*waves[name], line_half, "rise")
                 for name in ("lout", "dqs_out", "fb")})

    # Follow each ramp edge to dqs_out and fb, and read the decision fb took
    lout = rise["lout"][OFFSET_SETTLE:]
    lout = lout[lout + PERIOD < t[-1]]
    fb = dm.follow(lout, rise["fb"], PERIOD, "lout to fb")
    read = fb + OFFSET_READ * PERIOD
    lout, fb, read = lout[read <= t[-1]], fb[read <= t[-1]], read[read <= t[-1]]
    out = dm.follow(lout, rise["dqs_out"], PERIOD / 2, "lout to dqs_out")
    errors = dm.phase_errors(pad, out, PERIOD)
    late = (np.interp(read, *waves["xbbpd.decision"]) > half).astype(int)
    balance = dm.ramp_balance(errors, late)

    # Forward delays over the same cycles
    pads = pad[(pad >= lout[0] - PERIOD) & (pad <= lout[-1] - PERIOD)]
    d1 = dm.follow(pads, rise["ref"], PERIOD / 2, "pad to ref") - pads
    return {"balance": balance, "d1": float(np.mean(d1)), "d2": float(np.mean(out - lout))}


class QuietRun(Run):
    """A run whose failure becomes its result, so the runs beside it go on."""

    def finish(self):
        try:
            return super().finish()
        except (BenchError, dm.MeasureError) as error:
            return error


class OffsetSweep:
    """Offset deck runs, matched and for each seed, a ramp moved on until it finds its balance."""

    def __init__(self, env, folder, d2, seeds=mismatch.SEEDS, stems=None, centre=0.0,
                 matched=True):
        self.env = env
        self.folder = Path(folder)
        self.d2 = d2
        self.stems = stems
        self.centre = centre
        self.labels = (["matched"] if matched else []) + list(seeds)
        self.results = {}
        self.failures = {}
        self.cpu = 0.0

    def run(self, label, centre, attempt):
        seed = None if label == "matched" else label
        name = "matched" if seed is None else f"seed{seed}"
        folder = self.folder / name
        netlist, levels_text, devices = offset_sources(self.env, folder / "netlists", seed,
                                                       self.stems)
        text, tstop = offset_deck(self.env, netlist, levels_text, centre, self.d2, seed)
        run = QuietRun(folder, name if attempt == 1 else f"{name}_{attempt}", text, tstop)
        run.offset = (label, centre, attempt)
        if attempt == 1 and devices:
            log(f"offset {name}: offsets drawn on {devices} device lines of the cells and "
                f"levels")
        return run

    def runs(self):
        return [self.run(label, self.centre, 1) for label in self.labels]

    def follow_up(self, run, waves):
        """Read a finished offset run, and queue it again further along if its ramp missed."""
        if not hasattr(run, "offset"):
            return []
        label, centre, attempt = run.offset
        self.cpu += run.cpu or 0.0
        try:
            if isinstance(waves, Exception):
                raise waves
            result = offset_balance(waves, self.env["vdd"], vddl_volts(self.env))
        except dm.OutsideWindow as error:
            if attempt >= OFFSET_TRIES:
                self.failures[label] = f"{error}, after {attempt} ramps"
                log(f"offset {run.name}: {self.failures[label]}")
                return []
            moved = centre + error.side * (2 * OFFSET_HALF_WIDTH - 2 * OFFSET_RAMP)
            log(f"offset {run.name}: {error}, ramp moved to {moved / PS:+.1f} ps")
            return [self.run(label, moved, attempt + 1)]
        except (BenchError, dm.MeasureError) as error:
            self.failures[label] = str(error)
            log(f"offset {run.name}: FAILED: {error}")
            return []
        self.results[label] = result
        log(f"offset {run.name}: balance at {result['balance'] / PS:+.2f} ps, d1 "
            f"{result['d1'] / PS:.2f} ps, d2 {result['d2'] / PS:.2f} ps")
        return []

    def shifts(self):
        """Each seed's balance less the matched balance."""
        missing = [label for label in self.labels if label not in self.results]
        if missing:
            raise BenchError("offset deck: no balance for "
                             + "; ".join(f"{label} ({self.failures.get(label, 'not run')})"
                                         for label in missing))
        matched = self.results["matched"]["balance"]
        return {label: self.results[label]["balance"] - matched for label in self.labels
                if label != "matched"}


def seed_figures(sweep, grid, loop_error):
    """Each seed's phase error, placed on the loop run's dither codes."""
    low_code, low_error, step = dm.dither_grid(grid)
    matched = sweep.results["matched"]["balance"]
    log(f"loop dither codes {low_code}/{low_code + 1} at {low_error / PS:+.2f} and "
        f"{(low_error + step) / PS:+.2f} ps, step {step / PS:.2f} ps; offset deck's matched "
        f"balance {matched / PS:+.2f} ps")
    if not low_error <= matched <= low_error + step:
        log(f"note: the offset deck's matched balance lies outside the loop's dither pair, "
            f"so it is taken at the nearer code")
    errors = []
    reference = sweep.results["matched"]
    for seed, shift in sweep.shifts().items():
        result = sweep.results[seed]
        forward = (result["d1"] - reference["d1"]) + (result["d2"] - reference["d2"])
        error, code = dm.seed_phase_error(loop_error, low_code, low_error, step, matched, shift,
                                          forward)
        log(f"seed {seed}: balance shift {shift / PS:+.2f} ps, of which {forward / PS:+.2f} ps in "
            f"rx and outbuf, dither codes {code}/{code + 1}, phase error {error / PS:+.2f} ps")
        errors.append(error / PS)
    return errors


# Transistor runs

def compile_controller(folder, name, defines):
    """Build the controller for d_cosim with Icarus."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT), "-s", "dll_ctrl_preset", "-o", str(target)]
    command += [f"-D{key}={value}" if value is not None else f"-D{key}"
                for key, value in defines.items()]
    command += [str(ROOT / path) for path in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def transistor_deck(env, vvp, cycles, save, whole, reset_cycles):
    """Pad clock, DLL, controller in d_cosim and the next stage.

    whole selects dll_analog; otherwise the closed-loop blocks and the measure array's
    control cell as its load, with the array's outputs read as zero.
    """
    vdd = env["vdd"]
    common = vdd / 2
    t_release = reset_cycles * PERIOD
    high = f"{vdd:.4f}"
    if whole:
        dll = ("xdll ck_p ck_n dqs_out\n+ " + bus(SEL) + "\n+ " + bus(FINE) + " " + bus(TRIM)
               + "\n+ meas_arm rst_n ck_stop\n+ ck_div hold late\n+ "
               + bus(METER) + "\n+ vdd vddl 0 dll_analog")
        analog_in = bus(CTRL_IN)
        ic = f".ic v(xdll.xmeasure.threshold)={THRESHOLD_RATIO * vdd:.4f}"
    else:
        dll = ("xdll ck_p ck_n dqs_out\n+ " + bus(SEL) + "\n+ " + bus(FINE) + " " + bus(TRIM)
               + "\n+ rst_n ck_stop\n+ ck_div hold late fb ref_tap"
               + "\n+ vdd vddl 0 dll_loop\n"
               + "xmeasure_ctrl meas_arm fb ref_tap go stop vdd 0 meas_ctrl\n"
               + "cw_go go 0 {1f*wire*cscale}\ncw_stop stop 0 {1f*wire*cscale}")
        analog_in = bus(CTRL_IN[:-COARSE_BITS] + ["0"] * COARSE_BITS)
        ic = ""
    digital_in = bus("d_" + name for name in CTRL_IN)
    digital_out = bus("d_" + name for name in CTRL_OUT)
    pad = pad_fields(vdd)

    return f"""leidelaylock loop at 4.8 GHz
.include {env['header']}
.include {env['netlist']}
{levels()}

* Supplies
vvdd vdd 0 {high}
vvddl vddl 0 {vddl_volts(env):.4f}

* Pad clock through 100 ohm
vck_p ck_p_source 0 pulse({pad['pad_low']} {pad['pad_high']} 0 {pad['edge']} {pad['edge']} {pad['pad_width']} {pad['period']})
vck_n ck_n_source 0 pulse({pad['pad_high']} {pad['pad_low']} 0 {pad['edge']} {pad['edge']} {pad['pad_width']} {pad['period']})
rck_p ck_p_source ck_p {SOURCE_OHMS}
rck_n ck_n_source ck_n {SOURCE_OHMS}

* Reset and clock stop
vrst_n rst_n_source 0 pwl(0 0 {t_release:.6e} 0 {t_release + 20e-12:.6e} {high})
rrst_n rst_n_source rst_n {SOURCE_OHMS}
vck_stop ck_stop 0 0
vmode_fallback mode_fallback 0 0

* DLL
{dll}

* Next stage, 8 fF and one INVx4 input
cnext dqs_out 0 {{8f*cscale}}
nnext_n next_out dqs_out 0 0 nmos_rvt l=20n nfin=12
nnext_p next_out dqs_out vddl vddl pmos_rvt l=20n nfin=12
cnext_out next_out 0 {{2f*cscale}}

* Controller
abridge_in [{analog_in}] [{digital_in}] to_digital
.model to_digital adc_bridge in_low={common:.4f} in_high={common:.4f} rise_delay=1e-12 fall_delay=1e-12
actrl [{digital_in}] [{digital_out}] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12
abridge_out [{digital_out}] [{bus(CTRL_OUT)}] to_analog
.model to_analog dac_bridge out_low=0 out_high={high} out_undef={common:.4f} t_rise=10e-12 t_fall=10e-12
{ic}

.save {' '.join(f'v({name})' for name in save)}
.options method=trap acct
.tran {CEILING:.3e} {cycles * PERIOD:.6e} 0 {CEILING:.3e} uic
.end
"""


def update_times(waves, vdd):
    """ck_div rising edges, when the controller updates its codes."""
    t, v = waves["ck_div"]
    return dm.crossings(t, v, vdd / 2, "rise")


def codes_at(waves, times, vdd):
    """Total code at each time, from the analog sel and fine_th nets."""
    sel = dm.sample_bus(waves, SEL, times, vdd / 2)
    fine = dm.sample_bus(waves, FINE, times, vdd / 2)
    return np.array([dm.total_code(s, f) for s, f in zip(sel, fine)])


def settled(times):
    """A little after each update, once the bridges have driven the new code."""
    return np.asarray(times) + 0.5 * UPDATE_CYCLES * PERIOD


def load_update(waves, vdd):
    """The update at which the measurement's arm falls, when the count is loaded."""
    t, arm = waves["meas_arm"]
    falls = dm.crossings(t, arm, vdd / 2, "fall")
    if arm[0] >= vdd / 2 or falls.size == 0:
        return None
    updates = update_times(waves, vdd)
    updates = updates[updates >= falls[0] - 0.25 * PERIOD]
    return updates[0] if updates.size else None


def measurement_run(env, folder):
    """Whole deck armed at the entry point: the run that gives the loaded code."""
    vvp = compile_controller(folder, "controller_measure", {"MEASURE_AT_ONCE": None})
    save = ["ck_div", "meas_arm"] + SEL + FINE + METER
    text = transistor_deck(env, vvp.name, MEASURE_CYCLES, save, True, MEASURE_RESET_CYCLES)
    vdd = env["vdd"]

    # Stop once the code after the load can be read
    def enough(waves):
        t_load = load_update(waves, vdd)
        if t_load is None:
            return None
        t_read = settled(t_load) + PERIOD
        return t_read if waves["ck_div"][0][-1] >= t_read else None

    return Run(folder, "measure", text, MEASURE_CYCLES * PERIOD, report_every=1e-9,
               stop=enough, check_every=0.5e-9, rank=cores.LONG)


def loaded_code(waves, vdd, t_end):
    t_load = load_update(waves, vdd)
    if t_load is None:
        raise BenchError("the controller never released the measurement")
    sample = settled(t_load)
    if sample > min(t_end, waves["ck_div"][0][-1]):
        raise BenchError("the run ended before the load settled")
    count = dm.leading_ones(dm.sample_bus(waves, METER, [sample], vdd / 2)[0])
    code = int(codes_at(waves, [sample], vdd)[0])
    log(f"measurement run: count {count}, loaded code {code}")
    return code


def loop_run(env, folder, preset, trim, cycles=LOOP_CYCLES, reservation=None):
    """Closed-loop deck from a preset code, calibrated at trim, until ready has held one filter
    period."""
    vvp = compile_controller(folder, "controller_preset",
                             {"PRESET_K": preset // FINE_CODES, "PRESET_F": preset % FINE_CODES,
                              "PRESET_TRIM": trim, "PRESET_CAL_DONE": 1})
    save = ["ck_p", "ck_n", "dqs_out", "ck_div", "ready", "late", "fb", "xdll.ref_p",
            "xdll.ref_n"] + SEL + FINE
    text = transistor_deck(env, vvp.name, cycles, save, False, RESET_CYCLES)
    vdd = env["vdd"]
    filter_period = FILTER_PERIOD_UPDATES * UPDATE_CYCLES * PERIOD

    # Stop once ready has held a filter period, and one more cycle closes its last edge
    def enough(waves):
        t, v = waves["ready"]
        if t[-1] < PERIOD or v[0] >= vdd / 2:
            return None
        t_lock, held = dm.lock_window(t, v, vdd / 2, filter_period + PERIOD)
        return t_lock + filter_period + PERIOD if held else None

    return Run(folder, "loop", text, cycles * PERIOD, report_every=2e-9, stop=enough,
               check_every=2e-9, rank=cores.URGENT, reservation=reservation)


def loop_figures(waves, vdd, t_end, c_load=None, vddl=None):
    """Lock, phase error and codes of the loop run, from its record up to t_end."""
    waves = {name: (t[t <= t_end], v[t <= t_end]) for name, (t, v) in waves.items()}
    filter_period = FILTER_PERIOD_UPDATES * UPDATE_CYCLES * PERIOD
    t = waves["ck_p"][0]
    ref_edges = dm.diff_crossings(t, waves["ck_p"][1], waves["ck_n"][1], "rise")
    out_edges = dm.crossings(*waves["dqs_out"], (vdd if vddl is None else vddl) / 2, "rise")
    updates = update_times(waves, vdd)
    updates = updates[settled(updates) <= t[-1]]

    # Response: phase error of each edge and code after each update
    errors = dm.phase_errors(ref_edges, out_edges, PERIOD)
    response = {"edge_cycles": dm.nearest_cycles(ref_edges, out_edges),
                "phase_error_ps": errors / PS,
                "update_cycles": dm.nearest_cycles(ref_edges, updates),
                "codes": codes_at(waves, settled(updates), vdd)}

    # Ready and how long it held
    t_lock, held = dm.lock_window(*waves["ready"], vdd / 2, filter_period)
    figures = {"locked": 1 if held else 0}
    response["lock_cycle"] = (int(dm.nearest_cycles(ref_edges, [t_lock])[0])
                              if t_lock is not None else None)
    if not held:
        log("the loop did not hold ready for a filter period" if t_lock is not None
            else "ready never rose")
        return figures, response

    # Phase error over the filter period after lock
    after = out_edges >= t_lock
    mean = dm.mean_over_whole_periods(out_edges[after], errors[after], t_lock, filter_period)
    inside = after & (out_edges < t_lock + filter_period)
    figures["phase_error_ps"] = mean / PS
    figures["worst_edge_error_ps"] = abs(dm.worst_edge_error(errors[inside])) / PS

    # Codes over the same period, and the error under each
    window = updates[(updates >= t_lock) & (updates < t_lock + filter_period)]
    codes = codes_at(waves, settled(window), vdd)
    response["final_ps"] = mean / PS
    response["locked_codes"] = codes
    response["grid"] = dm.code_errors(out_edges[inside], errors[inside], window, codes,
                                      CODE_GUARD * PERIOD)
    log(f"lock at cycle {response['lock_cycle']}, codes after lock: "
        f"{' '.join(str(c) for c in codes)}")
    if c_load is not None:
        figures["mcd_code_error"] = dm.mcd_code_error(c_load, codes)
    return figures, response


def step_agreement(transistor, model, preset):
    """Larger relative difference of the time to the first reversal and of the settling area."""
    release = RESET_CYCLES
    reversal = {}
    for label, response in (("transistors", transistor), ("model", model)):
        after = np.asarray(response["update_cycles"]) >= release
        reversal[label] = dm.first_reversal(np.asarray(response["update_cycles"])[after],
                                            np.asarray(response["codes"])[after],
                                            preset) - release
    if model["lock_cycle"] is None:
        raise BenchError(f"the model never locked within {MODEL_CYCLES} cycles")

    # Integrate from release to the later lock, within the transistor record
    end = min(max(transistor["lock_cycle"], model["lock_cycle"]),
              int(transistor["edge_cycles"][-1]) + 1)
    area = {}
    for label, response in (("transistors", transistor), ("model", model)):
        final = response["final_ps"]
        area[label] = dm.settling_area(response["edge_cycles"], response["phase_error_ps"],
                                       final, release, end)
    reversal_pct = dm.relative_difference(reversal["model"], reversal["transistors"])
    area_pct = dm.relative_difference(area["model"], area["transistors"])
    log(f"first reversal {reversal['transistors']:.0f} cycles after release on transistors, "
        f"{reversal['model']:.0f} in the model ({reversal_pct:.1f}%)")
    log(f"settling area {area['transistors']:.1f} ps cycles on transistors, {area['model']:.1f} "
        f"in the model ({area_pct:.1f}%), cycles {release} to {end}")
    return max(reversal_pct, area_pct)


def model_response(params, folder, preset, trim):
    response = dllmodel.step_response(params, folder, FREQUENCY, preset, MODEL_CYCLES,
                                      RESET_CYCLES, trim)
    lock = response["lock_cycle"]
    response = {key: np.asarray(value) for key, value in response.items() if key != "lock_cycle"}
    response["lock_cycle"] = lock
    if lock is None:
        raise BenchError(f"the model never locked within {MODEL_CYCLES} cycles")
    edges = response["edge_cycles"]
    inside = (edges >= lock) & (edges < lock + FILTER_PERIOD_UPDATES * UPDATE_CYCLES)
    if not inside.any():
        raise BenchError("the model's record ends before a filter period after lock")
    response["final_ps"] = float(np.mean(response["phase_error_ps"][inside]))
    log(f"model: preset {preset}, lock at cycle {lock}, phase error after lock "
        f"{response['final_ps']:+.2f} ps")
    return response


# Benches

def read_model_params(path):
    try:
        return dllmodel.read_params(path)
    except dllmodel.ModelError as error:
        raise BenchError(f"model.params: {error}") from None


def model_bench(env):
    """Block runs, then the model's lock times at 3.2, 4.0 and 4.8 GHz."""
    params = read_model_params(block_runs(env))
    log("running the model")
    folder = env["run"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    rows = dllmodel.figures(params, folder)
    lines = []
    for frequency in (3.2e9, 4.0e9, 4.8e9):
        lines.append(f"corner: model at {frequency / 1e9:.1f} GHz")
        for name in dllmodel.FIGURES:
            values = [value for key, f, value in rows if key == name and f == frequency]
            if len(values) != 1:
                raise BenchError(f"the model gave {len(values)} values of {name} at "
                                 f"{frequency / 1e9:.1f} GHz")
            lines.append(f"{name} = {values[0]:.0f}")
    starts = {value for key, _, value in rows if key == "starts"}
    if len(starts) != 1:
        raise BenchError(f"the model ran {sorted(starts)} starts at its frequencies")
    lines.append(f"starts = {starts.pop():.0f}")
    for key, _, value in rows:
        if key not in dllmodel.FIGURES + ("starts",):
            log(f"model: {key} {value:.4g}")
    return lines


def loop_bench(env):
    """Block runs, then the measurement and loop runs on transistors and the model's response."""
    # Hold a core for the loop run while the block runs go
    reservation = cores.Reservation("loop")
    params = read_model_params(block_runs(env))
    lock = dllmodel.lock_code(params, FREQUENCY)
    preset = int(round(lock)) - PRESET_BELOW
    trim = dllmodel.calibrated_trim(params, env["run"] / "calibration", FREQUENCY)
    log(f"model lock code {lock:.2f} at {FREQUENCY / 1e9:.1f} GHz, preset {preset}, calibrated "
        f"trim {trim}")
    if not ENTRY_CODE <= preset <= FINE_CODES * 29:
        raise BenchError(f"preset {preset} lies outside the working codes")

    # Run the measurement, the loop and the offset deck side by side
    sweep = OffsetSweep(env, env["run"] / "offset", params["d2_ps"] * PS)
    measure = measurement_run(env, env["run"] / "measure")
    loop = loop_run(env, env["run"] / "loop", preset, trim, reservation=reservation)
    waves = run_side_by_side([measure, loop] + sweep.runs(), env["osdi"],
                             follow_up=sweep.follow_up)
    log(f"offset deck: {sweep.cpu / 60:.1f} CPU minutes in all")
    c_load = loaded_code(waves["measure"], env["vdd"], measure.t_end)
    figures, response = loop_figures(waves["loop"], env["vdd"], loop.t_end, c_load,
                                     vddl_volts(env))
    if not figures["locked"]:
        return figures

    # Place each seed's balance on the loop's dither codes
    matched = figures["phase_error_ps"]
    figures["phase_error_ps"] = [matched] + seed_figures(sweep, response["grid"], matched * PS)

    # Compare the response with the model's from the same preset
    model = model_response(params, env["run"] / "model", preset, trim)
    figures["step_agreement_pct"] = step_agreement(response, model, preset)
    return figures


def offset_bench(env, groups, seeds, d2):
    """The offset deck alone, matched and for each seed, with offsets on the chosen groups."""
    stems = None
    if groups:
        stems = sorted({stem for group in groups for stem in OFFSET_GROUPS[group]})
        log(f"offsets on {', '.join(groups)} ({', '.join(stems)}) only")
    sweep = OffsetSweep(env, env["run"] / "offset", d2, seeds, stems)
    run_side_by_side(sweep.runs(), env["osdi"], follow_up=sweep.follow_up)
    shifts = np.array(list(sweep.shifts().values()))
    log(f"offset deck: {sweep.cpu / 60:.1f} CPU minutes")
    lines = [f"balance_ps = {sweep.results['matched']['balance'] / PS:.4g}",
             f"d1_ps = {sweep.results['matched']['d1'] / PS:.4g}",
             f"d2_ps = {sweep.results['matched']['d2'] / PS:.4g}"]
    if shifts.size:
        lines += [f"shift_sigma_ps = {np.std(shifts, ddof=1) / PS:.4g}" if shifts.size > 1 else
                  f"shift_ps = {shifts[0] / PS:.4g}",
                  f"shift_mean_ps = {np.mean(shifts) / PS:.4g}",
                  f"shift_worst_ps = {dm.worst_edge_error(shifts) / PS:.4g}"]
    return lines


def rate(env, cycles):
    """Whole deck from reset for a few cycles, to time ngspice."""
    folder = env["run"] / "rate"
    vvp = compile_controller(folder, "controller_mcd", {"MCD_START": None})
    text = transistor_deck(env, vvp.name, cycles, ["dqs_out"], True, MEASURE_RESET_CYCLES)
    run = Run(folder, "rate", text, cycles * PERIOD, report_every=1e-9)
    run_side_by_side([run], env["osdi"])
    log(f"rate: {cycles} reference cycles of the whole deck in {run.cpu:.1f} CPU s, "
        f"{run.cpu / cycles:.2f} s per cycle, {run.iterations} Newton iterations")


def main():
    parser = argparse.ArgumentParser(description="leidelaylock corner script")
    parser.add_argument("bench", choices=["model", "loop", "rate", "offset"])
    parser.add_argument("--rate-cycles", type=int, default=10)
    parser.add_argument("--groups", nargs="*", choices=sorted(OFFSET_GROUPS), default=[],
                        help="offset deck: devices that carry an offset, every device if none")
    parser.add_argument("--seeds", nargs="*", type=int, default=mismatch.SEEDS,
                        help="offset deck: seeds to run after the matched run")
    parser.add_argument("--d2-ps", type=float, default=20.0,
                        help="offset deck: lout to dqs_out estimate that places the ramp")
    args = parser.parse_args()

    try:
        env = environment()
        log(f"corner {env['corner']}, vdd {env['vdd']} V, run in {env['run']}")
        if args.bench == "rate":
            rate(env, args.rate_cycles)
            return 0
        if args.bench == "model":
            for line in model_bench(env):
                print(line, flush=True)
            return 0
        if args.bench == "offset":
            for line in offset_bench(env, args.groups, args.seeds, args.d2_ps * PS):
                print(line, flush=True)
            return 0
        figures = loop_bench(env)
    except (BenchError, dm.MeasureError, dllmodel.ModelError, mismatch.MismatchError, OSError,
            KeyError) as error:
        print(f"corner: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        for one in (value if isinstance(value, list) else [value]):
            print(f"{name} = {one:.4g}" if isinstance(one, float) else f"{name} = {one}")
    return 0 if figures.get("locked") else 1


if __name__ == "__main__":
    sys.exit(main())
