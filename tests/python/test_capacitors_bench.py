# Capacitor bench tests

import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from bench_deck import ROOT, BenchError, parse_figures, run_deck

sys.path.insert(0, str(ROOT / "benches"))
import bench_post  # noqa: E402
import capacitors_post  # noqa: E402

DECK = ROOT / "benches" / "capacitors.sp"
POST = ROOT / "benches" / "capacitors_post.py"
CASES = ROOT / "tests" / "cases" / "capacitors_bench"
DESIGN = CASES / "capacitors_large.toml"

BENCH_FIGURES = ("c1_ff", "c2_ff")
POST_FIGURES = ("ratio_error_signed_pct", "ratio_error_pct")
LIMIT_PCT = 0.5

# Agreed hand model of one cap_cmim unit at typ
AREA_FF_PER_UM2 = 1.5
EDGE_FF_PER_UM = 0.04


def run_post(folder, design=DESIGN, environment=None, arguments=()):
    environment = (os.environ | {"SIGNOFF_DIR": str(folder)}) if environment is None else environment
    return subprocess.run([sys.executable, str(POST), "--design", str(design), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def post_figures(folder, design=DESIGN):
    result = run_post(folder, design)
    assert result.returncode == 0, f"capacitors_post exited with {result.returncode}: {result.stderr}"
    return parse_figures(result.stdout, POST_FIGURES)


def post_log(tmp_path, log_name, design=DESIGN):
    shutil.copy(CASES / log_name, tmp_path / "run.log")
    return run_post(tmp_path, design)


def run_bench(folder, stand_in):
    stand_in = None if stand_in is None else CASES / stand_in
    return run_deck(folder, DECK, stand_in, BENCH_FIGURES)


def hand_capacitance_ff(design):
    """Capacitance of capacitor 1 from the agreed unit model times its units."""
    capacitors = design["capacitors"]
    width_um, height_um = capacitors["unit_width"], capacitors["unit_height"]
    unit = AREA_FF_PER_UM2 * width_um * height_um + EDGE_FF_PER_UM * 2 * (width_um + height_um)
    return unit * capacitors["units"][0]


@pytest.mark.parametrize("stand_in, c1, expected", [
    ("c1_high.spice", 808, 1.0),
    ("c1_low.spice", 792, -1.0),
], ids=["c1_high", "c1_low"])
def test_stand_in_capacitances(tmp_path, report, stand_in, c1, expected):
    folder, figures = run_bench(tmp_path, stand_in)
    errors = post_figures(folder)
    report(f"{stand_in}: c1 {figures['c1_ff']:.6f} fF, c2 {figures['c2_ff']:.6f} fF, "
           f"error {errors['ratio_error_signed_pct']:.6f} %")

    # Stray capacitance to vss and to the other capacitor's bottom plate must not count
    assert figures["c1_ff"] == pytest.approx(c1, rel=1e-6)
    assert figures["c2_ff"] == pytest.approx(800, rel=1e-6)
    assert errors["ratio_error_signed_pct"] == pytest.approx(expected, abs=1e-4)
    assert errors["ratio_error_pct"] == pytest.approx(abs(expected), abs=1e-4)


def test_unequal_units_meet_unit_ratio(tmp_path, report):
    design = CASES / "units_8_4.toml"
    folder, figures = run_bench(tmp_path, "units_8_4.spice")
    errors = post_figures(folder, design)
    report(f"units 8 to 4: c1 {figures['c1_ff']:.6f} fF, c2 {figures['c2_ff']:.6f} fF, "
           f"error {errors['ratio_error_signed_pct']:.6f} %")

    assert figures["c1_ff"] == pytest.approx(800, rel=1e-9)
    assert figures["c2_ff"] == pytest.approx(400, rel=1e-9)
    assert errors["ratio_error_pct"] == pytest.approx(0, abs=1e-6)


def test_kit_capacitance_matches_hand_calculation(tmp_path, report):
    with open(DESIGN, "rb") as file:
        design = tomllib.load(file)
    folder, figures = run_bench(tmp_path, "interface_large.spice")
    errors = post_figures(folder)
    expected = hand_capacitance_ff(design)
    report(f"cap_cmim at typ: c1 {figures['c1_ff']:.4f} fF, c2 {figures['c2_ff']:.4f} fF, "
           f"hand {expected:.4f} fF, error {errors['ratio_error_signed_pct']:.6f} %")

    assert figures["c1_ff"] == pytest.approx(expected, rel=0.01)
    assert figures["c2_ff"] == pytest.approx(figures["c1_ff"], rel=1e-9)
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
    ("units_8_4.toml", 0),
    ("capacitors_large.toml", 100),
])
def test_nominal_ratio_follows_units(tmp_path, report, design_name, expected):
    result = post_log(tmp_path, "double_ratio.txt", CASES / design_name)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout, POST_FIGURES)
    report(f"c1 = 2 c2 against {design_name}: ratio_error_signed_pct {figures['ratio_error_signed_pct']}")

    assert figures["ratio_error_signed_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("log_name, message", [
    (None, "cannot read"),
    ("empty.txt", "c1_ff printed 0 times"),
    ("missing_second.txt", "c2_ff printed 0 times"),
    ("twice.txt", "c2_ff printed 2 times"),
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
    ("misspelt_table.toml", "has no [capacitors] table"),
    ("missing_units.toml", "has no capacitors.units"),
    ("three_units.toml", "must be two whole numbers"),
    ("zero_units.toml", "must be two whole numbers"),
    ("fractional_units.toml", "must be two whole numbers"),
    ("boolean_units.toml", "must be two whole numbers"),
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
    assert bench_post.ratio_error_pct(778.24, 778.24, 1) == 0
    assert bench_post.ratio_error_pct(1005.01, 1000, 1) == pytest.approx(0.501, abs=1e-12)
    assert bench_post.ratio_error_pct(800, 400, 2) == 0
    assert bench_post.figure("ratio_error_signed_pct", -1e-9, 6) == "ratio_error_signed_pct = 0.000000"


def test_capacitances_parse():
    text = (CASES / "under_limit.txt").read_text()
    assert capacitors_post.read_capacitances(text) == (1004.99, 1000)
    assert capacitors_post.read_nominal_ratio(DESIGN) == 1
    assert capacitors_post.read_nominal_ratio(CASES / "units_8_4.toml") == 2
