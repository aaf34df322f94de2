"""The model bench: block simulations at typical and at the corner, then the real-number model."""
import fcntl
import hashlib
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from morkey import bias_equivalent, enrollment, kit, measure, regeneration, spice
from morkey.macro import ARRAY, DEFAULT_CODE, counts, macro_instance, times
from morkey.enrollment import macro_controls, typical_header

PROBE_MV = 1.0           # forced pull-down offset of the two probe lanes
PAIR_FORCE_MV = 5.0      # on one pull-up or access gate
BIAS_START_MV = 17.0     # where the bias lanes of the typical column start, about its bias at the default code
DECISION_V = 0.1         # every lane is read when a probe lane's split first reaches this
SETTLED_MV = 0.25        # largest distance of a lane from its flip point at the reading
LINEAR_MV = 1.5          # a lane closer than this to its flip point reads in proportion to its distance
COLUMN_TRANSIENTS = 6    # the first from the start, then one for each move
DECISION_MARGIN_NS = 20  # a transient after the first stops this long after the last decision
BUS_SPAN_NS = 5          # the bus difference is averaged over this span before word-line close
POWER_UPS = 1_000_000
ENROLLMENTS = 10         # noisy enrollments of each die; the error figures are the worst
NOISE_SEED = 20261222    # the model's own draws, offset by the die's seed
REGENERATION_DECKS = 3   # seeded transients of 128 matched cells a corner, 384 reads
REGENERATION_SEED = 7001 # the same matched cells at every corner and die
FLICKER_FLOOR_MV = 0.1

MODEL_SOURCES = ["model/morkey_cell_pkg.sv", "model/morkey_model.sv"]

# The column and noise runs are of matched cells, the same for every die at one corner. The
# first run at a corner records them, and the runs after it with the same blocks, header, start
# and code take the record; `make typical` records tt before the benches start.
MATCHED_BLOCKS = ["morkey_bitcell", "morkey_bitline_pass", "morkey_decoder", "morkey_switch", "morkey_bias",
                  "morkey_column"]
RECORDS = spice.ROOT / "build/model/blocks"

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


class ModelError(ValueError):
    """Block results that the model cannot be built from."""


# DIE

BIAS_LEVELS = {
    "a0": 0, "a1": 0, "a2": 0, "a3": 0, "wl_en": 0, "wl_all": 1, "pwr_en": 0, "rail_dis": 1,
    "bias_en": 1, "sel_bl": 1, "sel_blb": 0, "bus_dis": 0, "wr_bl": 0, "wr_blb": 0, "pass": 1,
    "pre_n": 1, "sae": 0,
}


def die_deck(header, netlist, netlist_text, codes):
    """Operating points of the whole macro in the Bias phase, pass BL then pass BLB, at each
    code. The macro comes first, as in the puf decks, so the seed draws the same die."""
    lines = [
        "* model die: bias levels and drawn mismatch",
        *header,
        f".include {netlist}",
        f".include {spice.ROOT / 'spice/morkey_macro.spice'}",
        *macro_instance(),
        "vmacro vdd_macro 0 {vdd}",
        *macro_controls(BIAS_LEVELS),
        *[f"vcode{bit} code{bit} 0 dc 0" for bit in range(4)],
        ".control",
        "set num_threads=1",
    ]
    for code in codes:
        for bit in range(4):
            lines.append(f"alter vcode{bit} dc = {enrollment.TYPICAL['vdd'] * ((code >> bit) & 1):g}")
        for side, (bl, blb) in (("bl", (1, 0)), ("blb", (0, 1))):
            lines += [f"alter vsel_bl dc = {enrollment.TYPICAL['vdd'] * bl:g}", f"alter vsel_blb dc = {enrollment.TYPICAL['vdd'] * blb:g}",
                      "op",
                      f"let level_{side}_{code}_bl = v(xmacro.bias_bl)",
                      f"let level_{side}_{code}_blb = v(xmacro.bias_blb)",
                      f"print level_{side}_{code}_bl level_{side}_{code}_blb"]
    lines += [*kit.array_delvto_lines(ARRAY, netlist_text), ".endc", ".end", ""]
    return "\n".join(lines)


