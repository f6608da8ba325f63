# MOS array bench tests

import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from bench_deck import ROOT, BenchError, parse_figures, run_deck, run_ngspice, worst_cell

sys.path.insert(0, str(ROOT / "benches"))
import mos_post  # noqa: E402

DECK = ROOT / "benches" / "mos.sp"
CASES = ROOT / "tests" / "cases" / "mos_bench"
DESIGNS = ROOT / "designs" / "primitives"
LARGEST = "nmos_array_large"
LIMIT_PCT = 3

CURRENT_NAMES = ("idsat_ref_ma", "idsat_array_ma")
POINT_FIGURES = ("ids", "gm", "gmb", "gds")


def current_figures(cell):
    return tuple(f"{cell}_{name}" for name in CURRENT_NAMES)


def run_bench(folder, stand_in, cell=LARGEST):
    """Run the deck with a stand-in for one cell, and return that cell's currents and loss."""
    stand_ins = None if stand_in is None else {cell: CASES / stand_in}
    bench_folder, currents = run_deck(folder, DECK, stand_ins, current_figures(cell))
    result = run_post_on(bench_folder)
    assert result.returncode == 0, f"mos_post exited with {result.returncode}: {result.stderr}"
    loss = parse_figures(result.stdout, (f"{cell}_idsat_loss_pct",))
    figures = {name: currents[f"{cell}_{name}"] for name in CURRENT_NAMES}
    return figures | {"idsat_loss_pct": loss[f"{cell}_idsat_loss_pct"]}


def run_post_on(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "mos_post.py"), "--folder", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def log_text(currents=None):
    """Return a run.log with every cell at 1 mA in both devices unless currents says otherwise.

    currents maps a cell to its (reference, array) currents in mA; None leaves the cell out.
    """
    currents = currents or {}
    lines = ["", "Circuit: mos array saturation current loss", "", "No. of Data Rows : 1"]
    for cell in mos_post.CELLS:
        values = currents.get(cell, (1.0, 1.0))
        if values is None:
            continue
        for name, value in zip(current_figures(cell), values):
            lines.append(f"{name} = {value if isinstance(value, str) else f'{value:.12e}'}")
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def post_figures(result):
    assert result.returncode == 0, f"mos_post exited with {result.returncode}: {result.stderr}"
    names = [f"{cell}_idsat_loss_pct" for cell in mos_post.CELLS] + ["idsat_loss_pct"]
    return parse_figures(result.stdout, names)


def degeneration_loss_pct(point, source_ohm=0.0, drain_ohm=0.0):
    """First-order current loss of a device whose terminal voltages drop by resistance * current.

    The source voltage acts through gm + gmb + gds, the drain voltage through gds alone.
    """
    degeneration = (point["gm"] + point["gmb"] + point["gds"]) * source_ohm + point["gds"] * drain_ohm
    return 100 * degeneration / (1 + degeneration)


@pytest.fixture(scope="session")
def reference_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference_op")
    shutil.copy(CASES / "reference_op.sp", folder)
    return parse_figures(run_ngspice(folder, "reference_op.sp"), POINT_FIGURES)


@pytest.fixture(scope="module")
def source_3ohm(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("source_3ohm"), "source_3ohm.spice")


def reference_devices(text):
    """Return the model and parameters of each reference device of a deck, by cell."""
    found = re.findall(r"(?im)^xref_?(\w*)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\s+(.*)$", text)
    return {cell: (model, dict(re.findall(r"(\w+)=(\S+)", parameters))) for cell, model, parameters in found}


def test_reference_op_deck_matches_bench():
    point = reference_devices((CASES / "reference_op.sp").read_text())
    assert point[""] == reference_devices(DECK.read_text())[LARGEST]


def test_deck_holds_every_mos_array_with_a_matching_reference():
    designs = {}
    for path in sorted(DESIGNS.glob("*.toml")):
        design = tomllib.loads(path.read_text())
        if design["primitive"] == "mos_array":
            designs[design["cell"]] = design["mos_array"]
    references = reference_devices(DECK.read_text())
    assert set(designs) == set(references) == set(mos_post.CELLS)

    # The reference is one device of the array's total width and finger count
    for cell, array in designs.items():
        fingers = len(array["pattern"])
        model, parameters = references[cell]
        assert model == f"sg13_lv_{array['device']}", cell
        assert parameters == {"w": f"{array['finger_width'] * fingers:g}u", "l": f"{array['length']:g}u",
                              "ng": str(fingers)}, cell


def test_schematic_arrays_lose_nothing(tmp_path, report):
    bench_folder, _ = run_deck(tmp_path, DECK, {}, current_figures(LARGEST))
    figures = post_figures(run_post_on(bench_folder))
    report(", ".join(f"{name} {value:+.4f} %" for name, value in figures.items()))
    assert all(abs(value) <= 0.0001 for value in figures.values())


