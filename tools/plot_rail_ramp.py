#!/usr/bin/env python3
"""Writes doc/rail_ramp.png, the array rail against time from PWR_EN at three corners."""
import argparse
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from morkey import measure, spice  # noqa: E402

BENCH = ROOT / "benches/switch_ramp.sp"
LIMITS = ROOT / "signoff/morkey.limits.toml"
EXTRACTED_ARRAY = ROOT / "build/extracted/morkey_array.spice"
BLOCKS = ("morkey_switch", "morkey_column", "morkey_bitcell", "morkey_bitline_pass")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b"}
STOP_NS = 330  # last sample before the first PRE clock of the bench
COMBINED = spice.PDK_ROOT / "sky130A/libs.tech/combined"


# CORNER HEADER

def corner_settings(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"{LIMITS}: no corner {name}")
    return corners[name]


def header(corner):
    """The includes of the kit's .lib section, with the corner's resistor and capacitor files.

    The combined library's sections hold typical resistors and capacitors only, so the section
    is written out here, as signoff writes it, to give ss_cold and ff_hot their own.
    """
    process = corner["process"]
    res = corner.get("res")
    cap = corner.get("cap")
    if (res is None) != (cap is None):
        raise SystemExit(f"corner {corner['name']}: give both res and cap, or neither")
    rescap = f"res_{res}__cap_{cap}" if res else "res_typical__cap_typical"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res or 'nom'}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap or 'nom'}.spice",
    ]
    for model in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{model}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for path in [ROOT / f"spice/{block}.spice" for block in BLOCKS] + [EXTRACTED_ARRAY]:
        if not path.is_file():
            raise SystemExit(f"{path}: no such netlist (make extracted writes the array)")
        lines.append(f".include {path}")
    return "\n".join(lines)


# DECK

def bench_body():
    """The circuit of the switch_ramp bench, without its title and control block."""
    lines = BENCH.read_text().splitlines()[1:]
    if ".control" not in lines:
        raise SystemExit(f"{BENCH}: no .control block")
    body = "\n".join(lines[:lines.index(".control")])

    # The extracted array is flat, so a cell node is xcell_R_C_q inside it.
    return re.sub(r"(xarray\.xcell_\d+_\d+)\.(qb?)\b", r"\1_\2", body)


def deck(corner):
    return f"""Morkey rail ramp at {corner['name']}
{header(corner)}
{bench_body()}
.control
set wr_singlescale
set wr_vecnames
save v(vdd_bench) v(pwr_en_a) v(rail_a)
tran 0.5n {STOP_NS}n
wrdata rail.txt v(vdd_bench) v(pwr_en_a) v(rail_a)
.endc
.end
"""


# RUNS

def ramp(name, folder):
    corner = corner_settings(name)
    spice.run(deck(corner), folder / name, "rail")
    table = measure.read_table(folder / name / "rail.txt", ("v(vdd_bench)", "v(pwr_en_a)", "v(rail_a)"))
    time = table["time"]
    vdd = float(table["v(vdd_bench)"][0])
    start = measure.crossings(time, table["v(pwr_en_a)"], vdd / 2, +1)
    if len(start) == 0:
        raise SystemExit(f"{name}: PWR_EN never rises")
    rail = table["v(rail_a)"]
    reached = measure.crossings(time, rail, 0.95 * vdd, +1)
    if len(reached) == 0:
        raise SystemExit(f"{name}: the rail never reaches 95 % of VDD")
    ramp_ns = measure.rise_time(time, rail, 0.1 * vdd, 0.9 * vdd) * 1e9
    rise95_ns = (reached[0] - start[0]) * 1e9
    print(f"{name}: vdd {vdd:.2f} V, rail 10 to 90 % {ramp_ns:.1f} ns, PWR_EN to 95 % {rise95_ns:.1f} ns")
    return {"name": name, "vdd": vdd, "time_ns": (time - start[0]) * 1e9, "rail": rail, "rise95_ns": rise95_ns}


# PLOT

def plot(ramps, output):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for run in ramps:
        corner = corner_settings(run["name"])
        label = f"{run['name']} ({corner['vdd']} V, {corner['temp']} C)"
        colour = COLOURS[run["name"]]
        axes.plot(run["time_ns"], run["rail"], color=colour, linewidth=1.4, label=label)
        axes.plot(run["rise95_ns"], 0.95 * run["vdd"], "o", color=colour, markersize=4)
    axes.set_xlim(-20, 250)
    axes.set_ylim(-0.05, 2.1)
    axes.set_xlabel("time from PWR_EN (ns)")
    axes.set_ylabel("array rail VDDA (V)")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(loc="lower right", fontsize=8, frameon=False)
    axes.set_title("Array rail ramp, dots at 95 % of VDD", fontsize=10)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    stamp = {"Software": None, "Description": "written by tools/plot_rail_ramp.py"}
    figure.savefig(output, dpi=100, metadata=stamp)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc/rail_ramp.png"))
    parser.add_argument("--folder", default=str(ROOT / "build/plots/rail_ramp"))
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.folder).resolve()
    ramps = [ramp(name, folder) for name in CORNERS]
    plot(ramps, pathlib.Path(arguments.output))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
