# ----------------------------------------------------------------------------
# logic_flow.py   controller through the stock flow, slack and route checks
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from measure import flow_reports
from measure.flow_reports import FlowReportError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
CORNER_TIMING = ROOT / "flow/corner_timing.tcl"
ANTENNAS = ROOT / "flow/antennas.tcl"
VARIABLES = ["CORNERS", "SDC_FILE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]


def tool(command, log, env=None):
    """Run one tool with its output in log, and fail with the log's tail if it stops with an error."""
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowReportError(f"{command[0]} stopped with status {status}. End of {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def need(path):
    if not Path(path).is_file():
        raise FlowReportError(f"{path} is missing")
    return Path(path)


def read(path):
    return need(path).read_text(errors="replace")


def run(folder):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowReportError(f"FLOW_HOME ({flow_home or 'unset'}) holds no flow Makefile")
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=1"]

    # Settings of the flow
    printed = tool(make + ["-s", "print-CORNERS"], folder / "variables.log")
    corners = flow_reports.make_variables(printed, ["CORNERS"])["CORNERS"].split()
    names = VARIABLES + [f"{corner.upper()}_LIB_FILES" for corner in corners]
    printed = tool(make + ["-s"] + [f"print-{name}" for name in names], folder / "variables.log")
    settings = flow_reports.make_variables(printed, names)
    for corner in corners:
        for liberty in settings[f"{corner.upper()}_LIB_FILES"].split():
            need(liberty)
    results = Path(settings["RESULTS_DIR"])
    reports = Path(settings["REPORTS_DIR"])
    logs = Path(settings["LOG_DIR"])

    # Flow through routing and the final report, which writes the SPEF
    started, before = time.monotonic(), os.times()
    tool(make + [str(logs / "6_report.log")], folder / "flow.log")
    after = os.times()
    wall = time.monotonic() - started
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    (folder / "flow_time.txt").write_text(f"{wall:.1f} s wall, {cpu:.1f} s CPU\n")
    print(f"flow: {wall:.1f} s wall, {cpu:.1f} s CPU", file=sys.stderr)

    # Slack, one session for each corner
    setup, hold = {}, {}
    for corner in corners:
        env = dict(os.environ,
                   CORNER_LIBERTY=settings[f"{corner.upper()}_LIB_FILES"],
                   ROUTED_ODB=str(results / "6_final.odb"),
                   ROUTED_SPEF=str(results / "6_final.spef"),
                   CONSTRAINTS=settings["SDC_FILE"])
        need(env["ROUTED_ODB"])
        need(env["ROUTED_SPEF"])
        text = tool(["openroad", "-no_init", "-threads", "1", "-exit", str(CORNER_TIMING)],
                    folder / f"timing_{corner}.log", env)
        problems = flow_reports.complaints(text)
        if problems:
            raise FlowReportError(f"the {corner} session complained: " + "; ".join(problems[:5]))
        problems = flow_reports.setup_problems(flow_reports.section(text, "check_setup"))
        if problems:
            raise FlowReportError(f"check_setup at {corner}: " + "; ".join(problems[:5]))
        bare = flow_reports.missing_parasitics(flow_reports.section(text, "parasitics"))
        if bare:
            raise FlowReportError(f"no parasitics at {corner} on " + ", ".join(bare[:5]))
        slack = "\n".join(flow_reports.section(text, "slack"))
        setup[corner] = flow_reports.worst_slack(slack, "max")
        hold[corner] = flow_reports.worst_slack(slack, "min")

    # Route checks
    markers = flow_reports.route_markers(read(reports / "5_route_drc.rpt"))
    logged = flow_reports.final_route_count(read(logs / "5_2_route.log"))
    if markers != logged:
        raise FlowReportError(f"the DRC report holds {markers} markers, the router's log {logged}")
    antennas = flow_reports.antenna_violations(
        tool(["openroad", "-no_init", "-threads", "1", "-exit", str(ANTENNAS)], folder / "antennas.log",
             dict(os.environ, ROUTED_ODB=str(results / "6_final.odb"))))

    return {"setup_slack_ns": flow_reports.worst_over_corners(setup)[1],
            "hold_slack_ns": flow_reports.worst_over_corners(hold)[1],
            "route_violations": markers + antennas}


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("usage: python3 -m benches.logic_flow FOLDER (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = run(folder)
    except (FlowReportError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
