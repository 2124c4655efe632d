"""Tests of the phase noise plot"""

import shutil
import sys
from pathlib import Path

import pytest

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
import noise_plot  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"noise_plot_{name}.csv").read_text()


def run_folder(root, corners):
    for corner in corners:
        folder = root / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "noise_plot_tt.csv", folder / "noise.csv")
    return root


# Offsets and levels come back by block, with the code from the comment line
def test_table_known():
    table = noise_plot.read_table(case("tt"))
    assert table["freq"] == pytest.approx([1e4, 1e5, 1e6, 1e7, 1e8])
    assert list(table["levels"]) == ["rx", "coarse", "fine", "outbuf", "total"]
    assert table["levels"]["coarse"][0] == pytest.approx(-120.0)
    assert table["levels"]["fine"][4] == pytest.approx(-160.0)
    assert table["levels"]["total"][2] == pytest.approx(-139.095)
    assert table["code"] == 59


# The bench's own table reads back as written
def test_table_from_bench(tmp_path):
    blocks = {name: {"white": 1e-28, "gain_squared": 1e-34} for name in noise.BLOCKS}
    noise.write_table(tmp_path / "noise.csv", blocks, "ss", 47)
    table = noise_plot.read_table((tmp_path / "noise.csv").read_text())
    assert len(table["freq"]) == 61
    assert table["code"] == 47
    assert table["levels"]["total"][-1] == pytest.approx(table["levels"]["rx"][-1] + 6.021,
                                                         abs=2e-3)


@pytest.mark.parametrize("name, message", [
    ("columns", r"columns are 'frequency_hz,.*outbuf_dbc_hz'"),
    ("garbled", r":5: 'n/a' is not a number"),
    ("short", r":6: 5 fields, expected 6"),
    ("infinite", r":4: '-inf' is not finite"),
    ("order", r"do not increase"),
    ("header_only", r"0 rows"),
])
def test_table_bad_cases(name, message):
    with pytest.raises(noise_plot.NoisePlotError, match=message):
        noise_plot.read_table(case(name), f"noise_plot_{name}.csv")


# A table without the bench's comment line, or an empty one, fails
def test_table_no_comment():
    text = "\n".join(case("tt").splitlines()[1:])
    with pytest.raises(noise_plot.NoisePlotError, match="no comment line"):
        noise_plot.read_table(text)
    with pytest.raises(noise_plot.NoisePlotError, match="no comment line"):
        noise_plot.read_table("")
    with pytest.raises(noise_plot.NoisePlotError, match="nothing"):
        noise_plot.read_table("# comment alone\n")


# Corners are found where signoff leaves the bench's runs, tt first
def test_run_folder(tmp_path):
    run = run_folder(tmp_path, ("ff", "tt", "ss"))
    assert list(noise_plot.corner_tables(run)) == ["tt", "ss", "ff"]

    # A corner with a garbled table fails the whole folder
    shutil.copy(CASES / "noise_plot_garbled.csv", run / "spec" / "noise" / "ss" / "noise.csv")
    with pytest.raises(noise_plot.NoisePlotError, match="ss"):
        noise_plot.corner_tables(run)


def test_empty_folder(tmp_path):
    with pytest.raises(noise_plot.NoisePlotError, match="no noise bench runs"):
        noise_plot.corner_tables(tmp_path)


# The command fails with a message on a missing folder or table, and draws nothing
def test_main_failures(tmp_path, capsys):
    output = tmp_path / "phase_noise.png"
    assert noise_plot.main([str(tmp_path / "absent"), "--output", str(output)]) == 1
    assert "not a folder" in capsys.readouterr().err
    assert noise_plot.main([str(tmp_path), "--output", str(output)]) == 1
    assert "FAILED: " in capsys.readouterr().err
    assert not output.exists()


# Two corners make two panels in a small PNG
def test_main_draws(tmp_path):
    run = run_folder(tmp_path / "leidelaylock.sim.noise", ("tt", "ss"))
    output = tmp_path / "phase_noise.png"
    assert noise_plot.main([str(run), "--output", str(output)]) == 0
    size = output.stat().st_size
    print(f"two-corner plot: {size / 1024:.1f} kB")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < size < 100_000
