"""Tests of the tuning-curve readers"""

import shutil
import sys
from pathlib import Path

import pytest

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import tuning_plot  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Settled delays come back code 0 first, not the up or down column
def test_coarse_known():
    delays = tuning_plot.read_coarse(case("tuning_coarse.log"))
    assert len(delays) == 32
    assert delays[0] == pytest.approx(20.5)
    assert delays[31] == pytest.approx(516.5)
    assert delays[29] - delays[2] == pytest.approx(432.0)


# A deck that printed no delay levels fails
def test_coarse_no_levels():
    with pytest.raises(tuning_plot.TuningError, match="no 'code N delay"):
        tuning_plot.read_coarse(case("tuning_coarse_no_levels.log"))


# A missing, doubled or garbled code fails
def test_coarse_garbled():
    lines = case("tuning_coarse.log").splitlines()
    line = next(n for n, text in enumerate(lines) if text.startswith("code 17 "))
    dropped = lines[:line] + lines[line + 1:]
    with pytest.raises(tuning_plot.TuningError, match=r"\[17\]"):
        tuning_plot.read_coarse("\n".join(dropped))
    doubled = lines + [lines[line]]
    with pytest.raises(tuning_plot.TuningError, match="twice"):
        tuning_plot.read_coarse("\n".join(doubled))
    for bad in ("nan", "30.1.2", "inf"):
        garbled = list(lines)
        garbled[line] = f"code 17 delay {bad} ps settled, 1 ps last going up, 1 ps last going down"
        with pytest.raises(tuning_plot.TuningError):
            tuning_plot.read_coarse("\n".join(garbled))
    outside = lines + ["code 32 delay 530 ps settled, 530 ps last going up, 530 ps last going down"]
    with pytest.raises(tuning_plot.TuningError, match="outside"):
        tuning_plot.read_coarse("\n".join(outside))


# Each sweep keeps its own trim and code order, apart from the untrimmed one
def test_fine_known():
    curves = tuning_plot.read_fine(case("tuning_fine.log"))
    assert sorted(curves) == ["matched", "seed_11", "seed_23"]
    seed = curves["seed_23"]
    assert seed["trim"] == 3
    assert seed["trimmed"][0] == pytest.approx(58.0)
    assert seed["trimmed"][7] - seed["trimmed"][0] == pytest.approx(18.2)
    assert seed["untrimmed"][7] - seed["untrimmed"][0] == pytest.approx(16.8)
    assert curves["matched"]["trim"] == 4
    assert curves["seed_11"]["trim"] == 5
    assert curves["seed_11"]["trimmed"][1] == pytest.approx(62.2)
    assert curves["seed_11"]["untrimmed"][1] == pytest.approx(62.1)


# Delays from each seed's own fine code 0 start at zero and keep their steps
def test_fine_rises():
    curves = tuning_plot.read_fine(case("tuning_fine.log"))
    rises = tuning_plot.rises(curves, "trimmed")
    assert len(rises) == 2
    assert all(rise[0] == 0 for rise in rises)
    assert sorted(rise[7] for rise in rises) == pytest.approx([14.7, 18.2])


# A fine log without code sweeps fails, and says which lines it wanted
def test_fine_no_codes():
    with pytest.raises(tuning_plot.TuningError, match="fine codes at trim"):
        tuning_plot.read_fine(case("tuning_fine_no_codes.log"))


# A short, garbled or doubled sweep fails, as does a log without the matched line or a seed
def test_fine_garbled():
    text = case("tuning_fine.log")
    short = text.replace("76.200 ps", "ps")
    with pytest.raises(tuning_plot.TuningError, match="7 delays"):
        tuning_plot.read_fine(short)
    with pytest.raises(tuning_plot.TuningError):
        tuning_plot.read_fine(text.replace("63.200", "nan"))
    with pytest.raises(tuning_plot.TuningError):
        tuning_plot.read_fine(text.replace("at trim 3:", "at trim 9:"))
    doubled = text + "fine: seed_23: fine codes at trim 3: 1 2 3 4 5 6 7 8 ps\n"
    with pytest.raises(tuning_plot.TuningError, match="two trimmed"):
        tuning_plot.read_fine(doubled)
    doubled = text + "fine: seed_23: fine codes at trim 4, untrimmed: 1 2 3 4 5 6 7 8 ps\n"
    with pytest.raises(tuning_plot.TuningError, match="two untrimmed"):
        tuning_plot.read_fine(doubled)
    lonely = "\n".join(line for line in text.splitlines()
                       if not line.startswith("fine: seed_23: fine codes at trim 3"))
    with pytest.raises(tuning_plot.TuningError, match="seed_23 has no fine code sweep"):
        tuning_plot.read_fine(lonely)
    alone = "\n".join(line for line in text.splitlines() if not line.startswith("fine: seed_"))
    with pytest.raises(tuning_plot.TuningError, match="seed"):
        tuning_plot.read_fine(alone)
    unmatched = "\n".join(line for line in text.splitlines()
                          if not line.startswith("fine: matched"))
    with pytest.raises(tuning_plot.TuningError, match="matched"):
        tuning_plot.read_fine(unmatched)


# Corners are found where signoff leaves each bench's runs, tt first
def test_run_folder(tmp_path):
    for corner in ("ff", "tt", "ss"):
        folder = tmp_path / "spec" / "coarse" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "tuning_coarse.log", folder / "run.log")
    curves = tuning_plot.coarse_curves(tmp_path)
    assert list(curves) == ["tt", "ss", "ff"]
    with pytest.raises(tuning_plot.TuningError, match="no fine bench runs"):
        tuning_plot.fine_curves(tmp_path)

    # A corner whose deck printed no levels fails the whole folder
    shutil.copy(CASES / "tuning_coarse_no_levels.log",
                tmp_path / "spec" / "coarse" / "ss" / "run.log")
    with pytest.raises(tuning_plot.TuningError, match="ss"):
        tuning_plot.coarse_curves(tmp_path)


def test_empty_folder(tmp_path):
    with pytest.raises(tuning_plot.TuningError, match="no coarse bench runs"):
        tuning_plot.coarse_curves(tmp_path)
