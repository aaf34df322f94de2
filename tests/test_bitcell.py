import numpy as np
import pytest

from morkey import bias_equivalent, kit, spice

CELL = spice.ROOT / "spice/morkey_bitcell.spice"
BITLINE_V = 0.13
STOP_NS = 200


def plate_top(cell):
    """The net on the top plate of q's capacitor in cell, which the plate's own mismatch couples to."""
    for line in CELL.read_text().splitlines():
        words = line.split()
        if words and words[0] == "xcap_q":
            return {"vss": "0", "vdda": "vdda", "qb": f"{cell}.qb"}[words[1].lower()]
    raise AssertionError("the bitcell has no xcap_q")


def device_size(name):
    for line in CELL.read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            size = dict(word.split("=") for word in words[6:] if "=" in word)
            return float(size["w"]), float(size["l"])
    raise AssertionError(f"the bitcell has no {name}")


def plate_sigma_ff():
    """Sigma of one node plate, 2.8 % of C over sqrt(W L), with the kit's 2.0 fF/um^2 and its
    0.15 um growth of each side."""
    for line in CELL.read_text().splitlines():
        words = line.split()
        if words and words[0] == "xcap_q":
            size = dict(word.split("=") for word in words[4:])
            width, length = float(size["w"]) + 0.15, float(size["l"]) + 0.15
            return 0.028 / np.sqrt(width * length) * 2.0 * width * length
    raise AssertionError("the bitcell has no xcap_q")


def lane_deck(lanes, offsets_mv):
    """Matched cells on a ladder of forced offsets for each lane of (cell subcircuit, BL level,
    BLB level), with the word line and rail of ladder_deck."""
    forced = bias_equivalent.forced_bitcell(CELL.read_text())
    lines = ["* pull-up weight and bias gain", *kit.section("tt"), f".include {CELL}", forced,
             bias_equivalent.pair_bitcell(forced, "pullup"),
             "vwl wl 0 pwl(0 1.8 20n 1.8 45n 0)",
             "vrail vdda 0 pwl(0 0 60n 0 135n 1.8)"]
    for lane, (subcircuit, bl, blb) in enumerate(lanes):
        lines += [f"vbl_{lane} bl_{lane} 0 {bl}", f"vblb_{lane} blb_{lane} 0 {blb}"]
        for step, offset in enumerate(offsets_mv):
            lines.append(f"xcell_{lane}_{step} bl_{lane} blb_{lane} wl vdda 0 {subcircuit} vx={offset * 1e-3:.6f}")
    return "\n".join(lines + final_reads(len(lanes), len(offsets_mv)))


def final_reads(lanes, steps):
    """Control lines that run the deck and print each cell's q less qb at its end."""
    lines = [".control", "set num_threads=1", f"tran 0.1n {STOP_NS}n"]
    for lane in range(lanes):
        for step in range(steps):
            lines.append(f"print v(xcell_{lane}_{step}.q)[length(time)-1] - v(xcell_{lane}_{step}.qb)[length(time)-1]")
    return lines + [".endc", ".end", ""]


def ladder_deck(lanes, offsets_mv):
    """Matched cells on a ladder of forced offsets for each lane of (top net, extra capacitance
    from q to it), where a top net of None is the plate's own. The bitlines are held while the word line closes, then the rail ramps as
    in the macro."""
    lines = ["* capacitor mismatch against the flip point", *kit.section("tt"), f".include {CELL}",
             bias_equivalent.forced_bitcell(CELL.read_text()),
             f"vbitline bitline 0 {BITLINE_V}",
             "vwl wl 0 pwl(0 1.8 20n 1.8 45n 0)",
             "vrail vdda 0 pwl(0 0 60n 0 135n 1.8)"]
    for lane, (net, extra_ff) in enumerate(lanes):
        for step, offset in enumerate(offsets_mv):
            cell = f"xcell_{lane}_{step}"
            lines.append(f"{cell} bitline bitline wl vdda 0 morkey_bitcell_forced vx={offset * 1e-3:.6f}")
            if extra_ff:
                lines.append(f"cextra_{lane}_{step} {cell}.q {net or plate_top(cell)} {extra_ff:.5f}f")
    return "\n".join(lines + final_reads(len(lanes), len(offsets_mv)))


def read_flips(log, lanes, offsets_mv):
    """The flip point of each lane, between the two ladder steps where the read changes."""
    reads = []
    for line in log.splitlines():
        if "v(xcell_" in line and "=" in line:
            reads.append(float(line.split("=")[1]))
    if len(reads) != len(lanes) * len(offsets_mv):
        raise spice.SimulationError(f"{len(reads)} reads for {len(lanes) * len(offsets_mv)} cells")
    flips = []
    for lane in range(len(lanes)):
        signs = np.sign(reads[lane * len(offsets_mv):(lane + 1) * len(offsets_mv)])
        changes = np.flatnonzero(np.diff(signs))
        if len(changes) != 1 or np.any(signs == 0):
            raise spice.SimulationError(f"lane {lane} does not flip once on the ladder: {signs}")
        flips.append((offsets_mv[changes[0]] + offsets_mv[changes[0] + 1]) / 2)
    return np.array(flips)


