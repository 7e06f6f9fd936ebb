# ============================================================================
# flow_reports.py : figures from the stock flow's metrics
# ============================================================================

import json
import math
import re
from pathlib import Path

from .tables import MeasurementError

FINAL_METRICS = "6_report.json"
ROUTE_METRICS = "5_2_route.json"
FINAL_LOG     = "6_report.log"

SETUP_SLACK    = "finish__timing__setup__ws"
HOLD_SLACK     = "finish__timing__hold__ws"
ROUTE_DRC      = "detailedroute__route__drc_errors"
ANTENNA_NETS   = "detailedroute__antenna__violating__nets"
CELL_COUNT     = "finish__design__instance__count__stdcell"
CELL_AREA      = "finish__design__instance__area__stdcell"


def read_metrics(path):
    """The metrics that one flow step wrote, as a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{path} holds no table of metrics")
    return metrics


def number(metrics, key, source="metrics"):
    if key not in metrics:
        raise MeasurementError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{source} gives {key} as {value!r}, not a finite number")
    return float(value)


def count(metrics, key, source="metrics"):
    value = number(metrics, key, source)
    if value != int(value) or value < 0:
        raise MeasurementError(f"{source} gives {key} as {value!r}, not a count")
    return int(value)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst_slack(final, source="final metrics"):
    """Worst of setup and hold slack in ns.

    The stock metrics already take the worst over every loaded corner. Any
    per-corner entries that a flow adds are folded in as well.
    """
    slacks = [number(final, SETUP_SLACK, source), number(final, HOLD_SLACK, source)]
    for key in final:
        if key.startswith((SETUP_SLACK + "__", HOLD_SLACK + "__")):
            slacks.append(number(final, key, source))
    return min(slacks)


def violations(route, source="route metrics"):
    """Detailed-routing DRC count plus nets that break the antenna rule."""
    return count(route, ROUTE_DRC, source) + count(route, ANTENNA_NETS, source)


def flow_figures(log_folder):
    """Slack, violations, cell count and area from a flow's log folder."""
    log_folder = Path(log_folder)
    final = read_metrics(log_folder / FINAL_METRICS)
    route = read_metrics(log_folder / ROUTE_METRICS)
    return {
        "slack_ns":   worst_slack(final, FINAL_METRICS),
        "violations": violations(route, ROUTE_METRICS),
        "cells":      count(final, CELL_COUNT, FINAL_METRICS),
        "area_um2":   number(final, CELL_AREA, FINAL_METRICS),
    }


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def configured_corners(config):
    """Corner names that the flow settings ask for, in their order."""
    config = Path(config)
    if not config.is_file():
        raise MeasurementError(f"{config} is missing")
    found = re.findall(r"^\s*(?:export\s+)?CORNERS\s*[:?]?=\s*(.*?)\s*$", config.read_text(), re.MULTILINE)
    if len(found) != 1 or not found[0].split():
        raise MeasurementError(f"{config} does not set CORNERS exactly once")
    return found[0].split()


def timed_corners(log):
    """Corner names that a flow step loaded Liberty for, in their order."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    corners = []
    for name in re.findall(r"^read_liberty\s+-corner\s+(\S+)\s", log.read_text(), re.MULTILINE):
        if name not in corners:
            corners.append(name)
    if not corners:
        raise MeasurementError(f"{log} loads no Liberty for a named corner")
    return corners
