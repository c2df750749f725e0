import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from copsa import measure

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "copsa_sense_model.sv"
TESTBENCH = ROOT / "model" / "copsa_sense_model_tb.sv"

# read timing of the sense fixture: clk rises at 1 ns and falls 5 ns later, sense enable rises 3.4 ns
# after clk, at the earliest edge of its window, and the differential ramps from 0.2 ns after clk until
# 0.2 ns before sense enable; q is valid 1.5 ns after clk falls
CLK_RISE = 1e-9
SAE_PIN = CLK_RISE + 3.4e-9
CLK_FALL = CLK_RISE + 5e-9
RAMP_START = CLK_RISE + 0.2e-9
RAMP_END = SAE_PIN - 0.2e-9
Q_VALID = CLK_FALL + 1.55e-9

# threshold: the offset bench's bisection, with clk falling and q read where it is valid
BISECTION_STEPS = 11
BISECTION_READ = Q_VALID
BISECTION_STOP = Q_VALID + 0.05e-9

# fit differentials: the preamplifier with sense enable low, the latch at offsets from the threshold
PREAMP_FIT_MV = (15.0, 150.0)
PREAMP_STOP = 6e-9
LATCH_FIT_MV = (0.8, 1.0, 1.25, 1.55, 1.9, 2.3, 2.8, 3.4, 5.5, 8.0, 15.0, 45.0, 120.0, 300.0)
READ_STOP = 10e-9

# comparison differentials, none of them a fit point
COMPARE_MV = (2.0, 5.0, 10.0, 20.0, 35.0, 70.0, 200.0)
PROBABILITY_MV = (2.0, 5.0, 10.0, 35.0)

# preamplifier fit: integration step and search bounds
FIT_STEP = 5e-12
TAU_RANGE = (0.2e-9, 20e-9)
VSAT_RANGE = (0.05, 5.0)
SEARCH_STEPS = 60

# latch fit: V1 grid, and the least step that counts as a missed first try of the output latch
V1_GRID = 300
MISS_LEAST = 0.03e-9

# a missed first try needs the losing latch output to dip nearly as far as the winning one, which only
# inputs of a few mV allow (4 to 12 mV at tt, ff and fs); a split above this would only stand in
# for the curvature of the normal branch
MISS_MOST = 0.05

NGSPICE_TIMEOUT = 1800
ICARUS_TIMEOUT = 300


class ModelError(Exception):
    pass


# environment

