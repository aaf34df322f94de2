"""Waveform measurements of the Morkey benches."""
import math
import pathlib

import numpy as np

ROWS = 16
COLUMNS = 16


class MeasurementError(ValueError):
    """A waveform or table that cannot be measured."""


# TABLES

def read_table(path, columns=()):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two samples")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasurementError(f"{path}: the first line is not a header")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed value ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the header of {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in columns:
        if name.lower() not in table:
            raise MeasurementError(f"{path}: no column {name}")
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    # ngspice can take two steps closer than the printed digits resolve; keep the later one
    keep = np.append(steps > 0, True)
    return {name: values[keep] for name, values in table.items()}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# EDGES

def crossings(time, signal, level, direction):
    """Times at which signal crosses level, rising (+1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise MeasurementError(f"time {at:g} s lies outside the waveform")
    return float(np.interp(at, time, signal))


def rise_time(time, signal, low, high, start=0.0):
    """From the first crossing of low after start to the first crossing of high after that."""
    after = time >= start
    t, v = time[after], signal[after]
    first_low = crossings(t, v, low, +1)
    if len(first_low) == 0:
        raise MeasurementError(f"the signal never rises through {low:g}")
    first_high = crossings(t, v, high, +1)
    first_high = first_high[first_high > first_low[0]]
    if len(first_high) == 0:
        raise MeasurementError(f"the signal never rises through {high:g}")
    return float(first_high[0] - first_low[0])


# READS

def sample_reads(table, vdd, columns=COLUMNS):
    """Bits at the end of every SAE pulse, one row a read; -1 where DOUT is not at a rail."""
    time = table["time"]
    sae = table["v(sae)"]
    starts = crossings(time, sae, vdd / 2, +1)
    ends = crossings(time, sae, vdd / 2, -1)
    ends = np.array([end for end in ends if len(starts) and end > starts[0]])
    if len(starts) == 0:
        raise MeasurementError("no SAE pulse")
    if len(ends) != len(starts):
        raise MeasurementError(f"{len(starts)} SAE rises against {len(ends)} falls")
    bits = np.empty((len(starts), columns), dtype=int)
    for column in range(columns):
        name = f"v(dout{column})"
        if name not in table:
            raise MeasurementError(f"no column {name}")
        levels = np.interp(ends, time, table[name])
        bits[:, column] = np.where(levels > 0.9 * vdd, 1, np.where(levels < 0.1 * vdd, 0, -1))
    return bits


def select(pass_bl, pass_blb):
    """Selection mask and enrolled values from the two biased power-ups."""
    pass_bl = np.asarray(pass_bl)
    pass_blb = np.asarray(pass_blb)
    if pass_bl.shape != pass_blb.shape:
        raise MeasurementError("the two enrollment reads differ in shape")
    mask = (pass_bl == pass_blb) & (pass_bl >= 0)
    return mask, pass_bl.copy()


def efficiency(mask):
    return float(np.count_nonzero(mask)) / mask.size


def ones_percent(mask, enrolled):
    selected = np.count_nonzero(mask)
    if selected == 0:
        raise MeasurementError("no cell is selected")
    return 100.0 * np.count_nonzero(enrolled[mask] == 1) / selected


def flips(mask, enrolled, readout):
    """Selected cells whose unbiased read differs from the enrolled value (unresolved counts)."""
    readout = np.asarray(readout)
    if readout.shape != enrolled.shape:
        raise MeasurementError("readout and enrollment differ in shape")
    return int(np.count_nonzero(mask & (readout != enrolled)))


def parity_pattern(invert=False, rows=ROWS, columns=COLUMNS):
    """All ones on rows of odd address parity, all zeros on the others."""
    parity = np.array([bin(row).count("1") % 2 for row in range(rows)])
    if invert:
        parity = 1 - parity
    return np.repeat(parity[:, None], columns, axis=1)


def pattern_errors(reads, expected):
    reads = np.asarray(reads)
    if reads.shape != expected.shape:
        raise MeasurementError(f"{reads.shape[0]} pattern reads against {expected.shape[0]} rows")
    return int(np.count_nonzero(reads != expected))


# SUPPLY

def energy(time, current, voltage, start, stop):
    """Energy drawn from a supply between two times; current flows into the circuit."""
    if not start < stop:
        raise MeasurementError("the energy window is empty")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    v = np.interp(t, time, voltage)
    return float(np.trapezoid(i * v, t))


# STATISTICS

def offset_sigma(pulldown_q, pulldown_qb, pullup_q, pullup_qb, pullup_weight):
    """Standard deviation of the nfet-equivalent cell offset from drawn threshold shifts.

    A positive delvto weakens an nfet and strengthens a pfet (its threshold is negative), so
    both differences below count towards a one on the BL side.
    """
    pulldown = np.asarray(pulldown_q) - np.asarray(pulldown_qb)
    pullup = np.asarray(pullup_q) - np.asarray(pullup_qb)
    if pulldown.size < 2:
        raise MeasurementError("fewer than two cells")
    return float(np.std(pulldown + pullup_weight * pullup, ddof=1))


def fraction_outside(sigma, window):
    """Expected efficiency 2 Q(window / sigma) of a normal offset."""
    return math.erfc(window / sigma / math.sqrt(2))


# LOOP GAIN

def loop_gain(voltage_x, voltage_y, current_x, current_y):
    """Loop gain from Middlebrook's double injection at one break of the loop.

    x is the side of the break that the loop's signal arrives at (the amplifier output) and y
    the side it leaves from. The voltages come from the run with the series voltage source, and
    the currents, both taken in the direction from x to y, from the run with the shunt current
    source. The result is exact whatever the impedances on either side of the break.
    """
    arrays = [np.asarray(value, dtype=complex) for value in (voltage_x, voltage_y, current_x, current_y)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise MeasurementError("the four injection vectors differ in length or hold fewer than two points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("an injection vector is not finite")
    voltage_x, voltage_y, current_x, current_y = arrays
    if np.any(voltage_y == 0) or np.any(current_y == 0):
        raise MeasurementError("no signal reached the y side of the break")
    voltage_ratio = -voltage_x / voltage_y
    current_ratio = -current_x / current_y
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Smallest phase margin over every unity-gain crossing of a loop gain, in degrees, and
    the frequency of that crossing.

    The loop gain is that of a negative-feedback loop (positive and above one at the lowest
    frequency); anything else is refused rather than read.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0) \
            or frequency[0] <= 0:
        raise MeasurementError("the frequency vector is not a rising positive sweep matching the gain")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1 or abs(phase[0]) > 45:
        raise MeasurementError(f"the loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g} at {phase[0]:.1f} deg, "
                               "not a negative-feedback gain above one")
    log_f = np.log10(frequency)
    log_m = np.log10(magnitude)
    index = np.nonzero(np.sign(log_m[:-1]) != np.sign(log_m[1:]))[0]
    if len(index) == 0:
        raise MeasurementError("the loop gain never crosses unity inside the sweep")
    margins = []
    for i in index:
        share = log_m[i] / (log_m[i] - log_m[i + 1])
        at = log_f[i] + share * (log_f[i + 1] - log_f[i])
        angle = phase[i] + share * (phase[i + 1] - phase[i])
        margin = 180.0 + angle
        margins.append((margin - 360.0 * math.floor((margin + 180.0) / 360.0), 10 ** at))
    return min(margins)
