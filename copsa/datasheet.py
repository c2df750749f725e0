import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
POINT = re.compile(r"^(transistor|model)_delay_([pm])(\d+(?:p\d+)?)mv_ns$")
MARKER = re.compile(r"^@(run|table (\w+))\s*$")

# rows of the electrical table: row, parameter, conditions, what was simulated (signoff's netlist column
# names the configuration's kind, not whether a drawn cell ran as its extraction)
EXTRACTED = "extracted core"
ELECTRICAL = [
    ("read_pattern_all_corners", "wrong reads of a 1010 and 0101 pattern", "16-cell column, 32 reads", EXTRACTED),
    ("offset_sigma", "offset sigma, no trim", "30 samples a corner", EXTRACTED),
    ("read_35mv", "wrong reads at 35 mV", "both polarities, 30 samples a corner", EXTRACTED),
    ("sense_delay", "sense delay, sae to q", "35 mV, ss, 1.62 V, -40 C and 125 C", EXTRACTED),
    ("model_sense_delay_35mv", "sense delay, sae_g to q, model", "35 mV, ss, 1.62 V, -40 C and 125 C",
     "model fitted on the extracted core"),
    ("preamp_gain", "preamplifier differential gain", "operating point, 30 samples a corner", "schematic"),
    ("preamp_hysteresis", "preamplifier hysteresis", "DC trip points up and down, 30 samples a corner",
     "schematic"),
    ("preamp_headroom", "input pair Vds less Vdsat", "operating point, 30 samples a corner", "schematic"),
    ("wakeup", "wake-up, pd release to first correct read", "100 MHz, pd released 0.3 ns before or after a clk rise",
     EXTRACTED),
    ("wakeup_nbias_at_ready", "nbias error when ready rises", "against the same clk phase a whole number of cycles later", EXTRACTED),
    ("powerdown_current", "power-down current, vdd pin", "ff, 1.98 V, 125 C, clk running, bitlines floating",
     EXTRACTED),
    ("active_current", "supply current, vdd pin", "tt, 1.8 V, 27 C, alternating data at 100 MHz", EXTRACTED),
    ("offset_budget", "offset budget", "matched-pair expression at each corner",
     "expression at the schematic operating point"),
    ("model_delay_agreement", "model against transistors, sense delay", "2 to 200 mV, both polarities",
     "model and extracted core"),
]


class DatasheetError(Exception):
    pass


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: not a values table")
    values = {}
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: value {row['value']!r} is not a number") from None
        values.setdefault(row["row"], []).append({**row, "value": value})
    return values


