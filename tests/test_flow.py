# ------------------------------------------------------------------------------
# test_flow.py    reading the OpenROAD flow's slack and route reports
# ------------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from benches import flow
from benches.flow import (FlowError, parse_antenna, parse_corner_slack, parse_drc, parse_finish_metrics,
                          parse_router_violations, worst_slack)

CASES = Path(__file__).parent / "cases"


def slack_report():
    return (CASES / "flow_corner_slack.rpt").read_text()


def sections(text):
    """The report's sections in order, each with its header line."""
    parts, current = [], None
    for line in text.splitlines(keepends=True):
        if line.startswith("corner "):
            current = [line]
            parts.append(current)
        else:
            current.append(line)
    return ["".join(part) for part in parts]


# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------

def test_known_report_reads_each_corner():
    slacks = parse_corner_slack(slack_report())
    assert slacks["slow"]["setup"] == pytest.approx(4.7181)
    assert slacks["slow"]["hold"] == pytest.approx(0.3739)
    assert slacks["fast"]["setup"] == pytest.approx(5.5772)
    assert slacks["fast"]["hold"] == pytest.approx(0.0933)


def test_worst_takes_setup_from_slow_and_hold_from_fast():
    worst = worst_slack(parse_corner_slack(slack_report()))
    assert worst["setup"] == (pytest.approx(4.7181), "slow")
    assert worst["hold"] == (pytest.approx(0.0933), "fast")


def test_section_order_does_not_move_the_worst():
    parts = sections(slack_report())
    reordered = "".join(parts[2:] + parts[:2])
    assert worst_slack(parse_corner_slack(reordered)) == worst_slack(parse_corner_slack(slack_report()))


@pytest.mark.parametrize("slow, fast, setup_corner, hold_corner", [
    ({"setup": 1.0, "hold": 0.4}, {"setup": 2.0, "hold": 0.2}, "slow", "fast"),
    ({"setup": 2.0, "hold": 0.2}, {"setup": 1.0, "hold": 0.4}, "fast", "slow"),
])
def test_worst_over_unequal_corners_in_both_orders(slow, fast, setup_corner, hold_corner):
    for slacks in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = worst_slack(slacks)
        assert worst["setup"] == (1.0, setup_corner)
        assert worst["hold"] == (0.2, hold_corner)


def test_violated_path_reads_negative():
    text = slack_report().replace("4.7181   slack (MET)", "-4.7181   slack (VIOLATED)", 1)
    assert worst_slack(parse_corner_slack(text))["setup"] == (pytest.approx(-4.7181), "slow")


def test_negative_slack_marked_met_fails():
    with pytest.raises(FlowError):
        parse_corner_slack(slack_report().replace("4.7181   slack (MET)", "-4.7181   slack (MET)", 1))


def test_missing_corner_fails():
    parts = sections(slack_report())
    with pytest.raises(FlowError):
        parse_corner_slack("".join(parts[:3]))


def test_setup_header_over_hold_paths_fails():
    text = slack_report().replace("corner slow setup", "corner slow spare", 1)
    text = text.replace("corner slow hold", "corner slow setup", 1).replace("corner slow spare", "corner slow hold", 1)
    with pytest.raises(FlowError):
        parse_corner_slack(text)


@pytest.mark.parametrize("cut", [0.3, 0.62, 0.97])
def test_truncated_report_fails(cut):
    text = slack_report()
    with pytest.raises(FlowError):
        parse_corner_slack(text[:int(len(text) * cut)])


def test_empty_or_foreign_report_fails():
    for text in ("", "worst slack max 4.72\nworst slack min 0.09\n", "corner slow setup\nNo paths found.\n"):
        with pytest.raises(FlowError):
            parse_corner_slack(text)


# ------------------------------------------------------------------------------
# Flow metrics
# ------------------------------------------------------------------------------

def metrics():
    return json.loads((CASES / "flow_finish_metrics.json").read_text())


def test_known_metrics_read_the_flow_worst():
    found = parse_finish_metrics(json.dumps(metrics()))
    assert found["setup"] == pytest.approx(4.71809)
    assert found["hold"] == pytest.approx(0.093296)


