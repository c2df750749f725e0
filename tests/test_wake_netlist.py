import copy
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# bare pytest puts only tests/ on the path
sys.path.insert(0, str(ROOT))

from copsa import wake_netlist  # noqa: E402
from copsa.wake_netlist import NetlistError  # noqa: E402

KIT = "sky130_fd_sc_hd__"

# instance: cell, then its signal pins in the kit's order
NAMED = {
    "xpdb": ("inv_2", {"A": "pd", "Y": "pd_n"}),
    "xclkgate": ("nand2_1", {"A": "clk", "B": "pd_n", "Y": "clkn_g"}),
    "xprecharge": ("nand2_2", {"A": "clkn_g", "B": "pd_n", "Y": "pre_n"}),
    "xbias": ("buf_1", {"A": "pd", "X": "pd_bias"}),
    "xevaluate": ("inv_1", {"A": "clkn_g", "Y": "evaluate"}),
    "xsaenand": ("nand3_2", {"A": "sae", "B": "ready", "C": "pd_n", "Y": "sae_n"}),
    "xsaedrive": ("inv_4", {"A": "sae_n", "Y": "sae_g"}),
    "xgclk": ("or2_1", {"A": "clkn_g", "B": "ready_q", "X": "gclk"}),
    "xready": ("buf_2", {"A": "ready_q", "X": "ready"}),
}
SUPPLY = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

# two synchroniser stages, two count bits and ready
FLOPS = 5
GLUE_MOST = 8
GLUE_BANNED = ("dly", "clk", "probe", "lpflow", "conb", "buf", "_0")


def instances(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[0]] = (words[-1], words[1:-1])
    return found


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("wake")
    path = wake_netlist.build(out)
    return path.read_text()


@pytest.fixture(scope="module")
def pins():
    return wake_netlist.kit_pins(Path(os.environ["PDK_ROOT"]) / wake_netlist.KIT_SPICE)


def test_header_and_pins(netlist):
    lines = netlist.splitlines()
    assert lines[0].startswith("* generated from rtl/copsa_wake.sv by copsa/wake_netlist.py with Yosys")
    assert lines[1].split() == [".subckt", "copsa_wake", "clk", "sae", "pd", "bias_ok", "pre_n", "evaluate",
                                "sae_g", "force", "pd_bias", "ready", "vdd", "vss"]
    assert lines[-1].split() == [".ends", "copsa_wake"]


def test_named_cells_survive(netlist, pins):
    found = instances(netlist)
    for name, (cell, signals) in NAMED.items():
        assert name in found, name
        kind, nodes = found[name]
        assert kind == KIT + cell, name
        expected = [SUPPLY.get(pin) or signals[pin] for pin in pins[kind]]
        assert nodes == expected, name


def test_only_registers_and_glue_are_mapped(netlist, pins):
    mapped = {name: value for name, value in instances(netlist).items() if name not in NAMED}
    flops = {name: nodes for name, (kind, nodes) in mapped.items() if kind == KIT + "dfrtp_1"}
    glue = [kind for name, (kind, nodes) in mapped.items() if kind != KIT + "dfrtp_1"]
    assert len(flops) == FLOPS

    # every register on gclk with its reset from pd_n
    order = pins[KIT + "dfrtp_1"]
    for nodes in flops.values():
        assert nodes[order.index("CLK")] == "gclk"
        assert nodes[order.index("RESET_B")] == "pd_n"

    assert len(glue) <= GLUE_MOST
    for kind in glue:
        assert not any(word in kind.removeprefix(KIT) for word in GLUE_BANNED), kind
        assert not any(word in kind for word in ("dfxtp", "dfstp", "dl")), kind


# hand-made designs for the writer

FAKE_PINS = {
    KIT + "buf_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    KIT + "nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
}


def port(direction, bit):
    return {"direction": direction, "bits": [bit]}


def buffer(source, target, hidden=True):
    return {
        "hide_name": int(hidden),
        "type": KIT + "buf_1",
        "port_directions": {"A": "input", "X": "output"},
        "connections": {"A": [source], "X": [target]},
        "attributes": {},
    }


