"""Transistor enrollment at typical: both biased power-ups of the whole macro, read from the cells."""
import pathlib

import numpy as np

from morkey import kit, measure, sequence, spice
from morkey.macro import (ARRAY, DEFAULT_CODE, close_common_mode, code_resistors, counts, macro_instance, node_probes,
                          power_up_sources, times)

TYPICAL = {"temp": 27, "vdd": 1.8}
SIDES = ("bl", "blb")


def typical_header(seed=None):
    """tt at 1.8 V and 27 C; with a seed, the kit's mismatch section draws that die."""
    return [*kit.section("tt_mm" if seed is not None else "tt", seed),
            f".temp {TYPICAL['temp']}", f".param vdd={TYPICAL['vdd']}"]


def macro_controls(levels):
    """Every macro control through 1 kOhm from a DC source of the given level, 0 or 1."""
    lines = []
    for node, level in levels.items():
        lines += [f"v{node} {node}_source 0 dc {{{level}*vdd}}", f"r{node} {node}_source {node} 1k"]
    return lines


def first_read_ns():
    """The first word-line opening, one PRE clock after the ramp."""
    return times()["PRE"] + sequence.PERIOD_NS


def cell_nodes(netlist_text):
    return [kit.cell_node(ARRAY, row, column, node, netlist_text)
            for row in range(measure.ROWS) for column in range(measure.COLUMNS) for node in ("q", "qb")]


def saved(netlist_text):
    return ["v(wl_all)", "v(xmacro.vdda)", *cell_nodes(netlist_text)]


def deck(header, netlist, netlist_text, code=DEFAULT_CODE):
    """The whole macro with its controls driven at the sequencer's phase lengths, as the
    column bench drives them, through the PRE clock after the ramp and 1 ns more, so the
    first read's time lies inside the run. Pass BL runs first,
    then pass BLB in the same session, so both see the same die."""
    stop = first_read_ns() + 1
    lines = [
        "* puf enrollment: both biased power-ups at typical",
        *header,
        f".include {netlist}",
        f".include {spice.ROOT / 'spice/morkey_macro.spice'}",
        *macro_instance(),
        "vmacro vdd_macro 0 {vdd}",
        "vio vdd 0 {vdd}",
    ]
    lines += power_up_sources(stop)
    lines += macro_controls({"a0": 0, "a1": 0, "a2": 0, "a3": 0, "wl_en": 0, "sel_bl": 1, "sel_blb": 0,
                             "wr_bl": 0, "wr_blb": 0, "sae": 0})
    lines += code_resistors(code)
    vectors = saved(netlist_text)
    lines += [
        ".save " + " ".join(vectors),
        # KLU gave the same 256 reads as the default solver with 0.66 of its CPU time.
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
    ]
    for side in SIDES:
        if side == "blb":
            lines += ["alter vsel_bl dc = 0", f"alter vsel_blb dc = {TYPICAL['vdd']:g}"]
        lines += [f"tran 0.5n {stop}n", "rusage all", f"wrdata pass_{side}.txt " + " ".join(vectors)]
    lines += [*kit.array_delvto_lines(ARRAY, netlist_text), ".endc", ".end", ""]
    return "\n".join(lines)


def resolved_bits(table, nodes, vdd):
    """1 where q ends above qb, 0 where below, -1 where the split is under a tenth of VDD."""
    bits = np.empty(len(nodes) // 2, dtype=int)
    for index in range(len(bits)):
        q, qb = nodes[2 * index].lower(), nodes[2 * index + 1].lower()
        if q not in table or qb not in table:
            raise measure.MeasurementError(f"the enrollment table has no {q} or {qb}")
        split = table[q][-1] - table[qb][-1]
        bits[index] = 1 if split > 0.1 * vdd else 0 if split < -0.1 * vdd else -1
    return bits




def enroll(netlist, seed, folder, code=DEFAULT_CODE):
    """Mask and enrolled values (16 x 16), the die's delvto, the rail at the first read of each
    pass, the common mode of the probed cells at the end of Close in each pass, the count of
    unresolved cells and ngspice's counts."""
    netlist_text = pathlib.Path(netlist).read_text()
    folder = pathlib.Path(folder)
    log = spice.run(deck(typical_header(seed), netlist, netlist_text, code), folder, "enroll")
    nodes = cell_nodes(netlist_text)
    reads, rails, common = [], [], []
    for side in SIDES:
        table = measure.read_table(folder / f"pass_{side}.txt", saved(netlist_text))
        reads.append(resolved_bits(table, nodes, TYPICAL["vdd"]).reshape(measure.ROWS, measure.COLUMNS))
        rails.append(100 * measure.value_at(table["time"], table["v(xmacro.vdda)"], first_read_ns() * 1e-9)
                     / TYPICAL["vdd"])
        common += close_common_mode(table, TYPICAL["vdd"], node_probes(netlist_text))
    mask, enrolled = measure.select(reads[0], reads[1])
    unresolved = int(sum(np.count_nonzero(read < 0) for read in reads))
    return (mask, enrolled, kit.read_array_delvto(log, ARRAY, netlist_text), min(rails), common, unresolved,
            counts(log, len(SIDES)))