def die_levels(log, codes):
    """Bias difference of each pass at each code, in mV, as the cells see it: BL less BLB in
    pass BL, BLB less BL in pass BLB."""
    found = spice.values(log)
    levels = {}
    for code in codes:
        bl = spice.require(found, f"level_bl_{code}_bl", f"level_bl_{code}_blb")
        blb = spice.require(found, f"level_blb_{code}_bl", f"level_blb_{code}_blb")
        levels[code] = {"bl": 1000 * (bl[0] - bl[1]), "blb": 1000 * (blb[1] - blb[0])}
    return levels


def pair_differences(die):
    """q-side less qb-side delvto of each pair, mV, as 256-long vectors in row order."""
    return {pair: (die[f"{pair}_q"] - die[f"{pair}_qb"]).reshape(-1) for pair in ("pd", "pu", "ax")}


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
    stop = min(stop_ns, times()["PRE"]) if stop_ns else times()["PRE"]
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
            raise ModelError(f"no lane {needed}")
    split = {}
    for name, *_ in lanes:
        q, qb = f"v(x{name}_r{row}.q)", f"v(x{name}_r{row}.qb)"
        if q not in table or qb not in table:
            raise ModelError(f"the column table has no nodes of lane {name}")
        if name not in forced_mv:
            raise ModelError(f"no forced offset for lane {name}")
        split[name] = table[q] - table[qb]
    probe_span = forced_mv["plus"] - forced_mv["minus"]
    if probe_span <= 0:
        raise ModelError("the plus probe is not forced above the minus probe")
    ramp = time >= start["RAMP"] * 1e-9
    probe = np.maximum(np.abs(split["plus"]), np.abs(split["minus"]))
    reached = np.nonzero(ramp & (probe >= level))[0]
    if len(reached) == 0:
        raise ModelError("the probe lanes never reach the decision level in the ramp")
    at = reached[0]
    value = {name: float(lane_split[at]) for name, lane_split in split.items()}
    gain = (value["plus"] - value["minus"]) / probe_span
    if gain <= 0:
        raise ModelError("a positive forced offset did not move the cell towards a one")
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
        raise ModelError(f"the column table does not resolve {vector} from {start_ns:g} to {stop_ns:g} ns")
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
    raise ModelError(f"lane {worst} is still {found['miss_mv'][worst]:.2f} mV from its flip point after "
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
        raise ModelError("pass BL did not put BL above BLB")
    result = {"bus_mv": bus, "bus_gain": found["bias_bl"] / bus, "node_gain": found["bias_bl"] / stored,
              "vcm_v": time_mean(table, "v(bus_blb_bl)", *span)}
    if "bias_blb" in found:
        bus_blb = -bus_difference(table, "blb", *span)
        if bus_blb <= 0:
            raise ModelError("pass BLB did not put BLB above BL")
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


# NOISE

def sampled_noise_deck(header, netlist, vcm_v):
    """The cell with its word line open and the rail at 0 V, as in Bias: the differential node
    noise, integrated over every frequency, is what the word lines sample when they close."""
    return "\n".join([
        "* model noise: node noise sampled at word-line close",
        *header,
        f".include {netlist}",
        "xcell bl blb wl vdda 0 morkey_bitcell",
        "xpass bl blb bus bus pass 0 morkey_bitline_pass",
        f"cbl bl 0 {bias_equivalent.BITLINE_FF}f",
        f"cblb blb 0 {bias_equivalent.BITLINE_FF}f",
        f"vbus bus 0 dc {vcm_v:g} ac 1",
        "vword wl 0 dc {vdd}",
        "vpass pass 0 dc {vdd}",
        "vrail vdda 0 dc 0",
        ".control",
        "set num_threads=1",
        "noise v(xcell.q, xcell.qb) vbus dec 20 1 1e12",
        "setplot noise2",
        "let sampled_noise_v = onoise_total",
        "print sampled_noise_v",
        ".endc",
        ".end",
        "",
    ])


def decision_noise_deck(header, netlist, netlist_text, rail_v, high_frequency):
    """The balanced cell at the rail of the decision, with its word line closed: the noise
    referred to the forced pull-down gate, in the band of one decision."""
    return regeneration.balanced_cell_deck("* model noise: noise at the decision point", header, netlist,
                                           netlist_text, rail_v, [
        f"noise v(xcell.q, xcell.qb) v.xcell.vforce_qb dec 20 {regeneration.LOW_FREQUENCY:g} {high_frequency:g}",
        "setplot noise2",
        "let decision_noise_v = inoise_total",
        "print decision_noise_v",
    ])


def noise(header, netlist, netlist_text, found, folder, name):
    """Noise sigma of one power-up in nfet mV at the corner of header.

    The power-up noise is the node noise sampled at word-line close, through the node gain,
    the regeneration noise taken along the ramp by seeded transients of matched cells (the
    upper end of its 90 % interval), and flicker as a random offset per power-up where it
    exceeds FLICKER_FLOOR_MV. The static estimate, the cell held balanced at the rail of the
    decision, is kept beside it.
    """
    sampled_log = spice.run(sampled_noise_deck(header, netlist, found["vcm_v"]), folder, f"{name}_sampled")
    sampled, = spice.require(spice.values(sampled_log), "sampled_noise_v")
    high = 1 / (2 * found["ramp_ns"] * 1e-9)
    decision_log = spice.run(decision_noise_deck(header, netlist, netlist_text, found["rail_v"], high),
                             folder, f"{name}_decision")
    balance, decision = spice.require(spice.values(decision_log), "balance_v", "decision_noise_v")
    if abs(balance) > 1e-3:
        raise ModelError(f"the noise deck's cell is not balanced ({1000 * balance:.1f} mV)")
    if not (sampled > 0 and decision > 0):
        raise ModelError("a noise run gave no noise")
    parts = {"sampled_mv": 1000 * sampled * found["node_gain"], "static_decision_mv": 1000 * decision,
             "band_hz": high}
    parts["static_sigma_mv"] = math.hypot(parts["sampled_mv"], parts["static_decision_mv"])

    regenerated = regeneration.noise(header, netlist, netlist_text, -found["flip"], found["ramp_ns"],
                                     pathlib.Path(folder) / f"{name}_regeneration", decks=REGENERATION_DECKS,
                                     seed=REGENERATION_SEED)
    parts["regeneration"] = regenerated
    flicker = regenerated["flicker_mv"] if regenerated["flicker_mv"] > FLICKER_FLOOR_MV else 0.0
    parts["sigma_mv"] = math.sqrt(parts["sampled_mv"] ** 2 + regenerated["sigma_high_mv"] ** 2 + flicker ** 2)
    return parts


# REAL-NUMBER MODEL

def model_input(parameters, pairs):
    names = ["power_ups", "seed", "enrollments", "bias_bl", "bias_blb", "noise_typical", "noise_corner",
             "pull_up_weight_typical", "access_weight_typical", "flip_typical",
             "pull_up_weight_corner", "access_weight_corner", "flip_corner"]
    counts = ("power_ups", "seed", "enrollments")
    lines = [f"{name} {parameters[name]:d}" if name in counts else f"{name} {parameters[name]:.6g}" for name in names]
    lines += [f"{down:.4f} {up:.4f} {access:.4f}" for down, up, access in zip(pairs["pd"], pairs["pu"], pairs["ax"])]
    return "\n".join(lines) + "\n"


def build_model(folder):
    """Verilates the model into folder/obj_dir and returns the executable."""
    sources = [str(spice.ROOT / source) for source in MODEL_SOURCES]
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise ModelError(f"no model source {source}")
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    result = subprocess.run(["verilator", "--binary", "-j", "1", "-O3", "--top-module", "morkey_model",
                             "--Mdir", "obj_dir", *sources], cwd=folder, capture_output=True, text=True)
    executable = pathlib.Path(folder) / "obj_dir/Vmorkey_model"
    if result.returncode != 0 or not executable.is_file():
        raise ModelError(f"verilator failed:\n{spice.tail(result.stdout + result.stderr)}")
    return executable


MODEL_FIGURES = ["model_selected", "model_efficiency", "model_ones_pct", "model_errors", "model_expected_errors",
                 "model_margin_sigma", "model_noiseless_errors", "model_noiseless_expected_errors",
                 "model_noiseless_margin_sigma", "model_shift_sigma_mv"]
_CELL_LINE = re.compile(r"^cell (\d+) selected ([01]) enrolled ([01]) x_typical (\S+) x_corner (\S+)$")
_ENROLLMENT_LINE = re.compile(r"^enrollment (\d+) selected (\d+) errors (\d+) expected (\S+) margin_sigma (\S+)$")


def read_enrollments(text):
    """Selected cells, errors, expected errors and smallest margin of each noisy enrollment."""
    rows = [match for match in map(_ENROLLMENT_LINE.match, (line.strip() for line in text.splitlines())) if match]
    if [int(match[1]) for match in rows] != list(range(1, len(rows) + 1)) or not rows:
        raise ModelError("the model printed no numbered run of noisy enrollments")
    try:
        return [{"selected": int(match[2]), "errors": int(match[3]), "expected_errors": float(match[4]),
                 "margin_sigma": float(match[5])} for match in rows]
    except ValueError as error:
        raise ModelError(f"unparsed enrollment line ({error})") from None


def read_model_output(text):
    """The model's figures, its noisy enrollments and its per-cell noiseless selection and
    enrolled value."""
    found = spice.values(text)
    figures = dict(zip(MODEL_FIGURES, spice.require(found, *MODEL_FIGURES)))
    figures["enrollments"] = read_enrollments(text)
    cells = {}
    for line in text.splitlines():
        match = _CELL_LINE.match(line.strip())
        if match:
            cells[int(match[1])] = (int(match[2]), int(match[3]), float(match[4]), float(match[5]))
    if sorted(cells) != list(range(measure.ROWS * measure.COLUMNS)):
        raise ModelError(f"the model printed {len(cells)} cells, not {measure.ROWS * measure.COLUMNS}")
    selected = np.array([cells[index][0] for index in sorted(cells)], dtype=bool)
    enrolled = np.array([cells[index][1] for index in sorted(cells)], dtype=int)
    return figures, selected, enrolled


def run_model(executable, folder, parameters, pairs):
    folder = pathlib.Path(folder)
    (folder / "model.in").write_text(model_input(parameters, pairs))
    result = subprocess.run([str(executable)], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model stopped:\n{spice.tail(result.stdout + result.stderr)}")
    return read_model_output(result.stdout)


# BENCH

def block_parameters(found, code, seed, power_ups=POWER_UPS, enrollments=ENROLLMENTS):
    """The model's parameters. The die's own bias levels set its window through the bias gain."""
    typical, corner, levels = found["typical"], found["corner"], found["levels"]
    return {
        "power_ups": power_ups,
        "seed": NOISE_SEED + seed,
        "enrollments": enrollments,
        "bias_bl": typical["bus_gain"] * levels[code]["bl"],
        "bias_blb": typical["bus_gain_blb"] * levels[code]["blb"],
        "noise_typical": found["typical_noise"]["sigma_mv"],
        "noise_corner": found["corner_noise"]["sigma_mv"],
        "pull_up_weight_typical": typical["pull_up_weight"],
        "access_weight_typical": typical["access_weight"],
        "flip_typical": typical["flip"],
        "pull_up_weight_corner": corner["pull_up_weight"],
        "access_weight_corner": corner["access_weight"],
        "flip_corner": corner["flip"],
    }


def environment():
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "seed": int(os.environ["SIGNOFF_SEED"]),
            "header_text": pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]) / "model",
        }
    except (KeyError, ValueError, OSError) as error:
        sys.exit(f"model: the bench environment is incomplete ({error})")


