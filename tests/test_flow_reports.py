# ----------------------------------------------------------------------------
# test_flow_reports.py   slack and route checks from OpenROAD reports
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from measure import flow_reports
from measure.flow_reports import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"


def _case(name):
    return (CASES / name).read_text()


def _slack(corner, delay):
    return flow_reports.worst_slack("\n".join(flow_reports.section(_case(f"flow_timing_{corner}.log"), "slack")), delay)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slack_of_known_corner_sessions():
    assert _slack("slow", "max") == pytest.approx(1.36)
    assert _slack("slow", "min") == pytest.approx(0.77)
    assert _slack("fast", "max") == pytest.approx(3.72)
    assert _slack("fast", "min") == pytest.approx(0.25)


def test_worst_setup_and_hold_come_from_different_corners():
    setup = {corner: _slack(corner, "max") for corner in ("slow", "fast")}
    hold = {corner: _slack(corner, "min") for corner in ("slow", "fast")}
    assert flow_reports.worst_over_corners(setup) == ("slow", pytest.approx(1.36))
    assert flow_reports.worst_over_corners(hold) == ("fast", pytest.approx(0.25))


@pytest.mark.parametrize("slacks", [{"slow": -0.42, "fast": 0.1}, {"fast": 0.1, "slow": -0.42}])
def test_worst_over_corners_in_either_order(slacks):
    assert flow_reports.worst_over_corners(slacks) == ("slow", -0.42)


def test_negative_slack_keeps_its_sign():
    text = "worst slack max -0.42\nworst slack min 0.31\n"
    assert flow_reports.worst_slack(text, "max") == pytest.approx(-0.42)
    assert flow_reports.worst_slack(text, "min") == pytest.approx(0.31)


@pytest.mark.parametrize("text", [
    "",
    "worst slack min 0.31\n",
    "worst slack max 0.5\nworst slack max 0.6\n",
    "worst slack max abc\n",
    "worst slack max 1e+30\n",
    "worst slack max nan\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowReportError):
        flow_reports.worst_slack(text, "max")


def test_no_corner_fails():
    with pytest.raises(FlowReportError):
        flow_reports.worst_over_corners({})


def test_sections_must_be_there_once():
    text = _case("flow_timing_slow.log")
    assert flow_reports.setup_problems(flow_reports.section(text, "check_setup")) == []
    with pytest.raises(FlowReportError):
        flow_reports.section(text, "power")
    with pytest.raises(FlowReportError):
        flow_reports.section(text + "---- slack\n", "slack")


def test_check_setup_complaints_are_kept():
    lines = ["", "Warning: There is 1 output port missing set_output_delay.", "  rz"]
    assert flow_reports.setup_problems(lines) == ["Warning: There is 1 output port missing set_output_delay.", "rz"]


def test_warnings_of_a_session_are_found():
    assert flow_reports.complaints(_case("flow_timing_slow.log")) == []
    text = "read_sdc\n[WARNING STA-0366] port 'rz_out' not found.\nWarning: There is 1 unconstrained endpoint.\n"
    assert len(flow_reports.complaints(text)) == 2
    assert flow_reports.complaints("[ERROR ORD-0007] a.odb does not exist.\n") == ["[ERROR ORD-0007] a.odb does not exist."]


# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

def test_unloaded_outputs_need_no_parasitics():
    for corner in ("slow", "fast"):
        lines = flow_reports.section(_case(f"flow_timing_{corner}.log"), "parasitics")
        assert flow_reports.missing_parasitics(lines) == []


def test_loaded_driver_without_parasitics_is_found():
    lines = ["Found 2 unannotated drivers.", " _519_/SUM", " input2/X",
             "Found 1 partially unannotated drivers.", " output12/X",
             "unloaded _519_/SUM"]
    assert flow_reports.missing_parasitics(lines) == ["input2/X", "output12/X"]


@pytest.mark.parametrize("lines", [
    [],
    ["Found 0 unannotated drivers."],
    ["Found 2 unannotated drivers.", " _519_/SUM", "Found 0 partially unannotated drivers."],
    ["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers.", "Error: no SPEF"],
])
def test_missing_or_garbled_parasitics_report_fails(lines):
    with pytest.raises(FlowReportError):
        flow_reports.missing_parasitics(lines)


# ----------------------------------------------------------------------------
# Route checks
# ----------------------------------------------------------------------------

def test_markers_of_a_known_drc_report():
    assert flow_reports.route_markers(_case("flow_route_iteration1.rpt")) == 31
    assert flow_reports.final_route_count(_case("flow_route_iteration1.log")) == 31


def test_an_empty_drc_report_holds_no_marker():
    assert flow_reports.route_markers("") == 0


@pytest.mark.parametrize("text", [
    "Number of violations = 0\n",
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "violation type: Short\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n\tcomment\n",
    "violation type: Short\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n"
    "\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer met1\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(FlowReportError):
        flow_reports.route_markers(text)


def test_router_log_without_a_count_fails():
    with pytest.raises(FlowReportError):
        flow_reports.final_route_count("[INFO DRT-0194] Start detail routing.\n")


def test_antenna_nets_not_pins():
    text = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow_reports.antenna_violations(text) == 3
    assert flow_reports.antenna_violations(_case("flow_antennas.log")) == 0


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0002] Found 3 net violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n",
    "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n" * 2,
])
def test_missing_or_garbled_antenna_report_fails(text):
    with pytest.raises(FlowReportError):
        flow_reports.antenna_violations(text)


# ----------------------------------------------------------------------------
# Flow settings
# ----------------------------------------------------------------------------

def test_printed_flow_variables():
    text = "CORNERS: slow fast\nLOG_DIR: /tmp/run/logs\nmake: Nothing to be done.\n"
    assert flow_reports.make_variables(text, ["CORNERS", "LOG_DIR"]) == {"CORNERS": "slow fast", "LOG_DIR": "/tmp/run/logs"}
    with pytest.raises(FlowReportError):
        flow_reports.make_variables(text, ["CORNERS", "RESULTS_DIR"])
    with pytest.raises(FlowReportError):
        flow_reports.make_variables("CORNERS: \n", ["CORNERS"])
    with pytest.raises(FlowReportError):
        flow_reports.make_variables(text + "CORNERS: slow\n", ["CORNERS"])
