import subprocess
import sys
from pathlib import Path

import pytest

from morkey import logic, logic_bench, reset_test

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BENCH_OUTPUT = (CASES / "logic_bench_output.txt").read_text()
FAULT_OUTPUT = (CASES / "logic_bench_output_mask_or.txt").read_text()
RESET_OUTPUT = (CASES / "reset_test_output.txt").read_text()


# FIGURES
def test_count_reads_one_figure():
    assert logic.count("x\nfailures = 7\n", "failures") == 7
    assert logic.count("unknown_outputs = 0", "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["", "failures =\n", "failures = 3x\n", "failures = -1\n",
                                  "failures = 1\nfailures = 1\n", "failure = 2\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic.LogicError):
        logic.count(text, "failures")


# LOGIC BENCH
def test_bench_output_known_answers():
    assert logic_bench.judge(BENCH_OUTPUT) == 0
    assert logic_bench.judge(FAULT_OUTPUT) == 12


def test_bench_output_that_disagrees_or_stops_fails():
    with pytest.raises(logic.LogicError):
        logic_bench.judge(FAULT_OUTPUT.replace("failures = 12", "failures = 11"))
    with pytest.raises(logic.LogicError):
        logic_bench.judge(BENCH_OUTPUT.replace("checks ", "checked "))
    with pytest.raises(logic.LogicError):
        logic_bench.judge(BENCH_OUTPUT.split("case reset_in_every_phase")[0])
    with pytest.raises(logic.LogicError):
        logic_bench.judge("checks 5\nfailures = 0\n")


# RESET TEST
def test_reset_output_known_answer():
    assert reset_test.judge(RESET_OUTPUT) == 0
    listed = "unknown KEY in reset\nunknown KEY after reset\n"
    assert reset_test.judge(RESET_OUTPUT.replace("unknown_outputs = 0", listed + "unknown_outputs = 2")) == 2


def test_reset_output_missing_or_garbled_fails():
    for text in ["", RESET_OUTPUT.replace("resets applied 803", ""),
                 RESET_OUTPUT.replace("resets applied 803", "resets applied 0"),
                 RESET_OUTPUT.replace("unknown_outputs = 0", "unknown_outputs = 2"),
                 RESET_OUTPUT.replace("unknown_outputs = 0", "unknown_outputs = x")]:
        with pytest.raises(logic.LogicError):
            reset_test.judge(text)


def test_reset_test_runs_clean(tmp_path):
    done = subprocess.run([sys.executable, "-m", "morkey.reset_test", "--folder", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert reset_test.judge(done.stdout) == 0


# TOOLS
def test_missing_tool_or_failed_run_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run(["no-such-simulator"], tmp_path, 10, "simulator")
    with pytest.raises(logic.LogicError):
        logic.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, 10, "simulator")
    with pytest.raises(logic.LogicError):
        logic.run([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, 1, "simulator")


# CELL FILES
def test_cell_files_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools/gen_logic_cells.py"), str(tmp_path)], check=True)
    for name in ("logic_cells.txt", "logic_cells_narrow.txt"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# ENROLLMENT AND PATTERN TIMING
def trace(rtl, folder):
    """Output changes of an enrollment and a pattern test, repeated lines dropped."""
    compiled = folder / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "control_trace_tb", "-o", str(compiled), str(rtl),
                    str(CASES / "control_trace_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout
    lines = [line for line in output.splitlines() if line and line[0].isdigit()]
    return [line for index, line in enumerate(lines) if index == 0 or line != lines[index - 1]]


def test_enrollment_and_pattern_outputs_unchanged(tmp_path):
    golden = [line for line in (CASES / "control_trace_enroll_pattern.txt").read_text().splitlines()
              if not line.startswith("#")]
    assert len(golden) > 400
    assert trace(logic.SEQUENCER, tmp_path) == golden
