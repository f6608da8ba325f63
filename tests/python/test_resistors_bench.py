# Resistor bench tests

import os
import shutil
import sys
import tomllib

import pytest

from bench_deck import ROOT, BenchError, deck_includes, parse_figures, run_deck

sys.path.insert(0, str(ROOT / "benches"))
import bench_post  # noqa: E402
import resistors_post  # noqa: E402

POST = "resistors_post.py"
DECK = ROOT / "benches" / "resistors.sp"
CASES = ROOT / "tests" / "cases" / "resistors_bench"
DESIGNS = ROOT / "designs" / "primitives"

CELLS = ("resistors_small", "resistors_medium", "resistors_large", "resistors_minimum", "resistors_maximum")
LARGEST = "resistors_large"
HEADS = ("r1_a", "r1_b", "r2_a", "r2_b")
HEAD_FIGURES = tuple(f"{cell}_{head}_ohm" for cell in CELLS for head in HEADS)
POST_FIGURES = tuple(f"{cell}_error_signed_pct" for cell in CELLS) + ("ratio_error_signed_pct", "ratio_error_pct")
LIMIT_PCT = 0.5

# Bias of the deck
A1_V, B1_V, A2_V, B2_V = 0.4, 0.2, 0.3, 0.1
DRIVE_V = A1_V - B1_V

# Hand model of one rppd segment at typ. The kit's rppd subcircuit widens w by 6 nm, and its
# r3_cmc card adds its own xw of 6 nm on top.
SHEET_OHM = 260
WIDTH_BIAS_UM = 0.012
END_OHM_M = 35e-6

# The resistors sit 0.1 V apart in common mode, which the rppd depletion term turns into 0.3 ppm
COMMON_MODE_PCT = 1e-4


def resistor(cell, number, ohm, heads="ab"):
    """Return log values that put one resistor of a cell at ohm at the given heads."""
    return {f"{cell}_r{number}_{head}_ohm": ohm for head in heads}


def log_text(values=None):
    """Return a run.log as ngspice prints it, every head at 1000 ohm unless values says otherwise.

    A value of None leaves its line out, and a string is printed as it stands.
    """
    values = values or {}
    lines = ["", "Circuit: resistor array ratio", "", "No. of Data Rows : 1"]
    for name in HEAD_FIGURES:
        value = values.get(name, 1000.0)
        if value is None:
            continue
        lines.append(f"{name} = {value if isinstance(value, str) else f'{value:.12e}'}")
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def lay_designs(folder, **cases):
    """Copy every cell's design file into folder, with case files (or None, for none) in place of some."""
    folder.mkdir()
    for cell in CELLS:
        source = cases.get(cell, DESIGNS / f"{cell}.toml")
        if source is not None:
            shutil.copy(source, folder / f"{cell}.toml")
    return folder


def post_figures(result):
    assert result.returncode == 0, f"resistors_post exited with {result.returncode}: {result.stderr}"
    return parse_figures(result.stdout, POST_FIGURES)


def run_bench(folder, **stand_ins):
    """Run the deck with case files in place of the named cells and Babka's netlists for the rest."""
    return run_deck(folder, DECK, {cell: CASES / name for cell, name in stand_ins.items()}, HEAD_FIGURES)


def post_bench(run_post, folder, designs=DESIGNS):
    return run_post(POST, files={"run.log": folder / "run.log"}, arguments=("--designs", designs))


def hand_resistance_ohm(design):
    """Resistance of resistor 1 from the agreed segment model, combined per connection."""
    resistors = design["resistors"]
    width_um = resistors["segment_width"]
    segment = SHEET_OHM * resistors["segment_length"] / (width_um + WIDTH_BIAS_UM) + 2 * END_OHM_M / (width_um * 1e-6)
    count = resistors["segments"][0]
    return segment * count if resistors["connection"] == "series" else segment / count


def test_deck_holds_every_resistor_cell(report):
    designed = set()
    for path in DESIGNS.glob("*.toml"):
        with open(path, "rb") as file:
            if tomllib.load(file).get("primitive") == "resistors":
                designed.add(path.stem)
    deck = DECK.read_text()
    included = [os.path.basename(include).removesuffix(".spice") for include in deck_includes(deck)]
    report(f"designed {sorted(designed)}, included {included}")

    assert designed == set(CELLS)
    assert included == list(CELLS)
    for cell in CELLS:
        assert f"\nx{cell} " in deck and deck.count(f" 0 {cell}\n") == 1


