import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# bare pytest puts only tests/ on the path
sys.path.insert(0, str(ROOT))

from copsa import measure  # noqa: E402

NS = 1e-9
PERIOD = 10 * NS
FIRST_RISE = 2 * NS
EDGE = 0.1 * NS


# synthetic waveforms

def steps(initial, changes):
    points, value = [(0.0, initial)], initial
    for when, new in changes:
        points += [(when - EDGE / 2, value), (when + EDGE / 2, new)]
        value = new
    return points


def clock_rises(cycles):
    return FIRST_RISE + PERIOD * np.arange(cycles)


def clock(vdd, rises):
    return steps(0.0, [(rise + delay, level) for rise in rises for delay, level in ((0, vdd), (5 * NS, 0.0))])


def write_table(path, signals, end, drop=()):
    breakpoints = [when for points in signals.values() for when, _ in points]
    time = np.union1d(np.arange(0, end, 0.05 * NS), [when for when in breakpoints if when <= end])
    columns = {"time": time}
    for name, points in signals.items():
        if name not in drop:
            times, values = zip(*points)
            columns[f"v({name})"] = np.interp(time, times, values)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.8e",
               header=" ".join(columns), comments=" ")
    return path


def reads_table(path, expected, q_levels, check, vdd=1.62, drop=()):
    rises = clock_rises(len(expected) + 1)
    signals = {
        "vdd": [(0.0, vdd)],
        "clk": clock(vdd, rises),
        "q": steps(0.0, [(rise + 4.5 * NS, level) for rise, level in zip(rises, q_levels)]),
        "expect": steps(0.0, [(rise + 5.5 * NS, bit * vdd) for rise, bit in zip(rises, expected)]),
        "check": steps(0.0, [(rise + 5.5 * NS, bit * vdd) for rise, bit in zip(rises, check)]),
    }
    return write_table(path, signals, rises[-1] + 5 * NS, drop)


def wakeup_table(path, release, ready, q_levels, nbias_ready, bl_ready, blb_ready, bl_read, blb_read,
                 vdd=1.8, drop=()):
    rises = clock_rises(len(q_levels) + 1)
    end = rises[-1] + 5 * NS
    settle = 2 * NS
    if ready is None:
        ready, ready_points = end - settle, [(0.0, 0.0)]
    else:
        ready_points = steps(0.0, [(ready, vdd)])
    first_read = rises[rises > ready][0] if np.any(rises > ready) else end

    def around_ready(value, final):
        return [(0.0, 0.0), (release, 0.0), (ready - settle, value), (ready + settle, value),
                (ready + 3 * settle, final), (end, final)]

    # the bitlines hold one value at ready and another at the first read after it
    def bitline(at_ready, at_read):
        return [(0.0, 0.0), (release, 0.0), (ready - NS / 2, at_ready), (ready + NS / 2, at_ready),
                (first_read - NS / 2, at_read), (first_read + NS / 2, at_read), (end, vdd)]

    signals = {
        "vdd": [(0.0, vdd)],
        "clk": clock(vdd, rises),
        "pd": steps(vdd, [(release, 0.0)]),
        "q": steps(0.0, [(rise + 4.5 * NS, level) for rise, level in zip(rises, q_levels)]),
        "expect": steps(0.0, [(rise + 5.5 * NS, (k % 2) * vdd) for k, rise in enumerate(rises[:-1])]),
        "ready": ready_points,
        "nbias": around_ready(nbias_ready, 0.6),
        "bl": bitline(bl_ready, bl_read),
        "blb": bitline(blb_ready, blb_read),
    }
    return write_table(path, signals, end, drop)


# expect is 1 in odd cycles, q is low until ready and then right
def wakeup_q(ready, vdd=1.8, cycles=15, wrong=()):
    levels = []
    for k, rise in enumerate(clock_rises(cycles)):
        bit = k % 2 if rise + 4.5 * NS > ready else 0
        levels.append((1 - bit if k in wrong else bit) * vdd)
    return levels


# release just after a clk rise, late ready in a low clk phase, worst wake-up and nbias
def wakeup_late(path, **changes):
    settings = dict(release=22.3 * NS, ready=98 * NS, q_levels=wakeup_q(98 * NS),
                    nbias_ready=0.612, bl_ready=1.8 - 0.004, blb_ready=1.8 - 0.003,
                    bl_read=1.8 - 0.009, blb_read=1.8 - 0.001)
    settings.update(changes)
    return wakeup_table(path, **settings)