def test_ideal_stand_in_loses_nothing(tmp_path, report):
    figures = run_bench(tmp_path, "ideal.spice")
    report(", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))

    assert figures["idsat_ref_ma"] > 1
    assert abs(figures["idsat_loss_pct"]) <= 0.05


@pytest.mark.parametrize("resistance", [1, 3])
def test_source_resistance_matches_hand_calculation(tmp_path, report, reference_point, resistance):
    figures = run_bench(tmp_path, f"source_{resistance}ohm.spice")

    expected = degeneration_loss_pct(reference_point, source_ohm=resistance)
    report(f"{resistance} ohm source: printed {figures['idsat_loss_pct']:.4f} %, hand {expected:.4f} %")

    assert figures["idsat_ref_ma"] == pytest.approx(1000 * reference_point["ids"], rel=1e-4)
    assert figures["idsat_loss_pct"] == pytest.approx(expected, rel=0.1)


def test_drain_resistance_loses_less_than_source(tmp_path, report, reference_point, source_3ohm):
    figures = run_bench(tmp_path, "drain_3ohm.spice")
    expected = degeneration_loss_pct(reference_point, drain_ohm=3)
    report(f"3 ohm drain: printed {figures['idsat_loss_pct']:.4f} %, hand {expected:.4f} %, "
           f"3 ohm source {source_3ohm['idsat_loss_pct']:.4f} %")

    assert 0 < figures["idsat_loss_pct"] < source_3ohm["idsat_loss_pct"] / 5
    assert figures["idsat_loss_pct"] == pytest.approx(expected, rel=0.1)


def test_pmos_source_resistance_reads_as_a_loss(tmp_path, report):
    # The PMOS array's source sits on the supply, so a sign error in its sense would read negative
    figures = run_bench(tmp_path, "pmos_source_3ohm.spice", cell="pmos_array_large")
    report(f"pmos_array_large, 3 ohm source: {figures['idsat_loss_pct']:+.4f} %")
    assert figures["idsat_loss_pct"] > 0.5


def test_missing_stand_in_fails(tmp_path, report):
    with pytest.raises(BenchError) as caught:
        run_deck(tmp_path, DECK, None, current_figures(LARGEST))
    report(f"missing stand-in: {str(caught.value).splitlines()[0]}")


@pytest.mark.parametrize("currents, cell, expected", [
    ({"nmos_array_small": (1.0, 0.9701)}, "nmos_array_small", 2.99),
    ({"nmos_array_small": (1.0, 0.9699)}, "nmos_array_small", 3.01),
    ({"pmos_array_long": (1.0, 1.0301)}, "pmos_array_long", -3.01),
], ids=["inside", "past", "negative"])
def test_figures_beside_limit(run_post, report, currents, cell, expected):
    figures = post_figures(run_post("mos_post.py", log_text(currents)))
    report(f"{cell}: {figures['idsat_loss_pct']:+.4f} %")
    assert figures[f"{cell}_idsat_loss_pct"] == pytest.approx(expected, abs=1e-4)
    assert figures["idsat_loss_pct"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("losses, worst", [
    ({"nmos_array_small": 0.5, "pmos_array_long": -1.5}, "pmos_array_long"),
    ({"nmos_array_small": -1.5, "pmos_array_long": 0.5}, "nmos_array_small"),
    ({"nmos_array_small": 1.5, "pmos_array_long": 1.5}, "nmos_array_small"),
], ids=["worst_last", "worst_first", "tie"])
def test_worst_cell_is_picked(run_post, losses, worst):
    currents = {cell: (2.0, 2.0 * (1 - loss / 100)) for cell, loss in losses.items()}
    result = run_post("mos_post.py", log_text(currents))
    figures = post_figures(result)
    assert figures["idsat_loss_pct"] == pytest.approx(losses[worst], abs=1e-4)
    assert worst_cell(result.stderr) == worst


@pytest.mark.parametrize("log, message", [
    (None, "cannot read"),
    ("", "printed 0 times"),
    (log_text({"pmos_array_medium": None}), "pmos_array_medium_idsat_ref_ma printed 0 times"),
    (log_text({"nmos_array_large": ("5.37", "1.2.3")}), "is no number"),
    (log_text({"nmos_array_large": ("nan", "5.3")}), "is no number"),
    (log_text({"nmos_array_large": (0.0, 5.3)}), "must be positive"),
    (log_text({"nmos_array_large": (5.37, -5.3)}), "must be positive"),
    (log_text() + log_text(), "printed 2 times"),
    (log_text() + "Error: no such vector vnmos_array_large#branch\n", "ngspice error"),
    (log_text() + "Warning: singular matrix:  check node nmos_array_large_d\n", "not solved"),
], ids=["no_log", "empty", "missing_cell", "garbled", "nan", "zero", "negative", "twice", "error", "singular"])
def test_broken_log_fails(run_post, report, log, message):
    result = run_post("mos_post.py", log)
    report(f"exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert message in result.stderr
    assert "idsat_loss_pct" not in result.stdout
