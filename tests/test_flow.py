# Flow report parsing

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import port_timing  # noqa: E402
import run  # noqa: E402


def timing(name):
    return run.parse_timing(run.read_report(CASES / name))


def test_slack_in_ns():
    print("flow: slow corner excerpt")
    slack = timing("flow_timing_slow.rpt")
    assert slack["setup"] == pytest.approx(-0.6251391, abs=1e-7)
    assert slack["hold"] == pytest.approx(-0.01252677, abs=1e-9)


def test_positive_slack_stays_positive():
    slack = timing("flow_timing_met.rpt")
    assert slack["setup"] == pytest.approx(0.041182, abs=1e-7)
    assert slack["hold"] == pytest.approx(0.009873, abs=1e-7)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(order):
    print(f"flow: corners in the order {order}")
    reports = {"slow": "flow_timing_slow.rpt", "fast": "flow_timing_fast.rpt"}
    slacks = {corner: timing(reports[corner]) for corner in order}
    assert run.worst(slacks, "setup") == pytest.approx(-0.6251391, abs=1e-7)
    assert run.worst(slacks, "hold") == pytest.approx(-0.01252677, abs=1e-9)


def test_worst_of_no_corner_fails():
    with pytest.raises(run.FlowError):
        run.worst({}, "setup")


@pytest.mark.parametrize("name", ["flow_timing_unclocked.rpt", "flow_timing_untimed.rpt",
                                  "flow_timing_garbled.rpt", "flow_timing_truncated.rpt"])
def test_bad_timing_report_fails(name):
    print(f"flow: {name} must fail")
    with pytest.raises(run.FlowError):
        timing(name)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.read_report(tmp_path / "timing_slow.rpt")


def test_route_violations_counted():
    # The first three violations of the DRC report of a flow run with one routing iteration
    print("flow: DRC report with known violations")
    text = run.read_report(CASES / "flow_route_drc.rpt")
    assert run.parse_violations(text) == 3


def test_clean_route_report_is_zero():
    assert run.parse_violations("") == 0


def test_garbled_drc_report_fails():
    text = run.read_report(CASES / "flow_route_drc.rpt") + "Segmentation fault\n"
    with pytest.raises(run.FlowError):
        run.parse_violations(text)


def test_route_log_takes_last_iteration():
    # Lines of the route log of the same run, 294 violations after the first iteration, 24 after
    # the second
    text = run.read_report(CASES / "flow_route.log")
    assert run.parse_route_log(text) == 24


def test_route_log_without_count_fails():
    with pytest.raises(run.FlowError):
        run.parse_route_log("[INFO DRT-0180] Post processing.\n")


# Window of late and hold

def square(t, period, delay, high_first):
    """Full-swing square wave with 10 ps edges, rising at delay + k * period."""
    phase = np.mod(t - delay, period)
    edge = 10e-12
    level = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return 0.7 * (level if high_first else 1 - level)


def write_waves(folder, divider, late_delay, hold_delay):
    """Synthetic wrdata file: ref, ck_div, late and hold with known delays."""
    t = np.arange(0, 4e-9, 0.5e-12)
    ref_period = port_timing.REF_PERIOD
    ref = square(t, ref_period, 0.0, True)
    ck_div = square(t, 8 * ref_period, ref_period / 2 + divider, True)
    late = square(t, 2 * ref_period, late_delay, True)
    hold = square(t, 4 * ref_period, hold_delay, True)
    columns = []
    for wave in (ref, ck_div, late, hold):
        columns += [t, wave]
    np.savetxt(folder / "waves_tt.txt", np.column_stack(columns))


def test_edge_crossings_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert port_timing.crossings(t, v, 0.25, True) == pytest.approx([0.25])
    assert port_timing.crossings(t, v, 0.25, False) == pytest.approx([2.75])


def test_window_known_delays(tmp_path):
    print("flow: synthetic waves, divider 94 ps, late 50 ps, hold 40 ps")
    write_waves(tmp_path, 94e-12, 50e-12, 40e-12)
    divider, changes, before, after = port_timing.window(tmp_path, "tt")
    half_ref = port_timing.REF_PERIOD / 2
    assert divider.mean() == pytest.approx(94e-12, abs=1e-12)
    assert changes.min() == pytest.approx(40e-12, abs=1e-12)
    assert changes.max() == pytest.approx(50e-12, abs=1e-12)
    assert before == pytest.approx(half_ref + 94e-12 - 50e-12, abs=1e-12)
    assert after == pytest.approx(half_ref - 94e-12 + 40e-12, abs=1e-12)


def test_window_without_divider_edges_fails(tmp_path):
    write_waves(tmp_path, 94e-12, 50e-12, 40e-12)
    data = np.loadtxt(tmp_path / "waves_tt.txt")
    data[:, 3] = 0.0
    np.savetxt(tmp_path / "waves_tt.txt", data)
    with pytest.raises(port_timing.PortTimingError):
        port_timing.window(tmp_path, "tt")
