"""The puf bench: enrollment at typical, then the unbiased power-up and pattern test at a corner."""
import os
import pathlib
import sys

import numpy as np

from morkey import enrollment, kit, measure, sequence, spice
from morkey.cosim import sequencer_netlist
from morkey.macro import ARRAY, DEFAULT_CODE, close_common_mode, counts, macro_instance, node_probes, reset_starts

PERIOD_NS = sequence.PERIOD_NS
ENROLL, READ_KEY, PATTERN = 0b00, 0b01, 0b10
START_NS = 60.0
CLOCK_SHARPNESS = 10   # tanh(10 sin(wt)) rises from 10 to 90 % in 2.2 / (10 w), 0.35 ns at 100 MHz

# A cell's pull-up pair counts at 0.2 of its pull-down pair: a 20 mV forced offset on one
# pull-up gate was balanced by 3.7 to 4.2 mV on a pull-down gate (single cell, tt, 27 C, 80 ns ramp).
PULLUP_WEIGHT = 0.2

# Clocks of one power-up with its 16 reads and power-down, and of the pattern test. DONE rises
# half a clock after the last power-down clock, so three clocks of margin hold it.
POWER_UP_CLOCKS = sum(sequence.phase_clocks().values()) + 16 * 3 + 2
PATTERN_EXTRA_CLOCKS = 2 * (16 * 2 + 16 * 3)
MARGIN_CLOCKS = 3

SAVED = ["v(sae)", "v(pwr_en)", "v(wl_en)", "v(wl_all)", "v(done)", "v(fail)", "v(xmacro.vdda)", "i(vmacro)",
         *[f"v(dout{column})" for column in range(measure.COLUMNS)]]


def stimulus(command, code, stop_ns):
    """Bench sources: supplies, clock and command pins, each through a source resistance."""
    lines = [
        "vmacro vdd_macro 0 {vdd}",
        "vio vdd 0 {vdd}",
        # A clock with 0.35 ns edges (10 to 90 %) and no corners. A pulse source sets a breakpoint
        # at each of its corners, which doubled the timepoints of a power-up for the same reads.
        f"bclock clock_source 0 v={{vdd}}/2*(1+tanh({CLOCK_SHARPNESS}*sin(2*pi*{1e3 / PERIOD_NS:g}e6"
        f"*(time-{PERIOD_NS / 2 + 0.05:g}e-9))))",
        "rclock clock_source clk 50",
        "vreset reset_source 0 pwl(0 0 25n 0 25.1n {vdd})",
        "rreset reset_source rst_n 1k",
        f"vstart start_source 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.1}n {{vdd}} "
        f"{START_NS + PERIOD_NS}n {{vdd}} {START_NS + PERIOD_NS + 0.1}n 0)",
        "rstart start_source start 1k",
    ]
    levels = {"cmd0": command & 1, "cmd1": (command >> 1) & 1, "mask_we": 0}
    levels.update({f"addr{bit}": 0 for bit in range(4)})
    levels.update({f"mask_in{bit}": 0 for bit in range(16)})
    levels.update({f"code{bit}": (code >> bit) & 1 for bit in range(4)})
    for node, level in levels.items():
        lines.append(f"r{node} {node} {'vdd' if level else '0'} 1k")
    return lines


def saved(netlist_text=None):
    return SAVED + node_probes(netlist_text)


def deck(title, header, netlists, vvp, folder, command, stop_ns, table, code=DEFAULT_CODE, netlist_text=None):
    """A whole-macro deck: the macro first, so that the seed draws the same array at every corner."""
    return "\n".join([
        f"* {title}",
        *header,
        *[f".include {netlist}" for netlist in netlists],
        f".include {spice.ROOT / 'spice/morkey_macro.spice'}",
        f".include {spice.CELLS}",
        *macro_instance(),
        *sequencer_netlist(str(vvp), include_cells=False, folder=folder),
        *stimulus(command, code, stop_ns),
        ".save " + " ".join(saved(netlist_text)),
        # KLU gave the same 256 reads as the default solver with 0.66 of its CPU time.
        ".option klu",
        f".tran 1n {stop_ns}n",
        ".control",
        "set num_threads=1",
        "run",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {table} " + " ".join(saved(netlist_text)),
        *kit.array_delvto_lines(ARRAY, netlist_text),
        ".endc",
        ".end",
        "",
    ])


