"""The stock flow's figures: router violations from its metrics and report, the worst slack over corners."""
import json

import pytest

import flowfig
from flowfig import FlowError, route_violations, worst_slacks

VIOLATION = ("violation type: Short\n"
             "\tsrcs: net _001_ net _002_\n"
             "\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2\n")


def metrics(n):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 26, flowfig.DRC_KEY: n})


def sta(setup, hold):
    return f"report lines\nworst slack max {setup}\nworst slack min {hold}\n"


def test_route_clean():
    assert route_violations(metrics(0), "") == 0


def test_route_counts_the_final_figure_not_an_iteration():
    assert route_violations(metrics(2), VIOLATION * 2) == 2


@pytest.mark.parametrize("text,report", [
    ("{not json", ""),
    (json.dumps({"detailedroute__route__drc_errors__iter:0": 0}), ""),     # final count missing
    (json.dumps({flowfig.DRC_KEY: "0"}), ""),                              # not a number
    (json.dumps({flowfig.DRC_KEY: -1}), ""),
    (metrics(0), VIOLATION),                                               # report and metric disagree
    (metrics(3), VIOLATION * 2),
])
def test_route_garbled_fails(text, report):
    with pytest.raises(FlowError):
        route_violations(text, report)


def test_slacks_read_setup_and_hold_apart():
    assert worst_slacks(sta(14.1381, 0.482)) == (14.1381, 0.482)


def test_slacks_negative():
    assert worst_slacks(sta(-0.25, -0.031)) == (-0.25, -0.031)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\n",                          # hold missing
    "worst slack min 1.0\n",                          # setup missing
    sta("INF", 0.1),                                  # nothing constrained
    sta(1e30, 0.1),
    sta("1.0x", 0.1),
    sta(1.0, 0.1) + "worst slack min 0.2\n",          # printed twice
])
def test_slacks_garbled_fails(text):
    with pytest.raises(FlowError):
        worst_slacks(text)


def run(tmp_path, capsys, slow, fast):
    (tmp_path / "route.json").write_text(metrics(0))
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "slow.log").write_text(sta(*slow))
    (tmp_path / "fast.log").write_text(sta(*fast))
    flowfig.main(["flowfig.py", str(tmp_path / "route.json"), str(tmp_path / "drc.rpt"),
                  f"slow={tmp_path / 'slow.log'}", f"fast={tmp_path / 'fast.log'}"])
    out = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in out)


@pytest.mark.parametrize("slow,fast,setup,hold", [
    ((14.1, 0.48), (14.9, 0.08), "14.1000", "0.0800"),     # setup worst at slow, hold at fast
    ((15.0, 0.05), (13.0, 0.30), "13.0000", "0.0500"),     # the other way round
])
def test_worst_over_corners(tmp_path, capsys, slow, fast, setup, hold):
    fig = run(tmp_path, capsys, slow, fast)
    assert fig["route_violations"] == "0"
    assert fig["setup_slack_ns"] == setup
    assert fig["hold_slack_ns"] == hold


def test_missing_log_fails(tmp_path):
    (tmp_path / "route.json").write_text(metrics(0))
    (tmp_path / "drc.rpt").write_text("")
    with pytest.raises(FlowError):
        flowfig.main(["flowfig.py", str(tmp_path / "route.json"), str(tmp_path / "drc.rpt"),
                      f"slow={tmp_path / 'none.log'}"])


def test_missing_route_report_fails(tmp_path):
    (tmp_path / "route.json").write_text(metrics(0))
    (tmp_path / "slow.log").write_text(sta(1.0, 0.1))
    with pytest.raises(FlowError):
        flowfig.main(["flowfig.py", str(tmp_path / "route.json"), str(tmp_path / "none.rpt"),
                      f"slow={tmp_path / 'slow.log'}"])