@pytest.mark.parametrize("stand_in, r1, expected", [
    ("large_up_1pct.spice", 1010, 1.0),
    ("large_down_1pct.spice", 990, -1.0),
])
def test_stand_in_resistances(tmp_path, report, run_post, stand_in, r1, expected):
    folder, figures = run_bench(tmp_path, resistors_large=stand_in)
    errors = post_figures(post_bench(run_post, folder))
    report(f"{stand_in}: r1 {figures[f'{LARGEST}_r1_a_ohm']:.6f} ohm, "
           f"error {errors['ratio_error_signed_pct']:.6f} %")

    for head in ("a", "b"):
        assert figures[f"{LARGEST}_r1_{head}_ohm"] == pytest.approx(r1, rel=1e-9)
        assert figures[f"{LARGEST}_r2_{head}_ohm"] == pytest.approx(1000, rel=1e-9)
    assert errors["ratio_error_signed_pct"] == pytest.approx(expected, abs=1e-6)
    assert errors["ratio_error_pct"] == pytest.approx(abs(expected), abs=1e-6)

    # Babka's netlists of the other cells match but for the common-mode term
    for cell in CELLS:
        if cell != LARGEST:
            assert abs(errors[f"{cell}_error_signed_pct"]) < COMMON_MODE_PCT


@pytest.mark.parametrize("small, large, worst_cell, worst_pct, large_pct", [
    ("small_up_2pct.spice", "large_down_1pct.spice", "resistors_small", 2.0, -1.0),
    ("small_down_1pct.spice", "large_up_2pct.spice", "resistors_large", 2.0, 2.0),
])
def test_bench_names_worst_cell(tmp_path, report, run_post, small, large, worst_cell, worst_pct, large_pct):
    folder, _ = run_bench(tmp_path, resistors_small=small, resistors_large=large)
    result = post_bench(run_post, folder)
    errors = post_figures(result)
    report(f"{small} with {large}: ratio_error_pct {errors['ratio_error_pct']}, "
           f"{result.stderr.strip().splitlines()[-1]}")

    assert errors["ratio_error_pct"] == pytest.approx(worst_pct, abs=1e-6)
    assert errors["ratio_error_signed_pct"] == pytest.approx(large_pct, abs=1e-6)
    assert f"worst cell {worst_cell}" in result.stderr


# Currents in units of one segment's conductance: eight segments at the drive, and the dummy
# segment at its own voltage into a1 and, for the bridge, out of a2
@pytest.mark.parametrize("stand_in, leak_v, into_a2", [
    ("leak_a1_sub.spice", A1_V, False),
    ("bridge_a1_a2.spice", A1_V - A2_V, True),
])
def test_leak_moves_figure_past_limit(tmp_path, report, run_post, stand_in, leak_v, into_a2):
    folder, figures = run_bench(tmp_path, resistors_large=stand_in)
    errors = post_figures(post_bench(run_post, folder))
    current_a1 = 8 * DRIVE_V + leak_v
    current_a2 = 8 * DRIVE_V - (leak_v if into_a2 else 0)
    expected = 100 * (current_a2 / current_a1 - 1)
    report(f"{stand_in}: r1 {figures[f'{LARGEST}_r1_a_ohm']:.4f} ohm at a, "
           f"{figures[f'{LARGEST}_r1_b_ohm']:.4f} ohm at b, error {errors['ratio_error_signed_pct']:.4f} %, "
           f"hand {expected:.4f} %")

    # The b heads alone, which the bench once sensed, still agree
    assert figures[f"{LARGEST}_r1_b_ohm"] == pytest.approx(figures[f"{LARGEST}_r2_b_ohm"], rel=1e-5)
    assert errors["ratio_error_signed_pct"] == pytest.approx(expected, rel=1e-4)
    assert errors["ratio_error_pct"] > LIMIT_PCT


def test_kit_resistance_matches_hand_calculation(tmp_path, report, run_post):
    with open(CASES / "resistors_large.toml", "rb") as file:
        design = tomllib.load(file)
    folder, figures = run_bench(tmp_path, resistors_large="interface_large.spice")
    errors = post_figures(post_bench(run_post, folder))
    expected = hand_resistance_ohm(design)
    report(f"rppd at typ: r1 {figures[f'{LARGEST}_r1_a_ohm']:.4f} ohm, r2 {figures[f'{LARGEST}_r2_a_ohm']:.4f} ohm, "
           f"hand {expected:.4f} ohm, error {errors['ratio_error_signed_pct']:.6f} %")

    for head in HEADS:
        assert figures[f"{LARGEST}_{head}_ohm"] == pytest.approx(expected, rel=1e-4)
    assert errors["ratio_error_pct"] < COMMON_MODE_PCT


