import math

import numpy as np
import pytest

from morkey import bias_equivalent, measure, regeneration, spice
from morkey.enrollment import typical_header

LADDER = np.linspace(-5, 5, 64)


def ladder_reads(flip, sigma, decks=5, seed=3, offsets=LADDER):
    rng = np.random.default_rng(seed)
    x = np.tile(offsets, decks)
    return x, (x + rng.normal(0, sigma, x.size) > flip).astype(int)


# PROBIT FIT

def test_fit_recovers_flip_and_sigma_within_its_interval():
    x, reads = ladder_reads(0.4, 1.8)
    found = regeneration.fit(x, reads)
    assert found["sigma_low_mv"] <= 1.8 <= found["sigma_high_mv"]
    assert found["sigma_low_mv"] < found["sigma_mv"] < found["sigma_high_mv"]
    assert found["flip_mv"] == pytest.approx(0.4, abs=0.4)
    assert found["reads"] == x.size


def test_interval_covers_about_ninety_percent():
    trials = 200
    covered = 0
    for seed in range(trials):
        x, reads = ladder_reads(-0.2, 2.0, seed=100 + seed)
        found = regeneration.fit(x, reads)
        covered += found["sigma_low_mv"] <= 2.0 <= found["sigma_high_mv"]
    # 90 % of 200 has a binomial sigma of 4.2 cases
    assert 165 <= covered <= 194


def test_ones_at_negative_offsets_give_the_mirrored_flip():
    x, reads = ladder_reads(2.5, 1.5)
    mirrored_x, mirrored_reads = ladder_reads(-2.5, 1.5)
    assert regeneration.fit(x, reads)["flip_mv"] == pytest.approx(2.5, abs=0.4)
    assert regeneration.fit(mirrored_x, mirrored_reads)["flip_mv"] == pytest.approx(-2.5, abs=0.4)


def test_doubled_sigma_gives_about_twice():
    single = regeneration.fit(*ladder_reads(0.0, 1.5, offsets=np.linspace(-8, 8, 64)))["sigma_mv"]
    double = regeneration.fit(*ladder_reads(0.0, 3.0, offsets=np.linspace(-8, 8, 64)))["sigma_mv"]
    assert double / single == pytest.approx(2.0, rel=0.25)


def test_reads_that_cannot_give_a_sigma_fail():
    x = LADDER
    with pytest.raises(regeneration.RegenerationError, match="every read"):
        regeneration.fit(x, np.ones_like(x, dtype=int))
    with pytest.raises(regeneration.RegenerationError, match="every read"):
        regeneration.fit(x, np.zeros_like(x, dtype=int))
    with pytest.raises(regeneration.RegenerationError, match="separated"):
        regeneration.fit(x, (x > 0.3).astype(int))
    with pytest.raises(regeneration.RegenerationError, match="towards a zero"):
        regeneration.fit(x, (x < 0.3).astype(int))
    with pytest.raises(regeneration.RegenerationError):
        regeneration.fit(x, (x > 0.3).astype(int)[:-1])
    garbled = (x > 0).astype(float)
    garbled[5] = 0.5
    with pytest.raises(regeneration.RegenerationError):
        regeneration.fit(x, garbled)
    broken = x.copy()
    broken[3] = np.nan
    with pytest.raises(regeneration.RegenerationError):
        regeneration.fit(broken, (x > 0).astype(int))


# READERS

def write_deck(folder, deck, cells, splits, rail=1.12, stop=3.0134e-07):
    lines = [f"stop_{deck} = {stop:e}", f"rail_{deck} = {rail:e}"]
    lines += [f"split_{deck}_{index} = {value:e}" for index, value in enumerate(splits[:cells])]
    (folder / regeneration.deck_file(deck)).write_text("\n".join(lines) + "\n")


def test_deck_reader_takes_each_cell_and_refuses_an_unresolved_one(tmp_path):
    write_deck(tmp_path, 0, 4, [1.79, -1.78, 1.80, -1.79])
    write_deck(tmp_path, 1, 4, [-1.79, 1.78, -1.80, 1.79], rail=1.13)
    stops, rails, splits = regeneration.read_decks(tmp_path, 2, 4)
    assert rails.tolist() == [1.12, 1.13]
    assert (splits > 0).astype(int).tolist() == [[1, 0, 1, 0], [0, 1, 0, 1]]
    write_deck(tmp_path, 1, 4, [-1.79, 0.015, -1.80, 1.79])
    with pytest.raises(regeneration.RegenerationError, match="not resolved"):
        regeneration.read_decks(tmp_path, 2, 4)


