import ast
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "benches" / "budget"

PREAMP = "copsa_preamp"
LATCH = "copsa_latch"

# latch alone: gate shift, mobility step, bisection and timing
SHIFT = 0.01
BETA_STEP = 0.02
SPAN = 0.04
LATCH_SAE = 1e-9
STEPS = 15
READ_AFTER_SAE = 1.2e-9

# reads of the gain at t_sae, as in the extracted-core bench
READ_MV = 10.0
T_SAE = 4.45e-9

NGSPICE_TIMEOUT = 1800


class BudgetError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    w: float
    l: float
    fingers: tuple = ()


# netlists

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BudgetError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text, names=None):
    """Devices of each subcircuit, or of the named ones only, so a kit cell's forms never stop the run."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BudgetError(f"subcircuit {words[1]} opened inside {current}")
            current = words[1].lower()
            cells[current] = {}
        elif keyword == ".ends":
            if current is None:
                raise BudgetError(".ends with no open subcircuit")
            current = None
        elif current is not None and keyword.startswith("x") and (names is None or current in names):
            device = parse_device(words)
            if device is not None:
                cells[current][device.name] = device
    if current is not None:
        raise BudgetError(f"subcircuit {current} is not closed")
    return cells


def parse_device(words):
    model_index = next((index for index, word in enumerate(words)
                        if word.lower().startswith("sky130_fd_pr__")), None)
    if model_index is None:
        return None
    params = {}
    for word in words[model_index + 1:]:
        if "=" not in word:
            raise BudgetError(f"{words[0]}: unreadable parameter {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    sizes = {}
    for key in ("w", "l"):
        if key not in params:
            raise BudgetError(f"{words[0]}: no {key}")
        try:
            sizes[key] = float(params[key])
        except ValueError:
            raise BudgetError(f"{words[0]}: {key}={params[key]} is not a plain number in um") from None
        if not sizes[key] > 0:
            raise BudgetError(f"{words[0]}: {key}={params[key]}")
    if "m" in params or "mult" in params or params.get("nf", "1") != "1":
        raise BudgetError(f"{words[0]}: a multiplier or nf is not handled; each finger is an instance of its own")
    model = words[model_index].lower().removeprefix("sky130_fd_pr__")
    return Device(words[0].lower(), [node.lower() for node in words[1:model_index]], model,
                  sizes["w"], sizes["l"])


def group(cell, name):
    """A device drawn as fingers, one instance each (name_0, name_1, ...), or a single instance: the
    whole device, with its total width and the finger instances it stands for."""
    pattern = re.compile(rf"{re.escape(name)}(_\d+)?$")
    parts = [device for key, device in cell.items() if pattern.match(key)]
    if not parts:
        return None
    first = parts[0]
    for part in parts[1:]:
        if (part.model, part.w, part.l, part.nodes) != (first.model, first.w, first.l, first.nodes):
            raise BudgetError(f"{part.name} differs from {first.name}, a finger of the same device")
    return Device(name, first.nodes, first.model, sum(part.w for part in parts), first.l,
                  tuple(part.name for part in parts))


def finger(device):
    """One finger of a device, whose width sets the model's bin."""
    return Device(device.fingers[0], device.nodes, device.model, device.w / len(device.fingers), device.l,
                  device.fingers[:1])


PREAMP_PAIRS = {"input": ("xin1", "xin2"), "load": ("xdn", "xdp"), "cross": ("xxn", "xxp"),
                "source": ("xsn", "xsp")}

# load current sources are a pair of the design only where it has them
OPTIONAL = {"source"}
LATCH_PAIRS = {"latch_in": ("xinp", "xinn"), "regen_n": ("xnp", "xnn"), "regen_p": ("xpp", "xpn")}


def cell_groups(cells):
    """The matched devices of the preamplifier and the latch, each as one Device with its fingers."""
    for cell in (PREAMP, LATCH):
        if cell not in cells:
            raise BudgetError(f"{cell} is not in the netlist")
    groups = {}
    for cell, pairs in ((PREAMP, PREAMP_PAIRS), (LATCH, LATCH_PAIRS)):
        for role, names in pairs.items():
            found = {name: group(cells[cell], name) for name in names}
            if role in OPTIONAL and not any(found.values()):
                continue
            for name, device in found.items():
                if device is None:
                    raise BudgetError(f"{cell}: no device {name}")
                groups[(cell, name)] = device
    return groups


