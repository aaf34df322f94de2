import subprocess

import numpy as np
import pytest

from morkey import enrollment, kit, macro, measure, model, spice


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


# BENCH

def fake_bench(tmp_path, monkeypatch, corner):
    """The model bench at corner with every simulation replaced by a fixed answer; returns the
    calls of the matched blocks."""
    calls = []

    def matched_blocks(header, netlist, netlist_text, lanes, start_mv, folder):
        calls.append((header, folder))
        scale = 1.0 + 0.1 * len(calls)
        column = {"bus_gain": 1.2, "bus_gain_blb": 1.2, "pull_up_weight": 0.2 * scale, "access_weight": -0.09,
                  "flip": 0.1 * scale, "node_gain": 0.8 * scale, "rail_v": 1.1, "forced_mv": {
                      name: 1.0 for name in ("plus", "minus", "pullup", "access", "bl", "blb")}}
        regenerated = {"sigma_mv": 2.0, "sigma_low_mv": 1.8, "sigma_high_mv": 2.3, "reads": 384, "flip_mv": 0.1,
                       "decks": [{"flip_mv": 0.1, "sigma_mv": 2.0}], "cpu_s": 30.0, "flicker_mv": 0.05}
        noise = {"sampled_mv": 1.4, "regeneration": regenerated, "sigma_mv": 2.7 * scale,
                 "static_decision_mv": 1.0, "static_sigma_mv": 1.7, "band_hz": 2e7}
        return column, noise

    die = {name: np.zeros((16, 16)) for name in kit.BITCELL_DEVICES}
    monkeypatch.setattr(model, "matched_blocks", matched_blocks)
    monkeypatch.setattr(model, "die_deck", lambda *_: "")
    monkeypatch.setattr(model.spice, "run", lambda *_, **__: "")
    monkeypatch.setattr(model, "die_levels", lambda log, codes: {code: {"bl": 14.0, "blb": 14.2} for code in codes})
    monkeypatch.setattr(model.kit, "read_array_delvto", lambda *_: die)
    monkeypatch.setattr(model, "build_model", lambda folder: folder / "model")
    figures = {name: 1.0 for name in model.MODEL_FIGURES}
    figures["enrollments"] = [{"selected": 180, "errors": 0, "expected_errors": 0.0, "margin_sigma": 5.0}]
    monkeypatch.setattr(model, "run_model", lambda *_: (figures, np.zeros(256, dtype=bool), np.zeros(256, int)))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    header = ".lib /kit/models.lib ss_mm\n.param MC_MM_SWITCH=1\n.temp -40\n"
    monkeypatch.setattr(model, "environment", lambda: {
        "corner": corner, "seed": 1, "header_text": header, "netlist": netlist, "folder": tmp_path / "model"})
    return calls


def test_every_run_simulates_its_own_blocks_and_names_them(tmp_path, monkeypatch, capsys):
    calls = fake_bench(tmp_path, monkeypatch, "ss_cold")
    model.main()
    printed = capsys.readouterr().out
    assert [folder.name for _, folder in calls] == ["typical", "corner"]
    assert "Matched column and noise at tt simulated by this run in " in printed
    assert "Matched column and noise at ss_cold simulated by this run in " in printed
    # the corner's own blocks, not the typical ones, give the corner's figures
    assert "node_gain_corner = 0.9600" in printed and "flip_corner_param = 0.1200" in printed
    assert "flip_typical_param = 0.1100" in printed
    assert not (spice.ROOT / "build/model/blocks").exists()


def test_a_run_at_tt_simulates_the_blocks_once(tmp_path, monkeypatch):
    calls = fake_bench(tmp_path, monkeypatch, "tt")
    found = model.blocks(model.environment(), [8])
    assert [folder.name for _, folder in calls] == ["typical"]
    assert found["corner"] is found["typical"] and [label for label, _ in found["block_runs"]] == ["tt"]
