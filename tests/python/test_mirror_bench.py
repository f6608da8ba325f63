# Mirror bench tests

import re
import sys
import tomllib

import pytest

from bench_deck import ROOT, BenchError, deck_includes, parse_figures, run_deck, worst_cell
from test_mos_bench import degeneration_loss_pct

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "mirror_bench"))
import bench_post  # noqa: E402
import mirror_post  # noqa: E402
import write_logs  # noqa: E402

DECK = ROOT / "benches" / "mirror.sp"
POST = "mirror_post.py"
CASES = ROOT / "tests" / "cases" / "mirror_bench"
DESIGNS = ROOT / "designs" / "primitives"
BUILT = ROOT / "build" / "primitives"

CELLS = ("mirror_small", "mirror_medium", "mirror_large", "mirror_minimum", "mirror_maximum")
LARGEST = "mirror_large"
RATIOS = {"mirror_small": 1, "mirror_medium": 2, "mirror_large": 4, "mirror_minimum": 1, "mirror_maximum": 1}
BENCH_FIGURES = tuple(f"{cell}_{quantity}" for cell in CELLS for quantity in ("iref_ua", "iout_ua"))
CELL_FIGURES = tuple(f"{cell}_error_signed_pct" for cell in CELLS)
POST_FIGURES = CELL_FIGURES + ("ratio_error_signed_pct", "ratio_error_pct")
POINT_FIGURES = ("ids", "gm", "gmb", "gds")
GATE_FIGURES = ("igs", "igd", "igb")
DENSITY_UA_PER_UM = 6.25

# Cells whose gates are too long for that density run at the current per square of mirror_large
SCALED = {"mirror_maximum": 0.5}
LIMIT_PCT = 1


def device(cell, name):
    kind = "pmos" if read_design(DESIGNS / f"{cell}.toml")["mirror"]["device"] == "pmos" else "nmos"
    return f"@n.x{cell}.{name}.nsg13_lv_{kind}"


def read_design(path):
    with open(path, "rb") as file:
        return tomllib.load(file)


def point_probes(cell):
    return tuple((f"{cell}_{name}_{figure}", f"{device(cell, name)}[{figure}]")
                 for name in ("xmref", "xmout") for figure in POINT_FIGURES)


def device_point(figures, cell, name):
    return {figure: figures[f"{cell}_{name}_{figure}"] for figure in POINT_FIGURES}


def run_bench(folder, stand_ins, probes=()):
    """Run the deck with the given stand-ins, taking every other cell from Babka's netlist."""
    if stand_ins is not None:
        stand_ins = {cell: CASES / name for cell, name in stand_ins.items()}
    return run_deck(folder, DECK, stand_ins, BENCH_FIGURES, probes)


def post_figures(run_post, log):
    result = run_post(POST, log=log)
    assert result.returncode == 0, f"mirror_post exited with {result.returncode}: {result.stderr}"
    return parse_figures(result.stdout, POST_FIGURES), result.stderr


def reference_width_um(cell):
    match = re.search(r"(?im)^XMREF\s.*\bw=([\d.]+)u\b", (BUILT / f"{cell}.spice").read_text())
    assert match, f"no reference device in {cell}.spice"
    return float(match.group(1))


def reference_length_um(cell):
    match = re.search(r"(?im)^XMREF\s.*\bl=([\d.]+)u\b", (BUILT / f"{cell}.spice").read_text())
    assert match, f"no reference device in {cell}.spice"
    return float(match.group(1))


def reference_current_ua(cell):
    """Reference current of a cell: the density times the width, times L / length where scaled."""
    current = DENSITY_UA_PER_UM * reference_width_um(cell)
    if cell in SCALED:
        current *= SCALED[cell] / reference_length_um(cell)
    return current


def gate_probes(cell):
    return tuple((f"{cell}_{name}_{figure}", f"{device(cell, name)}[{figure}]")
                 for name in ("xmref", "xmout") for figure in GATE_FIGURES)


def gate_current_ua(figures, cell):
    """Gate current of both devices, which the reference current feeds."""
    return 1e6 * sum(figures[f"{cell}_{name}_{figure}"] for name in ("xmref", "xmout") for figure in GATE_FIGURES)


