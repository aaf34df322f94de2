#!/usr/bin/env python3
"""Draws the Morkey array with its pass row; device sizes come from the block netlists."""
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROWS = 16
COLUMNS = 16

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "capm": (89, 44), "met4": (71, 20),
}
LABELS = {"met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16))}

# LOGIC RULES (um)
CUT = 0.17            # licon and mcon
VIA = 0.15
VIA2 = 0.2            # via2 and via3
GATE_CUT = 0.055      # licon to gate
DIFF_END = 0.06       # diff beyond a licon at a contact row
ENDCAP = 0.13
DIFF_SPACE = 0.27
MCON_SPACE = 0.19
NWELL_PDIFF = 0.18
NWELL_NDIFF = 0.34
IMPLANT = 0.125
TAP = 0.41            # square tap with 0.12 around its licon
TRACK = 0.14          # met1 track of the cross-coupling

# MIM RULES (um)
# Magic keeps metal 3 of another plate 1.34 um from a capm edge, and the kit's deck keeps bottom
# plates (capm grown by 0.14) 1.2 um apart, so each capm edge stays 0.75 um from every cell edge
# and from the axis.
CAP_MARGIN = 0.75
CAP_RING = 0.14       # metal 3 around capm
CAP_VIA_SPACE = 0.2   # via2 cut to capm; Magic measures from its larger via2 tile
CAP_UNRELATED = 1.34
PLATE_CROSS = 0.6     # smallest half width of the zone between the pull-ups
STRAP = 0.33          # metal 4 strap over a via3
MET4_SPACE = 0.3
WORDLINE_NARROW = 0.15  # word line between the access gates
WORDLINE_TRIM = 0.1     # overlap of qb's word-line finger
WORDLINE_LIFT = 0.4   # keeps the upper crossing track 0.5 um from the word line


def device_sizes(path, names):
    sizes = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in names:
            found = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
            sizes[fields[0].lower()] = (float(found["w"]), float(found["l"]))
    missing = set(names) - set(sizes)
    if missing:
        raise SystemExit(f"{path}: no size for {', '.join(sorted(missing))}")
    return sizes


def read_sizes():
    cell = device_sizes(ROOT / "spice/morkey_bitcell.spice",
                        ["xpd_q", "xpd_qb", "xpu_q", "xpu_qb", "xax_q", "xax_qb", "xcap_q", "xcap_qb"])
    passes = device_sizes(ROOT / "spice/morkey_bitline_pass.spice", ["xpass_bl", "xpass_blb"])
    for left, right in (("xpd_q", "xpd_qb"), ("xpu_q", "xpu_qb"), ("xax_q", "xax_qb"), ("xcap_q", "xcap_qb")):
        if cell[left] != cell[right]:
            raise SystemExit(f"{left} and {right} differ, and the cell is drawn symmetric")
    if passes["xpass_bl"] != passes["xpass_blb"]:
        raise SystemExit("the two pass devices differ, and the pair is drawn symmetric")
    return {"pd": cell["xpd_q"], "pu": cell["xpu_q"], "ax": cell["xax_q"], "cap": cell["xcap_q"],
            "pass": passes["xpass_bl"]}


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pair(self, layer, x0, y0, x1, y1):
        """A box and its mirror image about x = 0."""
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, -x0, y0, -x1, y1)

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        for purpose in LABELS[layer]:
            index = self.layout.layer(*purpose)
            self.cell.shapes(index).insert(db.DText(text, db.DTrans(x, y)))
        pin = self.layout.layer(*LABELS[layer][1])
        self.cell.shapes(pin).insert(db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))


def snap(value):
    return round(value * 200) / 200


def device_half_width(sizes, cross):
    (pd_w, _), (pu_w, _), (ax_w, _) = sizes["pd"], sizes["pu"], sizes["ax"]
    ndiff_inner = -cross - pu_w - NWELL_PDIFF - NWELL_NDIFF
    return -min(ndiff_inner - pd_w - ENDCAP - 0.105, ndiff_inner - max(pd_w, ax_w) - DIFF_SPACE / 2)


