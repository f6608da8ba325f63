# Resistor bench tests

import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from bench_deck import ROOT, BenchError, parse_figures, run_deck

sys.path.insert(0, str(ROOT / "benches"))
import bench_post  # noqa: E402
import resistors_post  # noqa: E402

DECK = ROOT / "benches" / "resistors.sp"
POST = ROOT / "benches" / "resistors_post.py"
CASES = ROOT / "tests" / "cases" / "resistors_bench"
DESIGN = CASES / "resistors_large.toml"

BENCH_FIGURES = ("r1_ohm", "r2_ohm")
POST_FIGURES = ("ratio_error_signed_pct", "ratio_error_pct")
LIMIT_PCT = 0.5

# Hand model of one rppd segment at typ. The kit's rppd subcircuit widens w by 6 nm, and its
# r3_cmc card adds its own xw of 6 nm on top.
SHEET_OHM = 260
WIDTH_BIAS_UM = 0.012
END_OHM_M = 35e-6


def run_post(folder, design=DESIGN, environment=None, arguments=()):
    environment = (os.environ | {"SIGNOFF_DIR": str(folder)}) if environment is None else environment
    return subprocess.run([sys.executable, str(POST), "--design", str(design), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def post_figures(folder, design=DESIGN):
    result = run_post(folder, design)
    assert result.returncode == 0, f"resistors_post exited with {result.returncode}: {result.stderr}"
    return parse_figures(result.stdout, POST_FIGURES)


def post_log(tmp_path, log_name, design=DESIGN):
    shutil.copy(CASES / log_name, tmp_path / "run.log")
    return run_post(tmp_path, design)


def run_bench(folder, stand_in):
    stand_in = None if stand_in is None else CASES / stand_in
    return run_deck(folder, DECK, stand_in, BENCH_FIGURES)


def hand_resistance_ohm(design):
    """Resistance of resistor 1 from the agreed segment model, combined per connection."""
    resistors = design["resistors"]
    width_um = resistors["segment_width"]
    segment = SHEET_OHM * resistors["segment_length"] / (width_um + WIDTH_BIAS_UM) + 2 * END_OHM_M / (width_um * 1e-6)
    count = resistors["segments"][0]
    return segment * count if resistors["connection"] == "series" else segment / count


@pytest.mark.parametrize("stand_in, r1, expected", [
    ("r1_high.spice", 1010, 1.0),
    ("r1_low.spice", 990, -1.0),
], ids=["r1_high", "r1_low"])
def test_stand_in_resistances(tmp_path, report, stand_in, r1, expected):
    folder, figures = run_bench(tmp_path, stand_in)
    errors = post_figures(folder)
    report(f"{stand_in}: r1 {figures['r1_ohm']:.6f} ohm, r2 {figures['r2_ohm']:.6f} ohm, "
           f"error {errors['ratio_error_signed_pct']:.6f} %")

    # Sense on the b side, so a leak to sub from either a port must not count
    assert figures["r1_ohm"] == pytest.approx(r1, rel=1e-9)
    assert figures["r2_ohm"] == pytest.approx(1000, rel=1e-9)
    assert errors["ratio_error_signed_pct"] == pytest.approx(expected, abs=1e-6)
    assert errors["ratio_error_pct"] == pytest.approx(abs(expected), abs=1e-6)


def test_series_stand_in_meets_segment_ratio(tmp_path, report):
    design = CASES / "series_4_2.toml"
    folder, figures = run_bench(tmp_path, "series_4_2.spice")
    errors = post_figures(folder, design)
    report(f"series 4 to 2: r1 {figures['r1_ohm']:.6f} ohm, r2 {figures['r2_ohm']:.6f} ohm, "
           f"error {errors['ratio_error_signed_pct']:.6f} %")

    assert figures["r1_ohm"] == pytest.approx(2000, rel=1e-9)
    assert figures["r2_ohm"] == pytest.approx(1000, rel=1e-9)
    assert errors["ratio_error_pct"] == 0


def test_kit_resistance_matches_hand_calculation(tmp_path, report):
    with open(DESIGN, "rb") as file:
        design = tomllib.load(file)
    folder, figures = run_bench(tmp_path, "interface_large.spice")
    errors = post_figures(folder)
    expected = hand_resistance_ohm(design)
    report(f"rppd at typ: r1 {figures['r1_ohm']:.4f} ohm, r2 {figures['r2_ohm']:.4f} ohm, "
           f"hand {expected:.4f} ohm, error {errors['ratio_error_signed_pct']:.6f} %")

    assert figures["r1_ohm"] == pytest.approx(expected, rel=1e-4)
    assert figures["r2_ohm"] == pytest.approx(figures["r1_ohm"], rel=1e-9)
    assert errors["ratio_error_pct"] == 0


def test_missing_stand_in_fails(tmp_path, report):
    with pytest.raises(BenchError) as caught:
        run_bench(tmp_path, None)
    report(f"missing stand-in: {str(caught.value).splitlines()[0]}")


@pytest.mark.parametrize("log_name, expected", [
    ("under_limit.txt", 0.499),
    ("past_limit.txt", 0.501),
    ("low_under_limit.txt", -0.499),
    ("low_past_limit.txt", -0.501),
])
def test_figures_beside_limit(tmp_path, report, log_name, expected):
    result = post_log(tmp_path, log_name)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout, POST_FIGURES)
    report(f"{log_name}: ratio_error_signed_pct {figures['ratio_error_signed_pct']}, "
           f"ratio_error_pct {figures['ratio_error_pct']}")

    assert figures["ratio_error_signed_pct"] == pytest.approx(expected, abs=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(abs(expected), abs=1e-6)
    assert (figures["ratio_error_pct"] > LIMIT_PCT) == (abs(expected) > LIMIT_PCT)


@pytest.mark.parametrize("design_name, expected", [
    ("series_4_2.toml", 0),
    ("parallel_2_4.toml", 0),
    ("resistors_large.toml", 100),
])
def test_nominal_ratio_follows_connection(tmp_path, report, design_name, expected):
    result = post_log(tmp_path, "double_ratio.txt", CASES / design_name)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout, POST_FIGURES)
    report(f"r1 = 2 r2 against {design_name}: ratio_error_signed_pct {figures['ratio_error_signed_pct']}")

    assert figures["ratio_error_signed_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("log_name, message", [
    (None, "cannot read"),
    ("empty.txt", "r1_ohm printed 0 times"),
    ("missing_second.txt", "r2_ohm printed 0 times"),
    ("twice.txt", "r2_ohm printed 2 times"),
    ("garbled.txt", "is no number"),
    ("nan.txt", "is no number"),
    ("infinite.txt", "is not finite"),
    ("zero.txt", "must be positive"),
    ("negative.txt", "must be positive"),
    ("error.txt", "ngspice error"),
])
def test_broken_log_fails(tmp_path, report, log_name, message):
    result = run_post(tmp_path) if log_name is None else post_log(tmp_path, log_name)
    report(f"{log_name or 'no run.log'}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert message in result.stderr
    assert "ratio_error" not in result.stdout


@pytest.mark.parametrize("design_name, message", [
    ("absent.toml", "cannot read the design file"),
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
def test_broken_design_fails(tmp_path, report, design_name, message):
    result = post_log(tmp_path, "under_limit.txt", CASES / design_name)
    report(f"{design_name}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert message in result.stderr
    assert "ratio_error" not in result.stdout


def test_folder_option_replaces_environment(tmp_path):
    shutil.copy(CASES / "past_limit.txt", tmp_path / "run.log")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_post(ROOT, environment=environment, arguments=("--folder", str(tmp_path)))

    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout, POST_FIGURES)["ratio_error_pct"] == pytest.approx(0.501, abs=1e-6)


def test_unset_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_post(ROOT, environment=environment)

    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_ratio_error_arithmetic():
    assert bench_post.ratio_error_pct(1000, 1000, 1) == 0
    assert bench_post.ratio_error_pct(1005.01, 1000, 1) == pytest.approx(0.501, abs=1e-12)
    assert bench_post.ratio_error_pct(1000, 1000, 2) == pytest.approx(-50, abs=1e-12)
    assert bench_post.figure("ratio_error_signed_pct", -1e-9, 6) == "ratio_error_signed_pct = 0.000000"


def test_resistances_parse():
    text = (CASES / "under_limit.txt").read_text()
    assert resistors_post.read_resistances(text) == (1004.99, 1000)
    assert resistors_post.read_nominal_ratio(DESIGN) == 1
    assert resistors_post.read_nominal_ratio(CASES / "series_4_2.toml") == 2
    assert resistors_post.read_nominal_ratio(CASES / "parallel_2_4.toml") == 2
