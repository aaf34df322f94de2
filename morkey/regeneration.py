"""Regeneration noise of the bitcell along the power-up: seeded transient noise of matched cells."""
import argparse
import math
import pathlib
import re
import resource
import sys

import numpy as np

from morkey import bias_equivalent, kit, measure, spice
from morkey.macro import printed_counts, times
from morkey.matched_cell import (BIAS_START_MV, CORNER_LANES, LOW_FREQUENCY, ColumnError, balanced_cell_deck, column,
                                 start_offsets)

DEVICES = ("xpd_q", "xpd_qb", "xpu_q", "xpu_qb", "xax_q", "xax_qb")
# The access pair gets no source: its word line is low from before the sources start, and its
# density stays under 1e-33 A^2/Hz, four decades under the pull-downs' at the decision. Its
# sources cost a fifth of the transient's CPU.
NOISY_DEVICES = ("xpd_q", "xpd_qb", "xpu_q", "xpu_qb")
FORCED_GATE = "xpd_q"

# CHANNEL-NOISE TABLES
# ln S of each device's channel noise from .noise on a grid of gate and drain voltages that
# reaches past the highest corner supply. Gate levels count towards conduction: Vgs for an
# nfet, Vsg for a pfet.
TABLE_GATE = np.round(np.concatenate([np.arange(-2.4, -0.3, 0.1), np.arange(-0.3, 1.2, 0.025),
                                      np.arange(1.2, 2.4001, 0.1)]), 4)
TABLE_DRAIN = (-2.4, -1.8, -1.4, -1.0, -0.7, -0.5, -0.35, -0.2, -0.1, -0.05, -0.025, 0.0,
               0.025, 0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 1.0, 1.4, 1.8, 2.4)
TABLE_FREQUENCY = 1e6     # Hz; the channel part is white
FLOOR_DENSITY = 1e-60     # A^2/Hz, keeps ln S finite where a device is off
OFF_CURRENT = 1e-12       # A
FIT_GATE_FROM = -0.3      # V; below it every device is far off
FIT_LIMIT = 2.0           # V, past the highest corner supply
RELEVANT_LOG_DENSITY = -75.0   # ln of 2.7e-33 A^2/Hz, 2qI of 8 fA
KNOT_TOLERANCE = 0.02     # in ln S, 2 % of the density

# SEEDED SOURCES
TS_NS = 2.0               # each random value is held this long
START_OFFSET_NS = 0.137   # keeps the held values' edges off the 0.1 ns grid of the control edges
RESOLVE_NS = 60.0         # after the decision, for the slowest cell to pass RESOLVED_MV
# A split this large is 14 times the differential kT/C noise of two 4 fF nodes (1.4 mV), so no
# noise turns it back. At ss_cold one cell of 384 stood at 35.7 mV after RESOLVE_NS.
RESOLVED_MV = 20.0

# LADDER
LANES = 8                 # columns of 16 noisy cells, as many as the column bench's rail load holds
PRIOR_SIGMA_MV = 2.0
LADDER_SIGMAS = 2.0       # half span of the ladder, in prior sigmas
DECKS = 2
SEED = 7301

# FIT
CONFIDENCE_CHI2 = 2.705543    # chi-square of one degree of freedom at 90 %


class RegenerationError(ValueError):
    """Reads, tables or fits that give no regeneration noise."""


# BITCELL

def bitcell_devices(netlist_text):
    """The six devices of morkey_bitcell as (name, drain, gate, source, bulk, model, parameters)."""
    text = bias_equivalent.subckt(netlist_text, "morkey_bitcell")
    devices = {}
    for line in text.splitlines()[1:-1]:
        tokens = line.split()
        if tokens and tokens[0].lower() in DEVICES:
            devices[tokens[0].lower()] = (tokens[0].lower(), *tokens[1:6], " ".join(tokens[6:]))
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise RegenerationError(f"the bitcell has no device {', '.join(missing)}")
    for name, *_, model, _ in devices.values():
        if not re.search(r"(nfet|pfet)_01v8$", model.lower()):
            raise RegenerationError(f"bitcell device {name} is a {model}, not a kit nfet_01v8 or pfet_01v8")
    return [devices[name] for name in DEVICES]


def polarity(model):
    return "pfet" if "pfet" in model.lower() else "nfet"


