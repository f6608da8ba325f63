# MOS array bench tests

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "mos.sp"
CASES = ROOT / "tests" / "cases" / "mos_bench"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

BENCH_FIGURES = ("idsat_ref_ma", "idsat_array_ma", "idsat_loss_pct")
POINT_FIGURES = ("ids", "gm", "gmb", "gds")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class BenchError(Exception):
    pass


def parse_figures(text, names):
    if re.search(r"(?im)^\s*error\b", text):
        raise BenchError("ngspice reported an error")

    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}[ \t]*=[ \t]*(.*?)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times, once expected")
        if not NUMBER.fullmatch(found[0]):
            raise BenchError(f"{name} = {found[0]!r} is no number")
        values[name] = float(found[0])
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} = {found[0]} is not finite")
    return values


def dut_include(deck_text):
    names = re.findall(r"(?im)^\.inc\w*\s+['\"]?([^'\"\s]+)", deck_text)
    if len(names) != 1:
        raise BenchError(f"the deck includes {len(names)} files, one stand-in expected")
    return names[0]


def run_ngspice(folder, deck_name):
    environment = os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT)}
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}: {text.strip()[-300:]}")
    return text


def run_bench(folder, stand_in):
    """Lay out the deck as in the project, with the stand-in where the deck includes the cell."""
    bench_folder = folder / "benches"
    bench_folder.mkdir()
    deck_text = DECK.read_text()
    (bench_folder / DECK.name).write_text(deck_text)

    # Write the stand-in at the deck's include path
    if stand_in is not None:
        target = (bench_folder / dut_include(deck_text)).resolve()
        assert target.is_relative_to(folder.resolve()), f"the include {target} leaves the run folder"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / stand_in, target)

    return parse_figures(run_ngspice(bench_folder, DECK.name), BENCH_FIGURES)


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
