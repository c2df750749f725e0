import math
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# bare pytest puts only tests/ on the path
sys.path.insert(0, str(ROOT))

from copsa import budget  # noqa: E402
from copsa.budget import BudgetError  # noqa: E402

CELLS = """
.subckt copsa_preamp bl blb outp outn eq nbias tail_en pbias source_off vdd vss
* input pair
xin1 outn bl tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=10 as=12.5 pd=42 ps=63
xin2 outp blb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=10 as=12.5 pd=42 ps=63
xdn_0 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.6 as=1.6 pd=11.5 ps=11.5
xdn_1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.6 as=1.6 pd=11.5 ps=11.5
xdp_0 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.7 ad=1.6 as=1.6 pd=11.5 ps=11.5
xdp_1 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=5.6 l=0.7 ad=1.6 as=1.6 pd=11.5 ps=11.5 $ continued
xsn sourcen pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.6 as=4.6 pd=32.6 ps=32.6
xsp sourcep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.6 as=4.6 pd=32.6 ps=32.6
xswn outn source_off sourcen vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp outp source_off sourcep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxn outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.7 ad=2.44 as=2.44 pd=17.38 ps=17.38
xxp outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.7 ad=2.44 as=2.44 pd=17.38 ps=17.38
xtail tail nbias foot vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xswitch foot tail_en vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends copsa_preamp
.subckt copsa_latch inp inn sae_g op_n on_n vdd vss
xtail tail sae_g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnp op_n on_n xp vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 ad=3.248 as=3.248 pd=23.38 ps=23.38
xnn on_n op_n xn vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 ad=3.248 as=3.248 pd=23.38 ps=23.38
xpp op_n on_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.98 ps=11.98
xpn on_n op_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.98 ps=11.98
.ends copsa_latch
"""


# netlists

def test_sizes_and_types_come_from_the_netlist():
    core = budget.core_devices(CELLS)
    assert (core["input"].model, core["input"].w, core["input"].l) == ("nfet_g5v0d10v5", 40.0, 1.0)
    assert (core["load"].model, core["load"].w, core["load"].l) == ("pfet_01v8_lvt", 11.2, 0.7)
    assert core["load"].fingers == ("xdn_0", "xdn_1")
    assert budget.finger(core["load"]).w == pytest.approx(5.6)
    assert (core["source"].model, core["source"].w, core["source"].fingers) == ("pfet_01v8", 16.0, ("xsn",))
    assert (core["cross"].w, core["cross"].l) == (8.4, 0.7)
    assert (core["regen_n"].model, core["regen_p"].model) == ("nfet_01v8", "pfet_01v8")
    assert core["latch_in"].nodes == ["xp", "inp", "tail", "vss"]


@pytest.mark.parametrize("old, new", [
    ("xdn_0 outn outn vdd", "xdn_0 outn outp vdd"),
    ("xdn_1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6", "xdn_1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5"),
    ("xdp_1 outp outp vdd vdd", "xdp_1 outp outp vdd vss"),
    ("xsp sourcep pbias vdd", "xsp sourcep pbias vss"),
    ("xsn sourcen", "xqn sourcen"),
    ("w=16 l=1 ad=4.6", "w=16 l=1 nf=2 ad=4.6"),
    ("xxn outn outp vdd", "xxn outn outn vdd"),
    ("blb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40", "blb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20"),
    ("w=14 l=0.35", "w=14u l=0.35u"),
    ("xpn on_n", "xqn on_n"),
    (".ends copsa_latch", ""),
    ("w=15 l=1", "w=15 l=1 m=2"),
])
def test_a_garbled_or_changed_netlist_fails(old, new):
    assert old in CELLS
    with pytest.raises(BudgetError):
        budget.core_devices(CELLS.replace(old, new, 1))


