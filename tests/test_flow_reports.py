import pathlib

import pytest

from onarampstretch import flow_reports
from onarampstretch.flow_reports import (FlowReportError, read_report, total_power_mw, violations, worst_over_corners,
                                         worst_slacks)

CASES = pathlib.Path(__file__).parent / "cases"
CLEAN = CASES / "flow_clean"
FAILING = CASES / "flow_violations"
GARBLED = CASES / "flow_garbled"


def route_reports(folder, **swapped):
    paths = {"metrics_path": folder / "5_2_route.json", "drc_path": folder / "5_route_drc.rpt",
             "antenna_path": folder / "drt_antennas.log"}
    paths.update(swapped)
    return paths


# violations

def test_clean_route_has_no_violations():
    assert violations(**route_reports(CLEAN)) == 0


def test_drc_and_antenna_violations_add_up():
    assert violations(**route_reports(FAILING)) == 4


@pytest.mark.parametrize("report", ["metrics_path", "drc_path", "antenna_path"])
def test_missing_route_report_fails(tmp_path, report):
    with pytest.raises(FlowReportError, match="no report"):
        violations(**route_reports(CLEAN, **{report: tmp_path / "absent.rpt"}))


@pytest.mark.parametrize("report, name", [("metrics_path", "5_2_route.json"), ("drc_path", "5_route_drc.rpt"),
                                          ("antenna_path", "drt_antennas.log")])
def test_garbled_route_report_fails(report, name):
    with pytest.raises(FlowReportError):
        violations(**route_reports(CLEAN, **{report: GARBLED / name}))


def test_report_that_disagrees_with_the_router_fails():
    with pytest.raises(FlowReportError, match="lists 3, the route metrics 0"):
        violations(**route_reports(CLEAN, drc_path=FAILING / "5_route_drc.rpt"))


def test_missing_metric_fails(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(FlowReportError, match="violating__nets"):
        violations(**route_reports(CLEAN, metrics_path=metrics))


# slack

def test_worst_slack_of_one_corner():
    assert worst_slacks(read_report(CLEAN / "timing_slow.rpt")) == (0.2472, 0.6855)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_unequal_corners_in_either_order(order):
    paths = {corner: CLEAN / f"timing_{corner}.rpt" for corner in order}
    setup, hold, corners = worst_over_corners(paths)
    assert (setup, hold) == (0.2472, 0.2105)
    assert corners["fast"] == (1.6655, 0.2105)


def test_negative_slack_is_the_worst():
    setup, hold, _ = worst_over_corners({"slow": FAILING / "timing_slow.rpt", "fast": FAILING / "timing_fast.rpt"})
    assert (setup, hold) == (-0.1234, 0.2105)


@pytest.mark.parametrize("name", ["timing_unconstrained.rpt", "timing_no_hold.rpt"])
def test_garbled_timing_report_fails(name):
    with pytest.raises(FlowReportError):
        worst_over_corners({"slow": CLEAN / "timing_slow.rpt", "fast": GARBLED / name})


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="no report"):
        worst_over_corners({"slow": CLEAN / "timing_slow.rpt", "fast": tmp_path / "timing_fast.rpt"})


def test_slack_given_twice_fails():
    text = read_report(CLEAN / "timing_slow.rpt") + "worst slack max 3.0\n"
    with pytest.raises(FlowReportError, match="twice"):
        worst_slacks(text)


# power

def test_total_power_in_milliwatts():
    assert total_power_mw(read_report(CLEAN / "power.rpt")) == pytest.approx(0.7388882)


@pytest.mark.parametrize("name", ["power_unannotated.rpt", "power_no_total.rpt"])
def test_garbled_power_report_fails(name):
    with pytest.raises(FlowReportError):
        total_power_mw(read_report(GARBLED / name))


# command line

def arguments(folder, power=None):
    return ["--route-metrics", str(folder / "5_2_route.json"), "--drc", str(folder / "5_route_drc.rpt"),
            "--antennas", str(folder / "drt_antennas.log"), "--timing", f"slow={folder / 'timing_slow.rpt'}",
            "--timing", f"fast={folder / 'timing_fast.rpt'}", "--power", str(power or CLEAN / "power.rpt")]


def test_command_prints_the_figures(capsys):
    flow_reports.main(arguments(CLEAN))
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "setup_slack_ns = 0.2472" in lines
    assert "hold_slack_ns = 0.2105" in lines
    assert "controller_mw = 0.7389" in lines


def test_command_stops_on_a_missing_report(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        flow_reports.main(arguments(CLEAN, power=tmp_path / "power.rpt"))
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""
