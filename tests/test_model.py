import subprocess

import numpy as np
import pytest

from morkey import bias_equivalent, enrollment, kit, macro, measure, model, spice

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
        "pullup": true["flip"] + true["pull_up_weight"] * model.PAIR_FORCE_MV,
        "access": true["flip"] + true["access_weight"] * model.PAIR_FORCE_MV,
        "bl": true["flip"] + true["bias_bl"],
        "blb": true["flip"] - true["bias_blb"],
    }[name]


def start(lanes=model.TYPICAL_LANES, guess_mv=GUESS_MV):
    return model.start_offsets(lanes, guess_mv)


def column_table(true=TRUE, lanes=model.TYPICAL_LANES, growth=1.0, forced_mv=None, saturation_v=None, faster=1.0):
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
    found = model.sensitivities(column_table(), model.TYPICAL_LANES, start())
    for name, value in TRUE.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


def test_sensitivities_follow_a_sign_and_a_doubling():
    other = {"flip": -0.4, "pull_up_weight": 0.5, "access_weight": 0.09, "bias_bl": 34.0, "bias_blb": 9.0}
    found = model.sensitivities(column_table(other, growth=3.0), model.TYPICAL_LANES, start())
    for name, value in other.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


def test_residuals_and_flip_points_of_each_lane():
    found = model.sensitivities(column_table(), model.TYPICAL_LANES, start())
    # the bl lane is forced to -16 mV against a preference of 0.4 + 17 mV
    assert found["residual_mv"]["bl"] == pytest.approx(1.4, abs=1e-6)
    assert found["residual_mv"]["minus"] == pytest.approx(-0.6, abs=1e-6)
    assert found["flip_points"]["bl"] == pytest.approx(-17.4, abs=1e-6)
    assert found["flip_points"]["blb"] == pytest.approx(18.1, abs=1e-6)
    misses = found["miss_mv"]
    assert misses["plus"] == pytest.approx(0.4, abs=1e-6) and misses["minus"] == pytest.approx(0.4, abs=1e-6)
    assert misses["pullup"] == pytest.approx(1.65, abs=1e-6)


def test_moved_lanes_sit_on_their_flip_points_and_the_probes_straddle_the_cell():
    found = model.sensitivities(column_table(), model.TYPICAL_LANES, start())
    moved = model.moved_offsets(found, model.TYPICAL_LANES)
    assert moved == pytest.approx({"plus": 0.6, "minus": -1.4, "pullup": -1.65, "access": 0.05, "bl": -17.4,
                                   "blb": 18.1}, abs=1e-6)
    again = model.sensitivities(column_table(forced_mv=moved), model.TYPICAL_LANES, moved)
    assert max(abs(miss) for miss in again["miss_mv"].values()) < 1e-6
    for name, value in TRUE.items():
        assert again[name] == pytest.approx(value, abs=1e-6), name


def test_a_lane_that_grows_faster_steps_along_the_line_through_two_readings():
    lanes = model.TYPICAL_LANES
    first_mv = dict(start(), bl=-18.1)
    first = model.sensitivities(column_table(forced_mv=first_mv, faster=1.5), lanes, first_mv)
    # the bl lane is 0.7 mV past its flip point of -17.4 mV and reads 1.05 mV past it
    assert first["miss_mv"]["bl"] == pytest.approx(-1.05, abs=1e-6)
    second_mv = model.moved_offsets(first, lanes)
    assert second_mv["bl"] == pytest.approx(-17.05, abs=1e-6)
    second = model.sensitivities(column_table(forced_mv=second_mv, faster=1.5), lanes, second_mv)
    assert model.moved_offsets(second, lanes)["bl"] == pytest.approx(-17.575, abs=1e-6)
    assert model.moved_offsets(second, lanes, first)["bl"] == pytest.approx(-17.4, abs=1e-6)


def test_a_lane_outside_the_linear_range_or_unmoved_takes_its_plain_step():
    lanes = model.TYPICAL_LANES
    readings = []
    for bl_mv in (-20.0, -17.0):
        forced_mv = dict(start(), bl=bl_mv)
        readings.append(model.sensitivities(column_table(forced_mv=forced_mv, faster=1.5), lanes, forced_mv))
    # the first reading has the lane 3.9 mV off, beyond the linear range
    assert model.moved_offsets(readings[1], lanes, readings[0])["bl"] == pytest.approx(-17.6, abs=1e-6)
    assert model.moved_offsets(readings[1], lanes, readings[1])["bl"] == pytest.approx(-17.6, abs=1e-6)


