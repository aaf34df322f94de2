import numpy as np
import pytest

from morkey import bias_equivalent, kit, macro, measure, puf, sequence, spice

NETLIST = """* cells
.subckt morkey_bitcell BL BLB WL VDDA VSS
xpd_q q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25
xpd_qb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25
.ends morkey_bitcell
.subckt morkey_bias CODE0 VDD VSS
xin_a1 out_a tap_a tail VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
xin_a2 out_a tap_a tail VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
xin_b1 out_b tap_b tail VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends morkey_bias
"""


# FORCED COPIES

def test_forced_bitcell_moves_only_the_bl_side_pull_down_gate():
    text = bias_equivalent.forced_bitcell(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".subckt morkey_bitcell_forced BL BLB WL VDDA VSS vx=0"
    assert "xpd_q q qb_forced VSS VSS" in text
    assert "vforce_qb qb_forced qb {-(vx)}" in text
    assert "xpd_qb qb q VSS VSS" in text
    assert lines[-1] == ".ends morkey_bitcell_forced"


def test_buffer_offset_lands_on_every_finger_of_one_buffer():
    text = bias_equivalent.offset_bias(NETLIST, "xin_a")
    assert "xin_a1 out_a tap_a_forced tail VDD" in text
    assert "xin_a2 out_a tap_a_forced tail VDD" in text
    assert "xin_b1 out_b tap_b tail VDD" in text
    assert text.count("vforce_") == 1
    assert f"vforce_tap_a tap_a_forced tap_a {{-({bias_equivalent.BUFFER_A_OFFSET})}}" in text


def test_a_missing_cell_or_device_fails():
    with pytest.raises(spice.SimulationError):
        bias_equivalent.forced_bitcell(NETLIST.replace("xpd_q q", "xpdq q"))
    with pytest.raises(spice.SimulationError):
        bias_equivalent.offset_bias(NETLIST, "xin_c")
    with pytest.raises(spice.SimulationError):
        bias_equivalent.forced_bitcell("* nothing\n")


# SEARCH RESULTS

def search_log(low, high, flips):
    lines = []
    for name, *_ in bias_equivalent.LANES:
        lines += [f"end_low_{name} = {low}", f"end_high_{name} = {high}", f"flip_{name} = {flips[name]}"]
    return "\n".join(lines)


FLIPS = {"bl_zeros": -16.0, "bl_ones": -17.0, "blb_zeros": 15.0, "blb_ones": 18.0, "unbiased": 0.2,
         "unbiased_pullup": -3.8, "unbiased_access": 1.2, "unbiased_offset_a": 0.3}


def test_bias_equivalent_signs_of_the_two_passes():
    found = bias_equivalent.flip_points(search_log(-1.2, 1.3, FLIPS))
    assert bias_equivalent.figures(found) == {"bl_zeros": 16.0, "bl_ones": 17.0, "blb_zeros": 15.0, "blb_ones": 18.0}


def test_pair_weights_from_the_flip_shifts():
    weights = bias_equivalent.weights(FLIPS)
    assert weights["pullup"] == pytest.approx(0.2)
    assert weights["access"] == pytest.approx(-0.05)


def test_pair_bitcell_forces_one_more_gate():
    forced = bias_equivalent.forced_bitcell(NETLIST.replace(
        "xpd_qb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25",
        "xpd_qb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25\n"
        "xpu_q q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.5"))
    text = bias_equivalent.pair_bitcell(forced, "pullup")
    assert text.splitlines()[0] == ".subckt morkey_bitcell_pullup BL BLB WL VDDA VSS vx=0"
    assert "xpd_q q qb_forced VSS VSS" in text
    assert "xpu_q q qb_pullup VDDA VDDA" in text
    assert f"vforce_pullup_qb qb_pullup qb {{-({bias_equivalent.PAIR_FORCE})}}" in text
    with pytest.raises(spice.SimulationError):
        bias_equivalent.pair_bitcell(forced, "access")


def close_table(dip, dip_lane):
    t = macro.times()
    time = np.linspace(0, bias_equivalent.stop_ns() * 1e-9, 2001)
    table = {"time": time, "v(vdda)": np.zeros_like(time)}
    for name, *_ in bias_equivalent.LANES:
        for node, level in (("q", 0.14), ("qb", 0.12)):
            wave = np.full_like(time, level)
            if name == dip_lane and node == "q":
                wave[np.argmin(abs(time - (t["CLOSE"] + 5) * 1e-9))] = dip
            table[f"v(x{name}_r{bias_equivalent.FORCED_ROW}.{node})"] = wave
    return table


def test_close_levels_find_the_lowest_node_and_the_common_mode():
    lowest, common = bias_equivalent.close_levels(close_table(-0.07, "blb_ones"))
    assert lowest == pytest.approx(-0.07)
    assert common["unbiased"] == pytest.approx(0.13)
    lowest, _ = bias_equivalent.close_levels(close_table(0.05, "bl_zeros"))
    assert lowest == pytest.approx(0.05)


def test_close_levels_without_a_lane_fail():
    table = close_table(0.0, "bl_zeros")
    del table[f"v(xunbiased_r{bias_equivalent.FORCED_ROW}.qb)"]
    with pytest.raises(KeyError):
        bias_equivalent.close_levels(table)


def test_search_range_without_the_flip_point_fails():
    flips = {name: 0.0 for name, *_ in bias_equivalent.LANES}
    with pytest.raises(measure.MeasurementError):
        bias_equivalent.flip_points(search_log(0.4, 1.3, flips))
    with pytest.raises(spice.SimulationError):
        bias_equivalent.flip_points("end_low_bl_zeros = -1\n")


# PUF

def test_row_hex_puts_column_zero_lowest():
    assert puf.row_hex([1] + [0] * 15) == "0001"
    assert puf.row_hex([0] * 15 + [1]) == "8000"


def test_rail_at_first_read_takes_the_lowest_power_up():
    time = np.linspace(0, 2e-6, 20001)
    pwr_en = np.where((time > 100e-9) & (time < 900e-9) | (time > 1100e-9), 1.8, 0.0)
    wl_en = np.where((time > 450e-9) & (time < 460e-9) | (time > 1450e-9) & (time < 1460e-9), 1.8, 0.0)
    for first, second in ((1.75, 1.70), (1.70, 1.75)):
        rail = np.where(time < 1e-6, first, second)
        table = {"time": time, "v(pwr_en)": pwr_en, "v(wl_en)": wl_en, "v(xmacro.vdda)": rail}
        assert puf.rail_at_first_read_pct(table, 1.8) == pytest.approx(100 * 1.70 / 1.8)


def test_power_up_without_a_read_fails():
    time = np.linspace(0, 1e-6, 1001)
    table = {"time": time, "v(pwr_en)": np.where(time > 1e-7, 1.8, 0.0), "v(wl_en)": np.zeros_like(time),
             "v(xmacro.vdda)": np.full_like(time, 1.8)}
    with pytest.raises(measure.MeasurementError):
        puf.rail_at_first_read_pct(table, 1.8)


def test_another_die_is_refused():
    die = {f"{device}_{side}": np.zeros((16, 16)) for device in ("pd", "pu", "ax") for side in ("q", "qb")}
    kit.same_die(die, {key: value + 5.0 for key, value in die.items()})
    other = dict(die, pd_q=die["pd_q"] + np.eye(16))
    with pytest.raises(spice.SimulationError):
        kit.same_die(die, other)


def power_up_table(starts_ns, common_levels, current_ma=1.0):
    """WL_ALL rising at each start, probed nodes at a level for each power-up, a constant current."""
    time = np.linspace(0, 3e-6, 30001)
    wl_all = np.zeros_like(time)
    nodes = np.zeros_like(time)
    for start, level in zip(starts_ns, common_levels):
        wl_all[(time > start * 1e-9) & (time < (start + 100) * 1e-9)] = 1.8
        nodes[time > start * 1e-9] = level
    table = {"time": time, "v(wl_all)": wl_all, "i(vmacro)": np.full_like(time, -current_ma * 1e-3)}
    for probe in macro.node_probes():
        table[probe] = nodes.copy()
    return table


def test_close_common_mode_of_each_power_up():
    table = power_up_table([100, 1200], [0.12, 0.09])
    assert macro.close_common_mode(table, 1.8, macro.node_probes()) == pytest.approx([0.12, 0.09])
    table = power_up_table([100, 1200], [0.09, 0.12])
    assert macro.close_common_mode(table, 1.8, macro.node_probes()) == pytest.approx([0.09, 0.12])


def test_close_common_mode_without_wl_all_fails():
    table = power_up_table([100], [0.12])
    table["v(wl_all)"][:] = 0
    with pytest.raises(measure.MeasurementError):
        macro.close_common_mode(table, 1.8, macro.node_probes())


def test_phase_energy_splits_a_constant_current_by_phase_length():
    table = power_up_table([100], [0.12], current_ma=1.0)
    clocks = sequence.phase_clocks()
    read_end = (100 + 10 * sum(clocks.values()) + 480) * 1e-9
    energy = puf.phase_energy(table, 1.8, read_end)
    for phase in sequence.PHASES:
        assert energy[phase.lower()] == pytest.approx(1e-3 * 1.8 * clocks[phase] * 10e-9, rel=1e-3)
    assert energy["reads"] == pytest.approx(1e-3 * 1.8 * 480e-9, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        puf.phase_energy(table, 1.8, 200e-9)


LOG = """Total iterations = 13622
Transient iterations = 13558
Transient timepoints = 2337
Total analysis time (seconds) = 147.1
Transient analysis time = 146.9
"""


def test_counts_read_the_transient_lines():
    assert macro.counts(LOG) == {"timepoints": 2337, "iterations": 13558, "cpu_s": 146.9}


def test_counts_without_a_line_fail():
    with pytest.raises(spice.SimulationError):
        macro.counts(LOG.replace("Transient timepoints", "Timepoints"))


def test_flip_report_names_each_flipped_cell():
    die = {f"{device}_{side}": np.zeros((16, 16)) for device in ("pd", "pu", "ax") for side in ("q", "qb")}
    die["pd_q"][3, 5] = 4.0
    die["ax_qb"][3, 5] = 30.0
    mask = np.zeros((16, 16), dtype=bool)
    mask[3, 5] = mask[0, 0] = True
    enrolled = np.zeros((16, 16), dtype=int)
    enrolled[3, 5] = 1
    readout = np.zeros((16, 16), dtype=int)
    lines = puf.flip_report(mask, enrolled, readout, die)
    assert len(lines) == 1
    assert "row 3 column 5: enrolled 1 read 0" in lines[0]
    assert "pd +4.0 pu +0.0 ax -30.0 mV" in lines[0]


def clock_wave(time, vdd=1.8):
    line = [line for line in puf.stimulus(puf.READ_KEY, 8, 1000) if line.startswith("bclock")][0]
    expression = line.split("v=", 1)[1].replace("{vdd}", str(vdd))
    return eval(expression, {"tanh": np.tanh, "sin": np.sin, "pi": np.pi, "time": time})


def test_clock_rises_mid_period_with_real_edges():
    time = np.linspace(0, 100e-9, 400001)
    clock = clock_wave(time)
    rising = measure.crossings(time, clock, 0.9, +1)
    assert rising[:3] == pytest.approx([5.05e-9, 15.05e-9, 25.05e-9], abs=2e-12)
    falling = measure.crossings(time, clock, 0.9, -1)
    assert falling[falling > 1e-9][0] == pytest.approx(10.05e-9, abs=2e-12)
    edge = measure.rise_time(time, clock, 0.18, 1.62)
    assert 0.25e-9 < edge < 0.5e-9
    assert clock.min() > -1e-6 and clock.max() < 1.8 + 1e-6


# LINEAR ESTIMATE

def estimate_table(flips, growth=1.0, swap=False):
    """Splits that grow as exp(t / 8 ns) from the start of the ramp, each in proportion to the
    lane's forced offset less its flip point."""
    start = macro.times()["RAMP"]
    time = np.linspace(0, (start + 200) * 1e-9, 4001)
    gain = np.where(time > start * 1e-9, 1e-4 * growth * (np.exp((time - start * 1e-9) / 8e-9) - 1), 0.0)
    table = {"time": time, "v(vdda)": np.zeros_like(time)}
    for name, *_ in bias_equivalent.LANES:
        split = gain * (bias_equivalent.ESTIMATE_MV[name] - flips[name])
        if swap and name in bias_equivalent.PROBES:
            split = -split
        table[f"v(x{name}_r{bias_equivalent.FORCED_ROW}.q)"] = 0.5 + split / 2
        table[f"v(x{name}_r{bias_equivalent.FORCED_ROW}.qb)"] = 0.5 - split / 2
    return table


def test_estimates_find_every_flip_point():
    flips = dict(FLIPS, unbiased_offset_a=FLIPS["unbiased"])
    for growth in (1.0, 3.0):
        found = bias_equivalent.estimates(estimate_table(flips, growth))
        for name, value in flips.items():
            assert found[name] == pytest.approx(value, abs=1e-6), name


def test_estimates_without_a_lane_or_a_decision_or_with_swapped_probes_fail():
    flips = dict(FLIPS, unbiased_offset_a=FLIPS["unbiased"])
    table = estimate_table(flips)
    del table[f"v(xblb_ones_r{bias_equivalent.FORCED_ROW}.q)"]
    with pytest.raises(measure.MeasurementError):
        bias_equivalent.estimates(table)
    with pytest.raises(measure.MeasurementError):
        bias_equivalent.estimates(estimate_table(flips, growth=1e-9))
    with pytest.raises(measure.MeasurementError):
        bias_equivalent.estimates(estimate_table(flips, swap=True))
