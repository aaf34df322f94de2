"""Threshold shifts that the kit draws for the bitcell devices."""
import functools
import re

import numpy as np

from morkey import spice
from morkey.measure import COLUMNS, ROWS

BITCELL_DEVICES = {
    "pd_q": "nfet", "pd_qb": "nfet",
    "pu_q": "pfet", "pu_qb": "pfet",
    "ax_q": "nfet", "ax_qb": "nfet",
}


def device_vector(path, device):
    kind = BITCELL_DEVICES[device]
    return f"@m.{path}.x{device}.msky130_fd_pr__{kind}_01v8[delvto]"


def array_body(netlist_text):
    """Device lines of the morkey_array subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "morkey_array":
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and not words[0].startswith("*"):
            lines.append(line)
    raise spice.SimulationError("the netlist has no complete morkey_array subcircuit")


def extracted_devices(body):
    """Map (device, row, column) to the instance name of each bitcell device of a flat,
    extracted array. A device is known by its nets: a pull-down is an nfet with the cell's
    other node on its gate and VSS on one side, a pull-up the same pfet with VDDA, and an
    access device the nfet from the column's bitline to the node, gated by the row's word line."""
    cell = re.compile(r"^xcell_(\d+)_(\d+)_(q|qb)$", re.I)
    wordline = re.compile(r"^wl(\d+)$", re.I)
    found = {}
    for line in body:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        kind = "pfet" if "pfet_01v8" in words[5].lower() else "nfet" if "nfet_01v8" in words[5].lower() else None
        if kind is None:
            continue
        sides = {drain, source}
        key = None
        gate_cell = cell.match(gate)
        if gate_cell:
            row, column, node = int(gate_cell[1]), int(gate_cell[2]), gate_cell[3].lower()
            own = f"xcell_{row}_{column}_{'qb' if node == 'q' else 'q'}"
            rail = "vdda" if kind == "pfet" else "vss"
            if sides == {own, rail}:
                key = ("pu" if kind == "pfet" else "pd") + ("_q" if node == "qb" else "_qb"), row, column
        elif wordline.match(gate) and kind == "nfet":
            nodes = [cell.match(side) for side in sides]
            for side, match in zip(sides, nodes):
                if match and int(match[1]) == int(wordline.match(gate)[1]):
                    other = (sides - {side}).pop()
                    node = match[3].lower()
                    bitline = f"{'bl' if node == 'q' else 'blb'}{int(match[2])}"
                    if other == bitline:
                        key = f"ax_{node}", int(match[1]), int(match[2])
        if key is None:
            continue
        if key in found:
            raise spice.SimulationError(f"two extracted devices stand for {key}")
        found[key] = words[0].lower()
    missing = [(device, row, column) for device in BITCELL_DEVICES for row in range(ROWS)
               for column in range(COLUMNS) if (device, row, column) not in found]
    if missing:
        raise spice.SimulationError(f"no extracted device for {missing[0]} and {len(missing) - 1} more")
    return found


# Every probe name asks this of the same netlist text, 1024 times for the cells of an enrollment,
# and each answer parses the array, so the answer is kept for the life of the process.
@functools.lru_cache(maxsize=8)
def is_extracted(netlist_text):
    """True when the array in netlist_text is flat, with no bitcell instances."""
    if netlist_text is None:
        return False
    return not any(line.split()[0].lower().startswith("xcell_") for line in array_body(netlist_text))


def device_vectors(array_path, netlist_text=None):
    """delvto vector of every bitcell device, by (device, row, column), for a schematic array
    or for the flat extracted one in netlist_text."""
    if is_extracted(netlist_text):
        names = extracted_devices(array_body(netlist_text))
        return {key: f"@m.{array_path}.{name}.msky130_fd_pr__{BITCELL_DEVICES[key[0]]}_01v8[delvto]"
                for key, name in names.items()}
    return {(device, row, column): device_vector(f"{array_path}.xcell_{row}_{column}", device)
            for device in BITCELL_DEVICES for row in range(ROWS) for column in range(COLUMNS)}


def cell_node(array_path, row, column, node, netlist_text=None):
    """The voltage vector of a cell node, in the schematic or the flat extracted array."""
    if is_extracted(netlist_text):
        return f"v({array_path}.xcell_{row}_{column}_{node})"
    return f"v({array_path}.xcell_{row}_{column}.{node})"


def array_delvto_lines(array_path, netlist_text=None):
    """Print lines for the delvto of every bitcell device of the array at array_path."""
    return [f"print {vector}" for vector in device_vectors(array_path, netlist_text).values()]


def read_array_delvto(log, array_path, netlist_text=None):
    """delvto in mV by device name, each a 16 x 16 array."""
    found = spice.values(log)
    shifts = {device: np.empty((ROWS, COLUMNS)) for device in BITCELL_DEVICES}
    for (device, row, column), vector in device_vectors(array_path, netlist_text).items():
        if vector.lower() not in found:
            raise spice.SimulationError(f"no delvto for {vector.lower()}")
        shifts[device][row, column] = 1e3 * found[vector.lower()]
    return shifts


def same_die(first, second):
    """Fails unless two reads of a die's delvto give the same pair differences."""
    for device in ("pd", "pu", "ax"):
        a = first[f"{device}_q"] - first[f"{device}_qb"]
        b = second[f"{device}_q"] - second[f"{device}_qb"]
        if not np.allclose(a, b, atol=1e-3):
            raise spice.SimulationError(f"the {device} pairs differ between the two decks: not the same die")


def pelgrom_sigma_mv(kind, width, length):
    """Per-device delvto sigma in mV from the kit's mismatch expressions."""
    area = width * length
    if kind == "pfet":
        return 5.856 / np.sqrt(area)
    geometry = (0.064 / length + 0.992) * (0.245 / width + 0.965) * (0.056 / area + 0.999)
    return 3.356 / np.sqrt(area) * geometry


def section(name, seed=None):
    """Lines of one section of the kit's combined model library, its includes made absolute.

    Includes the same files as ngspice's .lib call, without the seconds that the call takes
    to scan the whole library file.
    """
    text = spice.MODELS.read_text()
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\s*$", text, re.M | re.S)
    if not match:
        raise spice.SimulationError(f"the kit's library has no section {name}")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            lines.append(f".include {spice.MODELS.parent / words[1]}")
        else:
            lines.append(line.strip())
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def matched(header_text):
    """A corner's header with the kit's mismatch switched off, for block parameters of a
    perfectly matched cell at the same corner."""
    lines = header_text.splitlines()
    switches = [index for index, line in enumerate(lines)
                if re.match(r"^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$", line, re.I)]
    if len(switches) != 1:
        raise spice.SimulationError("the header does not set MC_MM_SWITCH exactly once")
    lines[switches[0]] = ".param MC_MM_SWITCH=0"
    return [line for line in lines if not re.match(r"^\.option\s+seed", line, re.I)]
