import json

import pytest

from moulin.flow import FlowReportError, figures, main

FINISH = {
    "finish__timing__setup__ws": 12.5,
    "finish__timing__hold__ws": 0.04,
    "finish__timing__drv__setup_violation_count": 1,
    "finish__timing__drv__hold_violation_count": 2,
    "finish__timing__drv__max_slew": 0,
    "finish__timing__drv__max_cap": 4,
    "finish__timing__drv__max_fanout": 0,
}
ROUTE = {
    "detailedroute__route__drc_errors": 8,
    "detailedroute__antenna__violating__nets": 16,
}


def write(tmp_path, finish=FINISH, route=ROUTE):
    finish_path, route_path = tmp_path / "6_report.json", tmp_path / "5_2_route.json"
    finish_path.write_text(json.dumps(finish))
    route_path.write_text(json.dumps(route))
    return finish_path, route_path


def test_known_figures(tmp_path):
    result = figures(*write(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(12.5)
    assert result["hold_slack_ns"] == pytest.approx(0.04)
    assert result["violations"] == 1 + 2 + 4 + 8 + 16


def test_negative_slack_kept(tmp_path):
    finish = dict(FINISH, **{"finish__timing__hold__ws": -0.02})
    assert figures(*write(tmp_path, finish=finish))["hold_slack_ns"] == pytest.approx(-0.02)


def test_printed_figures(tmp_path, capsys):
    assert main([str(path) for path in write(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 12.5", "hold_slack_ns = 0.04", "violations = 31"]


@pytest.mark.parametrize("key", list(FINISH))
def test_missing_finish_key_fails(tmp_path, key):
    finish = {name: value for name, value in FINISH.items() if name != key}
    with pytest.raises(FlowReportError):
        figures(*write(tmp_path, finish=finish))


@pytest.mark.parametrize("key", list(ROUTE))
def test_missing_route_key_fails(tmp_path, key):
    route = {name: value for name, value in ROUTE.items() if name != key}
    with pytest.raises(FlowReportError):
        figures(*write(tmp_path, route=route))


@pytest.mark.parametrize("value", ["N/A", None, float("inf"), True, -1, 2.5])
def test_garbled_values_fail(tmp_path, value):
    finish = dict(FINISH, **{"finish__timing__drv__hold_violation_count": value})
    with pytest.raises(FlowReportError):
        figures(*write(tmp_path, finish=finish))


def test_unread_slack_fails(tmp_path):
    finish = dict(FINISH, **{"finish__timing__setup__ws": "N/A"})
    with pytest.raises(FlowReportError):
        figures(*write(tmp_path, finish=finish))


def test_truncated_report_fails(tmp_path, capsys):
    finish_path, route_path = write(tmp_path)
    finish_path.write_text(finish_path.read_text()[:40])
    assert main([str(finish_path), str(route_path)]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_missing_report_fails(tmp_path, capsys):
    _, route_path = write(tmp_path)
    assert main([str(tmp_path / "absent.json"), str(route_path)]) == 1
    assert "slack" not in capsys.readouterr().out