# MEASUREMENTS

def power_up_windows(table, vdd):
    """Start of each power-up (PWR_EN rise) and time of its first word-line opening."""
    time = table["time"]
    powers = measure.crossings(time, table["v(pwr_en)"], vdd / 2, +1)
    openings = measure.crossings(time, table["v(wl_en)"], vdd / 2, +1)
    firsts = []
    for power in powers:
        later = openings[openings > power]
        if len(later) == 0:
            raise measure.MeasurementError("a power-up has no word-line opening")
        firsts.append(later[0])
    return powers, np.array(firsts)


def rail_at_first_read_pct(table, vdd):
    _, firsts = power_up_windows(table, vdd)
    rail = [measure.value_at(table["time"], table["v(xmacro.vdda)"], at) for at in firsts]
    return 100.0 * min(rail) / vdd


def check_done(table, vdd):
    done = measure.crossings(table["time"], table["v(done)"], vdd / 2, +1)
    if len(done) == 0:
        raise measure.MeasurementError("the sequencer never raised DONE")


def phase_energy(table, vdd, read_end):
    """Energy drawn by the macro in each phase of the first power-up and its 16 reads, in J."""
    starts = sequence.phase_starts(reset_starts(table, vdd)[0] * 1e9)
    edges = [("reset", starts["RESET"]), ("bias", starts["BIAS"]), ("close", starts["CLOSE"]),
             ("float", starts["FLOAT"]), ("ramp", starts["RAMP"]), ("reads", starts["PRE"])]
    bounds = [at * 1e-9 for _, at in edges] + [read_end]
    if not all(a < b for a, b in zip(bounds, bounds[1:])):
        raise measure.MeasurementError("the phases of the first power-up are out of order")
    supply = np.full_like(table["time"], vdd)
    current = -table["i(vmacro)"]
    return {name: measure.energy(table["time"], current, supply, bounds[index], bounds[index + 1])
            for index, (name, _) in enumerate(edges)}


def flip_report(mask, enrolled, readout, die):
    """One line for each selected cell whose unbiased read differs from its enrolled value."""
    lines = []
    for row, column in zip(*np.nonzero(mask & (readout != enrolled))):
        pairs = {device: die[f"{device}_q"][row, column] - die[f"{device}_qb"][row, column]
                 for device in ("pd", "pu", "ax")}
        estimate = pairs["pd"] + PULLUP_WEIGHT * pairs["pu"]
        lines.append(f"flipped cell row {row} column {column}: enrolled {enrolled[row, column]} read "
                     f"{readout[row, column]}, pair differences pd {pairs['pd']:+.1f} pu {pairs['pu']:+.1f} "
                     f"ax {pairs['ax']:+.1f} mV, pd + {PULLUP_WEIGHT} pu {estimate:+.1f} mV")
    return lines


def row_hex(bits):
    """Column 0 is the least significant bit."""
    return f"{sum(1 << column for column, bit in enumerate(bits) if bit):04x}"




