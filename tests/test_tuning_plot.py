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


# Each curve keeps its code order, and the trims keep theirs
def test_fine_known():
    fine = tuning_plot.read_fine(case("tuning_fine.log"))
    curves = fine["curves"]
    assert list(curves) == ["matched", "seed_11", "seed_23"]
    assert all(len(delays) == 17 for delays in curves.values())
    assert curves["matched"][0] == pytest.approx(60.0)
    assert curves["matched"][16] == pytest.approx(84.0)
    assert curves["seed_11"][1] == pytest.approx(59.6)
    assert curves["seed_23"][16] - curves["seed_23"][0] == pytest.approx(22.4)
    assert fine["trim_zero"][0] == pytest.approx(60.04)
    assert fine["trim_zero"][7] == pytest.approx(59.97)
    assert fine["trim_step"][0] == pytest.approx(1.8)
    assert fine["trim_step"][7] == pytest.approx(1.3)
    assert fine["coarse_step"] == pytest.approx(12.0)


# Delays from each seed's own fine code 0 start at zero and keep their steps
def test_fine_rises():
    fine = tuning_plot.read_fine(case("tuning_fine.log"))
    rises = tuning_plot.rises(fine["curves"])
    assert len(rises) == 2
    assert all(rise[0] == 0 for rise in rises)
    assert sorted(rise[16] for rise in rises) == pytest.approx([22.4, 25.6])


# Each trim's line starts at its own fine 0 above trim 4's and rises by its own step
def test_fine_trims():
    fine = tuning_plot.read_fine(case("tuning_fine.log"))
    lines = tuning_plot.trim_lines(fine)
    assert len(lines) == 8
    assert lines[4][0] == pytest.approx(0.0)
    assert lines[0][0] == pytest.approx(0.04)
    assert lines[0][16] == pytest.approx(0.04 + 16 * 1.8)
    assert lines[7][16] == pytest.approx(-0.03 + 16 * 1.3)
    assert tuning_plot.spans(fine) == pytest.approx(
        [14.4, 13.6, 12.8, 12.4, 12.0, 11.36, 10.8, 10.4])

    # Reverse the trims, so that each trim's figures stay its own
    reverse = dict(fine, trim_zero=fine["trim_zero"][::-1], trim_step=fine["trim_step"][::-1])
    assert tuning_plot.trim_lines(reverse)[0][16] == pytest.approx(-0.04 + 16 * 1.3)
    assert tuning_plot.spans(reverse)[0] == pytest.approx(10.4)


# A fine log without code curves fails, and says which lines it wanted
def test_fine_no_codes():
    with pytest.raises(tuning_plot.TuningError, match="fine codes at trim 4, untrimmed"):
        tuning_plot.read_fine(case("tuning_fine_no_codes.log"))


