"""The matched cell of the model and regeneration benches: its column bench and the balanced cell."""
import math
import pathlib

import numpy as np

from morkey import bias_equivalent, measure, spice
from morkey.macro import DEFAULT_CODE, counts, times

PROBE_MV = 1.0           # forced pull-down offset of the two probe lanes
PAIR_FORCE_MV = 5.0      # on one pull-up or access gate
BIAS_START_MV = 17.0     # where the bias lanes of the typical column start, about its bias at the default code
DECISION_V = 0.1         # every lane is read when a probe lane's split first reaches this
SETTLED_MV = 0.25        # largest distance of a lane from its flip point at the reading
LINEAR_MV = 1.5          # a lane closer than this to its flip point reads in proportion to its distance
COLUMN_TRANSIENTS = 6    # the first from the start, then one for each move
DECISION_MARGIN_NS = 20  # a transient after the first stops this long after the last decision
BUS_SPAN_NS = 5          # the bus difference is averaged over this span before word-line close
LOW_FREQUENCY = 1.0      # Hz, lower end of the flicker band and of the static decision noise

# LANES: name, generator, forced pair, forced pull-down offset in units of (probe, bias guess)
CORNER_LANES = [
    ("plus", "none", None, (1, 0)),
    ("minus", "none", None, (-1, 0)),
    ("pullup", "none", "pullup", (0, 0)),
    ("access", "none", "access", (0, 0)),
    ("bl", "bl", None, (0, -1)),
]
TYPICAL_LANES = CORNER_LANES + [("blb", "blb", None, (0, 1))]

GENERATORS = {
    "bl": ("high", "low"),
    "blb": ("low", "high"),
    "none": ("low", "low"),
}



class ColumnError(ValueError):
    """Column results that give no sensitivities."""


# COLUMN

def lane_vx(offsets, probe_mv, guess_mv):
    probe, bias = offsets
    return probe * probe_mv + bias * guess_mv


def start_offsets(lanes, guess_mv, probe_mv=PROBE_MV):
    """Forced pull-down offset of each lane in mV for the first transient."""
    return {name: lane_vx(offsets, probe_mv, guess_mv) for name, _, _, offsets in lanes}


def moved_offsets(found, lanes, last=None):
    """Each lane's forced offset for the next transient, where the reading puts it: on its own
    flip point, or for the probes either side of the plain cell's.

    Near its flip point a bias lane's split grows 30 to 60 % faster than the probes', so a lane
    moved by its miss alone overshoots and swings about its flip point. Where this reading and
    the last both have a lane within LINEAR_MV, it is moved along the line through the two.
    """
    moved = {}
    for name, *_ in lanes:
        forced, miss = found["forced_mv"][name], found["miss_mv"][name]
        moved[name] = forced - miss
        if last is None:
            continue
        last_forced, last_miss = last["forced_mv"][name], last["miss_mv"][name]
        if max(abs(miss), abs(last_miss)) > LINEAR_MV or abs(forced - last_forced) < 0.01:
            continue
        slope = (miss - last_miss) / (forced - last_forced)
        if 0.5 <= slope <= 3.0:
            moved[name] = forced - miss / slope
    return moved


