import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# bare pytest puts only tests/ on the path
sys.path.insert(0, str(ROOT))

from copsa import model  # noqa: E402

NS = 1e-9
MV = 1e-3

LATCH = {"t0": 0.15 * NS, "tau_l": 0.05 * NS, "v1": 0.4}
OUTPUT_LATCH = {1: 0.2 * NS, -1: 0.3 * NS}
NO_MISS = {"v": 0.0, "slow": 0.0, "t": 0.0, "tau": 0.0}
MAGNITUDES = np.geomspace(1 * MV, 800 * MV, 15)


def latch_reads(miss):
    latch = dict(LATCH, miss=miss)
    return [(sign * v, float(model.q_delay([sign * v], latch, OUTPUT_LATCH)[0]), sign)
            for sign in (1, -1) for v in MAGNITUDES]


# latch fit

def test_latch_fit_finds_the_missed_first_try_on_its_own_side():
    step = {"v": MAGNITUDES[4], "slow": MAGNITUDES[3], "t": 0.2 * NS, "tau": 0.1 * NS}
    for slow, normal in ((1, -1), (-1, 1)):
        fit = model.fit_latch(latch_reads({slow: step, normal: NO_MISS}), OUTPUT_LATCH)
        assert fit["t0"] == pytest.approx(LATCH["t0"], rel=0.02)
        assert fit["tau_l"] == pytest.approx(LATCH["tau_l"], rel=0.02)
        assert fit["v1"] == pytest.approx(LATCH["v1"], rel=0.03)
        assert fit["miss"][slow]["v"] == pytest.approx(step["v"], rel=1e-9)
        assert fit["miss"][slow]["slow"] == pytest.approx(step["slow"], rel=1e-9)
        assert fit["miss"][slow]["t"] == pytest.approx(step["t"], rel=0.02)
        assert fit["miss"][slow]["tau"] == pytest.approx(step["tau"], rel=0.02)
        assert fit["miss"][normal]["v"] == 0
        assert fit["residual"] < 0.01


def test_latch_fit_of_a_smooth_latch_has_no_missed_try():
    fit = model.fit_latch(latch_reads({1: NO_MISS, -1: NO_MISS}), OUTPUT_LATCH)
    assert fit["miss"][1]["v"] == 0 and fit["miss"][-1]["v"] == 0
    assert fit["tau_l"] == pytest.approx(LATCH["tau_l"], rel=0.01)

    # a tau_l twice as large is far off the same reads
    doubled = dict(LATCH, tau_l=2 * LATCH["tau_l"], miss={1: NO_MISS, -1: NO_MISS})
    reads = latch_reads({1: NO_MISS, -1: NO_MISS})
    worst = max(abs(model.q_delay([v], doubled, OUTPUT_LATCH)[0] / delay - 1) for v, delay, _ in reads)
    assert worst > 0.2


def test_missed_try_fades_over_the_gap():
    miss = {"v": 8 * MV, "slow": 5 * MV, "t": 0.2 * NS, "tau": 0.1 * NS}
    assert model.miss_delay(9 * MV, miss) == 0
    assert model.miss_delay(8 * MV, miss) == 0
    assert model.miss_delay(5 * MV, miss) == pytest.approx(0.2 * NS)
    assert model.miss_delay(2.5 * MV, miss) == pytest.approx(0.2 * NS + 0.1 * NS * math.log(2))
    middle = math.sqrt(8 * 5) * MV
    assert model.miss_delay(middle, miss) == pytest.approx(0.1 * NS)


def test_latch_fit_refuses_unusable_reads():
    reads = latch_reads({1: NO_MISS, -1: NO_MISS})
    with pytest.raises(model.ModelError):
        model.fit_latch([(-v, delay, direction) for v, delay, direction in reads], OUTPUT_LATCH)
    with pytest.raises(model.ModelError):
        model.fit_latch([read for read in reads if read[2] > 0], OUTPUT_LATCH)
    with pytest.raises(model.ModelError):
        model.fit_latch(reads[:2] + reads[-2:], OUTPUT_LATCH)


# preamplifier fit

