"""Tests of the mismatch netlist transform"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402

CELL = """.subckt inv in out vdd vss
N1 out in vdd vdd pmos_rvt l=20n nfin=2
N2 out in vss vss nmos_rvt l=20n nfin=3
C1 out vss {0.15f*wire*cscale}
.ends
"""


# Every device gets an offset, nothing else changes
def test_every_device_gets_its_offset():
    text, devices = mismatch.with_mismatch(CELL)
    assert devices == 2
    lines = text.splitlines()
    assert lines[1] == "N1 out in vdd vdd pmos_rvt l=20n nfin=2 delvtrand={agauss(0,0.015,1)}"
    assert lines[2] == "N2 out in vss vss nmos_rvt l=20n nfin=3 delvtrand={agauss(0,0.015,1)}"
    assert lines[3] == "C1 out vss {0.15f*wire*cscale}"


# The sigma is written in volts
def test_sigma_in_volts():
    text, _ = mismatch.with_mismatch(CELL, sigma_v=0.03)
    assert "agauss(0,0.03,1)" in text
    assert "agauss(0,15" not in text


# A netlist without devices or with offsets already fails
def test_bad_netlists_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch("C1 a 0 1f\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(mismatch.with_mismatch(CELL)[0])


# Seeds come from the fixed list only, and go in the deck
def test_seed_option():
    assert mismatch.seed_option(mismatch.SEEDS[0]) == f".options seed={mismatch.SEEDS[0]}\n"
    assert len(set(mismatch.SEEDS)) == 20
    with pytest.raises(mismatch.MismatchError):
        mismatch.seed_option(12345)
    with pytest.raises(mismatch.MismatchError):
        mismatch.seed_line(mismatch.SEEDS[0])
