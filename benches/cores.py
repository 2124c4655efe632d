"""Machine-wide ngspice slots"""

import fcntl
import os
import tempfile
import time
from pathlib import Path

# Runs start by rank, and a run waits while one of a higher rank waits. Urgent runs set a bench's
# wall time (block runs, the loop run) and keep their priority. The others run niced, so the
# benches that signoff starts side by side never take a core from the loop run.
URGENT = 3
LONG = 2
SHORT = 1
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


def live_markers(base, prefix):
    """Marker files of live processes under a prefix, each as (rank, path); markers of
    ended processes and garbled names are removed."""
    found = []
    for marker in base.glob(f"{prefix}-*"):
        fields = marker.name.split("-")[1:]
        try:
            pid = int(fields[1] if prefix == "wait" else fields[0])
            rank = int(fields[0]) if prefix == "wait" else URGENT
        except (IndexError, ValueError):
            marker.unlink(missing_ok=True)
            continue
        if alive(pid):
            found.append((rank, marker))
        else:
            marker.unlink(missing_ok=True)
    return found


def highest_waiting(base):
    """The highest rank of a run of a live process that waits for a core, or 0."""
    return max((rank for rank, _ in live_markers(base, "wait")), default=0)


def reserved(base):
    """Cores that live benches have reserved for urgent runs not yet started."""
    return len(live_markers(base, "reserve"))


class Reservation:
    """A core held for an urgent run that a bench will start later, once its block runs have
    ended. Shorter runs can't take it in the meantime."""

    def __init__(self, label):
        self.marker = folder() / f"reserve-{os.getpid()}-{id(self)}-{time.monotonic_ns()}"
        self.marker.touch()
        self.label = label

    def release(self):
        self.marker.unlink(missing_ok=True)


class Gate:
    """Start a run only while the machine has a core that no ngspice run holds or a bench has
    reserved, and no run of a higher rank waits."""

    def __init__(self, rank, label, reservation=None):
        if rank not in (SHORT, LONG, URGENT):
            raise ValueError(f"rank {rank}")
        self.rank = rank
        self.urgent = rank == URGENT
        self.marker = None
        self.label = label
        self.reservation = reservation

    def try_start(self, start):
        """Call start() and return its result if a core is free, else None."""
        base = folder()
        with open(base / "gate.lock", "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if self.marker:
                self.marker.unlink(missing_ok=True)
                self.marker = None
            busy = running()
            held = 0 if self.urgent else reserved(base)
            if busy + held >= cores() or highest_waiting(base) > self.rank:
                self.marker = base / (f"wait-{self.rank}-{os.getpid()}-{id(self)}-"
                                      f"{time.monotonic_ns()}")
                self.marker.touch()
                return None
            result = start()
            if self.reservation:
                self.reservation.release()
            return result

    def release(self):
        if self.marker:
            self.marker.unlink(missing_ok=True)
            self.marker = None
        if self.reservation:
            self.reservation.release()


def set_nice(pid, urgent):
    """Lower a run's priority; an urgent run keeps the one it was started with."""
    if urgent:
        return
    current = os.getpriority(os.PRIO_PROCESS, pid)
    os.setpriority(os.PRIO_PROCESS, pid, max(current, NORMAL_NICE))
