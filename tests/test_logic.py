# ----------------------------------------------------------------------------
# test_logic.py  readers of the logic's benches and of the flow's reports
# ----------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from pelwideband import logic
from pelwideband.logic import LogicError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---- bench output ------------------------------------------------------------

def test_figures_known_answer():
    assert logic.figures(case("logic_tb_known.log"), ("failures", "checks")) == {"failures": 2, "checks": 165}


def test_figures_missing_line():
    with pytest.raises(LogicError, match="no 'failures = N' line"):
        logic.figures(case("logic_tb_missing.log"), ("failures", "checks"))


def test_figures_garbled_line():
    with pytest.raises(LogicError, match="garbled"):
        logic.figures(case("logic_tb_garbled.log"), ("failures", "checks"))


def test_figures_printed_twice():
    with pytest.raises(LogicError, match="2 times"):
        logic.figures("failures = 0\nfailures = 3\nchecks = 4\n", ("failures", "checks"))


def test_simulated_bench_with_garbled_figure(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus is not installed: the logic's benches cannot run")
    with pytest.raises(LogicError, match="garbled"):
        logic.simulate(CASES / "logic_bench_garbled.sv", "failures", "checks", tmp_path)


# ---- flow reports ------------------------------------------------------------

def test_worst_slack_slow_corner_worse():
    sections = logic.corner_slack(case("logic_slack_slow_worse.rpt"))
    assert sections["fast"] == {"setup_slack_ns": 79.0274, "hold_slack_ns": 0.1842}
    assert logic.worst_slack(sections) == {"setup_slack_ns": 77.4754, "hold_slack_ns": 0.1531}


def test_worst_slack_fast_corner_worse():
    sections = logic.corner_slack(case("logic_slack_fast_worse.rpt"))
    assert logic.worst_slack(sections) == {"setup_slack_ns": -0.25, "hold_slack_ns": -0.041}


@pytest.mark.parametrize("name", ["logic_slack_no_fast.rpt", "logic_slack_no_hold.rpt"])
def test_corner_report_with_a_missing_section(name):
    with pytest.raises(LogicError, match="no "):
        logic.corner_slack(case(name))


def test_corner_report_garbled_and_empty():
    with pytest.raises(LogicError, match="garbled"):
        logic.corner_slack(case("logic_slack_slow_worse.rpt").replace("0.1531", "0.15.31"))
    with pytest.raises(LogicError):
        logic.corner_slack("")


def test_route_violations_known_answer():
    metrics = json.loads(case("logic_route_metrics.json"))
    assert logic.route_violations(metrics, case("logic_route_drc.rpt")) == 2
    assert logic.route_violations({"detailedroute__route__drc_errors": 0}, "") == 0


def test_route_violations_missing_or_disagreeing():
    metrics = json.loads(case("logic_route_metrics.json"))
    with pytest.raises(LogicError, match="no violation count"):
        logic.route_violations({key: value for key, value in metrics.items() if "iter" in key})
    with pytest.raises(LogicError, match="lists 0 violations"):
        logic.route_violations(metrics, "")


def test_derates_read_and_required():
    text = case("logic_final.sdc")
    assert logic.derates(text) == {"early": 0.95, "late": 1.05}
    with pytest.raises(LogicError, match="late"):
        logic.derates(text.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(LogicError, match="early"):
        logic.derates(text.replace("-early 0.9500", "-early 0.9700"))


def test_read_flow_fails_without_reports(tmp_path):
    with pytest.raises(LogicError, match="wrote no"):
        logic.read_flow(tmp_path)


def flow_tree(root, slack="logic_slack_slow_worse.rpt"):
    """A finished flow's reports, as the stock flow lays them out, from the hand-written cases."""
    base = ("sky130hd", "sar_fsm", "base")
    files = {
        ("results", "6_final.sdc"): "logic_final.sdc",
        ("reports", "6_corner_slack.rpt"): slack,
        ("reports", "5_route_drc.rpt"): "logic_route_drc.rpt",
        ("logs", "6_report.json"): "logic_finish_metrics.json",
        ("logs", "5_2_route.json"): "logic_route_metrics.json",
    }
    for (kind, name), source in files.items():
        folder = Path(root, kind, *base)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(case(source))


def test_read_flow_known_answer(tmp_path):
    flow_tree(tmp_path)
    assert logic.read_flow(tmp_path) == {"setup_slack_ns": 77.4754, "hold_slack_ns": 0.1531, "route_violations": 2}


def test_read_flow_corner_report_against_metrics(tmp_path):
    flow_tree(tmp_path, slack="logic_slack_fast_worse.rpt")
    with pytest.raises(LogicError, match="disagrees"):
        logic.read_flow(tmp_path)
