"""The logic bench: the sequencer and the macro model under Verilator, with its own checks."""
import argparse
import os
import pathlib
import re
import sys

from morkey import logic
from morkey.spice import ROOT

BENCH = ROOT / "benches/logic_bench_tb.sv"
TOP = "logic_bench_tb"
CELLS = ROOT / "tests/cases/logic_cells.txt"
NARROW_CELLS = ROOT / "tests/cases/logic_cells_narrow.txt"
SOURCES = [logic.CELL_PACKAGE, logic.SEQUENCER, logic.MACRO_MODEL, BENCH]


def build(folder):
    """Verilates and compiles the bench on one core; returns the executable."""
    objects = folder / "obj"
    logic.run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-j", "1", "--top-module", TOP, "-Mdir", objects,
               *SOURCES], folder, 900, "verilator")
    return objects / f"V{TOP}"


def judge(text):
    """Failures of the bench, after checking that it ran to the end and that its lines agree."""
    failures = logic.count(text, "failures")
    logic.checks_made(text)
    misses = len(re.findall(r"^miss ", text, re.M))
    if misses != failures:
        raise logic.LogicError(f"the bench counts {failures} failures but lists {misses}")
    if not re.search(r"^case \S+ (pass|miss)$", text, re.M):
        raise logic.LogicError("the bench reported no case")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="build and run folder, $SIGNOFF_DIR by default")
    arguments = parser.parse_args()
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic_bench: give --folder or set SIGNOFF_DIR")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    executable = build(folder)
    text = logic.run([executable, f"+cells={CELLS}", f"+narrow_cells={NARROW_CELLS}"], folder, 600, "logic bench")
    (folder / "logic_bench.log").write_text(text)
    failures = judge(text)
    for line in text.splitlines():
        if not line.startswith("failures ="):
            print(line)
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except logic.LogicError as error:
        sys.exit(f"logic_bench: {error}")
