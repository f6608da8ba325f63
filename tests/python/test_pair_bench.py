# Pair bench tests

import os
import shutil
import subprocess
import sys

import pytest

from bench_deck import ROOT, BenchError, parse_figures, run_deck

sys.path.insert(0, str(ROOT / "benches"))
import pair_post  # noqa: E402

DECK = ROOT / "benches" / "pair.sp"
POST = ROOT / "benches" / "pair_post.py"
CASES = ROOT / "tests" / "cases" / "pair_bench"
SWEEP = "pair_sweep.txt"

BENCH_FIGURES = ("tail_v",)
POST_FIGURES = ("offset_uv", "offset_abs_uv")
POINT_FIGURES = ("ids", "gm", "gmb", "gds")
DEVICE_A = "@n.xdut.xma.nsg13_lv_nmos"
LIMIT_UV = 500


def run_post(folder, environment=None):
    environment = (os.environ | {"SIGNOFF_DIR": str(folder)}) if environment is None else environment
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def post_figures(folder):
    result = run_post(folder)
    assert result.returncode == 0, f"pair_post exited with {result.returncode}: {result.stderr}"
    return parse_figures(result.stdout, POST_FIGURES)


def post_sweep(tmp_path, sweep_name):
    shutil.copy(CASES / sweep_name, tmp_path / SWEEP)
    return run_post(tmp_path)


def run_bench(folder, stand_in, probes=()):
    stand_in = None if stand_in is None else CASES / stand_in
    return run_deck(folder, DECK, stand_in, BENCH_FIGURES, probes)


def source_offset_uv(point, source_ohm):
    """First-order offset of a resistance in series with the source of device A, in uV.

    At equal currents the resistance drops ids * R, which lowers A's gate, body and drain
    voltages against its source, so the gate must rise by ids * R * (gm + gmb + gds) / gm.
    """
    return 1e6 * point["ids"] * source_ohm * (point["gm"] + point["gmb"] + point["gds"]) / point["gm"]


@pytest.fixture(scope="module")
def device_point(tmp_path_factory):
    probes = tuple((name, f"{DEVICE_A}[{name}]") for name in POINT_FIGURES)
    _, figures = run_bench(tmp_path_factory.mktemp("device_op"), "ideal.spice", probes)
    return {name: figures[name] for name in POINT_FIGURES}


def test_ideal_stand_in_has_no_offset(tmp_path, report):
    folder, figures = run_bench(tmp_path, "ideal.spice")
    offsets = post_figures(folder)
    report(f"ideal: tail {figures['tail_v']:.4f} V, offset {offsets['offset_uv']:.4f} uV")

    assert 0.05 < figures["tail_v"] < 0.5
    assert abs(offsets["offset_uv"]) < 1
    assert offsets["offset_abs_uv"] == pytest.approx(abs(offsets["offset_uv"]), abs=1e-4)


@pytest.mark.parametrize("stand_in, sign", [("source_a_2ohm.spice", 1), ("source_b_2ohm.spice", -1)],
                         ids=["source_a", "source_b"])
def test_source_resistance_matches_hand_calculation(tmp_path, report, device_point, stand_in, sign):
    folder, _ = run_bench(tmp_path, stand_in)
    offsets = post_figures(folder)

    # Raise the gate of the degenerated device by its source drop
    expected = sign * source_offset_uv(device_point, 2)
    report(f"{stand_in}: printed {offsets['offset_uv']:.2f} uV, hand {expected:.2f} uV "
           f"(ids {device_point['ids']:.4e} A, gm {device_point['gm']:.4e} S, "
           f"gmb {device_point['gmb']:.4e} S, gds {device_point['gds']:.4e} S)")

    assert device_point["ids"] == pytest.approx(0.6e-3, rel=1e-3)
    assert offsets["offset_uv"] == pytest.approx(expected, rel=0.1)
    assert offsets["offset_abs_uv"] == pytest.approx(abs(expected), rel=0.1)


def test_missing_stand_in_fails(tmp_path, report):
    with pytest.raises(BenchError) as caught:
        run_bench(tmp_path, None)
    report(f"missing stand-in: {str(caught.value).splitlines()[0]}")


@pytest.mark.parametrize("sweep_name, expected", [
    ("above_limit.txt", 501),
    ("below_limit.txt", 499),
    ("negative.txt", -501),
])
def test_figures_beside_limit(tmp_path, report, sweep_name, expected):
    result = post_sweep(tmp_path, sweep_name)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout, POST_FIGURES)
    report(f"{sweep_name}: offset_uv {figures['offset_uv']}, offset_abs_uv {figures['offset_abs_uv']}")

    assert figures["offset_uv"] == pytest.approx(expected, abs=0.01)
    assert figures["offset_abs_uv"] == pytest.approx(abs(expected), abs=0.01)
    assert (figures["offset_abs_uv"] > LIMIT_UV) == (abs(expected) > LIMIT_UV)


def test_sign_follows_crossing(tmp_path):
    positive = parse_figures(post_sweep(tmp_path, "above_limit.txt").stdout, POST_FIGURES)
    negative = parse_figures(post_sweep(tmp_path, "negative.txt").stdout, POST_FIGURES)

    assert positive["offset_uv"] > 0 > negative["offset_uv"]
    assert positive["offset_abs_uv"] == negative["offset_abs_uv"]


@pytest.mark.parametrize("sweep_name, message", [
    (None, "cannot read"),
    ("empty.txt", "is empty"),
    ("header_only.txt", "holds 0 points"),
    ("headerless.txt", "header"),
    ("garbled.txt", "line 12"),
    ("short_line.txt", "line 20"),
    ("outside.txt", "does not cross zero"),
    ("two_crossings.txt", "crosses zero 2 times"),
    ("flat.txt", "crosses zero 41 times"),
    ("falling.txt", "ia does not rise"),
])
def test_broken_sweep_fails(tmp_path, report, sweep_name, message):
    result = run_post(tmp_path) if sweep_name is None else post_sweep(tmp_path, sweep_name)
    report(f"{sweep_name or 'no sweep file'}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert message in result.stderr
    assert "offset" not in result.stdout


def test_unset_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_post(ROOT, environment=environment)

    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_crossing_arithmetic():
    vid = [-1e-3, 0, 1e-3]
    assert pair_post.find_offset(vid, [1, 3, 5], [4, 2, 0]) == pytest.approx(-0.25e-3, abs=1e-15)
    assert pair_post.find_offset(vid, [1, 2, 3], [3, 2, 1]) == 0
    with pytest.raises(pair_post.PostError, match="does not rise"):
        pair_post.find_offset(vid, [5, 3, 1], [0, 2, 4])


def test_sweep_parses():
    vid, ia, ib = pair_post.read_sweep((CASES / "below_limit.txt").read_text())
    assert len(vid) == 41
    assert vid[0] == -2e-3 and ia[0] == 5.91753300e-04 and ib[-1] == 5.95046700e-04
