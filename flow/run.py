# Controller flow and routed timing

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING_TCL = FLOW / "timing.tcl"
DESIGN = "dll_ctrl"
NUM_CORES = 2
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# A slack beyond a microsecond means that no path was timed
SLACK_LIMIT_S = 1e-6


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", flush=True)


def parse_violations(text):
    """Count the violations in a detailed-route DRC report."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs:|bbox\s*=|comment:|congestion information)", stripped):
            raise FlowError(f"unread line in the DRC report: {stripped[:80]}")
    return count


def parse_route_log(text):
    """Violations after the last detailed-route iteration, from the route log."""
    found = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not found:
        raise FlowError("the route log gives no violation count")
    return int(found[-1])


def parse_timing(text):
    """Setup and hold slack in ns from one corner's timing report."""
    registers = re.findall(r"^registers (\d+) clocked (\d+)$", text, re.M)
    if len(registers) != 1:
        raise FlowError("the timing report has no register count")
    total, clocked = (int(value) for value in registers[0])
    if total == 0 or clocked != total:
        raise FlowError(f"{clocked} of {total} registers are clocked by ck_div")
    slack = {}
    for name in ("setup", "hold"):
        found = re.findall(rf"^{name}_slack_s (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"the timing report has no single {name} slack")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {name} slack: {found[0]}") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_S:
            raise FlowError(f"{name} slack {found[0]} s: no path was timed")
        slack[name] = value * 1e9
    return slack


def worst(slacks, name):
    """Smallest slack of one kind over the corners."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(corner[name] for corner in slacks.values())


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def make_command(work, *targets):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", *targets]


def flow_variable(work, name):
    result = subprocess.run(make_command(work, f"print-{name}"), capture_output=True,
                            text=True)
    found = re.findall(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1 or not found[0].split():
        raise FlowError(f"the flow gives no {name}")
    return found[0].split()


def run_flow(work, log_path):
    """Run ORFS to the final layout, reporting each stage as it starts."""
    log(f"running the flow in {work}, log in {log_path}")
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(make_command(work), stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log_file.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                log(f"stage {stage.group(2)}")
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {process.returncode}, see {log_path}")


def time_corner(work, results, corner, out):
    """Time the routed design with one corner's Liberty and the extracted parasitics."""
    libraries = flow_variable(work, CORNERS[corner])
    report = out / f"timing_{corner}.rpt"
    environment = dict(os.environ, TIMING_LIBS=" ".join(libraries),
                       TIMING_RESULTS=str(results), TIMING_CORNER=corner,
                       CONTROLLER_SDC=str(SDC))
    log(f"timing the routed design at the {corner} corner")
    with open(report, "w") as report_file:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1",
                                 "-exit", str(TIMING_TCL)],
                                stdout=report_file, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner stopped with exit code "
                        f"{result.returncode}, see {report}")
    slack = parse_timing(read_report(report))
    log(f"{corner}: setup slack {slack['setup']:.4f} ns, hold slack {slack['hold']:.4f} ns")
    return slack


def main():
    parser = argparse.ArgumentParser(description="Run the controller through ORFS and time it.")
    parser.add_argument("out", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="output folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if not args.out:
        raise FlowError("give an output folder or set SIGNOFF_DIR")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")

    start = time.monotonic()
    out = Path(args.out).resolve()
    work = out / "orfs"

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run_flow(work, out / "flow.log")
    results = work / "results" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    # Count the route violations two ways
    violations = parse_violations(read_report(reports / "5_route_drc.rpt"))
    logged = parse_route_log(read_report(logs / "5_2_route.log"))
    if violations != logged:
        raise FlowError(f"the DRC report lists {violations} violations, the route log {logged}")
    log(f"detailed route: {violations} violations")

    slacks = {corner: time_corner(work, results, corner, out) for corner in CORNERS}

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    wall_minutes = (time.monotonic() - start) / 60
    log(f"{cpu_minutes:.1f} CPU minutes, {wall_minutes:.1f} wall minutes")

    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        log(f"failed: {error}")
        sys.exit(1)