def reference_gain_pct(reference, output, source_ohm):
    """First-order output rise when the reference device's source sits on a resistance.

    The reference's gate, tied to its drain, rises until its current is back, and the output,
    whose drain follows ref, sees that rise on its gate and drain.
    """
    gate_rise = ((reference["gm"] + reference["gmb"] + reference["gds"]) * reference["ids"] * source_ohm
                 / (reference["gm"] + reference["gds"]))
    return 100 * (output["gm"] + output["gds"]) * gate_rise / output["ids"]


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    probes = sum((point_probes(cell) for cell in ("mirror_large", "mirror_medium")), ()) + gate_probes("mirror_maximum")
    return run_bench(tmp_path_factory.mktemp("schematic"), {}, probes)


# Deck

def test_deck_holds_every_mirror(report):
    mirrors = sorted(path.stem for path in DESIGNS.glob("*.toml")
                     if read_design(path).get("primitive") == "mirror")
    deck = DECK.read_text()
    instances = re.findall(r"(?im)^x(\w+)\s.*\s(\w+)\s*$", deck)
    report(f"designs {', '.join(mirrors)}; deck instances {', '.join(name for name, _ in instances)}")

    assert sorted(CELLS) == mirrors
    assert mirror_post.CELLS == CELLS and mirror_post.LARGEST == LARGEST
    assert [name for name, _ in instances] == [cell for _, cell in instances] == list(CELLS)
    assert deck_includes(deck) == [f"build/primitives/{cell}.spice" for cell in CELLS]
    assert {cell: read_design(DESIGNS / f"{cell}.toml")["mirror"]["ratio"] for cell in CELLS} == RATIOS


def test_schematic_cells_have_no_ratio_error(report, run_post, schematic_run):
    folder, figures = schematic_run
    errors, _ = post_figures(run_post, folder / "run.log")

    for cell in CELLS:
        iref, iout = figures[f"{cell}_iref_ua"], figures[f"{cell}_iout_ua"]
        report(f"{cell}: iref {iref:.6f} uA, iout {iout:.6f} uA, error {errors[f'{cell}_error_signed_pct']:.6f} %")
        assert iref == pytest.approx(reference_current_ua(cell), rel=2e-3)
        if cell in SCALED:
            continue
        assert iout == pytest.approx(RATIOS[cell] * iref, rel=1e-3)
        assert abs(errors[f"{cell}_error_signed_pct"]) <= 0.05

    assert errors["ratio_error_signed_pct"] == errors["mirror_large_error_signed_pct"]
    assert errors["ratio_error_pct"] == pytest.approx(max(abs(errors[name]) for name in CELL_FIGURES), abs=1e-6)


def test_gate_current_sets_the_error_of_long_gates(report, run_post, schematic_run):
    # Each gate of mirror_maximum leaks about 0.36 nA against a reference current of 0.394 uA
    folder, figures = schematic_run
    errors, _ = post_figures(run_post, folder / "run.log")
    cell = "mirror_maximum"
    leak = gate_current_ua(figures, cell)
    expected = -100 * leak / figures[f"{cell}_iref_ua"]
    signed = errors[f"{cell}_error_signed_pct"]
    report(f"{cell}: gate current {1000 * leak:.4f} nA, printed {signed:+.6f} %, hand {expected:+.6f} %")

    assert signed == pytest.approx(expected, rel=0.1)
    assert abs(signed) < LIMIT_PCT


def test_output_source_resistance_matches_hand_calculation(tmp_path, report, run_post, schematic_run):
    folder, figures = run_bench(tmp_path, {"mirror_large": "source_5ohm.spice"})
    errors, stderr = post_figures(run_post, folder / "run.log")
    output = device_point(schematic_run[1], "mirror_large", "xmout")

    # Lower the output current by the source degeneration of the output device
    expected = -degeneration_loss_pct(output, source_ohm=5)
    signed = errors["mirror_large_error_signed_pct"]
    report(f"5 ohm in mirror_large's output source: iout {figures['mirror_large_iout_ua']:.4f} uA, "
           f"printed {signed:.4f} %, hand {expected:.4f} % (gm {output['gm']:.4e} S, "
           f"gmb {output['gmb']:.4e} S, gds {output['gds']:.4e} S)")

    assert output["ids"] == pytest.approx(200e-6, rel=1e-3)
    assert signed == pytest.approx(expected, rel=0.1)
    assert errors["ratio_error_signed_pct"] == signed
    assert errors["ratio_error_pct"] == pytest.approx(-signed, abs=1e-6) and -signed > LIMIT_PCT
    assert worst_cell(stderr) == "mirror_large"


