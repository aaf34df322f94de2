import subprocess

import numpy as np
import pytest

from morkey import bias_equivalent, enrollment, kit, macro, measure, model, spice

ROW = bias_equivalent.FORCED_ROW
TRUE = {"flip": 0.4, "pull_up_weight": 0.25, "access_weight": -0.09, "bias_bl": 17.0, "bias_blb": 18.5}
GUESS_MV = 16.0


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


def column_table(true=TRUE, lanes=model.TYPICAL_LANES, growth=1.0):
    """Splits that grow as exp(t / 8 ns) from the start of the ramp, each in proportion to the
    lane's offset, on a rail that ramps with them."""
    start = macro.times()["RAMP"]
    time = np.linspace(0, (start + 200) * 1e-9, 4001)
    gain = np.where(time > start * 1e-9, 1e-4 * growth * (np.exp((time - start * 1e-9) / 8e-9) - 1), 0.0)
    table = {"time": time, "v(vdda)": np.clip((time - start * 1e-9) / 100e-9, 0, 1) * 1.8}
    for name, _, _, offsets in lanes:
        vx = model.lane_vx(offsets, model.PROBE_MV, GUESS_MV)
        split = gain * (vx + lane_preference(name, true))
        table[f"v(x{name}_r{ROW}.q)"] = 0.5 + split / 2
        table[f"v(x{name}_r{ROW}.qb)"] = 0.5 - split / 2
    return table


def test_sensitivities_recover_every_parameter():
    found = model.sensitivities(column_table(), model.TYPICAL_LANES, GUESS_MV)
    for name, value in TRUE.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


def test_sensitivities_follow_a_sign_and_a_doubling():
    other = {"flip": -0.4, "pull_up_weight": 0.5, "access_weight": 0.09, "bias_bl": 34.0, "bias_blb": 9.0}
    found = model.sensitivities(column_table(other, growth=3.0), model.TYPICAL_LANES, GUESS_MV)
    for name, value in other.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


def test_decision_moment_is_where_a_probe_lane_reaches_the_level():
    found = model.sensitivities(column_table(), model.TYPICAL_LANES, GUESS_MV)
    table = column_table()
    probe = np.abs(table[f"v(xplus_r{ROW}.q)"] - table[f"v(xplus_r{ROW}.qb)"])
    first = table["time"][np.nonzero(probe >= model.DECISION_V)[0][0]]
    assert found["decision_ns"] == pytest.approx(first * 1e9)


def test_corner_lanes_give_no_blb_bias():
    found = model.sensitivities(column_table(lanes=model.CORNER_LANES), model.CORNER_LANES, GUESS_MV)
    assert "bias_blb" not in found
    assert found["bias_bl"] == pytest.approx(TRUE["bias_bl"], abs=1e-6)


def test_missing_lane_or_node_fails():
    lanes = [lane for lane in model.TYPICAL_LANES if lane[0] != "pullup"]
    with pytest.raises(model.ModelError):
        model.sensitivities(column_table(lanes=lanes), lanes, GUESS_MV)
    table = column_table()
    del table[f"v(xaccess_r{ROW}.qb)"]
    with pytest.raises(model.ModelError):
        model.sensitivities(table, model.TYPICAL_LANES, GUESS_MV)


def test_lanes_that_never_resolve_or_resolve_backwards_fail():
    with pytest.raises(model.ModelError):
        model.sensitivities(column_table(growth=1e-9), model.TYPICAL_LANES, GUESS_MV)
    table = column_table()
    for node in ("q", "qb"):
        table[f"v(xplus_r{ROW}.{node})"], table[f"v(xminus_r{ROW}.{node})"] = \
            table[f"v(xminus_r{ROW}.{node})"], table[f"v(xplus_r{ROW}.{node})"]
    with pytest.raises(model.ModelError):
        model.sensitivities(table, model.TYPICAL_LANES, GUESS_MV)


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
    lines = ["model_selected = 3", "model_efficiency = 0.0117", "model_ones_pct = 66.67", "model_errors = 2",
             "model_expected_errors = 1.500e+00", "model_margin_sigma = 4.100", "model_shift_sigma_mv = 1.200"]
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


def test_model_output_with_a_missing_figure_or_cell_fails():
    with pytest.raises(spice.SimulationError):
        model.read_model_output(model_output().replace("model_errors = 2", "model errors 2"))
    with pytest.raises(model.ModelError):
        model.read_model_output(model_output(cells=255))


def parameters(**changes):
    values = {"power_ups": 1000, "seed": 5, "bias_bl": 17.0, "bias_blb": 17.0, "noise_corner": 0.01, "pull_up_weight_typical": 0.2, "access_weight_typical": -0.1,
              "flip_typical": 0.0, "pull_up_weight_corner": 0.2, "access_weight_corner": -0.1, "flip_corner": 0.0}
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


def test_model_without_its_input_fails(icarus_model, tmp_path):
    result = subprocess.run(["vvp", "-n", str(icarus_model)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0 or "error" in result.stdout
    (tmp_path / "model.in").write_text(model.model_input(parameters(), pairs([1.0] * 256)).replace("bias_blb", "bias_x"))
    result = subprocess.run(["vvp", "-n", str(icarus_model)], cwd=tmp_path, capture_output=True, text=True)
    assert "error" in result.stdout
    with pytest.raises(spice.SimulationError):
        model.read_model_output(result.stdout)


def test_counts_of_two_transients_are_the_running_totals():
    log = "\n".join(["Transient timepoints = 600", "Transient iterations = 3000", "Transient analysis time = 20.5",
                     "Transient timepoints = 1220", "Transient iterations = 6100", "Transient analysis time = 42.0"])
    counts = macro.counts(log, 2)
    assert counts == {"timepoints": 1220, "iterations": 6100, "cpu_s": 42.0}
    with pytest.raises(spice.SimulationError):
        macro.counts(log.split("Transient timepoints = 1220")[0], 2)
    with pytest.raises(spice.SimulationError):
        macro.counts(log.replace("= 1220", "= 500"), 2)