def test_preamp_fit_recovers_gain_time_constant_and_limit():
    time = np.arange(0, 6 * NS, 20e-12)
    release = 2.7 * NS
    runs = [(time, model.preamp_response(time, release, volts, 8.0, 2.5 * NS, 0.6), volts, release)
            for volts in (15 * MV, 150 * MV)]
    fit = model.fit_preamp(runs)
    assert fit["gain"] == pytest.approx(8.0, rel=0.01)
    assert fit["tau"] == pytest.approx(2.5 * NS, rel=0.01)
    assert fit["vsat"] == pytest.approx(0.6, rel=0.02)
    assert fit["residual"] < 0.01


def test_preamp_response_is_held_until_the_release_and_follows_the_sign():
    time = np.linspace(0, 6 * NS, 601)
    plus = model.preamp_response(time, 2.7 * NS, 10 * MV, 8.0, 2.5 * NS, 1.0)
    minus = model.preamp_response(time, 2.7 * NS, -10 * MV, 8.0, 2.5 * NS, 1.0)
    assert np.all(plus[time < 2.7 * NS] == 0)
    assert plus[-1] > 0 and np.allclose(plus, -minus)
    # first order: after the ramp ends the output heads for gain * volts
    assert 0.3 * 80 * MV < plus[-1] < 80 * MV


# comparison

def test_delay_error_picks_the_largest_relative_gap_in_either_order():
    transistor = {2.0: 1.0 * NS, -2.0: 2.0 * NS}
    assert model.delay_error_pct(transistor, {2.0: 1.1 * NS, -2.0: 1.7 * NS}) == pytest.approx(15.0)
    assert model.delay_error_pct(transistor, {2.0: 0.8 * NS, -2.0: 2.1 * NS}) == pytest.approx(20.0)
    with pytest.raises(model.ModelError):
        model.delay_error_pct(transistor, {2.0: 1.0 * NS})
    with pytest.raises(model.ModelError):
        model.delay_error_pct(transistor, {2.0: 1.0 * NS, -2.0: 0.0})


def test_point_names():
    assert model.point_name(35.0) == "p35mv"
    assert model.point_name(-2.5) == "m2p5mv"


# waveforms of one read

def read_table(path, direction, q_crosses=True, q_final=None, vdd=1.8):
    time = np.linspace(0, 10 * NS, 2001)

    def edge(at, start, end):
        return start + (end - start) * np.clip((time - at) / (0.1 * NS) + 0.5, 0, 1)

    won, lost = edge(5.0 * NS, vdd, 0.0), np.full_like(time, vdd)
    q_start = 0.0 if direction > 0 else vdd
    q_end = vdd - q_start if q_crosses else q_start + (0.4 if direction > 0 else -0.4)
    q = edge(5.3 * NS, q_start, q_end)
    if q_final is not None:
        q = np.where(time > 6 * NS, q_final, q)
    columns = {
        "time": time,
        "v(xcore.outp)": 1.2 + direction * np.clip((time - 2.7 * NS) / (4 * NS), 0, 1) * 0.05,
        "v(xcore.outn)": 1.2 - direction * np.clip((time - 2.7 * NS) / (4 * NS), 0, 1) * 0.05,
        "v(eq)": edge(2.7 * NS, vdd, 0.0),
        "v(sae_g)": edge(4.8 * NS, 0.0, vdd),
        "v(op_n)": won if direction > 0 else lost,
        "v(on_n)": lost if direction > 0 else won,
        "v(q)": q,
    }
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments=" ")
    return model.measure.load(path)


@pytest.mark.parametrize("direction", [1, -1])
def test_read_figures_of_a_known_read(tmp_path, direction):
    figures = model.read_figures(read_table(tmp_path / "read.txt", direction), 1.8, 35.0 * direction)
    assert figures["sae"] == pytest.approx(4.8 * NS, abs=1e-12)
    assert figures["eq"] == pytest.approx(2.7 * NS, abs=1e-12)
    assert figures["delay"] == pytest.approx(0.5 * NS, abs=1e-12)
    assert figures["latch"] == pytest.approx(0.2 * NS, abs=1e-12)
    assert figures["v_sae"] == pytest.approx(direction * 0.1 * 2.1 / 4, rel=1e-3)
    assert figures["direction"] == direction


