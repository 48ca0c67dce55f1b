"""Tests of the report parsing in scripts/flow.py."""
import pytest
from conftest import ROOT, load_script


flow = load_script("scripts/flow.py", "khomet_flow")
CASES = ROOT / "tests" / "cases" / "flow"

KNOWN = {
    "setup_slack_slow_ns": 17.4736,
    "hold_slack_slow_ns": 0.4439,
    "setup_slack_fast_ns": 18.4821,
    "hold_slack_fast_ns": 0.1853,
}


def timing_logs():
    return {corner: (CASES / f"timing_{corner}.log").read_text() for corner in ["slow", "fast"]}


# corner timing logs

def test_corner_slacks_known_answer():
    assert flow.corner_slacks(timing_logs()) == KNOWN


def test_corner_slacks_any_order_of_corners():
    logs = timing_logs()
    assert flow.corner_slacks({"fast": logs["fast"], "slow": logs["slow"]}) == KNOWN


def test_corner_slacks_follow_their_log():
    logs = timing_logs()
    swapped = flow.corner_slacks({"slow": logs["fast"], "fast": logs["slow"]})
    assert swapped["setup_slack_slow_ns"] == KNOWN["setup_slack_fast_ns"]
    assert swapped["hold_slack_slow_ns"] == KNOWN["hold_slack_fast_ns"]
    assert swapped["setup_slack_fast_ns"] == KNOWN["setup_slack_slow_ns"]
    assert swapped["hold_slack_fast_ns"] == KNOWN["hold_slack_slow_ns"]


def test_corner_slacks_any_order_of_lines():
    logs = {corner: "\n".join(reversed(text.splitlines())) for corner, text in timing_logs().items()}
    assert flow.corner_slacks(logs) == KNOWN


@pytest.mark.parametrize("corners", [["slow"], ["fast"], ["slow", "fast", "typical"], ["slow", "typ"]])
def test_corner_slacks_need_both_corners(corners):
    logs = timing_logs()
    texts = {corner: logs.get(corner, logs["slow"]) for corner in corners}
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(texts)


@pytest.mark.parametrize("name", ["setup_slack_ns", "hold_slack_ns"])
def test_corner_slack_missing_fails(name):
    logs = timing_logs()
    logs["fast"] = "\n".join(line for line in logs["fast"].splitlines()
                             if not line.startswith(name))
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(logs)


def test_corner_slack_twice_fails():
    logs = timing_logs()
    logs["slow"] += "setup_slack_ns = 3.0\n"
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(logs)


@pytest.mark.parametrize("value", ["", "abc", "0.44 ns", "inf", "nan", "1e+30", "-1e30", "INF"])
def test_corner_slack_garbled_fails(value):
    logs = timing_logs()
    logs["slow"] = logs["slow"].replace("hold_slack_ns = 0.4439", f"hold_slack_ns = {value}")
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(logs)


def test_empty_timing_log_fails():
    with pytest.raises(flow.BenchError):
        flow.corner_slacks({"slow": "", "fast": timing_logs()["fast"]})


def test_negative_slack_is_read():
    logs = timing_logs()
    logs["fast"] = logs["fast"].replace("hold_slack_ns = 0.1853", "hold_slack_ns = -0.0210")
    assert flow.corner_slacks(logs)["hold_slack_fast_ns"] == -0.021


# detailed route metrics

def route_text():
    return (CASES / "route_metrics.json").read_text()


def test_route_violations_known_answer():
    assert flow.route_violations(route_text()) == 0


def test_route_violations_add_drc_and_antenna():
    text = route_text()
    text = text.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 3')
    text = text.replace('"detailedroute__antenna__violating__nets": 0',
                        '"detailedroute__antenna__violating__nets": 2')
    assert flow.route_violations(text) == 5


def test_route_violations_ignore_early_iterations():
    assert '"detailedroute__route__drc_errors__iter:0": 92' in route_text()
    assert flow.route_violations(route_text()) == 0


@pytest.mark.parametrize("key", flow.ROUTE_METRICS)
def test_route_metric_missing_fails(key):
    text = route_text().replace(f'"{key}":', '"renamed":')
    with pytest.raises(flow.BenchError):
        flow.route_violations(text)


@pytest.mark.parametrize("value", ['"0"', "-1", "0.5", "null", "true"])
def test_route_metric_garbled_fails(value):
    text = route_text().replace('"detailedroute__route__drc_errors": 0',
                                f'"detailedroute__route__drc_errors": {value}')
    with pytest.raises(flow.BenchError):
        flow.route_violations(text)


@pytest.mark.parametrize("text", ["", "not json", "[0, 0]", '{"detailedroute__route__drc_errors": 0'])
def test_route_metrics_not_a_table_fail(text):
    with pytest.raises(flow.BenchError):
        flow.route_violations(text)
