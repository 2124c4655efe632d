"""Tests of the model sweep"""

import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modelsweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "model_tt.params"


def case_lines(name):
    return (CASES / name).read_text().splitlines()


# Frequencies

def test_frequencies_known():
    frequencies = modelsweep.frequencies(3.2, 4.8, 0.05)
    assert len(frequencies) == 33
    assert frequencies[0] == 3.2e9 and frequencies[-1] == 4.8e9
    assert 4.0e9 in frequencies
    assert modelsweep.frequencies(3.2, 3.3, 0.05) == [3.2e9, 3.25e9, 3.3e9]
    assert modelsweep.frequencies(4.0, 4.0, 0.05) == [4.0e9]


@pytest.mark.parametrize("low, high, step", [(3.2, 4.8, 0.03), (3.2, 4.8, 0.0),
                                             (4.8, 3.2, 0.05), (3.2, 4.8, 0.0505)])
def test_frequencies_refuses_uneven_steps(low, high, step):
    with pytest.raises(modelsweep.ModelSweepError):
        modelsweep.frequencies(low, high, step)


# Bench output

def test_parse_figures_known():
    figures = modelsweep.parse_figures(case_lines("model_sweep_figures.log"), 3)
    assert figures == {"mcd_lock_cycles": 83, "fallback_lock_cycles": 203, "relock_cycles": 43,
                       "cal_cycles": 290, "assertion_failures": 0}
    assert modelsweep.failures(figures) == []


def test_parse_figures_failing_run():
    figures = modelsweep.parse_figures(case_lines("model_sweep_failing.log"), 3)
    assert math.isinf(figures["mcd_lock_cycles"]) and math.isinf(figures["cal_cycles"])
    assert figures["relock_cycles"] == 49
    assert figures["assertion_failures"] == 2
    found = modelsweep.failures(figures)
    assert found[0] == "2 assertion failures"
    assert any(line.startswith("mcd_lock_cycles: a start reached no lock") for line in found)
    assert any(line.startswith("cal_cycles: a start reached no ready") for line in found)
    assert "relock_cycles 49 over its limit of 48" in found
    assert len(found) == 4


@pytest.mark.parametrize("name", ["model_sweep_garbled.log", "model_sweep_truncated.log"])
def test_parse_figures_refuses_garbled_or_truncated_output(name):
    with pytest.raises(modelsweep.ModelSweepError):
        modelsweep.parse_figures(case_lines(name), 3)


def edited(drop=None, replace=None, add=None):
    lines = case_lines("model_sweep_figures.log")
    if drop:
        lines = [line for line in lines if line != drop]
    if replace:
        lines = [replace[1] if line == replace[0] else line for line in lines]
    return lines + (add or [])


@pytest.mark.parametrize("lines", [
    edited(drop="start relock_cycles 1 43"),
    edited(drop="start cal_cycles 1 216"),
    edited(drop="assertion_failures = 0"),
    edited(drop="done"),
    edited(replace=("figure mcd_lock_cycles = 83", "figure mcd_lock_cycles = 75")),
    edited(replace=("assertion_failures = 0", "assertion_failures = some")),
    edited(add=["figure relock_cycles = 43"]),
    edited(add=["assertion_failures = 0"]),
    []])
def test_parse_figures_refuses_starts_that_do_not_add_up(lines):
    with pytest.raises(modelsweep.ModelSweepError):
        modelsweep.parse_figures(lines, 3)


def test_parse_figures_refuses_a_count_of_other_starts():
    with pytest.raises(modelsweep.ModelSweepError):
        modelsweep.parse_figures(case_lines("model_sweep_figures.log"), 4)


def test_failures_hold_each_limit():
    figures = {"mcd_lock_cycles": 128, "fallback_lock_cycles": 448, "relock_cycles": 48,
               "cal_cycles": 900, "assertion_failures": 0}
    assert modelsweep.failures(figures) == []
    figures.update(mcd_lock_cycles=129, fallback_lock_cycles=449)
    assert modelsweep.failures(figures) == ["mcd_lock_cycles 129 over its limit of 128",
                                            "fallback_lock_cycles 449 over its limit of 448"]