def core_devices(netlist_text):
    cells = subcircuits(netlist_text, (PREAMP, LATCH))
    groups = cell_groups(cells)

    def of(name, cell=PREAMP):
        return groups[(cell, name)]

    # the loads' roles are read from their connections, not only their names
    for name in ("xdn", "xdp"):
        drain, gate = of(name).nodes[:2]
        if drain != gate:
            raise BudgetError(f"{PREAMP}.{name} is not diode-connected")
    for name, other in (("xxn", "xdp"), ("xxp", "xdn")):
        if of(name).nodes[1] != of(other).nodes[0]:
            raise BudgetError(f"{PREAMP}.{name} is not cross-coupled to the other output")
    for name, diode in (("xsn", "xdn"), ("xsp", "xdp")):
        if (PREAMP, name) in groups and of(name).nodes[2] != of(diode).nodes[2]:
            raise BudgetError(f"{PREAMP}.{name} is not a source from the loads' supply")

    core = {}
    for cell, pairs in ((PREAMP, PREAMP_PAIRS), (LATCH, LATCH_PAIRS)):
        for role, (first, second) in pairs.items():
            if (cell, first) not in groups:
                continue
            a, b = of(first, cell), of(second, cell)
            if (a.model, a.w, a.l, len(a.fingers)) != (b.model, b.w, b.l, len(b.fingers)):
                raise BudgetError(f"{cell}: {first} and {second} differ")
            core[role] = a
    return core


# kit constants

class Expression:
    """A SPICE parameter expression, evaluated with Python's parser on a short list of nodes."""

    FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max}
    NODES = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Constant, ast.Load,
             ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)

    def __init__(self, text):
        source = text.strip().strip("{}'\"").replace("^", "**").lower()
        try:
            self.tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise BudgetError(f"unreadable expression {text!r}") from None
        for node in ast.walk(self.tree):
            if not isinstance(node, self.NODES):
                raise BudgetError(f"unsupported {type(node).__name__} in {text!r}")
        self.text = text

    def value(self, lookup):
        def walk(node):
            if isinstance(node, ast.Expression):
                return walk(node.body)
            if isinstance(node, ast.Constant):
                return float(node.value)
            if isinstance(node, ast.Name):
                return lookup(node.id)
            if isinstance(node, ast.UnaryOp):
                operand = walk(node.operand)
                return -operand if isinstance(node.op, ast.USub) else operand
            if isinstance(node, ast.BinOp):
                left, right = walk(node.left), walk(node.right)
                operator = type(node.op)
                if operator is ast.Add:
                    return left + right
                if operator is ast.Sub:
                    return left - right
                if operator is ast.Mult:
                    return left * right
                if operator is ast.Div:
                    return left / right
                return left ** right
            if isinstance(node, ast.Call):
                name = node.func.id if isinstance(node.func, ast.Name) else ""
                if name == "agauss":
                    return lookup("__agauss__")
                if name not in self.FUNCTIONS:
                    raise BudgetError(f"unknown function {name} in {self.text!r}")
                return self.FUNCTIONS[name](*[walk(argument) for argument in node.args])
            raise BudgetError(f"cannot evaluate {self.text!r}")

        return walk(self.tree)


def header_includes(header_text):
    paths = []
    for line in header_text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            paths.append(Path(match.group(1)))
    return paths


def param_texts(text):
    params = {}
    for line in logical_lines(text):
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", line[6:]):
            params[name.lower()] = value
    return params