def device_types(devices):
    """One table for each distinct model and size, by a short name."""
    types = {}
    for name, _, _, _, _, model, parameters in devices:
        key = (model.lower(), parameters)
        if key not in types:
            types[key] = f"t{len(types)}"
    return types


# TABLE DECK

def table_deck(header, devices):
    """Every distinct device of the cell on one gate source and a drain source for each drain
    level, so one operating point and one .noise run at each gate level give a whole row."""
    types = device_types(devices)
    lines = ["* regeneration: channel-noise tables of the bitcell devices", *header]
    senses = []
    for (model, parameters), short in types.items():
        lines.append(f"vg_{short} g_{short} 0 dc 0")
        for column, vds in enumerate(TABLE_DRAIN):
            device = f"{short}_{column}"
            lines += [f"vd_{device} d_{device} 0 dc {vds:g}",
                      f"vs_{device} d_{device} dd_{device} 0",
                      f"x{device} dd_{device} g_{short} 0 0 {model} {parameters}"]
            senses.append((device, model))
    # the output sums every sensed drain current, so each device's own part reaches it with gain 1
    lines += [f"hsum_{device} sum_{index} sum_{index + 1} vs_{device} 1" for index, (device, _) in enumerate(senses)]
    lines += ["vsum sum_0 0 dc 0 ac 1", f"rsum sum_{len(senses)} 0 1", ".control", "set num_threads=1"]
    for row, level in enumerate(TABLE_GATE):
        for (model, _), short in types.items():
            lines.append(f"alter vg_{short} dc = {-level if polarity(model) == 'pfet' else level:g}")
        lines += ["op",
                  *[f"let current_{device}_{row} = i(vs_{device})" for device, _ in senses],
                  f"print {' '.join(f'current_{device}_{row}' for device, _ in senses)}",
                  f"noise v(sum_{len(senses)}) vsum dec 1 {TABLE_FREQUENCY / 10:g} {TABLE_FREQUENCY:g} 1",
                  "setplot noise1",
                  *[f"let density_{device}_{row} = onoise.m.x{device}.m{model}.id[1]^2" for device, model in senses],
                  f"print {' '.join(f'density_{device}_{row}' for device, _ in senses)}",
                  # control-language vectors slow down as plots pile up, so each row clears them
                  "setplot const", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), types


def read_tables(log, types):
    """ln S of the channel noise (A^2/Hz) and the drain current of each device type, as arrays
    over (gate level, drain level). The kit's noise gives NaN at some biases far beyond cut-off
    (a pfet gate 2.4 V above its source), which count as the floor where the device is off."""
    found = spice.values(log)
    undefined = {match.lower() for match in re.findall(r"^(density_\w+)\s*=\s*[-+]?nan\s*$", log, re.M | re.I)}
    tables = {}
    for short in types.values():
        density = np.empty((len(TABLE_GATE), len(TABLE_DRAIN)))
        current = np.empty_like(density)
        for row in range(len(TABLE_GATE)):
            for column in range(len(TABLE_DRAIN)):
                name = f"density_{short}_{column}_{row}"
                current[row, column], = spice.require(found, f"current_{short}_{column}_{row}")
                if name in undefined and name not in found:
                    if abs(current[row, column]) > OFF_CURRENT:
                        raise RegenerationError(f"the kit gives no channel noise for table {short} at gate "
                                                f"{TABLE_GATE[row]:g} V, drain {TABLE_DRAIN[column]:g} V")
                    density[row, column] = FLOOR_DENSITY
                else:
                    density[row, column], = spice.require(found, name)
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise RegenerationError(f"table {short} has a density that is negative or not finite")
        tables[short] = {"log_density": np.log(np.maximum(density, FLOOR_DENSITY)), "current": current}
    return tables


