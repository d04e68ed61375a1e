from crossed import figures_of

OUTPUT = """\
residue sf_cold: t_sample=7.8e-07..8.5e-07, error_mv=1.2..2.5, kick_mv=0.5, note=text
row residue, met on the schematic: 2.5 mV (at most 3.2) at sf_cold
switches fs_hot: tracking_spread_ps=12.5
"""


def test_ranges_give_both_ends():
    figures = figures_of(OUTPUT, "residue", "sf_cold")
    assert figures["error_mv"] == (1.2, 2.5)
    assert figures["kick_mv"] == (0.5, 0.5)


def test_words_are_not_figures():
    assert "note" not in figures_of(OUTPUT, "residue", "sf_cold")


def test_bench_and_corner_must_both_match():
    assert figures_of(OUTPUT, "switches", "fs_hot") == {"tracking_spread_ps": (12.5, 12.5)}
    assert figures_of(OUTPUT, "switches", "sf_cold") is None
    assert figures_of(OUTPUT, "residue", "fs_hot") is None


def test_missing_or_garbled_output_gives_nothing():
    assert figures_of("", "residue", "sf_cold") is None
    assert figures_of("ngspice: Error: timestep too small\n", "residue", "sf_cold") is None