def test_a_preamplifier_without_load_sources_has_no_source_pair():
    without = "\n".join(line for line in CELLS.splitlines() if not line.startswith(("xsn", "xsp")))
    core = budget.core_devices(without)
    assert "source" not in core and core["load"].w == 11.2
    figures = {key: value for key, value in preamp_figures().items() if not key.startswith(("xsn", "xsp"))}
    constants = {role: value for role, value in CONSTANTS.items() if role != "source"}
    result = budget.combine(constants, figures, latch_figures())
    assert "source_vth_mv" not in result and "gm_source_us" not in result
    assert result["preamp_mv"] == pytest.approx(math.sqrt(sum(result[f"{name}_mv"] ** 2 for name in
                                                 ("input_vth", "input_beta", "load_vth", "load_beta",
                                                  "cross_vth", "cross_beta"))))


def test_the_latch_copy_has_a_source_in_series_with_each_gate():
    cells = budget.subcircuits(CELLS)
    text = budget.perturbed_latch(CELLS, cells["copsa_latch"])
    lines = text.splitlines()
    assert lines[0] == ".param shift_in=0 shift_n=0 shift_p=0"
    assert "xnp op_n xnp_gate xp vss sky130_fd_pr__nfet_01v8 w=11.2" in text
    assert "vxnp_shift xnp_gate on_n dc {shift_n}" in lines
    assert "vxpp_shift xpp_gate on_n dc {shift_p}" in lines
    assert "vxinp_shift xinp_gate inp dc {shift_in}" in lines
    # the partners are left alone
    assert "xnn on_n op_n xn vss" in text and "xpn on_n op_n vdd vdd" in text
    # the copy is still a netlist of the same devices
    again = budget.subcircuits(text)["copsa_latch"]
    assert again["xnp"].nodes[1] == "xnp_gate" and again["xnn"].nodes[1] == "op_n"


def test_a_kit_cell_in_other_forms_is_left_alone():
    kit_cell = ".subckt nokit_cell a y\nx1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2\n.ends\n"
    assert budget.core_devices(kit_cell + CELLS)["input"].w == 40.0
    with pytest.raises(BudgetError):
        budget.subcircuits(kit_cell)


def test_the_latch_copy_fails_without_its_devices():
    cells = budget.subcircuits(CELLS)
    with pytest.raises(BudgetError):
        budget.perturbed_latch(CELLS.replace("xpp op_n", "xqq op_n"), cells["copsa_latch"])
    with pytest.raises(BudgetError):
        budget.perturbed_latch(CELLS.replace(".subckt copsa_latch", ".subckt other_latch"), cells["copsa_latch"])


# kit constants

FET = """
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1 nrd = {0.14/w}
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
* + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom) + sw_mm_tox_lv*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {swx_vth*(0.5*2/l+0.5)}
.model nshort_model.1 nmos
+ level = 54
.ends
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8*(0.1/l+0.9)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model pshort_model.1 pmos
.ends
"""

GLOBAL = """
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.0e-03 ;  Nmos VT, with l=2 in a comment
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.0e-03
+ sw_vth0_sky130_fd_pr__nfet_01v8_mc = 0
"""

CORNER = """
.param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.02}
.param sw_vth0_sky130_fd_pr__pfet_01v8 = {-0.03*corner_factor}
"""

PER_BIN = """
.model sky130_fd_pr__nfet_01v8__model.0 nmos
+ lmin = 1.0e-06 lmax = 2.0e-06 wmin = 1.0e-06 wmax = 1.0e-4
+ toxe = {4.1e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.1e-09*1.0*(sky130_fd_pr__nfet_01v8__toxe_slope/sqrt(l*w*mult)))}
.model sky130_fd_pr__nfet_01v8__model.1 nmos
+ lmin = 5.0e-07 lmax = 1.0e-06 wmin = 1.0e-06 wmax = 1.0e-4
+ toxe = {4.1e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.1e-09*(sky130_fd_pr__nfet_01v8__toxe_slope1/sqrt(l*w*mult)))}
"""

