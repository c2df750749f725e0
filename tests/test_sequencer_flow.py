import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# bare pytest puts only tests/ on the path
sys.path.insert(0, str(ROOT))

from copsa import sequencer_flow  # noqa: E402
from copsa.sequencer_flow import FlowError  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


def test_last_violation_count_is_taken(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG)
    assert sequencer_flow.route_violations(log) == 2
    log.write_text(ROUTE_LOG.replace("= 2.", "= 0."))
    assert sequencer_flow.route_violations(log) == 0


def test_route_log_without_count_or_end_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="no violation count"):
        sequencer_flow.route_violations(log)
    log.write_text(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(FlowError, match="did not complete"):
        sequencer_flow.route_violations(log)
    with pytest.raises(FlowError, match="cannot read"):
        sequencer_flow.route_violations(tmp_path / "missing.log")


def test_slack_is_read_with_its_sign():
    text = "Startpoint: sync_0\nsetup_slack 3.2145\nhold_slack -0.0420\n"
    assert sequencer_flow.parse_slack(text, "setup") == pytest.approx(3.2145)
    assert sequencer_flow.parse_slack(text, "hold") == pytest.approx(-0.042)


def test_missing_garbled_or_untimed_slack_fails():
    with pytest.raises(FlowError, match="0 hold slack lines"):
        sequencer_flow.parse_slack("setup_slack 1.0\n", "hold")
    with pytest.raises(FlowError, match="2 setup slack lines"):
        sequencer_flow.parse_slack("setup_slack 1.0\nsetup_slack 2.0\n", "setup")
    with pytest.raises(FlowError, match="not a number"):
        sequencer_flow.parse_slack("setup_slack INF?\n", "setup")
    with pytest.raises(FlowError, match="no path was timed"):
        sequencer_flow.parse_slack("setup_slack 1e+30\n", "setup")


def test_missing_flow_fails(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert sequencer_flow.main() != 0
    assert "FLOW_HOME is not set" in capsys.readouterr().err