def fit_tables(tables, types):
    """ln S of each device type in the form A(g) + B(g) d + C(d), fitted by least squares, where
    g and d are the gate and drain voltages from the netlist source, both towards conduction
    (Vgs and Vds of an nfet, Vsg and Vsd of a pfet). Points under the relevance floor weigh
    little, and C stays flat below d = 0.

    ngspice evaluates a source's expression and its derivatives at every Newton iteration, and
    min(), max() and abs() of the node voltages made each evaluation six times slower, so the
    sources take the netlist's own source terminal instead of the lower one. That holds for the
    pull-down and pull-up pairs, whose sources are the rails, whenever they conduct. The access
    devices, off with the word line low, run reversed through the ramp, where this gives them
    a density under 1e-33 A^2/Hz."""
    drain = np.array(TABLE_DRAIN)
    fits = {}
    for (model, _), short in types.items():
        sign = -1 if polarity(model) == "pfet" else 1
        columns = np.nonzero((sign * drain >= 0) & (np.abs(drain) <= FIT_LIMIT))[0]
        columns = columns[np.argsort(np.abs(drain[columns]))]
        levels = np.abs(drain[columns])
        rows = np.nonzero((TABLE_GATE >= FIT_GATE_FROM) & (TABLE_GATE <= FIT_LIMIT))[0]
        target = tables[short]["log_density"][np.ix_(rows, columns)]
        gates, drains = len(rows), len(columns)
        design = np.zeros((gates * drains, 2 * gates + drains))
        for row in range(gates):
            for column in range(drains):
                index = row * drains + column
                design[index, row] = 1
                design[index, gates + row] = levels[column]
                design[index, 2 * gates + column] = 1
        weight = np.where(target.reshape(-1) > RELEVANT_LOG_DENSITY, 1.0, 0.05)
        solution = np.linalg.lstsq(design * weight[:, None], target.reshape(-1) * weight, rcond=None)[0]
        error = (design @ solution - target.reshape(-1)).reshape(gates, drains)
        relevant = target > RELEVANT_LOG_DENSITY
        fits[short] = {"gate": TABLE_GATE[rows], "drain": levels, "a": solution[:gates],
                       "b": solution[gates:2 * gates], "c": solution[2 * gates:],
                       "worst_log_error": float(np.max(np.abs(error[relevant]))),
                       "rms_log_error": float(np.sqrt(np.mean(error[relevant] ** 2)))}
    return fits


def knots(xs, curves, tolerance):
    """The fewest table points, found by splitting at the worst point, through which straight
    lines follow every curve within its tolerance. ngspice searches a pwl point by point, so
    each point saved shortens every evaluation of every source."""
    kept = {0, len(xs) - 1}
    spans = [(0, len(xs) - 1)]
    while spans:
        low, high = spans.pop()
        if high - low < 2:
            continue
        worst, where = 0.0, None
        for curve, allowed in zip(curves, tolerance):
            line = np.interp(xs[low:high + 1], [xs[low], xs[high]], [curve[low], curve[high]])
            excess = np.abs(line - curve[low:high + 1]) / allowed
            index = int(np.argmax(excess))
            if excess[index] > max(worst, 1.0):
                worst, where = excess[index], low + index
        if where is not None:
            kept.add(where)
            spans += [(low, where), (where, high)]
    return sorted(kept)


def _pwl(variable, xs, ys):
    far = 10.0
    points = [(-far, ys[0]), *zip(xs, ys), (far, ys[-1])]
    return f"pwl({variable}, {', '.join(f'{x:g}, {y:.6g}' for x, y in points)})"


def table_functions(fits):
    """ln S(g, d) of each device type for the noise sources, on the fewest points that hold the
    fit within KNOT_TOLERANCE in ln S up to a drain voltage of FIT_LIMIT. Every term stays
    bounded beyond the grid, so a wild Newton iterate cannot overflow the exponential."""
    lines = []
    for short, fit in fits.items():
        gate = knots(fit["gate"], [fit["a"], fit["b"]], [KNOT_TOLERANCE / 2, KNOT_TOLERANCE / 2 / FIT_LIMIT])
        drain = knots(fit["drain"], [fit["c"]], [KNOT_TOLERANCE])
        lines.append(f".func log_density_{short}(g, d) = {_pwl('g', fit['gate'][gate], fit['a'][gate])} + "
                     f"{_pwl('g', fit['gate'][gate], fit['b'][gate])}*{_pwl('d', [0, FIT_LIMIT], [0, FIT_LIMIT])} + "
                     f"{_pwl('d', fit['drain'][drain], fit['c'][drain])}")
    return lines


# NOISY CELL

def noise_lines(device, model, type_name, start_ns, ts_ns):
    """A seeded current source across the channel of one device, of one-sided density S at the
    device's own gate and drain voltages from its netlist source. A value of variance S / (2 ts)
    held for ts has density S."""
    name, drain, gate, source, *_ = device
    if polarity(model) == "pfet":
        levels = f"v({source}) - v({gate}), v({source}) - v({drain})"
    else:
        levels = f"v({gate}) - v({source}), v({drain}) - v({source})"
    return [
        f"vrandom_{name} random_{name} 0 dc 0 trrandom(2 {ts_ns:g}n {start_ns:g}n 1 0)",
        f"bnoise_{name} {drain} {source} i = exp(0.5*log_density_{type_name}({levels})) / sqrt(2*{ts_ns:g}e-9) "
        f"* v(random_{name})",
    ]


