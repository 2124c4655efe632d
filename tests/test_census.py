"""Tests of the sign-off run's CPU census"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import census  # noqa: E402
from census import CensusError  # noqa: E402


def stat_line(pid, name, state, utime, stime, start):
    fields = [state, "1", str(pid), str(pid), "0", "-1", "4194304", "0", "0", "0", "0",
              str(utime), str(stime), "0", "0", "20", "0", "1", "0", str(start), "0"]
    return f"{pid} ({name}) " + " ".join(fields)


# stat_fields

def test_stat_fields_reads_cpu_and_start():
    ticks = census.TICKS
    name, state, cpu, start = census.stat_fields(stat_line(5, "ng spice)", "R", 3 * ticks,
                                                           ticks, 777))
    assert (name, state, start) == ("ng spice)", "R", 777)
    assert cpu == pytest.approx(4.0)


def test_stat_fields_rejects_short_line():
    with pytest.raises(ValueError):
        census.stat_fields("5 (ngspice) R 1 2 3")


# bench_of

def test_bench_of_names_bench_corner_and_tree(tmp_path):
    root = tmp_path / "main"
    folder = f"{root}/build/signoff/leidelaylock/spec/loop/ss/offset/seed53"
    assert census.bench_of(folder, root) == ("loop", "ss", "main")
    assert census.bench_of("/elsewhere/build/signoff/x/spec/fine/ff", root) == ("fine", "ff",
                                                                                "copy")
    assert census.bench_of(f"{root}/build/flow-work", root) is None
    fault = f"{root}/build/signoff/x/faults/measure_balance_fins/run/spec/model/ff"
    assert census.bench_of(fault, root) == ("model", "ff", "fault measure_balance_fins")
    assert census.bench_of(None, root) is None


# sample

def test_sample_counts_live_ngspice_and_keeps_bench_processes(tmp_path):
    proc = tmp_path / "proc"
    root = tmp_path / "main"
    ticks = census.TICKS
    entries = {
        10: ("ngspice", "R", f"{root}/build/signoff/n/spec/loop/tt/loop", 60 * ticks),
        11: ("ngspice", "Z", f"{root}/build/signoff/n/spec/fine/tt", 6 * ticks),
        12: ("python3", "S", f"{root}/build/signoff/n/spec/fine/tt", 3 * ticks),
        13: ("ngspice", "R", str(tmp_path), 9 * ticks),
    }
    for pid, (name, state, folder, utime) in entries.items():
        (proc / str(pid)).mkdir(parents=True)
        (proc / str(pid) / "stat").write_text(stat_line(pid, name, state, utime, 0, pid))
        (proc / str(pid) / "environ").write_bytes(b"PATH=/bin\0SIGNOFF_DIR=" + folder.encode()
                                                  + b"\0")
    processes, concurrency = {}, []
    census.sample(proc, root, 4.0, processes, concurrency)
    assert concurrency == [[4.0, 2]]
    assert sorted((r["bench"], r["name"], r["cpu"]) for r in processes.values()) == [
        ("fine", "ngspice", 6.0), ("fine", "python3", 3.0), ("loop", "ngspice", 60.0)]


# summarise

def record(bench, corner, name, cpu, first, last, tree="main"):
    return {"bench": bench, "corner": corner, "tree": tree, "name": name, "cpu": cpu,
            "first": first, "last": last}


def test_summarise_adds_cpu_and_spans_wall():
    processes = {
        "1:1": record("loop", "tt", "ngspice", 600.0, 60.0, 1260.0),
        "2:2": record("loop", "tt", "python3", 30.0, 0.0, 1320.0),
        "3:3": record("fine", "tt", "ngspice", 120.0, 300.0, 420.0),
    }
    rows, most = census.summarise({"processes": processes,
                                   "concurrency": [[0, 3], [2, 7], [4, 5]]})
    assert most == 7
    assert rows == [("fine", "tt", "main", 2.0, 2.0, 1), ("loop", "tt", "main", 10.5, 22.0, 1)]


def test_summarise_takes_the_most_in_either_order():
    processes = {"1:1": record("coarse", "ss", "ngspice", 60.0, 0.0, 60.0)}
    assert census.summarise({"processes": processes, "concurrency": [[0, 2], [2, 8]]})[1] == 8
    assert census.summarise({"processes": processes, "concurrency": [[0, 8], [2, 2]]})[1] == 8


def test_summarise_rejects_empty_or_garbled_census():
    with pytest.raises(CensusError):
        census.summarise({"processes": {}, "concurrency": []})
    with pytest.raises(CensusError):
        census.summarise({"concurrency": [[0, 1]]})
    with pytest.raises(CensusError):
        census.summarise({"processes": {"1:1": {"bench": "loop"}}, "concurrency": [[0, 1]]})


def test_report_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(CensusError):
        census.report(tmp_path / "missing.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    with pytest.raises(CensusError):
        census.report(bad)
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"every_s": 2, "processes": {
        "1:1": record("loop", "tt", "ngspice", 60.0, 0.0, 120.0)}, "concurrency": [[0, 1]]}))
    census.report(good)
