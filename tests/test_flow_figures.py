import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import figures  # noqa: E402


def route_metrics(tmp_path, monkeypatch, metrics):
    (tmp_path / "5_2_route.json").write_text(json.dumps(metrics))
    monkeypatch.setattr(figures, "LOGS", tmp_path)


# ROUTING VIOLATIONS
def test_violation_count_is_read(tmp_path, monkeypatch):
    route_metrics(tmp_path, monkeypatch, {"detailedroute__route__drc_errors": 7})
    assert figures.routing_violations() == 7


def test_missing_route_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "LOGS", tmp_path)
    with pytest.raises(SystemExit):
        figures.routing_violations()


def test_route_report_without_count_fails(tmp_path, monkeypatch):
    route_metrics(tmp_path, monkeypatch, {"detailedroute__route__wirelength": 1200})
    with pytest.raises(SystemExit):
        figures.routing_violations()


# SLACK LINES
def test_slack_line_is_read_with_its_sign():
    assert figures.one_figure("setup = -0.125\nhold = 0.08\n", "setup", "slow") == -0.125


def test_garbled_or_repeated_slack_line_fails():
    with pytest.raises(SystemExit):
        figures.one_figure("setup = fast\n", "setup", "slow")
    with pytest.raises(SystemExit):
        figures.one_figure("setup = 1.0\nsetup = 2.0\n", "setup", "slow")


# WORST OVER CORNERS
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_of_either_corner_is_printed(tmp_path, monkeypatch, capsys, order):
    route_metrics(tmp_path, monkeypatch, {"detailedroute__route__drc_errors": 0})
    slacks = {order[0]: (4.5, 0.30), order[1]: (2.25, -0.05)}
    monkeypatch.setattr(figures, "slacks", lambda corner, library: slacks[corner])
    figures.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["drc_violations = 0", "setup_slack_ns = 2.2500", "hold_slack_ns = -0.0500"]
