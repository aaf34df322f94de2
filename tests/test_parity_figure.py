import pytest

from morkey import spice

BENCH = spice.ROOT / "benches/bias_startup.sp"
CELLS = ("0_0", "15_0", "0_15", "15_15")
BUSES = {"sel_bl": (0.148, 0.134), "sel_blb": (0.134, 0.148), "unbiased": (0.134, 0.134)}
FIGURES = ("stored_even_mv", "stored_odd_mv", "stored_parity_error_mv")


def parity_lines():
    """The bench's own column-parity section, from its heading to the next blank line."""
    lines = BENCH.read_text().splitlines()
    start = lines.index("* COLUMN PARITY")
    end = lines.index("", start)
    return lines[start:end]


def figures(folder, errors_mv, drop=None):
    """Runs the parity lines on levels where each cell stores the bus difference plus the error
    given for it, in mV, by (cell, pass)."""
    inputs = []
    for name, (bl, blb) in BUSES.items():
        inputs += [f"bias_bl_{name}_settled {bl}", f"bias_blb_{name}_settled {blb}"]
        for cell in CELLS:
            error = errors_mv.get((cell, name), 0.0) * 1e-3
            inputs += [f"q_{cell}_{name} {0.2 + bl - blb + error:.7f}", f"qb_{cell}_{name} 0.2"]
    deck = ["* parity figures on known levels", "v1 a 0 1", "r1 a 0 1k", ".tran 1n 10n"]
    deck += [f".meas tran {name} param='{value}'" for name, value in (line.split() for line in inputs)
             if name != drop]
    deck += parity_lines() + [".control", "set num_threads=1", "run", ".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder, "parity")
    found = spice.values(log)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise spice.SimulationError(f"no {', '.join(missing)}")
    return [found[name] for name in FIGURES]


def test_each_parity_takes_its_own_cells_and_the_centre_of_the_enrollment_passes(tmp_path):
    errors = {("0_0", "unbiased"): 0.4, ("0_15", "sel_bl"): 1.0, ("0_15", "sel_blb"): 0.2,
              ("15_15", "unbiased"): -0.5}
    even, odd, worst = figures(tmp_path, errors)
    assert even == pytest.approx(0.4, abs=1e-4)
    assert odd == pytest.approx(0.6, abs=1e-4)
    assert worst == pytest.approx(0.6, abs=1e-4)


def test_the_larger_parity_wins_in_either_order(tmp_path):
    even, odd, worst = figures(tmp_path, {("15_0", "unbiased"): -0.9, ("15_15", "unbiased"): 0.6})
    assert (even, odd, worst) == pytest.approx((0.9, 0.6, 0.9), abs=1e-4)


def test_an_error_that_scales_with_the_bias_drops_out(tmp_path):
    errors = {(cell, "sel_bl"): 0.3 for cell in CELLS} | {(cell, "sel_blb"): -0.3 for cell in CELLS}
    assert figures(tmp_path, errors) == pytest.approx([0, 0, 0], abs=1e-4)


def test_a_missing_level_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        figures(tmp_path, {}, drop="qb_15_15_sel_blb")