@pytest.mark.parametrize("value", [None, "0.09", float("nan"), True])
def test_unreadable_metric_fails(value):
    data = metrics()
    data["finish__timing__hold__ws"] = value
    with pytest.raises(FlowError):
        parse_finish_metrics(json.dumps(data))


def test_missing_or_garbled_metrics_fail():
    data = metrics()
    del data["finish__timing__setup__ws"]
    for text in (json.dumps(data), "{\"finish__timing__setup__ws\": 4.7", "[]"):
        with pytest.raises(FlowError):
            parse_finish_metrics(text)


# ------------------------------------------------------------------------------
# Route checks
# ------------------------------------------------------------------------------

def test_known_drc_report_counts_three():
    assert parse_drc((CASES / "flow_route_drc.rpt").read_text()) == 3


def test_clean_drc_report_is_empty():
    assert parse_drc("") == 0


def test_drc_report_cut_inside_a_violation_fails():
    lines = (CASES / "flow_route_drc.rpt").read_text().splitlines()
    with pytest.raises(FlowError):
        parse_drc("\n".join(lines[:-2]))


def test_foreign_drc_text_fails():
    with pytest.raises(FlowError):
        parse_drc("Error: detailed routing stopped\n")


def test_router_count_is_the_last_iteration():
    assert parse_router_violations((CASES / "flow_route.log").read_text()) == 0
    assert parse_router_violations("[INFO DRT-0199]   Number of violations = 0.\n"
                                   "[INFO DRT-0199]   Number of violations = 7.\n") == 7


def test_antenna_counts_are_the_last_check():
    assert parse_antenna((CASES / "flow_route.log").read_text()) == (0, 0)
    text = ("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
            "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n")
    assert parse_antenna(text) == (1, 2)


def test_log_without_counts_fails():
    for parse in (parse_router_violations, parse_antenna):
        with pytest.raises(FlowError):
            parse("[INFO DRT-0198] Complete detail routing.\n")


# ------------------------------------------------------------------------------
# A finished run folder
# ------------------------------------------------------------------------------

def run_folder(root, drc="flow_route_drc.rpt", route_log=None):
    base = ("reports", "logs", "results")
    folders = {name: root / name / flow.PLATFORM / flow.DESIGN / "base" for name in base}
    for folder in folders.values():
        folder.mkdir(parents=True)
    (folders["results"] / "6_final.odb").write_text("")
    shutil.copy(CASES / "flow_corner_slack.rpt", folders["reports"] / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_finish_metrics.json", folders["logs"] / "6_report.json")
    shutil.copy(CASES / drc, folders["reports"] / "5_route_drc.rpt")
    log = route_log or (CASES / "flow_route.log").read_text()
    (folders["logs"] / "5_2_route.log").write_text(log)
    return folders


def test_folder_gives_the_figures(tmp_path):
    folders = run_folder(tmp_path)
    (folders["reports"] / "5_route_drc.rpt").write_text("")
    result = flow.figures(tmp_path)
    assert result["worst"]["setup"] == (pytest.approx(4.7181), "slow")
    assert result["worst"]["hold"] == (pytest.approx(0.0933), "fast")
    assert (result["drc"], result["antenna_nets"]) == (0, 0)


def test_drc_report_unequal_to_the_router_count_fails(tmp_path):
    run_folder(tmp_path)
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_corner_worst_unequal_to_the_flow_metric_fails(tmp_path):
    folders = run_folder(tmp_path)
    (folders["reports"] / "5_route_drc.rpt").write_text("")
    data = metrics()
    data["finish__timing__hold__ws"] = 0.1866
    (folders["logs"] / "6_report.json").write_text(json.dumps(data))
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


@pytest.mark.parametrize("missing", ["reports/6_corner_slack.rpt", "logs/6_report.json",
                                     "reports/5_route_drc.rpt", "logs/5_2_route.log", "results/6_final.odb"])
def test_missing_report_fails(tmp_path, missing):
    folders = run_folder(tmp_path)
    (folders["reports"] / "5_route_drc.rpt").write_text("")
    kind, name = missing.split("/")
    (folders[kind] / name).unlink()
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(FlowError):
        flow.run_flow(tmp_path / "work")