def test_read_figures_refuse_a_read_that_does_not_land(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_figures(read_table(tmp_path / "short.txt", 1, q_crosses=False), 1.8, 35.0)
    with pytest.raises(model.ModelError):
        model.read_figures(read_table(tmp_path / "back.txt", 1, q_final=0.0), 1.8, 35.0)
    # a read of a 0 that is taken for a read of a 1
    with pytest.raises(model.ModelError):
        model.read_figures(read_table(tmp_path / "swapped.txt", -1), 1.8, 35.0)


# text from the tools

LOG = """delay dv_mv=35 delay_ns=0.50000 predicted_ns=0.50010 q=1
delay dv_mv=-35 delay_ns=0.60000 predicted_ns=0.60010 q=0
error_prob dv_mv=35 plus=1.0000e-20 minus=2.0000e-20
gain_at_sae_vv = 4.1
step_gain_at_sae_vv = 5.2
failures = 0
"""


def test_model_log_is_read_exactly():
    delays, probabilities, gains = model.parse_model_log(LOG, [35.0, -35.0])
    assert delays == {35.0: pytest.approx(0.5 * NS), -35.0: pytest.approx(0.6 * NS)}
    assert probabilities[35.0] == (1e-20, 2e-20)
    assert gains == (4.1, 5.2)


@pytest.mark.parametrize("change", [
    ("failures = 0", "failures = 1"),
    ("failures = 0\n", ""),
    ("q=0", "q=1"),
    ("delay_ns=0.60000", "delay_ns=-1.00000"),
    ("gain_at_sae_vv = 4.1", "gain_at_sae_vv = four"),
    ("step_gain_at_sae_vv = 5.2\n", ""),
    ("failures = 0", "failures = 0\nerror: preset read failed before 35 mV"),
])
def test_model_log_refuses_a_failure_or_a_garbled_line(change):
    with pytest.raises(model.ModelError):
        model.parse_model_log(LOG.replace(*change), [35.0, -35.0])
    with pytest.raises(model.ModelError):
        model.parse_model_log(LOG, [35.0, -35.0, 2.0])


def test_echoed_figure():
    assert model.echoed("x\noffset_mv = -0.125\n", "offset_mv") == -0.125
    for log in ("", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = nan\n", "offset_mv = abc\n"):
        with pytest.raises(model.ModelError):
            model.echoed(log, "offset_mv")


def test_template_fields_must_all_be_filled():
    assert model.fill("tran @STEP@n", {"STEP": 20}) == "tran 20n"
    with pytest.raises(model.ModelError):
        model.fill("tran @STEP@n @STOP@n", {"STEP": 20})


def test_environment_must_name_the_extracted_core(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt copsa_core bl blb\n.ends\n")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    assert model.environment(env) == (1.8, tmp_path)
    with pytest.raises(model.ModelError):
        model.environment({key: value for key, value in env.items() if key != "SIGNOFF_NETLIST"})
    netlist.write_text(".subckt copsa_preamp bl blb\n.ends\n")
    with pytest.raises(model.ModelError):
        model.environment(env)


def test_a_failed_simulation_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_ngspice(tmp_path, "broken", "broken deck\nr1 a 0 nokit_resistor\n.tran 1n 10n\n.end\n")


def test_the_bench_fails_without_its_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "copsa.model"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr


# the model itself, in Icarus

PARAMETERS = {
    "vdd": 1.8, "offset_mean_mv": 1.5, "offset_sigma_mv": 4.0, "gain": 8.0, "tau_ns": 2.5, "vsat_mv": 600.0,
    "t0_ns": 0.15, "tau_l_ns": 0.05, "v1_mv": 400.0, "t_set_ns": 0.2, "t_reset_ns": 0.3,
    "v_miss_set_mv": 10.0, "v_slow_set_mv": 8.0, "t_miss_set_ns": 0.2, "tau_miss_set_ns": 0.1,
    "v_miss_reset_mv": 0.0, "v_slow_reset_mv": 0.0, "t_miss_reset_ns": 0.0, "tau_miss_reset_ns": 0.0,
    "eq_release_ns": 1.7, "sae_ns": 3.8, "read_ns": 100.0,
}


def expected_delay(millivolts):
    time = np.array([model.CLK_RISE + PARAMETERS["sae_ns"] * NS])
    v = model.preamp_response(time, model.CLK_RISE + PARAMETERS["eq_release_ns"] * NS, millivolts * MV,
                              PARAMETERS["gain"], PARAMETERS["tau_ns"] * NS, PARAMETERS["vsat_mv"] * MV,
                              PARAMETERS["offset_mean_mv"] * MV)
    latch = {"t0": PARAMETERS["t0_ns"] * NS, "tau_l": PARAMETERS["tau_l_ns"] * NS, "v1": PARAMETERS["v1_mv"] * MV,
             "miss": {1: {"v": PARAMETERS["v_miss_set_mv"] * MV, "slow": PARAMETERS["v_slow_set_mv"] * MV,
                          "t": PARAMETERS["t_miss_set_ns"] * NS, "tau": PARAMETERS["tau_miss_set_ns"] * NS},
                      -1: NO_MISS}}
    return model.q_delay(v, latch, {1: PARAMETERS["t_set_ns"] * NS, -1: PARAMETERS["t_reset_ns"] * NS})[0]


def test_model_delays_follow_its_equations(tmp_path):
    points = [3.0, -3.0, 35.0, -35.0, 200.0]
    delays, _, (ramp_gain, step_gain) = model.run_model(tmp_path, PARAMETERS, points)
    for millivolts in points:
        assert delays[millivolts] == pytest.approx(expected_delay(millivolts), rel=0.005)
    # +3 mV is past the offset by less than v_miss, -3 mV is well past it
    assert delays[3.0] > delays[-3.0] + 0.2 * NS

    # gains at sae: 2.1 ns of a first-order response, for a step and for the ramp
    release, sae = (model.CLK_RISE + PARAMETERS[name] * NS for name in ("eq_release_ns", "sae_ns"))
    assert step_gain == pytest.approx(8.0 * (1 - math.exp(-2.1 / 2.5)), rel=1e-5)
    assert ramp_gain == pytest.approx(model.gains_at_sae(release, sae, 8.0, 2.5 * NS)[0], rel=1e-3)
    assert 0.6 < ramp_gain / step_gain < 0.9


def test_model_error_probability_from_the_offset(tmp_path):
    _, probabilities, (ramp_gain, step_gain) = model.run_model(tmp_path, PARAMETERS, [35.0])
    referral = step_gain / ramp_gain
    sigma, mean = referral * PARAMETERS["offset_sigma_mv"], referral * PARAMETERS["offset_mean_mv"]
    plus, minus = probabilities[5.0]
    assert plus == pytest.approx(0.5 * math.erfc((5.0 - mean) / (sigma * math.sqrt(2))), rel=1e-5)
    assert minus == pytest.approx(0.5 * math.erfc((5.0 + mean) / (sigma * math.sqrt(2))), rel=1e-5)
    assert probabilities[35.0][1] == pytest.approx(0.5 * math.erfc((35.0 + mean) / (sigma * math.sqrt(2))),
                                                   rel=1e-5)


def test_model_error_probability_from_the_decision_time(tmp_path):
    # q is read before the fastest decision, so every read that must move q fails
    _, probabilities, _ = model.run_model(tmp_path, dict(PARAMETERS, read_ns=0.3), [35.0])
    assert probabilities[35.0] == (pytest.approx(1.0), pytest.approx(1.0))

    # a read 0.1 ns after the t0 + t_set floor leaves the plus side a margin, the minus side none
    _, probabilities, (ramp_gain, step_gain) = model.run_model(tmp_path, dict(PARAMETERS, read_ns=0.45), [35.0])
    margin = PARAMETERS["v1_mv"] * math.exp(-0.1 / PARAMETERS["tau_l_ns"]) / ramp_gain
    referral = step_gain / ramp_gain
    sigma, mean = referral * PARAMETERS["offset_sigma_mv"], referral * PARAMETERS["offset_mean_mv"]
    assert probabilities[10.0][0] == pytest.approx(
        0.5 * math.erfc((10.0 - mean - margin) / (sigma * math.sqrt(2))), rel=1e-3)
    assert probabilities[10.0][1] == pytest.approx(1.0)