def test_deck_reader_refuses_a_missing_or_garbled_deck(tmp_path):
    write_deck(tmp_path, 0, 4, [1.79, -1.78, 1.80, -1.79])
    with pytest.raises(regeneration.RegenerationError, match="no figures"):
        regeneration.read_decks(tmp_path, 2, 4)
    write_deck(tmp_path, 1, 3, [1.79, -1.78, 1.80, -1.79])
    with pytest.raises(spice.SimulationError):
        regeneration.read_decks(tmp_path, 2, 4)
    (tmp_path / regeneration.deck_file(1)).write_text("stop_1 = 3e-7\nrail_1 = 1.1\nsplit_1_0 = x\n")
    with pytest.raises(spice.SimulationError):
        regeneration.read_decks(tmp_path, 2, 4)


def test_counts_are_each_decks_own():
    log = "\n".join(["Transient timepoints = 900", "Transient iterations = 3000", "Transient analysis time = 20.5",
                     "Transient timepoints = 880", "Transient iterations = 2950", "Transient analysis time = 19.0"])
    assert regeneration.deck_counts(log, 2) == {"timepoints": [900, 880], "iterations": [3000, 2950],
                                                "cpu_s": [20.5, 19.0]}
    with pytest.raises(spice.SimulationError):
        regeneration.deck_counts(log, 3)


def test_placement_fills_every_row_once_and_spreads_neighbours():
    steps = regeneration.placement(128, 8)
    assert sorted(steps) == [(lane, row) for lane in range(8) for row in range(16)]
    assert all(steps[index][0] != steps[index + 1][0] for index in range(127))
    with pytest.raises(regeneration.RegenerationError):
        regeneration.placement(100, 8)


def test_ladder_is_centred_and_spans_the_prior():
    offsets = regeneration.ladder(0.3, 128, prior_sigma_mv=2.0, sigmas=2.0)
    assert offsets.mean() == pytest.approx(0.3)
    assert offsets.min() == pytest.approx(-3.7)
    assert offsets.max() == pytest.approx(4.3)


def test_flicker_integral_refers_each_part_to_the_input():
    frequency = np.logspace(0, 7, 141)
    gain = 4.0
    # 1/f density of 1e-10 V^2 at the input, from 1 Hz to 10 MHz: 1e-10 ln(1e7)
    part = np.sqrt(1e-10 / frequency) * gain
    table = {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-6) * gain,
             "inoise_spectrum": np.full_like(frequency, 1e-6), "a.1overf": part, "b.1overf": part}
    expected = math.sqrt(2 * 1e-10 * math.log(1e7))
    assert regeneration.flicker_sigma(table, ["a.1overf", "b.1overf"]) == pytest.approx(expected, rel=2e-3)
    assert regeneration.flicker_sigma(table, ["a.1overf"]) == pytest.approx(expected / math.sqrt(2), rel=2e-3)
    table["onoise_spectrum"] = table["onoise_spectrum"] * 0
    with pytest.raises(regeneration.RegenerationError):
        regeneration.flicker_sigma(table, ["a.1overf"])


# SOURCE AGAINST .NOISE

# Bias points off the table grid, gate and drain in V towards conduction, one in weak and one
# in moderate inversion at tt for each table device type of the cell
DENSITY_POINTS = {"xpd_q": [(0.2125, 0.2875), (0.4375, 0.2875)],
                  "xpu_q": [(0.5125, 0.2875), (0.7375, 0.2875)],
                  "xax_q": [(0.2125, 0.2875), (0.4375, 0.2875)]}
# The fitted density of the pull-down pair, which carries the decision, must agree within 10 %.
# The pull-up pair gives about a sixth of the .noise variance at the decision point and the
# access pair none, so their fit may err by 20 %.
DENSITY_TOLERANCE = {"xpd_q": 0.10, "xpu_q": 0.20, "xax_q": 0.20}
START_NS = 0.137