def enroll(netlists, vvp, seed, folder, code=DEFAULT_CODE, progress=None):
    """Both biased power-ups at tt, 1.8 V, 27 C on the kit's mismatch section.

    Returns the mask, the enrolled values, the die's delvto, the rail at the first read, the
    common mode at the end of Close in each pass and ngspice's counts.
    """
    stop = START_NS + PERIOD_NS * (2 * POWER_UP_CLOCKS + MARGIN_CLOCKS)
    header = [f".lib {spice.MODELS} tt_mm", f".option seed={seed}", ".temp 27", ".param vdd=1.8"]
    netlist_text = "\n".join(pathlib.Path(netlist).read_text() for netlist in netlists)
    log = spice.run(deck("puf enrollment, tt 1.8 V 27 C", header, netlists, vvp, folder, ENROLL, stop, "enroll.txt",
                         code, netlist_text), folder, "enroll", progress=progress)
    die = kit.read_array_delvto(log, ARRAY, netlist_text)
    table = measure.read_table(pathlib.Path(folder) / "enroll.txt", saved(netlist_text))
    check_done(table, 1.8)
    reads = measure.sample_reads(table, 1.8)
    if len(reads) != 2 * measure.ROWS:
        raise measure.MeasurementError(f"enrollment gave {len(reads)} row reads, not 32")
    mask, enrolled = measure.select(reads[:16], reads[16:])
    return (mask, enrolled, die, rail_at_first_read_pct(table, 1.8),
            close_common_mode(table, 1.8, node_probes(netlist_text)), counts(log))


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        seed = int(os.environ["SIGNOFF_SEED"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"puf: the bench environment is incomplete ({error})")
    vvp = spice.ROOT / "build/rtl/morkey_seq.vvp"
    if not vvp.is_file():
        sys.exit(f"puf: {vvp} is missing; run make first")

    # ENROLLMENT AT TYPICAL
    folder = folder / "puf"
    mask, enrolled, enroll_die, rail_enroll, enroll_common, enroll_unresolved, enroll_counts = enrollment.enroll(
        netlist, seed, folder / "enrollment")

    # UNBIASED POWER-UP AND PATTERN AT THE CORNER
    corner_stop = START_NS + PERIOD_NS * (POWER_UP_CLOCKS + PATTERN_EXTRA_CLOCKS + MARGIN_CLOCKS)
    netlist_text = netlist.read_text()
    log = spice.run(deck(f"puf unbiased power-up and pattern, {corner}", [f".include {header}"], [netlist], vvp,
                         folder, PATTERN, corner_stop, "corner.txt", netlist_text=netlist_text), folder, "corner")
    kit.same_die(enroll_die, kit.read_array_delvto(log, ARRAY, netlist_text))
    table = measure.read_table(folder / "corner.txt", saved(netlist_text))
    check_done(table, vdd)
    reads = measure.sample_reads(table, vdd)
    if len(reads) != 3 * measure.ROWS:
        raise measure.MeasurementError(f"the pattern command gave {len(reads)} row reads, not 48")
    readout = reads[:16]
    pattern = measure.pattern_errors(reads[16:32], measure.parity_pattern()) \
        + measure.pattern_errors(reads[32:], measure.parity_pattern(invert=True))
    read_end = measure.crossings(table["time"], table["v(sae)"], vdd / 2, -1)[measure.ROWS - 1]
    phases = phase_energy(table, vdd, read_end)
    joules = sum(phases.values())
    key_common = close_common_mode(table, vdd, node_probes(netlist_text))[0]
    corner_counts = counts(log)

    # FIGURES
    sigma = measure.offset_sigma(enroll_die["pd_q"], enroll_die["pd_qb"], enroll_die["pu_q"],
                                 enroll_die["pu_qb"], PULLUP_WEIGHT)
    print(f"selected = {int(np.count_nonzero(mask))}")
    print(f"efficiency = {measure.efficiency(mask):.4f}")
    print(f"ones_pct = {measure.ones_percent(mask, enrolled):.2f}")
    print(f"flips = {measure.flips(mask, enrolled, readout)}")
    print(f"unresolved_reads = {int(np.count_nonzero(readout < 0))}")
    print(f"unresolved_enrollment_cells = {enroll_unresolved}")
    print(f"pattern_errors = {pattern}")
    print(f"energy_pj_per_bit = {joules * 1e12 / (measure.ROWS * measure.COLUMNS):.4f}")
    print(f"rail_first_read_pct = {min(rail_enroll, rail_at_first_read_pct(table, vdd)):.2f}")
    print(f"cell_offset_sigma_mv = {sigma:.2f}")
    for name, value in phases.items():
        print(f"energy_{name}_pj = {value * 1e12:.2f}")
    for index, level in enumerate(enroll_common):
        print(f"close_common_mode_enroll{index + 1}_mv = {1000 * level:.1f}")
    print(f"close_common_mode_key_mv = {1000 * key_common:.1f}")
    for deck_name, found in (("enroll", enroll_counts), ("corner", corner_counts)):
        for name, value in found.items():
            print(f"{deck_name}_{name} = {value:.0f}")
    for line in flip_report(mask, enrolled, readout, enroll_die):
        print(line)
    for row in range(measure.ROWS):
        print(f"row {row:2d} mask {row_hex(mask[row])} enrolled {row_hex(enrolled[row] == 1)}")
    (folder / "mask.txt").write_text(
        "\n".join("".join(str(int(bit)) for bit in row) for row in mask) + "\n")
    (folder / "enrolled.txt").write_text(
        "\n".join("".join(str(int(bit)) for bit in row) for row in enrolled) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        sys.exit(f"puf: {error}")
