import importlib.util
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "benches" / "stimulus" / "make_stimulus.py"
COMMITTED = ROOT / "benches" / "stimulus" / "read_pattern.spice"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_stimulus", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_file_is_current():
    assert load_generator().render() == COMMITTED.read_text()


def test_schedule_writes_then_reads_both_patterns():
    generator = load_generator()
    writes, reads, last = generator.schedule()
    assert [(cycle, value) for cycle, value, _ in writes] == [(10, 1), (11, 0), (28, 1), (29, 0)]
    assert writes[0][2] == list(range(0, 16, 2))
    assert len(reads) == 32
    assert reads[0] == (12, 0, 1) and reads[1] == (13, 1, 0)
    assert reads[16] == (30, 0, 0) and reads[17] == (31, 1, 1)
    assert last == 46


def test_every_read_has_one_wordline():
    text = COMMITTED.read_text()
    windows = {}
    for line in text.splitlines():
        match = re.match(r"vreq(\d+) \S+ 0 pwl\((.*)\)", line)
        if match:
            points = match.group(2).split()
            times = [float(value.rstrip("n")) for value in points[0::2]]
            levels = points[1::2]
            windows[int(match.group(1))] = [times[index] for index, level in enumerate(levels)
                                            if level != "0" and levels[index - 1] == "0"]
    generator = load_generator()
    _, reads, _ = generator.schedule()
    for cycle, cell, _ in reads:
        start = generator.rise(cycle) + 0.2
        selected = [other for other, starts in windows.items() if any(abs(t - start) < 1e-6 for t in starts)]
        assert selected == [cell]
