# Figures of the routed logic

import json
import math
import os
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA prints 1e30 where no path is constrained
NO_PATH_NS = 1e6

TIMING_LINE = re.compile(r"^flow_timing (\S+) (\S+) (\S+)$")
DRC_ENTRY = re.compile(r"^\s*violation type:\s*\S")
DERATES = (
    re.compile(r"^set_timing_derate -early 0\.95(00)?$", re.M),
    re.compile(r"^set_timing_derate -late 1\.05(00)?$", re.M),
)


class FlowReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"missing file {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: not a finite number: {text!r}")
    return value


def parse_json(text, what):
    """A JSON object of the flow's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{what} are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{what} are not a JSON object")
    return metrics


def parse_timing(text):
    """Worst slack in ns for each corner and check, from final_timing.tcl's lines."""
    slacks = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line == "flow_timing done":
            done = True
            continue
        if not line.startswith("flow_timing"):
            continue
        match = TIMING_LINE.match(line)
        if not match:
            raise FlowReportError(f"unparsed timing line: {line!r}")
        corner, check, number = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowReportError(f"unknown corner or check: {line!r}")
        value = parse_number(number, f"{check} slack at {corner}")
        if abs(value) >= NO_PATH_NS:
            raise FlowReportError(f"no constrained path for {check} at {corner}")
        if (corner, check) in slacks:
            raise FlowReportError(f"{check} slack at {corner} printed twice")
        slacks[(corner, check)] = value
    if not done:
        raise FlowReportError("the timing session did not finish")
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowReportError(f"no {check} slack at {corner}")
    return slacks


def worst(slacks, check):
    """The worse (smaller) slack of the two corners for one check."""
    return min(slacks[(corner, check)] for corner in CORNERS)


def count_drc(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if DRC_ENTRY.match(line):
            count += 1
    if count == 0 and text.strip():
        raise FlowReportError("the DRC report has text but no violation entries")
    return count


def route_errors(text):
    """The detailed router's own count of violations after its last iteration."""
    value = parse_json(text, "route metrics").get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowReportError(f"route metrics have no DRC count: {value!r}")
    return value


def violations(drc_report, route_metrics):
    """Routing violations, the report's count checked against the router's."""
    listed = count_drc(read_text(drc_report))
    counted = route_errors(read_text(route_metrics))
    if listed != counted:
        raise FlowReportError(f"DRC report lists {listed} violations, the router counted {counted}")
    return listed


def check_derate(sdc_text):
    """Fail unless the final SDC carries the 5 % derate, early and late."""
    for pattern in DERATES:
        if not pattern.search(sdc_text):
            raise FlowReportError(f"the final SDC lacks the derate ({pattern.pattern})")


def design_figures(text):
    """Cell count, cell area in um^2 and utilisation in percent from the final metrics."""
    metrics = parse_json(text, "final metrics")
    keys = {
        "cells": "finish__design__instance__count__stdcell",
        "area_um2": "finish__design__instance__area__stdcell",
        "utilisation": "finish__design__instance__utilization__stdcell",
    }
    figures = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowReportError(f"final metrics have no {key}")
        figures[name] = float(value)
    figures["utilisation_pct"] = 100.0 * figures.pop("utilisation")
    return figures
