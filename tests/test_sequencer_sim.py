import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# bare pytest puts only tests/ on the path
sys.path.insert(0, str(ROOT))

from copsa import sequencer_sim  # noqa: E402
from copsa.sequencer_sim import SimError  # noqa: E402

BENCH = ("checks", "failures")
RESET = ("checks", "unknown_outputs")


def test_summary_is_read():
    text = "FAIL 12.000 ns, cycle 1: ready early\nsequencer_bench checks=2837 failures=3\n"
    assert sequencer_sim.parse_summary(text, "sequencer_bench", BENCH) == {"checks": 2837, "failures": 3}
    text = "UNKNOWN 6.000 ns: q is x\nsequencer_reset checks=105 unknown_outputs=1\n"
    assert sequencer_sim.parse_summary(text, "sequencer_reset", RESET) == {"checks": 105, "unknown_outputs": 1}


def test_missing_summary_fails():
    with pytest.raises(SimError, match="did not finish"):
        sequencer_sim.parse_summary("sequencer_bench stopped by its time limit\n", "sequencer_bench", BENCH)
    with pytest.raises(SimError, match="did not finish"):
        sequencer_sim.parse_summary("", "sequencer_bench", BENCH)

    # the other bench's summary does not stand in
    with pytest.raises(SimError, match="did not finish"):
        sequencer_sim.parse_summary("sequencer_reset checks=5 unknown_outputs=0\n", "sequencer_bench", BENCH)


def test_garbled_summary_fails():
    for text in ("sequencer_bench checks=12 failures=x\n",
                 "sequencer_bench checks=-1 failures=0\n",
                 "sequencer_bench checks=1.5 failures=0\n"):
        with pytest.raises(SimError, match="not a count"):
            sequencer_sim.parse_summary(text, "sequencer_bench", BENCH)
    for text in ("sequencer_bench failures=0 checks=12\n",
                 "sequencer_bench checks=12\n",
                 "sequencer_bench checks=12 failures=0 extra\n"):
        with pytest.raises(SimError, match="did not finish"):
            sequencer_sim.parse_summary(text, "sequencer_bench", BENCH)


def test_repeated_or_empty_summary_fails():
    text = "sequencer_bench checks=12 failures=0\nsequencer_bench checks=12 failures=0\n"
    with pytest.raises(SimError, match="2 summaries"):
        sequencer_sim.parse_summary(text, "sequencer_bench", BENCH)
    with pytest.raises(SimError, match="ran no check"):
        sequencer_sim.parse_summary("sequencer_bench checks=0 failures=0\n", "sequencer_bench", BENCH)


def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert sequencer_sim.main() != 0
    assert "iverilog is not on the path" in capsys.readouterr().err


def test_missing_kit_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert sequencer_sim.main() != 0
    assert "PDK_ROOT is not set" in capsys.readouterr().err