MISMATCH = """
.param sky130_fd_pr__nfet_01v8__toxe_slope=4.0e-03
.param sky130_fd_pr__nfet_01v8__toxe_slope1= 1.2e-2 ; All W with L=0.5um
"""


@pytest.fixture
def kit(tmp_path):
    continuous = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    spice = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    continuous.mkdir(parents=True)
    spice.mkdir(parents=True)
    (continuous / "models_fet.spice").write_text(FET)
    (continuous / "models_global.spice").write_text(GLOBAL)
    (continuous / "parameters_fet_tt.spice").write_text(CORNER)
    (spice / "sky130_fd_pr__nfet_01v8__tt.pm3.spice").write_text(PER_BIN)
    (spice / "sky130_fd_pr__nfet_01v8__mismatch.corner.spice").write_text(MISMATCH)
    header = "\n".join([".param MC_MM_SWITCH=0", ".param corner_factor=1", ".param mismatch_factor=1",
                        f".include {continuous / 'parameters_fet_tt.spice'}",
                        f".include {continuous / 'models_global.spice'}",
                        f".include {continuous / 'models_fet.spice'}"])
    return budget.ContinuousModels(header)


def device(model, w, l):
    return budget.Device("x1", ["d", "g", "s", "b"], model, w, l)


def test_threshold_constant_with_the_geometry_factor(kit):
    # 3e-3 scaled by (0.5*2/l + 0.5), which is 2.5 at l = 0.5 and 1 at l = 2
    assert kit.threshold_constant(device("nfet_01v8", 4, 0.5)) == pytest.approx(7.5e-3, rel=1e-9)
    assert kit.threshold_constant(device("nfet_01v8", 4, 2)) == pytest.approx(3.0e-3, rel=1e-9)
    assert kit.threshold_constant(device("pfet_01v8", 4, 0.5)) == pytest.approx(6.0e-3, rel=1e-9)


def test_pair_sigma_is_root_two_over_root_area():
    assert budget.pair_sigma(10e-3, device("nfet_01v8", 8, 0.5)) == pytest.approx(10e-3 * math.sqrt(2) / 2)


def test_oxide_constant_follows_the_bin(kit):
    # l = 1 um is the lower edge of bin 0, so its slope; l = 0.5 um is bin 1
    constant, name = kit.oxide_constant(device("nfet_01v8", 4, 1), "tt")
    assert constant == pytest.approx(4.0e-3, rel=1e-6) and name == "sky130_fd_pr__nfet_01v8__toxe_slope"
    constant, name = kit.oxide_constant(device("nfet_01v8", 4, 0.5), "tt")
    assert constant == pytest.approx(1.2e-2, rel=1e-6) and name == "sky130_fd_pr__nfet_01v8__toxe_slope1"


def test_a_device_outside_every_bin_or_missing_fails(kit):
    with pytest.raises(BudgetError):
        kit.oxide_constant(device("nfet_01v8", 4, 2), "tt")
    with pytest.raises(BudgetError):
        kit.threshold_constant(device("nokit_fet", 4, 1))
    with pytest.raises(BudgetError):
        budget.ContinuousModels(".param corner_factor=1\n")
    kit.fet_text = kit.fet_text.replace("*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n.model pshort", "*0}\n.model pshort")
    with pytest.raises(BudgetError):
        kit.threshold_constant(device("pfet_01v8", 4, 0.5))


def test_an_unknown_parameter_fails(kit):
    kit.fet_text = kit.fet_text.replace("(0.5*2/l+0.5)", "(0.5*2/l+nokit_param)")
    with pytest.raises(BudgetError):
        kit.threshold_constant(device("nfet_01v8", 4, 0.5))


KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "combined", "continuous")


