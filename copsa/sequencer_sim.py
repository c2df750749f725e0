import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "sequencer"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = ["rtl/copsa_wake.sv", "model/copsa_sense_model.sv", "benches/sequencer/copsa_release_delay.sv"]

# bench, its top module, and the summary line it prints last
BENCHES = {
    "sequencer_bench": ("benches/sequencer/copsa_wake_tb.sv", "copsa_wake_tb", ("checks", "failures")),
    "sequencer_reset": ("benches/sequencer/copsa_wake_reset_tb.sv", "copsa_wake_reset_tb", ("checks", "unknown_outputs")),
}

# the kit's models without power pins and without timing
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

# a bound on a hung simulator; both benches finish in a few seconds
TIMEOUT = 600


class SimError(Exception):
    pass


def parse_summary(text, bench, names):
    pattern = rf"^{bench} " + " ".join(rf"{name}=(\S+)" for name in names) + r"$"
    found = re.findall(pattern, text, re.M)
    if not found:
        raise SimError(f"{bench} printed no summary, so it did not finish")
    if len(found) > 1:
        raise SimError(f"{bench} printed {len(found)} summaries")
    values = found[0] if isinstance(found[0], tuple) else (found[0],)
    figures = {}
    for name, value in zip(names, values):
        if not re.fullmatch(r"\d+", value):
            raise SimError(f"{bench}: {name}={value} is not a count")
        figures[name] = int(value)
    if figures["checks"] == 0:
        raise SimError(f"{bench} ran no check")
    return figures


def tools():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SimError(f"{tool} is not on the path")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    models = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for path in models + [ROOT / source for source in SOURCES]:
        if not path.is_file():
            raise SimError(f"{path} is missing")
    return models


def run(bench, models):
    source, top, names = BENCHES[bench]
    if not (ROOT / source).is_file():
        raise SimError(f"{source} is missing")
    image = OUT / f"{bench}.vvp"
    image.unlink(missing_ok=True)

    compile_command = ["iverilog", "-g2012", *DEFINES, "-s", top, "-o", str(image),
                       *map(str, models), *SOURCES, source]
    result = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise SimError(f"{bench} does not compile, see {OUT / f'{bench}.compile.log'}")

    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=OUT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimError(f"{bench} ran past {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (OUT / f"{bench}.log").write_text(log)
    if result.returncode != 0:
        raise SimError(f"{bench}: vvp ended with status {result.returncode}")

    for line in log.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    return parse_summary(log, bench, names)


def main():
    try:
        models = tools()
        OUT.mkdir(parents=True, exist_ok=True)
        bench = run("sequencer_bench", models)
        reset = run("sequencer_reset", models)
    except SimError as error:
        print(f"copsa.sequencer_sim: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks'] + reset['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
