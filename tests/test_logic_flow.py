# ---------------------------------------------------------------------------
# test_logic_flow.py : figures read from the trim register's flow reports
# ---------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
SPEC  = importlib.util.spec_from_file_location("flow", ROOT / "logic" / "flow.py")
flow  = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def slack_report(sections):
    """A slack_only report with (corner, delay, {group: slack}) sections."""
    lines = []
    for corner, delay, groups in sections:
        lines += [f"corner {corner} {delay}", "Group                                    Slack",
                  "----------------------------------------------"]
        lines += [f"{group:<38} {slack:8.4f}" for group, slack in groups.items()]
        lines.append("")
    return "\n".join(lines)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def metrics(tmp_path, name, values):
    return write(tmp_path, name, json.dumps(values))


# ---------------------------------------------------------------------------
# Slack by corner
# ---------------------------------------------------------------------------

def test_corner_slacks_known_report():
    worst = flow.corner_slacks(CASES / "corner_slack.rpt")
    assert worst["slow", "max"] == pytest.approx(39.4981)
    assert worst["slow", "min"] == pytest.approx(0.5486)
    assert worst["fast", "max"] == pytest.approx(39.6826)
    assert worst["fast", "min"] == pytest.approx(0.1991)


def test_worst_slacks_known_report():
    worst, _ = flow.worst_slacks(CASES / "corner_slack.rpt", CASES / "report.json")
    assert worst["setup"] == pytest.approx(39.4981)
    assert worst["hold"] == pytest.approx(0.1991)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(tmp_path, order):
    low, high = order
    sections = [(low, "max", {"strobe": 1.5}), (low, "min", {"strobe": 0.3}),
                (high, "max", {"strobe": 2.5}), (high, "min", {"strobe": -0.2})]
    report = write(tmp_path, "slack.rpt", slack_report(sections))
    stock = metrics(tmp_path, "report.json", {"finish__timing__setup__ws": 1.5, "finish__timing__hold__ws": -0.2})
    worst, _ = flow.worst_slacks(report, stock)
    assert worst == {"setup": pytest.approx(1.5), "hold": pytest.approx(-0.2)}


@pytest.mark.parametrize("groups", [{"asynchronous": 3.0, "strobe": -1.25}, {"strobe": -1.25, "asynchronous": 3.0}])
def test_worst_group_in_both_orders(tmp_path, groups):
    sections = [(corner, delay, groups) for corner in ("slow", "fast") for delay in ("max", "min")]
    worst = flow.corner_slacks(write(tmp_path, "slack.rpt", slack_report(sections)))
    assert set(worst.values()) == {-1.25}


def test_missing_corner_fails(tmp_path):
    sections = [("slow", "max", {"strobe": 1.0}), ("slow", "min", {"strobe": 0.1}), ("fast", "max", {"strobe": 1.0})]
    with pytest.raises(flow.FlowError, match="no min slack at corner fast"):
        flow.corner_slacks(write(tmp_path, "slack.rpt", slack_report(sections)))


def test_empty_section_fails(tmp_path):
    sections = [(corner, delay, {"strobe": 1.0}) for corner in ("slow", "fast") for delay in ("max", "min")]
    sections[1] = ("slow", "min", {})
    with pytest.raises(flow.FlowError, match="no min slack at corner slow"):
        flow.corner_slacks(write(tmp_path, "slack.rpt", slack_report(sections)))


def test_repeated_section_fails(tmp_path):
    sections = [(corner, delay, {"strobe": 1.0}) for corner in ("slow", "fast") for delay in ("max", "min")]
    sections.append(("fast", "min", {"strobe": 2.0}))
    with pytest.raises(flow.FlowError, match="repeated"):
        flow.corner_slacks(write(tmp_path, "slack.rpt", slack_report(sections)))


