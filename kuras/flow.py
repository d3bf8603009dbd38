"""Figures of the controller's run through the stock flow, read from what flow/run.sh left in build/flow."""

import math
import os
import re
import sys

CORNERS = ("slow", "fast")
REPORTS = os.path.join("reports", "ihp-sg13g2", "kuras_ctrl", "base")
LOGS = os.path.join("logs", "ihp-sg13g2", "kuras_ctrl", "base")

# OpenSTA reports an unconstrained design as a slack of about 1e30
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def tagged(text, names):
    """Values of `name value` lines, each name exactly once, from a report that reached its end."""
    lines = text.splitlines()
    if "end of report" not in (line.strip() for line in lines):
        raise FlowError("report stops before its end")
    values = {}
    for line in lines:
        words = line.split()
        if not words or words[0] not in names:
            continue
        if len(words) != 2 or words[0] in values:
            raise FlowError(f"bad line: {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise FlowError(f"bad line: {line!r}") from None
        if not math.isfinite(values[words[0]]):
            raise FlowError(f"not finite: {line!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the report")
    return values


def slacks(text):
    """Setup and hold slack in ns from one corner's OpenSTA log."""
    values = tagged(text, ("setup_slack_ns", "hold_slack_ns"))
    for name, value in values.items():
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{name} is {value:g}: no constrained path")
    return values


def worst(by_corner, name):
    """The least of one slack over the corners."""
    return min(values[name] for values in by_corner.values())


def route_violations(report, log):
    """Violations in the detailed router's DRC report, checked against the last count in its log."""
    count = len(re.findall(r"^violation type: ", report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("no violation count in the router's log")
    if int(counts[-1]) != count:
        raise FlowError(f"the router's report holds {count} violations, its log {counts[-1]}")
    return count


def layout(text):
    values = tagged(text, ("die_area_um2", "core_area_um2", "cell_count"))
    if min(values.values()) <= 0:
        raise FlowError("empty layout")
    return values


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"no report {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def figures(work):
    by_corner = {corner: slacks(read(os.path.join(work, f"sta_{corner}.log"))) for corner in CORNERS}
    values = {}
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = by_corner[corner]["setup_slack_ns"]
        values[f"hold_slack_{corner}_ns"] = by_corner[corner]["hold_slack_ns"]
    values["setup_slack_ns"] = worst(by_corner, "setup_slack_ns")
    values["hold_slack_ns"] = worst(by_corner, "hold_slack_ns")
    values["route_violations"] = route_violations(read(os.path.join(work, REPORTS, "5_route_drc.rpt")),
                                                  read(os.path.join(work, LOGS, "5_2_route.log")))
    values.update(layout(read(os.path.join(work, "area.log"))))
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kuras.flow WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