class ContinuousModels:
    """The kit's continuous models, which the header includes and every bench simulates."""

    def __init__(self, header_text):
        includes = header_includes(header_text)
        self.fet_path = next((path for path in includes if path.name == "models_fet.spice"), None)
        if self.fet_path is None:
            raise BudgetError("the header includes no models_fet.spice")
        self.params = param_texts(header_text)
        for path in includes:
            if path.name.startswith("parameters_fet") or path.name == "models_global.spice":
                self.params.update(param_texts(read(path)))
        if not any(name.startswith("sw_mm_vth0_") for name in self.params):
            raise BudgetError("no matching constants sw_mm_vth0_* in the header's model files")
        self.fet_text = read(self.fet_path)
        self.pdk = self.fet_path.resolve().parents[3]

    def device_definitions(self, model):
        pattern = rf"(?ims)^\.subckt\s+sky130_fd_pr__{re.escape(model)}\s.*?(?=^\.model)"
        match = re.search(pattern, self.fet_text)
        if match is None:
            raise BudgetError(f"{self.fet_path}: no subcircuit sky130_fd_pr__{model}")
        definitions = {}
        for line in logical_lines(match.group(0)):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", line):
                definitions.setdefault(name.lower(), value)
        if "delvto" not in definitions:
            raise BudgetError(f"{self.fet_path}: sky130_fd_pr__{model} has no delvto")
        return definitions

    def threshold_constant(self, device):
        """Avt in V um: the change of delvto per unit AGAUSS draw, times sqrt(W L)."""
        definitions = self.device_definitions(device.model)
        local = {"l": device.l, "w": device.w, "mult": 1.0, "nf": 1.0,
                 "mc_mm_switch": 1.0, "mismatch_factor": 1.0}

        def delvto(draw):
            def lookup(name):
                if name == "__agauss__":
                    return draw
                if name in local:
                    return local[name]
                if name in definitions and name.startswith("swx_"):
                    return Expression(definitions[name]).value(lookup)
                if name in self.params:
                    return Expression(self.params[name]).value(lookup)
                raise BudgetError(f"sky130_fd_pr__{device.model}: no value for {name}")
            return Expression(definitions["delvto"]).value(lookup)

        constant = (delvto(1.0) - delvto(0.0)) * math.sqrt(device.w * device.l)
        if not constant > 0:
            raise BudgetError(f"sky130_fd_pr__{device.model}: delvto has no mismatch draw")
        return constant

    def oxide_constant(self, device, process):
        """Relative toxe sigma times sqrt(W L), in um, from the device's bin in the per-bin models."""
        spice = self.pdk / "libs.ref" / "sky130_fd_pr" / "spice"
        model_path = spice / f"sky130_fd_pr__{device.model}__{process}.pm3.spice"
        mismatch_path = spice / f"sky130_fd_pr__{device.model}__mismatch.corner.spice"
        toxe = Expression(bin_toxe(read(model_path), device, model_path))
        slopes = param_texts(read(mismatch_path))
        local = {"l": device.l, "w": device.w, "mult": 1.0, "mc_mm_switch": 1.0}

        def toxe_at(draw):
            def lookup(name):
                if name == "__agauss__":
                    return draw
                if name in local:
                    return local[name]
                if name in slopes:
                    return Expression(slopes[name]).value(constant_only)
                raise BudgetError(f"{model_path}: no value for {name} in toxe")
            return toxe.value(lookup)

        names = sorted(set(re.findall(r"\w*toxe_slope\w*", toxe.text.lower())))
        return (toxe_at(1.0) / toxe_at(0.0) - 1) * math.sqrt(device.w * device.l), ", ".join(names)


def bin_toxe(text, device, path):
    w, l = device.w * 1e-6, device.l * 1e-6
    found = []
    for block in re.split(r"(?im)^\.model\s+", text)[1:]:
        limits = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            match = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", block)
            if match is None:
                raise BudgetError(f"{path}: model {block.split()[0]} has no {key}")
            limits[key] = float(match.group(1))
        # the simulator's bin test: min <= size < max
        if limits["lmin"] <= l * (1 + 1e-9) and l < limits["lmax"] * (1 - 1e-9) \
                and limits["wmin"] <= w * (1 + 1e-9) and w < limits["wmax"] * (1 - 1e-9):
            match = re.search(r"\btoxe\s*=\s*(\{[^}]*\})", block, re.IGNORECASE)
            if match is None:
                raise BudgetError(f"{path}: bin {block.split()[0]} has no toxe expression")
            found.append(match.group(1))
    if len(found) != 1:
        raise BudgetError(f"{path}: {len(found)} bins for w={device.w} l={device.l}")
    return found[0]


def constant_only(name):
    raise BudgetError(f"{name} in a constant")


def pair_sigma(constant, device):
    return math.sqrt(2) * constant / math.sqrt(device.w * device.l)


# decks

def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: cannot read ({error})") from None