@pytest.mark.parametrize("line", ["strobe                                 nan", "strobe 1.0 (MET)", "No paths found."])
def test_garbled_line_fails(tmp_path, line):
    text = (CASES / "corner_slack.rpt").read_text().replace("strobe                                  0.1991", line)
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.corner_slacks(write(tmp_path, "slack.rpt", text))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.corner_slacks(tmp_path / "6_corner_slack.rpt")


def test_disagreement_with_stock_metric_fails(tmp_path):
    stock = metrics(tmp_path, "report.json", {"finish__timing__setup__ws": 39.4981, "finish__timing__hold__ws": 0.399})
    with pytest.raises(flow.FlowError, match="hold slack"):
        flow.worst_slacks(CASES / "corner_slack.rpt", stock)


def test_missing_stock_metric_fails(tmp_path):
    stock = metrics(tmp_path, "report.json", {"finish__timing__setup__ws": 39.4981})
    with pytest.raises(flow.FlowError, match="no metric finish__timing__hold__ws"):
        flow.worst_slacks(CASES / "corner_slack.rpt", stock)


# ---------------------------------------------------------------------------
# Routing violations
# ---------------------------------------------------------------------------

def test_route_violations_known_log():
    assert flow.route_violations(CASES / "route.log", CASES / "route.json") == (0, 0)


def test_last_pass_counts(tmp_path):
    log = write(tmp_path, "route.log", (CASES / "route.log").read_text().replace("violations = 0.", "violations = 3."))
    values = json.loads((CASES / "route.json").read_text())
    values["detailedroute__route__drc_errors"] = 3
    values["detailedroute__antenna__violating__nets"] = 2
    assert flow.route_violations(log, metrics(tmp_path, "route.json", values)) == (3, 2)


def test_log_against_metric_fails(tmp_path):
    values = json.loads((CASES / "route.json").read_text())
    values["detailedroute__route__drc_errors"] = 7
    with pytest.raises(flow.FlowError, match="7 DRC errors against 0"):
        flow.route_violations(CASES / "route.log", metrics(tmp_path, "route.json", values))


def test_log_without_count_fails(tmp_path):
    log = write(tmp_path, "route.log", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log, CASES / "route.json")


def test_antenna_check_not_run_fails(tmp_path):
    values = json.loads((CASES / "route.json").read_text())
    values["detailedroute__antenna__violating__nets"] = -1
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_violations(CASES / "route.log", metrics(tmp_path, "route.json", values))


@pytest.mark.parametrize("value", [None, "0", True, float("nan")])
def test_garbled_metric_fails(tmp_path, value):
    path = write(tmp_path, "route.json", json.dumps({"detailedroute__route__drc_errors": value}))
    with pytest.raises(flow.FlowError):
        flow.metric(path, "detailedroute__route__drc_errors")


def test_unreadable_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.metric(write(tmp_path, "route.json", "{ detailedroute"), "detailedroute__route__drc_errors")


# ---------------------------------------------------------------------------
# Synthesized netlist
# ---------------------------------------------------------------------------

def test_netlist_loses_attributes_only(tmp_path):
    target = tmp_path / "ishrms_trim.v"
    flow.clean_netlist(CASES / "netlist.v", target)
    text = target.read_text()
    assert "(*" not in text and "/work/" not in text
    assert "module ishrms_trim(reset_n, load, data, code);" in text
    assert ".RESET_B(reset_n)" in text
    kept = [line for line in (CASES / "netlist.v").read_text().splitlines() if "(*" not in line]
    assert text.splitlines() == kept


def test_netlist_without_module_fails(tmp_path):
    source = write(tmp_path, "1_2_yosys.v", "module other(a);\nendmodule\n")
    with pytest.raises(flow.FlowError, match="no module ishrms_trim"):
        flow.clean_netlist(source, tmp_path / "ishrms_trim.v")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.clean_netlist(tmp_path / "1_2_yosys.v", tmp_path / "ishrms_trim.v")
