# ----------------------------------------------------------------------------
# test_ctrl_flow.py   Figures of the controller flow from its JSON metrics
# ----------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ctrl_flow", ROOT / "tools" / "ctrl_flow.py")
ctrl_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctrl_flow)


def report(setup_slow=7.65, hold_slow=1.0, setup_fast=9.24, hold_fast=0.25):
    return {
        "finish__design__instance__count__stdcell": 127,
        "finish__design__instance__count__class:tap_cell": 30,
        "finish__design__core__area": 2432.33,
        "ctrl__slack_setup_slow": setup_slow,
        "ctrl__slack_hold_slow": hold_slow,
        "ctrl__slack_setup_fast": setup_fast,
        "ctrl__slack_hold_fast": hold_fast,
    }


def write(folder, route, metrics):
    route_path, report_path = folder / "5_2_route.json", folder / "6_report.json"
    route_path.write_text(route if isinstance(route, str) else json.dumps(route))
    report_path.write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    return route_path, report_path


ROUTE = {"detailedroute__route__drc_errors__iter:0": 8, "detailedroute__route__drc_errors": 0}


# == Worse of setup and hold =================================================

def test_hold_worse_than_setup(tmp_path):
    found = ctrl_flow.figures(*write(tmp_path, ROUTE, report()))
    assert found["route_violations"] == 0
    assert found["slack_slow_ns"] == pytest.approx(1.0)
    assert found["slack_fast_ns"] == pytest.approx(0.25)
    assert found["setup_slack_slow_ns"] == pytest.approx(7.65)
    assert found["cell_count"] == 97
    assert found["core_area_um2"] == pytest.approx(2432.33)


def test_setup_worse_than_hold(tmp_path):
    metrics = report(setup_slow=-0.3, hold_slow=0.4, setup_fast=0.1, hold_fast=0.2)
    found = ctrl_flow.figures(*write(tmp_path, ROUTE, metrics))
    assert found["slack_slow_ns"] == pytest.approx(-0.3)
    assert found["slack_fast_ns"] == pytest.approx(0.1)


def test_violations_counted(tmp_path):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3})
    assert ctrl_flow.figures(*write(tmp_path, route, report()))["route_violations"] == 3


def test_printed_names(tmp_path, capsys):
    ctrl_flow.print_figures(ctrl_flow.figures(*write(tmp_path, ROUTE, report())))
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in lines
    assert "slack_slow_ns = 1.0000" in lines
    assert "slack_fast_ns = 0.2500" in lines


# == Missing or garbled metrics ==============================================

@pytest.mark.parametrize("key", sorted(report()))
def test_missing_report_key_fails(tmp_path, key):
    metrics = report()
    del metrics[key]
    with pytest.raises(ctrl_flow.FlowError, match=key):
        ctrl_flow.figures(*write(tmp_path, ROUTE, metrics))


def test_missing_route_key_fails(tmp_path):
    route = {"detailedroute__route__drc_errors__iter:0": 8}
    with pytest.raises(ctrl_flow.FlowError, match="drc_errors"):
        ctrl_flow.figures(*write(tmp_path, route, report()))


@pytest.mark.parametrize("text", ['{"ctrl__slack_setup_slow": 1.0,', "", "slack 1.0"])
def test_garbled_report_fails(tmp_path, text):
    with pytest.raises(ctrl_flow.FlowError, match="not JSON"):
        ctrl_flow.figures(*write(tmp_path, ROUTE, text))


@pytest.mark.parametrize("value", [None, "0.25", float("nan"), True])
def test_non_number_fails(tmp_path, value):
    with pytest.raises(ctrl_flow.FlowError, match="not a finite number"):
        ctrl_flow.figures(*write(tmp_path, ROUTE, report(hold_fast=value)))


def test_fractional_violations_fail(tmp_path):
    route = {"detailedroute__route__drc_errors": 0.5}
    with pytest.raises(ctrl_flow.FlowError, match="not a count"):
        ctrl_flow.figures(*write(tmp_path, route, report()))


def test_missing_file_fails(tmp_path):
    route_path, report_path = write(tmp_path, ROUTE, report())
    report_path.unlink()
    with pytest.raises(ctrl_flow.FlowError, match="cannot read"):
        ctrl_flow.figures(route_path, report_path)


def test_list_instead_of_object_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="has no"):
        ctrl_flow.figures(*write(tmp_path, ROUTE, "[1, 2]"))