# Processes

def test_run_processes_keeps_to_its_limit(tmp_path):
    commands = []
    for index in range(5):
        script = ("import json, sys, time\nbegin = time.time()\ntime.sleep(0.3)\n"
                  f"print(json.dumps([begin, time.time()]))\nsys.exit({3 if index == 4 else 0})\n")
        commands.append((index, [sys.executable, "-c", script], tmp_path / f"run{index}.log"))
    ended = dict(modelsweep.run_processes(commands, 2, poll=0.05))
    assert sorted(ended) == list(range(5))
    assert [ended[index]["returncode"] for index in range(5)] == [0, 0, 0, 0, 3]
    spans = [json.loads((tmp_path / f"run{index}.log").read_text()) for index in range(5)]
    busiest = max(sum(begin <= t < end for begin, end in spans) for t, _ in spans)
    assert busiest == 2
    assert all(ended[index]["wall_s"] >= 0.3 for index in range(5))


def test_run_processes_refuses_no_process():
    with pytest.raises(modelsweep.ModelSweepError):
        list(modelsweep.run_processes([], 0))


# Model runs

def test_model_sweep_runs_the_model(tmp_path, capsys):
    params = {"tt": modelsweep.dllmodel.read_params(PARAMS)}
    frequencies = [3.2e9, 4.8e9]
    records = modelsweep.model_sweep(params, tmp_path, frequencies, 3, processes=2)
    assert sorted(records) == [("tt", 3.2e9), ("tt", 4.8e9)]
    for record in records.values():
        assert "error" not in record
        assert record["failures"] == []
        assert record["figures"]["assertion_failures"] == 0
        assert 0 < record["figures"]["mcd_lock_cycles"] <= 128
    assert (tmp_path / "tt" / "model" / "figures_4800MHz.log").is_file()
    assert "tt 4.80 GHz: mcd_lock_cycles" in capsys.readouterr().out


def test_model_sweep_reports_a_run_it_cannot_read(tmp_path, monkeypatch):
    def garbled(vvp, params_files, frequency_list, starts, seed, folder):
        script = "print('figure mcd_lock_cycles = 4?3')\nprint('done')\n"
        return [((name, frequency), [sys.executable, "-c", script],
                 folder / name / "model" / f"figures_{frequency / 1e6:.0f}MHz.log")
                for name in params_files for frequency in frequency_list]

    monkeypatch.setattr(modelsweep, "model_commands", garbled)
    params = {"tt": modelsweep.dllmodel.read_params(PARAMS)}
    records = modelsweep.model_sweep(params, tmp_path, [4.0e9], 3, processes=1)
    assert "no assertion count" in records["tt", 4.0e9]["error"]
    problems = modelsweep.verdict(records, ["tt"], [4.0e9], {})
    assert len(problems) == 1 and problems[0].startswith("tt 4.00 GHz: FAILED:")


# Table

def record(mcd, fallback, relock, cal, assertions=0):
    figures = {"mcd_lock_cycles": mcd, "fallback_lock_cycles": fallback,
               "relock_cycles": relock, "cal_cycles": cal, "assertion_failures": assertions}
    return {"figures": figures, "failures": modelsweep.failures(figures), "cpu_s": 30.0,
            "wall_s": 31.0, "returncode": 0}


RECORDS = {("tt", 3.2e9): record(59, 155, 27, 290),
           ("tt", 4.8e9): record(83, 99, 27, 216),
           ("ss", 3.2e9): record(67, 460, 43, math.inf, 3),
           ("ss", 4.8e9): {"error": "figures_4800MHz.log: the bench did not finish",
                           "cpu_s": 12.0, "wall_s": 12.0, "returncode": 0}}


