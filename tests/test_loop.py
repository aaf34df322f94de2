import math

import numpy as np
import pytest

from morkey import buffer_loop, measure, spice
from morkey.measure import MeasurementError


# LOOP GAIN FROM BOTH INJECTIONS

def two_sided_loop(frequency, gain, impedance_x, impedance_y):
    """What both injections read on a loop whose x side is a source of -gain v(y) behind
    impedance_x and whose y side is impedance_y to ground."""
    voltage_y = 1 / (1 + gain + impedance_x / impedance_y)
    voltage_x = voltage_y - 1
    node = 1 / (1 / impedance_y + (gain + 1) / impedance_x)
    current_x = -(gain + 1) * node / impedance_x
    current_y = node / impedance_y
    return voltage_x, voltage_y, current_x, current_y


FREQUENCY = np.logspace(3, 10, 281)
S = 2j * np.pi * FREQUENCY
GAIN = 1000 / (1 + S / (2 * np.pi * 1e5))
IMPEDANCE_X = 2e3 + 1 / (S * 1e-12)
IMPEDANCE_Y = 1 / (S * 0.5e-12)


def test_double_injection_gives_the_loaded_loop_gain():
    exact = GAIN * IMPEDANCE_Y / (IMPEDANCE_X + IMPEDANCE_Y)
    found = measure.loop_gain(*two_sided_loop(FREQUENCY, GAIN, IMPEDANCE_X, IMPEDANCE_Y))
    assert np.allclose(found, exact, rtol=1e-9)


def test_voltage_injection_alone_is_not_the_loop_gain():
    voltage_x, voltage_y, *_ = two_sided_loop(FREQUENCY, GAIN, IMPEDANCE_X, IMPEDANCE_Y)
    exact = GAIN * IMPEDANCE_Y / (IMPEDANCE_X + IMPEDANCE_Y)
    assert not np.allclose(-voltage_x / voltage_y, exact, rtol=0.1)


def test_swapped_sides_or_current_direction_give_another_gain():
    voltage_x, voltage_y, current_x, current_y = two_sided_loop(FREQUENCY, GAIN, IMPEDANCE_X, IMPEDANCE_Y)
    exact = GAIN * IMPEDANCE_Y / (IMPEDANCE_X + IMPEDANCE_Y)
    swapped = measure.loop_gain(voltage_y, voltage_x, current_y, current_x)
    reversed_current = measure.loop_gain(voltage_x, voltage_y, -current_x, current_y)
    assert not np.allclose(swapped, exact, rtol=0.1)
    assert not np.allclose(reversed_current, exact, rtol=0.1)


@pytest.mark.parametrize("change", ["short", "nan", "no_signal"])
def test_garbled_injection_vectors_fail(change):
    vectors = list(two_sided_loop(FREQUENCY, GAIN, IMPEDANCE_X, IMPEDANCE_Y))
    if change == "short":
        vectors[2] = vectors[2][:-1]
    elif change == "nan":
        vectors[0] = vectors[0].copy()
        vectors[0][10] = np.nan
    else:
        vectors[1] = np.zeros_like(vectors[1])
    with pytest.raises(MeasurementError):
        measure.loop_gain(*vectors)


# PHASE MARGIN

def two_pole(gain, first_hz, second_hz):
    return gain / ((1 + S / (2 * np.pi * first_hz)) * (1 + S / (2 * np.pi * second_hz)))


def two_pole_margin(gain, first_hz, second_hz):
    """Closed form: the crossing solves gain^2 = (1 + w^2/p1^2)(1 + w^2/p2^2)."""
    a = 1 / (first_hz ** 2 * second_hz ** 2)
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    square = (-b + math.sqrt(b * b + 4 * a * (gain ** 2 - 1))) / (2 * a)
    crossing = math.sqrt(square)
    return 180 - math.degrees(math.atan(crossing / first_hz) + math.atan(crossing / second_hz)), crossing


@pytest.mark.parametrize("gain, first_hz, second_hz", [(1e4, 1e4, 1e8), (300, 1e5, 2e7), (1e3, 5e4, 1e6)])
def test_phase_margin_of_two_poles(gain, first_hz, second_hz):
    margin, crossing = measure.phase_margin(FREQUENCY, two_pole(gain, first_hz, second_hz))
    exact, exact_crossing = two_pole_margin(gain, first_hz, second_hz)
    assert margin == pytest.approx(exact, abs=0.1)
    assert crossing == pytest.approx(exact_crossing, rel=0.01)


def test_phase_margin_past_minus_180_reads_negative():
    gain = two_pole(1e4, 1e4, 1e6) / (1 + S / (2 * np.pi * 2e6)) ** 2
    margin, _ = measure.phase_margin(FREQUENCY, gain)
    assert margin < 0


def stepped_loop(phase_knots):
    """A loop gain that crosses unity three times (down at 100 kHz, up near 316 kHz, down at
    10 MHz), with its phase set piecewise."""
    log_f = np.log10(FREQUENCY)
    log_m = np.interp(log_f, [3, 4.5, 5, 5.25, 5.5, 6.5, 7, 10], [2, 0.5, 0, -0.2, 0, 0.5, 0, -3])
    phase = np.interp(log_f, [3, 4, 6, 6.2, 10], phase_knots)
    return 10 ** log_m * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    margin, crossing = measure.phase_margin(FREQUENCY, stepped_loop([0, -100, -100, -150, -150]))
    assert margin == pytest.approx(30, abs=0.01)
    assert crossing == pytest.approx(1e7, rel=0.01)
    margin, crossing = measure.phase_margin(FREQUENCY, stepped_loop([0, -150, -150, -100, -100]))
    assert margin == pytest.approx(30, abs=0.01)
    assert crossing == pytest.approx(1e5, rel=0.01)