def test_decision_moment_is_where_a_probe_lane_reaches_the_level():
    found = model.sensitivities(column_table(), model.TYPICAL_LANES, start())
    table = column_table()
    probe = np.abs(table[f"v(xplus_r{ROW}.q)"] - table[f"v(xplus_r{ROW}.qb)"])
    first = table["time"][np.nonzero(probe >= model.DECISION_V)[0][0]]
    assert found["decision_ns"] == pytest.approx(first * 1e9)


def test_corner_lanes_give_no_blb_bias():
    lanes = model.CORNER_LANES
    found = model.sensitivities(column_table(lanes=lanes), lanes, start(lanes))
    assert "bias_blb" not in found
    assert found["bias_bl"] == pytest.approx(TRUE["bias_bl"], abs=1e-6)


def test_missing_lane_node_or_offset_fails():
    lanes = [lane for lane in model.TYPICAL_LANES if lane[0] != "pullup"]
    with pytest.raises(model.ModelError):
        model.sensitivities(column_table(lanes=lanes), lanes, start(lanes))
    table = column_table()
    del table[f"v(xaccess_r{ROW}.qb)"]
    with pytest.raises(model.ModelError):
        model.sensitivities(table, model.TYPICAL_LANES, start())
    forced = start()
    del forced["blb"]
    with pytest.raises(model.ModelError):
        model.sensitivities(column_table(), model.TYPICAL_LANES, forced)


def test_lanes_that_never_resolve_or_resolve_backwards_fail():
    with pytest.raises(model.ModelError):
        model.sensitivities(column_table(growth=1e-9), model.TYPICAL_LANES, start())
    table = column_table()
    for node in ("q", "qb"):
        table[f"v(xplus_r{ROW}.{node})"], table[f"v(xminus_r{ROW}.{node})"] = \
            table[f"v(xminus_r{ROW}.{node})"], table[f"v(xplus_r{ROW}.{node})"]
    with pytest.raises(model.ModelError):
        model.sensitivities(table, model.TYPICAL_LANES, start())
    swapped = dict(start(), plus=-model.PROBE_MV, minus=model.PROBE_MV)
    with pytest.raises(model.ModelError):
        model.sensitivities(column_table(), model.TYPICAL_LANES, swapped)


# BIAS GAIN

def test_gains_take_the_bias_over_each_pass_bus():
    table = column_table()
    found = model.gains(table, model.sensitivities(table, model.TYPICAL_LANES, start()))
    assert found["bus_mv"] == pytest.approx(BUS_MV["bl"])
    assert found["bus_gain"] == pytest.approx(TRUE["bias_bl"] / BUS_MV["bl"])
    assert found["bus_gain_blb"] == pytest.approx(TRUE["bias_blb"] / BUS_MV["blb"])
    assert found["node_gain"] == pytest.approx(TRUE["bias_bl"] / 12.0)


def test_gains_with_a_bus_the_wrong_way_round_fail():
    table = column_table()
    found = model.sensitivities(table, model.TYPICAL_LANES, start())
    table["v(bus_bl_bl)"], table["v(bus_blb_bl)"] = table["v(bus_blb_bl)"], table["v(bus_bl_bl)"]
    with pytest.raises(model.ModelError):
        model.gains(table, found)
    table = column_table()
    table["v(bus_bl_blb)"], table["v(bus_blb_blb)"] = table["v(bus_blb_blb)"], table["v(bus_bl_blb)"]
    with pytest.raises(model.ModelError):
        model.gains(table, found)


def ringing_bus(step_ns=0.5, stop_ns=200.0):
    """Buses 14 mV apart whose BL side swings 0.2 mV either way from one timepoint to the next."""
    time = np.arange(0, stop_ns + step_ns / 2, step_ns) * 1e-9
    swing = 0.0002 * (-1) ** np.arange(len(time))
    return {"time": time, "v(bus_bl_bl)": 0.144 + swing, "v(bus_blb_bl)": np.full_like(time, 0.130)}


def test_bus_difference_averages_out_ringing():
    close = macro.times()["CLOSE"]
    for step_ns in (0.5, 1.0, 0.7):
        found = model.bus_difference(ringing_bus(step_ns), "bl", close - 6, close - 1)
        assert found == pytest.approx(14.0, abs=0.02), step_ns
    assert model.time_mean(ringing_bus(), "v(bus_blb_bl)", close - 6, close - 1) == pytest.approx(0.130)


