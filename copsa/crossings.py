import concurrent.futures
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/copsa.toml"
PASSIVES = "benches/passives.toml"
LIMITS = ["signoff/copsa.limits.toml", "signoff/copsa.toml"]
OUT = ROOT / "build" / "crossings"

# process, vdd, temperature, and the passives where they are skewed against the transistors
CROSSINGS = [
    ("ss", 1.62, 125, None),
    ("ff", 1.98, -40, None),
    ("ff", 1.62, 125, None),
    ("fs", 1.62, 125, None),
    ("sf", 1.98, 125, None),
    ("fs", 1.62, -40, None),
    ("ss", 1.62, -40, "low"),
    ("ff", 1.98, 125, "high"),
]

# shortest bench of each block and the figures it must print
BENCHES = {
    "gain": ["gain_vv", "vds_margin_v", "vds_margin_decision_v", "eq_kohm", "tail_ua", "cin_diff_ff"],
    "read35": ["errors", "preamp_mv", "gain_tsae_vv", "window_ns"],
    "nbias": ["nbias_error_pct", "release_error_pct"],
    "offset": ["offset_mv", "q_glitch_mv"],
    "delay": ["sense_delay_ns"],
    "wakeup": ["wakeup_ns", "errors_after_ready", "nbias_error_pct", "bitline_error_mv", "ready_after_falling"],
    "powerdown": ["ipd_ua"],
    "model": ["delay_error_pct"],
}
HOT_ONLY = {"powerdown"}
HEADERS = {"read35.errors": "read35 errors", "nbias.nbias_error_pct": "nbias_steady_pct",
           "wakeup.nbias_error_pct": "nbias_at_ready_pct"}


def name_of(crossing):
    process, vdd, temp, passives = crossing
    return f"{process}_{vdd}v_{temp}c" + (f"_rc_{passives}" if passives else "")


def benches_at(crossing):
    return [bench for bench in BENCHES if bench not in HOT_ONLY or crossing[2] > 100]


def limits():
    rows = [row for path in LIMITS for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])]
    # a sigma or mean row holds the spread of samples, not a single run
    return {row["figure"]: (row.get("min"), row.get("max"), row["name"], row.get("unit", ""))
            for row in rows if not row.get("stretch") and not row.get("statistic")}


def figures(output, bench):
    found = {}
    for line in output.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            for name, value in re.findall(r"(\w+)=([^,\s(]+)", line.split(": ", 1)[1]):
                try:
                    ends = [float(end) for end in value.split("..")]
                except ValueError:
                    continue
                found[name] = (min(ends), max(ends))
    return found


def wrong_conditions(folder, crossing):
    process, vdd, temp, passives = crossing
    # a deck bench leaves its deck, a command bench the header that its own decks include
    decks = list(folder.glob("spec/*/*/run.sp")) or list(folder.glob("spec/*/*/header.spice"))
    if len(decks) != 1:
        return f"{len(decks)} decks in {folder}, expected one"
    text = decks[0].read_text()
    temps = [float(word) for word in re.findall(r"^\.temp (\S+)", text, re.M)]
    supplies = [float(word) for word in re.findall(r"^\.param vdd=(\S+)", text, re.M)]
    cells = [float(word) for word in re.findall(r"^\.param vddc=(\S+)", text, re.M)]
    if f"/corners/{process}.spice" not in text or temps != [temp] or set(supplies) != {vdd} or set(cells) != {vdd}:
        return f"deck {decks[0]} is not at {process}, {vdd} V, {temp} C with vddc = vdd"
    if passives and f"res_{passives}__cap_{passives}.spice" not in text:
        return f"deck {decks[0]} does not have res and cap {passives}"
    return None


