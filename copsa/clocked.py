import math
import sys
from pathlib import Path

from copsa.budget import (LATCH, OPTIONAL, PREAMP, BudgetError, ContinuousModels, Device,
                          bench_environment, bisection_lines, deck, evaluate, finger, group, pair_sigma, probe, read,
                          run_ngspice, subcircuits)
from copsa.budget import main as budget_main

# one device of each matched pair takes the threshold step: role, fixture instance, cell, device
STEPPED = (
    ("input", "xamp", PREAMP, "xin1"),
    ("load", "xamp", PREAMP, "xdn"),
    ("cross", "xamp", PREAMP, "xxn"),
    ("source", "xamp", PREAMP, "xsn"),
    ("latch_in", "xlat", LATCH, "xinp"),
    ("regen_n", "xlat", LATCH, "xnp"),
    ("regen_p", "xlat", LATCH, "xpp"),
)

STEP = 0.01

# clocked reads as in the offset bench: q read once it is valid, 1.5 ns after clk falls
READ_TIME = 7.6e-9
Q_AT = 7.55e-9

# the nominal threshold within +-30 mV, each stepped one within +-25 mV of it, to about 0.02 mV
SPAN = 0.03
STEPS = 12
STEP_SPAN = 0.025
STEP_STEPS = 11


def bisection(label, centre, span, steps, after_reset=()):
    read_q = ("let qv = -1", f"meas tran qv find v(q) at={Q_AT:g}", "if qv gt half")
    return [
        *bisection_lines(label, READ_TIME, after_reset, f"{centre} - {span:g}", f"{centre} + {span:g}", steps,
                         "50p", read_q),
        f"let edge_{label} = abs(offset_{label} - ({centre})) gt {0.98 * span:g}",
        f'echo "edge_{label} = $&edge_{label}"',
    ]


def finger_probes(instance, device):
    return [f"{probe(instance, Device(name, [], device.model, 0, 0))}[delvto]" for name in device.fingers]


def clocked_deck(header, netlist, devices):
    control = [
        ".control",
        *[f"let {name} = 0" for name in ["half", "lo", "hi", "mid", "step", "qv"]
          + [f"{kind}_{label}" for kind in ("offset", "edge")
             for label in ["none"] + [role for role, *_ in STEPPED]]
          + [f"delvto_{role}_{index}" for role, instance, *_ in STEPPED if role in devices
             for index in range(len(devices[role].fingers))]],
        "op",
        "let half = v(vdd)/2",
    ]
    stepped = [(role, instance) for role, instance, *_ in STEPPED if role in devices]
    for role, instance in stepped:
        for index, text in enumerate(finger_probes(instance, devices[role])):
            control.append(f"let delvto_{role}_{index} = {text}")
    control += ["save vdd q", *bisection("none", "0", SPAN, STEPS)]

    # every finger of the stepped device moves by the same step
    for role, instance in stepped:
        alters = [f"alter {text} = delvto_{role}_{index} + {STEP:g}"
                  for index, text in enumerate(finger_probes(instance, devices[role]))]
        control += bisection(role, "offset_none", STEP_SPAN, STEP_STEPS, alters)
    return deck("Copsa clocked offset sensitivities: a threshold step on one device, bisected on the sense path", header, netlist, "sense_blocks.spice", control)


def stepped_devices(cells):
    devices = {}
    for role, _, cell, name in STEPPED:
        device = group(cells.get(cell, {}), name)
        if device is None and role in OPTIONAL:
            continue
        if device is None:
            raise BudgetError(f"{cell}: no device {name}")
        devices[role] = device
    return devices


def combine(constants, offsets):
    roles = [role for role, *_ in STEPPED if role in constants]
    for label in ["none"] + roles:
        if offsets[f"edge_{label}"] != 0:
            raise BudgetError(f"the bisection of {label} ended at the edge of its span")
    figures = {"offset_nominal_mv": 1e3 * offsets["offset_none"]}
    total = 0.0
    for role in roles:
        sensitivity = abs(offsets[f"offset_{role}"] - offsets["offset_none"]) / STEP
        term = sensitivity * constants[role]
        figures[f"clocked_k_{role}"] = sensitivity
        figures[f"clocked_{role}_mv"] = 1e3 * term
        total = math.hypot(total, term)
    figures["clocked_sigma_mv"] = 1e3 * total
    return figures


def clocked(env=None, workdir=None):
    """Each device type's clocked sensitivity times its pair sigma, at the corner that env names."""
    env, workdir = bench_environment(env, workdir)
    header_path, netlist_path = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    cells = subcircuits(read(netlist_path), (PREAMP, LATCH))
    models = ContinuousModels(read(header_path))
    devices = stepped_devices(cells)
    constants = {role: pair_sigma(models.threshold_constant(finger(device)), device)
                 for role, device in devices.items()}
    wanted = [f"{kind}_{label}" for kind in ("offset", "edge") for label in ["none"] + list(devices)]
    offsets = run_ngspice(workdir, "clocked", clocked_deck(header_path.resolve(), netlist_path.resolve(),
                                                           devices), wanted)
    return combine(constants, offsets)


def main():
    return budget_main((evaluate, clocked), "clocked")


if __name__ == "__main__":
    sys.exit(main())
