# Fault patch tests

import json
import os
import shutil

import klayout.db as db
import pytest

from bench_deck import PDK_ROOT, ROOT
from test_mos_extracted import run_tool

RULES = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
ACTIV = (1, 0)
REACH_UM = 2.0
CELL = "pair_separate_small"
DESIGN = f"designs/primitives/{CELL}.toml"
PATCH = "tests/faults/narrow_pair_spacing.patch"
SOURCES = ("Cargo.toml", "Cargo.lock", "crates", DESIGN, PATCH)
VIEW = ROOT / "build" / "primitives" / f"{CELL}.gds"
TARGET = ROOT / "target" / "release"


def activ_space(path):
    """Smallest space in um between Activ shapes of the GDS top cell, within REACH_UM."""
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*ACTIV)))
    assert not region.is_empty(), f"{path.name} has no Activ"

    pairs = region.space_check(round(REACH_UM / layout.dbu))
    assert not pairs.is_empty(), f"{path.name} has no two Activ shapes within {REACH_UM} um"
    return round(min(pair.distance() for pair in pairs.each()) * layout.dbu, 6)


def act_b():
    return json.loads(RULES.read_text())["drc_rules"]["Act_b"]


def boxes(path, gap_nm):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("boxes")
    layer = layout.layer(*ACTIV)
    cell.shapes(layer).insert(db.Box(0, 0, 1000, 1000))
    cell.shapes(layer).insert(db.Box(1000 + gap_nm, 0, 2000 + gap_nm, 1000))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("past_nm", [5, 0])
def test_space_of_two_rectangles(tmp_path, past_nm):
    limit_nm = round(1000 * act_b())
    space = activ_space(boxes(tmp_path / "boxes.gds", limit_nm - past_nm))

    assert space == pytest.approx((limit_nm - past_nm) / 1000, abs=1e-9)
    assert (space < act_b()) == (past_nm > 0)


def test_narrow_pair_spacing_breaks_act_b(tmp_path, report):
    if not (VIEW.exists() and (TARGET / "babka").exists()):
        run_tool(["make", "-s", "views"], report, timeout=900)

    # Copy the sources and the built release, so that only babka recompiles
    for name in SOURCES:
        copy = tmp_path / name
        copy.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / name).is_dir():
            shutil.copytree(ROOT / name, copy, symlinks=True)
        else:
            shutil.copy2(ROOT / name, copy)
    target = tmp_path / "target"
    shutil.copytree(TARGET, target / "release", symlinks=True)

    # Build the patched babka and the pair
    environment = os.environ | {"CARGO_TARGET_DIR": str(target), "PDK_ROOT": str(PDK_ROOT)}
    run_tool(["patch", "-p1", "--batch", "--forward", "-i", PATCH], report, 60, tmp_path)
    run_tool(["cargo", "build", "--release", "--locked", "--offline"], report, 600, tmp_path, environment)
    babka = str(target / "release" / "babka")
    run_tool([babka, "build", DESIGN, "--out", "build"], report, 60, tmp_path, environment)

    # Drop the copied release, which holds some 170 MB
    shutil.rmtree(target)

    # Compare both builds with Act.b
    limit = act_b()
    patched = activ_space(tmp_path / "build" / f"{CELL}.gds")
    clean = activ_space(VIEW)
    report(f"Act.b {limit} um, smallest Activ space {patched} um patched, {clean} um clean")

    assert patched < limit <= clean