def test_bus_difference_without_points_in_its_span_fails():
    close = macro.times()["CLOSE"]
    with pytest.raises(model.ModelError):
        model.bus_difference(ringing_bus(stop_ns=close - 3), "bl", close - 6, close - 1)
    with pytest.raises(model.ModelError):
        model.bus_difference(ringing_bus(step_ns=4.0), "bl", close - 6, close - 1)


def saturating_reader(forced_mv, last):
    return column_table(forced_mv=forced_mv, saturation_v=SATURATION_V)


def faster_reader(forced_mv, last):
    return column_table(forced_mv=forced_mv, saturation_v=SATURATION_V, faster=FASTER)


@pytest.mark.parametrize("reader", [saturating_reader, faster_reader])
def test_settled_gain_does_not_follow_the_start(reader):
    settled, single = {}, {}
    for factor in (0.8, 1.6):
        guess = model.start_offsets(model.TYPICAL_LANES, factor * TRUE["bias_bl"])
        table, found, readings = model.settle(reader, model.TYPICAL_LANES, guess)
        assert max(abs(miss) for miss in found["miss_mv"].values()) <= model.SETTLED_MV
        settled[factor] = dict(found, **model.gains(table, found))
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

    _, found, readings = model.settle(reader, model.TYPICAL_LANES, start())
    assert len(readings) == 2 and reads[0] is None and reads[1] is readings[0]
    assert found is readings[1]


def test_a_column_that_does_not_settle_in_its_transients_fails():
    guess = model.start_offsets(model.TYPICAL_LANES, 1.6 * TRUE["bias_bl"])
    with pytest.raises(model.ModelError):
        model.settle(saturating_reader, model.TYPICAL_LANES, guess, transients=2)


# DIE

def test_die_levels_are_the_biased_side_less_the_other():
    log = "\n".join(["level_bl_8_bl = 1.485e-01", "level_bl_8_blb = 1.330e-01",
                     "level_blb_8_bl = 1.331e-01", "level_blb_8_blb = 1.487e-01"])
    levels = model.die_levels(log, [8])
    assert levels[8]["bl"] == pytest.approx(15.5)
    assert levels[8]["blb"] == pytest.approx(15.6)
    with pytest.raises(spice.SimulationError):
        model.die_levels(log, [9])
    with pytest.raises(spice.SimulationError):
        model.die_levels(log.replace("level_blb_8_blb", "level_blb_8_bl_"), [8])


def test_pair_differences_take_the_q_side_less_the_qb_side():
    die = {name: np.zeros((16, 16)) for name in kit.BITCELL_DEVICES}
    die["pd_q"][0, 1] = 3.0
    die["pd_qb"][0, 1] = 1.0
    die["pu_qb"][1, 0] = 2.0
    pairs = model.pair_differences(die)
    assert pairs["pd"][1] == 2.0
    assert pairs["pu"][16] == -2.0
    assert np.count_nonzero(pairs["ax"]) == 0


# HEADERS

def test_kit_section_includes_its_files_by_absolute_path():
    lines = kit.section("tt_mm", seed=7)
    assert ".param MC_MM_SWITCH=1" in lines
    assert lines[-1] == ".option seed=7"
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes and all(path.startswith(str(spice.MODELS.parent)) for path in includes)
    assert ".param MC_MM_SWITCH=0" in kit.section("tt")
    with pytest.raises(spice.SimulationError):
        kit.section("nokit")


def test_matched_header_turns_mismatch_off_and_drops_the_seed():
    header = "* tt sample 3\n.param MC_MM_SWITCH=1\n.include models.spice\n.option seed=3\n.temp 27\n"
    lines = kit.matched(header)
    assert ".param MC_MM_SWITCH=0" in lines
    assert not any("seed" in line for line in lines)
    assert ".temp 27" in lines
    with pytest.raises(spice.SimulationError):
        kit.matched(header.replace(".param MC_MM_SWITCH=1\n", ""))
    with pytest.raises(spice.SimulationError):
        kit.matched(header + ".param MC_MM_SWITCH=1\n")


# TRANSISTOR ENROLLMENT