def test_constants_of_the_installed_kit():
    # a kit that is not installed fails here rather than skipping, since the constants can't be checked
    assert KIT_MODELS.is_dir(), f"the kit's continuous models are not at {KIT_MODELS}"
    header = "\n".join([".param corner_factor=1", ".param mismatch_factor=1"]
                       + [f".include {KIT_MODELS / name}" for name in
                          ("parameters_fet_tt.spice", "models_global.spice", "models_fet.spice")])
    models = budget.ContinuousModels(header)
    core = budget.core_devices(CELLS)
    assert models.threshold_constant(core["input"]) == pytest.approx(8.2e-3, rel=1e-6)
    assert models.threshold_constant(core["load"]) == pytest.approx(10.89e-3, rel=1e-6)
    assert models.threshold_constant(core["latch_in"]) == pytest.approx(5.456e-3, rel=1e-6)
    # nfet_01v8 scales its constant with the size: 3.356e-3 times 1.1749, 0.9869 and 1.0133 at 11.2/0.35
    assert models.threshold_constant(core["regen_n"]) == pytest.approx(3.943e-3, rel=1e-3)
    constant, name = models.oxide_constant(core["load"], "tt")
    assert constant == pytest.approx(1.689e-2, rel=1e-6)
    assert name == "sky130_fd_pr__pfet_01v8_lvt__toxe_slope2"
    assert models.oxide_constant(core["regen_p"], "ff")[0] == pytest.approx(6.443e-3, rel=1e-6)


# the budget from simulated figures

def preamp_figures(**changes):
    figures = {"outcm_v": 1.1, "odt_plus": 0.04, "odt_minus": -0.04, "ost_plus": 0.06, "ost_minus": -0.06}
    for name, gm, current in (("xin1", 500e-6, 40e-6), ("xin2", 500e-6, 40e-6), ("xdn", 200e-6, 22e-6),
                              ("xdp", 200e-6, 22e-6), ("xxn", 100e-6, 18e-6), ("xxp", 100e-6, 18e-6),
                              ("xsn", 150e-6, 20e-6), ("xsp", 150e-6, 20e-6)):
        figures.update({f"{name}_gm": gm, f"{name}_id": current, f"{name}_vth": 0.5, f"{name}_vdsat": 0.1,
                        f"{name}_vgs": 1.0, f"{name}_vds": 0.5})
    figures.update(changes)
    return figures


def latch_figures(**changes):
    figures = {"vcm_v": 1.1, "offset_none": 1e-4, "offset_vth_in": 1e-4 - 0.01, "offset_vth_n": 1e-4 - 0.005,
               "offset_vth_p": 1e-4 - 0.001, "offset_beta_in": 1e-4 - 0.002, "offset_beta_n": 1e-4 - 0.001,
               "offset_beta_p": 1e-4}
    figures.update(changes)
    return figures


CONSTANTS = {"input": (2e-3, 0.002), "load": (4e-3, 0.01), "cross": (6e-3, 0.01), "source": (3e-3, 0.005),
             "latch_in": (3e-3, 0.003), "regen_n": (2e-3, 0.004), "regen_p": (4e-3, 0.005)}


