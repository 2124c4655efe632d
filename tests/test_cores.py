"""Tests of the machine-wide ngspice slots"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cores  # noqa: E402


def write_proc(base, entries):
    for pid, stat in entries.items():
        (base / str(pid)).mkdir()
        (base / str(pid) / "stat").write_text(stat)


@pytest.fixture
def pool(tmp_path, monkeypatch):
    """A slot folder of its own and a machine with two cores and a settable ngspice count."""
    monkeypatch.setattr(cores.tempfile, "gettempdir", lambda: str(tmp_path))
    monkeypatch.setattr(cores, "cores", lambda: 2)
    state = {"running": 0}
    monkeypatch.setattr(cores, "running", lambda: state["running"])
    return state


# process_state

def test_process_state_reads_name_with_spaces_and_brackets():
    assert cores.process_state("42 (ng (x) spice) S 1 42") == ("ng (x) spice", "S")


def test_process_state_reads_zombie():
    assert cores.process_state("7 (ngspice) Z 1 7") == ("ngspice", "Z")


def test_process_state_rejects_garbled_line():
    with pytest.raises(ValueError):
        cores.process_state("7 ngspice S")
    with pytest.raises(ValueError):
        cores.process_state("7 (ngspice)")


# running

def test_running_counts_live_ngspice_only(tmp_path):
    write_proc(tmp_path, {
        10: "10 (ngspice) R 1 10",
        11: "11 (ngspice) S 1 11",
        12: "12 (ngspice) Z 1 12",
        13: "13 (python3) R 1 13",
        14: "14 (ngspice-old) R 1 14",
    })
    (tmp_path / "self").mkdir()
    (tmp_path / "15").mkdir()
    assert cores.running(tmp_path) == 2


def test_running_sees_this_machine():
    assert cores.running() >= 0


# markers

def test_live_markers_drop_markers_of_ended_processes(tmp_path):
    (tmp_path / f"wait-2-{os.getpid()}-1-1").touch()
    (tmp_path / "wait-3-999999999-1-1").touch()
    (tmp_path / "wait-garbled").touch()
    (tmp_path / f"reserve-{os.getpid()}-1-1").touch()
    assert cores.highest_waiting(tmp_path) == 2
    assert cores.reserved(tmp_path) == 1
    assert sorted(p.name for p in tmp_path.iterdir()) == [f"reserve-{os.getpid()}-1-1",
                                                         f"wait-2-{os.getpid()}-1-1"]


# Gate

def test_gate_starts_while_cores_are_free(pool):
    calls = []
    assert cores.Gate(cores.SHORT, "a").try_start(lambda: calls.append(1) or True) is True
    assert calls == [1]


def test_gate_rejects_an_unknown_rank():
    with pytest.raises(ValueError):
        cores.Gate(7, "a")


def test_gate_holds_a_run_when_every_core_is_busy(pool):
    pool["running"] = 2
    calls = []
    assert cores.Gate(cores.SHORT, "a").try_start(lambda: calls.append(1) or True) is None
    assert cores.Gate(cores.URGENT, "b").try_start(lambda: calls.append(2) or True) is None
    assert calls == []


def test_gate_lets_the_highest_waiting_rank_go_first(pool):
    pool["running"] = 2
    urgent = cores.Gate(cores.URGENT, "loop")
    long = cores.Gate(cores.LONG, "window")
    short = cores.Gate(cores.SHORT, "fine")
    assert long.try_start(lambda: True) is None
    assert urgent.try_start(lambda: True) is None

    # A core frees: only the urgent run may take it
    pool["running"] = 1
    assert short.try_start(lambda: True) is None
    assert long.try_start(lambda: True) is None
    assert urgent.try_start(lambda: True) is True

    # The next core goes to the long run ahead of the short one
    pool["running"] = 1
    assert short.try_start(lambda: True) is None
    assert long.try_start(lambda: True) is True
    assert short.try_start(lambda: True) is True


def test_gate_release_clears_the_marker(pool, tmp_path):
    pool["running"] = 2
    urgent = cores.Gate(cores.URGENT, "loop")
    assert urgent.try_start(lambda: True) is None
    assert list(tmp_path.glob("leidelaylock-cores/wait-*"))
    urgent.release()
    assert not list(tmp_path.glob("leidelaylock-cores/wait-*"))
    pool["running"] = 1
    assert cores.Gate(cores.SHORT, "fine").try_start(lambda: True) is True


def test_reservation_keeps_a_core_for_its_urgent_run(pool, tmp_path):
    reservation = cores.Reservation("loop")
    pool["running"] = 1

    # The reserved core is not free to shorter runs, but is to urgent ones
    assert cores.Gate(cores.LONG, "window").try_start(lambda: True) is None
    loop = cores.Gate(cores.URGENT, "loop", reservation)
    assert loop.try_start(lambda: True) is True
    assert not list(tmp_path.glob("leidelaylock-cores/reserve-*"))


def test_reservation_ends_on_release(pool, tmp_path):
    reservation = cores.Reservation("loop")
    gate = cores.Gate(cores.URGENT, "loop", reservation)
    gate.release()
    assert not list(tmp_path.glob("leidelaylock-cores/reserve-*"))
    pool["running"] = 1
    assert cores.Gate(cores.SHORT, "fine").try_start(lambda: True) is True


# set_nice

def test_set_nice_lowers_a_normal_run_only():
    pid = os.fork()
    if pid == 0:
        os.execvp("sleep", ["sleep", "5"])
    try:
        before = os.getpriority(os.PRIO_PROCESS, pid)
        cores.set_nice(pid, True)
        assert os.getpriority(os.PRIO_PROCESS, pid) == before
        cores.set_nice(pid, False)
        assert os.getpriority(os.PRIO_PROCESS, pid) == max(before, cores.NORMAL_NICE)
    finally:
        os.kill(pid, 9)
        os.waitpid(pid, 0)
