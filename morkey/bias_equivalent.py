"""The bias_equivalent bench: forced-offset search for the flip point of one cell in a column."""
import os
import pathlib
import re
import sys

import numpy as np

from morkey import measure, sequence, spice
from morkey.macro import DEFAULT_CODE, code_resistors, power_up_sources, times

ROWS = 16
COLUMNS = 16
FORCED_ROW = 7
NEIGHBOUR_FORCE = 0.2   # V, far beyond any cell's own offset
PAIR_FORCE = 0.02       # V on one pull-up or access gate, for the weights
SEARCH_MV = 64.0
STEPS = 9               # 128 mV / 2^9 = 0.25 mV, inside the 0.5 mV asked for
BRACKET_MV = 1.5        # each side of a lane's linear estimate
BRACKET_STEPS = 4       # 3 mV / 2^4 = 0.19 mV, finer than the whole-range search
DECISION_V = 0.1        # the estimate reads every lane when a probe lane's split reaches this
BUFFER_A_OFFSET = 0.005
BUFFER_A_INPUT = "xa_in"   # input fingers of buffer A in morkey_bias, by name

# Wire loads of the drawn array, from its extraction (bitline, word line, one bus, the rail
# of the eight columns that the bench holds)
BITLINE_FF = 8.3
WORDLINE_FF = 13.9
BUS_FF = 19.0
RAIL_FF = 234.0
NODE_FF = 4.7           # cell node of the extracted array at tt

# LANES: name, generator, neighbour state, forced pair
LANES = [
    ("bl_zeros", "bl", 0, None),
    ("bl_ones", "bl", 1, None),
    ("blb_zeros", "blb", 0, None),
    ("blb_ones", "blb", 1, None),
    ("unbiased", "none", 0, None),
    ("unbiased_pullup", "none", 0, "pullup"),
    ("unbiased_access", "none", 0, "access"),
    ("unbiased_offset_a", "offset", 0, None),
]

# GENERATORS: name, SEL_BL, SEL_BLB, bias subcircuit
GENERATORS = [
    ("bl", "high", "low", "morkey_bias"),
    ("blb", "low", "high", "morkey_bias"),
    ("none", "low", "low", "morkey_bias"),
    ("offset", "low", "low", "morkey_bias_offset"),
]

FORCED_DEVICES = {"pullup": "xpu_q", "access": "xax_q"}

# Forced offsets of the estimate run, near each lane's flip point, in mV. The two unbiased lanes
# differ only in buffer A, which is off in the unbiased pass, so they serve as probes 2 mV apart.
ESTIMATE_MV = {"bl_zeros": -17.0, "bl_ones": -17.0, "blb_zeros": 17.0, "blb_ones": 17.0,
               "unbiased": 1.0, "unbiased_offset_a": -1.0, "unbiased_pullup": -5.0, "unbiased_access": 2.0}
PROBES = ("unbiased", "unbiased_offset_a")


def stop_ns():
    return times()["PRE"] + 2 * sequence.PERIOD_NS


