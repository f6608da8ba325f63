# MOS array bench tests

import re
import shutil

import pytest

from bench_deck import ROOT, BenchError, parse_figures, run_deck, run_ngspice

DECK = ROOT / "benches" / "mos.sp"
CASES = ROOT / "tests" / "cases" / "mos_bench"

BENCH_FIGURES = ("idsat_ref_ma", "idsat_array_ma", "idsat_loss_pct")
POINT_FIGURES = ("ids", "gm", "gmb", "gds")


def run_bench(folder, stand_in):
    """Run the deck with the stand-in where it includes the cell."""
    stand_in = None if stand_in is None else CASES / stand_in
    return run_deck(folder, DECK, stand_in, BENCH_FIGURES)[1]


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


def test_reference_op_deck_matches_bench():
    def device(text):
        return re.findall(r"(?im)^xref\s.*$", text)

    assert device((CASES / "reference_op.sp").read_text()) == device(DECK.read_text())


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


def test_missing_stand_in_fails(tmp_path, report):
    with pytest.raises(BenchError) as caught:
        run_bench(tmp_path, None)
    report(f"missing stand-in: {str(caught.value).splitlines()[0]}")


@pytest.mark.parametrize("text", [
    "",
    "idsat_ref_ma = 5.37\nidsat_array_ma = 5.37\n",
    "idsat_ref_ma = 5.37\nidsat_array_ma = 5.37\nidsat_loss_pct = \n",
    "idsat_ref_ma = 5.37\nidsat_array_ma = 5.37\nidsat_loss_pct = nan\n",
    "idsat_ref_ma = 5.37\nidsat_array_ma = 5.37\nidsat_loss_pct = 1.2.3\n",
    "idsat_ref_ma = 5.37\nidsat_array_ma = 5.37\nidsat_loss_pct = 0\nidsat_loss_pct = 0\n",
    "idsat_ref_ma = 5.37\nidsat_array_ma = 5.37\nidsat_loss_pct = 0\nError: no such vector vdrain#branch\n",
], ids=["empty", "missing", "blank", "nan", "garbled", "twice", "error"])
def test_garbled_output_fails(text):
    with pytest.raises(BenchError):
        parse_figures(text, BENCH_FIGURES)


def test_clean_output_parses():
    text = "idsat_ref_ma = 5.369670e+00\nidsat_array_ma = 5.2e+00\nidsat_loss_pct = 3.16e+00\n"
    assert parse_figures(text, BENCH_FIGURES) == {"idsat_ref_ma": 5.36967, "idsat_array_ma": 5.2, "idsat_loss_pct": 3.16}