def environment(env):
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD is {env['SIGNOFF_VDD']!r}") from None
    folder = Path(env["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise ModelError(f"no folder {folder}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise ModelError(f"{name}: no file {env[name]}")
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    if not re.search(r"^\.subckt\s+copsa_core\s", netlist, re.M | re.I):
        raise ModelError("copsa_core is not in SIGNOFF_NETLIST")
    return vdd, folder


# decks

def fill(text, values):
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ModelError(f"template field {left[0]} not filled")
    return text


def ns(seconds):
    return f"{seconds * 1e9:.4g}"


def preamp_runs(points):
    template = (DECKS / "preamp.sp").read_text()
    return "".join(fill(template, {"VD": f"{millivolts / 1000:.7g}", "STOP": ns(PREAMP_STOP), "FILE": name})
                   for name, millivolts in points)


def read_runs(points):
    template = (DECKS / "read.sp").read_text()
    return "".join(fill(template, {"VD": f"{millivolts / 1000:.7g}", "STOP": ns(READ_STOP), "FILE": name})
                   for name, millivolts in points)


def sense_deck(env, vdd, body):
    return fill((DECKS / "sense.sp").read_text(), {
        "HEADER": Path(env["SIGNOFF_HEADER"]).resolve(),
        "NETLIST": Path(env["SIGNOFF_NETLIST"]).resolve(),
        "BODY": body,
        "HALF": f"{vdd / 2:.6g}",
    })


def bisection_body():
    return fill((DECKS / "bisection.sp").read_text(), {
        "STEPS": BISECTION_STEPS,
        "READ_AT": ns(BISECTION_READ),
        "STOP": ns(BISECTION_STOP),
    })


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, ROOT=str(ROOT)), timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran over {NGSPICE_TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.splitlines()
               if re.search(r"\berror\b|PPerror|aborted|timestep too small|singular matrix", line, re.I)]
    if done.returncode != 0 or trouble:
        raise ModelError(f"{name}: ngspice failed ({trouble[0].strip() if trouble else f'exit {done.returncode}'})")
    return log


def echoed(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise ModelError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} = {found[0]}")
    return value


# waveforms

def single_crossing(time, signal, direction, after, what):
    found = measure.crossings(time, signal, direction)
    found = found[found > after]
    if not len(found):
        raise ModelError(f"{what} never crosses")
    return found[0]


def release_time(table, vdd):
    return single_crossing(table["time"], table["eq"] - vdd / 2, -1, CLK_RISE, f"{table.path}: eq")


def read_figures(table, vdd, millivolts):
    """sae_g edge, preamplifier output there, latch edges and q's edge, in s and V."""
    time = table["time"]
    sae = single_crossing(time, table["sae_g"] - vdd / 2, +1, CLK_RISE, f"{table.path}: sae_g")
    output = table["xcore.outp"] - table["xcore.outn"]
    direction = 1 if millivolts > 0 else -1
    q_edge = single_crossing(time, direction * (table["q"] - vdd / 2), +1, sae, f"{table.path}: q")
    if direction * (table["q"][-1] - vdd / 2) <= 0:
        raise ModelError(f"{table.path}: q does not end at the value read")
    winner = "op_n" if direction > 0 else "on_n"
    latch_edge = single_crossing(time, table[winner] - vdd / 2, -1, sae, f"{table.path}: {winner}")
    return {
        "sae": sae,
        "eq": release_time(table, vdd),
        "v_sae": float(np.interp(sae, time, output)),
        "delay": q_edge - sae,
        "latch": latch_edge - sae,
        "direction": direction,
    }


# preamplifier: tau du/dt = gain (x(t) - Vos) - u after the release, v = vsat tanh(u / vsat)

def ramp_share(time):
    return np.clip((time - RAMP_START) / (RAMP_END - RAMP_START), 0.0, 1.0)


def preamp_response(time, release, volts, gain, tau, vsat, offset=0.0):
    """Output for a differential of volts ramped over the wordline window and a static offset."""
    grid = np.arange(release, time[-1] + FIT_STEP, FIT_STEP)
    target = gain * (volts * ramp_share(grid[:-1] + FIT_STEP / 2) - offset)
    decay = math.exp(-FIT_STEP / tau)
    state = np.zeros(len(grid))
    for index, value in enumerate(target):
        state[index + 1] = value + (state[index] - value) * decay
    output = vsat * np.tanh(state / vsat)
    return np.where(time < release, 0.0, np.interp(time, grid, output))


def gains_at_sae(release, sae, gain, tau):
    """Output at sae per volt of a ramped differential and per volt of a static offset."""
    time = np.array([release, sae])
    ramp = float(preamp_response(time, release, 1.0, gain, tau, 1e6)[-1])
    return ramp, gain * (1 - math.exp(-(sae - release) / tau))


def golden(function, low, high, steps):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2


def fit_preamp(runs):
    """runs: (time, odd part of the output, differential in V, release) for a small and a large read."""
    small, large = runs[0], runs[-1]

    def window(run):
        time, output, volts, release = run
        keep = time >= release
        return time[keep], output[keep], volts, release

    small, large = window(small), window(large)
    vsat = 1e3

    def gain_for(tau, run, vsat):
        time, output, volts, release = run
        shape = preamp_response(time, release, volts, 1.0, tau, 1e3)
        if vsat < 1e3:
            # the limit is mild on the small read, so the linear gain is refined once through it
            linear = float(np.dot(shape, output) / np.dot(shape, shape))
            shape = preamp_response(time, release, volts, linear, tau, vsat) / linear
        return float(np.dot(shape, output) / np.dot(shape, shape))

    def small_error(log_tau):
        tau = math.exp(log_tau)
        gain = gain_for(tau, small, vsat)
        time, output, volts, release = small
        return float(np.sum((preamp_response(time, release, volts, gain, tau, vsat) - output) ** 2))

    def large_error(log_vsat):
        time, output, volts, release = large
        return float(np.sum((preamp_response(time, release, volts, gain, tau, math.exp(log_vsat)) - output) ** 2))

    for _ in range(2):
        tau = math.exp(golden(small_error, *np.log(TAU_RANGE), SEARCH_STEPS))
        gain = gain_for(tau, small, vsat)
        vsat = math.exp(golden(large_error, *np.log(VSAT_RANGE), SEARCH_STEPS))

    residual = 0.0
    for time, output, volts, release in (small, large):
        model = preamp_response(time, release, volts, gain, tau, vsat)
        residual = max(residual, float(np.max(np.abs(model - output)) / np.max(np.abs(output))))
    return {"gain": gain, "tau": tau, "vsat": vsat, "residual": residual}


# latch: t0 + tau_l ln(V1/|v|), t0 alone above V1; below v_miss the output latch's first try falls short

def latch_delay(v, t0, tau, v1):
    magnitude = np.abs(np.asarray(v, dtype=float))
    return t0 + tau * np.log(v1 / np.minimum(magnitude, v1))


def miss_delay(magnitude, miss):
    """Extra delay of the output latch's missed first try: t_miss + tau_miss ln(v_slow/|v|) up to
    v_slow, fading to 0 over the gap to v_miss linearly in ln|v|."""
    if magnitude >= miss["v"]:
        return 0.0
    if magnitude <= miss["slow"]:
        return miss["t"] + miss["tau"] * math.log(miss["slow"] / magnitude)
    return miss["t"] * math.log(miss["v"] / magnitude) / math.log(miss["v"] / miss["slow"])


def q_delay(v, latch, output_latch):
    """sae_g to q for latch inputs v (V), as the model computes it."""
    result = []
    for value in np.atleast_1d(np.asarray(v, dtype=float)):
        direction = 1 if value > 0 else -1
        magnitude = abs(value)
        delay = output_latch[direction] + latch_delay(magnitude, latch["t0"], latch["tau_l"], latch["v1"])
        result.append(float(delay + miss_delay(magnitude, latch["miss"][direction])))
    return np.array(result)


def fit_hinge(v, delay):
    """t0 and tau_l by least relative squares at each V1 of a log grid; the best V1."""
    v, delay = np.abs(np.asarray(v, dtype=float)), np.asarray(delay, dtype=float)
    grid = np.geomspace(v.min(), 4 * v.max(), V1_GRID)
    x = np.log(grid[None, :] / np.minimum(v[:, None], grid[None, :]))
    weight = (1 / delay ** 2)[:, None]
    s0, s1, s2 = np.sum(weight, 0), np.sum(weight * x, 0), np.sum(weight * x * x, 0)
    r0, r1 = np.sum(weight * delay[:, None], 0), np.sum(weight * delay[:, None] * x, 0)
    determinant = s0 * s2 - s1 * s1
    with np.errstate(divide="ignore", invalid="ignore"):
        t0 = (r0 * s2 - r1 * s1) / determinant
        tau = (s0 * r1 - s1 * r0) / determinant
    error = np.sum(weight * (t0[None, :] + tau[None, :] * x - delay[:, None]) ** 2, 0)
    valid = (determinant > 0) & (t0 > 0) & (tau > 0)
    if not valid.any():
        return None
    best = int(np.argmin(np.where(valid, error, np.inf)))
    return float(t0[best]), float(tau[best]), float(grid[best]), float(error[best])


def fit_miss(v, delay, v_slow, base):
    """t_miss and tau_miss over the slow reads by least relative squares, tau_miss at least 0;
    base is the normal branch at each read."""
    x = np.log(v_slow / np.abs(v))
    extra = delay - base
    weight = 1 / delay ** 2
    if len(v) >= 2 and np.ptp(x) > 0:
        columns = np.column_stack([np.ones_like(x), x]) * np.sqrt(weight)[:, None]
        (t_miss, tau_miss), *_ = np.linalg.lstsq(columns, extra * np.sqrt(weight), rcond=None)
        if tau_miss >= 0:
            return float(t_miss), float(tau_miss)
    return float(np.sum(weight * extra) / np.sum(weight)), 0.0


def fit_latch(reads, output_latch):
    """reads: (v at sae in V, sae_g to q in s, direction). Every split of each direction's reads
    into slow ones (smallest |v|, at most MISS_MOST) and normal ones is tried; a slow branch must add
    at least MISS_LEAST, and the split with the least relative squares wins."""
    by_direction = {}
    for v, delay, direction in reads:
        if v == 0 or delay <= 0 or np.sign(v) != direction:
            raise ModelError(f"latch fit: unusable read (v = {v:g} V, delay = {delay:g} s)")
        by_direction.setdefault(direction, []).append((abs(v), delay))
    if set(by_direction) != {1, -1} or min(len(points) for points in by_direction.values()) < 3:
        raise ModelError("latch fit needs three or more reads of each value")
    for direction in by_direction:
        by_direction[direction].sort()

    best = None
    splits = {direction: [0] + [count for count in range(1, len(points) - 2) if points[count][0] <= MISS_MOST]
              for direction, points in by_direction.items()}
    for slow_set in splits[1]:
        for slow_reset in splits[-1]:
            slow = {1: slow_set, -1: slow_reset}
            normal = [(magnitude, delay - output_latch[direction])
                      for direction, points in by_direction.items() for magnitude, delay in points[slow[direction]:]]
            hinge = fit_hinge(*zip(*normal))
            if hinge is None:
                continue
            t0, tau, v1, error = hinge
            latch = {"t0": t0, "tau_l": tau, "v1": v1, "miss": {}}
            valid = True
            for direction, points in by_direction.items():
                if slow[direction] == 0:
                    latch["miss"][direction] = {"v": 0.0, "slow": 0.0, "t": 0.0, "tau": 0.0}
                    continue
                v_miss, v_slow = points[slow[direction]][0], points[slow[direction] - 1][0]
                magnitude, delay = (np.array(column) for column in zip(*points[:slow[direction]]))
                base = output_latch[direction] + latch_delay(magnitude, t0, tau, v1)
                t_miss, tau_miss = fit_miss(magnitude, delay, v_slow, base)
                if t_miss < MISS_LEAST:
                    valid = False
                    break
                latch["miss"][direction] = {"v": v_miss, "slow": v_slow, "t": t_miss, "tau": tau_miss}
                model = base + t_miss + tau_miss * np.log(v_slow / magnitude)
                error += float(np.sum((model / delay - 1) ** 2))
            if valid and (best is None or error < best[0] - 1e-12):
                best = (error, latch)
    if best is None:
        raise ModelError("latch fit: no split gives a positive t0 and tau_l")
    latch = best[1]
    v = np.array([direction * magnitude for direction, points in by_direction.items() for magnitude, _ in points])
    delay = np.array([delay for points in by_direction.values() for _, delay in points])
    latch["residual"] = float(np.max(np.abs(q_delay(v, latch, output_latch) / delay - 1)))
    return latch


# comparison

def delay_error_pct(transistor, model):
    """Largest |model - transistor| / transistor over the points, in %."""
    if set(transistor) != set(model):
        raise ModelError("the model and the transistors were not run at the same points")
    worst = 0.0
    for point, reference in transistor.items():
        if not reference > 0 or not model[point] > 0:
            raise ModelError(f"no delay at {point:g} mV")
        worst = max(worst, abs(model[point] - reference) / reference * 100)
    return worst


def point_name(millivolts):
    return f"{'p' if millivolts > 0 else 'm'}{abs(millivolts):g}mv".replace(".", "p")


# the model in Icarus

def run_model(folder, parameters, points):
    build = folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(build), str(MODEL), str(TESTBENCH)],
                              capture_output=True, text=True, timeout=ICARUS_TIMEOUT)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()}")
    points_file = folder / "model_points.txt"
    points_file.write_text("".join(f"{millivolts:g}\n" for millivolts in points))
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    done = subprocess.run(["vvp", "-n", str(build), *arguments, f"+points={points_file}"],
                          capture_output=True, text=True, timeout=ICARUS_TIMEOUT)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode != 0:
        raise ModelError(f"the model testbench failed (exit {done.returncode})")
    return parse_model_log(log, points)


