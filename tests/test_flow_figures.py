# =============================================================================
# test_flow_figures.py        reader of the flow's route and slack reports
# =============================================================================

import json
import os
import subprocess
import sys

import pytest

import flow_figures

ROOT = os.path.join(os.path.dirname(__file__), "..")
SLACK = """# worst slack in ns, routed parasitics, SDC derates
slow   setup 104.8144
slow   hold  0.8628
fast   setup 106.2094
fast   hold  0.0925
"""


def work(folder, slack=SLACK, route=None, final=True):
    """A flow folder with the three files the reader takes."""
    design = os.path.join(*flow_figures.DESIGN.split(os.sep))
    for kind in ("logs", "reports", "results"):
        os.makedirs(folder / kind / design, exist_ok=True)
    if route is None:
        route = {"detailedroute__route__drc_errors": 0,
                 "detailedroute__antenna__violating__nets": 0}
    (folder / "logs" / design / "5_2_route.json").write_text(json.dumps(route))
    if slack is not None:
        (folder / "reports" / design / "6_corner_slack.rpt").write_text(slack)
    if final:
        (folder / "results" / design / "6_final.odb").write_text("")
    return folder


def run(folder):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_figures.py"), str(folder)],
                            capture_output=True, text=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: float(value) for name, value in values.items()}


def test_worst_of_setup_and_hold_at_each_corner(tmp_path):
    code, values = run(work(tmp_path))
    assert code == 0
    assert values == {"route_violations": 0, "slack_slow_ns": 0.8628, "slack_fast_ns": 0.0925}


def test_negative_slack_is_kept(tmp_path):
    code, values = run(work(tmp_path, slack=SLACK.replace("106.2094", "-0.3100")))
    assert code == 0
    assert values["slack_fast_ns"] == pytest.approx(-0.31)


def test_drc_errors_and_antenna_nets_add_up(tmp_path):
    route = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    code, values = run(work(tmp_path, route=route))
    assert code == 0
    assert values["route_violations"] == 5


@pytest.mark.parametrize("slack", [
    None,
    "",
    SLACK.replace("fast   hold  0.0925\n", ""),
    SLACK.replace("0.0925", "INF"),
    SLACK.replace("0.0925", "1e+30"),
    SLACK.replace("0.0925", "n/a"),
    SLACK + "fast   hold  0.2000\n",
    SLACK + "typ    setup 100.0\n",
    SLACK.replace("slow   setup 104.8144", "slow setup"),
])
def test_missing_or_garbled_slack_report_fails(tmp_path, slack):
    code, values = run(work(tmp_path, slack=slack))
    assert code != 0 and not values


@pytest.mark.parametrize("route", [
    {},
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    [],
])
def test_missing_or_garbled_route_count_fails(tmp_path, route):
    code, values = run(work(tmp_path, route=route))
    assert code != 0 and not values


def test_unfinished_flow_fails(tmp_path):
    code, values = run(work(tmp_path, final=False))
    assert code != 0 and not values


def test_unreadable_route_metrics_fail(tmp_path):
    folder = work(tmp_path)
    (folder / "logs" / flow_figures.DESIGN / "5_2_route.json").write_text("{not json")
    code, values = run(folder)
    assert code != 0 and not values
