# Capacitor bench tests

import re
import shutil
import sys
import tomllib

import pytest

from bench_deck import ROOT, BenchError, parse_figures, run_deck, worst_cell

sys.path.insert(0, str(ROOT / "benches"))
import capacitors_post  # noqa: E402

POST = "capacitors_post.py"
DECK = ROOT / "benches" / "capacitors.sp"
DESIGNS = ROOT / "designs" / "primitives"
CASES = ROOT / "tests" / "cases" / "capacitors_bench"
CELLS = capacitors_post.CELLS
LARGEST = capacitors_post.LARGEST
LIMIT_PCT = 0.5

# Agreed hand model of one cap_cmim unit at typ
AREA_FF_PER_UM2 = 1.5
EDGE_FF_PER_UM = 0.04

# Capacitances of a log in which every cell meets its units exactly
BALANCED = {
    "capacitors_small": (50, 50),
    "capacitors_medium": (150, 150),
    "capacitors_large": (1000, 1000),
    "capacitors_minimum": (15, 30, 15),
    "capacitors_maximum": (8450, 8450),
}


def read_design(cell, folder=DESIGNS):
    with open(folder / f"{cell}.toml", "rb") as file:
        return tomllib.load(file)


BENCH_FIGURES = tuple(f"{cell}_c{index}_ff" for cell in CELLS
                      for index in range(1, len(read_design(cell)["capacitors"]["units"]) + 1))
POST_FIGURES = tuple(f"{cell}_error_signed_pct" for cell in CELLS) + ("ratio_error_signed_pct", "ratio_error_pct")


def bench_log(changes=None, extra=""):
    """Return an ngspice log of the deck with the balanced values, some of them changed.

    changes maps a printed name to its new text, or to None to leave its line out; extra is
    printed after the last figure.
    """
    changes = changes or {}
    lines = ["", "Note: No compatibility mode selected!", "", "", "Circuit: capacitor array ratios", ""]
    for cell, values in BALANCED.items():
        for index, value in enumerate(values, 1):
            name = f"{cell}_c{index}_ff"
            text = changes.get(name, f"{value:.12e}")
            lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
                      "Using SPARSE 1.3 as Direct Linear Solver", "", "No. of Data Rows : 1"]
            if text is not None:
                lines.append(f"{name} = {text}")
    unknown = set(changes) - {f"{cell}_c{index}_ff" for cell, values in BALANCED.items()
                              for index in range(1, len(values) + 1)}
    assert not unknown, f"no such figure: {unknown}"
    return "\n".join(lines + [extra, "Note: Simulation executed from .control section ", ""])


def designs_folder(tmp_path, cases):
    """Return a copy of the capacitor design files in which each given cell's file is a case, or absent."""
    folder = tmp_path / "designs"
    folder.mkdir()
    for cell in CELLS:
        shutil.copy(DESIGNS / f"{cell}.toml", folder)
    for cell, case in cases.items():
        if case is None:
            (folder / f"{cell}.toml").unlink()
        else:
            shutil.copy(CASES / case, folder / f"{cell}.toml")
    return folder


def post(run_post, log, designs=None):
    arguments = ("--designs", designs) if designs is not None else ()
    return run_post(POST, log=log, arguments=arguments)


def post_figures(result):
    assert result.returncode == 0, f"capacitors_post exited with {result.returncode}: {result.stderr}"
    return parse_figures(result.stdout, POST_FIGURES)


def run_bench(tmp_path, stand_ins):
    """Run the deck with stand-ins for some cells and Babka's netlists for the rest."""
    return run_deck(tmp_path, DECK, {cell: CASES / case for cell, case in stand_ins.items()}, BENCH_FIGURES)


def hand_capacitance_ff(design, index):
    """Capacitance of capacitor index (from 1) from the agreed unit model times its units."""
    capacitors = design["capacitors"]
    width_um, height_um = capacitors["unit_width"], capacitors["unit_height"]
    unit = AREA_FF_PER_UM2 * width_um * height_um + EDGE_FF_PER_UM * 2 * (width_um + height_um)
    return unit * capacitors["units"][index - 1]


