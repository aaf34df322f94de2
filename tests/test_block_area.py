import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("block_area", ROOT / "tools/block_area.py")
block_area = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(block_area)

NETLIST = """.subckt sample A B VSS
.param step_l=2.0
* a comment
xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29
+ pd=2.58 ps=2.58
xr A B VSS sky130_fd_pr__res_high_po w=1.4 l={step_l}
xc A B sky130_fd_pr__cap_mim_m3_1 w=10 l=20
.ends sample
"""


def test_footprints_add_up_per_device(tmp_path):
    path = tmp_path / "sample.spice"
    path.write_text(NETLIST)
    found = block_area.devices(path)
    assert found == [("sky130_fd_pr__nfet_01v8", 1.0, 0.5), ("sky130_fd_pr__res_high_po", 1.4, 2.0),
                     ("sky130_fd_pr__cap_mim_m3_1", 10.0, 20.0)]
    total = sum(block_area.footprint(*device) for device in found)
    assert total == pytest.approx(1.58 * 1.0 + 2.2 * 6.4 + 11.0 * 21.0)


@pytest.mark.parametrize("line", [
    "xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 m=2",
    "xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0",
    "xn A B VSS VSS sky130_fd_pr__nfet_01v8 w={missing} l=0.5",
    "xn A B VSS VSS nokit_nfet w=1.0 l=0.5",
])
def test_unread_device_lines_fail(tmp_path, line):
    path = tmp_path / "sample.spice"
    path.write_text(f".subckt sample A B VSS\n{line}\n.ends sample\n")
    with pytest.raises(block_area.AreaError):
        block_area.devices(path)