def noisy_bitcell(netlist_text, types, start_ns, ts_ns):
    """The bitcell with a forced source on the xpd_q gate and a seeded channel-noise source
    across every pull-down and pull-up."""
    forced = bias_equivalent.forced_bitcell(netlist_text).splitlines()
    header = forced[0].replace("morkey_bitcell_forced", "morkey_bitcell_noisy")
    body = forced[1:-1]
    added = []
    for line in body:
        tokens = line.split()
        if tokens and tokens[0].lower() in NOISY_DEVICES:
            key = (tokens[5].lower(), " ".join(tokens[6:]))
            if key not in types:
                raise RegenerationError(f"no noise table for {tokens[0]}")
            added += noise_lines((tokens[0].lower(), *tokens[1:5]), key[0], types[key], start_ns, ts_ns)
    if len(added) != 2 * len(NOISY_DEVICES):
        raise RegenerationError("the forced bitcell does not hold the pull-down and pull-up pairs")
    return "\n".join([header, *body, *added, ".ends morkey_bitcell_noisy"])


# LADDER

def ladder(centre_mv, cells, prior_sigma_mv=PRIOR_SIGMA_MV, sigmas=LADDER_SIGMAS):
    """Forced offsets in mV, evenly over centre +/- sigmas prior sigmas."""
    if cells < 2:
        raise RegenerationError("a ladder needs at least two cells")
    return centre_mv + prior_sigma_mv * sigmas * np.linspace(-1, 1, cells)


