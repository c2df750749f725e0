import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = "rtl/copsa_wake.sv"
TOP = "copsa_wake"
OUT = Path("build/wake")
KIT = "sky130_fd_sc_hd"
LIBERTY = f"sky130A/libs.ref/{KIT}/lib/{KIT}__tt_025C_1v80.lib"
KIT_SPICE = f"sky130A/libs.ref/{KIT}/spice/{KIT}.spice"

# probe, low-power, clock-tree, delay and tristate cells, and the weak _0 sizes, stay out of the mapped glue
DONT_USE = ["*probe*", "*lpflow*", "*_0", "*clk*", "*dly*", "*einv*", "*ebufn*", "*conb*", "*bufbuf*",
            "*sparecell*"]

SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
PINS = ["clk", "sae", "pd", "bias_ok", "pre_n", "evaluate", "sae_g", "force", "pd_bias", "ready", "vdd", "vss"]


class NetlistError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root)


def yosys_script(rtl, liberty, json_path):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {rtl}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        "opt_clean -purge",
        "check -assert",
        f"write_json {json_path}",
    ])


def yosys_version():
    try:
        result = subprocess.run(["yosys", "-V"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise NetlistError(f"yosys -V failed ({error})") from None
    return result.stdout.split("(")[0].strip()


def synthesise(rtl, liberty, json_path, log_path):
    script = yosys_script(rtl, liberty, json_path)
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log_path), "-p", script],
                                capture_output=True, text=True)
    except OSError as error:
        raise NetlistError(f"yosys cannot run ({error})") from None
    if result.returncode != 0:
        raise NetlistError(f"yosys failed, see {log_path}\n{result.stderr.strip()}")


def kit_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error})") from None
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"{path}: no subcircuits")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def bit_names(module):
    names = {}

    # ports first, then the source's own nets, shortest name first
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            raise NetlistError(f"port {port} is {len(info['bits'])} bits wide, only single-bit ports are typed out")
        bit = info["bits"][0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to the constant {bit} with no tie cell")
        if bit in names:
            raise NetlistError(f"port {port} is tied straight to port {names[bit]}")
        names[bit] = port

    taken = set(names.values()) | {"vdd", "vss"}
    if len(taken) != len(names) + 2:
        raise NetlistError("a port is named vdd or vss")
    public = sorted((name, info) for name, info in module["netnames"].items() if not info.get("hide_name"))
    for name, info in sorted(public, key=lambda item: len(item[0])):
        bits = info["bits"]
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            candidate = spice_name(name if len(bits) == 1 else f"{name}_{index + offset}")
            if candidate and candidate not in taken:
                names[bit] = candidate
                taken.add(candidate)
    return names


def net_of(bits, names, where):
    if len(bits) != 1:
        raise NetlistError(f"{where} has {len(bits)} bits")
    bit = bits[0]
    if not isinstance(bit, int):
        raise NetlistError(f"{where} is tied to the constant {bit} with no tie cell")
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


def source_line(cell):
    found = re.search(r":(\d+)\.", cell.get("attributes", {}).get("src", ""))
    return int(found.group(1)) if found else sys.maxsize


def render(design, pins, source, tool):
    if TOP not in design.get("modules", {}):
        raise NetlistError(f"no module {TOP} in the synthesised design")
    module = design["modules"][TOP]
    names = bit_names(module)

    ports = list(module["ports"])
    if ports + ["vdd", "vss"] != PINS:
        raise NetlistError(f"ports {' '.join(ports)} differ from {' '.join(PINS[:-2])}")

    # every net needs exactly one driver
    drivers = {info["bits"][0]: f"input {port}" for port, info in module["ports"].items()
               if info["direction"] == "input"}
    cells = []
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if not kind.startswith(f"{KIT}__") or kind not in pins:
            raise NetlistError(f"cell {cell_name} is of type {kind}, which is not a kit cell")
        signal_pins = [pin for pin in pins[kind] if pin not in SUPPLIES]
        if set(cell["connections"]) != set(signal_pins):
            raise NetlistError(f"cell {cell_name} ({kind}) connects {sorted(cell['connections'])}, "
                               f"the kit has {signal_pins}")
        for pin, bits in cell["connections"].items():
            direction = cell["port_directions"].get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"cell {cell_name} pin {pin} has direction {direction}")
            if direction == "output":
                bit = bits[0] if len(bits) == 1 else None
                if bit in drivers:
                    raise NetlistError(f"net of {cell_name}.{pin} is also driven by {drivers[bit]}")
                drivers[bit] = f"{cell_name}.{pin}"
        cells.append((cell_name, cell))

    for port, info in module["ports"].items():
        if info["direction"] == "output" and info["bits"][0] not in drivers:
            raise NetlistError(f"output {port} is driven by no cell")
    for cell_name, cell in cells:
        for pin, bits in cell["connections"].items():
            net = net_of(bits, names, f"{cell_name}.{pin}")
            if cell["port_directions"][pin] == "input" and bits[0] not in drivers:
                raise NetlistError(f"{cell_name}.{pin} is on {net}, which nothing drives")

    # instance names: the source's own, else the net that the cell drives
    used, lines_named, lines_mapped = set(), [], []
    for cell_name, cell in sorted(cells, key=lambda item: source_line(item[1])):
        kind = cell["type"]
        if not cell.get("hide_name"):
            instance = spice_name(cell_name)
            if not instance.lower().startswith("x"):
                instance = "x" + instance
        else:
            outputs = [bits for pin, bits in cell["connections"].items()
                       if cell["port_directions"][pin] == "output"]
            instance = "x" + names[outputs[0][0]] if outputs else "xcell"
        base, number = instance, 1
        while instance.lower() in used:
            number += 1
            instance = f"{base}_{number}"
        used.add(instance.lower())

        nodes = [SUPPLIES[pin] if pin in SUPPLIES else net_of(cell["connections"][pin], names, f"{cell_name}.{pin}")
                 for pin in pins[kind]]
        line = f"{instance} {' '.join(nodes)} {kind}"
        (lines_mapped if cell.get("hide_name") else lines_named).append(line)

    if not lines_named:
        raise NetlistError("no kit cell instantiated by name survived synthesis")
    return "\n".join([
        f"* generated from {source} by copsa/wake_netlist.py with {tool}; do not edit",
        f".subckt {TOP} {' '.join(PINS)}",
        "",
        "* kit cells instantiated by name",
        *lines_named,
        "",
        "* synthesised registers and glue",
        *sorted(lines_mapped),
        "",
        f".ends {TOP}",
        "",
    ])


def build(out=OUT):
    root = pdk_root()
    liberty, kit_spice = root / LIBERTY, root / KIT_SPICE
    for path in (liberty, kit_spice, ROOT / RTL):
        if not path.is_file():
            raise NetlistError(f"{path} is missing")

    out = ROOT / out
    out.mkdir(parents=True, exist_ok=True)
    json_path = out / f"{TOP}.json"
    json_path.unlink(missing_ok=True)
    synthesise(ROOT / RTL, liberty, json_path, out / "yosys.log")
    try:
        design = json.loads(json_path.read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"{json_path}: cannot read ({error})") from None

    text = render(design, kit_pins(kit_spice), RTL, yosys_version())
    spice = out / f"{TOP}.spice"
    spice.write_text(text)
    return spice


def main():
    try:
        spice = build()
    except NetlistError as error:
        print(f"copsa.wake_netlist: {error}", file=sys.stderr)
        return 1
    print(f"wrote {spice.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