# KNOWN ANSWER
# A pull-down device in moderate inversion drives a node at 0.3 V, where the cell nodes sit and
# where ngspice's tolerances are as loose as in the cell, through 1 Mohm (noiseless) with 5 fF,
# a time constant of about 6 ns. Samples 15 ns apart are nearly independent, so 80 copies over
# 65 samples give 5200 samples and a standard error of the variance of sqrt(2 / 5200) = 2.0 %.
# The expected variance is the .noise spectrum of the node times the sinc^2 of the held values.
# A source of twice the variance (sigma off by sqrt 2, or a step that skipped every other held
# value) reads about 1.9 and fails the 10 % band by 40 standard errors.
KNOWN_COPIES = 80
SKIPPING_COPIES = 40
KNOWN_GATE_V = 0.4375
KNOWN_DRAIN_V = 0.3
KNOWN_OHMS = 1e6
KNOWN_FARADS = 5e-15
SETTLE_NS = 60.0
SAMPLE_NS = 15.0
SAMPLES = 64
VARIANCE_TOLERANCE = 0.10


def cell_devices():
    text = (spice.ROOT / "spice/morkey_bitcell.spice").read_text()
    return regeneration.bitcell_devices(text)


@pytest.fixture(scope="module")
def channel_fits(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    devices = cell_devices()
    deck, types = regeneration.table_deck(typical_header(), devices)
    tables = regeneration.read_tables(spice.run(deck, folder, "tables"), types)
    return devices, types, regeneration.fit_tables(tables, types)


def check_deck(devices, types, fits):
    """Density points and the known-answer circuit, with their .noise runs, then one seeded
    transient."""
    by_name = {device[0]: device for device in devices}
    lines = ["* regeneration source against .noise", *typical_header(), *regeneration.table_functions(fits)]

    # DENSITY POINTS
    points = []
    for name, biases in DENSITY_POINTS.items():
        _, _, _, _, _, model, parameters = by_name[name]
        short = types[(model.lower(), parameters)]
        sign = -1 if regeneration.polarity(model) == "pfet" else 1
        for gate, drain in biases:
            point = f"p{len(points)}"
            lines += [f"vg_{point} g_{point} 0 dc {sign * gate:g}", f"vd_{point} d_{point} 0 dc {sign * drain:g}",
                      f"vs_{point} d_{point} dd_{point} 0",
                      f"x{point} dd_{point} g_{point} 0 0 {model} {parameters}"]
            # the held value sits at 1 in the operating point, so the source carries its amplitude
            lines += [line.replace(" dc 0 trrandom", " dc 1 trrandom") for line in
                      regeneration.noise_lines((point, f"dd_{point}", f"g_{point}", "0"), model, short,
                                               START_NS, regeneration.TS_NS)]
            points.append((point, name))
    lines += [f"hsum_{point} sum_{index} sum_{index + 1} vs_{point} 1" for index, (point, _) in enumerate(points)]
    lines += ["vsum sum_0 0 dc 0 ac 1", f"rsum sum_{len(points)} 0 1"]

    # KNOWN ANSWER
    name, _, _, _, _, model, parameters = by_name["xpd_q"]
    short = types[(model.lower(), parameters)]
    # 120 gates straight on one ideal source stopped the transient at a held-value edge
    # (timestep too small on the source's branch), so the gates sit behind 1 kohm
    lines += [f"vdrain_known drain_known 0 dc {KNOWN_DRAIN_V:g}",
              f"vgate_known gate_supply 0 dc {KNOWN_GATE_V:g} ac 1",
              "rgate_known gate_supply gate_known 1k noisy=0"]
    for copy in range(KNOWN_COPIES + SKIPPING_COPIES):
        node = f"n{copy}"
        lines += [f"xk{copy} {node} gate_known 0 0 {model} {parameters}",
                  f"rk{copy} {node} drain_known {KNOWN_OHMS:g} noisy=0",
                  f"ck{copy} {node} 0 {KNOWN_FARADS:g}"]
        source = regeneration.noise_lines((f"k{copy}", node, "gate_known", "0"), model, short, START_NS,
                                          regeneration.TS_NS)
        if copy >= KNOWN_COPIES:
            # a source whose values are held twice as long as its amplitude assumes, as a
            # step that skipped every other held value would see
            source[0] = source[0].replace(f"trrandom(2 {regeneration.TS_NS:g}n",
                                          f"trrandom(2 {2 * regeneration.TS_NS:g}n")
        lines += source
    nodes = [f"v(n{copy})" for copy in range(KNOWN_COPIES + SKIPPING_COPIES)]
    stop = SETTLE_NS + SAMPLE_NS * SAMPLES
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        *[f"let source_density_{point} = 2 * {regeneration.TS_NS:g}e-9 * @bnoise_{point}[i]^2"
          for point, _ in points],
        *[f"print source_density_{point}" for point, _ in points],
        "print v(n0)",
        f"noise v(sum_{len(points)}) vsum dec 1 1e5 1e6 1",
        "setplot noise1",
        *[f"let kit_density_{point} = onoise.m.x{point}.m{by_name[name][5].lower()}.id[1]^2" for point, name in points],
        *[f"print kit_density_{point}" for point, _ in points],
        "setplot const",
        f"noise v(n0) vgate_known dec 40 1e3 1e11 1",
        "setplot noise3",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata known_noise.txt onoise.m.xk0.m{model.lower()}.id",
        "setplot const",
        "setseed 11",
        f"tran {SAMPLE_NS:g}n {stop:g}n",
        "rusage all",
        "linearize " + " ".join(nodes),
        "wrdata known_samples.txt " + " ".join(nodes),
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), points, nodes