def test_resolved_bits_read_the_last_point_of_each_cell():
    nodes = ["v(a.q)", "v(a.qb)", "v(b.q)", "v(b.qb)", "v(c.q)", "v(c.qb)"]
    table = {"time": np.array([0.0, 1.0]),
             "v(a.q)": np.array([0.0, 1.8]), "v(a.qb)": np.array([1.8, 0.0]),
             "v(b.q)": np.array([1.8, 0.1]), "v(b.qb)": np.array([0.0, 1.7]),
             "v(c.q)": np.array([0.0, 0.9]), "v(c.qb)": np.array([0.0, 0.85])}
    assert list(enrollment.resolved_bits(table, nodes, 1.8)) == [1, 0, -1]
    del table["v(c.qb)"]
    with pytest.raises(measure.MeasurementError):
        enrollment.resolved_bits(table, nodes, 1.8)


# REAL-NUMBER MODEL

def model_output(selected=3, cells=256):
    lines = ["enrollment 1 selected 4 errors 2 expected 1.500e+00 margin_sigma 4.100",
             "enrollment 2 selected 3 errors 0 expected 2.000e-01 margin_sigma 5.200",
             "model_selected = 3", "model_efficiency = 0.0117", "model_ones_pct = 66.67", "model_errors = 2",
             "model_expected_errors = 1.500e+00", "model_margin_sigma = 4.100", "model_noiseless_errors = 0",
             "model_noiseless_expected_errors = 2.000e-01", "model_noiseless_margin_sigma = 5.200",
             "model_shift_sigma_mv = 1.200"]
    for index in range(cells):
        lines.append(f"cell {index} selected {int(index < selected)} enrolled {int(index % 3 != 2)} "
                     f"x_typical 1.0 x_corner 1.5")
    return "\n".join(lines)


def test_model_output_gives_figures_and_cells():
    figures, selected, enrolled = model.read_model_output(model_output())
    assert figures["model_errors"] == 2
    assert figures["model_margin_sigma"] == pytest.approx(4.1)
    assert list(np.nonzero(selected)[0]) == [0, 1, 2]
    assert list(enrolled[:3]) == [1, 1, 0]


def test_model_output_gives_each_noisy_enrollment():
    figures, _, _ = model.read_model_output(model_output())
    assert [row["errors"] for row in figures["enrollments"]] == [2, 0]
    assert [row["margin_sigma"] for row in figures["enrollments"]] == [4.1, 5.2]
    assert figures["enrollments"][0]["selected"] == 4


def test_model_output_with_a_missing_or_garbled_enrollment_fails():
    with pytest.raises(model.ModelError):
        model.read_model_output(model_output().replace("enrollment 1 ", "enrollment 3 "))
    with pytest.raises(model.ModelError):
        model.read_model_output("\n".join(line for line in model_output().splitlines()
                                          if not line.startswith("enrollment")))
    with pytest.raises(model.ModelError):
        model.read_model_output(model_output().replace("expected 2.000e-01", "expected 2.0.0"))


def test_model_output_with_a_missing_figure_or_cell_fails():
    with pytest.raises(spice.SimulationError):
        model.read_model_output(model_output().replace("model_errors = 2", "model errors 2"))
    with pytest.raises(model.ModelError):
        model.read_model_output(model_output(cells=255))


def parameters(**changes):
    values = {"power_ups": 1000, "seed": 5, "enrollments": 1, "bias_bl": 17.0, "bias_blb": 17.0, "noise_typical": 0.0,
              "noise_corner": 0.01, "pull_up_weight_typical": 0.2, "access_weight_typical": -0.1, "flip_typical": 0.0,
              "pull_up_weight_corner": 0.2, "access_weight_corner": -0.1, "flip_corner": 0.0}
    values.update(changes)
    return values


def pairs(pull_down):
    pull_down = np.asarray(pull_down, dtype=float)
    return {"pd": pull_down, "pu": np.zeros_like(pull_down), "ax": np.zeros_like(pull_down)}


@pytest.fixture(scope="module")
def icarus_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    executable = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable),
                    *[str(spice.ROOT / source) for source in model.MODEL_SOURCES]], check=True)
    return executable


def run_icarus(executable, folder, values, pull_down):
    (folder / "model.in").write_text(model.model_input(values, pairs(pull_down)))
    result = subprocess.run(["vvp", "-n", str(executable)], cwd=folder, capture_output=True, text=True)
    return result, (model.read_model_output(result.stdout) if result.returncode == 0 else None)


