import numpy as np
import pytest

from morkey import bias_equivalent, macro, matched_cell, spice

ROW = bias_equivalent.FORCED_ROW
TRUE = {"flip": 0.4, "pull_up_weight": 0.25, "access_weight": -0.09, "bias_bl": 17.0, "bias_blb": 18.5}
GUESS_MV = 16.0
BUS_MV = {"bl": 14.2, "blb": 14.4}
SATURATION_V = 0.5      # the schematic column's far lanes compress about this much at the decision
FASTER = 1.55           # and its bias lanes grow this much faster than the probes at fs_cold


# COLUMN SENSITIVITIES

def lane_preference(name, true):
    """Each lane's own preference for a one, nfet mV, before its forced pull-down offset."""
    return {
        "plus": true["flip"], "minus": true["flip"],
        "pullup": true["flip"] + true["pull_up_weight"] * matched_cell.PAIR_FORCE_MV,
        "access": true["flip"] + true["access_weight"] * matched_cell.PAIR_FORCE_MV,
        "bl": true["flip"] + true["bias_bl"],
        "blb": true["flip"] - true["bias_blb"],
    }[name]


def start(lanes=matched_cell.TYPICAL_LANES, guess_mv=GUESS_MV):
    return matched_cell.start_offsets(lanes, guess_mv)


def column_table(true=TRUE, lanes=matched_cell.TYPICAL_LANES, growth=1.0, forced_mv=None, saturation_v=None, faster=1.0):
    """Splits that grow as exp(t / 8 ns) from the start of the ramp, each in proportion to the
    lane's distance from its flip point, or as saturation_v tanh of that, on a rail that ramps
    with them. The bias lanes grow faster times as fast as the others, and hold 12 mV of stored
    difference until the ramp. The buses of pass BL and pass BLB stand BUS_MV apart through Bias."""
    forced_mv = forced_mv or start(lanes)
    ramp = macro.times()["RAMP"] * 1e-9
    time = np.linspace(0, ramp + 200e-9, 3601)
    gain = np.where(time > ramp, 1e-4 * growth * (np.exp((time - ramp) / 8e-9) - 1), 0.0)
    table = {"time": time, "v(vdda)": np.clip((time - ramp) / 100e-9, 0, 1) * 1.8}
    for name, *_ in lanes:
        split = gain * (forced_mv[name] + lane_preference(name, true)) * (faster if name in ("bl", "blb") else 1.0)
        if saturation_v:
            split = saturation_v * np.tanh(split / saturation_v)
        stored = {"bl": 0.012, "blb": -0.012}.get(name, 0.0)
        split = np.where(time <= ramp, stored, split)
        table[f"v(x{name}_r{ROW}.q)"] = 0.5 + split / 2
        table[f"v(x{name}_r{ROW}.qb)"] = 0.5 - split / 2
    for generator, difference in (("bl", BUS_MV["bl"]), ("blb", -BUS_MV["blb"]), ("none", 0.0)):
        table[f"v(bus_bl_{generator})"] = np.full_like(time, 0.137 + difference / 2000)
        table[f"v(bus_blb_{generator})"] = np.full_like(time, 0.137 - difference / 2000)
    return table


def test_sensitivities_recover_every_parameter():
    found = matched_cell.sensitivities(column_table(), matched_cell.TYPICAL_LANES, start())
    for name, value in TRUE.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


def test_sensitivities_follow_a_sign_and_a_doubling():
    other = {"flip": -0.4, "pull_up_weight": 0.5, "access_weight": 0.09, "bias_bl": 34.0, "bias_blb": 9.0}
    found = matched_cell.sensitivities(column_table(other, growth=3.0), matched_cell.TYPICAL_LANES, start())
    for name, value in other.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