def test_terms_and_total_of_known_figures():
    figures = budget.combine(CONSTANTS, preamp_figures(), latch_figures())
    assert figures["gain_tsae_vv"] == pytest.approx(4.0)
    assert figures["static_gain_tsae_vv"] == pytest.approx(6.0)
    assert figures["input_vth_mv"] == pytest.approx(2.0)
    assert figures["input_beta_mv"] == pytest.approx(0.002 * 40 / 500 * 1e3)
    assert figures["load_vth_mv"] == pytest.approx(4.0 * 200 / 500)
    assert figures["load_beta_mv"] == pytest.approx(0.01 * 22 / 500 * 1e3)
    assert figures["cross_vth_mv"] == pytest.approx(6.0 * 100 / 500)
    assert figures["cross_beta_mv"] == pytest.approx(0.01 * 18 / 500 * 1e3)
    assert figures["source_vth_mv"] == pytest.approx(3.0 * 150 / 500)
    assert figures["source_beta_mv"] == pytest.approx(0.005 * 20 / 500 * 1e3)
    assert figures["k_latch_in"] == pytest.approx(-1.0)
    assert figures["k_regen_n"] == pytest.approx(-0.5)
    assert figures["k_regen_p"] == pytest.approx(-0.1)
    # beta steps of 2%: 2 mV and 1 mV over 0.02
    assert figures["k_beta_in_mv"] == pytest.approx(-100)
    assert figures["k_beta_n_mv"] == pytest.approx(-50)
    assert figures["latch_in_mv"] == pytest.approx(math.hypot(3.0, 0.1 * 3))
    assert figures["latch_regen_n_mv"] == pytest.approx(math.hypot(0.5 * 2.0, 0.05 * 4))
    assert figures["latch_regen_p_mv"] == pytest.approx(0.1 * 4.0)
    latch = math.sqrt(figures["latch_in_mv"] ** 2 + figures["latch_regen_n_mv"] ** 2
                      + figures["latch_regen_p_mv"] ** 2)
    assert figures["latch_mv"] == pytest.approx(latch)
    assert figures["latch_vth_mv"] == pytest.approx(math.sqrt(3.0 ** 2 + 1.0 ** 2 + 0.4 ** 2))
    assert figures["latch_referred_mv"] == pytest.approx(latch / 4)
    preamp = math.sqrt(sum(figures[f"{name}_mv"] ** 2 for name in
                           ("input_vth", "input_beta", "load_vth", "load_beta", "cross_vth", "cross_beta",
                            "source_vth", "source_beta")))
    assert figures["preamp_mv"] == pytest.approx(preamp)
    assert figures["offset_sigma_mv"] == pytest.approx(math.hypot(preamp, latch / 4))
    assert figures["offset_sigma_tsae_mv"] == pytest.approx(math.hypot(preamp * 1.5, latch / 4))


def test_loads_are_referred_by_their_own_gm():
    low = budget.combine(CONSTANTS, preamp_figures(xdn_gm=100e-6, xdp_gm=100e-6), latch_figures())
    high = budget.combine(CONSTANTS, preamp_figures(xdn_gm=300e-6, xdp_gm=300e-6), latch_figures())
    assert high["load_vth_mv"] == pytest.approx(3 * low["load_vth_mv"])
    assert high["cross_vth_mv"] == pytest.approx(low["cross_vth_mv"])


def test_a_larger_gain_shrinks_only_the_latch_share():
    base = budget.combine(CONSTANTS, preamp_figures(), latch_figures())
    doubled = budget.combine(CONSTANTS, preamp_figures(odt_plus=0.08, odt_minus=-0.08), latch_figures())
    assert doubled["latch_referred_mv"] == pytest.approx(base["latch_referred_mv"] / 2)
    assert doubled["preamp_mv"] == pytest.approx(base["preamp_mv"])


@pytest.mark.parametrize("changes", [
    {"odt_plus": -0.04, "odt_minus": 0.04},
    {"odt_plus": 1e3},
    {"ost_minus": 1e3},
    {"ost_plus": -0.06, "ost_minus": 0.06},
    {"xin1_gm": 400e-6},
    {"xdp_id": 30e-6},
    {"xxn_gm": 0.0},
])
def test_a_bad_preamplifier_run_fails(changes):
    with pytest.raises(BudgetError):
        budget.combine(CONSTANTS, preamp_figures(**changes), latch_figures())


def test_unequal_pair_values_fail_in_both_orders():
    for first, second in ((500e-6, 530e-6), (530e-6, 500e-6)):
        with pytest.raises(BudgetError):
            budget.combine(CONSTANTS, preamp_figures(xin1_gm=first, xin2_gm=second), latch_figures())


@pytest.mark.parametrize("changes", [
    {"offset_vth_in": 1e-4 + 0.01},
    {"offset_vth_in": 1e-4 - 0.005},
    {"offset_none": budget.SPAN},
    {"offset_beta_p": -budget.SPAN},
])
def test_a_bad_latch_run_fails(changes):
    with pytest.raises(BudgetError):
        budget.combine(CONSTANTS, preamp_figures(), latch_figures(**changes))


