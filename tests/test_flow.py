"""Flow report parsers"""

from pathlib import Path

import pytest

from onelac.posts import clocked_flow as flow

CASES = Path(__file__).parent / "cases" / "flow"


def test_drc_counts_entries():
    assert flow.drc_violations(CASES / "route_drc_three.rpt") == 3


def test_drc_clean_report_is_empty():
    assert flow.drc_violations(CASES / "route_drc_clean.rpt") == 0


def test_antennas_from_last_check():
    assert flow.antenna_violations(CASES / "route.log") == 1


def test_unrouted_nets():
    assert flow.unrouted_nets(CASES / "timing_slow.log") == 0
    assert flow.unrouted_nets(CASES / "timing_setup_negative.log") == 2


# Negative slack in setup, then in hold with the lines swapped
@pytest.mark.parametrize("name, worst, setup, hold", [
    ("timing_slow.log", 0.3518, 4.6412, 0.3518),
    ("timing_setup_negative.log", -0.2150, -0.2150, 0.0830),
    ("timing_hold_negative.log", -0.0410, 1.2000, -0.0410),
])
def test_worst_slack(name, worst, setup, hold):
    assert flow.worst_slack(CASES / name) == pytest.approx((worst, setup, hold))


def test_metrics():
    figures = flow.metrics(CASES / "metrics.json", ["finish__design__instance__count__stdcell",
                                                    "finish__design__die__area"])
    assert figures == {"finish__design__instance__count__stdcell": 556, "finish__design__die__area": 28900}


# Missing and garbled reports
@pytest.mark.parametrize("parse, name", [
    (flow.drc_violations, "missing.rpt"),
    (flow.drc_violations, "route_drc_garbled.rpt"),
    (flow.antenna_violations, "missing.log"),
    (flow.antenna_violations, "route_garbled.log"),
    (flow.worst_slack, "missing.log"),
    (flow.worst_slack, "timing_garbled.log"),
    (flow.unrouted_nets, "timing_garbled.log"),
    (lambda path: flow.metrics(path, ["finish__design__instance__count__stdcell"]), "route.log"),
    (lambda path: flow.metrics(path, ["finish__design__instance__area__macros"]), "metrics.json"),
])
def test_unreadable_report_fails(parse, name):
    with pytest.raises(flow.FlowError):
        parse(CASES / name)


def test_failed_flow_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "build"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert flow.main() == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "make synth failed" in output.err