# Deck on stand-ins
@pytest.mark.parametrize("stand_in, c1, expected", [
    ("c1_high.spice", 808, 1.0),
    ("c1_low.spice", 792, -1.0),
], ids=["c1_high", "c1_low"])
def test_stand_in_capacitances(tmp_path, run_post, report, stand_in, c1, expected):
    folder, figures = run_bench(tmp_path, {LARGEST: stand_in})
    result = post(run_post, folder / "run.log")
    errors = post_figures(result)
    report(f"{stand_in}: c1 {figures['capacitors_large_c1_ff']:.6f} fF, "
           f"c2 {figures['capacitors_large_c2_ff']:.6f} fF, error {errors['ratio_error_signed_pct']:.6f} %")

    # Stray capacitance to vss and to the other capacitor's bottom plate must not count
    assert figures["capacitors_large_c1_ff"] == pytest.approx(c1, rel=1e-6)
    assert figures["capacitors_large_c2_ff"] == pytest.approx(800, rel=1e-6)
    assert errors["capacitors_large_error_signed_pct"] == pytest.approx(expected, abs=1e-4)
    assert errors["ratio_error_signed_pct"] == pytest.approx(expected, abs=1e-4)
    assert errors["ratio_error_pct"] == pytest.approx(abs(expected), abs=1e-4)
    assert worst_cell(result.stderr) == LARGEST


def test_unequal_units_meet_unit_ratio(tmp_path, run_post, report):
    folder, figures = run_bench(tmp_path, {LARGEST: "units_8_4.spice"})
    errors = post_figures(post(run_post, folder / "run.log", designs_folder(tmp_path, {LARGEST: "units_8_4.toml"})))
    report(f"units 8 to 4: c1 {figures['capacitors_large_c1_ff']:.6f} fF, "
           f"c2 {figures['capacitors_large_c2_ff']:.6f} fF, error {errors['ratio_error_signed_pct']:.6f} %")

    assert figures["capacitors_large_c1_ff"] == pytest.approx(800, rel=1e-9)
    assert figures["capacitors_large_c2_ff"] == pytest.approx(400, rel=1e-9)
    assert errors["ratio_error_pct"] == pytest.approx(0, abs=1e-6)


def test_kit_capacitance_matches_hand_calculation(tmp_path, run_post, report):
    folder, figures = run_bench(tmp_path, {})
    errors = post_figures(post(run_post, folder / "run.log"))

    # Compare every capacitor of Babka's netlists with the unit model
    for name, value in figures.items():
        cell, index = re.fullmatch(r"(\w+)_c(\d)_ff", name).groups()
        expected = hand_capacitance_ff(read_design(cell), int(index))
        report(f"cap_cmim at typ: {name} {value:.4f} fF, hand {expected:.4f} fF")
        assert value == pytest.approx(expected, rel=1e-6)

    for cell in CELLS:
        assert errors[f"{cell}_error_signed_pct"] == 0
    assert errors["ratio_error_pct"] == 0


def test_missing_stand_in_fails(tmp_path, report):
    with pytest.raises(BenchError) as caught:
        run_deck(tmp_path, DECK, None, BENCH_FIGURES)
    report(f"missing stand-in: {str(caught.value).splitlines()[0]}")


# Faults in Babka's form of capacitors_large
def test_dropped_unit_moves_figure(tmp_path, run_post, report):
    folder, figures = run_bench(tmp_path, {LARGEST: "dropped_unit.spice"})
    result = post(run_post, folder / "run.log")
    errors = post_figures(result)
    report(f"dropped unit: c1 {figures['capacitors_large_c1_ff']:.4f} fF, "
           f"c2 {figures['capacitors_large_c2_ff']:.4f} fF, error {errors['capacitors_large_error_signed_pct']:.6f} %")

    assert errors["capacitors_large_error_signed_pct"] == pytest.approx(100 * (7 / 8 - 1), abs=1e-6)
    assert errors["ratio_error_pct"] > LIMIT_PCT
    assert worst_cell(result.stderr) == LARGEST


