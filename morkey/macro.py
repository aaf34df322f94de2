"""Definitions of the whole macro that the puf, enrollment, column and model decks share."""
import re

import numpy as np

from morkey import kit, measure, sequence, spice

DEFAULT_CODE = 8
ARRAY = "xmacro.xarray"

# Cells at the four corners of the array, whose nodes give the common mode at the end of Close
PROBED_CELLS = [(0, 0), (0, 15), (15, 0), (15, 15)]

# Decks driven by sources at the sequencer's phase lengths start Reset here
START_NS = 20.0
EDGE_NS = 0.2

# ngspice's own counts of a transient, as rusage prints them
COUNTS = {"timepoints": "Transient timepoints", "iterations": "Transient iterations",
          "cpu_s": "Transient analysis time"}


# PHASES AND CONTROLS

def times():
    return sequence.phase_starts(START_NS)


def pwl(name, node, changes, initial):
    """A control through 1 kOhm, with EDGE_NS edges at the given (ns, level) changes."""
    points = [f"0 {{{initial}}}"]
    level = initial
    for at, new in changes:
        points.append(f"{at}n {{{level}}} {at + EDGE_NS}n {{{new}}}")
        level = new
    return [f"v{name} {node}_source 0 pwl({' '.join(points)})", f"r{name} {node}_source {node} 1k"]


def power_up_sources(stop_ns=None):
    """The controls of one power-up at the sequencer's phase lengths, each through 1 kOhm,
    with the edges before stop_ns."""
    levels = {1: "vdd", 0: "0"}
    lines = []
    for node, changes in sequence.power_up_edges(START_NS).items():
        kept = [(at, levels[level]) for at, level in changes if stop_ns is None or at < stop_ns]
        lines += pwl(node, node, kept, levels[sequence.IDLE_LEVELS[node]])
    return lines


def code_resistors(code=DEFAULT_CODE):
    return [f"rcode{bit} code{bit} {'vdd' if (code >> bit) & 1 else '0'} 1k" for bit in range(4)]


# MACRO

def macro_instance():
    controls = "a0 a1 a2 a3 wl_en wl_all pwr_en rail_dis code0 code1 code2 code3 " \
               "bias_en sel_bl sel_blb bus_dis wr_bl wr_blb pass pre_n sae"
    outputs = " ".join(f"dout{column}" for column in range(measure.COLUMNS))
    return [f"xmacro {controls}", f"+ {outputs} vdd_macro 0 morkey_macro"]


def node_probes(netlist_text=None):
    """The probed cell nodes, named as in the schematic or in the extracted array."""
    return [kit.cell_node(ARRAY, row, column, node, netlist_text)
            for row, column in PROBED_CELLS for node in ("q", "qb")]


def reset_starts(table, vdd):
    """Start of Reset of each power-up, where WL_ALL rises."""
    starts = measure.crossings(table["time"], table["v(wl_all)"], vdd / 2, +1)
    if len(starts) == 0:
        raise measure.MeasurementError("WL_ALL never rises")
    return starts


def close_common_mode(table, vdd, probes):
    """Common mode of the probed cell nodes at the end of Close, in V, one value a power-up."""
    levels = []
    for start in reset_starts(table, vdd):
        at = sequence.phase_starts(start * 1e9)["FLOAT"] * 1e-9
        nodes = [measure.value_at(table["time"], table[probe], at) for probe in probes]
        levels.append(float(np.mean(nodes)))
    return levels


# COUNTS

def printed_counts(log, transients):
    """Every timepoints, iterations and CPU-seconds count that rusage printed in a log, in
    order, which must be one of each for each transient."""
    found = {}
    for name, label in COUNTS.items():
        values = [float(value) for value in
                  re.findall(rf"^{label}(?: \(seconds\))?\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)]
        if len(values) != transients:
            raise spice.SimulationError(f"the log has {len(values)} '{label}' counts, not {transients}")
        found[name] = values
    return found


def counts(log, transients=1):
    """ngspice's timepoints, iterations and CPU seconds of the transients of a log. rusage
    prints the session's running total after each transient, so the last one holds them all."""
    found = printed_counts(log, transients)
    for name, values in found.items():
        if values != sorted(values):
            raise spice.SimulationError(f"the '{COUNTS[name]}' counts of the log are not running totals")
        found[name] = values[-1]
    return found