def design():
    names = ["clk", "sae", "pd", "bias_ok", "pre_n", "evaluate", "sae_g", "force", "pd_bias", "ready"]
    ports = {name: port("input" if index < 4 else "output", index + 2) for index, name in enumerate(names)}
    cells = {
        "xpre": buffer(2, 6, hidden=False),
        "$abc$1": buffer(3, 7),
        "$abc$2": buffer(4, 8),
        "$abc$3": buffer(5, 9),
        "$abc$4": buffer(4, 10),
        "$abc$5": buffer(2, 11),
    }
    netnames = {name: {"hide_name": 0, "bits": [index + 2]} for index, name in enumerate(names)}
    return {"modules": {"copsa_wake": {"ports": ports, "cells": cells, "netnames": netnames}}}


def render(data):
    return wake_netlist.render(data, FAKE_PINS, "rtl/copsa_wake.sv", "Yosys 0")


def test_writer_types_kit_order_and_supplies():
    text = render(design())
    found = instances(text)
    assert found["xpre"] == (KIT + "buf_1", ["clk", "vss", "vss", "vdd", "vdd", "pre_n"])
    assert found["xevaluate"] == (KIT + "buf_1", ["sae", "vss", "vss", "vdd", "vdd", "evaluate"])
    assert len(found) == 6
    assert text.splitlines()[0].startswith("* generated from rtl/copsa_wake.sv")


def test_writer_refuses_port_tied_to_port():
    data = design()
    data["modules"]["copsa_wake"]["ports"]["ready"]["bits"] = [2]
    del data["modules"]["copsa_wake"]["cells"]["$abc$5"]
    with pytest.raises(NetlistError, match="tied straight to port clk"):
        render(data)


def test_writer_refuses_constant_port():
    data = design()
    data["modules"]["copsa_wake"]["ports"]["force"]["bits"] = ["0"]
    del data["modules"]["copsa_wake"]["cells"]["$abc$3"]
    with pytest.raises(NetlistError, match="constant 0 with no tie cell"):
        render(data)


def test_writer_refuses_constant_cell_input():
    data = design()
    data["modules"]["copsa_wake"]["cells"]["$abc$1"]["connections"]["A"] = ["1"]
    with pytest.raises(NetlistError, match="constant 1 with no tie cell"):
        render(data)


def test_writer_refuses_unknown_cell():
    data = design()
    data["modules"]["copsa_wake"]["cells"]["$abc$1"]["type"] = "$_AND_"
    with pytest.raises(NetlistError, match="not a kit cell"):
        render(data)
    data["modules"]["copsa_wake"]["cells"]["$abc$1"]["type"] = KIT + "nokit_1"
    with pytest.raises(NetlistError, match="not a kit cell"):
        render(data)


def test_writer_refuses_missing_pin():
    data = design()
    cell = data["modules"]["copsa_wake"]["cells"]["$abc$1"]
    cell["type"] = KIT + "nand2_1"
    cell["port_directions"] = {"A": "input", "Y": "output"}
    cell["connections"] = {"A": [3], "Y": [7]}
    with pytest.raises(NetlistError, match="the kit has"):
        render(data)


def test_writer_refuses_undriven_net_and_two_drivers():
    data = design()
    data["modules"]["copsa_wake"]["cells"]["$abc$1"]["connections"]["A"] = [40]
    with pytest.raises(NetlistError, match="nothing drives"):
        render(data)

    data = design()
    data["modules"]["copsa_wake"]["cells"]["$abc$6"] = buffer(3, 11)
    with pytest.raises(NetlistError, match="also driven"):
        render(data)


def test_writer_refuses_undriven_output_and_other_ports():
    data = design()
    del data["modules"]["copsa_wake"]["cells"]["$abc$2"]
    with pytest.raises(NetlistError, match="output sae_g is driven by no cell"):
        render(data)

    data = copy.deepcopy(design())
    data["modules"]["copsa_wake"]["ports"]["extra"] = port("input", 30)
    with pytest.raises(NetlistError, match="differ from"):
        render(data)


def test_kit_pins_reads_continuations(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sky130_fd_sc_hd__nand2_1 A B VGND\n+ VNB VPB VPWR Y\nM1 Y A VGND VNB nfet\n.ends\n")
    assert wake_netlist.kit_pins(path) == {KIT + "nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]}

    with pytest.raises(NetlistError, match="cannot read"):
        wake_netlist.kit_pins(tmp_path / "missing.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(NetlistError, match="no subcircuits"):
        wake_netlist.kit_pins(tmp_path / "empty.spice")
