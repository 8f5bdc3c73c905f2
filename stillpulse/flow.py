"""Violations and worst slacks of the sequencer from the OpenROAD flow's final reports."""
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

from .record import RecordError

# The kit's views that bound 0 to 70 C at the supply's ends: ss at 1.60 V and ff at 1.95 V, both
# at -40 and 100 C. Temperature inversion makes the cold ss view the slower one at 1.60 V, so
# neither end of temperature is assumed and all four are timed.
VIEWS = ("ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95")
CHECKS = ("setup", "hold")
STAGE = os.path.join("sky130hd", "sequencer", "base")

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_METRICS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)

# OpenSTA reports an unconstrained view as a slack of about 1e30
LARGEST_SLACK_NS = 1e6


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error


def read_metrics(path, names):
    """The named counts from an ORFS metrics file."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise RecordError(f"{path}: not a table of metrics")
    counts = {}
    for name in names:
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RecordError(f"{path}: {name} is missing or not a number ({value!r})")
        if not math.isfinite(value) or value < 0 or value != int(value):
            raise RecordError(f"{path}: {name} = {value} is not a count")
        counts[name] = int(value)
    return counts


def count_drc_markers(path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise RecordError(f"{path}: not a KLayout report database: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise RecordError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def read_corner_slack(text, name="corner slack"):
    """{(view, check): slack in ns} from lines 'VIEW CHECK SLACK'."""
    slack = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise RecordError(f"{name}: line {number} is not 'view check slack': {line!r}")
        view, check, value = fields
        try:
            value = float(value)
        except ValueError as error:
            raise RecordError(f"{name}: line {number}: unparsed slack {value!r}") from error
        if view not in VIEWS:
            raise RecordError(f"{name}: line {number}: {view} is not a view that bounds the range")
        if not abs(value) < LARGEST_SLACK_NS:
            raise RecordError(f"{name}: {check} at {view} reads {value}, so no path is constrained")
        if (view, check) in slack:
            raise RecordError(f"{name}: {check} at {view} reported twice")
        slack[view, check] = value
    missing = [f"{check} at {view}" for view in VIEWS for check in CHECKS if (view, check) not in slack]
    if missing:
        raise RecordError(f"{name}: no {', '.join(missing)}")
    return slack


def figures(folder):
    reports = os.path.join(folder, "reports", STAGE)
    logs = os.path.join(folder, "logs", STAGE)

    counts = read_metrics(os.path.join(logs, "5_2_route.json"), ROUTE_METRICS)
    counts.update(read_metrics(os.path.join(logs, "6_report.json"), FINISH_METRICS))
    counts["drc_markers"] = count_drc_markers(os.path.join(reports, "6_drc.lyrdb"))

    path = os.path.join(reports, "6_corner_slack.rpt")
    slack = read_corner_slack(read_text(path), path)
    return {
        "violations": sum(counts.values()),
        "setup_slack_ns": min(slack[view, "setup"] for view in VIEWS),
        "hold_slack_ns": min(slack[view, "hold"] for view in VIEWS),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except RecordError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