# release just before a clk rise, ready in a high clk phase, a wrong read after ready
def wakeup_early(path, **changes):
    settings = dict(release=21.7 * NS, ready=53 * NS, q_levels=wakeup_q(53 * NS, wrong=(7,)),
                    nbias_ready=0.597, bl_ready=1.8 - 0.006, blb_ready=1.8 + 0.015,
                    bl_read=1.8 - 0.002, blb_read=1.8 + 0.007)
    settings.update(changes)
    return wakeup_table(path, **settings)


LATE = {"wakeup_ns": 116.5 - 22.3, "errors_after_ready": 0, "nbias_error_pct": 2.0,
        "bitline_error_mv": 9.0, "bitline_at_ready_mv": 4.0, "ready_after_falling": 1}
EARLY = {"wakeup_ns": 96.5 - 21.7, "errors_after_ready": 1, "nbias_error_pct": 0.5,
         "bitline_error_mv": 7.0, "bitline_at_ready_mv": 15.0, "ready_after_falling": 0}
WORST = {"wakeup_ns": LATE["wakeup_ns"], "errors_after_ready": 1, "nbias_error_pct": 2.0,
         "bitline_error_mv": 9.0, "bitline_at_ready_mv": 15.0, "ready_after_falling": 0}


def assert_figures(figures, expected):
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "copsa.measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def parse(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}


# loader on a real ngspice file, generated by tests/cases/rc_pulse.spice (ngspice -b rc_pulse.spice in that folder)

def test_loader_reads_ngspice_wrdata():
    table = measure.load(CASES / "rc_pulse.txt")
    assert np.allclose(table["xrc.mid"], (table["v(in)"] + table["out"]) / 2, atol=1e-6)

    # 1 kOhm, 1 pF, 0.1 ns ramp from 1 ns: half supply at 1.7436 ns
    rise = measure.crossings(table["time"], table.level("out"), +1)
    assert rise[0] == pytest.approx(1.7436 * NS, abs=0.01 * NS)


# reads

def test_reads_counts_wrong_judged_reads(tmp_path):
    # cycle 2 is a 1 only against half of 1.62 V, cycle 5 is wrong with check low
    path = reads_table(tmp_path / "reads.txt",
                       expected=[1, 0, 1, 1, 0, 0, 1],
                       q_levels=[1.62, 1.62, 0.86, 0.0, 0.0, 0.83, 1.62],
                       check=[1, 1, 1, 1, 1, 0, 1])
    assert_figures(measure.reads([path]), {"errors": 2, "reads": 6, "margin_v": 0.05})

    result = run_cli("reads", path)
    assert result.returncode == 0, result.stderr
    assert_figures(parse(result.stdout), {"errors": 2, "reads": 6, "margin_v": 0.05})


def test_reads_ignores_wrong_read_with_check_low(tmp_path):
    path = reads_table(tmp_path / "reads.txt", expected=[1, 0, 1], q_levels=[1.62, 1.62, 1.62],
                       check=[1, 0, 1])
    figures = measure.reads([path])
    assert figures["errors"] == 0
    assert figures["reads"] == 2


# wake-up

def test_wakeup_single_files(tmp_path):
    assert_figures(measure.wakeup([wakeup_late(tmp_path / "late.txt")]), LATE)
    assert_figures(measure.wakeup([wakeup_early(tmp_path / "early.txt")]), EARLY)


@pytest.mark.parametrize("order", [("late", "early"), ("early", "late")])
def test_wakeup_takes_worst_of_each_figure(tmp_path, order):
    files = {"late": wakeup_late(tmp_path / "late.txt"), "early": wakeup_early(tmp_path / "early.txt")}
    paths = [files[name] for name in order]
    assert_figures(measure.wakeup(paths), WORST)

    result = run_cli("wakeup", *paths)
    assert result.returncode == 0, result.stderr
    assert_figures(parse(result.stdout), WORST)


def test_wakeup_counts_wrong_read_after_ready_then_correct(tmp_path):
    path = wakeup_late(tmp_path / "late.txt", q_levels=wakeup_q(98 * NS, wrong=(11,)))
    figures = measure.wakeup([path])
    assert figures["errors_after_ready"] == 1
    assert figures["wakeup_ns"] == pytest.approx(136.5 - 22.3)


