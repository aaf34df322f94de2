import re
import subprocess
from pathlib import Path

import pytest

from morkey.cosim import (CONTROL_NODES, INPUT_NODES, INVERTED,
                          OUTPUT_NODES, STATUS_NODES, sequencer_netlist)

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "morkey_seq.sv"


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    path = tmp_path_factory.mktemp("cosim") / "morkey_seq.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "morkey_seq_cosim",
                    "-o", str(path), str(RTL)], check=True)
    return path


def instances(lines):
    return [line.split() for line in lines
            if line and line[0] in "xa" and not line.startswith("*")]


def vector(line, index):
    groups = re.findall(r"\[([^\]]*)\]", line)
    return groups[index].split()


# DRIVEN NODES
def test_every_control_driven_once_by_a_kit_cell(vvp):
    lines = sequencer_netlist(vvp)
    drivers = [words for words in instances(lines)
               if words[0].startswith("x") and "_drv_" in words[0]]
    assert sorted(words[6] for words in drivers) == sorted(CONTROL_NODES)
    for words in drivers:
        kind = "inv_" if words[6] in INVERTED else "buf_"
        assert words[-1].startswith("sky130_fd_sc_hd__" + kind), words
        assert words[4] == words[5] == "vdd"


def test_safe_high_controls_are_inverted():
    assert INVERTED == {"rail_dis", "bus_dis", "pass", "pre_n"}
    text = RTL.read_text()
    for bit, name in [(12, "rail_dis"), (8, "bus_dis"), (5, "pass"),
                      (4, "pre_n")]:
        assert f"assign control_out[{bit}]" in text
        assert CONTROL_NODES[19 - bit] == name


def test_control_nodes_appear_nowhere_else_as_outputs(vvp):
    text = "\n".join(sequencer_netlist(vvp))
    for node in CONTROL_NODES:
        assert len(re.findall(rf"(?<![\w#]){node}(?![\w#])", text)) == 1, node


def test_status_nodes_come_from_a_bridge(vvp):
    lines = sequencer_netlist(vvp)
    status = [line for line in lines if line.startswith("aseq_status")][0]
    assert vector(status, 1)[:3] == STATUS_NODES


def test_bench_inputs_each_load_one_input_cell(vvp):
    lines = sequencer_netlist(vvp)
    for node in INPUT_NODES:
        loads = [w for w in instances(lines) if w[0].startswith("x")
                 and w[1] == node]
        assert len(loads) == 1, node
        assert loads[0][-1] == "sky130_fd_sc_hd__buf_1"


# D_COSIM VECTORS
def test_cosim_vectors_match_the_wrapper(vvp):
    lines = sequencer_netlist(vvp)
    rtl_line = [line for line in lines if line.startswith("aseq ")][0]
    assert len(vector(rtl_line, 0)) == 10 + 16 + 16
    assert len(vector(rtl_line, 1)) == 20 + 16 + 16
    assert vector(rtl_line, 1)[0] == "seq_q_a3"
    assert vector(rtl_line, 1)[19] == "seq_q_fail"
    assert len(OUTPUT_NODES) == len(set(OUTPUT_NODES))


def test_wrapper_ports_fit_the_shim(vvp):
    # The Icarus shim holds a port in one 32-bit word.
    text = RTL.read_text()
    wrapper = text[text.index("module morkey_seq_cosim"):]
    ports = re.findall(r"(input|output)\s+logic\s+\[(\d+):0\]", wrapper)
    widths = {"input": 0, "output": 0}
    for direction, msb in ports:
        assert int(msb) < 32
        widths[direction] += int(msb) + 1
    assert widths == {"input": len(INPUT_NODES), "output": len(OUTPUT_NODES)}


def test_levels_follow_the_supply_parameter(vvp):
    text = "\n".join(sequencer_netlist(vvp))
    assert "in_low={0.5*vdd}" in text and "out_high={vdd}" in text
    text = "\n".join(sequencer_netlist(vvp, vdd=1.62))
    assert "in_low=0.81" in text and "out_high=1.62" in text


def test_drive_override(vvp):
    lines = sequencer_netlist(vvp, drive={"wl_en": "buf_8"})
    assert any(line.startswith("xseq_drv_wl_en ")
               and line.endswith("sky130_fd_sc_hd__buf_8") for line in lines)
    with pytest.raises(ValueError):
        sequencer_netlist(vvp, drive={"dout3": "buf_8"})
    with pytest.raises(ValueError):
        sequencer_netlist(vvp, drive={"pass": "buf_8"})
    with pytest.raises(ValueError):
        sequencer_netlist(vvp, drive={"sae": "inv_8"})


# BAD INPUTS
def test_missing_vvp_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sequencer_netlist(tmp_path / "missing.vvp")


def test_directory_is_not_a_vvp(tmp_path):
    with pytest.raises(FileNotFoundError):
        sequencer_netlist(tmp_path)


def test_garbled_vvp_fails(tmp_path):
    path = tmp_path / "garbled.vvp"
    path.write_text("this is not a compiled design\n")
    with pytest.raises(ValueError):
        sequencer_netlist(path)


def test_vvp_with_another_top_fails(tmp_path):
    path = tmp_path / "core.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "morkey_seq",
                    "-o", str(path), str(RTL)], check=True)
    with pytest.raises(ValueError):
        sequencer_netlist(path)


# PATHS WITH CAPITALS
def model_path(lines):
    card = next(line for line in lines if "d_cosim" in line)
    return re.search(r'sim_args=\["([^"]*)"\]', card).group(1)


def test_a_path_with_capitals_needs_the_decks_folder(vvp, tmp_path):
    capitals = tmp_path / "Build" / "morkey_seq.vvp"
    capitals.parent.mkdir()
    capitals.write_bytes(vvp.read_bytes())
    # ngspice would fold the path of the .model card and open build/ in its place
    with pytest.raises(ValueError, match="folder"):
        sequencer_netlist(capitals)
    folder = tmp_path / "Run"
    lines = sequencer_netlist(capitals, folder=folder)
    assert model_path(lines) == "morkey_seq.vvp"
    assert (folder / "morkey_seq.vvp").read_bytes() == vvp.read_bytes()
    assert model_path(sequencer_netlist(vvp)) == str(vvp.resolve())