def test_model_selects_cells_outside_the_window_and_counts_flips(icarus_model, tmp_path):
    # 100 cells at +30 mV, 50 at -25 mV, 106 at 5 mV inside the window
    pull_down = [30.0] * 100 + [-25.0] * 50 + [5.0] * 106
    result, (figures, selected, enrolled) = run_icarus(icarus_model, tmp_path, parameters(), pull_down)
    assert figures["model_selected"] == 150
    assert figures["model_efficiency"] == pytest.approx(150 / 256, abs=1e-4)
    assert figures["model_ones_pct"] == pytest.approx(100 * 100 / 150, abs=0.01)
    assert figures["model_errors"] == 0
    assert list(enrolled[:3]) == [1, 1, 1] and enrolled[100] == 0
    # a corner that moves every cell by -33 mV flips the 100 ones at every power-up
    result, (figures, _, _) = run_icarus(icarus_model, tmp_path, parameters(flip_corner=-33.0), pull_down)
    assert figures["model_errors"] == 100 * 1000
    assert figures["model_margin_sigma"] == pytest.approx(-3.0 / 0.01, rel=1e-4)
    assert figures["model_shift_sigma_mv"] == pytest.approx(0.0, abs=1e-3)


def test_model_errors_follow_the_noise(icarus_model, tmp_path):
    # one selected cell at 2 sigma from its flip point errs in Q(2) = 2.28 % of 20000 power-ups
    pull_down = [20.0] + [0.0] * 255
    values = parameters(power_ups=20000, noise_corner=1.0, flip_corner=-18.0)
    result, (figures, selected, _) = run_icarus(icarus_model, tmp_path, values, pull_down)
    assert np.count_nonzero(selected) == 1
    assert figures["model_expected_errors"] == pytest.approx(20000 * 0.02275, rel=1e-3)
    assert 0.02275 * 20000 * 0.8 < figures["model_errors"] < 0.02275 * 20000 * 1.2
    assert figures["model_margin_sigma"] == pytest.approx(2.0)


def test_error_counts_follow_the_poisson_mean(icarus_model, tmp_path):
    # one selected cell 4.5 sigma from its flip point errs Q(4.5) 1e6 = 3.40 times in 1e6 power-ups,
    # so 64 enrollments of the same cells give a mean count of 3.40 with a standard error of 0.23
    pull_down = [22.5] + [0.0] * 255
    values = parameters(power_ups=1_000_000, enrollments=64, noise_corner=5.0)
    result, (figures, _, _) = run_icarus(icarus_model, tmp_path, values, pull_down)
    counts = [row["errors"] for row in figures["enrollments"]]
    assert len(counts) == 64
    assert figures["model_expected_errors"] == pytest.approx(3.398, rel=1e-3)
    assert np.mean(counts) == pytest.approx(3.398, abs=0.8)
    assert figures["model_errors"] == max(counts)


def test_noisy_enrollments_keep_an_edge_cell_and_report_the_worst(icarus_model, tmp_path):
    # 100 cells far outside the window and one on its BLB edge, which a noiseless enrollment
    # drops and a noisy one keeps about half the time, at 3 noise sigmas from its flip point
    pull_down = [40.0] * 100 + [17.0] + [0.0] * 155
    values = parameters(power_ups=10_000, enrollments=64, noise_typical=1.0, noise_corner=17.0 / 3)
    result, (figures, selected, _) = run_icarus(icarus_model, tmp_path, values, pull_down)
    rows = figures["enrollments"]
    kept = [row["selected"] == 101 for row in rows]
    assert all(row["selected"] in (100, 101) for row in rows)
    assert 16 <= sum(kept) <= 48
    assert not selected[100] and figures["model_selected"] == 100
    assert figures["model_noiseless_margin_sigma"] == pytest.approx(40.0 / (17.0 / 3), rel=1e-3)
    assert figures["model_margin_sigma"] == pytest.approx(3.0, rel=1e-3)
    assert all(row["errors"] > 0 for row, edge in zip(rows, kept) if edge)
    assert figures["model_errors"] == max(row["errors"] for row in rows) > figures["model_noiseless_errors"]
    assert figures["model_margin_sigma"] == min(row["margin_sigma"] for row in rows)