def test_series_stand_in_meets_segment_ratio(tmp_path, report, run_post):
    designs = lay_designs(tmp_path / "designs", resistors_large=CASES / "series_4_2.toml")
    folder, figures = run_bench(tmp_path, resistors_large="series_4_2.spice")
    errors = post_figures(post_bench(run_post, folder, designs))
    report(f"series 4 to 2: r1 {figures[f'{LARGEST}_r1_a_ohm']:.6f} ohm, r2 {figures[f'{LARGEST}_r2_a_ohm']:.6f} ohm, "
           f"error {errors['ratio_error_signed_pct']:.6f} %")

    assert figures[f"{LARGEST}_r1_b_ohm"] == pytest.approx(2000, rel=1e-9)
    assert figures[f"{LARGEST}_r2_b_ohm"] == pytest.approx(1000, rel=1e-9)
    assert errors["ratio_error_signed_pct"] == 0


def test_missing_stand_in_fails(tmp_path, report):
    with pytest.raises(BenchError) as caught:
        run_deck(tmp_path, DECK, None, HEAD_FIGURES)
    report(f"missing stand-in: {str(caught.value).splitlines()[0]}")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("head", HEADS)
@pytest.mark.parametrize("expected", [0.499, 0.501, -0.499, -0.501])
def test_figures_beside_limit(report, run_post, cell, head, expected):
    number, end = int(head[1]), head[-1]
    ohm = 1000 * (1 + expected / 100) if number == 1 else 1000 / (1 + expected / 100)
    result = run_post(POST, log=log_text(resistor(cell, number, ohm, end)))
    figures = post_figures(result)
    report(f"{cell} {head} at {ohm:.6f} ohm: ratio_error_pct {figures['ratio_error_pct']}")

    assert figures[f"{cell}_error_signed_pct"] == pytest.approx(expected, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(abs(expected), abs=1e-6)
    assert figures["ratio_error_signed_pct"] == pytest.approx(expected if cell == LARGEST else 0, abs=1e-6)
    assert (figures["ratio_error_pct"] > LIMIT_PCT) == (abs(expected) > LIMIT_PCT)
    assert f"worst cell {cell}" in result.stderr


@pytest.mark.parametrize("number", [1, 2])
@pytest.mark.parametrize("a_pct, b_pct", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_head_in_both_orders(report, run_post, number, a_pct, b_pct):
    def ohm(error):
        return 1000 * (1 + error / 100) if number == 1 else 1000 / (1 + error / 100)
    values = resistor(LARGEST, number, ohm(a_pct), "a") | resistor(LARGEST, number, ohm(b_pct), "b")
    figures = post_figures(run_post(POST, log=log_text(values)))
    report(f"r{number} {a_pct:+} % at a, {b_pct:+} % at b: {figures['ratio_error_signed_pct']} %")

    assert figures["ratio_error_signed_pct"] == pytest.approx(-0.6, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("first, second", [
    ("resistors_small", "resistors_large"),
    ("resistors_medium", "resistors_minimum"),
    ("resistors_large", "resistors_maximum"),
])
@pytest.mark.parametrize("first_pct, second_pct", [(0.6, -0.3), (-0.3, 0.6)])
def test_worst_cell_in_both_orders(report, run_post, first, second, first_pct, second_pct):
    values = (resistor(first, 1, 1000 * (1 + first_pct / 100))
              | resistor(second, 1, 1000 * (1 + second_pct / 100)))
    result = run_post(POST, log=log_text(values))
    figures = post_figures(result)
    worst_cell = first if abs(first_pct) > abs(second_pct) else second
    report(f"{first} {first_pct:+} %, {second} {second_pct:+} %: {result.stderr.strip().splitlines()[-1]}")

    assert figures["ratio_error_pct"] == pytest.approx(0.6, abs=1e-6)
    assert f"worst cell {worst_cell}" in result.stderr
    largest_pct = {first: first_pct, second: second_pct}.get(LARGEST, 0)
    assert figures["ratio_error_signed_pct"] == pytest.approx(largest_pct, abs=1e-6)


@pytest.mark.parametrize("design_name, expected", [
    ("series_4_2.toml", 0),
    ("parallel_2_4.toml", 0),
    ("resistors_large.toml", 100),
])
def test_nominal_ratio_follows_connection(tmp_path, report, run_post, design_name, expected):
    designs = lay_designs(tmp_path / "designs", resistors_large=CASES / design_name)
    result = run_post(POST, log=log_text(resistor(LARGEST, 1, 2000)), arguments=("--designs", designs))
    figures = post_figures(result)
    report(f"r1 = 2 r2 against {design_name}: ratio_error_signed_pct {figures['ratio_error_signed_pct']}")

    assert figures["ratio_error_signed_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("log, message", [
    (None, "cannot read"),
    ("", "resistors_small_r1_a_ohm printed 0 times"),
    (log_text({"resistors_minimum_r2_b_ohm": None}), "resistors_minimum_r2_b_ohm printed 0 times"),
    (log_text({"resistors_maximum_r1_a_ohm": None}), "resistors_maximum_r1_a_ohm printed 0 times"),
    (log_text() + "resistors_medium_r1_b_ohm = 1.0e+03\n", "resistors_medium_r1_b_ohm printed 2 times"),
    (log_text({"resistors_large_r2_a_ohm": "1.0000.0000e+03"}), "is no number"),
    (log_text({"resistors_large_r2_a_ohm": "nan"}), "is no number"),
    (log_text({"resistors_large_r2_a_ohm": "1e999"}), "is not finite"),
    (log_text({"resistors_small_r1_b_ohm": 0.0}), "must be positive"),
    (log_text({"resistors_small_r1_b_ohm": -1000.0}), "must be positive"),
    ("Error: no such vector vlarge_b2#branch\n" + log_text(), "ngspice error"),
], ids=["no_log", "empty", "missing", "missing_maximum", "twice", "garbled", "nan", "infinite", "zero", "negative", "error"])
def test_broken_log_fails(report, run_post, log, message):
    result = run_post(POST, log=log)
    report(f"exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert message in result.stderr
    assert "ratio_error" not in result.stdout


@pytest.mark.parametrize("design_name, message", [
    (None, "cannot read the design file"),
    ("broken_toml.toml", "is no valid TOML"),
    ("misspelt_table.toml", "has no [resistors] table"),
    ("missing_segments.toml", "has no resistors.segments"),
    ("three_segments.toml", "must be two whole numbers"),
    ("zero_segments.toml", "must be two whole numbers"),
    ("fractional_segments.toml", "must be two whole numbers"),
    ("boolean_segments.toml", "must be two whole numbers"),
    ("missing_connection.toml", "has no resistors.connection"),
    ("unknown_connection.toml", "must be \"series\" or \"parallel\""),
])
def test_broken_design_fails(tmp_path, report, run_post, design_name, message):
    case = None if design_name is None else CASES / design_name
    designs = lay_designs(tmp_path / "designs", resistors_medium=case)
    result = run_post(POST, log=log_text(), arguments=("--designs", designs))
    report(f"{design_name or 'no design file'}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert message in result.stderr
    assert "ratio_error" not in result.stdout


def test_folder_option_replaces_environment(tmp_path, run_post):
    folder = tmp_path / "elsewhere"
    folder.mkdir()
    (folder / "run.log").write_text(log_text(resistor(LARGEST, 1, 1005.01)))
    result = run_post(POST, arguments=("--folder", folder), environment=run_post.bare_environment)

    assert post_figures(result)["ratio_error_pct"] == pytest.approx(0.501, abs=1e-6)


def test_unset_folder_fails(run_post):
    result = run_post(POST, log=log_text(), environment=run_post.bare_environment)

    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_ratio_error_arithmetic():
    assert bench_post.ratio_error_pct(1000, 1000, 1) == 0
    assert bench_post.ratio_error_pct(1005.01, 1000, 1) == pytest.approx(0.501, abs=1e-12)
    assert bench_post.ratio_error_pct(1000, 1000, 2) == pytest.approx(-50, abs=1e-12)
    assert bench_post.figure("ratio_error_signed_pct", -1e-9, 6) == "ratio_error_signed_pct = 0.000000"


def test_head_errors():
    resistances = {(1, "a"): 1010, (1, "b"): 1000, (2, "a"): 1000, (2, "b"): 1010}
    errors = resistors_post.head_errors(resistances, 1)
    assert errors == pytest.approx({"a/a": 1, "a/b": 0, "b/a": 0, "b/b": 100 * (1000 / 1010 - 1)})
    assert resistors_post.read_nominal_ratio(CASES / "resistors_large.toml") == 1
    assert resistors_post.read_nominal_ratio(CASES / "series_4_2.toml") == 2
    assert resistors_post.read_nominal_ratio(CASES / "parallel_2_4.toml") == 2
