"""The reset test: reset at every clock of an enrollment and a key read in Icarus, counting unknown outputs."""
import argparse
import os
import pathlib
import re
import sys

from morkey import logic
from morkey.spice import ROOT

BENCH = ROOT / "benches/reset_test_tb.sv"
TOP = "reset_test_tb"


def judge(text):
    """Unknown outputs, after checking that the bench applied its resets and ran to the end."""
    unknown = logic.count(text, "unknown_outputs")
    resets = re.findall(r"^resets applied (\d+)\s*$", text, re.M)
    if len(resets) != 1 or int(resets[0]) == 0:
        raise logic.LogicError("the simulation did not report the resets it applied")
    listed = len(re.findall(r"^unknown ", text, re.M))
    if listed != min(unknown, 20):
        raise logic.LogicError(f"the bench counts {unknown} unknown outputs but lists {listed}")
    return unknown


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="build and run folder, $SIGNOFF_DIR by default")
    arguments = parser.parse_args()
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("reset_test: give --folder or set SIGNOFF_DIR")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "reset_test.vvp"
    logic.run(["iverilog", "-g2012", "-s", TOP, "-o", compiled, logic.SEQUENCER, BENCH], folder, 300, "iverilog")
    text = logic.run(["vvp", "-n", compiled], folder, 600, "reset test")
    (folder / "reset_test.log").write_text(text)
    unknown = judge(text)
    for line in text.splitlines():
        if not line.startswith("unknown_outputs ="):
            print(line)
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except logic.LogicError as error:
        sys.exit(f"reset_test: {error}")