def simulate(crossing, bench):
    process, vdd, temp, passives = crossing
    folder = OUT / name_of(crossing) / bench
    # every condition given, since a row's own temperatures or supplies would otherwise give more runs
    # or take the place of the corner's
    corner = f"{process}_rc_{passives}" if passives else process
    where = [PASSIVES if passives else CONFIG, bench, "--corner", corner,
             "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--at", f"vddc={vdd}"]
    command = ["signoff", "sim", *where, "--samples", "0", "-j", "2", "--out", str(folder.relative_to(ROOT))]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start

    # signoff empties its --out folder first, so the log goes beside it
    log = folder.with_suffix(".log")
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)

    found = figures(done.stdout, bench)
    missing = [name for name in BENCHES[bench] if name not in found]
    problem = wrong_conditions(folder, crossing)
    if missing and not problem:
        summary = [line for line in done.stdout.splitlines() if line.startswith(bench + " ")]
        problem = f"no {', '.join(missing)}: " + (summary[0] if summary else (done.stdout + done.stderr).strip()[-300:])
    print(f"{name_of(crossing)} {bench}: {seconds:.0f} s" + (f", FAILED ({problem})" if problem else ""), flush=True)
    return found, problem


def text_of(value):
    low, high = value
    return f"{low:.4g}" if low == high else f"{low:.4g}..{high:.4g}"


def misses(value, bound):
    if bound is None:
        return False
    least, most = bound[:2]
    low, high = value
    # signoff also refuses a figure that meets a lone max only by being negative
    return (least is not None and low < least or most is not None and high > most
            or least is None and most is not None and low < 0)


def write_table(results, path, heading=""):
    columns = [(bench, name) for bench, names in BENCHES.items() for name in names]
    bounds = limits()
    lines = ["| Crossing | " + " | ".join(HEADERS.get(f"{bench}.{name}", name) for bench, name in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    notes, failures = [], 0
    for crossing, runs in results.items():
        cells = []
        for bench, name in columns:
            if bench not in runs:
                cells.append("not run")
                continue
            found, problem = runs[bench]
            if problem or name not in found:
                cells.append("**FAILED**")
                continue
            bound = bounds.get(f"{bench}.{name}")
            if misses(found[name], bound):
                least, most, row, unit = bound
                limit = f"{least} to {most}" if least is not None and most is not None else \
                    f"at least {least}" if least is not None else f"at most {most}"
                notes.append(f"- Miss: {crossing} {bench}.{name} = {text_of(found[name])} {unit}, row {row} asks {limit}.")
                cells.append(f"**{text_of(found[name])} MISS**")
            else:
                cells.append(text_of(found[name]))
        for bench, (found, problem) in runs.items():
            if problem or any(name not in found for name in BENCHES[bench]):
                failures += 1
                notes.append(f"- Failed: {crossing} {bench}: {problem or 'a figure is missing'}.")
        lines.append(f"| {crossing} | " + " | ".join(cells) + " |")

    text = (heading + "\n\n" if heading else "") + "\n".join(lines) + "\n"
    if notes:
        text += "\n" + "\n".join(notes) + "\n"
    Path(path).write_text(text)
    return failures


def git_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not commit:
        return "Run outside a git work tree."
    changed = subprocess.run(["git", "diff", "--stat", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.rstrip()
    return f"Run on commit {commit}" + (f", with these changes in the work tree:\n\n```\n{changed}\n```" if changed else ", with a clean work tree.")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    heading = git_state()
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in benches_at(crossing)]
    for crossing in CROSSINGS:
        (OUT / name_of(crossing)).mkdir(exist_ok=True)
    start = time.monotonic()

    # four sims at once, each of two ngspice runs at most
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        done = dict(zip(jobs, pool.map(lambda job: simulate(*job), jobs)))

    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    results = {name_of(crossing): {bench: done[crossing, bench] for bench in benches_at(crossing)} for crossing in CROSSINGS}
    heading += f"\n\nCPU {cpu:.0f} s, wall {wall:.0f} s."
    failures = write_table(results, OUT / "table.md", heading)
    print((OUT / "table.md").read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