def parse_model_log(log, points):
    delays, probabilities, singles = {}, {}, {"gain_at_sae_vv": [], "step_gain_at_sae_vv": [], "failures": []}
    for line in log.splitlines():
        line = line.strip()
        if not line:
            continue
        delay = re.fullmatch(r"delay dv_mv=(\S+) delay_ns=(\S+) predicted_ns=(\S+) q=([01xz])", line)
        probability = re.fullmatch(r"error_prob dv_mv=(\S+) plus=(\S+) minus=(\S+)", line)
        single = re.fullmatch(r"(gain_at_sae_vv|step_gain_at_sae_vv|failures) = (\S+)", line)
        try:
            if delay:
                millivolts, value = float(delay.group(1)), float(delay.group(2))
                if value <= 0 or delay.group(4) != ("1" if millivolts > 0 else "0"):
                    raise ModelError(f"the model did not read {millivolts:g} mV ({line})")
                delays[millivolts] = value * 1e-9
            elif probability:
                probabilities[float(probability.group(1))] = (float(probability.group(2)),
                                                              float(probability.group(3)))
            elif single:
                singles[single.group(1)].append(float(single.group(2)))
            else:
                raise ModelError(f"the model log has a line it cannot read: {line}")
        except ValueError:
            raise ModelError(f"the model log has a number it cannot read: {line}") from None
    if sorted(delays) != sorted(points):
        raise ModelError(f"the model log has delays at {sorted(delays)}, not at {sorted(points)}")
    if singles["failures"] != [0]:
        raise ModelError(f"the model testbench reports failures = {singles['failures']}")
    for name in ("gain_at_sae_vv", "step_gain_at_sae_vv"):
        if len(singles[name]) != 1 or not singles[name][0] > 0:
            raise ModelError(f"the model log has no {name}")
    return delays, probabilities, (singles["gain_at_sae_vv"][0], singles["step_gain_at_sae_vv"][0])