def bitcell_geometry(sizes):
    """Cell outline and the positions that the array and the pass row line up with."""
    (pd_w, pd_l), (pu_w, pu_l), (ax_w, ax_l) = sizes["pd"], sizes["pu"], sizes["ax"]
    cap_w, cap_l = sizes["cap"]
    g = {}

    # The zone between the pull-ups widens until a plate fits over each half of the cell.
    half = snap(2 * CAP_MARGIN + cap_w + 0.0049)
    cross = PLATE_CROSS + max(0.0, half - device_half_width(sizes, PLATE_CROSS))
    g["cross"] = snap(cross + 0.0049)
    g["pdiff_inner"] = -g["cross"]
    g["pdiff_outer"] = -g["cross"] - pu_w
    g["ndiff_inner"] = g["pdiff_outer"] - NWELL_PDIFF - NWELL_NDIFF
    g["column_x"] = g["ndiff_inner"] - min(pd_w, ax_w) / 2
    g["half_width"] = snap(device_half_width(sizes, g["cross"]) + 0.0049)
    g["gate_top"] = 0.135 + DIFF_END + CUT + GATE_CUT + pu_l
    g["wordline"] = (g["gate_top"] + 0.36 + WORDLINE_LIFT, g["gate_top"] + 0.36 + WORDLINE_LIFT + ax_l)
    g["height"] = g["wordline"][1] + GATE_CUT + CUT + DIFF_END + DIFF_SPACE / 2
    g["vdda_rail"] = 0.135 + DIFF_END + CUT / 2
    g["vss_rail"] = g["gate_top"] - pd_l - GATE_CUT - CUT - DIFF_END - DIFF_SPACE - TAP / 2

    # PLATES
    # capm of the q plate, with its via2 to the node above it. The plate's metal 3 reaches below
    # and above the capm, where the two top plate straps land on the other node, one under the
    # capms and one over them. The capms sit midway between the heights that leave room for
    # both landings beside Magic's spacing to the plates of the facing rows.
    low_bottom = (CAP_UNRELATED + STRAP + MET4_SPACE) / 2
    high_bottom = g["height"] - cap_l - (CAP_UNRELATED + STRAP + MET4_SPACE) / 2
    bottom = snap((low_bottom + high_bottom) / 2)
    g["cap"] = (-CAP_MARGIN - cap_w, bottom, -CAP_MARGIN, bottom + cap_l)
    g["plate_via"] = (-CAP_MARGIN - cap_w / 2, bottom + cap_l + CAP_VIA_SPACE + VIA2 / 2)
    low_slack = bottom - MET4_SPACE - STRAP - max(CAP_UNRELATED - bottom, DIFF_SPACE / 2 + 0.015)
    g["landing"] = (snap(bottom - MET4_SPACE - STRAP / 2 - low_slack / 2),
                    snap(bottom + cap_l + MET4_SPACE + STRAP / 2 + low_slack / 2))
    g["plate_bottom"] = g["landing"][0] - STRAP / 2
    g["plate_top"] = g["landing"][1] + STRAP / 2
    assert g["half_width"] >= 2 * CAP_MARGIN + cap_w - 1e-9, "plates do not fit across the cell"
    assert low_slack >= -1e-9, "no room for the strap landings"
    assert g["plate_via"][1] + VIA2 / 2 + 0.065 <= g["plate_top"] + 1e-9, "plate via above its plate"
    above = 2 * g["height"] - g["cap"][3] - g["plate_top"]
    below = g["cap"][1] + g["plate_bottom"]
    for name, gap in (("upper", above), ("lower", below)):
        assert gap >= CAP_UNRELATED - 1e-9, f"plate of the {name} facing row {gap:.3f} um away"
    return g