def replaced(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def without(text, start):
    kept = [line for line in text.splitlines() if not line.startswith(start)]
    assert len(kept) == len(text.splitlines()) - 1
    return "\n".join(kept)


# A curve with too few or too many codes or a bad number fails
def test_fine_curve_bad():
    text = case("tuning_fine.log")
    with pytest.raises(tuning_plot.TuningError, match="16 delays, 17 expected"):
        tuning_plot.read_fine(replaced(text, " 83.400 ps", " ps"))
    with pytest.raises(tuning_plot.TuningError, match="18 delays, 17 expected"):
        tuning_plot.read_fine(replaced(text, " 83.400 ps", " 83.400 84.800 ps"))
    for bad in ("nan", "inf", "82.0.1", "-"):
        with pytest.raises(tuning_plot.TuningError, match="seed_23"):
            tuning_plot.read_fine(replaced(text, " 83.400 ps", f" {bad} ps"))


# A garbled curve, one at another trim, or one in the eight-code form fails
def test_fine_curve_garbled():
    text = case("tuning_fine.log")
    curve = "fine: seed_23: fine codes at trim 4, untrimmed: "
    for garbled in ("fine: seed_23: fine codes at trim 4: ",
                    "fine: seed_23: fine codes at trim 4 untrimmed: ",
                    "fine: seed_23: fine codes at: "):
        with pytest.raises(tuning_plot.TuningError, match="garbled"):
            tuning_plot.read_fine(replaced(text, curve, garbled))
    with pytest.raises(tuning_plot.TuningError, match="garbled"):
        tuning_plot.read_fine(replaced(text, " 83.400 ps", " 83.400"))
    with pytest.raises(tuning_plot.TuningError, match="at trim 3"):
        tuning_plot.read_fine(replaced(text, curve, curve.replace("trim 4", "trim 3")))
    with pytest.raises(tuning_plot.TuningError, match="outside"):
        tuning_plot.read_fine(replaced(text, curve, curve.replace("trim 4", "trim 8")))
    eight = text + "fine: seed_41: fine codes at trim 5: 1 2 3 4 5 6 7 8 ps\n"
    with pytest.raises(tuning_plot.TuningError, match="garbled"):
        tuning_plot.read_fine(eight)


# A doubled curve fails, as does a log without the matched line's curve or any seed's
def test_fine_curves_missing():
    text = case("tuning_fine.log")
    doubled = text + "fine: seed_23: fine codes at trim 4, untrimmed: " + " ".join(
        str(d) for d in range(17)) + " ps\n"
    with pytest.raises(tuning_plot.TuningError, match="seed_23 has two"):
        tuning_plot.read_fine(doubled)
    with pytest.raises(tuning_plot.TuningError, match="curve of the matched line"):
        tuning_plot.read_fine(without(text, "fine: matched: fine codes"))
    alone = without(without(text, "fine: seed_11: fine codes"), "fine: seed_23: fine codes")
    with pytest.raises(tuning_plot.TuningError, match="mismatch seed"):
        tuning_plot.read_fine(alone)


# The matched line's trims must be logged once, eight of each, all numbers
def test_fine_trims_bad():
    text = case("tuning_fine.log")
    with pytest.raises(tuning_plot.TuningError, match="trims are not logged"):
        tuning_plot.read_fine(without(text, "fine: matched line:"))
    trims = next(line for line in text.splitlines() if line.startswith("fine: matched line:"))
    with pytest.raises(tuning_plot.TuningError, match="logged twice"):
        tuning_plot.read_fine(text + trims + "\n")
    with pytest.raises(tuning_plot.TuningError, match="7 delays, 8 expected"):
        tuning_plot.read_fine(replaced(text, " 59.97 ps", " ps"))
    with pytest.raises(tuning_plot.TuningError, match="9 steps, 8 expected"):
        tuning_plot.read_fine(replaced(text, " 1.300 ps", " 1.300 1.250 ps"))
    with pytest.raises(tuning_plot.TuningError, match="not a number"):
        tuning_plot.read_fine(replaced(text, " 1.420 ", " 1.4x0 "))
    with pytest.raises(tuning_plot.TuningError, match="not finite"):
        tuning_plot.read_fine(replaced(text, " 60.01 ", " nan "))
    for garbled in ("fine 0 at trims 0 to 6", "ps, steps 1.800"):
        old = "fine 0 at trims 0 to 7" if "fine 0" in garbled else "ps, step 1.800"
        with pytest.raises(tuning_plot.TuningError, match="garbled"):
            tuning_plot.read_fine(replaced(text, old, garbled))


# The matched line's coarse step must be logged once and be a number, and the seeds' and the
# per-trim steps lines are not read for it
def test_fine_coarse_step():
    text = case("tuning_fine.log")
    with pytest.raises(tuning_plot.TuningError, match="coarse step is not logged"):
        tuning_plot.read_fine(without(text, "fine: matched: steps 1.500"))
    steps = next(line for line in text.splitlines()
                 if line.startswith("fine: matched: steps 1.500"))
    with pytest.raises(tuning_plot.TuningError, match="logged twice"):
        tuning_plot.read_fine(text + steps + "\n")
    with pytest.raises(tuning_plot.TuningError, match="not a number"):
        tuning_plot.read_fine(replaced(text, "coarse step 12.00 ps", "coarse step 12,0 ps"))
    with pytest.raises(tuning_plot.TuningError, match="garbled"):
        tuning_plot.read_fine(replaced(text, "coarse step 12.00 ps", "coarse step 12.00ps"))


# Corners are found where signoff leaves each bench's runs, tt first
def test_run_folder(tmp_path):
    for corner in ("ff", "tt", "ss"):
        folder = tmp_path / "spec" / "coarse" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "tuning_coarse.log", folder / "command.log")
    curves = tuning_plot.coarse_curves(tmp_path)
    assert list(curves) == ["tt", "ss", "ff"]
    with pytest.raises(tuning_plot.TuningError, match="no fine bench runs"):
        tuning_plot.fine_curves(tmp_path)
    for corner in ("ss", "tt"):
        folder = tmp_path / "spec" / "fine" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "tuning_fine.log", folder / "command.log")
    fine = tuning_plot.fine_curves(tmp_path)
    assert list(fine) == ["tt", "ss"]
    assert fine["ss"]["coarse_step"] == pytest.approx(12.0)

    # A corner whose deck printed no levels fails the whole folder
    shutil.copy(CASES / "tuning_coarse_no_levels.log",
                tmp_path / "spec" / "coarse" / "ss" / "command.log")
    with pytest.raises(tuning_plot.TuningError, match="ss"):
        tuning_plot.coarse_curves(tmp_path)


def test_empty_folder(tmp_path):
    with pytest.raises(tuning_plot.TuningError, match="no coarse bench runs"):
        tuning_plot.coarse_curves(tmp_path)
