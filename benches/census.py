#!/usr/bin/env python3
"""CPU census of a sign-off run"""

import argparse
import json
import os
import re
import signal
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cores  # noqa: E402

# Every process of a bench carries its run folder in SIGNOFF_DIR, and signoff's own deck runs
# sit in it, so either names the bench and corner
RUN_FOLDER = re.compile(r"/spec/([^/]+)/([^/]+)")
FAULT_FOLDER = re.compile(r"/faults/([^/]+)/")
PROGRAM = cores.PROGRAM
TICKS = os.sysconf("SC_CLK_TCK")


class CensusError(ValueError):
    """A census file that can't be read."""


def stat_fields(text):
    """Name, state, CPU seconds and start tick of a /proc/PID/stat line."""
    name, state = cores.process_state(text)
    fields = text[text.rindex(")") + 2:].split()
    if len(fields) < 20:
        raise ValueError("a short stat line")
    cpu = (int(fields[11]) + int(fields[12])) / TICKS
    return name, state, cpu, int(fields[19])


def run_folder(pid, proc):
    """The run folder of a process: its SIGNOFF_DIR, else its working folder."""
    try:
        environment = (proc / str(pid) / "environ").read_bytes().split(b"\0")
    except OSError:
        environment = []
    for item in environment:
        if item.startswith(b"SIGNOFF_DIR="):
            return item[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    try:
        return os.readlink(proc / str(pid) / "cwd")
    except OSError:
        return None


def bench_of(folder, root):
    """(bench, corner, tree) of a run folder.

    tree is 'main' inside root, 'fault NAME' for the run of a planted fault, whose copy signoff
    keeps under faults/NAME, and 'copy' elsewhere.
    """
    if not folder:
        return None
    match = RUN_FOLDER.search(folder)
    if not match:
        return None
    fault = FAULT_FOLDER.search(folder[:match.start() + 1])
    if fault:
        tree = f"fault {fault.group(1)}"
    else:
        tree = "main" if folder.startswith(str(root) + "/") else "copy"
    return match.group(1), match.group(2), tree


def sample(proc, root, now, processes, concurrency):
    """Add one look at every process to the records."""
    running = 0
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            name, state, cpu, started = stat_fields((entry / "stat").read_text())
        except (OSError, ValueError):
            continue
        if name == PROGRAM and state not in ("Z", "X"):
            running += 1
        key = f"{entry.name}:{started}"
        record = processes.get(key)
        if record is None:
            where = bench_of(run_folder(entry.name, proc), root)
            if where is None:
                continue
            record = processes[key] = {"bench": where[0], "corner": where[1], "tree": where[2],
                                       "name": name, "first": now}
        record["cpu"] = cpu
        record["last"] = now
    concurrency.append([now, running])


def watch(out, root, every, proc=Path("/proc")):
    """Sample until stopped by SIGTERM or SIGINT, writing the census on the way out."""
    processes, concurrency = {}, []
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    signal.signal(signal.SIGINT, lambda *_: stop.append(1))
    start = time.monotonic()
    count = 0
    while not stop:
        sample(proc, root, time.monotonic() - start, processes, concurrency)
        count += 1
        if count % 30 == 0:
            write(out, processes, concurrency, every)
        time.sleep(every)
    write(out, processes, concurrency, every)


def write(out, processes, concurrency, every):
    partial = Path(f"{out}.partial")
    partial.write_text(json.dumps({"every_s": every, "processes": processes,
                                   "concurrency": concurrency}))
    partial.replace(out)


def summarise(census):
    """Rows of (bench, corner, tree, CPU minutes, wall minutes, ngspice runs) and the most
    ngspice processes seen at once."""
    try:
        processes = census["processes"]
        concurrency = census["concurrency"]
    except (KeyError, TypeError) as error:
        raise CensusError(f"no {error} in the census") from None
    if not concurrency:
        raise CensusError("the census holds no sample")
    groups = {}
    for record in processes.values():
        try:
            key = (record["bench"], record["corner"], record["tree"])
            group = groups.setdefault(key, {"cpu": 0.0, "first": record["first"],
                                            "last": record["last"], "runs": 0})
            group["cpu"] += float(record["cpu"])
            group["first"] = min(group["first"], record["first"])
            group["last"] = max(group["last"], record["last"])
            group["runs"] += record["name"] == PROGRAM
        except (KeyError, TypeError, ValueError) as error:
            raise CensusError(f"a process record without {error}") from None
    rows = [(bench, corner, tree, group["cpu"] / 60, (group["last"] - group["first"]) / 60,
             group["runs"]) for (bench, corner, tree), group in groups.items()]
    rows.sort(key=lambda row: (row[2] != "main", row[0], row[1]))
    return rows, max(count for _, count in concurrency)


def report(path):
    try:
        census = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CensusError(f"{path}: {error}") from None
    rows, most = summarise(census)
    print(f"census: sampled every {census.get('every_s')} s; processes shorter than that are "
          f"missed, and wall is from the first to the last sample of a bench's processes")
    print(f"census: {'tree':28} bench      corner  CPU min  wall min  ngspice runs")
    for bench, corner, tree, cpu, wall, runs in rows:
        print(f"census: {tree:28} {bench:10} {corner:7} {cpu:7.1f}  {wall:8.1f}  {runs:5d}")
    total = sum(row[3] for row in rows)
    print(f"census: {total:.1f} CPU minutes in all benches, at most {most} ngspice processes "
          f"at once")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watch_parser = commands.add_parser("watch")
    watch_parser.add_argument("out")
    watch_parser.add_argument("--every", type=float, default=2.0)
    report_parser = commands.add_parser("report")
    report_parser.add_argument("census")
    args = parser.parse_args()
    try:
        if args.command == "watch":
            watch(args.out, Path.cwd().resolve(), args.every)
        else:
            report(args.census)
    except CensusError as error:
        print(f"census: FAILED: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