def blocks(bench, codes, corner_codes=None):
    """Every block run of the model: the die at typical, the column and the noise at typical
    and at the corner, and the die's bias levels at the corner where corner_codes asks."""
    folder, netlist = bench["folder"], bench["netlist"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = netlist.read_text()
    found = {"netlist_text": netlist_text}

    # DIE AT TYPICAL
    die_log = spice.run(die_deck(typical_header(bench["seed"]), netlist, netlist_text, codes), folder, "die")
    found["levels"] = die_levels(die_log, codes)
    found["die"] = kit.read_array_delvto(die_log, ARRAY, netlist_text)

    # BLOCKS AT TYPICAL AND AT THE CORNER
    found["typical"], found["typical_noise"], found["typical_source"] = typical_blocks(netlist, netlist_text, folder)
    if bench["corner"] == "tt":
        found["corner"], found["corner_noise"] = found["typical"], found["typical_noise"]
        found["corner_source"] = found["typical_source"]
    else:
        start = {name: found["typical"]["forced_mv"][name] for name, *_ in CORNER_LANES}
        found["corner"], found["corner_noise"], found["corner_source"] = matched_blocks(
            kit.matched(bench["header_text"]), netlist, netlist_text, CORNER_LANES, start, folder / "corner")
    if corner_codes:
        corner_log = spice.run(die_deck(bench["header_text"].splitlines(), netlist, netlist_text, corner_codes),
                               folder / "corner", "die")
        found["corner_levels"] = die_levels(corner_log, corner_codes)
    return found


# MATCHED BLOCKS

def normal_text(subckt_text):
    """A subcircuit without comments, blank lines and spacing, in lower case."""
    lines = (re.sub(r"[;$].*", "", line).split() for line in subckt_text.splitlines()
             if not line.lstrip().startswith("*"))
    return "\n".join(" ".join(tokens).lower() for tokens in lines if tokens)


def blocks_key(header, netlist_text, start_mv):
    """What the matched blocks depend on: their subcircuits, the header, the lanes' start and
    the code that runs and reads them."""
    digest = hashlib.sha256()
    for name in MATCHED_BLOCKS:
        digest.update(normal_text(bias_equivalent.subckt(netlist_text, name)).encode() + b"\n")
    # a header's comment names the sample, which the matched blocks do not depend on
    digest.update("\n".join(line for line in header if not line.lstrip().startswith("*")).encode())
    digest.update(json.dumps(start_mv, sort_keys=True).encode())
    for source in sorted((spice.ROOT / "morkey").glob("*.py")):
        digest.update(source.read_bytes())
    return digest.hexdigest()


def matched_runs(header, netlist, netlist_text, lanes, start_mv, folder):
    """The matched column, read with every lane on its flip point, and its noise."""
    found = column(header, netlist, netlist_text, lanes, start_mv, folder, "column")
    return found, noise(header, netlist, netlist_text, found, folder, "noise")


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"no record for {type(value).__name__}")