# the bench

def evaluate(env):
    vdd, folder = environment(env)
    figures = {}

    # read threshold of the nominal path
    log = run_ngspice(folder, "model_offset", sense_deck(env, vdd, bisection_body()))
    offset = echoed(log, "offset_mv") / 1000
    if abs(offset) > 0.029:
        raise ModelError(f"offset {offset * 1e3:g} mV is at the edge of the bisection")
    figures["threshold_mean_mv"] = offset * 1e3

    # offset sigma from the matched-pair budget at this corner
    from copsa import budget
    try:
        sigma = budget.evaluate(env, folder)["offset_sigma_mv"]
    except budget.BudgetError as error:
        raise ModelError(f"offset budget: {error}") from None
    figures["offset_sigma_mv"] = sigma

    # transients: preamplifier, latch fit, comparison
    preamp_points = {sign * millivolts: f"preamp_{point_name(sign * millivolts)}.txt"
                     for millivolts in PREAMP_FIT_MV for sign in (1, -1)}
    fit_points = {sign * millivolts: f"fit_{point_name(sign * millivolts)}.txt"
                  for millivolts in LATCH_FIT_MV for sign in (1, -1)}
    compare_points = {sign * millivolts: f"compare_{point_name(sign * millivolts)}.txt"
                      for millivolts in COMPARE_MV for sign in (1, -1)}
    reads = [(name, offset * 1e3 + millivolts) for millivolts, name in fit_points.items()]
    reads += [(name, millivolts) for millivolts, name in compare_points.items()]
    body = fill((DECKS / "transients.sp").read_text(), {
        "PREAMP_RUNS": preamp_runs([(name, millivolts) for millivolts, name in preamp_points.items()]),
        "ONE_RUNS": read_runs([(name, millivolts) for name, millivolts in reads if millivolts >= 0]),
        "ZERO_RUNS": read_runs([(name, millivolts) for name, millivolts in reads if millivolts < 0]),
    })
    run_ngspice(folder, "model_transients", sense_deck(env, vdd, body))

    # preamplifier, from the odd part of each pair of reads
    runs = []
    for millivolts in PREAMP_FIT_MV:
        plus, minus = (measure.load(folder / preamp_points[sign * millivolts]) for sign in (1, -1))
        time = plus["time"]
        odd = ((plus["xcore.outp"] - plus["xcore.outn"])
               - np.interp(time, minus["time"], minus["xcore.outp"] - minus["xcore.outn"])) / 2
        runs.append((time, odd, millivolts / 1000, release_time(plus, vdd)))
    preamp = fit_preamp(runs)

    # output latch at the largest fit reads, where the latch edge is clean, then the latch
    fits = {millivolts: read_figures(measure.load(folder / name), vdd, millivolts)
            for millivolts, name in fit_points.items()}
    largest = max(LATCH_FIT_MV)
    output_latch = {fits[sign * largest]["direction"]: fits[sign * largest]["delay"] - fits[sign * largest]["latch"]
                    for sign in (1, -1)}
    if min(output_latch.values()) <= 0:
        raise ModelError("the output latch delay is not positive")
    latch = fit_latch([(fit["v_sae"], fit["delay"], fit["direction"]) for fit in fits.values()], output_latch)

    # transistors at the comparison points
    compares = {millivolts: read_figures(measure.load(folder / name), vdd, millivolts)
                for millivolts, name in compare_points.items()}
    transistor = {millivolts: compare["delay"] for millivolts, compare in compares.items()}
    release = float(np.mean([compare["eq"] for compare in compares.values()]))
    sae = float(np.mean([compare["sae"] for compare in compares.values()]))

    # the bisection's threshold is on the ramped differential, the model's offset is static
    ramp_gain, step_gain = gains_at_sae(release, sae, preamp["gain"], preamp["tau"])
    referral = step_gain / ramp_gain

    # the model at the same points, in Icarus
    parameters = {
        "vdd": vdd,
        "offset_mean_mv": offset * 1e3 / referral,
        "offset_sigma_mv": sigma,
        "gain": preamp["gain"],
        "tau_ns": preamp["tau"] * 1e9,
        "vsat_mv": preamp["vsat"] * 1e3,
        "t0_ns": latch["t0"] * 1e9,
        "tau_l_ns": latch["tau_l"] * 1e9,
        "v1_mv": latch["v1"] * 1e3,
        "t_set_ns": output_latch[1] * 1e9,
        "t_reset_ns": output_latch[-1] * 1e9,
        "v_miss_set_mv": latch["miss"][1]["v"] * 1e3,
        "v_slow_set_mv": latch["miss"][1]["slow"] * 1e3,
        "t_miss_set_ns": latch["miss"][1]["t"] * 1e9,
        "tau_miss_set_ns": latch["miss"][1]["tau"] * 1e9,
        "v_miss_reset_mv": latch["miss"][-1]["v"] * 1e3,
        "v_slow_reset_mv": latch["miss"][-1]["slow"] * 1e3,
        "t_miss_reset_ns": latch["miss"][-1]["t"] * 1e9,
        "tau_miss_reset_ns": latch["miss"][-1]["tau"] * 1e9,
        "ramp_start_ns": (RAMP_START - CLK_RISE) * 1e9,
        "ramp_end_ns": (RAMP_END - CLK_RISE) * 1e9,
        "eq_release_ns": (release - CLK_RISE) * 1e9,
        "sae_ns": (sae - CLK_RISE) * 1e9,
        # the latch must decide before sae_g falls with clk, and the output latch then sets q
        "read_ns": (CLK_FALL - SAE_PIN + min(output_latch.values())) * 1e9,
    }
    model, probabilities, (gain_at_sae, step_gain_at_sae) = run_model(folder, parameters, list(transistor))

    # figures
    figures["delay_error_pct"] = delay_error_pct(transistor, model)
    figures["sense_delay_35mv_ns"] = max(model[35.0], model[-35.0]) * 1e9
    for millivolts in PROBABILITY_MV:
        if millivolts not in probabilities:
            raise ModelError(f"the model log has no error probability at {millivolts:g} mV")
        figures[f"error_prob_{millivolts:g}mv"] = max(probabilities[millivolts])
    figures["offset_mean_mv"] = parameters["offset_mean_mv"]
    figures["threshold_sigma_mv"] = sigma * step_gain_at_sae / gain_at_sae
    figures["gain_vv"] = parameters.pop("gain")
    figures.update((name, value) for name, value in parameters.items()
                   if name not in ("vdd", "offset_mean_mv", "offset_sigma_mv"))
    figures["gain_at_sae_vv"] = gain_at_sae
    figures["step_gain_at_sae_vv"] = step_gain_at_sae
    figures["preamp_fit_residual_pct"] = preamp["residual"] * 100
    figures["latch_fit_residual_pct"] = latch["residual"] * 100
    for millivolts in transistor:
        figures[f"transistor_delay_{point_name(millivolts)}_ns"] = transistor[millivolts] * 1e9
        figures[f"model_delay_{point_name(millivolts)}_ns"] = model[millivolts] * 1e9
    return figures


def main():
    try:
        figures = evaluate(os.environ)
    except (ModelError, measure.MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