def table_row(text, title, label):
    """Cells of a row of the table under title."""
    lines = text.splitlines()
    start = lines.index(title)
    for line in lines[start:]:
        cells = [cell.strip() for cell in line.split("  ") if cell.strip()]
        if cells and cells[0] == label:
            return cells[1:]
    raise AssertionError(f"no row {label!r} under {title!r} in\n{text}")


def test_sweep_table_known():
    text = modelsweep.sweep_table(RECORDS, ["tt", "ss"], [3.2e9, 4.8e9], 100, ["a note"])
    tt = "tt: worst of 100 starts a mode"
    ss = "ss: worst of 100 starts a mode"
    worst = "Worst of each figure per corner (cycles at GHz)"
    assert table_row(text, tt, "3.20 GHz") == ["59", "155", "27", "290", "0"]
    assert table_row(text, tt, "4.80 GHz") == ["83", "99", "27", "216", "0"]
    assert table_row(text, ss, "3.20 GHz") == ["67", "460", "43", "none", "3"]
    assert table_row(text, ss, "4.80 GHz") == ["FAILED"] * 5
    assert table_row(text, worst, "worst mcd_lock_cycles") == ["83 at 4.80", "67 at 3.20"]
    assert table_row(text, worst, "worst fallback_lock_cycles") == ["155 at 3.20", "460 at 3.20"]
    assert table_row(text, worst, "worst cal_cycles") == ["290 at 3.20", "none at 3.20"]
    assert table_row(text, worst, "assertion failures, all frequencies") == ["0", "3"]
    assert text.rstrip().endswith("a note")


def test_verdict_lists_every_failure():
    problems = modelsweep.verdict(RECORDS, ["tt", "ss", "ff"], [3.2e9, 4.8e9],
                                  {"ff": "path run: the line delay has not settled"})
    assert problems[0] == "ff: block runs FAILED: path run: the line delay has not settled"
    assert "ss 3.20 GHz: 3 assertion failures" in problems
    assert "ss 3.20 GHz: fallback_lock_cycles 460 over its limit of 448" in problems
    assert any(line.startswith("ss 3.20 GHz: cal_cycles: a start reached no ready")
               for line in problems)
    assert "ss 4.80 GHz: FAILED: figures_4800MHz.log: the bench did not finish" in problems
    assert not any(line.startswith("tt") for line in problems)
    assert len(problems) == 5


def test_verdict_counts_a_missing_run():
    assert modelsweep.verdict({}, ["tt"], [3.2e9], {}) == ["tt 3.20 GHz: not run"]


# Block runs and the whole sweep