def column_deck(header, netlist, netlist_text, lanes, forced_mv, code=DEFAULT_CODE, output="column.txt", stop_ns=None,
                script=None):
    """One column bench of matched cells, each lane's forced cell in a column of its own and
    at its own forced offset in mV, to the first read or to stop_ns. A control script, if
    given, takes the place of the one transient that writes the table."""
    forced = bias_equivalent.forced_bitcell(netlist_text)
    pairs = sorted({pair for _, _, pair, _ in lanes if pair})
    generators = sorted({generator for _, generator, _, _ in lanes})
    lines = [
        "* model column: sensitivities of one matched cell",
        *header,
        f".include {netlist}",
        forced,
        *[bias_equivalent.gate_source(forced, f"morkey_bitcell_{pair}", [bias_equivalent.FORCED_DEVICES[pair]],
                                      PAIR_FORCE_MV / 1000, suffix=pair) for pair in pairs],
        "vsupply vdd 0 {vdd}",
        *[f".param vx_{name}={forced_mv[name] / 1000:.9g}" for name, *_ in lanes],
        "xswitch pwr_en rail_dis vdda vdd 0 morkey_switch",
        f"cwire_rail vdda 0 {bias_equivalent.RAIL_FF}f",
        *bias_equivalent.controls(code),
    ]
    column_lanes = [(name, generator, 0, pair) for name, generator, pair, _ in lanes]
    for generator in generators:
        lines += bias_equivalent.generator(generator, *GENERATORS[generator], "morkey_bias", column_lanes)
    for lane in column_lanes:
        lines += bias_equivalent.lane(*lane)
    saved = column_vectors(lanes)
    # An end time of many digits (249.1648573617 ns at ff_hot) left ngspice a last step of
    # 1e-21 s, which it stopped on as too small, so the end is rounded up to a whole nanosecond.
    stop = math.ceil(min(stop_ns, times()["PRE"]) if stop_ns else times()["PRE"])
    script = script or ["run", "rusage all", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                        f"wrdata {output} " + " ".join(saved)]
    lines += [
        ".save " + " ".join(saved),
        ".option klu",
        f".tran 1n {stop}n",
        ".control",
        "set num_threads=1",
        *script,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def column_vectors(lanes):
    generators = sorted({generator for _, generator, _, _ in lanes})
    row = bias_equivalent.FORCED_ROW
    return (["v(vdda)"] + [f"v(x{name}_r{row}.{node})" for name, *_ in lanes for node in ("q", "qb")]
            + [f"v(bus_{side}_{generator})" for generator in generators for side in ("bl", "blb")])


def sensitivities(table, lanes, forced_mv, probe_mv=PROBE_MV, pair_mv=PAIR_FORCE_MV, level=DECISION_V):
    """Flip point, pair weights and bias of one matched cell, in nfet mV, from the splits of
    its lanes at the moment a probe lane's split first reaches level in the ramp.

    Near its flip point a lane's split is linear in its offsets: split = h (vx + x), with vx
    its forced offset and x its own preference for a one. The reading also gives each lane's
    residual, its distance vx + x from its flip point, its flip point -x, and its miss, the
    residual less the probe_mv that the probe lanes are meant to stand off the plain cell's.
    """
    time = table["time"]
    start = times()
    row = bias_equivalent.FORCED_ROW
    names = {name for name, *_ in lanes}
    for needed in ("plus", "minus", "pullup", "access", "bl"):
        if needed not in names:
            raise ColumnError(f"no lane {needed}")
    split = {}
    for name, *_ in lanes:
        q, qb = f"v(x{name}_r{row}.q)", f"v(x{name}_r{row}.qb)"
        if q not in table or qb not in table:
            raise ColumnError(f"the column table has no nodes of lane {name}")
        if name not in forced_mv:
            raise ColumnError(f"no forced offset for lane {name}")
        split[name] = table[q] - table[qb]
    probe_span = forced_mv["plus"] - forced_mv["minus"]
    if probe_span <= 0:
        raise ColumnError("the plus probe is not forced above the minus probe")
    ramp = time >= start["RAMP"] * 1e-9
    probe = np.maximum(np.abs(split["plus"]), np.abs(split["minus"]))
    reached = np.nonzero(ramp & (probe >= level))[0]
    if len(reached) == 0:
        raise ColumnError("the probe lanes never reach the decision level in the ramp")
    at = reached[0]
    value = {name: float(lane_split[at]) for name, lane_split in split.items()}
    gain = (value["plus"] - value["minus"]) / probe_span
    if gain <= 0:
        raise ColumnError("a positive forced offset did not move the cell towards a one")
    residual = {name: value[name] / gain for name in value}
    preference = {name: residual[name] - forced_mv[name] for name in value}
    flip = preference["plus"]
    result = {
        "flip": flip,
        "pull_up_weight": (preference["pullup"] - flip) / pair_mv,
        "access_weight": (preference["access"] - flip) / pair_mv,
        "bias_bl": preference["bl"] - flip,
        "decision_ns": float(time[at]) * 1e9,
        "rail_v": float(table["v(vdda)"][at]),
        "forced_mv": dict(forced_mv),
        "residual_mv": residual,
        "flip_points": {name: -value for name, value in preference.items()},
        "miss_mv": {name: residual[name] - offsets[0] * probe_mv for name, _, _, offsets in lanes},
    }
    if "blb" in value:
        result["bias_blb"] = flip - preference["blb"]
    return result


def time_mean(table, vector, start_ns, stop_ns):
    time = table["time"]
    inside = (time > start_ns * 1e-9) & (time < stop_ns * 1e-9)
    points = np.concatenate([[start_ns * 1e-9], time[inside], [stop_ns * 1e-9]])
    if time[0] > start_ns * 1e-9 or time[-1] < stop_ns * 1e-9 or len(points) < 4:
        raise ColumnError(f"the column table does not resolve {vector} from {start_ns:g} to {stop_ns:g} ns")
    values = np.interp(points, time, table[vector])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (points[-1] - points[0]))


def bus_difference(table, generator, start_ns, stop_ns):
    """BL less BLB bus, mV, as a time average. Under trapezoidal integration the settled buses
    ring from one timepoint to the next by up to 0.4 mV at 1 ns steps, which the average removes."""
    return 1000 * (time_mean(table, f"v(bus_bl_{generator})", start_ns, stop_ns)
                   - time_mean(table, f"v(bus_blb_{generator})", start_ns, stop_ns))


