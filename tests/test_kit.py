import numpy as np
import pytest

from morkey import kit, spice

DEVICES = """
xn1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.25
xn2 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.25
xp1 d g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
vg g 0 0.9
vd d 0 0.9
vdd vdd 0 1.8
"""
VECTORS = [
    "@m.xn1.msky130_fd_pr__nfet_01v8[delvto]",
    "@m.xn2.msky130_fd_pr__nfet_01v8[delvto]",
    "@m.xp1.msky130_fd_pr__pfet_01v8[delvto]",
]


def delvto(folder, section, seed=11):
    deck = "\n".join([
        f"* delvto under {section}",
        f".lib {spice.MODELS} {section}",
        f".option seed={seed}",
        DEVICES,
        ".control", "set num_threads=1", "op",
        *[f"print {vector}" for vector in VECTORS],
        ".endc", ".end", ""])
    found = spice.values(spice.run(deck, folder, f"delvto_{section}"))
    return np.array(spice.require(found, *VECTORS))


def test_same_die_under_every_section(tmp_path):
    mismatch = {}
    for section in spice.SECTIONS:
        mismatch[section] = delvto(tmp_path, f"{section}_mm") - delvto(tmp_path, section)
        print(section, " ".join(f"{1e3 * value:.5f}" for value in mismatch[section]), "mV")
    assert np.all(np.abs(mismatch["tt"]) > 1e-5)
    for section in spice.SECTIONS:
        assert mismatch[section] == pytest.approx(mismatch["tt"], abs=2e-7)


def test_another_seed_draws_another_die(tmp_path):
    first = delvto(tmp_path, "tt_mm", seed=11)
    second = delvto(tmp_path, "tt_mm", seed=12)
    assert np.all(np.abs(first - second) > 1e-6)


def threshold(folder, section):
    deck = "\n".join([
        f"* thresholds under {section}",
        f".lib {spice.MODELS} {section}",
        "xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "xp dp gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "vgn gn 0 0.9", "vdn dn 0 0.05", "vgp gp 0 -0.9", "vdp dp 0 -0.05",
        ".control", "set num_threads=1", "op",
        "print @m.xn.msky130_fd_pr__nfet_01v8[vth]",
        "print @m.xp.msky130_fd_pr__pfet_01v8[vth]",
        ".endc", ".end", ""])
    found = spice.values(spice.run(deck, folder, f"threshold_{section}"))
    nfet, pfet = spice.require(found, "@m.xn.msky130_fd_pr__nfet_01v8[vth]",
                               "@m.xp.msky130_fd_pr__pfet_01v8[vth]")
    return nfet, abs(pfet)


def test_which_section_is_slow_for_which_device(tmp_path):
    nfet, pfet = {}, {}
    for section in spice.SECTIONS:
        nfet[section], pfet[section] = threshold(tmp_path, section)
        print(f"{section}: nfet {1e3 * nfet[section]:.1f} mV, pfet {1e3 * pfet[section]:.1f} mV")
    assert nfet["ff"] < nfet["tt"] < nfet["ss"]
    assert pfet["ff"] < pfet["tt"] < pfet["ss"]
    # the kit's sf is fast nfet and slow pfet in content, fs the reverse
    assert nfet["sf"] < nfet["tt"] < nfet["fs"]
    assert pfet["fs"] < pfet["tt"] < pfet["sf"]


