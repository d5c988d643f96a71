#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_report.py                    routing and timing figures of the flow
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"
STA_LINE = re.compile(r"^flow_sta (\w+)(?: (\S+))?$")

# worst_slack prints a huge value when no path is timed at all
NO_PATH_NS = 1e6


class FlowReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def route_violations(metrics_path, drc_report_path):
    """Violations left after detailed routing.

    The count comes from the router's metrics, and its DRC report must list
    exactly as many violations.
    """
    try:
        with open(metrics_path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowReportError(f"{metrics_path}: {error}")
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{metrics_path}: no count under {ROUTE_METRIC}")

    if not os.path.isfile(drc_report_path):
        raise FlowReportError(f"{drc_report_path}: no DRC report")
    with open(drc_report_path) as handle:
        listed = sum(1 for line in handle if line.strip().startswith("violation type"))
    if listed != value:
        raise FlowReportError(
            f"router metrics give {value} violations, its report lists {listed}")
    return value


# ------------------------------------------------------------------------------
# Static timing
# ------------------------------------------------------------------------------

def sta_figures(lines, corner):
    """Worst setup and hold slack (ns) from the log of sta_corner.tcl."""
    found = {}
    for line in lines:
        match = STA_LINE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    if "end" not in found:
        raise FlowReportError(f"{corner}: timing run did not reach its end")
    if found.get("corner") != corner:
        raise FlowReportError(f"{corner}: log is of corner {found.get('corner')}")

    try:
        unannotated = int(found["unannotated_loaded_drivers"])
        setup = float(found["setup_slack_ns"])
        hold = float(found["hold_slack_ns"])
    except (KeyError, ValueError) as error:
        raise FlowReportError(f"{corner}: unread timing figure ({error})")
    if unannotated:
        raise FlowReportError(f"{corner}: {unannotated} loaded drivers have no parasitics")
    for name, value in (("setup", setup), ("hold", hold)):
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowReportError(f"{corner}: no {name} path timed")
    return setup, hold


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise FlowReportError(f"{path}: {error}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--sta-slow", required=True)
    parser.add_argument("--sta-fast", required=True)
    args = parser.parse_args()

    try:
        violations = route_violations(args.route_metrics, args.drc_report)
        slacks = {corner: sta_figures(read_lines(getattr(args, f"sta_{corner}")), corner)
                  for corner in CORNERS}
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
