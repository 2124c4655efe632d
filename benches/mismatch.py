"""Device mismatch for the transistor benches"""

import re

# Threshold offset per device, whatever its size
SIGMA_V = 0.015

# Fixed seeds of every mismatch run
SEEDS = [11, 23, 37, 41, 53, 67, 71, 83, 97, 101,
         113, 127, 131, 149, 157, 163, 179, 181, 193, 199]

DEVICE = re.compile(r"^(N\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+\b.*?)\s*$", re.IGNORECASE)


class MismatchError(ValueError):
    """A netlist whose devices can't be given an offset."""


def with_mismatch(text, sigma_v=SIGMA_V):
    """Give every BSIM-CMG device of a netlist its own threshold offset.

    ngspice draws agauss once for each flattened instance, so two instances of one subcircuit
    get different offsets, and the run's rndseed fixes the draw.
    """
    lines = []
    devices = 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            if "delvtrand" in line.lower():
                raise MismatchError(f"device already carries an offset: {line.strip()}")
            line = f"{match.group(1)} delvtrand={{agauss(0,{sigma_v:g},1)}}"
            devices += 1
        lines.append(line)
    if devices == 0:
        raise MismatchError("no BSIM-CMG device found to give an offset")
    return "\n".join(lines) + "\n", devices


def seed_option(seed):
    """The deck line that fixes a run's draw.

    ngspice 45 draws agauss from the deck's seed option. It ignores rndseed, setseed and option
    seed in .spiceinit, so a seed set there gives another draw on every run.
    """
    if seed not in SEEDS:
        raise MismatchError(f"seed {seed} is not one of the fixed mismatch seeds")
    return f".options seed={seed}\n"


def seed_line(seed):
    """Refuse the .spiceinit form of the seed, which ngspice 45 ignores."""
    raise MismatchError("a seed in .spiceinit does not fix ngspice's draw; put "
                        "mismatch.seed_option(seed) in the deck instead")