@pytest.mark.parametrize("gain", [
    -two_pole(1e3, 1e4, 1e7),                   # positive feedback: a swapped sign
    two_pole(0.5, 1e4, 1e7),                    # never above one
    two_pole(1e3, 1e4, 1e12) * 0 + 1e3,         # never crosses one
])
def test_a_loop_gain_that_is_not_a_negative_feedback_loop_fails(gain):
    with pytest.raises(MeasurementError):
        measure.phase_margin(FREQUENCY, gain)


def test_a_garbled_sweep_fails():
    gain = two_pole(1e3, 1e4, 1e7)
    with pytest.raises(MeasurementError):
        measure.phase_margin(FREQUENCY[::-1], gain)
    with pytest.raises(MeasurementError):
        measure.phase_margin(FREQUENCY[:-1], gain)


# THE BENCH'S PROBE ON A LOOP OF KNOWN MARGIN

# An ideal amplifier of 100 V/V with a pole at 1 MHz drives 1 kOhm into 2 pF, then 3 kOhm into
# a 0.5 pF gate that is its inverting input. Its exact margin is 20.86 deg at 61.2 MHz. Equal
# and opposite currents at the two ends of the 3 kOhm resistor, read as -v(n1)/v(n2), give
# 51.2 deg on it, and a series voltage injection alone 23.8 deg.
KNOWN_LOOP = {
    "output_end": ["rfirst out n1 1k", "cfirst n1 0 2p", "rsecond_x n1 x_t 0.001", "rsecond y_t n2 3k",
                   "cgate n2 0 0.5p", "rin n2 inm 0.001"],
    "gate_end": ["rfirst out n1 1k", "cfirst n1 0 2p", "rsecond n1 x_t 3k", "rgate_y y_t n2 0.001",
                 "cgate n2 0 0.5p", "rin n2 inm 0.001"],
}


def known_deck(network):
    return "\n".join([
        "* loop of known margin",
        "eamplifier raw 0 0 inm 100",
        "rpole raw pole 1k",
        f"cpole pole 0 {1 / (2 * math.pi * 1e6 * 1e3):.6e}",
        "ebuffer out 0 pole 0 1",
        *KNOWN_LOOP[network],
        *buffer_loop.injection("t"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *buffer_loop.injection_runs("t", "known", sweep="dec 40 10k 2g"),
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("network", sorted(KNOWN_LOOP))
def test_probe_reads_the_known_margin_at_either_end_of_the_resistor(tmp_path, network):
    spice.run(known_deck(network), tmp_path, "known")
    margin, crossing = measure.phase_margin(*buffer_loop.read_loop(tmp_path, "known"))
    assert margin == pytest.approx(20.86, abs=0.3)
    assert crossing == pytest.approx(61.2e6, rel=0.02)


def test_a_missing_injection_table_fails(tmp_path):
    spice.run(known_deck("output_end"), tmp_path, "known")
    (tmp_path / "current_known.txt").unlink()
    with pytest.raises(MeasurementError):
        buffer_loop.read_loop(tmp_path, "known")


# BROKEN COPY OF THE BIAS GENERATOR

BIAS = """* cells
.subckt morkey_bias CODE0 VDD VSS
xa_sink out_a a_x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
xa_rfb out_a fb_a VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xb_rfb out_b fb_b VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xsel out_b b_bl BIAS_BL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends morkey_bias
.subckt morkey_column BL VDD VSS
.ends morkey_column
"""


def test_broken_copy_moves_only_the_feedback_resistor_ends():
    text = buffer_loop.broken_bias(BIAS)
    lines = text.splitlines()
    assert lines[0] == ".subckt morkey_bias_broken CODE0 VDD VSS out_a loop_a out_b loop_b"
    assert "xa_rfb loop_a fb_a VSS" in text
    assert "xb_rfb loop_b fb_b VSS" in text
    assert "xa_sink out_a a_x VSS" in text
    assert "xsel out_b b_bl BIAS_BL" in text
    assert lines[-1] == ".ends morkey_bias_broken"
    assert "morkey_column" not in text


@pytest.mark.parametrize("netlist", [
    BIAS.replace("xa_rfb out_a", "xa_rfb fb_a"),
    BIAS.replace("xb_rfb out_b fb_b VSS sky130_fd_pr__res_high_po w=0.35 l=0.5",
                 "xb_rfb out_b fb_b VSS sky130_fd_pr__res_high_po w=0.35 l=0.5\nxb_rfb out_b fb_b VSS r"),
    BIAS.replace(".subckt morkey_bias ", ".subckt morkey_biasx "),
])
def test_a_bias_netlist_without_one_clear_break_fails(netlist):
    with pytest.raises(spice.SimulationError):
        buffer_loop.broken_bias(netlist)


# WORST MARGINS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_of_each_buffer_in_either_order(order):
    found = dict(list({"pass_bl_a": (64.0, 1e8), "pass_bl_b": (66.0, 1e8), "unbiased_b": (50.0, 1e8),
                       "pass_blb_a": (61.0, 1e8)}.items())[::order])
    worst = buffer_loop.worst(found)
    assert worst["a"] == (61.0, "pass_blb_a")
    assert worst["b"] == (50.0, "unbiased_b")
    assert worst["all"] == (50.0, "unbiased_b")


def test_worst_margin_without_a_buffer_fails():
    with pytest.raises(MeasurementError):
        buffer_loop.worst({"pass_bl_a": (64.0, 1e8)})
