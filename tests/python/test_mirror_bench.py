# Mirror bench tests

import os
import shutil
import subprocess
import sys

import pytest

from bench_deck import ROOT, BenchError, parse_figures, run_deck  # noqa: F401
from test_mos_bench import degeneration_loss_pct

sys.path.insert(0, str(ROOT / "benches"))
import bench_post  # noqa: E402
import mirror_post  # noqa: E402

DECK = ROOT / "benches" / "mirror.sp"
POST = ROOT / "benches" / "mirror_post.py"
CASES = ROOT / "tests" / "cases" / "mirror_bench"
DESIGN = CASES / "mirror_large.toml"

BENCH_FIGURES = ("iref_ua", "iout_ua")
POST_FIGURES = ("ratio_error_signed_pct", "ratio_error_pct")
POINT_FIGURES = ("ids", "gm", "gmb", "gds")
OUTPUT_DEVICE = "@n.xdut.xmout.nsg13_lv_nmos"
LIMIT_PCT = 1


def run_post(folder, design=DESIGN, environment=None):
    environment = (os.environ | {"SIGNOFF_DIR": str(folder)}) if environment is None else environment
    return subprocess.run([sys.executable, str(POST), "--design", str(design)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def post_figures(folder, design=DESIGN):
    result = run_post(folder, design)
    assert result.returncode == 0, f"mirror_post exited with {result.returncode}: {result.stderr}"
    return parse_figures(result.stdout, POST_FIGURES)


def post_log(tmp_path, log_name, design=DESIGN):
    shutil.copy(CASES / log_name, tmp_path / "run.log")
    return run_post(tmp_path, design)


def run_bench(folder, stand_in, probes=()):
    stand_in = None if stand_in is None else CASES / stand_in
    return run_deck(folder, DECK, stand_in, BENCH_FIGURES, probes)


@pytest.fixture(scope="module")
def output_point(tmp_path_factory):
    probes = tuple((name, f"{OUTPUT_DEVICE}[{name}]") for name in POINT_FIGURES)
    _, figures = run_bench(tmp_path_factory.mktemp("output_op"), "ideal.spice", probes)
    return {name: figures[name] for name in POINT_FIGURES}


def test_ideal_stand_in_has_no_ratio_error(tmp_path, report):
    folder, figures = run_bench(tmp_path, "ideal.spice")
    errors = post_figures(folder)
    report(f"ideal: iref {figures['iref_ua']:.6f} uA, iout {figures['iout_ua']:.6f} uA, "
           f"error {errors['ratio_error_signed_pct']:.6f} %")

    assert figures["iref_ua"] == pytest.approx(50, rel=1e-9)
    assert figures["iout_ua"] == pytest.approx(200, rel=1e-3)
    assert abs(errors["ratio_error_signed_pct"]) <= 0.05
    assert errors["ratio_error_pct"] == pytest.approx(abs(errors["ratio_error_signed_pct"]), abs=1e-6)


def test_source_resistance_matches_hand_calculation(tmp_path, report, output_point):
    folder, figures = run_bench(tmp_path, "source_5ohm.spice")
    errors = post_figures(folder)

    # Lower the output current by the source degeneration of the output device
    expected = -degeneration_loss_pct(output_point, source_ohm=5)
    report(f"5 ohm source: iout {figures['iout_ua']:.4f} uA, printed {errors['ratio_error_signed_pct']:.4f} %, "
           f"hand {expected:.4f} % (gm {output_point['gm']:.4e} S, gmb {output_point['gmb']:.4e} S, "
           f"gds {output_point['gds']:.4e} S)")

    assert output_point["ids"] == pytest.approx(200e-6, rel=1e-3)
    assert errors["ratio_error_signed_pct"] == pytest.approx(expected, rel=0.1)
    assert errors["ratio_error_pct"] > LIMIT_PCT


def test_missing_stand_in_fails(tmp_path, report):
    with pytest.raises(BenchError) as caught:
        run_bench(tmp_path, None)
    report(f"missing stand-in: {str(caught.value).splitlines()[0]}")


@pytest.mark.parametrize("log_name, expected", [
    ("above_limit.txt", 1.01),
    ("below_limit.txt", 0.99),
    ("low_output.txt", -1.01),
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


def test_sign_follows_output_current(tmp_path):
    high = post_log(tmp_path, "above_limit.txt")
    low = post_log(tmp_path, "low_output.txt")
    high_error = parse_figures(high.stdout, POST_FIGURES)["ratio_error_signed_pct"]
    low_error = parse_figures(low.stdout, POST_FIGURES)["ratio_error_signed_pct"]

    assert high_error > 0 > low_error


@pytest.mark.parametrize("log_name, message", [
    (None, "cannot read"),
    ("empty.txt", "printed 0 times"),
    ("missing_output.txt", "iout_ua printed 0 times"),
    ("twice.txt", "iout_ua printed 2 times"),
    ("garbled.txt", "is no number"),
    ("nan.txt", "is no number"),
    ("infinite.txt", "is not finite"),
    ("zero_reference.txt", "must be positive"),
    ("negative_reference.txt", "must be positive"),
    ("error.txt", "ngspice error"),
])
def test_broken_log_fails(tmp_path, report, log_name, message):
    result = run_post(tmp_path) if log_name is None else post_log(tmp_path, log_name)
    report(f"{log_name or 'no run.log'}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert message in result.stderr
    assert "ratio_error" not in result.stdout


@pytest.mark.parametrize("design_name, message", [
    ("missing_ratio.toml", "has no mirror.ratio"),
    ("fractional_ratio.toml", "must be a whole number"),
    ("zero_ratio.toml", "must be a whole number"),
    ("absent.toml", "cannot read the design file"),
])
def test_broken_design_fails(tmp_path, report, design_name, message):
    result = post_log(tmp_path, "below_limit.txt", CASES / design_name)
    report(f"{design_name}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert message in result.stderr


def test_unset_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_post(ROOT, environment=environment)

    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_ratio_error_arithmetic():
    assert mirror_post.ratio_error_pct(50, 200, 4) == 0
    assert mirror_post.ratio_error_pct(50, 202.02, 4) == pytest.approx(1.01, abs=1e-12)
    assert mirror_post.ratio_error_pct(25, 24.75, 1) == pytest.approx(-1, abs=1e-12)
    assert bench_post.figure("ratio_error_signed_pct", -1e-9, 6) == "ratio_error_signed_pct = 0.000000"


def test_currents_parse():
    text = (CASES / "below_limit.txt").read_text()
    assert mirror_post.read_currents(text) == (50, 201.98)
    assert mirror_post.read_ratio(DESIGN) == 4