def test_floating_plate_fails(tmp_path, run_post, report):
    # ngspice still prints both capacitances, after its gmin and source stepping failed
    folder, figures = run_bench(tmp_path, {LARGEST: "floating_plate.spice"})
    result = post(run_post, folder / "run.log")
    report(f"floating plate: c1 {figures['capacitors_large_c1_ff']:.4f} fF printed, post exit {result.returncode}, "
           f"{result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert "singular matrix" in result.stderr
    assert "ratio_error" not in result.stdout


@pytest.mark.xfail(strict=True, reason="with capacitor 1's plates swapped the bench prints "
                   "capacitors_large_error_signed_pct = 0.000000 (c1 and c2 both 778.24 fF), because the kit's "
                   "cap_cmim has the same capacitance from either plate; only LVS sees the swap")
def test_swapped_plates_move_figure(tmp_path, run_post, report):
    folder, figures = run_bench(tmp_path, {LARGEST: "swapped_plates.spice"})
    errors = post_figures(post(run_post, folder / "run.log"))
    report(f"swapped plates: c1 {figures['capacitors_large_c1_ff']:.6f} fF, "
           f"c2 {figures['capacitors_large_c2_ff']:.6f} fF, error {errors['capacitors_large_error_signed_pct']:.6f} %")

    assert abs(errors["capacitors_large_error_signed_pct"]) > LIMIT_PCT


# Worst pick
@pytest.mark.parametrize("c1, c3, pair, expected", [
    (15, 15.015, "c1/c2", 100 * (30 / 30.18 - 1)),
    (15.015, 15, "c2/c3", 100 * (30.18 / 30 - 1)),
], ids=["worst_first", "worst_last"])
def test_worst_pair_in_both_orders(run_post, report, c1, c3, pair, expected):
    # Capacitor 2 of capacitors_minimum lies 0.6 % high against one of its neighbours and 0.5 % against the other
    changes = {"capacitors_minimum_c1_ff": str(c1), "capacitors_minimum_c2_ff": "30.18",
               "capacitors_minimum_c3_ff": str(c3)}
    result = post(run_post, bench_log(changes))
    figures = post_figures(result)
    report(f"c1 {c1}, c2 30.18, c3 {c3} fF: capacitors_minimum_error_signed_pct "
           f"{figures['capacitors_minimum_error_signed_pct']}")

    assert f"worst pair {pair}" in result.stderr
    assert figures["capacitors_minimum_error_signed_pct"] == pytest.approx(expected, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(abs(expected), abs=1e-6)
    assert figures["ratio_error_signed_pct"] == 0
    assert worst_cell(result.stderr) == "capacitors_minimum"


@pytest.mark.parametrize("small, large, worst", [
    ("50.15", "994", LARGEST),
    ("49.7", "1003", "capacitors_small"),
    ("50.2", "1004", "capacitors_small"),
], ids=["worst_later", "worst_earlier", "tie"])
def test_worst_cell_in_both_orders(run_post, report, small, large, worst):
    result = post(run_post, bench_log({"capacitors_small_c1_ff": small, "capacitors_large_c1_ff": large}))
    figures = post_figures(result)
    report(f"small c1 {small} fF, large c1 {large} fF: worst cell {worst_cell(result.stderr)}, "
           f"ratio_error_pct {figures['ratio_error_pct']}")

    small_error = 100 * (float(small) / 50 - 1)
    large_error = 100 * (float(large) / 1000 - 1)
    assert figures["capacitors_small_error_signed_pct"] == pytest.approx(small_error, abs=1e-6)
    assert figures["capacitors_large_error_signed_pct"] == pytest.approx(large_error, abs=1e-6)
    assert figures["ratio_error_signed_pct"] == pytest.approx(large_error, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(max(abs(small_error), abs(large_error)), abs=1e-6)
    assert worst_cell(result.stderr) == worst


# Limits
@pytest.mark.parametrize("name, value, expected", [
    ("capacitors_large_c1_ff", "1004.99", 0.499),
    ("capacitors_large_c1_ff", "1005.01", 0.501),
    ("capacitors_large_c1_ff", "995.01", -0.499),
    ("capacitors_large_c1_ff", "994.99", -0.501),
    ("capacitors_medium_c2_ff", "150.7533", 100 * (150 / 150.7533 - 1)),
    ("capacitors_medium_c2_ff", "150.7553", 100 * (150 / 150.7553 - 1)),
    ("capacitors_minimum_c3_ff", "14.9254", 100 * (15 / 14.9254 - 1)),
    ("capacitors_minimum_c3_ff", "14.9253", 100 * (15 / 14.9253 - 1)),
    ("capacitors_maximum_c1_ff", "8492.1655", 0.499),
    ("capacitors_maximum_c1_ff", "8492.3345", 0.501),
])
def test_figures_beside_limit(run_post, report, name, value, expected):
    cell = name.rsplit("_c", 1)[0]
    figures = post_figures(post(run_post, bench_log({name: value})))
    report(f"{name} = {value}: {cell}_error_signed_pct {figures[f'{cell}_error_signed_pct']}, "
           f"ratio_error_pct {figures['ratio_error_pct']}")

    assert figures[f"{cell}_error_signed_pct"] == pytest.approx(expected, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(abs(expected), abs=1e-6)
    assert (figures["ratio_error_pct"] > LIMIT_PCT) == (abs(expected) > LIMIT_PCT)


# Broken inputs
@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node xcapacitors_large.plate1_8",
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "doAnalyses: iteration limit reached",
])
def test_unsolved_operating_point_fails(run_post, report, line):
    result = post(run_post, bench_log(extra=line))
    report(f"{line}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert "operating point was not solved" in result.stderr
    assert "ratio_error" not in result.stdout


@pytest.mark.parametrize("log, message", [
    (None, "cannot read"),
    ("", "capacitors_small_c1_ff printed 0 times"),
    (bench_log({"capacitors_large_c2_ff": None}), "capacitors_large_c2_ff printed 0 times"),
    (bench_log({"capacitors_minimum_c3_ff": None}), "capacitors_minimum_c3_ff printed 0 times"),
    (bench_log({"capacitors_maximum_c2_ff": None}), "capacitors_maximum_c2_ff printed 0 times"),
    (bench_log(extra="capacitors_medium_c2_ff = 1.5e+02"), "capacitors_medium_c2_ff printed 2 times"),
    (bench_log(extra="capacitors_large_c3_ff = 1e+03"), "capacitors_large_c3_ff is printed"),
    (bench_log({"capacitors_large_c1_ff": "1.0e+03x"}), "is no number"),
    (bench_log({"capacitors_large_c1_ff": "nan"}), "is no number"),
    (bench_log({"capacitors_large_c1_ff": "1e999"}), "is not finite"),
    (bench_log({"capacitors_large_c1_ff": "0"}), "must be positive"),
    (bench_log({"capacitors_minimum_c2_ff": "-30"}), "must be positive"),
    (bench_log(extra="Error: no such vector vlarge_sense2#branch"), "ngspice error"),
], ids=["no_log", "empty", "missing_large", "missing_third", "missing_maximum", "twice", "extra_capacitor", "garbled", "nan",
        "infinite", "zero", "negative", "error"])
def test_broken_log_fails(run_post, report, log, message):
    result = post(run_post, log)
    report(f"{message}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert message in result.stderr
    assert "ratio_error" not in result.stdout


@pytest.mark.parametrize("case, message", [
    (None, "cannot read the design file"),
    ("broken_toml.toml", "is no valid TOML"),
    ("misspelt_table.toml", "has no [capacitors] table"),
    ("missing_units.toml", "has no capacitors.units"),
    ("one_unit.toml", "must be two or more whole numbers"),
    ("zero_units.toml", "must be two or more whole numbers"),
    ("fractional_units.toml", "must be two or more whole numbers"),
    ("boolean_units.toml", "must be two or more whole numbers"),
    ("three_units.toml", "capacitors_large_c3_ff printed 0 times"),
])
def test_broken_design_fails(tmp_path, run_post, report, case, message):
    result = post(run_post, bench_log(), designs_folder(tmp_path, {LARGEST: case}))
    report(f"{case or 'no design file'}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert message in result.stderr
    assert "ratio_error" not in result.stdout


# Run folder
def test_folder_option_replaces_environment(run_post):
    (run_post.folder / "run.log").write_text(bench_log({"capacitors_large_c1_ff": "1005.01"}))
    result = run_post(POST, arguments=("--folder", run_post.folder), environment=run_post.bare_environment)

    assert post_figures(result)["ratio_error_pct"] == pytest.approx(0.501, abs=1e-6)


def test_unset_folder_fails(run_post):
    result = run_post(POST, log=bench_log(), environment=run_post.bare_environment)

    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# Arithmetic
def test_pair_errors():
    errors = capacitors_post.pair_errors((15, 30.18, 15.015), (3, 6, 3))

    assert list(errors) == ["c1/c2", "c1/c3", "c2/c3"]
    assert errors["c1/c2"] == pytest.approx(100 * (30 / 30.18 - 1), abs=1e-12)
    assert errors["c1/c3"] == pytest.approx(100 * (15 / 15.015 - 1), abs=1e-12)
    assert errors["c2/c3"] == pytest.approx(100 * (30.18 / 30.03 - 1), abs=1e-12)
    assert capacitors_post.read_units(DESIGNS / "capacitors_minimum.toml") == [3, 6, 3]