def drawn_size(prefix):
    """Kind, W and L of the BL-side device of a pair, from the bitcell netlist."""
    for line in (spice.ROOT / "spice/morkey_bitcell.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] == f"x{prefix}_q":
            values = dict(word.split("=") for word in words[6:] if "=" in word)
            return ("pfet" if "pfet" in words[5] else "nfet"), float(values["w"]), float(values["l"])
    raise AssertionError(f"the bitcell has no x{prefix}_q")


def test_bitcell_spread_over_the_array(tmp_path):
    root = spice.ROOT / "spice"
    deck = "\n".join([
        "* delvto over the array",
        f".lib {spice.MODELS} tt_mm",
        ".option seed=1",
        *[f".include {root / name}.spice" for name in ("morkey_bitcell", "morkey_bitline_pass", "morkey_array")],
        "xarray " + " ".join(f"bl{c}" for c in range(16)) + " " + " ".join(f"blb{c}" for c in range(16))
        + " " + " ".join("0" for _ in range(16)) + " 0 0 0 0 0 morkey_array",
        *[f"vbl{c} bl{c} 0 0" for c in range(16)],
        *[f"vblb{c} blb{c} 0 0" for c in range(16)],
        ".control", "set num_threads=1", "op",
        *kit.array_delvto_lines("xarray"),
        ".endc", ".end", ""])
    shifts = kit.read_array_delvto(spice.run(deck, tmp_path, "array_delvto"), "xarray")
    sizes = {prefix: drawn_size(prefix) for prefix in ("pd", "pu", "ax")}
    for prefix, (kind, width, length) in sizes.items():
        drawn = np.concatenate([shifts[f"{prefix}_q"].ravel(), shifts[f"{prefix}_qb"].ravel()])
        expected = kit.pelgrom_sigma_mv(kind, width, length)
        spread = np.std(drawn - np.mean(drawn), ddof=1)
        print(f"{prefix}: sigma {spread:.2f} mV over {drawn.size} devices, kit expression {expected:.2f} mV")
        assert spread == pytest.approx(expected, rel=0.15)
    pulldown = (shifts["pd_q"] - shifts["pd_qb"]).ravel()
    pullup = (shifts["pu_q"] - shifts["pu_qb"]).ravel()
    for weight in (0.2, 1.0):
        sigma = np.std(pulldown + weight * pullup, ddof=1)
        print(f"cell offset sigma with pull-up weight {weight}: {sigma:.1f} mV")
        assert 30 <= sigma <= 52


def flat_array(drop=None, twice=None, plates=False):
    """A flat, extracted-style morkey_array with devices in shuffled order and source and drain
    swapped on every other device."""
    devices = []
    for row in range(16):
        for column in range(16):
            cell = f"xcell_{row}_{column}"
            devices += [
                (("pd_q", row, column), "nfet", f"{cell}_q", f"{cell}_qb", "VSS"),
                (("pd_qb", row, column), "nfet", f"{cell}_qb", f"{cell}_q", "VSS"),
                (("pu_q", row, column), "pfet", f"{cell}_q", f"{cell}_qb", "VDDA"),
                (("pu_qb", row, column), "pfet", f"{cell}_qb", f"{cell}_q", "VDDA"),
                (("ax_q", row, column), "nfet", f"BL{column}", f"WL{row}", f"{cell}_q"),
                (("ax_qb", row, column), "nfet", f"BLB{column}", f"WL{row}", f"{cell}_qb"),
            ]
    devices += [(None, "nfet", f"BL{column}", "PASS", "BIAS_BL") for column in range(16)]
    order = np.random.default_rng(3).permutation(len(devices))
    lines, expected = [".subckt morkey_array BL0 VSS"], {}
    for index, position in enumerate(order):
        key, kind, drain, gate, source = devices[position]
        if key == drop:
            continue
        if index % 2:
            drain, source = source, drain
        bulk = "VDDA" if kind == "pfet" else "VSS"
        lines.append(f"X{index} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w=0.42 l=0.5")
        if key == twice:
            lines.append(f"X{index}b {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w=0.42 l=0.5")
        if key:
            expected[key] = f"x{index}"
    if plates:
        lines += [f"XC{row}_{column}{node} xcell_{row}_{column}_{other} xcell_{row}_{column}_{node} "
                  "sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1"
                  for row in range(16) for column in range(16) for node, other in (("q", "qb"), ("qb", "q"))]
    lines += [f"Cw0 BL0 VSS 1e-15", ".ends"]
    return "\n".join(lines), expected


def test_extracted_devices_map_back_to_their_cells():
    text, expected = flat_array()
    vectors = kit.device_vectors("xmacro.xarray", text)
    assert len(vectors) == 16 * 16 * 6
    for key, name in expected.items():
        kind = "pfet" if key[0].startswith("pu") else "nfet"
        assert vectors[key] == f"@m.xmacro.xarray.{name}.msky130_fd_pr__{kind}_01v8[delvto]"
    assert kit.cell_node("xmacro.xarray", 3, 5, "qb", text) == "v(xmacro.xarray.xcell_3_5_qb)"


def test_schematic_array_keeps_hierarchical_names():
    text = (spice.ROOT / "spice/morkey_array.spice").read_text()
    vectors = kit.device_vectors("xarray", text)
    assert vectors[("ax_qb", 2, 9)] == "@m.xarray.xcell_2_9.xax_qb.msky130_fd_pr__nfet_01v8[delvto]"
    assert kit.cell_node("xarray", 2, 9, "q", text) == "v(xarray.xcell_2_9.q)"


def test_extracted_array_with_a_missing_or_doubled_device_fails():
    text, _ = flat_array(drop=("ax_qb", 4, 4))
    with pytest.raises(spice.SimulationError):
        kit.device_vectors("xarray", text)
    text, _ = flat_array(twice=("pd_q", 0, 7))
    with pytest.raises(spice.SimulationError):
        kit.device_vectors("xarray", text)
    with pytest.raises(spice.SimulationError):
        kit.device_vectors("xarray", "* no array here\n")


def test_node_plates_of_an_extracted_array_are_not_taken_for_devices():
    text, expected = flat_array(plates=True)
    vectors = kit.device_vectors("xarray", text)
    assert len(vectors) == 16 * 16 * 6
    for key, name in expected.items():
        assert f".{name}." in vectors[key]
    assert kit.is_extracted(text)
