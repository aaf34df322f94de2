"""The model bench: block simulations at typical and at the corner, then the real-number model."""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from morkey import bias_equivalent, enrollment, kit, measure, regeneration, spice
from morkey.enrollment import macro_controls, typical_header
from morkey.macro import ARRAY, DEFAULT_CODE, macro_instance
from morkey.matched_cell import (BIAS_START_MV, CORNER_LANES, LOW_FREQUENCY, TYPICAL_LANES, ColumnError,
                                 balanced_cell_deck, column, start_offsets)

POWER_UPS = 1_000_000
ENROLLMENTS = 10         # noisy enrollments of each die; the error figures are the worst
NOISE_SEED = 20261222    # the model's own draws, offset by the die's seed
REGENERATION_DECKS = 3   # seeded transients of 128 matched cells a corner, 384 reads
REGENERATION_SEED = 7001 # the same matched cells at every corner and die
FLICKER_FLOOR_MV = 0.1

MODEL_SOURCES = ["model/morkey_cell_pkg.sv", "model/morkey_model.sv"]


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
    return balanced_cell_deck("* model noise: noise at the decision point", header, netlist, netlist_text, rail_v, [
        f"noise v(xcell.q, xcell.qb) v.xcell.vforce_qb dec 20 {LOW_FREQUENCY:g} {high_frequency:g}",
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

    # MATCHED BLOCKS AT TYPICAL AND AT THE CORNER
    # Every run makes its own, so that each row is judged on a simulation of its own run.
    typical_folder = folder / "typical"
    found["typical"], found["typical_noise"] = matched_blocks(
        typical_header(), netlist, netlist_text, TYPICAL_LANES, start_offsets(TYPICAL_LANES, BIAS_START_MV),
        typical_folder)
    found["block_runs"] = [("tt", typical_folder)]
    if bench["corner"] == "tt":
        found["corner"], found["corner_noise"] = found["typical"], found["typical_noise"]
    else:
        corner_folder = folder / "corner"
        start = {name: found["typical"]["forced_mv"][name] for name, *_ in CORNER_LANES}
        found["corner"], found["corner_noise"] = matched_blocks(
            kit.matched(bench["header_text"]), netlist, netlist_text, CORNER_LANES, start, corner_folder)
        found["block_runs"].append((bench["corner"], corner_folder))
    if corner_codes:
        corner_log = spice.run(die_deck(bench["header_text"].splitlines(), netlist, netlist_text, corner_codes),
                               folder / "corner", "die")
        found["corner_levels"] = die_levels(corner_log, corner_codes)
    return found


# MATCHED BLOCKS

def matched_blocks(header, netlist, netlist_text, lanes, start_mv, folder):
    """The matched column at the corner of header, read with every lane on its flip point, and
    its noise."""
    found = column(header, netlist, netlist_text, lanes, start_mv, folder, "column")
    return found, noise(header, netlist, netlist_text, found, folder, "noise")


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
    for label, run in found["block_runs"]:
        print(f"Matched column and noise at {label} simulated by this run in {os.path.relpath(run, spice.ROOT)}")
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
        else:
            main()
    except (ModelError, ColumnError, measure.MeasurementError, spice.SimulationError) as error:
        sys.exit(f"model: {error}")
