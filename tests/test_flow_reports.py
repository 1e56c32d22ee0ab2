import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("run_flow", ROOT / "scripts" / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

# flow_closure.rpt, flow_route.json and flow_report.json are trimmed from a run of
# scripts/flow/run_flow.py on the controller. Every other case changes one value
# or line of those.


def make_run(folder, closure="flow_closure.rpt", route="flow_route.json", report="flow_report.json"):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    for case, target in ((closure, reports / "6_finish_closure.rpt"),
                         (route, logs / "5_2_route.json"), (report, logs / "6_report.json")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return reports, logs


# KNOWN ANSWER
def test_figures_of_a_run(tmp_path):
    values, slack = run_flow.figures(*make_run(tmp_path))
    assert values == {
        "setup_slack_ns": pytest.approx(1.3276, abs=1e-6),
        "hold_slack_ns": pytest.approx(0.1594, abs=1e-6),
        "violations": 0,
        "cell_count": 1465 - 313,
        "core_area_um2": pytest.approx(22846.9),
        "design_area_um2": pytest.approx(13035.0),
    }
    assert slack[("hold_slack", "slow")] == pytest.approx(0.6347, abs=1e-6)


def test_negative_slack_stays_negative(tmp_path):
    values, _ = run_flow.figures(*make_run(tmp_path, closure="flow_closure_negative.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(-0.2140, abs=1e-6)


def test_violations_add_up(tmp_path):
    values, _ = run_flow.figures(*make_run(tmp_path, closure="flow_closure_unrouted.rpt",
                                           route="flow_route_errors.json"))
    assert values["violations"] == 3 + 2 + 1


# WORST CORNER
# The other corner is 0.48 ns better in both checks, so a pick of the better or of
# a fixed corner fails in one of the two orders.
@pytest.mark.parametrize("closure, setup_corner, hold_corner", [
    ("flow_closure.rpt", "slow", "fast"),
    ("flow_closure_swapped.rpt", "fast", "slow"),
])
def test_worse_corner_in_either_order(tmp_path, closure, setup_corner, hold_corner):
    values, slack = run_flow.figures(*make_run(tmp_path, closure=closure))
    assert values["setup_slack_ns"] == pytest.approx(1.3276, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.1594, abs=1e-6)
    assert slack[("setup_slack", setup_corner)] == pytest.approx(1.3276, abs=1e-6)
    assert slack[("hold_slack", hold_corner)] == pytest.approx(0.1594, abs=1e-6)


# BROKEN INPUTS
@pytest.mark.parametrize("missing", ["closure", "route", "report"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(run_flow.FlowError, match="cannot read"):
        run_flow.figures(*make_run(tmp_path, **{missing: None}))


def test_missing_corner_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="no setup_slack fast, hold_slack fast"):
        run_flow.figures(*make_run(tmp_path, closure="flow_closure_no_fast.rpt"))


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="slack '0.15.94' is not a number"):
        run_flow.figures(*make_run(tmp_path, closure="flow_closure_garbled.rpt"))


def test_missing_metric_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="no detailedroute__antenna__violating__nets"):
        run_flow.figures(*make_run(tmp_path, route="flow_route_no_antenna.json"))


def test_garbled_metric_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="finish__design__core__area = '22846.9' is not a number"):
        run_flow.figures(*make_run(tmp_path, report="flow_report_garbled.json"))


@pytest.mark.parametrize("line, message", [
    ("setup_slack slow 1e30", "no constrained path"),
    ("setup_slack slow nan", "no constrained path"),
    ("unrouted_nets -1", "not a whole number"),
    ("setup_slack slow 1.3276 ns", "unexpected line"),
    ("setup_slack typical 1.3276", "unexpected line"),
    ("setup_slack slow 1.3276\nsetup_slack slow 1.5", "given twice"),
])
def test_bad_closure_lines_fail(tmp_path, line, message):
    path = tmp_path / "6_finish_closure.rpt"
    path.write_text(line + "\n" + (CASES / "flow_closure.rpt").read_text())
    with pytest.raises(run_flow.FlowError, match=message):
        run_flow.read_closure(path)