def test_model_without_its_input_fails(icarus_model, tmp_path):
    result = subprocess.run(["vvp", "-n", str(icarus_model)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0 or "error" in result.stdout
    (tmp_path / "model.in").write_text(model.model_input(parameters(), pairs([1.0] * 256)).replace("bias_blb", "bias_x"))
    result = subprocess.run(["vvp", "-n", str(icarus_model)], cwd=tmp_path, capture_output=True, text=True)
    assert "error" in result.stdout
    with pytest.raises(spice.SimulationError):
        model.read_model_output(result.stdout)
    (tmp_path / "model.in").write_text(model.model_input(parameters(enrollments=0), pairs([1.0] * 256)))
    result = subprocess.run(["vvp", "-n", str(icarus_model)], cwd=tmp_path, capture_output=True, text=True)
    assert "error" in result.stdout


def test_counts_of_two_transients_are_the_running_totals():
    log = "\n".join(["Transient timepoints = 600", "Transient iterations = 3000", "Transient analysis time = 20.5",
                     "Transient timepoints = 1220", "Transient iterations = 6100", "Transient analysis time = 42.0"])
    counts = macro.counts(log, 2)
    assert counts == {"timepoints": 1220, "iterations": 6100, "cpu_s": 42.0}
    with pytest.raises(spice.SimulationError):
        macro.counts(log.split("Transient timepoints = 1220")[0], 2)
    with pytest.raises(spice.SimulationError):
        macro.counts(log.replace("= 1220", "= 500"), 2)


# MATCHED BLOCKS

CELL = """* a cell
.subckt morkey_bitcell BL BLB WL VDDA VSS
xpd_q    q  qb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.2
.ends morkey_bitcell
"""
HEADER = [".lib /kit/models.lib tt", ".temp 27"]
START = {"plus": 1.0, "bl": -17.0}


def blocks_netlist(bitcell=CELL):
    others = "\n".join(f".subckt {name} a b\nr1 a b 1k\n.ends {name}" for name in model.MATCHED_BLOCKS[1:])
    return bitcell + others + "\n"


def test_blocks_key_ignores_comments_and_spacing_but_not_a_size_corner_or_start():
    key = model.blocks_key(HEADER, blocks_netlist(), START)
    spaced = CELL.replace("xpd_q    q  qb", "* the pull-down\nxpd_q q qb").replace("l=0.2", "l=0.2 ; length")
    assert model.blocks_key(HEADER, blocks_netlist(spaced), START) == key
    assert model.blocks_key(HEADER, blocks_netlist(CELL.replace("w=0.5", "w=0.6")), START) != key
    assert model.blocks_key([".lib /kit/models.lib ss", ".temp 27"], blocks_netlist(), START) != key
    assert model.blocks_key(["* tt sample 2", *HEADER], blocks_netlist(), START) == key
    assert model.blocks_key(HEADER, blocks_netlist(), {**START, "bl": -17.5}) != key
    with pytest.raises(spice.SimulationError):
        model.blocks_key(HEADER, blocks_netlist().replace("morkey_column", "nokit_column"), START)


@pytest.fixture
def recorded(tmp_path, monkeypatch):
    """Matched runs that give flip 0.2 and noise 2.5 mV and count their calls."""
    runs = []
    monkeypatch.setattr(model, "matched_runs", lambda *_: runs.append(1) or ({"flip": 0.2}, {"sigma_mv": 2.5}))
    monkeypatch.setattr(model.spice, "ROOT", tmp_path)
    return runs


def blocks(tmp_path, netlist_text, records):
    return model.matched_blocks(HEADER, tmp_path / "cells.spice", netlist_text, [], START, tmp_path, records)


def test_matched_blocks_run_once_and_then_come_from_their_record(tmp_path, recorded):
    records = tmp_path / "records"
    column, noise, source = blocks(tmp_path, blocks_netlist(), records)
    assert (column["flip"], noise["sigma_mv"], source, recorded) == (0.2, 2.5, "this run", [1])
    column, noise, source = blocks(tmp_path, blocks_netlist(), records)
    assert (column["flip"], noise["sigma_mv"], recorded) == (0.2, 2.5, [1])
    assert source.startswith("records/") and source.endswith(".json")
    # a block with a planted fault runs its own
    assert blocks(tmp_path, blocks_netlist(CELL.replace("w=0.5", "w=0.6")), records)[2] == "this run"
    assert recorded == [1, 1]


def test_a_garbled_record_fails(tmp_path, recorded):
    records = tmp_path / "records"
    blocks(tmp_path, blocks_netlist(), records)
    record, = records.glob("*.json")
    record.write_text('{"key": "')
    with pytest.raises(model.ModelError):
        blocks(tmp_path, blocks_netlist(), records)
    record.write_text('{"column": {}, "noise": {}}')
    with pytest.raises(model.ModelError):
        blocks(tmp_path, blocks_netlist(), records)