def draw_bitcell(layout, sizes):
    """Left half (q side) drawn as a mirror pair, then the cross-coupling, whose crossing point
    alone is not mirrored."""
    (pd_w, pd_l), (pu_w, pu_l), (ax_w, ax_l) = sizes["pd"], sizes["pu"], sizes["ax"]
    g = bitcell_geometry(sizes)
    d = Drawing(layout, "morkey_bitcell")
    half, height, gate_top = g["half_width"], g["height"], g["gate_top"]
    wl_bottom, wl_top = g["wordline"]
    x_n = g["column_x"]
    x_p = g["pdiff_outer"] + pu_w / 2

    # ROWS OF CONTACTS (y centres)
    y_vdda = g["vdda_rail"]
    y_q = gate_top + GATE_CUT + CUT / 2
    y_vss = gate_top - pd_l - GATE_CUT - CUT / 2
    y_bl = wl_top + GATE_CUT + CUT / 2
    ndiff_bottom = y_vss - CUT / 2 - DIFF_END
    y_ptap = g["vss_rail"]
    assert y_ptap - TAP / 2 + 0.09 >= y_vdda + CUT / 2 + 0.03 + 0.14, "rails collide"
    assert 2 * (height - gate_top - 0.285 - NWELL_PDIFF) >= 1.27, "n-wells of facing rows too close"

    # WELL AND IMPLANTS
    pdiff_top = gate_top + 0.285
    d.box("nwell", g["pdiff_outer"] - NWELL_PDIFF, -NWELL_PDIFF, -g["pdiff_outer"] + NWELL_PDIFF,
          pdiff_top + NWELL_PDIFF)
    d.pair("psdm", g["pdiff_outer"] - IMPLANT, 0, g["pdiff_inner"] + IMPLANT, pdiff_top + IMPLANT)
    implant_edge = ndiff_bottom - 0.135
    d.pair("nsdm", -half, implant_edge, g["ndiff_inner"] + IMPLANT, height)
    d.pair("psdm", -half, y_ptap - TAP / 2 - IMPLANT, g["pdiff_outer"] - IMPLANT, implant_edge)
    d.box("nsdm", -TAP / 2 - IMPLANT, -IMPLANT, TAP / 2 + IMPLANT, TAP + 0.08 + IMPLANT)

    # DIFFUSION AND TAPS
    # The pull-down's extra width must overhang its gate by 0.25 um like the rest of its drain.
    q_row_split = gate_top + 0.25
    assert q_row_split <= wl_bottom - 0.075
    d.pair("diff", g["ndiff_inner"] - pd_w, ndiff_bottom, g["ndiff_inner"], q_row_split)
    d.pair("diff", g["ndiff_inner"] - ax_w, q_row_split, g["ndiff_inner"], height - DIFF_SPACE / 2)
    d.pair("diff", g["pdiff_outer"], 0.135, g["pdiff_inner"], pdiff_top)
    d.pair("tap", x_n - TAP / 2, y_ptap - TAP / 2, x_n + TAP / 2, y_ptap + TAP / 2)
    d.box("tap", -TAP / 2, 0, TAP / 2, TAP + 0.08)

    # CROSS-COUPLING TRACKS
    # Each node crosses the axis twice, once on li and once on metal 1: q on li at the node row
    # and on metal 1 at the lower track, qb the other way round. Both reach the opposite gate
    # tab, which sits between the tracks, and both come down from their node rows on li at the
    # same distance from the axis.
    tab_x = 0.26
    outer_x = tab_x + 0.42
    y_tab = y_q - CUT / 2 - 0.17 - CUT / 2
    y_low = y_ptap + CUT / 2 + 0.03 + 0.14 + 0.115
    assert y_tab - 0.115 - 0.14 >= y_low + TRACK / 2, "tabs too near the lower track"
    assert y_tab - CUT / 2 - 0.17 >= y_low + CUT / 2, "tab li too near the lower track"
    assert y_q - TRACK / 2 - 0.14 >= y_tab + 0.115, "tabs too near the upper track"
    assert y_tab + CUT / 2 + 0.08 <= gate_top, "tab beyond its gate"
    assert outer_x + CUT / 2 <= g["cross"] - 0.05, "crossing zone too narrow"

    # POLY
    # Each gate line runs from the pull-down across the pull-up and ends in a contact tab
    # inside the cross-coupling zone.
    # Between the access gates the word line narrows to its lower edge, away from the metal 4
    # strap of q, which crosses the cell over it and would couple q alone to the word line.
    wl_inner = g["ndiff_inner"] + ENDCAP
    d.pair("poly", -half, wl_bottom, wl_inner, wl_top)
    d.box("poly", wl_inner, wl_bottom, -wl_inner, wl_bottom + WORDLINE_NARROW)
    d.pair("poly", g["ndiff_inner"] - pd_w - ENDCAP, gate_top - pd_l, g["pdiff_outer"], gate_top)
    d.pair("poly", g["pdiff_outer"] - ENDCAP, gate_top - pu_l, g["pdiff_inner"] + ENDCAP, gate_top)
    d.pair("poly", g["pdiff_inner"] + ENDCAP, y_tab - CUT / 2 - 0.08, -tab_x + CUT / 2 + 0.05, gate_top)
    d.box("npc", g["pdiff_inner"] + ENDCAP, y_tab - CUT / 2 - 0.1, -g["pdiff_inner"] - ENDCAP,
          y_tab + CUT / 2 + 0.1)

    # CONTACTS
    for y in (y_bl, y_q, y_vss):
        d.cut("licon", x_n, y)
        d.cut("licon", -x_n, y)
    for y in (y_q, y_vdda):
        d.cut("licon", x_p, y)
        d.cut("licon", -x_p, y)
    d.cut("licon", x_n, y_ptap)
    d.cut("licon", -x_n, y_ptap)
    d.cut("licon", 0, y_vdda)
    d.cut("licon", tab_x, y_tab)
    d.cut("licon", -tab_x, y_tab)

    # BITLINE CONTACTS
    d.pair("li", x_n - 0.165, y_bl - 0.095, x_n + 0.165, y_bl + 0.095)
    d.cut("mcon", x_n, y_bl)
    d.cut("mcon", -x_n, y_bl)
    d.pair("met1", x_n - 0.16, y_bl - 0.16, x_n + 0.16, y_bl + 0.16)
    d.cut("via", x_n, y_bl, VIA)
    d.cut("via", -x_n, y_bl, VIA)
    d.pair("met2", x_n - 0.15, 0, x_n + 0.15, height)

    # SUPPLY RAILS
    d.pair("li", x_n - CUT / 2, y_ptap - CUT / 2 - 0.08, x_n + CUT / 2, y_vss + CUT / 2 + 0.08)
    d.cut("mcon", x_n, y_ptap)
    d.cut("mcon", -x_n, y_ptap)
    # The VSS rail dips toward the VDDA rail between the pull-ups, away from the lower crossing
    # track, whose metal 1 belongs to q alone and would otherwise load q more than qb.
    y_dip = y_vdda + CUT / 2 + 0.03 + 0.14 + 0.115
    dip_x = g["pdiff_outer"] - 0.325
    d.pair("met1", -half, y_ptap - CUT / 2 - 0.03, dip_x, y_ptap + CUT / 2 + 0.03)
    d.pair("met1", dip_x - 0.115, y_dip - 0.115, dip_x + 0.115, y_ptap + CUT / 2 + 0.03)
    d.box("met1", dip_x, y_dip - 0.115, -dip_x, y_dip + 0.115)
    d.box("li", x_p - CUT / 2 - 0.08, y_vdda - CUT / 2, -x_p + CUT / 2 + 0.08, y_vdda + CUT / 2)
    for x in (x_p, 0, -x_p):
        d.cut("mcon", x, y_vdda)
    d.box("met1", -half, y_vdda - CUT / 2 - 0.03, half, y_vdda + CUT / 2 + 0.03)

    # NODE ROWS AND OUTER DROPS (mirrored)
    d.pair("li", x_n - CUT / 2 - 0.08, y_q - CUT / 2, -outer_x - CUT / 2, y_q + CUT / 2)
    d.pair("li", -outer_x - CUT / 2, y_low - CUT / 2, -outer_x + CUT / 2, y_q + CUT / 2)
    d.pair("li", -tab_x - 0.165, y_tab - CUT / 2, -tab_x + 0.165, y_tab + CUT / 2)
    d.cut("mcon", tab_x, y_tab)
    d.cut("mcon", -tab_x, y_tab)
    d.pair("met1", -tab_x - 0.145, y_tab - 0.115, -tab_x + 0.145, y_tab + 0.115)

    # q: li across at the node row to the right tab, metal 1 back along the lower track
    d.box("li", -outer_x, y_q - CUT / 2, tab_x + CUT / 2, y_q + CUT / 2)
    d.box("li", tab_x - CUT / 2, y_tab, tab_x + CUT / 2, y_q)
    d.cut("mcon", -outer_x, y_low)
    d.box("met1", -outer_x - 0.145, y_low - 0.115, -outer_x + 0.145, y_low + 0.115)
    d.box("met1", -outer_x, y_low - TRACK / 2, tab_x + TRACK / 2, y_low + TRACK / 2)
    d.box("met1", tab_x - TRACK / 2, y_low - TRACK / 2, tab_x + TRACK / 2, y_tab)

    # qb: metal 1 across at the node row to the left tab, li back along the lower track
    d.cut("mcon", outer_x, y_q)
    d.box("met1", outer_x - 0.145, y_q - 0.115, outer_x + 0.145, y_q + 0.115)
    d.box("met1", -tab_x - TRACK / 2, y_q - TRACK / 2, outer_x, y_q + TRACK / 2)
    d.box("met1", -tab_x - TRACK / 2, y_tab, -tab_x + TRACK / 2, y_q + TRACK / 2)
    d.box("li", -tab_x - CUT / 2, y_low - CUT / 2, outer_x + CUT / 2, y_low + CUT / 2)
    d.box("li", -tab_x - CUT / 2, y_low, -tab_x + CUT / 2, y_tab)
    # q's li crossing at the node row and its metal 4 strap lie nearer the word line than
    # anything of qb, so qb's metal 1 track rises to just over the word line's lower edge, which
    # brings the two nodes within 1.5 aF of word-line capacitance in the array (single cell: q
    # 69.1 aF, qb 71.3 aF; the neighbours add about 2 aF to q).
    d.box("met1", -tab_x - TRACK / 2, y_q, -tab_x + TRACK / 2, wl_bottom + WORDLINE_TRIM)

    # NODE PLATES (mirrored)
    # Each node rises on its own side to the metal 3 bottom plate of its MIM capacitor.
    cap_x0, cap_y0, cap_x1, cap_y1 = g["cap"]
    via_x, via_y = g["plate_via"]
    d.pair("capm", cap_x0, cap_y0, cap_x1, cap_y1)
    d.pair("met3", cap_x0 - CAP_RING, g["plate_bottom"], cap_x1 + CAP_RING, g["plate_top"])
    d.cut("mcon", via_x, y_q)
    d.cut("mcon", -via_x, y_q)
    d.pair("met1", via_x - 0.16, y_q - 0.16, via_x + 0.16, y_q + 0.16)
    d.cut("via", via_x, y_q, VIA)
    d.cut("via", -via_x, y_q, VIA)
    d.pair("met2", via_x - 0.14, y_q - 0.16, via_x + 0.14, via_y + 0.185)
    d.cut("via2", via_x, via_y, VIA2)
    d.cut("via2", -via_x, via_y, VIA2)
    columns = [(cap_x0 + cap_x1) / 2 + offset for offset in (-0.2, 0.2)]
    rows = int((cap_y1 - cap_y0 - 2 * 0.14 + 0.2) // 0.4)
    first = (cap_y0 + cap_y1) / 2 - (rows - 1) * 0.2
    for x in columns:
        for index in range(rows):
            d.cut("via3", x, first + 0.4 * index, VIA2)
            d.cut("via3", -x, first + 0.4 * index, VIA2)

    # TOP PLATE STRAPS
    # A metal 4 strap cannot cross the axis and stay mirror-symmetric, so q's top plate (on qb)
    # runs under the capms to a via3 on qb's plate, and qb's top plate (on q) runs over them to a
    # via3 on q's plate. Both nodes keep the same layers and landings, at opposite heights.
    y_under, y_over = g["landing"]
    reach = -via_x + STRAP / 2
    d.box("met4", cap_x0, y_under - STRAP / 2, cap_x1, cap_y1)
    d.box("met4", cap_x0, y_under - STRAP / 2, reach, y_under + STRAP / 2)
    d.cut("via3", -via_x, y_under, VIA2)
    d.box("met4", -cap_x1, cap_y0, -cap_x0, y_over + STRAP / 2)
    d.box("met4", -reach, y_over - STRAP / 2, -cap_x0, y_over + STRAP / 2)
    d.cut("via3", via_x, y_over, VIA2)
    return d.cell, g


def pass_rows(length):
    """y of the pass devices' drain contacts, gate top and source contacts below the array."""
    y_drain = -0.55 - DIFF_END - CUT / 2
    gate_top = y_drain - CUT / 2 - GATE_CUT
    return y_drain, gate_top, gate_top - length - GATE_CUT - CUT / 2


def draw_pass_device(layout, width, length, column_x, half, name):
    """The BL side pass device of a column, drain up to the bitline, with the column axis at x = 0."""
    d = Drawing(layout, name)
    left = -half + DIFF_SPACE / 2
    right = left + width
    y_drain, gate_top, y_source = pass_rows(length)
    cuts = max(1, int((width - 0.08 + MCON_SPACE) // (CUT + MCON_SPACE)))
    span = cuts * CUT + (cuts - 1) * MCON_SPACE
    xs = [(left + right - span) / 2 + CUT / 2 + i * (CUT + MCON_SPACE) for i in range(cuts)]
    pad_left = min(xs[0] - CUT / 2 - 0.06, column_x - 0.16)
    pad_right = max(xs[-1] + CUT / 2 + 0.06, column_x + 0.16)

    # DEVICE
    d.box("diff", left, y_source - CUT / 2 - DIFF_END, right, -0.55)
    d.box("nsdm", -half, y_source - CUT / 2 - DIFF_END - IMPLANT, right + IMPLANT, -0.55 + IMPLANT)
    for x in xs:
        for y in (y_drain, y_source):
            d.cut("licon", x, y)
            d.cut("mcon", x, y)

    # DRAIN TO THE BITLINE
    y_via = -0.425
    d.box("li", xs[0] - CUT / 2 - 0.08, y_drain - CUT / 2, xs[-1] + CUT / 2 + 0.08, y_drain + CUT / 2)
    d.box("met1", pad_left, y_drain - CUT / 2 - 0.03, pad_right, y_drain + CUT / 2 + 0.03)
    d.box("met1", column_x - 0.16, y_drain - CUT / 2 - 0.03, column_x + 0.16, y_via + 0.16)
    d.cut("via", column_x, y_via, VIA)
    d.box("met2", column_x - 0.15, y_via - VIA / 2 - 0.085, column_x + 0.15, 0)

    # SOURCE PAD
    d.box("li", xs[0] - CUT / 2 - 0.08, y_source - CUT / 2, xs[-1] + CUT / 2 + 0.08, y_source + CUT / 2)
    d.box("met1", pad_left, y_source - 0.16, pad_right, y_source + 0.16)
    d.cut("via", column_x, y_source, VIA)
    return d.cell


def draw_pass(layout, sizes, column_x, half, devices, name="morkey_bitline_pass"):
    """A device under BL and its mirror image under BLB, the gate line and the stubs to the buses."""
    length = sizes["pass"][1]
    d = Drawing(layout, name)
    d.cell.insert(db.DCellInstArray(devices[0].cell_index(), db.DCplxTrans(0, 0)))
    d.cell.insert(db.DCellInstArray(devices[1].cell_index(), db.DCplxTrans(1, 180, True, 0, 0)))
    y_drain, gate_top, y_source = pass_rows(length)
    d.box("poly", -half, gate_top - length, half, gate_top)

    # BUS STUBS
    # BIAS_BL is the upper bus. The BLB stub crosses it on metal 2 to reach BIAS_BLB, so only
    # the bus side of the pair differs.
    buses = pass_buses(sizes)
    for x, (low, high) in ((column_x, buses["BIAS_BL"]), (-column_x, buses["BIAS_BLB"])):
        y_bus = (low + high) / 2
        d.cut("via", x, y_bus, VIA)
        d.box("met2", x - 0.13, y_bus - VIA / 2 - 0.085, x + 0.13, y_source + VIA / 2 + 0.085)
    return d.cell


def pass_buses(sizes):
    length = sizes["pass"][1]
    y_drain, gate_top, y_source = pass_rows(length)
    upper = (y_source - 0.16 - 0.465, y_source - 0.16 - 0.165)
    lower = (upper[0] - 0.45, upper[0] - 0.15)
    return {"BIAS_BL": upper, "BIAS_BLB": lower, "PASS": gate_top - length / 2}


def poly_contact(d, text, x, y):
    """Poly pad with a metal 1 pin at x, y, for a line that leaves the array on poly."""
    d.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    d.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    d.cut("licon", x, y)
    d.box("li", x - 0.165, y - CUT / 2, x + 0.165, y + CUT / 2)
    d.cut("mcon", x, y)
    d.box("met1", x - 0.2, y - 0.145, x + 0.2, y + 0.145)
    d.label("met1", text, x, y)


def draw_array(layout, sizes):
    cell, g = draw_bitcell(layout, sizes)
    half, height = g["half_width"], g["height"]
    width, length = sizes["pass"]
    device = draw_pass_device(layout, width, length, g["column_x"], half, "morkey_pass_device")
    pass_cell = draw_pass(layout, sizes, g["column_x"], half, (device, device))
    top = Drawing(layout, "morkey_array")
    pitch = 2 * half
    array_width = COLUMNS * pitch

    # TILES
    # Odd rows are mirrored, so facing rows share their rails at one edge and their bitline
    # contacts at the other. Odd columns are mirrored too, so what is left of the crossing's
    # asymmetry has opposite signs in even and odd columns.
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = half + column * pitch
            y = (row + 1) * height if row % 2 else row * height
            angle = 180 if column % 2 else 0
            mirror = (row % 2) != (column % 2)
            top.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, angle, mirror, x, y)))
    for column in range(COLUMNS):
        top.cell.insert(db.DCellInstArray(pass_cell.cell_index(), db.DCplxTrans(half + column * pitch, 0)))

    # WORD LINE PINS
    wl_centre = sum(g["wordline"]) / 2
    for row in range(ROWS):
        y = (row + 1) * height - wl_centre if row % 2 else row * height + wl_centre
        top.box("poly", -0.4, y - (g["wordline"][1] - g["wordline"][0]) / 2, 0, y + (g["wordline"][1] - g["wordline"][0]) / 2)
        poly_contact(top, f"WL{row}", -0.55, y)

    # PASS ROW PINS
    buses = pass_buses(sizes)
    top.box("poly", -0.4, buses["PASS"] - sizes["pass"][1] / 2, 0, buses["PASS"] + sizes["pass"][1] / 2)
    poly_contact(top, "PASS", -0.55, buses["PASS"])
    for name in ("BIAS_BL", "BIAS_BLB"):
        low, high = buses[name]
        top.box("met1", -0.8, low, array_width, high)
        top.label("met1", name, -0.6, (low + high) / 2)

    # BITLINE PINS
    for column in range(COLUMNS):
        x = half + column * pitch
        top.label("met2", f"BL{column}", x + g["column_x"], ROWS * height - 0.3)
        top.label("met2", f"BLB{column}", x - g["column_x"], ROWS * height - 0.3)

    # SUPPLY STRAPS
    # VSS rails run out to a metal 2 strap on the left, VDDA rails to one on the right.
    rails = {"VSS": (g["vss_rail"], -1.3, 0), "VDDA": (g["vdda_rail"], array_width + 1.3, array_width)}
    for name, (offset, strap_x, edge) in rails.items():
        for row in range(ROWS):
            y = (row + 1) * height - offset if row % 2 else row * height + offset
            top.box("met1", strap_x, y - CUT / 2 - 0.03, edge, y + CUT / 2 + 0.03)
            top.box("met1", strap_x - 0.2, y - 0.16, strap_x + 0.2, y + 0.16)
            top.cut("via", strap_x, y, VIA)
        top.box("met2", strap_x - 0.2, 0, strap_x + 0.2, ROWS * height)
        top.label("met2", name, strap_x, ROWS * height / 2)

    # DUMMY BITLINES
    # A metal 2 line beyond each outer column, where the next column's bitline would be, gives
    # BL0 and BLB15 the same neighbour as every other bitline. Each is tied to the nearer strap.
    bitline_x = half + g["column_x"]
    for dummy_x, strap_x in ((-bitline_x, -1.3), (array_width + bitline_x, array_width + 1.3)):
        top.box("met2", dummy_x - 0.15, 0, dummy_x + 0.15, ROWS * height)
        top.box("met2", min(dummy_x, strap_x) - 0.15, ROWS * height - 0.3, max(dummy_x, strap_x) + 0.15,
                ROWS * height)
    return top.cell


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/morkey_array.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_array(layout, read_sizes())
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = top.dbbox()
    print(f"{target}: {box.width():.3f} x {box.height():.3f} um")


if __name__ == "__main__":
    main()