def test_a_missing_figure_fails():
    figures = preamp_figures()
    del figures["xxp_gm"]
    with pytest.raises((BudgetError, KeyError)):
        budget.combine(CONSTANTS, figures, latch_figures())


# decks and their output

def test_figure_lines_are_read_and_nan_fails():
    assert budget.figures_from("Note: x\nxin1_gm = 5.38622E-04\nodt_plus            =  4.07e-02\n") == {
        "xin1_gm": 5.38622e-4, "odt_plus": 0.0407}
    with pytest.raises(BudgetError):
        budget.figures_from("gain = nan\n")
    with pytest.raises(BudgetError):
        budget.figures_from("gain = 4.0x\n")


def test_fixtures_are_inlined_with_the_root(tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text("r1 a b $ROOT\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(f"* outer\n.include {inner}\nr2 b 0 1k\n")
    assert budget.expand(outer) == f"* outer\nr1 a b {budget.ROOT}\nr2 b 0 1k"
    outer.write_text(f".include {outer}\n")
    with pytest.raises(BudgetError):
        budget.expand(outer)
    with pytest.raises(BudgetError):
        budget.expand(tmp_path / "missing.spice")


def test_the_decks_hold_the_project_fixtures():
    cells = budget.subcircuits(CELLS)
    preamp = budget.preamp_deck(Path("/h.spice"), Path("/n.spice"), cells["copsa_preamp"])
    assert "xamp bl blb outp outn eq nbias tail_en vdd vss copsa_preamp" in preamp
    assert "$ROOT" not in preamp and ".include /n.spice" in preamp
    assert "alter @m.xamp.xin1.msky130_fd_pr__nfet_g5v0d10v5[delvto] = delvto_0 + -0.01" in preamp
    # every finger of a load is probed, and the totals add them
    assert "let xdn_1_gm = @m.xamp.xdn_1.msky130_fd_pr__pfet_01v8_lvt[gm]" in preamp
    devices = [budget.group(cells["copsa_preamp"], name) for name in ("xdn",)]
    figures = {f"{name}_{parameter}": 1.0 for name in ("xdn_0", "xdn_1") for parameter in budget.PARAMETERS}
    totals = budget.op_totals(figures, devices)
    assert (totals["xdn_gm"], totals["xdn_id"], totals["xdn_vdsat"]) == (2.0, 2.0, 1.0)
    latch = budget.latch_deck(Path("/h.spice"), Path("/n.spice"), cells["copsa_latch"])
    assert latch.count("while step < ") == len(budget.LATCH_CASES)
    assert "alter @m.xlat.xnp.msky130_fd_pr__nfet_01v8[mulu0] = 1.02" in latch
    assert "alterparam shift_p = 0.01" in latch


def test_ngspice_runs_and_its_errors_fail(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n"
    assert budget.run_ngspice(tmp_path, "divider", deck, ["vb"])["vb"] == pytest.approx(1.2)
    with pytest.raises(BudgetError):
        budget.run_ngspice(tmp_path, "divider", deck, ["vb", "va"])
    with pytest.raises(BudgetError):
        budget.run_ngspice(tmp_path, "broken", deck.replace("r2 b 0 2k", "x2 b 0 nokit_cell"), ["vb"])


def test_a_missing_environment_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(BudgetError):
        budget.evaluate({"SIGNOFF_DIR": str(tmp_path)})
    with pytest.raises(BudgetError):
        budget.evaluate({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_PROCESS": "tt",
                         "SIGNOFF_DIR": str(tmp_path / "missing")})
    with pytest.raises(BudgetError):
        budget.evaluate({"SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n"),
                         "SIGNOFF_PROCESS": "tt", "SIGNOFF_DIR": str(tmp_path)})
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(BudgetError, match="SPICE_USERINIT_DIR"):
        budget.evaluate({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_PROCESS": "tt",
                         "SIGNOFF_DIR": str(tmp_path)})
    for key in list(os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    assert budget.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