def matched_blocks(header, netlist, netlist_text, lanes, start_mv, folder, records=RECORDS):
    """The matched column and noise at the corner of header, from the record of an earlier run
    on the same inputs or run here and recorded, and where they came from. A lock on each record
    lets one run make it while the others wait."""
    key = blocks_key(header, netlist_text, start_mv)
    records.mkdir(parents=True, exist_ok=True)
    record = records / f"{key}.json"
    with open(records / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.is_file():
            try:
                found = json.loads(record.read_text())
                if found["key"] != key:
                    raise KeyError("key")
                return found["column"], found["noise"], os.path.relpath(record, spice.ROOT)
            except (ValueError, KeyError, TypeError) as error:
                raise ModelError(f"{record} is not a record of the matched blocks ({error})") from None
        column_found, noise_found = matched_runs(header, netlist, netlist_text, lanes, start_mv, folder)
        written = record.with_suffix(".part")
        written.write_text(json.dumps({"key": key, "column": column_found, "noise": noise_found}, indent=1,
                                      default=plain) + "\n")
        written.replace(record)
        return column_found, noise_found, "this run"


def typical_blocks(netlist, netlist_text, folder):
    """The matched blocks at tt. The column starts at the same place on every die, so no die's
    own bias levels reach the gain."""
    return matched_blocks(typical_header(), netlist, netlist_text, TYPICAL_LANES,
                          start_offsets(TYPICAL_LANES, BIAS_START_MV), folder / "typical")


def record_typical():
    """Records the matched blocks at tt from the schematic blocks of spice/."""
    folder = RECORDS.parent
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "blocks.spice"
    netlist.write_text("\n".join((spice.ROOT / f"spice/{name}.spice").read_text() for name in MATCHED_BLOCKS))
    *_, source = typical_blocks(netlist, netlist.read_text(), folder)
    print(f"typical blocks: {source}")


def print_noise(label, parts):
    regenerated = parts["regeneration"]
    print(f"noise_sampled_{label}_mv = {parts['sampled_mv']:.3f}")
    print(f"noise_regeneration_{label}_mv = {regenerated['sigma_mv']:.3f}")
    print(f"noise_regeneration_{label}_low_mv = {regenerated['sigma_low_mv']:.3f}")
    print(f"noise_regeneration_{label}_high_mv = {regenerated['sigma_high_mv']:.3f}")
    print(f"noise_regeneration_{label}_reads = {regenerated['reads']}")
    print(f"noise_regeneration_{label}_flip_mv = {regenerated['flip_mv']:.3f}")
    for index, deck in enumerate(regenerated["decks"], start=1):
        print(f"noise_regeneration_{label}_deck{index}_flip_mv = {deck['flip_mv']:.3f}")
        print(f"noise_regeneration_{label}_deck{index}_sigma_mv = {deck['sigma_mv']:.3f}")
    print(f"noise_regeneration_{label}_cpu_s = {regenerated['cpu_s']:.1f}")
    print(f"noise_flicker_{label}_mv = {regenerated['flicker_mv']:.3f}")
    print(f"noise_{label}_mv = {parts['sigma_mv']:.3f}")
    print(f"noise_static_decision_{label}_mv = {parts['static_decision_mv']:.3f}")
    print(f"noise_static_{label}_mv = {parts['static_sigma_mv']:.3f}")
    print(f"noise_band_{label}_mhz = {parts['band_hz'] / 1e6:.2f}")


def main():
    bench = environment()
    code = DEFAULT_CODE
    found = blocks(bench, [code])
    typical, corner, levels = found["typical"], found["corner"], found["levels"]

    # MODEL
    parameters = block_parameters(found, code, bench["seed"])
    figures, selected, enrolled = run_model(build_model(bench["folder"]), bench["folder"], parameters,
                                            pair_differences(found["die"]))

    print("Figures of the model, with block parameters from schematic block runs. The noise is an estimate "
          "from .noise (no periodic noise analysis in ngspice) and from seeded transients of matched cells "
          "whose sources are sized from .noise")
    print(f"Typical column and noise from {found['typical_source']}, corner ones from {found['corner_source']}")
    for name in ("bias_bl", "bias_blb", "noise_typical", "noise_corner", "pull_up_weight_corner",
                 "access_weight_corner", "flip_corner", "pull_up_weight_typical", "access_weight_typical",
                 "flip_typical"):
        print(f"{name}_param = {parameters[name]:.4f}")
    for side in ("bias_bl", "bias_blb"):
        print(f"bias_window_mv = {parameters[side]:.3f}")
    print(f"bias_level_bl_mv = {levels[code]['bl']:.3f}")
    print(f"bias_level_blb_mv = {levels[code]['blb']:.3f}")
    print(f"bias_gain = {typical['bus_gain']:.4f}")
    print(f"node_gain_corner = {corner['node_gain']:.4f}")
    print(f"decision_rail_corner_v = {corner['rail_v']:.3f}")
    print_noise("corner", found["corner_noise"])
    if bench["corner"] != "tt":
        print_noise("typical", found["typical_noise"])
    for index, row in enumerate(figures["enrollments"], start=1):
        print(f"enrollment{index}_selected = {row['selected']}")
        print(f"enrollment{index}_errors = {row['errors']}")
        print(f"enrollment{index}_margin_sigma = {row['margin_sigma']:.3f}")
    print(f"errors = {int(figures['model_errors'])}")
    print(f"expected_errors = {figures['model_expected_errors']:.3e}")
    print(f"margin_sigma = {figures['model_margin_sigma']:.3f}")
    print(f"noiseless_errors = {int(figures['model_noiseless_errors'])}")
    print(f"noiseless_margin_sigma = {figures['model_noiseless_margin_sigma']:.3f}")
    print(f"shift_sigma_mv = {figures['model_shift_sigma_mv']:.3f}")
    print(f"model_efficiency = {figures['model_efficiency']:.4f}")
    print(f"model_ones_pct = {figures['model_ones_pct']:.2f}")

    # TRANSISTOR ENROLLMENT AT TYPICAL
    if bench["corner"] == "tt":
        mask, _, enrolled_die, _, _, unresolved, _ = enrollment.enroll(
            bench["netlist"], bench["seed"], bench["folder"] / "enrollment")
        kit.same_die(found["die"], enrolled_die)
        transistor_e = measure.efficiency(mask)
        print(f"transistor_efficiency = {transistor_e:.4f}")
        print(f"transistor_unresolved = {unresolved}")
        print(f"selection_disagreements = {int(np.count_nonzero(mask.reshape(-1) != selected))}")
        print(f"e_error = {abs(figures['model_efficiency'] - transistor_e):.4f}")


def sweep():
    """e at typical and the errors at the corner for every bias code, and the die's bias
    equivalent at the corner, into sweep.csv in the run folder."""
    bench = environment()
    codes = list(range(16))
    found = blocks(bench, codes, corner_codes=codes)
    executable = build_model(bench["folder"])
    rows = ["code,bias_level_typical_mv,bias_bl_mv,bias_blb_mv,efficiency,ones_pct,errors,expected_errors,"
            "margin_sigma,bias_level_corner_mv,bias_equivalent_corner_mv"]
    for code in codes:
        parameters = block_parameters(found, code, bench["seed"])
        figures, _, _ = run_model(executable, bench["folder"], parameters, pair_differences(found["die"]))
        corner_level = found["corner_levels"][code]["bl"]
        rows.append(f"{code},{found['levels'][code]['bl']:.3f},{parameters['bias_bl']:.3f},"
                    f"{parameters['bias_blb']:.3f},{figures['model_efficiency']:.4f},{figures['model_ones_pct']:.2f},"
                    f"{int(figures['model_errors'])},{figures['model_expected_errors']:.3e},"
                    f"{figures['model_margin_sigma']:.3f},{corner_level:.3f},"
                    f"{found['corner']['bus_gain'] * corner_level:.3f}")
        print(rows[-1], flush=True)
    (bench["folder"] / "sweep.csv").write_text("\n".join(rows) + "\n")
    print(f"codes = {len(codes)}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--sweep"]:
            sweep()
        elif sys.argv[1:] == ["--typical"]:
            record_typical()
        else:
            main()
    except (ModelError, measure.MeasurementError, spice.SimulationError) as error:
        sys.exit(f"model: {error}")
