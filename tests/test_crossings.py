import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# bare pytest puts only tests/ on the path
sys.path.insert(0, str(ROOT))

from copsa import crossings  # noqa: E402

PRINTED = ("gain ss temp=125.0 vdd=1.62 vddc=1.62: odt=-0.03785..0.03785, gain_vv=4.2, "
           "vds_margin_v=0.27162, vds_margin_decision_v=0.16332, eq_kohm=2.3164, tail_ua=78.908, cin_diff_ff=231.5, tau_ns=none")


def test_printed_figures_and_limit_marking(tmp_path):
    gain = crossings.figures(PRINTED, "gain")
    assert gain["odt"] == (-0.03785, 0.03785)
    assert gain["gain_vv"] == (4.2, 4.2)
    assert "tau_ns" not in gain

    results = {"ss_1.62v_125c": {"gain": (gain, None), "delay": ({"sense_delay_ns": (0.93, 0.93)}, None)}}
    failures = crossings.write_table(results, tmp_path / "table.md")
    text = (tmp_path / "table.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| ss_1.62v_125c"))
    assert failures == 0
    assert "**4.2 MISS**" in row and "| 0.2716 |" in row and "| 0.93 |" in row
    assert "row preamp_gain asks 5.0 to 15.0" in text
    assert row.count("not run") == 15


def test_missing_figure_is_a_failure(tmp_path):
    wakeup = {"wakeup_ns": (44.5, 44.5), "errors_after_ready": (0, 0), "nbias_error_pct": (0.28, 0.28),
              "bitline_error_mv": (0.18, 0.18)}
    results = {
        "fs_1.62v_-40c": {"wakeup": (wakeup, None)},
        "tt_1.8v_27c": {"offset": ({}, "no offset_mv: offset tt: the bench exited with 1")},
    }
    failures = crossings.write_table(results, tmp_path / "table.md")
    text = (tmp_path / "table.md").read_text()
    assert failures == 2
    assert text.count("**FAILED**") == 3
    assert "Failed: tt_1.8v_27c offset: no offset_mv" in text
    assert "Failed: fs_1.62v_-40c wakeup: a figure is missing" in text


def test_negative_figure_under_a_lone_max_misses():
    assert crossings.misses((-0.1, -0.1), (None, 2.0, "powerdown_current", "uA"))
    assert not crossings.misses((0.58, 0.58), (None, 2.0, "powerdown_current", "uA"))
    assert not crossings.misses((-3.0, -3.0), None)


def conditions_folder(tmp_path, name, text):
    folder = tmp_path / "model"
    deck = folder / "spec" / "model" / "ss_temp_125.0_vdd_1.62_vddc_1.62" / name
    deck.parent.mkdir(parents=True)
    deck.write_text(text)
    return folder


HEADER = (".include /kit/combined/corners/ss.spice\n.temp 125.0\n.param vdd=1.62\n.param vddc=1.62\n")


def test_command_bench_conditions_from_its_header(tmp_path):
    crossing = ("ss", 1.62, 125, None)
    assert crossings.wrong_conditions(conditions_folder(tmp_path, "header.spice", HEADER), crossing) is None
    cold = conditions_folder(tmp_path / "cold", "header.spice", HEADER.replace(".temp 125.0", ".temp -40.0"))
    assert "is not at ss, 1.62 V, 125 C" in crossings.wrong_conditions(cold, crossing)
    empty = tmp_path / "empty"
    empty.mkdir()
    assert "0 decks" in crossings.wrong_conditions(empty, crossing)
