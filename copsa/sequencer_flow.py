import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "copsa_wake"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
SDC = ROOT / "flow" / DESIGN / "constraint.sdc"
WORK = ROOT / "build" / "flow"
PLATFORM = "sky130hd"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# the flow's own slow and fast corners, as in config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE = 0.05

# a bound on a hung tool, far above the flow's minute
FLOW_TIMEOUT = 1200
STA_TIMEOUT = 600

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
check_setup -verbose
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 6]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 6]"
exit
"""


class FlowError(Exception):
    pass


def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home}/Makefile is missing")
    for tool in ("make", "sta"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the path")
    for path in (CONFIG, SDC):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    return flow_home


def run_flow(flow_home):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # make runs in the work folder, since some steps drop files in the current folder
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    log = WORK / "flow.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=WORK, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_TIMEOUT} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"the flow failed with status {result.returncode}, see {log}")


def results(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


def route_violations(log_path):
    try:
        text = log_path.read_text()
    except OSError as error:
        raise FlowError(f"{log_path}: cannot read ({error})") from None
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError(f"{log_path}: no violation count")
    if "Complete detail routing" not in text:
        raise FlowError(f"{log_path}: detailed routing did not complete")
    return int(counts[-1])


def parse_slack(text, kind):
    found = re.findall(rf"^{kind}_slack (\S+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} {kind} slack lines in the timing report, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{kind} slack {found[0]!r} is not a number") from None
    # OpenSTA gives a huge slack when no path was timed
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{kind} slack {found[0]} means no path was timed")
    return value


def slacks(corner, liberty):
    final = results("results")
    netlist, spef = final / "6_final.v", final / "6_final.spef"
    for path in (liberty, netlist, spef):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    script = WORK / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=netlist, design=DESIGN, sdc=SDC, spef=spef,
                                        early=1 - DERATE, late=1 + DERATE))
    report = WORK / f"sta_{corner}.log"
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA ran past {STA_TIMEOUT} s at the {corner} corner") from None
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {report}")
    errors = re.findall(r"^Error.*$", result.stdout + result.stderr, re.M)
    if errors:
        raise FlowError(f"OpenSTA at the {corner} corner: {errors[0]}")
    return parse_slack(result.stdout, "setup"), parse_slack(result.stdout, "hold")


def main():
    start = time.monotonic()
    try:
        flow_home = environment()
        run_flow(flow_home)
        violations = route_violations(results("logs") / "5_2_route.log")
        figures = {"route_violations": violations}
        pdk = Path(os.environ["PDK_ROOT"]) / LIBRARY
        for corner, liberty in CORNERS.items():
            setup, hold = slacks(corner, pdk / liberty)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except FlowError as error:
        print(f"copsa.sequencer_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow and timing took {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