def test_residuals_and_flip_points_of_each_lane():
    found = matched_cell.sensitivities(column_table(), matched_cell.TYPICAL_LANES, start())
    # the bl lane is forced to -16 mV against a preference of 0.4 + 17 mV
    assert found["residual_mv"]["bl"] == pytest.approx(1.4, abs=1e-6)
    assert found["residual_mv"]["minus"] == pytest.approx(-0.6, abs=1e-6)
    assert found["flip_points"]["bl"] == pytest.approx(-17.4, abs=1e-6)
    assert found["flip_points"]["blb"] == pytest.approx(18.1, abs=1e-6)
    misses = found["miss_mv"]
    assert misses["plus"] == pytest.approx(0.4, abs=1e-6) and misses["minus"] == pytest.approx(0.4, abs=1e-6)
    assert misses["pullup"] == pytest.approx(1.65, abs=1e-6)


def test_moved_lanes_sit_on_their_flip_points_and_the_probes_straddle_the_cell():
    found = matched_cell.sensitivities(column_table(), matched_cell.TYPICAL_LANES, start())
    moved = matched_cell.moved_offsets(found, matched_cell.TYPICAL_LANES)
    assert moved == pytest.approx({"plus": 0.6, "minus": -1.4, "pullup": -1.65, "access": 0.05, "bl": -17.4,
                                   "blb": 18.1}, abs=1e-6)
    again = matched_cell.sensitivities(column_table(forced_mv=moved), matched_cell.TYPICAL_LANES, moved)
    assert max(abs(miss) for miss in again["miss_mv"].values()) < 1e-6
    for name, value in TRUE.items():
        assert again[name] == pytest.approx(value, abs=1e-6), name


def test_a_lane_that_grows_faster_steps_along_the_line_through_two_readings():
    lanes = matched_cell.TYPICAL_LANES
    first_mv = dict(start(), bl=-18.1)
    first = matched_cell.sensitivities(column_table(forced_mv=first_mv, faster=1.5), lanes, first_mv)
    # the bl lane is 0.7 mV past its flip point of -17.4 mV and reads 1.05 mV past it
    assert first["miss_mv"]["bl"] == pytest.approx(-1.05, abs=1e-6)
    second_mv = matched_cell.moved_offsets(first, lanes)
    assert second_mv["bl"] == pytest.approx(-17.05, abs=1e-6)
    second = matched_cell.sensitivities(column_table(forced_mv=second_mv, faster=1.5), lanes, second_mv)
    assert matched_cell.moved_offsets(second, lanes)["bl"] == pytest.approx(-17.575, abs=1e-6)
    assert matched_cell.moved_offsets(second, lanes, first)["bl"] == pytest.approx(-17.4, abs=1e-6)


def test_a_lane_outside_the_linear_range_or_unmoved_takes_its_plain_step():
    lanes = matched_cell.TYPICAL_LANES
    readings = []
    for bl_mv in (-20.0, -17.0):
        forced_mv = dict(start(), bl=bl_mv)
        readings.append(matched_cell.sensitivities(column_table(forced_mv=forced_mv, faster=1.5), lanes, forced_mv))
    # the first reading has the lane 3.9 mV off, beyond the linear range
    assert matched_cell.moved_offsets(readings[1], lanes, readings[0])["bl"] == pytest.approx(-17.6, abs=1e-6)
    assert matched_cell.moved_offsets(readings[1], lanes, readings[1])["bl"] == pytest.approx(-17.6, abs=1e-6)


def test_decision_moment_is_where_a_probe_lane_reaches_the_level():
    found = matched_cell.sensitivities(column_table(), matched_cell.TYPICAL_LANES, start())
    table = column_table()
    probe = np.abs(table[f"v(xplus_r{ROW}.q)"] - table[f"v(xplus_r{ROW}.qb)"])
    first = table["time"][np.nonzero(probe >= matched_cell.DECISION_V)[0][0]]
    assert found["decision_ns"] == pytest.approx(first * 1e9)


def test_corner_lanes_give_no_blb_bias():
    lanes = matched_cell.CORNER_LANES
    found = matched_cell.sensitivities(column_table(lanes=lanes), lanes, start(lanes))
    assert "bias_blb" not in found
    assert found["bias_bl"] == pytest.approx(TRUE["bias_bl"], abs=1e-6)