@pytest.mark.parametrize("cell, stand_in, source_ohm", [
    ("mirror_large", "reference_source_large.spice", 20),
    ("mirror_medium", "reference_source_medium.spice", 60),
])
def test_reference_source_resistance_reads_positive(tmp_path, report, run_post, schematic_run,
                                                     cell, stand_in, source_ohm):
    folder, figures = run_bench(tmp_path, {cell: stand_in})
    errors, stderr = post_figures(run_post, folder / "run.log")
    reference = device_point(schematic_run[1], cell, "xmref")
    output = device_point(schematic_run[1], cell, "xmout")

    expected = reference_gain_pct(reference, output, source_ohm)
    signed = errors[f"{cell}_error_signed_pct"]
    report(f"{source_ohm} ohm in {cell}'s reference source: iout {figures[f'{cell}_iout_ua']:.4f} uA, "
           f"printed {signed:+.4f} %, hand {expected:+.4f} %, worst cell {worst_cell(stderr)}")

    assert signed > LIMIT_PCT
    assert signed == pytest.approx(expected, rel=0.1)
    assert errors["ratio_error_pct"] == pytest.approx(signed, abs=1e-6)
    assert worst_cell(stderr) == cell


@pytest.mark.parametrize("cell", [
    pytest.param("mirror_small", marks=pytest.mark.xfail(strict=True, reason=(
        "a 1:1 mirror is the same circuit with ref and out swapped, so swapped mirror_small "
        "prints +0.000018 %, inside the 1 % limit"))),
    "mirror_medium",
    "mirror_large",
    pytest.param("mirror_minimum", marks=pytest.mark.xfail(strict=True, reason=(
        "a 1:1 mirror is the same circuit with ref and out swapped, so swapped mirror_minimum "
        "prints +0.000014 %, inside the 1 % limit"))),
    pytest.param("mirror_maximum", marks=pytest.mark.xfail(strict=True, reason=(
        "a 1:1 mirror is the same circuit with ref and out swapped, so swapped mirror_maximum "
        "prints +0.181253 %, where only its gate current changes sides, inside the 1 % limit"))),
])
def test_swapped_ports_read_past_limit(tmp_path, report, run_post, cell):
    folder, figures = run_bench(tmp_path, {cell: f"swapped_{cell.removeprefix('mirror_')}.spice"})
    errors, stderr = post_figures(run_post, folder / "run.log")
    signed = errors[f"{cell}_error_signed_pct"]
    report(f"{cell} with ref and out swapped: iref {figures[f'{cell}_iref_ua']:.4f} uA, "
           f"iout {figures[f'{cell}_iout_ua']:.4f} uA, printed {signed:+.6f} %")

    # The output device now sets the voltage and the reference device copies it
    assert signed == pytest.approx(100 * (1 / RATIOS[cell] ** 2 - 1), abs=0.5)
    assert errors["ratio_error_pct"] > LIMIT_PCT
    assert worst_cell(stderr) == cell


def test_missing_stand_in_fails(tmp_path, report):
    with pytest.raises(BenchError) as caught:
        run_bench(tmp_path, None)
    report(f"missing stand-in: {str(caught.value).splitlines()[0]}")


# Post

@pytest.mark.parametrize("log_name, cell, expected", [
    ("above_limit.txt", "mirror_large", 1.01),
    ("below_limit.txt", "mirror_large", 0.99),
    ("low_output.txt", "mirror_large", -1.01),
    ("low_inside.txt", "mirror_medium", -0.99),
    ("maximum_low.txt", "mirror_maximum", -1.01),
    ("maximum_low_inside.txt", "mirror_maximum", -0.99),
])
def test_figures_beside_limit(report, run_post, log_name, cell, expected):
    figures, stderr = post_figures(run_post, CASES / log_name)
    report(f"{log_name}: {cell}_error_signed_pct {figures[f'{cell}_error_signed_pct']}, "
           f"ratio_error_pct {figures['ratio_error_pct']}, worst cell {worst_cell(stderr)}")

    for name in CELLS:
        assert figures[f"{name}_error_signed_pct"] == pytest.approx(expected if name == cell else 0, abs=1e-6)
    assert figures["ratio_error_signed_pct"] == figures["mirror_large_error_signed_pct"]
    assert figures["ratio_error_pct"] == pytest.approx(abs(expected), abs=1e-6)
    assert (figures["ratio_error_pct"] > LIMIT_PCT) == (abs(expected) > LIMIT_PCT)
    assert worst_cell(stderr) == cell


