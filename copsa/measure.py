import sys

import numpy as np

# q is sampled this long before the next clk rise, after the decision and before the next read
SAMPLE_LEAD = 0.1e-9

# q of a column read is valid this long after clk falls
Q_VALID = 1.5e-9


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.columns = {name.lower(): data[:, index] for index, name in enumerate(names)}

    def __getitem__(self, name):
        name = name.lower()
        for key in (name, f"v({name})"):
            if key in self.columns:
                return self.columns[key]
        raise MeasureError(f"{self.path}: no column {name}")

    def level(self, name):
        return self[name] - self["vdd"] / 2


def load(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: no header line")
    names = lines[0].split()
    if len(set(name.lower() for name in names)) != len(names):
        raise MeasureError(f"{path}: repeated column name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if not rows:
        raise MeasureError(f"{path}: empty table")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    table = Table(path, names, data)
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossings(time, signal, direction):
    high = signal >= 0
    if direction > 0:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def clk_cycles(table):
    rises = crossings(table["time"], table.level("clk"), +1)
    if len(rises) < 2:
        raise MeasureError(f"{table.path}: fewer than two clk rising edges")
    return rises[:-1], rises[1:]


def measure_reads(table):
    time = table["time"]
    q, expect, check = table.level("q"), table.level("expect"), table.level("check")
    starts, ends = clk_cycles(table)

    samples = ends - SAMPLE_LEAD
    q_sample = np.interp(samples, time, q)
    wrong = (q_sample >= 0) != (np.interp(samples, time, expect) >= 0)
    judged = np.interp(samples, time, check) >= 0
    if not judged.any():
        raise MeasureError(f"{table.path}: no judged reads")

    return {
        "errors": int(np.sum(wrong & judged)),
        "reads": int(np.sum(judged)),
        "margin_v": float(np.min(np.abs(q_sample[judged]))),
    }


def measure_wakeup_file(table):
    time, vdd, clk = table["time"], table["vdd"], table.level("clk")
    pd, ready = table.level("pd"), table.level("ready")
    q, expect = table.level("q"), table.level("expect")
    nbias, bl, blb = table["nbias"], table["bl"], table["blb"]

    # release and ready
    releases = crossings(time, pd, -1)
    if pd[0] < 0 or len(releases) != 1:
        raise MeasureError(f"{table.path}: pd does not start high and fall once")
    release = releases[0]
    readies = crossings(time, ready, +1)
    readies = readies[readies > release]
    if not len(readies):
        raise MeasureError(f"{table.path}: ready never rises after the release")
    ready_time = readies[0]

    # reads after the release
    starts, ends = clk_cycles(table)
    after_release = starts > release
    starts, ends = starts[after_release], ends[after_release]
    samples = ends - SAMPLE_LEAD
    ones = np.interp(samples, time, expect) >= 0
    wrong = (np.interp(samples, time, q) >= 0) != ones

    # first read of a 1 after the last wrong one
    last_wrong = np.flatnonzero(wrong)[-1] if wrong.any() else -1
    settled = np.flatnonzero(ones & (np.arange(len(starts)) > last_wrong))
    if not len(settled):
        raise MeasureError(f"{table.path}: no correct read of a 1 with every later read correct")
    first = settled[0]

    # the last rise in the cycle is the decision, so a glitch ahead of it does not shorten the wake-up
    q_rises = crossings(time, q, +1)
    q_rises = q_rises[(q_rises > starts[first]) & (q_rises < ends[first])]
    if not len(q_rises):
        raise MeasureError(
            f"{table.path}: q does not rise in the read cycle from {starts[first] * 1e9:.3f} ns"
        )

    # nbias at ready against its value in the same phase of the last whole clk period of the run,
    # since the gated tail gives nbias a ripple that repeats every cycle
    clk_rises = crossings(time, clk, +1)
    if len(clk_rises) < 2:
        raise MeasureError(f"{table.path}: clk does not run")
    period = float(np.median(np.diff(clk_rises)))
    periods = np.floor((time[-1] - ready_time) / period)
    if periods < 1:
        raise MeasureError(f"{table.path}: the run ends less than a clk period after ready")
    final = np.interp(ready_time + periods * period, time, nbias)
    if final <= 0:
        raise MeasureError(f"{table.path}: nbias settles at {final:g} V")
    nbias_ready = np.interp(ready_time, time, nbias)

    # bitlines when ready rises, while the precharge that follows that clk fall is still at work,
    # and when the first read that ready allows begins, at the end of that precharge
    def bitline_error(when):
        supply = np.interp(when, time, vdd)
        return max(abs(supply - np.interp(when, time, line)) for line in (bl, blb))

    first_read = starts[starts > ready_time]
    if not len(first_read):
        raise MeasureError(f"{table.path}: no read begins after ready rises")

    # clk phase at ready
    clk_falls = crossings(time, clk, -1)
    last_rise = clk_rises[clk_rises <= ready_time].max(initial=-np.inf)
    last_fall = clk_falls[clk_falls <= ready_time].max(initial=-np.inf)
    after_falling = last_fall > last_rise

    return {
        "wakeup_ns": float((q_rises[-1] - release) * 1e9),
        "errors_after_ready": int(np.sum(wrong & (starts > ready_time))),
        "nbias_error_pct": float(abs(nbias_ready - final) / final * 100),
        "bitline_error_mv": float(bitline_error(first_read[0]) * 1e3),
        "bitline_at_ready_mv": float(bitline_error(ready_time) * 1e3),
        "ready_after_falling": int(after_falling),
    }


def reads(paths):
    results = [measure_reads(load(path)) for path in paths]
    return {
        "errors": sum(result["errors"] for result in results),
        "reads": sum(result["reads"] for result in results),
        "margin_v": min(result["margin_v"] for result in results),
    }


WAKEUP_WORST = {
    "wakeup_ns": max,
    "errors_after_ready": max,
    "nbias_error_pct": max,
    "bitline_error_mv": max,
    "bitline_at_ready_mv": max,
    "ready_after_falling": min,
}


def wakeup(paths):
    results = [measure_wakeup_file(load(path)) for path in paths]
    return {name: worst(result[name] for result in results) for name, worst in WAKEUP_WORST.items()}


def first_after(times, after, what, path):
    later = times[times > after]
    if not len(later):
        raise MeasureError(f"{path}: {what} after {after * 1e9:.3f} ns not found")
    return later[0]


def measure_column_file(table):
    time, half = table["time"], table["vdd"] / 2
    clk = table.level("clk")
    clk_rises, clk_falls = crossings(time, clk, +1), crossings(time, clk, -1)
    sae_rises = crossings(time, table.level("sae"), +1)
    if not len(sae_rises):
        raise MeasureError(f"{table.path}: sae never rises")

    line = table["bl"] - table["blb"]
    output = table["outp"] - table["outn"]
    lowest = np.minimum(table["op_n"], table["on_n"]) - half
    reads = []
    for sae in sae_rises:
        starts = clk_rises[clk_rises < sae]
        if not len(starts):
            raise MeasureError(f"{table.path}: no clk rise ahead of sae at {sae * 1e9:.3f} ns")
        start = starts[-1]
        end = first_after(clk_falls, sae, "clk fall", table.path)
        release = first_after(crossings(time, table.level("eq"), -1), start, "eq fall", table.path)
        strobe = first_after(crossings(time, table.level("sae_g"), +1), start, "sae_g rise", table.path)
        if not start < release < sae <= strobe < end:
            raise MeasureError(f"{table.path}: read from {start * 1e9:.3f} ns out of order")

        # q where it is valid, against the expected data there
        sample = end + Q_VALID
        if sample > time[-1]:
            raise MeasureError(f"{table.path}: the run ends before q is valid at {sample * 1e9:.3f} ns")
        one = np.interp(sample, time, table.level("expect")) >= 0
        sign = 1 if one else -1

        # the decision ends when an output of the latch crosses half the supply; a read still
        # undecided is held to clk's fall
        decided = crossings(time, lowest, -1)
        decided = decided[(decided > strobe) & (decided < end)]
        decision = decided[0] if len(decided) else end

        # input pair Vds less Vdsat, with vdsat held at its value when sae_g rises
        vdsat_bl = np.interp(strobe, time, table["vdsat_bl"])
        vdsat_blb = np.interp(strobe, time, table["vdsat_blb"])
        inside = (time > strobe) & (time < decision)
        at = np.concatenate(([strobe], time[inside], [decision]))
        tail = np.interp(at, time, table["tail"])
        margin = np.minimum(np.interp(at, time, table["outn"]) - tail - vdsat_bl,
                            np.interp(at, time, table["outp"]) - tail - vdsat_blb)

        reads.append({
            "wrong": (np.interp(sample, time, table.level("q")) >= 0) != one,
            "dv_release": sign * np.interp(release, time, line),
            "dv_sae": sign * np.interp(sae, time, line),
            "preamp": sign * np.interp(sae, time, output),
            "margin": float(margin.min()),
            "decision": decision - strobe,
        })

    return {
        "errors": int(sum(read["wrong"] for read in reads)),
        "reads": len(reads),
        "dv_mv": float(min(read["dv_sae"] for read in reads) * 1e3),
        "dv_release_mv": float(min(read["dv_release"] for read in reads) * 1e3),
        "preamp_mv": float(min(read["preamp"] for read in reads) * 1e3),
        "vds_margin_decision_v": float(min(read["margin"] for read in reads)),
        "decision_ns": float(max(read["decision"] for read in reads) * 1e9),
    }


def column(paths):
    if len(paths) != 1:
        raise MeasureError("column takes one file")
    return measure_column_file(load(paths[0]))


KINDS = {"reads": reads, "wakeup": wakeup, "column": column}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or argv[0] not in KINDS:
        print(f"usage: python3 -m copsa.measure {{{'|'.join(KINDS)}}} FILE [FILE ...]", file=sys.stderr)
        return 2

    kind, paths = argv[0], argv[1:]
    try:
        figures = KINDS[kind](paths)
    except MeasureError as error:
        print(f"copsa.measure {kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
