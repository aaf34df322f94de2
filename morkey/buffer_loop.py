"""The buffer_loop bench: loop gain of each bias buffer by double injection, with the array and
its columns as load."""
import os
import pathlib
import re
import sys

import numpy as np

from morkey import measure, spice

SOURCE_OHMS = 500
SWEEP = "dec 40 10k 2g"

# BREAKS: buffer, feedback resistor, its output-end node. The loop is cut between the
# buffer's output and its feedback resistor, where y is the resistor side.
BREAKS = {"a": ("xa_rfb", "out_a"), "b": ("xb_rfb", "out_b")}

# MODES: name, SEL_BL, SEL_BLB, code, buffers that drive a bus
MODES = [
    ("pass_bl", 1, 0, 8, ("a", "b")),
    ("pass_blb", 0, 1, 8, ("a", "b")),
    ("unbiased", 0, 0, 8, ("b",)),
    ("pass_blb_code15", 0, 1, 15, ("a",)),
]

CONTROLS = ["code0", "code1", "code2", "code3", "bias_en", "sel_bl", "sel_blb", "bus_dis",
            "wr_bl", "wr_blb", "pass"]


# BROKEN COPY

def broken_bias(netlist_text, breaks=BREAKS):
    """A copy of morkey_bias, named morkey_bias_broken, in which each feedback resistor's output
    end is moved from the buffer output to a new node; both ends become extra ports, x then y
    for each buffer in the order of breaks."""
    match = re.search(r"^\.subckt\s+morkey_bias\s+(.*?)$(.*?)^\.ends\b[^\n]*$", netlist_text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError("the netlist has no morkey_bias subcircuit")
    ports, body = match.group(1).split(), match.group(2)
    extra = []
    for buffer, (device, output) in breaks.items():
        line = re.compile(rf"^({re.escape(device)}\s+){re.escape(output)}(\s)", re.M | re.I)
        body, found = line.subn(rf"\g<1>loop_{buffer}\g<2>", body)
        if found != 1:
            raise spice.SimulationError(f"morkey_bias has {found} lines '{device} {output} ...', not one")
        extra += [output, f"loop_{buffer}"]
    return "\n".join([f".subckt morkey_bias_broken {' '.join(ports + extra)}", body.strip("\n"),
                      ".ends morkey_bias_broken"])


def injection(buffer):
    """Zero-volt meter from x, shunt current source and series voltage source at one break."""
    return [f"vmeter_{buffer} x_{buffer} node_{buffer} dc 0",
            f"iinject_{buffer} 0 node_{buffer} dc 0 ac 0",
            f"vinject_{buffer} y_{buffer} node_{buffer} dc 0 ac 0"]


def injection_runs(buffer, tag, sweep=SWEEP):
    """Both runs at one break: series voltage, then shunt current, each written to a table."""
    return [
        f"alter vinject_{buffer} acmag=1",
        f"alter iinject_{buffer} acmag=0",
        f"ac {sweep}",
        f"let vx = v(x_{buffer})",
        f"let vy = v(y_{buffer})",
        f"wrdata voltage_{tag}.txt real(vx) imag(vx) real(vy) imag(vy)",
        f"alter vinject_{buffer} acmag=0",
        f"alter iinject_{buffer} acmag=1",
        f"ac {sweep}",
        f"let ix = i(vmeter_{buffer})",
        f"let iy = -i(vinject_{buffer})",
        f"wrdata current_{tag}.txt real(ix) imag(ix) real(iy) imag(iy)",
        f"alter iinject_{buffer} acmag=0",
    ]


def read_loop(folder, tag):
    """Frequency and loop gain of one break from its two tables."""
    columns = ("frequency", "real(vx)", "imag(vx)", "real(vy)", "imag(vy)")
    voltage = measure.read_table(pathlib.Path(folder) / f"voltage_{tag}.txt", columns)
    columns = ("frequency", "real(ix)", "imag(ix)", "real(iy)", "imag(iy)")
    current = measure.read_table(pathlib.Path(folder) / f"current_{tag}.txt", columns)
    frequency = voltage["frequency"]
    if not np.array_equal(frequency, current["frequency"]):
        raise measure.MeasurementError(f"the two runs of {tag} do not share one frequency sweep")
    gain = measure.loop_gain(voltage["real(vx)"] + 1j * voltage["imag(vx)"],
                             voltage["real(vy)"] + 1j * voltage["imag(vy)"],
                             current["real(ix)"] + 1j * current["imag(ix)"],
                             current["real(iy)"] + 1j * current["imag(iy)"])
    return frequency, gain


# DECK

def control_levels(sel_bl, sel_blb, code):
    levels = {"bias_en": 1, "sel_bl": sel_bl, "sel_blb": sel_blb, "bus_dis": 0, "wr_bl": 0, "wr_blb": 0,
              "pass": 1}
    levels.update({f"code{bit}": (code >> bit) & 1 for bit in range(4)})
    return levels


def deck(header, netlist_path, netlist_text):
    lines = [
        "* buffer_loop: double injection at each buffer's feedback resistor",
        f".include {header}",
        f".include {netlist_path}",
        broken_bias(netlist_text),
        "vsupply vdd 0 {vdd}",
        # every mode sets every control below, before its own runs
        *[f"v{name} {name}_source 0 dc 0" for name in CONTROLS],
        *[f"r{name} {name}_source {name} {SOURCE_OHMS}" for name in CONTROLS],
        "vword word_source 0 dc {vdd}",
        *[f"rwl{row} word_source wl{row} {SOURCE_OHMS}" for row in range(measure.ROWS)],
        "vprecharge_off pre_n_source 0 dc {vdd}",
        f"rpre_n pre_n_source pre_n {SOURCE_OHMS}",
        "vsense_off sae_source 0 dc 0",
        f"rsae sae_source sae {SOURCE_OHMS}",
        "* rail held at 0 V through the on-resistance of the rail discharge",
        "rrail vdda 0 100",
        "xbias code0 code1 code2 code3 bias_en sel_bl sel_blb bus_dis wr_bl wr_blb bias_bl bias_blb vdd 0",
        "+ x_a y_a x_b y_b morkey_bias_broken",
        "xarray " + " ".join(f"bl{column}" for column in range(measure.COLUMNS)),
        "+ " + " ".join(f"blb{column}" for column in range(measure.COLUMNS)),
        "+ " + " ".join(f"wl{row}" for row in range(measure.ROWS)) + " bias_bl bias_blb pass vdda 0 morkey_array",
        *[f"xcolumn{column} bl{column} blb{column} pre_n sae dout{column} vdd 0 morkey_column"
          for column in range(measure.COLUMNS)],
        *injection("a"),
        *injection("b"),
        ".control",
        "set num_threads=1",
        # KLU gave the same loop gain as Sparse 1.3 to six digits in a third of the time; each
        # ac run solves its own operating point, which is most of its cost.
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        # alter takes no deck parameters, so the high level comes from an operating point
        "op",
        "let supply = v(vdd)",
        'set supply_v = "$&supply"',
    ]
    for name, sel_bl, sel_blb, code, buffers in MODES:
        levels = control_levels(sel_bl, sel_blb, code)
        lines += [f"alter v{control} dc={'$supply_v' if levels[control] else 0}" for control in CONTROLS]
        for buffer in buffers:
            lines += injection_runs(buffer, f"{name}_{buffer}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# FIGURES

def margins(folder):
    """Phase margin and unity-gain frequency of every buffer in every mode, by tag."""
    found = {}
    for name, *_, buffers in MODES:
        for buffer in buffers:
            tag = f"{name}_{buffer}"
            found[tag] = measure.phase_margin(*read_loop(folder, tag))
    return found


def worst(found):
    """Smallest margin of each buffer and of all, with the tag that gave it."""
    result = {}
    for name in (*BREAKS, "all"):
        kept = {tag: margin for tag, (margin, _) in found.items() if name == "all" or tag.endswith(f"_{name}")}
        if not kept:
            raise measure.MeasurementError(f"no loop of buffer {name} was measured")
        tag = min(kept, key=kept.get)
        result[name] = (kept[tag], tag)
    return result


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "buffer_loop"
    except KeyError as error:
        sys.exit(f"buffer_loop: the bench environment is incomplete ({error})")
    spice.run(deck(header, netlist_path, netlist_path.read_text()), folder, "loop")
    found = margins(folder)
    for tag, (margin, unity) in found.items():
        print(f"margin_{tag}_deg = {margin:.2f}")
        print(f"unity_{tag}_mhz = {unity / 1e6:.1f}")
    for name, (margin, tag) in worst(found).items():
        print(f"worst of {name}: {tag}")
        print(f"phase_margin{'' if name == 'all' else '_' + name}_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        sys.exit(f"buffer_loop: {error}")
