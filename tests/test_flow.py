# =============================================================================
# test_flow.py    reading the counter's OpenROAD reports
# =============================================================================

import shutil
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

def test_corners_read():
    assert flow.read_corners(case("flow_corners.rpt")) == {"slow": (2.6159, 0.9183), "fast": (6.2003, 0.2789)}


@pytest.mark.parametrize("name", ["flow_corners.rpt", "flow_corners_swapped.rpt"])
def test_worst_corner_in_either_order(name):
    (setup, setup_corner), (hold, hold_corner) = flow.worst_slack(flow.read_corners(case(name)))
    assert (setup, setup_corner, hold, hold_corner) == (2.6159, "slow", 0.2789, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_slack_wins(order):
    values = {"slow": (-0.5, 0.3), "fast": (0.4, -0.2)}
    (setup, setup_corner), (hold, hold_corner) = flow.worst_slack({name: values[name] for name in order})
    assert (setup, setup_corner, hold, hold_corner) == (-0.5, "slow", -0.2, "fast")


@pytest.mark.parametrize("name", ["flow_corners_garbled.rpt", "flow_corners_twice.rpt", "flow_corners_nan.rpt"])
def test_bad_corner_reports_refused(name):
    with pytest.raises(flow.FlowError):
        flow.read_corners(case(name))


def test_empty_corner_report_refused():
    with pytest.raises(flow.FlowError):
        flow.read_corners("\n")


# -----------------------------------------------------------------------------
# Written SDC
# -----------------------------------------------------------------------------

def test_period_and_derate_read():
    text = case("flow_final.sdc")
    assert flow.read_period(text) == 10.0
    assert flow.read_derate(text) == pytest.approx(5.0)


def test_smaller_side_of_the_derate_counts():
    assert flow.read_derate("set_timing_derate -early 0.98\nset_timing_derate -late 1.05\n") == pytest.approx(2.0)
    assert flow.read_derate("set_timing_derate -early 0.90\nset_timing_derate -late 1.02\n") == pytest.approx(2.0)


@pytest.mark.parametrize("name", ["flow_final_narrowed.sdc", "flow_final_no_derate.sdc"])
def test_bad_derate_refused(name):
    with pytest.raises(flow.FlowError):
        flow.read_derate(case(name))


def test_clock_on_another_port_refused():
    with pytest.raises(flow.FlowError):
        flow.read_period("create_clock -name hit -period 10.0000 [get_ports {TEST}]\n")


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def test_route_log_read_after_the_last_pass():
    assert flow.read_route_log(case("flow_route.log")) == (2, 1)


def test_route_log_without_a_later_antenna_check_refused():
    with pytest.raises(flow.FlowError):
        flow.read_route_log(case("flow_route_unchecked.log"))


def test_drc_report_counted():
    assert flow.count_drc_report(case("flow_route_drc.rpt")) == 2
    assert flow.count_drc_report("") == 0


# -----------------------------------------------------------------------------
# A whole work folder
# -----------------------------------------------------------------------------

def work_folder(root):
    reports, results, logs = (root / kind / flow.PLACE for kind in ("reports", "results", "logs"))
    for folder in (reports, results, logs):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_corners_swapped.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_final.sdc", results / "6_final.sdc")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    return reports


def test_work_folder_measured(tmp_path):
    work_folder(tmp_path)
    figures, corners = flow.measure(tmp_path)
    assert corners == ("slow", "fast")
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"], figures["corners"]) == (2.6159, 0.2789, 2)
    assert (figures["derate_pct"], figures["period_ns"]) == (5.0, 10.0)
    assert (figures["drc_violations"], figures["antenna_violations"], figures["violations"]) == (2, 1, 3)


@pytest.mark.parametrize("missing", ["6_corners.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, missing):
    (work_folder(tmp_path) / missing).unlink()
    with pytest.raises(flow.FlowError):
        flow.measure(tmp_path)