def read_figures(path):
    figures = {}
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def bench_logs(run, bench):
    """Figures printed by each run of a bench, by corner, then by sample (0: no mismatch)."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no runs of bench {bench}")
    runs = {}
    for child in sorted(folder.iterdir()):
        corner, _, sample = child.name.partition("_sample_")
        if corner not in CORNERS:
            continue
        logs = [log for log in (child / "run.log", child / "command.log") if log.is_file()]
        if not logs:
            raise DatasheetError(f"{child}: no log")
        runs.setdefault(corner, {})[int(sample) if sample else 0] = read_figures(logs[0])
    if not runs:
        raise DatasheetError(f"{folder}: no corner folders")
    return runs


def number(value, digits=3):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.2e}"
    return f"{value:.{digits}g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def limits(paths):
    specs = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                specs.update({spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])})
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: cannot read ({error})") from None
    return specs


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {number(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {number(spec['max'])}")
    return ", ".join(parts)


def electrical(values, specs):
    rows = []
    for name, parameter, conditions, source in ELECTRICAL:
        if name not in values:
            raise DatasheetError(f"the run has no row {name}")
        entries = values[name]
        numbers = [entry["value"] for entry in entries]
        typical = [entry["value"] for entry in entries if entry["where"].split(",")[0].split()[0] == "tt"]
        spec = specs.get(name, {})
        rows.append([parameter, conditions, number(min(numbers)), number(typical[0]) if typical else "",
                     number(max(numbers)), limit_text(spec), entries[0]["unit"], source])
    return table(["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source"], rows)


def per_corner(values, name):
    found = {}
    for entry in values.get(name, []):
        corner = entry["where"].split(",")[0].split()[0]
        found[corner] = entry["value"]
    return found


def statistics(samples, name):
    data = [figures[name] for sample, figures in sorted(samples.items()) if sample and name in figures]
    if len(data) < 2:
        raise DatasheetError(f"fewer than two samples of {name}")
    mean = sum(data) / len(data)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in data) / (len(data) - 1))
    return data, mean, sigma


def offset_table(values, offsets):
    sigma_row = per_corner(values, "offset_sigma")
    budget_row = per_corner(values, "offset_budget")
    rows = []
    for corner in CORNERS:
        data, mean, _ = statistics(offsets[corner], "offset_mv")
        sigma, budget = sigma_row.get(corner), budget_row.get(corner)
        gap = 100 * (budget - sigma) / sigma if sigma and budget else None
        rows.append([corner, len(data), number(mean), number(sigma), number(min(data)), number(max(data)),
                     number(budget), number(gap, 2)])
    return table(["Corner", "Samples", "Mean (mV)", "Sigma (mV)", "Least (mV)", "Greatest (mV)",
                  "Budget (mV)", "Budget against sigma (%)"], rows)


def budget_table(budget):
    names = [("input_vth_mv", "input pair, threshold"), ("input_beta_mv", "input pair, beta"),
             ("load_vth_mv", "diode loads, threshold"), ("load_beta_mv", "diode loads, beta"),
             ("cross_vth_mv", "cross-coupled pair, threshold"), ("cross_beta_mv", "cross-coupled pair, beta"),
             ("latch_mv", "latch, at its own input"), ("gain_tsae_vv", "gain at t_sae (V/V)"),
             ("latch_referred_mv", "latch over the gain at t_sae"),
             ("offset_sigma_mv", "total")]
    rows = []
    for name, label in names:
        row = [label]
        for corner in CORNERS:
            figures = budget.get(corner, {}).get(0, {})
            if name not in figures:
                raise DatasheetError(f"the budget run at {corner} printed no {name}")
            row.append(number(figures[name]))
        rows.append(row)
    return table(["Term (mV)"] + CORNERS, rows)


def delay_points(model):
    points = {}
    for corner, samples in model.items():
        for name, value in samples.get(0, {}).items():
            match = POINT.match(name)
            if match:
                kind, sign, magnitude = match.groups()
                millivolts = float(magnitude.replace("p", ".")) * (1 if sign == "p" else -1)
                points.setdefault(corner, {}).setdefault(millivolts, {})[kind] = value
    for corner in CORNERS:
        if not points.get(corner):
            raise DatasheetError(f"the model run at {corner} printed no delay points")
        for millivolts, pair in points[corner].items():
            if set(pair) != {"transistor", "model"}:
                raise DatasheetError(f"the model run at {corner} has only one side at {millivolts:g} mV")
    return points


def delay_table(points, model):
    differentials = sorted({millivolts for corner in points.values() for millivolts in corner})
    rows = []
    for millivolts in differentials:
        row = [number(millivolts)]
        for corner in CORNERS:
            pair = points[corner].get(millivolts)
            row.append(f"{pair['transistor']:.3f} / {pair['model']:.3f}" if pair else "")
        rows.append(row)
    rows.append(["largest gap (%)"] + [number(model[corner][0]["delay_error_pct"]) for corner in CORNERS])
    return table(["Differential (mV)"] + [f"{corner}: extracted / model (ns)" for corner in CORNERS], rows)


def error_table(model):
    names = sorted({name for corner in CORNERS for name in model[corner][0] if name.startswith("error_prob_")},
                   key=lambda name: -float(name[len("error_prob_"):-2].replace("p", ".")))
    if not names:
        raise DatasheetError("the model run printed no error probability")
    rows = []
    for name in names:
        label = name[len("error_prob_"):-2].replace("p", ".")
        rows.append([label] + [number(model[corner][0].get(name)) for corner in CORNERS])
    return table(["Differential (mV)"] + CORNERS, rows)


def capacitance_table(gain):
    rows = []
    for corner in CORNERS:
        _, differential, _ = statistics(gain[corner], "cin_diff_ff")
        _, common, _ = statistics(gain[corner], "cin_cm_ff")
        rows.append([corner, number(differential), number(common)])
    return table(["Corner", "Differential (fF)", "Common mode (fF)"], rows)


def plots(folder, offsets, points):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        data, _, sigma = statistics(offsets[corner], "offset_mv")
        axes.hist(data, bins=16, range=(-16, 16), histtype="step", label=f"{corner}, sigma {sigma:.2f} mV")
    axes.set_xlabel("offset (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "offset.png")
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        differentials = sorted(millivolts for millivolts in points[corner] if millivolts > 0)
        for sign, style in ((1, "-"), (-1, ":")):
            xs = [millivolts for millivolts in differentials if sign * millivolts in points[corner]]
            axes.plot(xs, [points[corner][sign * x]["transistor"] for x in xs], style, marker="o",
                      markersize=3, color=colour, label=f"{corner} extracted" if sign > 0 else None)
            axes.plot(xs, [points[corner][sign * x]["model"] for x in xs], style, marker="x", markersize=4,
                      color=colour, alpha=0.6)
    axes.set_xscale("log")
    axes.set_xlabel("bitline differential (mV); dotted: negative")
    axes.set_ylabel("sae_g to q (ns); x: model")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "delay.png")
    plt.close(figure)


def error_plot(folder, model):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        pairs = sorted((float(name[len("error_prob_"):-2].replace("p", ".")), value)
                       for name, value in model[corner][0].items() if name.startswith("error_prob_"))
        axes.plot([x for x, _ in pairs], [max(value, 1e-20) for _, value in pairs], marker="o", markersize=3,
                  label=corner)
    axes.set_yscale("log")
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("bitline differential (mV)")
    axes.set_ylabel("read-error probability")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "error.png")
    plt.close(figure)


def build(template, run, label, limits_path, output, plot_folder=None):
    values = read_values(Path(run) / "spec" / "values.csv")
    specs = limits(limits_path)
    offsets = bench_logs(run, "offset")
    model = bench_logs(run, "model")
    budget = bench_logs(run, "budget")
    gain = bench_logs(run, "gain")
    for name, logs in (("offset", offsets), ("model", model), ("budget", budget), ("gain", gain)):
        missing = [corner for corner in CORNERS if corner not in logs]
        if missing:
            raise DatasheetError(f"bench {name} has no run at {', '.join(missing)}")
    points = delay_points(model)

    tables = {
        "electrical": electrical(values, specs),
        "offset": offset_table(values, offsets),
        "budget": budget_table(budget),
        "delay": delay_table(points, model),
        "error": error_table(model),
        "capacitance": capacitance_table(gain),
    }
    lines = [f"<!-- generated by copsa/datasheet.py from doc/datasheet.in.md and the figures of {label}; "
             "do not edit -->"]
    try:
        source = Path(template).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{template}: cannot read ({error})") from None
    used = set()
    for line in source:
        match = MARKER.match(line)
        if not match:
            lines.append(line)
        elif match.group(1) == "run":
            lines.append(f"Figures from {label}.")
        elif match.group(2) in tables:
            lines.append(tables[match.group(2)])
            used.add(match.group(2))
        else:
            raise DatasheetError(f"{template}: unknown marker {line.strip()}")
    if used != set(tables):
        raise DatasheetError(f"{template}: no place for {', '.join(sorted(set(tables) - used))}")
    Path(output).write_text("\n".join(lines) + "\n")
    if plot_folder is not None:
        plots(Path(plot_folder), offsets, points)
        error_plot(Path(plot_folder), model)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m copsa.datasheet")
    parser.add_argument("--run", required=True, help="signoff's folder of a whole run, build/signoff/copsa")
    parser.add_argument("--label", required=True, help="which run, as the datasheet names it")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--limits", nargs="+", default=["signoff/copsa.limits.toml", "signoff/copsa.toml"],
                        help="the files whose [[spec]] rows give the limits")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/datasheet")
    parser.add_argument("--no-plots", action="store_true")
    arguments = parser.parse_args(argv)
    if not arguments.label.strip():
        print("copsa.datasheet: the run must be named (--label)", file=sys.stderr)
        return 2
    try:
        build(arguments.template, arguments.run, arguments.label, arguments.limits, arguments.output,
              None if arguments.no_plots else arguments.plots)
    except DatasheetError as error:
        print(f"copsa.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