@pytest.fixture(scope="module")
def source_check(channel_fits, tmp_path_factory):
    folder = tmp_path_factory.mktemp("source")
    devices, types, fits = channel_fits
    deck, points, nodes = check_deck(devices, types, fits)
    log = spice.run(deck, folder, "check")
    return folder, log, points, nodes


def test_source_density_agrees_with_noise_in_weak_and_moderate_inversion(source_check):
    _, log, points, _ = source_check
    found = spice.values(log)
    for point, name in points:
        source, kit_density = spice.require(found, f"source_density_{point}", f"kit_density_{point}")
        assert kit_density > 0
        assert source / kit_density == pytest.approx(1, abs=DENSITY_TOLERANCE[name]), (point, name)


def held_variance(spectrum, held_ns):
    """The node variance that .noise gives for the device's channel part, for a source that
    holds each value for held_ns: the held values' spectrum falls as sinc^2."""
    frequency = spectrum["frequency"]
    density = next(values for name, values in spectrum.items() if name.endswith(".id")) ** 2
    return float(np.trapezoid(density * np.sinc(frequency * held_ns * 1e-9) ** 2, frequency))


def test_node_variance_matches_the_integrated_channel_noise(source_check):
    folder, log, _, nodes = source_check
    spectrum = measure.read_table(folder / "known_noise.txt")
    samples = measure.read_table(folder / "known_samples.txt", nodes)
    kept = samples["time"] >= SETTLE_NS * 1e-9 - 1e-12
    assert np.count_nonzero(kept) >= SAMPLES
    # deviations from the noiseless operating point, so no mean is fitted to the samples
    rest, = spice.require(spice.values(log), "v(n0)")
    values = np.array([samples[node.lower()][kept] for node in nodes]) - rest
    measured = float(np.mean(values[:KNOWN_COPIES] ** 2)) / held_variance(spectrum, regeneration.TS_NS)
    skipping = float(np.mean(values[KNOWN_COPIES:] ** 2)) / held_variance(spectrum, regeneration.TS_NS)
    assert measured == pytest.approx(1, abs=VARIANCE_TOLERANCE)
    # the same check reads a source of twice the variance far outside its band
    doubled = 2 * held_variance(spectrum, 2 * regeneration.TS_NS) / held_variance(spectrum, regeneration.TS_NS)
    assert skipping == pytest.approx(doubled, rel=3 * VARIANCE_TOLERANCE / 2)
    assert abs(skipping - 1) > 5 * VARIANCE_TOLERANCE


def test_table_deck_needs_the_six_cell_devices():
    text = (spice.ROOT / "spice/morkey_bitcell.spice").read_text()
    with pytest.raises(regeneration.RegenerationError):
        regeneration.bitcell_devices(text.replace("xpu_qb", "xpu_other"))
    with pytest.raises(spice.SimulationError):
        regeneration.bitcell_devices(text.replace("morkey_bitcell", "nokit_bitcell"))