@pytest.mark.parametrize("log_name, cell, expected", [
    ("worst_first.txt", "mirror_small", -0.8),
    ("worst_last.txt", "mirror_minimum", 0.8),
])
def test_worst_pick_in_both_orders(report, run_post, log_name, cell, expected):
    figures, stderr = post_figures(run_post, CASES / log_name)
    report(f"{log_name}: mirror_small {figures['mirror_small_error_signed_pct']:+.6f} %, "
           f"mirror_minimum {figures['mirror_minimum_error_signed_pct']:+.6f} %, worst cell {worst_cell(stderr)}")

    assert worst_cell(stderr) == cell
    assert f"worst cell {cell}: {expected:+.6f} %" in stderr
    assert figures["ratio_error_pct"] == pytest.approx(abs(expected), abs=1e-6)
    assert figures["ratio_error_signed_pct"] == 0


def test_sign_follows_output_current(run_post):
    high, _ = post_figures(run_post, CASES / "above_limit.txt")
    low, _ = post_figures(run_post, CASES / "low_output.txt")

    assert high["ratio_error_signed_pct"] > 0 > low["ratio_error_signed_pct"]


@pytest.mark.parametrize("log_name, message", [
    (None, "cannot read"),
    ("", "mirror_small_iref_ua printed 0 times"),
    ("missing_output.txt", "mirror_large_iout_ua printed 0 times"),
    ("missing_cell.txt", "mirror_minimum_iref_ua printed 0 times"),
    ("missing_maximum.txt", "mirror_maximum_iout_ua printed 0 times"),
    ("twice.txt", "mirror_large_iout_ua printed 2 times"),
    ("garbled.txt", "is no number"),
    ("nan.txt", "is no number"),
    ("infinite.txt", "is not finite"),
    ("zero_reference.txt", "mirror_medium_iref_ua = 0.0 must be positive"),
    ("negative_reference.txt", "mirror_minimum_iref_ua = -7.5 must be positive"),
    ("error.txt", "ngspice error"),
])
def test_broken_log_fails(report, run_post, log_name, message):
    log = CASES / log_name if log_name else log_name
    result = run_post(POST, log=log)
    report(f"{log_name or ('empty run.log' if log_name == '' else 'no run.log')}: exit {result.returncode}, "
           f"{result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("cell, design_name, message", [
    ("mirror_medium", "broken.toml", "is no valid TOML"),
    ("mirror_minimum", "no_mirror.toml", "has no [mirror] table"),
    ("mirror_small", "missing_ratio.toml", "has no mirror.ratio"),
    ("mirror_large", "fractional_ratio.toml", "must be a whole number"),
    ("mirror_large", "zero_ratio.toml", "must be a whole number"),
    ("mirror_medium", None, "cannot read the design file"),
])
def test_broken_design_fails(report, run_post, cell, design_name, message):
    # Lay every cell's design beside the log and replace one
    designs = {f"{name}.toml": DESIGNS / f"{name}.toml" for name in CELLS}
    if design_name is None:
        del designs[f"{cell}.toml"]
    else:
        designs[f"{cell}.toml"] = CASES / design_name
    result = run_post(POST, log=CASES / "below_limit.txt", files=designs, arguments=("--designs", run_post.folder))
    report(f"{design_name or 'no design'} as {cell}: exit {result.returncode}, "
           f"{result.stderr.strip().splitlines()[-1]}")

    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_designs_folder_is_read(run_post):
    designs = {f"{name}.toml": DESIGNS / f"{name}.toml" for name in CELLS}
    result = run_post(POST, log=CASES / "below_limit.txt", files=designs, arguments=("--designs", run_post.folder))
    figures = parse_figures(result.stdout, POST_FIGURES)

    assert result.returncode == 0, result.stderr
    assert str(run_post.folder / "mirror_large.toml") in result.stderr
    assert figures["ratio_error_pct"] == pytest.approx(0.99, abs=1e-6)


def test_unset_folder_fails(run_post):
    result = run_post(POST, environment=run_post.bare_environment)

    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_log_cases_match_their_generator():
    for name, changes in write_logs.CASES.items():
        assert (CASES / name).read_text() == write_logs.log_text(changes), f"{name} differs from write_logs.py"


def test_currents_and_ratios_parse():
    text = (CASES / "low_inside.txt").read_text()

    assert mirror_post.read_currents(text, "mirror_medium") == (25, 49.505)
    assert mirror_post.read_currents(text, "mirror_minimum") == (7.5, 7.5)
    assert all(mirror_post.read_ratio(DESIGNS / f"{cell}.toml") == RATIOS[cell] for cell in CELLS)
    assert mirror_post.cell_error(text, "mirror_medium", DESIGNS / "mirror_medium.toml") == pytest.approx(-0.99)
    assert bench_post.figure("ratio_error_signed_pct", -1e-9, 6) == "ratio_error_signed_pct = 0.000000"
