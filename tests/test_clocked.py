import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from copsa import clocked  # noqa: E402
from copsa.budget import BudgetError  # noqa: E402

ROLES = [role for role, *_ in clocked.STEPPED]


def offsets(shifts, nominal=0.0005):
    figures = {"offset_none": nominal, "edge_none": 0}
    for role in ROLES:
        figures[f"offset_{role}"] = nominal + shifts.get(role, 0.0)
        figures[f"edge_{role}"] = 0
    return figures


def test_sensitivities_and_total_of_known_offsets():
    constants = {role: 0.002 for role in ROLES}
    constants["input"] = 0.001
    figures = clocked.combine(constants, offsets({"input": 0.015, "load": -0.005}))
    assert figures["clocked_k_input"] == pytest.approx(1.5)
    assert figures["clocked_k_load"] == pytest.approx(0.5)
    assert figures["clocked_k_cross"] == pytest.approx(0.0)
    assert figures["clocked_input_mv"] == pytest.approx(1.5)
    assert figures["clocked_load_mv"] == pytest.approx(1.0)
    assert figures["clocked_sigma_mv"] == pytest.approx(math.hypot(1.5, 1.0))
    assert figures["offset_nominal_mv"] == pytest.approx(0.5)


def test_a_step_either_way_gives_the_same_term():
    constants = {role: 0.002 for role in ROLES}
    up = clocked.combine(constants, offsets({"cross": 0.004, "regen_n": -0.001}))
    down = clocked.combine(constants, offsets({"cross": -0.004, "regen_n": 0.001}))
    assert up["clocked_sigma_mv"] == pytest.approx(down["clocked_sigma_mv"])
    assert up["clocked_k_cross"] == pytest.approx(0.4)


@pytest.mark.parametrize("label", ["none"] + ROLES)
def test_a_bisection_at_the_edge_of_its_span_fails(label):
    figures = offsets({})
    figures[f"edge_{label}"] = 1
    with pytest.raises(BudgetError):
        clocked.combine({role: 0.002 for role in ROLES}, figures)


def test_a_missing_offset_fails():
    figures = offsets({})
    del figures["offset_load"]
    with pytest.raises(KeyError):
        clocked.combine({role: 0.002 for role in ROLES}, figures)


def test_the_deck_steps_every_finger_of_one_device_of_each_pair():
    from copsa import budget
    cells = budget.subcircuits((ROOT / "cells" / "copsa_preamp.spice").read_text()
                               + (ROOT / "cells" / "copsa_latch.spice").read_text(),
                               (budget.PREAMP, budget.LATCH))
    devices = clocked.stepped_devices(cells)
    deck = clocked.clocked_deck(Path("/header.spice"), Path("/cells.spice"), devices)
    for role, instance, cell, name in clocked.STEPPED:
        if role not in devices:
            assert role in clocked.OPTIONAL
            continue
        for index, part in enumerate(devices[role].fingers):
            assert f"alter @m.{instance}.{part}.msky130_fd_pr__" in deck
            assert f"= delvto_{role}_{index} + 0.01" in deck
    assert deck.count("while step <") == 1 + len(devices)


def test_fingers_are_stepped_together():
    from copsa import budget
    cells = budget.subcircuits(".subckt copsa_preamp a b\n"
                               "xin1_0 outn bl tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1\n"
                               "xin1_1 outn bl tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1\n.ends\n")
    device = budget.group(cells["copsa_preamp"], "xin1")
    assert device.w == 10 and device.fingers == ("xin1_0", "xin1_1")
    deck = clocked.clocked_deck(Path("/h"), Path("/n"), {"input": device})
    assert "alter @m.xamp.xin1_0.msky130_fd_pr__nfet_g5v0d10v5[delvto] = delvto_input_0 + 0.01" in deck
    assert "alter @m.xamp.xin1_1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = delvto_input_1 + 0.01" in deck


def test_a_missing_device_fails():
    with pytest.raises(BudgetError):
        clocked.stepped_devices({"copsa_preamp": {}, "copsa_latch": {}})


def test_a_missing_environment_fails(tmp_path):
    with pytest.raises(BudgetError):
        clocked.clocked(env={}, workdir=tmp_path)
