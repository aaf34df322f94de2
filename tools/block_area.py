#!/usr/bin/env python3
"""Prints the device-area estimate of each schematic block of the macro as a Markdown table."""
import argparse
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Footprint of one device from its drawn size, in um. A transistor gets its source and drain
# contacts and the poly end caps, a res_high_po its two contact heads, and a MIM capacitor
# the metal 3 around its top plate.
MOS_WIDTH_MARGIN = 0.29
MOS_LENGTH_MARGIN = 0.25
RESISTOR_SIDE_MARGIN = 0.4
RESISTOR_HEAD = 2.2
MIM_MARGIN = 0.5
ROUTING_FACTOR = 2.5  # wiring, wells and taps, a little above the drawn array's own ratio

BLOCKS = (  # name, instances in the macro
    ("morkey_decoder", 1),
    ("morkey_switch", 1),
    ("morkey_bias", 1),
    ("morkey_column", 16),
)
ARRAY = ("morkey_bitcell", 256), ("morkey_bitline_pass", 16)
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
RESISTOR = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"


class AreaError(ValueError):
    """A netlist line that the estimate cannot read."""


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def parameters(lines):
    found = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
                found[name.lower()] = float(value)
    return found


def number(text, known):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if name not in known:
            raise AreaError(f"unknown parameter {name}")
        return known[name]
    return float(text)


def devices(path):
    """(model, w, l) of every kit device in the file's subcircuit."""
    lines = logical_lines(path.read_text())
    known = parameters(lines)
    found = []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        fields = line.split()
        sizes = {key.lower(): value for key, value in
                 (field.split("=", 1) for field in fields[1:] if "=" in field)}
        model = next((field for field in fields[1:] if "=" not in field and field.startswith("sky130_")), None)
        if model is None:
            raise AreaError(f"{path.name}: {fields[0]} is no kit device")
        if "m" in sizes or "mult" in sizes or "nf" in sizes:
            raise AreaError(f"{path.name}: {fields[0]} has a multiplier, which the estimate does not read")
        if "w" not in sizes or "l" not in sizes:
            raise AreaError(f"{path.name}: {fields[0]} has no w or l")
        try:
            found.append((model, number(sizes["w"], known), number(sizes["l"], known)))
        except (AreaError, ValueError) as error:
            raise AreaError(f"{path.name}: {fields[0]}: {error}") from None
    if not found:
        raise AreaError(f"{path.name}: no devices")
    return found


# ESTIMATE

def footprint(model, width, length):
    if model in MOS:
        return (width + 2 * MOS_WIDTH_MARGIN) * (length + 2 * MOS_LENGTH_MARGIN)
    if model == RESISTOR:
        return (width + 2 * RESISTOR_SIDE_MARGIN) * (length + 2 * RESISTOR_HEAD)
    if model == MIM:
        return (width + 2 * MIM_MARGIN) * (length + 2 * MIM_MARGIN)
    raise AreaError(f"no footprint rule for {model}")


def block_sum(name):
    found = devices(ROOT / f"spice/{name}.spice")
    return len(found), sum(footprint(*device) for device in found)


def drawn_array_area():
    """Width and height of the drawn array, from the bounding box of its GDS."""
    layout = ROOT / "build/gds/morkey_array.gds"
    if not layout.is_file():
        raise AreaError(f"{layout}: no such layout (make layout draws it)")
    import klayout.db as db
    cell = db.Layout()
    cell.read(str(layout))
    box = cell.top_cell().dbbox()
    return box.width(), box.height()


def report(with_array):
    print("| Block | Instances | Devices each | Device sum each (um2) | Estimate each (um2) | In the macro (um2) |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for name, instances in BLOCKS:
        count, area = block_sum(name)
        estimate = area * ROUTING_FACTOR
        total += estimate * instances
        print(f"| {name} | {instances} | {count} | {area:.0f} | {estimate:.0f} | {estimate * instances:.0f} |")
    print(f"| schematic blocks | | | | | {total:.0f} |")

    # The same rule on the drawn array tells how dense the routing factor assumes a block is.
    array_sum = sum(block_sum(name)[1] * instances for name, instances in ARRAY)
    print()
    print(f"rule on the array's own devices: {array_sum:.0f} um2 without the routing factor")
    if with_array:
        width, height = drawn_array_area()
        drawn = width * height
        print(f"drawn array: {width:.2f} x {height:.2f} um = {drawn:.0f} um2, "
              f"{drawn / array_sum:.2f} times the device sum")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--array", action="store_true",
                        help="also read the drawn array (needs the klayout module)")
    arguments = parser.parse_args()
    try:
        report(arguments.array)
    except AreaError as error:
        raise SystemExit(f"block_area: {error}") from None


if __name__ == "__main__":
    main()