def expand(path, seen=()):
    """A fixture with $ROOT filled in and the project's own includes inlined."""
    path = Path(path).resolve()
    if path in seen:
        raise BudgetError(f"{path} includes itself")
    lines = []
    for line in read(path).replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            lines.append(expand(match.group(1), seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def figures_from(log_text):
    figures = {}
    for line in log_text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BudgetError(f"unreadable figure line {line!r}") from None
        if not math.isfinite(value):
            raise BudgetError(f"figure {match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def run_ngspice(workdir, name, text, wanted):
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise BudgetError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BudgetError(f"{deck}: ngspice ran past {NGSPICE_TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BudgetError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise BudgetError(f"{deck}: {errors[0].strip()}, see {log}")
    figures = figures_from(result.stdout)
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise BudgetError(f"{deck}: no {', '.join(missing)} in {log}")
    return figures


def deck(title, header, netlist, fixture, control):
    """A deck of the kit header, the run's netlist, a fixture of benches/budget and a control block."""
    return "\n".join([title, f".include {header}", f".include {netlist}", expand(FIXTURES / fixture),
                      *control, ".endc", ".end", ""])


def probe(cell_instance, device):
    return f"@m.{cell_instance}.{device.name}.msky130_fd_pr__{device.model}"


PARAMETERS = ("gm", "id", "vth", "vdsat", "vgs", "vds")


def op_lines(instance, devices):
    lines = []
    for device in devices:
        for name in device.fingers:
            part = Device(name, device.nodes, device.model, device.w, device.l)
            for parameter in PARAMETERS:
                lines.append(f"let {name}_{parameter} = {probe(instance, part)}[{parameter}]")
                lines.append(f'echo "{name}_{parameter} = $&{name}_{parameter}"')
    return lines


OP_GROUPS = ("xin1", "xin2", "xdn", "xdp", "xxn", "xxp", "xsn", "xsp", "xtail")


def op_wanted(devices):
    return [f"{name}_{parameter}" for device in devices for name in device.fingers for parameter in PARAMETERS]


def op_totals(figures, devices):
    """Each device's operating point from its fingers: gm and id summed, the rest of the first."""
    totals = dict(figures)
    for device in devices:
        for parameter in PARAMETERS:
            values = [figures[f"{name}_{parameter}"] for name in device.fingers]
            totals[f"{device.name}_{parameter}"] = sum(values) if parameter in ("gm", "id") else values[0]
    return totals


def op_devices(preamp_cell):
    """The preamplifier's devices whose operating point the budget reads; the sources where it has them."""
    devices = []
    for name in OP_GROUPS:
        device = group(preamp_cell, name)
        if device is None and name not in PREAMP_PAIRS["source"]:
            raise BudgetError(f"{PREAMP}: no device {name}")
        if device is not None:
            devices.append(device)
    return devices


def preamp_deck(header, netlist, preamp_cell):
    devices = op_devices(preamp_cell)
    stepped = devices[0]
    delvto = [f"{probe('xamp', Device(name, [], stepped.model, 0, 0))}[delvto]" for name in stepped.fingers]
    control = [
        ".control",
        *[f"let {name} = 0" for name in ["vddv"] + [f"delvto_{index}" for index in range(len(delvto))]],
        "op",
        "let vddv = v(vdd)",
        "",
        "* evaluation phase held: clk high, precharge and equaliser off, sae low",
        "alterparam clk0 = $&vddv",
        "reset",
        "save all",
        "op",
        *op_lines("xamp", devices),
        "let outcm_v = (v(outp) + v(outn))/2",
        'echo "outcm_v = $&outcm_v"',
        *[f"let delvto_{index} = {probe_text}" for index, probe_text in enumerate(delvto)],
        "",
        "* reads of plus and minus 10 mV ramped over the wordline window",
        "alterparam clk0 = 0",
        "save outp outn",
    ]
    for label, sign in (("plus", 1), ("minus", -1)):
        control += [
            f"alterparam vd = {sign * READ_MV / 1000:g}",
            "reset",
            "tran 50p 5n",
            "let out = v(outp) - v(outn)",
            f"let odt_{label} = 1e3",
            f"meas tran odt_{label} find out at={T_SAE:g}",
            f'echo "odt_{label} = $&odt_{label}"',
            f"wrdata gain_{label}.txt v(outp) v(outn)",
        ]

    # a static offset of 10 mV either way, as a threshold step on every finger of xin1 from the
    # start, for the gain that a mismatch sees by t_sae; xin1 is on bl, so a lower threshold reads as
    # bl high
    control.append("alterparam vd = 0")
    for label, sign in (("plus", -1), ("minus", 1)):
        control += [
            "reset",
            *[f"alter {probe_text} = delvto_{index} + {sign * READ_MV / 1000:g}"
              for index, probe_text in enumerate(delvto)],
            "tran 50p 5n",
            "let out = v(outp) - v(outn)",
            f"let ost_{label} = 1e3",
            f"meas tran ost_{label} find out at={T_SAE:g}",
            f'echo "ost_{label} = $&ost_{label}"',
            f"wrdata static_{label}.txt v(outp) v(outn)",
        ]
    return deck("Copsa offset budget: preamplifier operating point and gain at t_sae", header, netlist, "sense_blocks.spice", control)


# each latch device under test and the global parameter of the source in series with its gate
PERTURBED = {"xinp": "shift_in", "xnp": "shift_n", "xpp": "shift_p"}

# bisections of the latch alone: label, device, threshold shift (V) or mobility factor
LATCH_CASES = (
    ("none", None, None),
    ("vth_in", "xinp", SHIFT),
    ("vth_n", "xnp", SHIFT),
    ("vth_p", "xpp", SHIFT),
    ("beta_in", "xinp", 1 + BETA_STEP),
    ("beta_n", "xnp", 1 + BETA_STEP),
    ("beta_p", "xpp", 1 + BETA_STEP),
)


def perturbed_latch(netlist_text, latch_cell):
    """The netlist with a source in series with the gate of xinp, xnp and xpp, shared by their fingers."""
    lines = netlist_text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{LATCH}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise BudgetError(f"{LATCH} is not in the netlist")
    end = next((index for index in range(start, len(lines))
                if re.match(r"\s*\.ends", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise BudgetError(f"{LATCH} is not closed")
    body = []
    done = set()
    for line in lines[start + 1:end]:
        words = line.split()
        name = re.sub(r"_\d+$", "", words[0].lower()) if words else ""
        if name not in PERTURBED:
            body.append(line)
            continue
        words[2] = f"{name}_gate"
        body.append(" ".join(words))
        if name not in done:
            body.append(f"v{name}_shift {name}_gate {group(latch_cell, name).nodes[1]} dc {{{PERTURBED[name]}}}")
        done.add(name)
    if done != set(PERTURBED):
        raise BudgetError(f"{LATCH}: no line for {', '.join(sorted(set(PERTURBED) - done))}")
    defaults = " ".join(f"{shift}=0" for shift in PERTURBED.values())
    return "\n".join([f".param {defaults}", *lines[:start + 1], *body, *lines[end:]])


def bisection_lines(label, read_time, after_reset=(), low=f"{-SPAN:g}", high=f"{SPAN:g}", steps=STEPS,
                    step="20p", decide=("let decision = v(on_n) - v(op_n)", "let dec = decision[length(decision) - 1]",
                                        "if dec gt 0")):
    """A bisection of vd between low and high; decide ends in the test that a read came out high."""
    return [
        f"let lo = {low}",
        f"let hi = {high}",
        "let step = 0",
        f"while step < {steps}",
        "  let mid = (lo + hi)/2",
        "  alterparam vd = $&mid",
        "  reset",
        *[f"  {line}" for line in after_reset],
        f"  tran {step} {read_time:g}",
        *[f"  {line}" for line in decide],
        "    let hi = mid",
        "  else",
        "    let lo = mid",
        "  end",
        "  let step = step + 1",
        "end",
        f"let offset_{label} = (lo + hi)/2",
        f'echo "offset_{label} = $&offset_{label}"',
    ]


def latch_deck(header, netlist, latch_cell):
    read_time = LATCH_SAE + READ_AFTER_SAE
    labels = [label for label, _, _ in LATCH_CASES]
    control = [
        ".control",
        *[f"let {name} = 0" for name in ["vcm_v", "lo", "hi", "mid", "step", "dec"]
          + [f"offset_{label}" for label in labels]],
        "op",
        "let vcm_v = (v(cmp) + v(cmn))/2",
        'echo "vcm_v = $&vcm_v"',
        "alterparam vcm = $&vcm_v",
        f"alterparam tsae = {LATCH_SAE:g}",
        "save op_n on_n",
    ]
    # reset restores mulu0, so the beta cases set it again before every run
    for label, name, value in LATCH_CASES:
        if label.startswith("vth"):
            control.append(f"alterparam {PERTURBED[name]} = {value:g}")
            control += bisection_lines(label, read_time)
            control.append(f"alterparam {PERTURBED[name]} = 0")
        elif label.startswith("beta"):
            device = group(latch_cell, name)
            mobility = [f"alter {probe('xlat', Device(part, [], device.model, 0, 0))}[mulu0] = {value:g}"
                        for part in device.fingers]
            control += bisection_lines(label, read_time, mobility)
        else:
            control += bisection_lines(label, read_time)
    return deck("Copsa offset budget: latch alone, input offset with one device perturbed at a time", header, netlist, "latch_alone.spice", control)


# the budget

def bench_environment(env=None, workdir=None):
    """The SIGNOFF_* variables of a command bench (os.environ by default) and its work folder."""
    env = os.environ if env is None else env
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS"):
        if not env.get(key):
            raise BudgetError(f"{key} is not set")
    workdir = Path(workdir or env.get("SIGNOFF_DIR") or "")
    if not str(workdir) or not workdir.is_dir():
        raise BudgetError(f"no work folder {workdir}")
    return env, workdir


def evaluate(env=None, workdir=None):
    """Offset budget at the corner that env's SIGNOFF_* variables name; figures in mV, uA, uS, V/V."""
    env, workdir = bench_environment(env, workdir)

    # ngspice's start-up file (one thread, the PDK's compatibility mode) is signoff's, as for the model
    # bench's decks run in the same folder
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BudgetError("SPICE_USERINIT_DIR is not set: run under signoff, which writes ngspice's start-up file")
    process = env["SIGNOFF_PROCESS"].lower()
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise BudgetError(f"process {process} has no per-bin model files")

    header_path, netlist_path = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    netlist_text = read(netlist_path)
    core = core_devices(netlist_text)
    cells = subcircuits(netlist_text, (PREAMP, LATCH))
    models = ContinuousModels(read(header_path))

    # constants: threshold from the simulated models, oxide from the per-bin models
    constants = {}
    for role, device in core.items():
        avt = models.threshold_constant(finger(device))
        oxide, _ = models.oxide_constant(finger(device), process)
        constants[role] = (pair_sigma(avt, device), pair_sigma(oxide, device))

    header, netlist = header_path.resolve(), netlist_path.resolve()
    devices = op_devices(cells[PREAMP])
    preamp = run_ngspice(workdir, "budget_preamp", preamp_deck(header, netlist, cells[PREAMP]),
                         op_wanted(devices) + ["outcm_v", "odt_plus", "odt_minus", "ost_plus", "ost_minus"])
    preamp = op_totals(preamp, devices)

    latch_netlist = workdir / "budget_latch_cells.spice"
    latch_netlist.write_text(perturbed_latch(netlist_text, cells[LATCH]))
    latch = run_ngspice(workdir, "budget_latch", latch_deck(header, latch_netlist.resolve(), cells[LATCH]),
                        ["vcm_v"] + [f"offset_{label}" for label, _, _ in LATCH_CASES])
    return combine(constants, preamp, latch)


def mean_of(figures, names, parameter):
    values = [abs(figures[f"{name}_{parameter}"]) for name in names]
    if min(values) <= 0:
        raise BudgetError(f"{parameter} of {', '.join(names)} is zero")
    if max(values) / min(values) > 1.02:
        raise BudgetError(f"{parameter} of {', '.join(names)} differs by over 2%: the point is not balanced")
    return sum(values) / len(values)


def combine(constants, preamp, latch):
    for key in ("odt_plus", "odt_minus", "ost_plus", "ost_minus"):
        if abs(preamp[key]) >= 1.0:
            raise BudgetError(f"the read at t_sae failed ({key} = {preamp[key]:g})")
    gain_tsae = (preamp["odt_plus"] - preamp["odt_minus"]) / (2 * READ_MV / 1000)
    static_gain_tsae = (preamp["ost_plus"] - preamp["ost_minus"]) / (2 * READ_MV / 1000)
    for name, value in (("gain at t_sae", gain_tsae), ("static gain at t_sae", static_gain_tsae)):
        if not value > 0:
            raise BudgetError(f"{name} is {value:g}")

    roles = [role for role in PREAMP_PAIRS if role in constants]
    gm = {role: mean_of(preamp, PREAMP_PAIRS[role], "gm") for role in roles}
    current = {role: mean_of(preamp, PREAMP_PAIRS[role], "id") for role in roles}

    # sigma^2(ED0) = sigma^2(dVth) + sigma^2(dbeta/beta) (id/gm)^2, loads and sources referred by gm or
    # id over gm_in
    terms = {}
    for role in roles:
        vth, beta = constants[role]
        terms[f"{role}_vth"] = vth * (1.0 if role == "input" else gm[role] / gm["input"])
        terms[f"{role}_beta"] = beta * current[role] / gm["input"]

    # the latch: sigma^2 = sum over its pairs of k_vth^2 sigma^2(dVth) + k_beta^2 sigma^2(dbeta/beta)
    for label, _, _ in LATCH_CASES:
        if abs(latch[f"offset_{label}"]) > SPAN * (1 - 2 ** (1 - STEPS)):
            raise BudgetError(f"latch offset {label} is at the edge of the bisection")
    k = {}
    for label, _, value in LATCH_CASES[1:]:
        step = value if label.startswith("vth") else value - 1
        k[label] = (latch[f"offset_{label}"] - latch["offset_none"]) / step
    # a gate source on an input device is an input step, so its k is -1 whatever the latch
    if abs(k["vth_in"] + 1) > 0.02:
        raise BudgetError(f"the latch bisection is off: k of the input pair is {k['vth_in']:g}, not -1")
    latch_terms = {}
    latch_vth = 0.0
    for role, suffix in (("latch_in", "in"), ("regen_n", "n"), ("regen_p", "p")):
        vth, beta = constants[role]
        latch_terms[role] = math.hypot(k[f"vth_{suffix}"] * vth, k[f"beta_{suffix}"] * beta)
        latch_vth = math.hypot(latch_vth, k[f"vth_{suffix}"] * vth)
    latch_sigma = math.sqrt(sum(value ** 2 for value in latch_terms.values()))
    latch_referred = latch_sigma / gain_tsae

    preamp_sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
    total = math.hypot(preamp_sigma, latch_referred)

    # not gated: the same terms with the preamplifier's static sources amplified as by t_sae
    dynamic = math.hypot(preamp_sigma * static_gain_tsae / gain_tsae, latch_referred)

    figures = {f"{key}_mv": 1e3 * value for key, value in terms.items()}
    if "source" in roles:
        figures.update({"gm_source_us": 1e6 * gm["source"], "id_source_ua": 1e6 * current["source"]})
    figures.update({
        "latch_mv": 1e3 * latch_sigma,
        "latch_vth_mv": 1e3 * latch_vth,
        "latch_in_mv": 1e3 * latch_terms["latch_in"],
        "latch_regen_n_mv": 1e3 * latch_terms["regen_n"],
        "latch_regen_p_mv": 1e3 * latch_terms["regen_p"],
        "latch_referred_mv": 1e3 * latch_referred,
        "latch_offset_mv": 1e3 * latch["offset_none"],
        "preamp_mv": 1e3 * preamp_sigma,
        "gain_tsae_vv": gain_tsae,
        "static_gain_tsae_vv": static_gain_tsae,
        "k_regen_n": k["vth_n"],
        "k_regen_p": k["vth_p"],
        "k_latch_in": k["vth_in"],
        "k_beta_in_mv": 1e3 * k["beta_in"],
        "k_beta_n_mv": 1e3 * k["beta_n"],
        "k_beta_p_mv": 1e3 * k["beta_p"],
        "gm_in_us": 1e6 * gm["input"],
        "gm_load_us": 1e6 * gm["load"],
        "gm_cross_us": 1e6 * gm["cross"],

        "id_in_ua": 1e6 * current["input"],
        "id_load_ua": 1e6 * current["load"],
        "id_cross_ua": 1e6 * current["cross"],

        "veg_half_in_mv": 1e3 * current["input"] / gm["input"],
        "vdsat_in_mv": 1e3 * mean_of(preamp, ("xin1", "xin2"), "vdsat"),
        "outcm_v": preamp["outcm_v"],
        "latch_vcm_v": latch["vcm_v"],
        "offset_sigma_tsae_mv": 1e3 * dynamic,
        "offset_sigma_mv": 1e3 * total,
    })
    return figures


def main(parts=(evaluate,), name="budget"):
    figures = {}
    try:
        for part in parts:
            figures.update(part())
    except BudgetError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
