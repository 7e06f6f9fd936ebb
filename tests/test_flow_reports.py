# ============================================================================
# test_flow_reports.py : stock flow metrics, known answers
# ============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from isasigma import flow_reports
from isasigma.tables import MeasurementError

FINAL = {
    "finish__timing__setup__ws":                1549.6,
    "finish__timing__hold__ws":                 0.296561,
    "finish__timing__setup__tns":               0,
    "finish__design__instance__count__stdcell": 691,
    "finish__design__instance__area__stdcell":  5237.52,
}

ROUTE = {
    "detailedroute__route__drc_errors__iter:0":  150,
    "detailedroute__route__drc_errors":          0,
    "detailedroute__antenna__violating__nets":   0,
    "detailedroute__antenna__violating__pins":   0,
}


def write_logs(folder, final=FINAL, route=ROUTE):
    (folder / flow_reports.FINAL_METRICS).write_text(json.dumps(final))
    (folder / flow_reports.ROUTE_METRICS).write_text(json.dumps(route))
    return folder


# ----------------------------------------------------------------------------
# Known flow run
# ----------------------------------------------------------------------------

def test_figures_of_known_run(tmp_path):
    figures = flow_reports.flow_figures(write_logs(tmp_path))
    assert figures["slack_ns"] == pytest.approx(0.296561)
    assert figures["violations"] == 0
    assert figures["cells"] == 691
    assert figures["area_um2"] == pytest.approx(5237.52)


def test_violations_add_drc_and_antenna():
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3,
                           "detailedroute__antenna__violating__nets": 2})
    assert flow_reports.violations(route) == 5


# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("setup, hold, worst", [
    (2.5, 0.4, 0.4),
    (0.4, 2.5, 0.4),
    (-0.2, 0.3, -0.2),
    (0.3, -0.2, -0.2),
])
def test_worst_slack_in_both_orders(setup, hold, worst):
    final = dict(FINAL, finish__timing__setup__ws=setup, finish__timing__hold__ws=hold)
    assert flow_reports.worst_slack(final) == pytest.approx(worst)


def test_corner_entry_below_the_summary_wins():
    final = dict(FINAL, **{"finish__timing__hold__ws__corner:fast": 0.05})
    assert flow_reports.worst_slack(final) == pytest.approx(0.05)


# ----------------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------------

def test_missing_final_metrics_fail(tmp_path):
    (tmp_path / flow_reports.ROUTE_METRICS).write_text(json.dumps(ROUTE))
    with pytest.raises(MeasurementError, match="missing"):
        flow_reports.flow_figures(tmp_path)


def test_missing_route_metrics_fail(tmp_path):
    (tmp_path / flow_reports.FINAL_METRICS).write_text(json.dumps(FINAL))
    with pytest.raises(MeasurementError, match="missing"):
        flow_reports.flow_figures(tmp_path)


def test_truncated_json_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / flow_reports.FINAL_METRICS).write_text('{"finish__timing__setup__ws": 15')
    with pytest.raises(MeasurementError, match="not JSON"):
        flow_reports.flow_figures(tmp_path)


def test_absent_hold_slack_fails(tmp_path):
    final = {key: value for key, value in FINAL.items() if key != "finish__timing__hold__ws"}
    with pytest.raises(MeasurementError, match="hold"):
        flow_reports.flow_figures(write_logs(tmp_path, final=final))


@pytest.mark.parametrize("value", ["N/A", None, float("inf"), True])
def test_slack_that_is_not_a_number_fails(value):
    with pytest.raises(MeasurementError, match="setup"):
        flow_reports.worst_slack(dict(FINAL, finish__timing__setup__ws=value))


def test_antenna_count_absent_fails():
    route = {key: value for key, value in ROUTE.items() if "antenna" not in key}
    with pytest.raises(MeasurementError, match="antenna"):
        flow_reports.violations(route)


def test_fractional_drc_count_fails():
    with pytest.raises(MeasurementError, match="count"):
        flow_reports.violations(dict(ROUTE, detailedroute__route__drc_errors=1.5))


# ----------------------------------------------------------------------------
# Corners asked for and timed
# ----------------------------------------------------------------------------

CONFIG = """export DESIGN_NAME = isasigma_cal
export CORNERS             = slow fast fast_cold
export SLOW_LIB_FILES      = slow.lib
"""

LOG = """OpenROAD
read_liberty -corner slow /lib/ss_n40C_1v60.lib
read_liberty -corner fast /lib/ff_100C_1v95.lib
read_liberty -corner fast_cold /lib/ff_n40C_1v95.lib
read_liberty -corner fast_cold /lib/extra.lib
"""


def test_corners_of_the_project_flow():
    config = Path(__file__).resolve().parents[1] / "rtl" / "flow" / "config.mk"
    assert flow_reports.configured_corners(config) == ["slow", "fast", "fast_cold"]


def test_corners_read_back(tmp_path):
    (tmp_path / "config.mk").write_text(CONFIG)
    (tmp_path / "6_report.log").write_text(LOG)
    assert flow_reports.configured_corners(tmp_path / "config.mk") == ["slow", "fast", "fast_cold"]
    assert flow_reports.timed_corners(tmp_path / "6_report.log") == ["slow", "fast", "fast_cold"]


def test_log_without_a_corner_fails(tmp_path):
    (tmp_path / "6_report.log").write_text("read_liberty /lib/tt_025C_1v80.lib\n")
    with pytest.raises(MeasurementError, match="no Liberty"):
        flow_reports.timed_corners(tmp_path / "6_report.log")
    with pytest.raises(MeasurementError, match="missing"):
        flow_reports.timed_corners(tmp_path / "none.log")


@pytest.mark.parametrize("text", ["export DESIGN_NAME = x\n", "export CORNERS =\n", CONFIG + "CORNERS = slow\n"])
def test_config_without_one_corner_list_fails(tmp_path, text):
    (tmp_path / "config.mk").write_text(text)
    with pytest.raises(MeasurementError, match="CORNERS"):
        flow_reports.configured_corners(tmp_path / "config.mk")


@pytest.mark.parametrize("setup, hold, corner, worst", [
    (2.5, 0.4, 0.15, 0.15),
    (2.5, 0.15, 0.4, 0.15),
])
def test_worst_of_summary_and_corner_in_both_orders(setup, hold, corner, worst):
    final = dict(FINAL, finish__timing__setup__ws=setup, finish__timing__hold__ws=hold,
                 **{"finish__timing__hold__ws__corner:fast_cold": corner})
    assert flow_reports.worst_slack(final) == pytest.approx(worst)
