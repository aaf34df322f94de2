import subprocess
from pathlib import Path

import pytest

from morkey import sequence

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/cases/sequence_edges_tb.sv"


def rtl_edges(tmp_path):
    """(ns, level) changes of each power-up control in the RTL, from the start of Reset."""
    vvp = tmp_path / "edges.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sequence_edges_tb", "-o", str(vvp), str(sequence.RTL), str(BENCH)],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    changes = {}
    for line in output.splitlines():
        if not line.startswith("edge "):
            continue
        _, time, name, level = line.split()
        changes.setdefault(name, []).append((int(time) / 1000.0, int(level)))
    start = [at for at, level in changes["wl_all"] if level == 1][0]
    return start, changes


def test_phase_clocks_come_from_the_rtl():
    clocks = sequence.phase_clocks()
    assert set(clocks) == set(sequence.PHASES)
    assert clocks["CLOSE"] >= 1 and clocks["FLOAT"] >= 1


def test_missing_or_zero_phase_fails():
    text = sequence.RTL.read_text()
    with pytest.raises(sequence.SequenceError):
        sequence.phase_clocks(text.replace("CLOSE_CLOCKS", "SHUT_CLOCKS"))
    with pytest.raises(sequence.SequenceError):
        sequence.phase_clocks(text.replace("FLOAT_CLOCKS      = 1", "FLOAT_CLOCKS      = 0"))


def test_phase_starts_add_up():
    clocks = {"RESET": 4, "BIAS": 6, "CLOSE": 3, "FLOAT": 1, "RAMP": 30}
    starts = sequence.phase_starts(20.0, clocks)
    assert starts["BIAS"] == 60.0
    assert starts["FLOAT"] == 150.0
    assert starts["PRE"] == 460.0


def test_bench_edges_match_the_rtl(tmp_path):
    start, changes = rtl_edges(tmp_path)
    expected = sequence.power_up_edges(start)
    first_read = sequence.phase_starts(start)["PRE"] + sequence.PERIOD_NS
    for name, edges in expected.items():
        seen = [(at, level) for at, level in changes[name] if start <= at <= first_read]
        assert seen == edges, name


def test_idle_levels_match_the_rtl(tmp_path):
    start, changes = rtl_edges(tmp_path)
    for name, level in sequence.IDLE_LEVELS.items():
        before = [value for at, value in changes[name] if at < start]
        assert before[-1] == level, name
