import pytest

from morkey import bias_equivalent, matched_cell, spice
from morkey.enrollment import typical_header

BLOCKS = ("bitcell", "bitline_pass", "decoder", "switch", "bias", "column")

# Start of the bias lane, 7 mV above its flip point at code 8 and 1.7 mV below it at code 4
STARTS_MV = {8: 24.3, 4: 6.8}

# Bisection of the bl lane in the same deck, 0.375 mV either side of the column's flip point in
# two steps, which resolves it to 0.19 mV as the bias_equivalent bench does. The bias of the
# column must lie within half that bracket plus 0.06 mV, the most that a lane 0.25 mV from its
# flip point adds to the reading (its split grows about 30 % faster than the probes').
BRACKET_MV = 0.375
BRACKET_STEPS = 2
TOLERANCE_MV = 2 * BRACKET_MV / 2 ** BRACKET_STEPS / 2 + 0.06


@pytest.fixture(scope="module")
def columns(tmp_path_factory):
    folder = tmp_path_factory.mktemp("column")
    netlist = folder / "blocks.spice"
    netlist.write_text("\n".join((spice.ROOT / f"spice/morkey_{block}.spice").read_text() for block in BLOCKS))
    netlist_text = netlist.read_text()
    lanes = matched_cell.CORNER_LANES
    found = {}
    for code, start_mv in STARTS_MV.items():
        column = matched_cell.column(typical_header(), netlist, netlist_text, lanes, matched_cell.start_offsets(lanes, start_mv),
                              folder / f"code{code}", "column", code)

        # the bisection scripts of the bench, on the bl lane alone
        centre = column["flip_points"]["bl"]
        with pytest.MonkeyPatch.context() as patch:
            patch.setattr(bias_equivalent, "LANES", [("bl", "bl", 0, None)])
            script = bias_equivalent.search_script({"bl": (centre - BRACKET_MV, centre + BRACKET_MV)}, BRACKET_STEPS)
            log = spice.run(matched_cell.column_deck(typical_header(), netlist, netlist_text, lanes, column["forced_mv"], code,
                                              script=script), folder / f"code{code}", "bisection")
            flip = bias_equivalent.flip_points(log)["bl"]
        column["bisection_bias"] = -flip - column["flip"]
        column["bisection_gain"] = column["bisection_bias"] / column["bus_mv"]
        print(f"code {code}: bus {column['bus_mv']:.3f} mV, column bias {column['bias_bl']:.3f} mV and gain "
              f"{column['bus_gain']:.4f} after {column['transients']} transients, bisection bias "
              f"{column['bisection_bias']:.3f} mV and gain {column['bisection_gain']:.4f}")
        found[code] = column
    return found


@pytest.mark.parametrize("code", sorted(STARTS_MV))
def test_column_bias_agrees_with_the_bisection(columns, code):
    column = columns[code]
    assert column["bias_bl"] == pytest.approx(column["bisection_bias"], abs=TOLERANCE_MV)
    assert max(abs(miss) for miss in column["miss_mv"].values()) <= matched_cell.SETTLED_MV


def test_two_codes_give_one_gain(columns):
    low, high = (columns[code] for code in sorted(STARTS_MV))
    assert high["bus_mv"] > 1.8 * low["bus_mv"]
    # each gain may be out by its own bias tolerance over its own bus difference
    tolerance = TOLERANCE_MV / low["bus_mv"] + TOLERANCE_MV / high["bus_mv"]
    assert low["bus_gain"] == pytest.approx(high["bus_gain"], abs=tolerance)
