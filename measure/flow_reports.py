# ----------------------------------------------------------------------------
# flow_reports.py   slack and route checks from OpenROAD reports
# ----------------------------------------------------------------------------
import math
import re


class FlowReportError(Exception):
    """A report is missing, incomplete or not in the expected form."""


def make_variables(text, names):
    """Values of the named variables from the flow's print-NAME lines."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            if name in values:
                raise FlowReportError(f"{name} is printed twice")
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowReportError(f"the flow gives no value for {', '.join(missing)}")
    return values


def section(text, name):
    """Lines between '---- name' and the next '---- ' marker."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"---- {name}"]
    if len(starts) != 1:
        raise FlowReportError(f"the log holds {len(starts)} sections '{name}', not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("---- "):
            break
        body.append(line)
    return body


def complaints(text):
    """Warning and error lines of a tool's log."""
    return [line.strip() for line in text.splitlines()
            if re.match(r"^\s*(\[WARNING|\[ERROR|Warning:|Error:)", line)]


def worst_slack(text, delay):
    """Worst slack in ns from report_worst_slack, with delay 'max' for setup or 'min' for hold."""
    if delay not in ("max", "min"):
        raise ValueError(f"delay is max or min, not {delay}")
    found = re.findall(rf"^worst slack {delay} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"the report holds {len(found)} lines 'worst slack {delay}', not one")
    try:
        slack = float(found[0])
    except ValueError:
        raise FlowReportError(f"worst slack {delay} reads '{found[0]}'") from None
    if not math.isfinite(slack) or abs(slack) >= 1e29:
        raise FlowReportError(f"worst slack {delay} is {found[0]}, so no path is constrained")
    return slack


def worst_over_corners(slacks):
    """(corner, slack) of the smallest slack in a mapping of corner to slack."""
    if not slacks:
        raise FlowReportError("no corner was timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def setup_problems(lines):
    """What check_setup reported, one entry a line (none for a clean check)."""
    return [line.strip() for line in lines if line.strip()]


def missing_parasitics(lines):
    """Driver pins that drive a load but got no parasitics from the SPEF.

    The lines are report_parasitic_annotation -report_unannotated, followed by
    one 'unloaded PIN' line for each cell output that drives nothing.
    """
    counts = {}
    listed = {"unannotated": [], "partially unannotated": []}
    unloaded = set()
    current = None
    for line in lines:
        found = re.match(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", line.strip())
        if found:
            current = found.group(2)
            if current in counts:
                raise FlowReportError(f"the count of {current} drivers is given twice")
            counts[current] = int(found.group(1))
        elif line.startswith("unloaded "):
            unloaded.add(line.split(None, 1)[1].strip())
            current = None
        elif line.startswith(" ") and line.strip() and current:
            listed[current].append(line.strip())
        elif line.strip():
            raise FlowReportError(f"unexpected line in the parasitics report: '{line.strip()}'")
    for kind in listed:
        if kind not in counts:
            raise FlowReportError(f"the parasitics report gives no count of {kind} drivers")
        if counts[kind] != len(listed[kind]):
            raise FlowReportError(f"{counts[kind]} {kind} drivers counted, {len(listed[kind])} listed")
    return sorted(set(listed["partially unannotated"]) | (set(listed["unannotated"]) - unloaded))


def route_markers(text):
    """Number of markers in a detailed-routing DRC report (none in an empty one)."""
    markers = 0
    parts = None
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if parts is not None and "bbox" not in parts:
                raise FlowReportError(f"marker {markers} has no bbox line")
            markers += 1
            parts = set()
        elif parts is None:
            raise FlowReportError(f"the DRC report starts with '{line.strip()}', not a marker")
        elif re.match(r"^\s+srcs:", line):
            parts.add("srcs")
        elif re.match(r"^\s+bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+$", line):
            if "bbox" in parts:
                raise FlowReportError(f"marker {markers} has two bbox lines")
            parts.add("bbox")
        else:
            raise FlowReportError(f"unexpected line in the DRC report: '{line.strip()}'")
    if parts is not None and "bbox" not in parts:
        raise FlowReportError(f"marker {markers} has no bbox line")
    return markers


def final_route_count(text):
    """Violations after the last iteration of the detailed router, from its log."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise FlowReportError("the detailed router's log gives no count of violations")
    return int(found[-1])


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowReportError(f"check_antennas gave {len(nets)} net and {len(pins)} pin counts, not one each")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise FlowReportError(f"check_antennas counts {nets[0]} nets but {pins[0]} pins")
    return int(nets[0])