def test_missing_lane_node_or_offset_fails():
    lanes = [lane for lane in matched_cell.TYPICAL_LANES if lane[0] != "pullup"]
    with pytest.raises(matched_cell.ColumnError):
        matched_cell.sensitivities(column_table(lanes=lanes), lanes, start(lanes))
    table = column_table()
    del table[f"v(xaccess_r{ROW}.qb)"]
    with pytest.raises(matched_cell.ColumnError):
        matched_cell.sensitivities(table, matched_cell.TYPICAL_LANES, start())
    forced = start()
    del forced["blb"]
    with pytest.raises(matched_cell.ColumnError):
        matched_cell.sensitivities(column_table(), matched_cell.TYPICAL_LANES, forced)


def test_lanes_that_never_resolve_or_resolve_backwards_fail():
    with pytest.raises(matched_cell.ColumnError):
        matched_cell.sensitivities(column_table(growth=1e-9), matched_cell.TYPICAL_LANES, start())
    table = column_table()
    for node in ("q", "qb"):
        table[f"v(xplus_r{ROW}.{node})"], table[f"v(xminus_r{ROW}.{node})"] = \
            table[f"v(xminus_r{ROW}.{node})"], table[f"v(xplus_r{ROW}.{node})"]
    with pytest.raises(matched_cell.ColumnError):
        matched_cell.sensitivities(table, matched_cell.TYPICAL_LANES, start())
    swapped = dict(start(), plus=-matched_cell.PROBE_MV, minus=matched_cell.PROBE_MV)
    with pytest.raises(matched_cell.ColumnError):
        matched_cell.sensitivities(column_table(), matched_cell.TYPICAL_LANES, swapped)


# BIAS GAIN

def test_gains_take_the_bias_over_each_pass_bus():
    table = column_table()
    found = matched_cell.gains(table, matched_cell.sensitivities(table, matched_cell.TYPICAL_LANES, start()))
    assert found["bus_mv"] == pytest.approx(BUS_MV["bl"])
    assert found["bus_gain"] == pytest.approx(TRUE["bias_bl"] / BUS_MV["bl"])
    assert found["bus_gain_blb"] == pytest.approx(TRUE["bias_blb"] / BUS_MV["blb"])
    assert found["node_gain"] == pytest.approx(TRUE["bias_bl"] / 12.0)


def test_gains_with_a_bus_the_wrong_way_round_fail():
    table = column_table()
    found = matched_cell.sensitivities(table, matched_cell.TYPICAL_LANES, start())
    table["v(bus_bl_bl)"], table["v(bus_blb_bl)"] = table["v(bus_blb_bl)"], table["v(bus_bl_bl)"]
    with pytest.raises(matched_cell.ColumnError):
        matched_cell.gains(table, found)
    table = column_table()
    table["v(bus_bl_blb)"], table["v(bus_blb_blb)"] = table["v(bus_blb_blb)"], table["v(bus_bl_blb)"]
    with pytest.raises(matched_cell.ColumnError):
        matched_cell.gains(table, found)


def ringing_bus(step_ns=0.5, stop_ns=200.0):
    """Buses 14 mV apart whose BL side swings 0.2 mV either way from one timepoint to the next."""
    time = np.arange(0, stop_ns + step_ns / 2, step_ns) * 1e-9
    swing = 0.0002 * (-1) ** np.arange(len(time))
    return {"time": time, "v(bus_bl_bl)": 0.144 + swing, "v(bus_blb_bl)": np.full_like(time, 0.130)}


def test_bus_difference_averages_out_ringing():
    close = macro.times()["CLOSE"]
    for step_ns in (0.5, 1.0, 0.7):
        found = matched_cell.bus_difference(ringing_bus(step_ns), "bl", close - 6, close - 1)
        assert found == pytest.approx(14.0, abs=0.02), step_ns
    assert matched_cell.time_mean(ringing_bus(), "v(bus_blb_bl)", close - 6, close - 1) == pytest.approx(0.130)