def test_wakeup_nbias_against_the_same_clk_phase(tmp_path):
    # nbias dips 30 mV for 2 ns after every clk fall, and ready rises inside a dip, 6 mV above the
    # level that the dip settles to a few ns later
    rises = clock_rises(16)
    falls, ready, end = rises + 5 * NS, 98 * NS, rises[-1] + 5 * NS
    grid = np.arange(0, end, 0.05 * NS)
    dip = np.any((grid[:, None] >= falls) & (grid[:, None] < falls + 2 * NS), axis=1)
    residue = np.where(grid < ready + 2 * NS, 0.006, 0.0)
    nbias = np.where(grid < 22.3 * NS, 0.0, 0.6 - 0.03 * dip + residue)
    path = wakeup_late(tmp_path / "late.txt")
    table = np.loadtxt(path, skiprows=1)
    header = path.read_text().splitlines()[0].split()
    table[:, header.index("v(nbias)")] = np.interp(table[:, 0], grid, nbias)
    np.savetxt(path, table, fmt="%.8e", header=" ".join(header), comments=" ")
    assert measure.wakeup([path])["nbias_error_pct"] == pytest.approx(100 * 0.006 / 0.57, rel=1e-3)


def test_wakeup_ignores_reads_before_release(tmp_path):
    # q is right in every cycle, including the one read of a 1 before the release
    right = [(k % 2) * 1.8 for k in range(15)]
    path = wakeup_late(tmp_path / "late.txt", q_levels=right)
    assert measure.wakeup([path])["wakeup_ns"] == pytest.approx(36.5 - 22.3)


# inputs that must fail

def missing_file(path):
    return "wakeup", path


def missing_column(path):
    return "reads", reads_table(path, [1, 0], [1.62, 0.0], [1, 1], drop=("check",))


def missing_nbias(path):
    return "wakeup", wakeup_late(path, drop=("nbias",))


def short_line(path):
    reads_table(path, [1, 0], [1.62, 0.0], [1, 1])
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    return "reads", path


def not_a_number(path):
    reads_table(path, [1, 0], [1.62, 0.0], [1, 1])
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return "reads", path


def header_only(path):
    path.write_text(" time v(vdd) v(clk) v(q) v(expect) v(check)\n")
    return "reads", path


def empty_file(path):
    path.write_text("")
    return "wakeup", path


def ready_never_rises(path):
    return "wakeup", wakeup_late(path, ready=None)


def no_settled_one(path):
    return "wakeup", wakeup_late(path, q_levels=[0.0] * 15)


def nothing_judged(path):
    return "reads", reads_table(path, [1, 0], [1.62, 0.0], [0, 0])


@pytest.mark.parametrize("case", [missing_file, missing_column, missing_nbias, short_line, not_a_number,
                                  header_only, empty_file, ready_never_rises, no_settled_one, nothing_judged])
def test_bad_input_fails(tmp_path, case):
    kind, path = case(tmp_path / "input.txt")
    with pytest.raises(measure.MeasureError):
        measure.KINDS[kind]([path])

    result = run_cli(kind, path)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "=" not in result.stdout