def stored_difference(table, lane, at_ns):
    """q less qb of a lane's forced cell, mV."""
    row = bias_equivalent.FORCED_ROW
    return 1000 * (measure.value_at(table["time"], table[f"v(x{lane}_r{row}.q)"], at_ns * 1e-9)
                   - measure.value_at(table["time"], table[f"v(x{lane}_r{row}.qb)"], at_ns * 1e-9))


def settle(read, lanes, start_mv, transients=COLUMN_TRANSIENTS, settled_mv=SETTLED_MV):
    """Reads the column from the start, then moves every lane onto its flip point from the last
    reading and reads again, until every lane lies within settled_mv of where it was to be.
    read(forced_mv, last) gives the table of one transient, with last the reading before it or
    None. Returns the last table, its reading and the reading of every transient."""
    forced_mv = dict(start_mv)
    readings = []
    for _ in range(transients):
        table = read(forced_mv, readings[-1] if readings else None)
        found = sensitivities(table, lanes, forced_mv)
        readings.append(found)
        if len(readings) > 1 and max(abs(miss) for miss in found["miss_mv"].values()) <= settled_mv:
            return table, found, readings
        forced_mv = moved_offsets(found, lanes, readings[-2] if len(readings) > 1 else None)
    worst = max(found["miss_mv"], key=lambda name: abs(found["miss_mv"][name]))
    raise ColumnError(f"lane {worst} is still {found['miss_mv'][worst]:.2f} mV from its flip point after "
                     f"{transients} transients")


def gains(table, found):
    """The bias gains against the settled bus at the end of Bias, where the die's operating
    point gives its own levels, and against the stored node difference at the start of the
    ramp, through which the sampled noise enters."""
    start = times()
    span = (start["CLOSE"] - 1 - BUS_SPAN_NS, start["CLOSE"] - 1)
    bus = bus_difference(table, "bl", *span)
    stored = stored_difference(table, "bl", start["RAMP"])
    if bus <= 0 or stored <= 0:
        raise ColumnError("pass BL did not put BL above BLB")
    result = {"bus_mv": bus, "bus_gain": found["bias_bl"] / bus, "node_gain": found["bias_bl"] / stored,
              "vcm_v": time_mean(table, "v(bus_blb_bl)", *span)}
    if "bias_blb" in found:
        bus_blb = -bus_difference(table, "blb", *span)
        if bus_blb <= 0:
            raise ColumnError("pass BLB did not put BLB above BL")
        result["bus_gain_blb"] = found["bias_blb"] / bus_blb
    return result


def column(header, netlist, netlist_text, lanes, start_mv, folder, name, code=DEFAULT_CODE):
    """The column read with every lane on its own flip point, from a start of each lane's
    forced offset in mV."""
    folder = pathlib.Path(folder)
    logs = []

    # Every transient after the first stops soon after the decision, which the moves hardly shift.
    def read(forced_mv, last):
        transient = f"{name}_{len(logs) + 1}"
        stop = last["decision_ns"] + DECISION_MARGIN_NS if last else None
        logs.append(spice.run(column_deck(header, netlist, netlist_text, lanes, forced_mv, code, f"{transient}.txt", stop),
                              folder, transient))
        return measure.read_table(folder / f"{transient}.txt", column_vectors(lanes))

    table, found, readings = settle(read, lanes, start_mv)
    found.update(gains(table, found))
    found["transients"] = len(readings)
    found["counts"] = [counts(log) for log in logs]
    found["ramp_ns"] = found["decision_ns"] - times()["RAMP"]
    return found



# BALANCED CELL

def balanced_cell_deck(title, header, netlist, netlist_text, rail_v, analysis):
    """The balanced matched cell at the rail of the decision with its word line closed, its
    forced pull-down source as the input of a noise run, and the analysis lines after its
    operating point."""
    forced = "\n".join(line + " ac 1" if line.lower().startswith("vforce_") else line
                       for line in bias_equivalent.forced_bitcell(netlist_text).splitlines())
    return "\n".join([
        title,
        *header,
        f".include {netlist}",
        forced,
        "xcell bl blb 0 vdda 0 morkey_bitcell_forced vx=0",
        f"cbl bl 0 {bias_equivalent.BITLINE_FF}f",
        f"cblb blb 0 {bias_equivalent.BITLINE_FF}f",
        "rbl bl 0 1g",
        "rblb blb 0 1g",
        f"vrail vdda 0 dc {rail_v:g}",
        f".nodeset v(xcell.q)={rail_v / 2:g} v(xcell.qb)={rail_v / 2:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let balance_v = v(xcell.q) - v(xcell.qb)",
        "print balance_v",
        *analysis,
        ".endc",
        ".end",
        "",
    ])
