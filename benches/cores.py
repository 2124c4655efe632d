"""Machine-wide ngspice slots"""

import fcntl
import os
import tempfile
import time
from pathlib import Path

# The runs that set a bench's wall time (block runs, the loop run) start first and keep their
# priority. Every other run waits while one of them waits, and runs niced, so the benches that
# signoff starts side by side never take a core from the loop run.
NORMAL_NICE = 10

PROGRAM = "ngspice"


def cores():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0))


def folder():
    path = Path(tempfile.gettempdir()) / "leidelaylock-cores"
    path.mkdir(exist_ok=True)
    return path


def process_state(stat_text):
    """Command name and state of a /proc/PID/stat line; the name may hold spaces or brackets."""
    left = stat_text.index("(")
    right = stat_text.rindex(")")
    fields = stat_text[right + 1:].split()
    if not fields:
        raise ValueError("a stat line with no state")
    return stat_text[left + 1:right], fields[0]


def running(proc=Path("/proc")):
    """ngspice processes alive on the machine, signoff's own deck runs among them."""
    count = 0
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            name, state = process_state((entry / "stat").read_text())
        except (OSError, ValueError):
            continue
        if name == PROGRAM and state not in ("Z", "X"):
            count += 1
    return count


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def urgent_waiting(base):
    """Urgent runs of live processes that wait for a core; markers of ended ones are removed."""
    waiting = 0
    for marker in base.glob("urgent-*"):
        try:
            pid = int(marker.name.split("-")[1])
        except (IndexError, ValueError):
            marker.unlink(missing_ok=True)
            continue
        if alive(pid):
            waiting += 1
        else:
            marker.unlink(missing_ok=True)
    return waiting


class Gate:
    """Start a run only while the machine has a core that no ngspice run holds."""

    def __init__(self, urgent, label):
        self.urgent = urgent
        self.marker = None
        self.label = label

    def try_start(self, start):
        """Call start() and return its result if a core is free, else None."""
        base = folder()
        with open(base / "gate.lock", "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if self.marker:
                self.marker.unlink(missing_ok=True)
            busy = running()
            blocked = busy >= cores() or (not self.urgent and urgent_waiting(base) > 0)
            if blocked:
                if self.urgent:
                    self.marker = base / f"urgent-{os.getpid()}-{id(self)}-{time.monotonic_ns()}"
                    self.marker.touch()
                return None
            self.marker = None
            return start()

    def release(self):
        if self.marker:
            self.marker.unlink(missing_ok=True)
            self.marker = None


def set_nice(pid, urgent):
    """Lower a normal run's priority; an urgent run keeps the one it was started with."""
    if urgent:
        return
    current = os.getpriority(os.PRIO_PROCESS, pid)
    os.setpriority(os.PRIO_PROCESS, pid, max(current, NORMAL_NICE))