def test_bus_difference_without_points_in_its_span_fails():
    close = macro.times()["CLOSE"]
    with pytest.raises(matched_cell.ColumnError):
        matched_cell.bus_difference(ringing_bus(stop_ns=close - 3), "bl", close - 6, close - 1)
    with pytest.raises(matched_cell.ColumnError):
        matched_cell.bus_difference(ringing_bus(step_ns=4.0), "bl", close - 6, close - 1)


def saturating_reader(forced_mv, last):
    return column_table(forced_mv=forced_mv, saturation_v=SATURATION_V)


def faster_reader(forced_mv, last):
    return column_table(forced_mv=forced_mv, saturation_v=SATURATION_V, faster=FASTER)


@pytest.mark.parametrize("reader", [saturating_reader, faster_reader])
def test_settled_gain_does_not_follow_the_start(reader):
    settled, single = {}, {}
    for factor in (0.8, 1.6):
        guess = matched_cell.start_offsets(matched_cell.TYPICAL_LANES, factor * TRUE["bias_bl"])
        table, found, readings = matched_cell.settle(reader, matched_cell.TYPICAL_LANES, guess)
        assert max(abs(miss) for miss in found["miss_mv"].values()) <= matched_cell.SETTLED_MV
        settled[factor] = dict(found, **matched_cell.gains(table, found))
        single[factor] = readings[0]["bias_bl"] / BUS_MV["bl"]
    # one reading from each start, as the column took it before, differs by more than 5 %
    assert abs(single[1.6] / single[0.8] - 1) > 0.05
    true_gain = TRUE["bias_bl"] / BUS_MV["bl"]
    assert settled[0.8]["bus_gain"] == pytest.approx(settled[1.6]["bus_gain"], rel=0.01)
    assert settled[0.8]["bus_gain"] == pytest.approx(true_gain, rel=0.01)
    assert settled[1.6]["bus_gain"] == pytest.approx(true_gain, rel=0.01)
    for name in ("flip", "pull_up_weight", "access_weight", "bias_blb"):
        assert settled[0.8][name] == pytest.approx(settled[1.6][name], rel=0.01), name
        assert settled[1.6][name] == pytest.approx(TRUE[name], rel=0.01), name


def test_settling_reads_at_least_twice_and_stops_once_settled():
    reads = []

    def reader(forced_mv, last):
        reads.append(last)
        return column_table(forced_mv=forced_mv)

    _, found, readings = matched_cell.settle(reader, matched_cell.TYPICAL_LANES, start())
    assert len(readings) == 2 and reads[0] is None and reads[1] is readings[0]
    assert found is readings[1]


def test_a_column_that_does_not_settle_in_its_transients_fails():
    guess = matched_cell.start_offsets(matched_cell.TYPICAL_LANES, 1.6 * TRUE["bias_bl"])
    with pytest.raises(matched_cell.ColumnError):
        matched_cell.settle(saturating_reader, matched_cell.TYPICAL_LANES, guess, transients=2)


# DECK END

@pytest.mark.parametrize("stop_ns, expected", [(249.1648573617, "250"), (240.0, "240"), (None, "460"),
                                               (1000.0, "460")])
def test_column_deck_ends_on_a_whole_nanosecond_no_later_than_the_first_read(stop_ns, expected):
    netlist_text = "\n".join((spice.ROOT / f"spice/morkey_{cell}.spice").read_text()
                             for cell in ("bitcell", "bitline_pass", "decoder", "switch", "bias", "column"))
    deck = matched_cell.column_deck(["* header"], "cells.spice", netlist_text, matched_cell.TYPICAL_LANES,
                                    start(), stop_ns=stop_ns)
    assert f"\n.tran 1n {expected}n\n" in deck
    assert macro.times()["PRE"] == 460