def corner_files(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(".include cells\n")
    for name, vdd in names.items():
        (folder / f"header_{name}.spice").write_text(f"* {name}\n.temp 25\n.param vdd={vdd}\n"
                                                     ".param wire=1\n")


def environments(tmp_path, monkeypatch, names):
    corner_files(tmp_path, names)
    monkeypatch.setattr(modelsweep.corner, "osdi_path", lambda: tmp_path / "bsimcmg.osdi")
    return modelsweep.corner_environments(tmp_path, list(names))


def test_corner_environments_known(tmp_path, monkeypatch):
    envs = environments(tmp_path, monkeypatch, {"tt": 0.7, "ss": 0.665})
    assert envs["ss"]["vdd"] == pytest.approx(0.665)
    assert envs["ss"]["run"] == tmp_path / "ss" and envs["ss"]["run"].is_dir()
    assert envs["tt"]["temp"] == 25 and envs["tt"]["wire"] == 1
    assert envs["tt"]["corner"] == "tt"


def test_block_run_list_names_each_corner(tmp_path, monkeypatch):
    envs = environments(tmp_path, monkeypatch, {"tt": 0.7, "ff": 0.735})
    runs = modelsweep.block_run_list(envs)
    assert sorted(runs) == sorted((name, deck) for name in ("tt", "ff")
                                  for deck in ("detector", "measure", "path", "fine"))
    assert len({run.name for run in runs.values()}) == 8
    assert runs["ff", "path"].folder == tmp_path / "ff" / "blocks" / "path"
    assert "header_ff.spice" in runs["ff", "fine"].text
    assert "header_tt.spice" not in runs["ff", "fine"].text


class FinishedRun:
    def __init__(self, name, cpu):
        self.name = name
        self.cpu = cpu


def test_corner_params_takes_each_corner_apart(tmp_path, monkeypatch):
    envs = environments(tmp_path, monkeypatch, {"tt": 0.7, "ss": 0.665})
    runs = {(name, deck): FinishedRun(f"{name}_{deck}", 60.0)
            for name in envs for deck in ("detector", "measure", "path", "fine")}
    results = {f"{name}_{deck}": ({} if deck != "detector" else "offset_ps = -5")
               for name in envs for deck in ("detector", "measure", "path", "fine")}
    results["ss_path"] = modelsweep.corner.BenchError("path run: the line has not settled")
    known = modelsweep.dllmodel.read_params(PARAMS)
    monkeypatch.setattr(modelsweep.corner, "block_params",
                        lambda outputs, vdd, vddl: {key: known[key] for key in modelsweep.dllmodel.KEYS})
    params, errors, cpu = modelsweep.corner_params(envs, runs, results)
    assert list(params) == ["tt"]
    assert params["tt"]["coarse_step_ps"] == pytest.approx(16.5)
    assert (tmp_path / "tt" / "model.params").is_file()
    assert "path: path run: the line has not settled" in errors["ss"]
    assert cpu == {"tt": 240.0, "ss": 240.0}


def test_run_fails_on_a_corner_without_block_runs(tmp_path, monkeypatch, capsys):
    environments(tmp_path, monkeypatch, {"tt": 0.7, "ss": 0.665})
    known = modelsweep.dllmodel.read_params(PARAMS)
    monkeypatch.setattr(modelsweep, "run_blocks", lambda envs, slots: (
        {"tt": known}, {"ss": "path run failed"}, {"tt": 300.0, "ss": 120.0}))
    frequencies = [3.2e9, 4.8e9]
    assert modelsweep.run(tmp_path, ["tt", "ss"], frequencies, 3, 2) == 1
    text = (tmp_path / modelsweep.TABLE).read_text()
    assert "FAILED: ss: block runs FAILED: path run failed" in text
    assert table_row(text, "ss: worst of 3 starts a mode", "3.20 GHz") == ["FAILED"] * 5
    assert table_row(text, "tt: worst of 3 starts a mode", "4.80 GHz")[4] == "0"
    assert "tt: block runs 5.0 CPU minutes, model" in text
    assert "ss: block runs 2.0 CPU minutes, model 0 CPU s over 0 frequencies." in text
    assert "2 runs at once" in text


def test_run_passes_when_every_start_passes(tmp_path, monkeypatch):
    environments(tmp_path, monkeypatch, {"tt": 0.7})
    known = modelsweep.dllmodel.read_params(PARAMS)
    monkeypatch.setattr(modelsweep, "run_blocks",
                        lambda envs, slots: ({"tt": known}, {}, {"tt": 300.0}))
    assert modelsweep.run(tmp_path, ["tt"], [4.0e9], 3, 1) == 0
    assert "Every start passed." in (tmp_path / modelsweep.TABLE).read_text()


def test_run_needs_every_corner_header(tmp_path, monkeypatch):
    corner_files(tmp_path, {"tt": 0.7})
    monkeypatch.setattr(modelsweep.corner, "osdi_path", lambda: tmp_path / "bsimcmg.osdi")
    with pytest.raises(modelsweep.sweep.SweepError):
        modelsweep.run(tmp_path, ["tt", "ss"], [4.0e9], 3, 1)
