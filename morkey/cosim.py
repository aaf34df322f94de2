import os
import shutil
from pathlib import Path

COSIM_TOP = "morkey_seq_cosim"

# Bit order of the d_cosim vectors. Each group is one port of the cosim
# top level, most significant bit first, as the Icarus shim maps them.
CONTROL_IN = ["clk", "rst_n", "start", "cmd1", "cmd0",
              "addr3", "addr2", "addr1", "addr0", "mask_we"]
DOUT_IN = [f"dout{i}" for i in reversed(range(16))]
MASK_IN = [f"mask_in{i}" for i in reversed(range(16))]
INPUT_NODES = CONTROL_IN + DOUT_IN + MASK_IN

CONTROL_NODES = ["a3", "a2", "a1", "a0", "wl_en", "wl_all", "pwr_en",
                 "rail_dis", "bias_en", "sel_bl", "sel_blb", "bus_dis",
                 "wr_bl", "wr_blb", "pass", "pre_n", "sae"]
STATUS_NODES = ["busy", "done", "fail"]
READBACK_NODES = ([f"mask{i}" for i in reversed(range(16))]
                  + [f"resp{i}" for i in reversed(range(16))])
OUTPUT_NODES = CONTROL_NODES + STATUS_NODES + READBACK_NODES

# Controls with a wide fan-out get the larger cell. Those that are high in
# the safe state come inverted from the wrapper and pass a kit inverter.
DRIVE_CELLS = {"pass": "inv_4", "pre_n": "inv_4", "sae": "buf_4",
               "rail_dis": "inv_4", "bus_dis": "inv_2"}
INVERTED = {"rail_dis", "bus_dis", "pass", "pre_n"}
DEFAULT_DRIVE = "buf_2"
INPUT_CELL = "buf_1"


def _std_cell_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
            / "spice" / "sky130_fd_sc_hd.spice")


def _check_vvp(path):
    if not path.is_file():
        raise FileNotFoundError(f"no compiled sequencer at {path}")
    if " " in str(path):
        raise ValueError(f"d_cosim cannot take a path with spaces: {path}")
    text = path.read_text(errors="replace")
    if not text.startswith("#!") or ":ivl_version" not in text:
        raise ValueError(f"{path} is not an Icarus vvp file")
    if f'.scope module, "{COSIM_TOP}"' not in text:
        raise ValueError(f"{path} has no {COSIM_TOP} top level")


def _level(vdd, scale):
    try:
        return f"{float(vdd) * scale:g}"
    except ValueError:
        return f"{{{scale}*{vdd}}}" if scale != 1 else f"{{{vdd}}}"


def sequencer_netlist(vvp_path, vdd="vdd", supply="vdd", ground="0",
                      prefix="seq", drive=None, include_cells=True,
                      edge="50p", clock_to_output="300p", folder=None):
    """Return the deck lines of the sequencer, its bridges and kit buffers.

    vvp_path is the sequencer compiled by iverilog with top level
    morkey_seq_cosim. vdd is the logic level for the bridges, a parameter
    name or a number. supply and ground are the nodes of the kit cells.
    drive maps a control node to a kit cell (for example "buf_8", or
    "inv_8" for rail_dis, bus_dis, pass and pre_n, which the wrapper
    inverts),
    include_cells adds the .include of the kit's cell library, edge is the
    bridge ramp into the buffer inputs, and clock_to_output is the d_cosim
    output delay, which stands for the flip-flops' clock-to-output time.

    ngspice folds the text of a .model card to lower case, so d_cosim
    cannot open a path with capitals. With folder, where ngspice runs the
    deck, the netlist names a copy of the vvp file there.
    """
    path = Path(vvp_path).resolve()
    _check_vvp(path)
    if folder is not None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, Path(folder) / path.name)
        path = Path(path.name)
    elif str(path) != str(path).lower():
        raise ValueError(f"d_cosim would open {str(path).lower()}: give the deck's folder for {path}")
    cells = dict(DRIVE_CELLS)
    cells.update(drive or {})
    unknown = set(cells) - set(CONTROL_NODES)
    if unknown:
        raise ValueError(f"not control nodes: {sorted(unknown)}")
    for node, cell in cells.items():
        if cell.startswith("inv_") != (node in INVERTED):
            kind = "inv" if node in INVERTED else "buf"
            raise ValueError(f"{node} needs an {kind}_ cell, not {cell}")

    lines = ["* SEQUENCER IN D_COSIM"]
    if include_cells:
        lines.append(f".include {_std_cell_library()}")

    high = _level(vdd, 1)
    half = _level(vdd, 0.5)
    # A d_cosim delay of a few picoseconds makes the shim cut SPICE steps
    # short, and at ss_cold it then runs Icarus ahead of SPICE time. The
    # delay is kept near a real clock-to-output time to avoid this.
    lines += [
        f'.model {prefix}_rtl d_cosim simulation="ivlng" sim_args=["{path}"]'
        f" delay={clock_to_output}",
        f".model {prefix}_adc adc_bridge in_low={half} in_high={half}"
        " rise_delay=10p fall_delay=10p",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={high}"
        f" out_undef={half} t_rise={edge} t_fall={edge}",
    ]

    # Input pins
    # Every input enters through a kit buffer, so the bench sees a real gate
    # load and the adc_bridge samples a full-swing node.
    lines.append("* INPUT CELLS")
    for node in INPUT_NODES:
        lines.append(f"x{prefix}_in_{node} {node} {ground} {ground} {supply}"
                     f" {supply} {prefix}_i_{node}"
                     f" sky130_fd_sc_hd__{INPUT_CELL}")
    analog_in = " ".join(f"{prefix}_i_{n}" for n in INPUT_NODES)
    digital_in = " ".join(f"{prefix}_d_{n}" for n in INPUT_NODES)
    lines.append(f"a{prefix}_in [{analog_in}] [{digital_in}] {prefix}_adc")

    lines.append("* LOGIC")
    digital_out = " ".join(f"{prefix}_q_{n}" for n in OUTPUT_NODES)
    lines.append(f"a{prefix} [{digital_in}] [{digital_out}] {prefix}_rtl")

    # Control outputs through kit buffers
    lines.append("* CONTROL DRIVERS")
    control_digital = " ".join(f"{prefix}_q_{n}" for n in CONTROL_NODES)
    control_bridge = " ".join(f"{prefix}_o_{n}" for n in CONTROL_NODES)
    lines.append(f"a{prefix}_out [{control_digital}] [{control_bridge}]"
                 f" {prefix}_dac")
    for node in CONTROL_NODES:
        cell = cells.get(node, DEFAULT_DRIVE)
        lines.append(f"x{prefix}_drv_{node} {prefix}_o_{node} {ground}"
                     f" {ground} {supply} {supply} {node}"
                     f" sky130_fd_sc_hd__{cell}")

    lines.append("* STATUS AND READBACK")
    readout = STATUS_NODES + READBACK_NODES
    readout_digital = " ".join(f"{prefix}_q_{n}" for n in readout)
    lines.append(f"a{prefix}_status [{readout_digital}] [{' '.join(readout)}]"
                 f" {prefix}_dac")
    return lines