def flip_points(folder, lanes):
    """Coarse ladder over +/-40 mV, then a fine one of 0.02 mV steps about each lane's flip."""
    coarse = np.linspace(-40, 40, 81)
    first = read_flips(spice.run(ladder_deck(lanes, coarse), folder, "coarse"), lanes, coarse)
    fine = []
    for lane, centre in zip(lanes, first):
        steps = centre + np.linspace(-0.6, 0.6, 61)
        fine.append(read_flips(spice.run(ladder_deck([lane], steps), folder, f"fine_{len(fine)}"),
                               [lane], steps)[0])
    return np.array(fine)


def test_plate_mismatch_keeps_the_cell_offset_inside_its_budget(tmp_path):
    sigma_ff = plate_sigma_ff()
    flips = flip_points(tmp_path, [(None, 0.0), (None, sigma_ff), ("vdda", sigma_ff), ("vdda", 3 * sigma_ff)])
    shift = flips[1] - flips[0]
    supply_shift = flips[2] - flips[0]
    pairs = np.hypot(kit.pelgrom_sigma_mv("nfet", *device_size("xpd_q")),
                     0.2 * kit.pelgrom_sigma_mv("pfet", *device_size("xpu_q")))
    drawn = np.sqrt(2) * pairs
    with_plates = np.sqrt(drawn ** 2 + 2 * shift ** 2)
    print(f"plate sigma {sigma_ff:.4f} fF: flip point {flips[0]:+.2f} mV, shifted by {shift:+.2f} mV "
          f"on the plate's own top net and by {supply_shift:+.2f} mV on VDDA (three sigmas: "
          f"{flips[3] - flips[0]:+.2f} mV); cell offset sigma {drawn:.2f} mV from the transistors, "
          f"{with_plates:.2f} mV with both plates")

    # the ladder sees a step of C on a supply: three sigmas move the flip point about three times as far
    assert 2 * abs(supply_shift) < abs(flips[3] - flips[0]) < 4 * abs(supply_shift)
    assert abs(supply_shift) > 0.1

    # a capacitor between q and qb looks the same from either node
    assert abs(shift) < 0.3 * abs(supply_shift)
    assert with_plates <= 52


def test_the_pull_downs_carry_the_decision(tmp_path):
    stored_mv = 14.0
    lanes = [("morkey_bitcell_forced", BITLINE_V, BITLINE_V), ("morkey_bitcell_pullup", BITLINE_V, BITLINE_V),
             ("morkey_bitcell_forced", BITLINE_V + stored_mv / 2000, BITLINE_V - stored_mv / 2000)]
    coarse = np.linspace(-40, 40, 81)
    first = read_flips(spice.run(lane_deck(lanes, coarse), tmp_path, "lanes"), lanes, coarse)
    flips = []
    for index, (lane, centre) in enumerate(zip(lanes, first)):
        steps = centre + np.linspace(-0.6, 0.6, 61)
        flips.append(read_flips(spice.run(lane_deck([lane], steps), tmp_path, f"lane_{index}"), [lane], steps)[0])
    plain, pullup, biased = flips
    weight = (plain - pullup) / (1000 * bias_equivalent.PAIR_FORCE)
    gain = (plain - biased) / stored_mv
    print(f"flip point {plain:+.2f} mV, pull-up weight {weight:.3f}, bias gain {gain:.3f}")

    # a bias towards BL and a stronger BL-side pull-up both move the cell towards a one
    assert 0 < weight < 0.34
    assert 0.8 < gain < 1.4


def test_plate_sigma_follows_the_netlist_size():
    # 1.0 x 1.3 um plates: 2.8 % / sqrt(1.15 x 1.45) of 3.335 fF
    assert plate_sigma_ff() == pytest.approx(0.028 / np.sqrt(1.15 * 1.45) * 3.335, rel=1e-3)


def test_a_ladder_that_never_flips_fails():
    offsets = np.linspace(-1, 1, 3)
    log = "\n".join(f"v(xcell_0_{step}.q)[length(time)-1] - v(xcell_0_{step}.qb)[length(time)-1] = 1.7"
                    for step in range(3))
    with pytest.raises(spice.SimulationError):
        read_flips(log, [0.0], offsets)
    with pytest.raises(spice.SimulationError):
        read_flips(log.splitlines()[0], [0.0], offsets)