def test_bad_second_file_fails(tmp_path):
    good = wakeup_late(tmp_path / "late.txt")
    result = run_cli("wakeup", good, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""


# small-signal column reads: clk rises at each start, eq falls 1.2 ns later, the bitline differential
# ramps from 0.2 ns to 3.2 ns, sae and sae_g rise at 3.45 and 3.5 ns and the latch decides at 3.9 ns

COLUMN_PERIOD = 20 * NS


def column_read(start, bit, swing, output, vdsat, right=True, vdd=1.8):
    sign = 1 if bit else -1
    ramp = [(0.0, 0.0), (start + 0.2 * NS, 0.0), (start + 3.2 * NS, swing), (start + 5 * NS, swing),
            (start + 5.5 * NS, 0.0)]
    falling = "op_n" if bit else "on_n"
    read = 1 if bit == right else 0
    return {
        "clk": [(start, vdd), (start + 5 * NS, 0.0)],
        "eq": [(start + 1.2 * NS, 0.0), (start + 5.2 * NS, vdd)],
        "sae": [(start + 3.45 * NS, vdd), (start + 5 * NS, 0.0)],
        "sae_g": [(start + 3.5 * NS, vdd), (start + 5.05 * NS, 0.0)],
        "expect": [(start, bit * vdd)],
        "q": [(start + 4.0 * NS, read * vdd)],
        "line": [(when, sign * value) for when, value in ramp],
        "output": [(start + 3.2 * NS, sign * output)],
        # the tail rises in the decision and again after it, and vdsat moves once sae_g is high
        "tail": [(start + 3.6 * NS, 0.4), (start + 4.2 * NS, 0.8), (start + 5.2 * NS, 0.3)],
        "vdsat": [(start + 0.5 * NS, vdsat), (start + 4.0 * NS, 0.5)],
        falling: [(start + 3.9 * NS, 0.0), (start + 5.2 * NS, vdd)],
    }


def column_table(path, reads, vdd=1.8, drop=(), end=None):
    starts = NS + COLUMN_PERIOD * np.arange(len(reads))
    parts = [column_read(start, **read) for start, read in zip(starts, reads)]
    changes = {name: sorted(change for part in parts for change in part.get(name, []))
               for name in ("clk", "eq", "sae", "sae_g", "expect", "q", "output", "tail", "vdsat", "op_n", "on_n")}
    line = [(0.0, 0.0)] + [point for part in parts for point in part["line"][1:]]
    output = steps(0.0, changes["output"])

    def shifted(points, offset):
        return [(when, offset + value) for when, value in points]

    signals = {
        "vdd": [(0.0, vdd)],
        "clk": steps(0.0, changes["clk"]),
        "sae": steps(0.0, changes["sae"]),
        "sae_g": steps(0.0, changes["sae_g"]),
        "eq": steps(vdd, changes["eq"]),
        "q": steps(0.0, changes["q"]),
        "expect": steps(0.0, changes["expect"]),
        "bl": shifted(line, vdd),
        "blb": [(0.0, vdd)],
        "outp": shifted(output, 0.9),
        "outn": [(0.0, 0.9)],
        "tail": steps(0.3, changes["tail"]),
        "op_n": steps(vdd, changes["op_n"]),
        "on_n": steps(vdd, changes["on_n"]),
        "vdsat_bl": steps(0.5, changes["vdsat"]),
        "vdsat_blb": steps(0.5, changes["vdsat"]),
    }
    return write_table(path, signals, end or starts[-1] + 8 * NS, drop)


ONE = dict(bit=1, swing=0.045, output=0.12, vdsat=0.2)
ZERO = dict(bit=0, swing=0.036, output=0.15, vdsat=0.3)

# at the release a third of the swing; the margin is the lower output less the raised tail and vdsat:
# the read of a 1 has outp 1.02 and outn 0.9, the read of a 0 outp 0.75 and outn 0.9
COLUMN = {"errors": 0, "reads": 2, "dv_mv": 36.0, "dv_release_mv": 12.0, "preamp_mv": 120.0,
          "vds_margin_decision_v": 0.75 - 0.4 - 0.3, "decision_ns": 0.4}


@pytest.mark.parametrize("order", [(ONE, ZERO), (ZERO, ONE)])
def test_column_known_reads_in_either_order(tmp_path, order):
    path = column_table(tmp_path / "column_small.txt", list(order))
    assert_figures(measure.column([path]), COLUMN)

    result = run_cli("column", path)
    assert result.returncode == 0, result.stderr
    assert_figures(parse(result.stdout), COLUMN)


def test_column_counts_a_wrong_read(tmp_path):
    path = column_table(tmp_path / "column_small.txt", [ONE, dict(ZERO, right=False)])
    assert measure.column([path])["errors"] == 1


def column_without_vdsat(path):
    return "column", column_table(path, [ONE, ZERO], drop=("vdsat_blb",))


def column_ends_early(path):
    return "column", column_table(path, [ONE, ZERO], end=NS + COLUMN_PERIOD + 6 * NS)


def column_garbled(path):
    column_table(path, [ONE, ZERO])
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "#", 2)
    path.write_text("\n".join(lines) + "\n")
    return "column", path


@pytest.mark.parametrize("case", [column_without_vdsat, column_ends_early, column_garbled])
def test_column_bad_input_fails(tmp_path, case):
    kind, path = case(tmp_path / "input.txt")
    with pytest.raises(measure.MeasureError):
        measure.KINDS[kind]([path])

    result = run_cli(kind, path)
    assert result.returncode != 0
    assert "=" not in result.stdout