def placement(cells, lanes):
    """The lane and row of each ladder step. Steps next to each other on the ladder go to
    different lanes, so no column holds a run of neighbouring offsets."""
    rows = bias_equivalent.ROWS
    if cells != lanes * rows:
        raise RegenerationError(f"{cells} cells do not fill {lanes} lanes of {rows}")
    return [(step % lanes, (step // lanes * 7) % rows) for step in range(cells)]


def cell_name(lane, row):
    return f"xn{lane}_r{row}"


def cell_nodes(lane, row):
    return [f"v({cell_name(lane, row)}.q)", f"v({cell_name(lane, row)}.qb)"]


# TRANSIENT DECK

def start_ns():
    """The seeded sources start just after the word lines have closed."""
    return times()["FLOAT"] + START_OFFSET_NS


def stop_ns(decision_ns):
    return times()["RAMP"] + decision_ns + RESOLVE_NS


def transient_deck(header, netlist, netlist_text, fits, types, offsets_mv, decision_ns, seeds,
                   ts_ns=TS_NS, lanes=LANES):
    """Matched noisy cells on a ladder of forced offsets in columns of their own, with the
    switch, decoder and bias generator of the unbiased pass and the other columns lumped.
    Every seed is one transient of the same deck in one ngspice session."""
    steps = placement(len(offsets_mv), lanes)
    stop = stop_ns(decision_ns)
    decision_at = times()["RAMP"] + decision_ns
    column_lanes = [(f"n{lane}", "none", 0, None) for lane in range(lanes)]
    lines = [
        "* regeneration: seeded transient noise of matched cells on a ladder",
        *header,
        f".include {netlist}",
        *table_functions(fits),
        noisy_bitcell(netlist_text, types, start_ns(), ts_ns),
        "vsupply vdd 0 {vdd}",
        "xswitch pwr_en rail_dis vdda vdd 0 morkey_switch",
        f"cwire_rail vdda 0 {bias_equivalent.RAIL_FF}f",
        *bias_equivalent.controls(),
        *bias_equivalent.generator("none", "low", "low", "morkey_bias", column_lanes),
    ]
    where = {place: offset for place, offset in zip(steps, offsets_mv)}
    for lane in range(lanes):
        name = f"n{lane}"
        lines.append(f"* lane {name}")
        for row in range(bias_equivalent.ROWS):
            lines.append(f"{cell_name(lane, row)} bl_{name} blb_{name} wl{row}_none vdda 0 morkey_bitcell_noisy "
                         f"vx={where[(lane, row)] / 1000:.7g}")
        lines += [
            f"xpass_{name} bl_{name} blb_{name} bus_bl_none bus_blb_none pass 0 morkey_bitline_pass",
            f"xcolumn_{name} bl_{name} blb_{name} pre_n sae dout_{name} vdd 0 morkey_column",
            f"cwire_bl_{name} bl_{name} 0 {bias_equivalent.BITLINE_FF}f",
            f"cwire_blb_{name} blb_{name} 0 {bias_equivalent.BITLINE_FF}f",
        ]
    saved = ["v(vdda)"] + [node for lane, row in steps for node in cell_nodes(lane, row)]
    lines += [".save " + " ".join(saved), ".option klu", ".control", "set num_threads=1"]
    # Each deck's figures go to a file of their own, because the log interleaves what ngspice
    # prints with the notes of the next operating point.
    for deck, seed in enumerate(seeds):
        lines += [f"setseed {seed}", "reset", f"tran 1n {stop:g}n", "rusage all",
                  "let last = length(time) - 1",
                  f"let stop_{deck} = time[last]",
                  f"meas tran rail_{deck} find v(vdda) at={decision_at:g}n",
                  f"print stop_{deck} rail_{deck} > {deck_file(deck)}"]
        for index, (lane, row) in enumerate(steps):
            q, qb = cell_nodes(lane, row)
            lines += [f"let split_{deck}_{index} = {q}[last] - {qb}[last]",
                      f"print split_{deck}_{index} >> {deck_file(deck)}"]
        lines.append("destroy all")
    # Batch mode then looked for analyses of its own and exited 1 after some runs of two decks,
    # so the session ends here.
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def deck_file(deck):
    return f"deck_{deck}.txt"


def deck_counts(log, decks):
    """ngspice's timepoints, iterations and CPU seconds of each transient. reset before every
    transient starts the counts again, so each rusage holds one deck's own."""
    return printed_counts(log, decks)


def read_decks(folder, decks, cells):
    """The stop time (s), the rail at the decision (V) and q less qb of every cell at the end
    (V, decks x cells) of every deck, after checking that every cell has resolved past RESOLVED_MV."""
    splits = np.empty((decks, cells))
    stops, rails = [], []
    for deck in range(decks):
        path = pathlib.Path(folder) / deck_file(deck)
        if not path.is_file():
            raise RegenerationError(f"deck {deck} wrote no figures")
        found = spice.values(path.read_text())
        stop, rail = spice.require(found, f"stop_{deck}", f"rail_{deck}")
        stops.append(stop)
        rails.append(rail)
        splits[deck] = spice.require(found, *[f"split_{deck}_{index}" for index in range(cells)])
    unresolved = np.argwhere(np.abs(splits) <= RESOLVED_MV / 1000)
    if len(unresolved):
        deck, index = unresolved[0]
        raise RegenerationError(f"{len(unresolved)} cells have not resolved at the end of their deck "
                                f"(deck {deck}, ladder step {index}, {1000 * splits[deck, index]:.1f} mV)")
    return np.array(stops), np.array(rails), splits


# PROBIT FIT

def _phi(z):
    return np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)


def _log_cdf(z):
    erfc = np.frompyfunc(math.erfc, 1, 1)
    return np.log(0.5 * erfc(-z / math.sqrt(2)).astype(float))


def log_likelihood(offsets, reads, flip, sigma):
    z = np.clip((offsets - flip) / sigma, -37, 37)
    return float(np.sum(np.where(reads == 1, _log_cdf(z), _log_cdf(-z))))


def _newton_intercept(offsets, reads, slope, intercept):
    """Maximum of the log-likelihood over the intercept at a fixed slope (1 / sigma)."""
    for _ in range(200):
        eta = np.clip(intercept + slope * offsets, -37, 37)
        sign = np.where(reads == 1, 1.0, -1.0)
        ratio = _phi(eta) / np.exp(_log_cdf(sign * eta))
        gradient = np.sum(sign * ratio)
        curvature = -np.sum(ratio * (ratio + sign * eta))
        if curvature >= 0:
            raise RegenerationError("the probit likelihood lost its curvature")
        step = -gradient / curvature
        intercept += step
        if abs(step) < 1e-12 * (1 + abs(intercept)):
            return intercept
    raise RegenerationError("the probit fit did not converge")


def _profile(offsets, reads, slope, intercept):
    intercept = _newton_intercept(offsets, reads, slope, intercept)
    return log_likelihood(offsets, reads, -intercept / slope, 1 / slope), intercept


def check_reads(offsets, reads):
    offsets = np.asarray(offsets, dtype=float)
    reads = np.asarray(reads)
    if offsets.ndim != 1 or reads.shape != offsets.shape:
        raise RegenerationError(f"{reads.size} reads for {offsets.size} offsets")
    if offsets.size < 3:
        raise RegenerationError(f"{offsets.size} reads cannot give a sigma")
    if not np.all(np.isfinite(offsets)):
        raise RegenerationError("an offset is not finite")
    if not np.all((reads == 0) | (reads == 1)):
        raise RegenerationError("a read is neither 0 nor 1")
    reads = reads.astype(int)
    if np.all(reads == 1) or np.all(reads == 0):
        raise RegenerationError(f"every read is {reads[0]}: the ladder does not reach the flip point")
    if np.max(offsets[reads == 0]) <= np.min(offsets[reads == 1]):
        raise RegenerationError("the ladder is separated (every one lies above every zero): no sigma")
    if np.min(offsets[reads == 0]) >= np.max(offsets[reads == 1]):
        raise RegenerationError("every one lies below every zero: a positive offset moved the cells towards a zero")
    return offsets, reads


def fit(offsets, reads, chi2=CONFIDENCE_CHI2):
    """Maximum-likelihood probit fit of P(one | offset) = Phi((offset - flip) / sigma), with the
    profile-likelihood interval of sigma at the level that chi2 sets (90 % by default)."""
    offsets, reads = check_reads(offsets, reads)
    centre = float(np.mean(offsets))
    x = offsets - centre
    spread = float(np.std(x)) or 1.0

    # MAXIMUM LIKELIHOOD
    # Newton in (intercept, slope), where the probit log-likelihood is concave
    intercept, slope = 0.0, 1.0 / spread
    best = log_likelihood(x, reads, -intercept / slope, 1 / slope)
    for _ in range(500):
        eta = np.clip(intercept + slope * x, -37, 37)
        sign = np.where(reads == 1, 1.0, -1.0)
        ratio = _phi(eta) / np.exp(_log_cdf(sign * eta))
        weight = ratio * (ratio + sign * eta)
        gradient = np.array([np.sum(sign * ratio), np.sum(sign * ratio * x)])
        hessian = -np.array([[np.sum(weight), np.sum(weight * x)], [np.sum(weight * x), np.sum(weight * x * x)]])
        step = -np.linalg.solve(hessian, gradient)
        scale = 1.0
        while scale > 1e-6:
            trial = (intercept + scale * step[0], slope + scale * step[1])
            if trial[1] > 0:
                value = log_likelihood(x, reads, -trial[0] / trial[1], 1 / trial[1])
                if value >= best - 1e-12:
                    break
            scale /= 2
        else:
            raise RegenerationError("the probit fit found no better step")
        intercept, slope = trial
        done = abs(value - best) < 1e-12 and np.max(np.abs(scale * step) / (np.abs([intercept, slope]) + 1e-9)) < 1e-10
        best = value
        if done:
            break
    else:
        raise RegenerationError("the probit fit did not converge")
    if slope <= 0:
        raise RegenerationError("the fit gives no positive sigma")
    sigma = 1 / slope
    flip = centre - intercept / slope

    # PROFILE-LIKELIHOOD INTERVAL OF SIGMA
    def drop(log_sigma):
        value, _ = _profile(x, reads, math.exp(-log_sigma), -(flip - centre) * math.exp(-log_sigma))
        return 2 * (best - value) - chi2

    ends = []
    for direction in (-1, 1):
        inside, outside = math.log(sigma), math.log(sigma)
        for _ in range(60):
            outside += direction * math.log(2)
            if drop(outside) > 0:
                break
            inside = outside
        else:
            raise RegenerationError(f"the data do not bound sigma {'below' if direction < 0 else 'above'}")
        for _ in range(60):
            middle = (inside + outside) / 2
            if drop(middle) > 0:
                outside = middle
            else:
                inside = middle
        ends.append(math.exp((inside + outside) / 2))
    return {"flip_mv": float(flip), "sigma_mv": float(sigma), "sigma_low_mv": ends[0], "sigma_high_mv": ends[1],
            "reads": int(offsets.size), "ones": int(np.sum(reads)), "log_likelihood": float(best)}


# FLICKER

def flicker_deck(header, netlist, netlist_text, rail_v, high_frequency):
    """The balanced cell of the model's decision-point deck, with the spectra of every device's
    1/f part written out."""
    devices = bitcell_devices(netlist_text)
    parts = [f"onoise.m.xcell.{name}.m{model.lower()}.1overf" for name, *_, model, _ in devices]
    return balanced_cell_deck("* regeneration: flicker noise at the decision point", header, netlist, netlist_text,
                              rail_v, [
        f"noise v(xcell.q, xcell.qb) v.xcell.vforce_qb dec 20 {LOW_FREQUENCY:g} {high_frequency:g} 1",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata flicker.txt onoise_spectrum inoise_spectrum " + " ".join(parts),
    ]), ["onoise_spectrum", "inoise_spectrum", *parts]


def flicker_sigma(table, parts):
    """The devices' 1/f parts referred to the forced gate and integrated over the table's band,
    V rms."""
    frequency = table["frequency"]
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RegenerationError("the flicker spectrum has no rising band of frequencies")
    output, referred = table["onoise_spectrum"], table["inoise_spectrum"]
    if np.any(output <= 0) or np.any(referred <= 0):
        raise RegenerationError("the flicker run gave no noise")
    gain = output / referred
    density = sum((table[part] / gain) ** 2 for part in parts)
    return math.sqrt(float(np.trapezoid(density, frequency)))


def flicker(header, netlist, netlist_text, rail_v, decision_ns, folder):
    """Flicker noise of one power-up, nfet mV at the forced gate, from 1 Hz to the inverse of
    the time from ramp start to decision."""
    high = 1 / (decision_ns * 1e-9)
    deck, columns = flicker_deck(header, netlist, netlist_text, rail_v, high)
    log = spice.run(deck, folder, "flicker")
    balance, = spice.require(spice.values(log), "balance_v")
    if abs(balance) > 1e-3:
        raise RegenerationError(f"the flicker deck's cell is not balanced ({1000 * balance:.1f} mV)")
    table = measure.read_table(pathlib.Path(folder) / "flicker.txt", columns)
    return 1000 * flicker_sigma(table, [column for column in columns if column.endswith("1overf")]), high


# REGENERATION NOISE

def cpu_seconds():
    """CPU of this process and of the ngspice runs that it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def deck_seeds(seed, decks):
    """Fixed seeds of the decks of one call, the same at every corner for one seed."""
    if decks < 1:
        raise RegenerationError("a call needs at least one deck")
    return [SEED + 1000 * seed + deck for deck in range(decks)]


def noise(header_lines, netlist_path, netlist_text, centre_mv, decision_ns, folder, decks=DECKS, seed=0,
          ts_ns=TS_NS, lanes=LANES, prior_sigma_mv=PRIOR_SIGMA_MV):
    """Regeneration noise of a matched cell along the power-up at the corner of header_lines,
    nfet mV, from seeded transients of a ladder of forced offsets around centre_mv and its
    probit fit, with the flicker part from .noise."""
    started = cpu_seconds()
    folder = pathlib.Path(folder)
    if not decision_ns > 0:
        raise RegenerationError(f"decision time {decision_ns} ns")

    # CHANNEL-NOISE TABLES
    devices = bitcell_devices(netlist_text)
    deck, types = table_deck(header_lines, devices)
    tables = read_tables(spice.run(deck, folder, "tables"), types)
    fits = fit_tables(tables, types)

    # SEEDED TRANSIENTS
    cells = lanes * bias_equivalent.ROWS
    offsets = ladder(centre_mv, cells, prior_sigma_mv)
    seeds = deck_seeds(seed, decks)
    for deck in range(decks):
        (folder / deck_file(deck)).unlink(missing_ok=True)
    log = spice.run(transient_deck(header_lines, netlist_path, netlist_text, fits, types, offsets, decision_ns, seeds,
                                   ts_ns, lanes), folder, "transients")
    stops, rails, splits = read_decks(folder, decks, cells)
    if np.any(np.abs(stops * 1e9 - stop_ns(decision_ns)) > 0.01):
        raise RegenerationError("a transient stopped before its end")
    spent = deck_counts(log, decks)

    # FITS
    reads = (splits > 0).astype(int)
    result = fit(np.tile(offsets, decks), reads.reshape(-1))
    result["decks"] = [{key: value for key, value in fit(offsets, reads[deck]).items()
                        if key in ("flip_mv", "sigma_mv", "reads", "ones")} for deck in range(decks)]

    # FLICKER
    result["flicker_mv"], result["flicker_band_hz"] = flicker(header_lines, netlist_path, netlist_text, rails[0],
                                                              decision_ns, folder)
    result.update({
        "timepoints": int(sum(spent["timepoints"])), "iterations": int(sum(spent["iterations"])),
        "cpu_s": float(sum(spent["cpu_s"])), "deck_counts": spent, "seeds": seeds, "offsets_mv": offsets.tolist(),
        "cells": cells, "ts_ns": ts_ns, "stop_ns": stop_ns(decision_ns), "rail_v": float(rails[0]),
        "call_cpu_s": cpu_seconds() - started,
    })
    return result


# STANDALONE RUN

def column_figures(header_lines, netlist_path, netlist_text, folder):
    """centre_mv and decision_ns from the column bench of matched cells at the corner."""
    found = column(header_lines, netlist_path, netlist_text, CORNER_LANES, start_offsets(CORNER_LANES, BIAS_START_MV),
                   folder, "column")
    return -found["flip"], found["ramp_ns"]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m morkey.regeneration",
                                     description="Regeneration noise of the matched bitcell at one corner.")
    parser.add_argument("--run-folder", required=True, type=pathlib.Path,
                        help="a run folder of signoff sim ... model, with header.spice and cells.spice")
    parser.add_argument("--decks", type=int, default=DECKS)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--ts-ns", type=float, default=TS_NS)
    parser.add_argument("--centre-mv", type=float, help="balanced forced offset; the column bench runs without it")
    parser.add_argument("--decision-ns", type=float, help="ramp start to decision; the column bench runs without it")
    parser.add_argument("--folder", type=pathlib.Path, help="work folder, by default regeneration/ in the run folder")
    options = parser.parse_args(arguments)
    try:
        header = kit.matched((options.run_folder / "header.spice").read_text())
        netlist = (options.run_folder / "cells.spice").resolve()
        netlist_text = netlist.read_text()
    except OSError as error:
        sys.exit(f"regeneration: {error}")
    folder = (options.folder or options.run_folder / "regeneration").resolve()
    try:
        if (options.centre_mv is None) != (options.decision_ns is None):
            raise RegenerationError("give both --centre-mv and --decision-ns, or neither")
        if options.centre_mv is None:
            centre, decision = column_figures(header, netlist, netlist_text, folder / "column")
        else:
            centre, decision = options.centre_mv, options.decision_ns
        found = noise(header, netlist, netlist_text, centre, decision, folder, options.decks, options.seed,
                      options.ts_ns)
    except (RegenerationError, ColumnError, measure.MeasurementError, spice.SimulationError) as error:
        sys.exit(f"regeneration: {error}")
    print("Regeneration noise of a matched cell along the power-up, an estimate from seeded transient noise "
          "sized from .noise (ngspice has no periodic noise analysis), schematic cell at the run's corner")
    print(f"centre_mv = {centre:.4f}")
    print(f"decision_ns = {decision:.3f}")
    for name in ("sigma_mv", "sigma_low_mv", "sigma_high_mv", "flip_mv", "flicker_mv"):
        print(f"{name} = {found[name]:.4f}")
    print(f"flicker_band_hz = {found['flicker_band_hz']:.4g}")
    print(f"reads = {found['reads']}")
    print(f"ones = {found['ones']}")
    for deck, figures in enumerate(found["decks"]):
        print(f"deck_{deck}_flip_mv = {figures['flip_mv']:.4f}")
        print(f"deck_{deck}_sigma_mv = {figures['sigma_mv']:.4f}")
        for name in ("timepoints", "iterations", "cpu_s"):
            print(f"deck_{deck}_{name} = {found['deck_counts'][name][deck]:g}")
    for name in ("timepoints", "iterations"):
        print(f"{name} = {found[name]}")
    print(f"cpu_s = {found['cpu_s']:.2f}")
    print(f"call_cpu_s = {found['call_cpu_s']:.2f}")
    print(f"rail_at_decision_v = {found['rail_v']:.4f}")
    print(f"ts_ns = {found['ts_ns']:g}")


if __name__ == "__main__":
    main()