def subckt(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist_text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError(f"the netlist has no subcircuit {name}")
    return match.group(0)


def gate_source(subckt_text, new_name, devices, value, parameters="", suffix="forced"):
    """A copy of a subcircuit with a source in series with the gates of the named devices.

    Those gates sit at their old gate node minus value, so a positive value raises an nfet's
    threshold, lowers a pfet's, or lowers an input's level by that much. Devices that share
    a gate node share one source.
    """
    lines = subckt_text.splitlines()
    wanted = {device.lower() for device in devices}
    body = []
    gates = []
    for line in lines[1:-1]:
        tokens = line.split()
        if tokens and tokens[0].lower() in wanted:
            wanted.discard(tokens[0].lower())
            if tokens[2] not in gates:
                gates.append(tokens[2])
            tokens[2] = f"{tokens[2]}_{suffix}"
            body.append(" ".join(tokens))
        else:
            body.append(line)
    if wanted:
        raise spice.SimulationError(f"the subcircuit has no device {', '.join(sorted(wanted))}")
    source = "vforce" if suffix == "forced" else f"vforce_{suffix}"
    body += [f"{source}_{gate} {gate}_{suffix} {gate} {{-({value})}}" for gate in gates]
    header = lines[0].split()[2:]
    ports = [token for token in header if "=" not in token]
    kept = [token for token in header if "=" in token and token.split("=")[0] not in parameters]
    tail = " ".join(kept + ([parameters] if parameters else []))
    return "\n".join([f".subckt {new_name} {' '.join(ports)} {tail}".rstrip(), *body, f".ends {new_name}"])


def devices_named(subckt_text, prefix):
    names = [line.split()[0] for line in subckt_text.splitlines()[1:-1]
             if line.split() and line.split()[0].lower().startswith(prefix.lower())]
    if not names:
        raise spice.SimulationError(f"the subcircuit has no device named {prefix}*")
    return names


def forced_bitcell(netlist_text):
    text = subckt(netlist_text, "morkey_bitcell")
    ports = text.splitlines()[0].split()[2:]
    if [port.upper() for port in ports] != ["BL", "BLB", "WL", "VDDA", "VSS"]:
        raise spice.SimulationError(f"unexpected bitcell ports {ports}")
    return gate_source(text, "morkey_bitcell_forced", ["xpd_q"], "vx", "vx=0")


def pair_bitcell(forced_text, pair):
    """The forced bitcell with PAIR_FORCE more on the BL side of one more pair."""
    return gate_source(forced_text, f"morkey_bitcell_{pair}", [FORCED_DEVICES[pair]], PAIR_FORCE, suffix=pair)


def offset_bias(netlist_text, prefix):
    """The bias generator with buffer A's input moved by BUFFER_A_OFFSET."""
    text = subckt(netlist_text, "morkey_bias")
    return gate_source(text, "morkey_bias_offset", devices_named(text, prefix), BUFFER_A_OFFSET)


# STIMULUS



def controls(code=DEFAULT_CODE):
    """The controls of one power-up at the sequencer's own phase lengths, at a bias code."""
    lines = power_up_sources()
    for node in ("a0", "a1", "a2", "a3", "wl_en", "sae", "wr_bl", "wr_blb", "low"):
        lines.append(f"r{node} {node} 0 1k")
    lines.append("rhigh high vdd 1k")
    return lines + code_resistors(code)


def nfet(name, drain, gate, source, width, length):
    """A kit nfet on VSS with the junction areas of a 0.29 um diffusion end."""
    junction = f"ad={0.29 * width:g} as={0.29 * width:g} pd={2 * width + 0.58:g} ps={2 * width + 0.58:g}"
    return f"{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length} {junction}"


def generator(name, sel_bl, sel_blb, cell, lanes=LANES):
    """One bias generator with its own decoder, loaded on both buses and on every word line
    as the whole array loads them. The columns that the bench does not hold, of the given
    lanes, are one lumped column of scaled pass and access devices, wire and node capacitance."""
    codes = "code0 code1 code2 code3"
    others = COLUMNS - sum(1 for lane in lanes if lane[1] == name)
    wordlines = " ".join(f"wl{row}_{name}" for row in range(ROWS))
    lines = [
        f"* generator {name}",
        f"xgen_{name} {codes} bias_en {sel_bl} {sel_blb} bus_dis wr_bl wr_blb bus_bl_{name} bus_blb_{name} vdd 0 {cell}",
        f"xdecoder_{name} a0 a1 a2 a3 wl_en wl_all {wordlines} vdd 0 morkey_decoder",
        f"cwire_bus_bl_{name} bus_bl_{name} 0 {BUS_FF}f",
        f"cwire_bus_blb_{name} bus_blb_{name} 0 {BUS_FF}f",
    ]
    for side in ("bl", "blb"):
        bitline = f"{side}_others_{name}"
        lines += [
            nfet(f"xpass_{side}_others_{name}", bitline, "pass", f"bus_{side}_{name}", 0.84 * others, 0.15),
            f"cwire_{side}_others_{name} {bitline} 0 {BITLINE_FF * others:g}f",
        ]
        for row in range(ROWS):
            node = f"node_{side}_others_{name}_{row}"
            lines += [
                nfet(f"xaccess_{side}_others_{name}_{row}", bitline, f"wl{row}_{name}", node, 0.42 * others, 0.5),
                f"cnode_{side}_others_{name}_{row} {node} 0 {NODE_FF * others:g}f",
            ]
    lines += [f"cwire_wl{row}_{name} wl{row}_{name} 0 {WORDLINE_FF}f" for row in range(ROWS)]
    return lines


def lane(name, generator_name, neighbours, pair):
    cell = f"morkey_bitcell_{pair}" if pair else "morkey_bitcell_forced"
    lines = [f"* lane {name}"]
    for row in range(ROWS):
        if row == FORCED_ROW:
            lines.append(f"x{name}_r{row} bl_{name} blb_{name} wl{row}_{generator_name} vdda 0 {cell} vx={{vx_{name}}}")
        else:
            force = NEIGHBOUR_FORCE if neighbours else -NEIGHBOUR_FORCE
            lines.append(f"x{name}_r{row} bl_{name} blb_{name} wl{row}_{generator_name} vdda 0 "
                         f"morkey_bitcell_forced vx={force}")
    lines += [
        f"xpass_{name} bl_{name} blb_{name} bus_bl_{generator_name} bus_blb_{generator_name} pass 0 morkey_bitline_pass",
        f"xcolumn_{name} bl_{name} blb_{name} pre_n sae dout_{name} vdd 0 morkey_column",
        f"cwire_bl_{name} bl_{name} 0 {BITLINE_FF}f",
        f"cwire_blb_{name} blb_{name} 0 {BITLINE_FF}f",
    ]
    return lines


def forced_nodes():
    return [f"v(x{name}_r{FORCED_ROW}.{node})" for name, *_ in LANES for node in ("q", "qb")]


def deck(header, netlist_path, netlist_text, buffer_a_device, script, code=DEFAULT_CODE):
    forced = forced_bitcell(netlist_text)
    lines = [
        "* bias_equivalent: forced-offset search in one column",
        f".include {header}",
        f".include {netlist_path}",
        forced,
        *[pair_bitcell(forced, pair) for pair in FORCED_DEVICES],
        offset_bias(netlist_text, buffer_a_device),
        "vsupply vdd 0 {vdd}",
        *[f".param vx_{name}=0" for name, *_ in LANES],
        "xswitch pwr_en rail_dis vdda vdd 0 morkey_switch",
        f"cwire_rail vdda 0 {RAIL_FF}f",
        *controls(code),
    ]
    for name, sel_bl, sel_blb, cell in GENERATORS:
        lines += generator(name, sel_bl, sel_blb, cell)
    for name, generator_name, neighbours, pair in LANES:
        lines += lane(name, generator_name, neighbours, pair)
    lines += [
        ".save v(vdda) " + " ".join(forced_nodes()),
        ".control",
        "set num_threads=1",
        *script,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# SEARCH

def run_and_read():
    stop = stop_ns()
    lines = ["reset", f"tran 1n {stop}n"]
    for name, *_ in LANES:
        cell = f"x{name}_r{FORCED_ROW}"
        lines += [f"meas tran q_{name} find v({cell}.q) at={stop - 5}n",
                  f"meas tran qb_{name} find v({cell}.qb) at={stop - 5}n",
                  f"let split_{name} = q_{name} - qb_{name}"]
    return lines


def estimate_script():
    """One transient with every lane near its flip point, its forced-cell nodes written out."""
    return ([f"alterparam vx_{name} = {ESTIMATE_MV[name] / 1000}" for name, *_ in LANES]
            + ["reset", f"tran 1n {stop_ns()}n", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               "wrdata estimate.txt v(vdda) " + " ".join(forced_nodes())])


def estimates(table):
    """Each lane's flip point in mV, from its split at the moment a probe lane's split first
    reaches DECISION_V in the ramp, where the splits are still linear in the forced offset."""
    time = table["time"]
    split = {}
    for name, *_ in LANES:
        q, qb = f"v(x{name}_r{FORCED_ROW}.q)", f"v(x{name}_r{FORCED_ROW}.qb)"
        if q not in table or qb not in table:
            raise measure.MeasurementError(f"the estimate table has no nodes of lane {name}")
        split[name] = table[q] - table[qb]
    probe = np.maximum(*[np.abs(split[name]) for name in PROBES])
    reached = np.nonzero((time >= times()["RAMP"] * 1e-9) & (probe >= DECISION_V))[0]
    if len(reached) == 0:
        raise measure.MeasurementError("the probe lanes never reach the decision level in the ramp")
    at = reached[0]
    first, second = PROBES
    gain = (split[first][at] - split[second][at]) / (ESTIMATE_MV[first] - ESTIMATE_MV[second])
    if gain <= 0:
        raise measure.MeasurementError("a larger forced offset did not move the cell towards a one")
    return {name: ESTIMATE_MV[name] - split[name][at] / gain for name, *_ in LANES}


def search_script(bounds=None, steps=STEPS):
    """Bisection of every lane at once between its bounds in mV, by default the whole search
    range. The bounds live in shell variables, because each new transient makes a new current
    plot and vectors made with let stay behind in the old one."""
    names = [name for name, *_ in LANES]
    bounds = bounds or {name: (-SEARCH_MV, SEARCH_MV) for name in names}
    lines = []
    for label, side in (("low", 0), ("high", 1)):
        lines += [f"alterparam vx_{name} = {bounds[name][side] / 1000:.6g}" for name in names]
        lines += run_and_read()
        if label == "low":
            lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      "wrdata nodes.txt v(vdda) " + " ".join(forced_nodes())]
        for name in names:
            lines += [f"let end_{label}_{name} = split_{name}", f"print end_{label}_{name}"]
    for name in names:
        lines += [f"set low_{name} = {bounds[name][0] / 1000:.6g}", f"set high_{name} = {bounds[name][1] / 1000:.6g}"]
    lines.append(f"repeat {steps}")
    for name in names:
        lines += [f"let middle = ($low_{name} + $high_{name}) / 2",
                  f"set middle_{name} = \"$&middle\"",
                  f"alterparam vx_{name} = $middle_{name}"]
    lines += run_and_read()
    for name in names:
        # a one means the forced offset already beats the bias, so the flip point lies below
        lines += [f"if split_{name} > 0", f"set high_{name} = \"$middle_{name}\"", "else",
                  f"set low_{name} = \"$middle_{name}\"", "end"]
    lines.append("end")
    for name in names:
        lines += [f"let flip_{name} = 1000 * ($low_{name} + $high_{name}) / 2", f"print flip_{name}"]
    return lines


# FIGURES

def flip_points(log):
    """Flip point of each lane in mV of forced offset, after checking that the range holds it."""
    found = spice.values(log)
    flips = {}
    for name, *_ in LANES:
        low, high, flip = spice.require(found, f"end_low_{name}", f"end_high_{name}", f"flip_{name}")
        if not low < 0 < high:
            raise measure.MeasurementError(f"lane {name}: the search range does not hold the flip point")
        flips[name] = flip
    return flips


def figures(flips):
    """The bias equivalent of each pass is the forced offset that it overcomes."""
    return {
        "bl_zeros": -flips["bl_zeros"],
        "bl_ones": -flips["bl_ones"],
        "blb_zeros": flips["blb_zeros"],
        "blb_ones": flips["blb_ones"],
    }


def weights(flips):
    """Weight of the pull-up and access pairs against the pull-down pair.

    A pair forced towards a one by PAIR_FORCE moves the pull-down flip point down by its
    weight times PAIR_FORCE.
    """
    force_mv = 1000 * PAIR_FORCE
    return {pair: (flips["unbiased"] - flips[f"unbiased_{pair}"]) / force_mv for pair in FORCED_DEVICES}


def close_levels(table):
    """Lowest forced-cell node from the start of Close to the start of the ramp, and each
    lane's node common mode at the end of Close."""
    t = times()
    time = table["time"]
    inside = (time >= t["CLOSE"] * 1e-9) & (time <= t["RAMP"] * 1e-9)
    if not np.any(inside):
        raise measure.MeasurementError("the node table does not cover Close and Float")
    lowest = min(float(np.min(table[node][inside])) for node in forced_nodes())
    common = {}
    for name, *_ in LANES:
        q, qb = (measure.value_at(time, table[f"v(x{name}_r{FORCED_ROW}.{node})"], t["FLOAT"] * 1e-9)
                 for node in ("q", "qb"))
        common[name] = (q + qb) / 2
    return lowest, common


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"bias_equivalent: the bench environment is incomplete ({error})")
    netlist_text = netlist_path.read_text()

    # LINEAR ESTIMATE, THEN A NARROW BISECTION
    # The whole range is searched again only if the estimate's bracket misses a flip point.
    spice.run(deck(header, netlist_path, netlist_text, BUFFER_A_INPUT, estimate_script()), folder, "estimate")
    found = estimates(measure.read_table(folder / "estimate.txt", ["v(vdda)", *forced_nodes()]))
    bounds = {name: (value - BRACKET_MV, value + BRACKET_MV) for name, value in found.items()}
    log = spice.run(deck(header, netlist_path, netlist_text, BUFFER_A_INPUT, search_script(bounds, BRACKET_STEPS)),
                    folder, "search")
    try:
        flips = flip_points(log)
    except measure.MeasurementError as error:
        print(f"the linear estimate missed ({error}); searching the whole range")
        log = spice.run(deck(header, netlist_path, netlist_text, BUFFER_A_INPUT, search_script()), folder, "search")
        flips = flip_points(log)
    for name, value in found.items():
        print(f"estimate_{name}_mv = {value:.2f}")
    for name, value in figures(flips).items():
        print(f"bias equivalent, lane {name}:")
        print(f"offset_mv = {value:.2f}")
    for pair, weight in weights(flips).items():
        print(f"{pair}_weight = {weight:.3f}")
    table = measure.read_table(folder / "nodes.txt", ["v(vdda)", *forced_nodes()])
    lowest, common = close_levels(table)
    for name, level in common.items():
        print(f"close_common_mode_mv_{name} = {1000 * level:.1f}")
    print(f"close_node_min_v = {lowest:.4f}")
    ramp = measure.rise_time(table["time"], table["v(vdda)"], 0.1 * vdd, 0.9 * vdd, times()["RAMP"] * 1e-9)
    print(f"ramp_ns = {ramp * 1e9:.1f}")
    print(f"unbiased_flip_mv = {flips['unbiased']:.2f}")
    print(f"unbiased_flip_offset_a_mv = {flips['unbiased_offset_a']:.2f}")
    print(f"buffer_a_shift_abs_mv = {abs(flips['unbiased_offset_a'] - flips['unbiased']):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        sys.exit(f"bias_equivalent: {error}")
