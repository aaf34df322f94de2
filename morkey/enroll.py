"""Enrolls one die of the transistor macro at typical and prints its efficiency and mask."""
import argparse
import pathlib
import sys
import time

import numpy as np

from morkey import measure, puf, spice
from morkey.macro import DEFAULT_CODE

BLOCKS = ["morkey_bitcell", "morkey_bitline_pass", "morkey_array", "morkey_decoder",
          "morkey_switch", "morkey_bias", "morkey_column"]


class Progress:
    """Prints each phase of the enrollment as the simulation reaches it."""

    def __init__(self):
        self.passes = 0
        self.shown = None
        self.started = time.monotonic()

    def __call__(self, line):
        picoseconds, phase = line.split()
        if phase == "RESET":
            self.passes += 1
        if not self.passes or phase in ("ACCESS", "SENSE") or (phase == "PRE" and self.shown == "reads"):
            return
        self.shown = "reads" if phase == "PRE" else phase.lower()
        print(f"  pass {self.passes}  {self.shown:10s} at {int(picoseconds) / 1e6:6.3f} us simulated,"
              f" {time.monotonic() - self.started:4.0f} s", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed, one die each")
    parser.add_argument("--code", type=int, default=DEFAULT_CODE, choices=range(16), metavar="0..15")
    parser.add_argument("--folder", default="build/enroll")
    arguments = parser.parse_args()
    vvp = spice.ROOT / "build/rtl/morkey_seq.vvp"
    if not vvp.is_file():
        sys.exit(f"enroll: {vvp} is missing; run make first")
    folder = pathlib.Path(arguments.folder).resolve()
    netlists = [spice.ROOT / f"spice/{block}.spice" for block in BLOCKS]
    print(f"enrolling seed {arguments.seed} at code {arguments.code}, schematic at tt, 1.8 V, 27 C", flush=True)
    try:
        mask, enrolled, _, rail, _, _ = puf.enroll(netlists, vvp, arguments.seed, folder, arguments.code,
                                                   progress=Progress())
    except (measure.MeasurementError, spice.SimulationError) as error:
        sys.exit(f"enroll: {error}")

    print(f"seed {arguments.seed}, code {arguments.code}, schematic at tt, 1.8 V, 27 C")
    print(f"efficiency = {measure.efficiency(mask):.4f} ({int(np.count_nonzero(mask))} of 256 selected)")
    print(f"ones among selected = {measure.ones_percent(mask, enrolled):.1f} %")
    print(f"rail at the first read = {rail:.1f} % of VDD")
    print("row  mask  enrolled")
    for row in range(measure.ROWS):
        print(f"{row:3d}  {puf.row_hex(mask[row])}  {puf.row_hex(enrolled[row] == 1)}")


if __name__ == "__main__":
    main()
