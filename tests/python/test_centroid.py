# Centroid check tests

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "python" / "centroid.py"
sys.path.insert(0, str(SCRIPT.parent))
import centroid  # noqa: E402

BABKA = ROOT / "target" / "release" / "babka"
CASES = ROOT / "tests" / "cases" / "centroid"
DESIGNS = ROOT / "designs" / "primitives"
BUILT = ROOT / "build" / "primitives"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
RULES = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"

FIGURE = re.compile(r"centroid: (\w+): ([\d.]+) nm between (\w+) and (\w+), ")
DEVICE = re.compile(r"  (\w+): (\d+) (?:finger|unit)s?, area ([\d.]+) um2, centroid (-?[\d.]+) (-?[\d.]+) nm")


def layer(layout, name):
    return layout.layer(*centroid.kit_layers("ihp-sg13g2")[name])


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    print(result.stdout, result.stderr, sep="")
    return result


def figure(result):
    """Distance and the pair of devices that gives it, from the last figure line."""
    found = FIGURE.findall(result.stdout)
    assert found, result.stdout
    _, distance, first, second = found[-1]
    return float(distance), {first, second}


def devices(result):
    return {name: (int(units), float(area), float(x), float(y))
            for name, units, area, x, y in DEVICE.findall(result.stdout)}


def build(design, folder):
    subprocess.run([str(BABKA), "build", str(design), "--out", str(folder)],
                   check=True, capture_output=True, timeout=60)
    return folder / f"{tomllib.loads(design.read_text())['cell']}.gds"


def rule(name):
    return round(json.loads(RULES.read_text())["drc_rules"][name] * 1000)


def edit(source, target, change):
    """Copy a GDS with one change applied to its top cell."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


# Built cells

def test_mirror_large_against_hand_calculation(report):
    # Finger pitch: gate length, a contact and its spacing to the gate on each side,
    # 500 + 160 + 2 x 110 = 880 nm
    design = tomllib.loads((DESIGNS / "mirror_large.toml").read_text())["mirror"]
    length = round(design["length"] * 1000)
    width = round(design["finger_width"] * 1000)
    pitch = length + rule("Cnt_a") + 2 * rule("Cnt_f")
    assert pitch == 880

    # The dummies stand on their own island at the left end of the row, which is the
    # leftmost Activ of the GDS; the active island follows at Act.b. Its first gate
    # starts beyond its Activ enclosure of the contact, the contact and Cnt.f:
    # 2 x 70 + 160 + 2 x 880 + 210 + 70 + 160 + 110 = 2610 nm from the row's left end
    dummy_island = 2 * rule("Cnt_c") + rule("Cnt_a") + design["dummies"] * pitch
    first_gate = dummy_island + rule("Act_b") + rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f")
    assert first_gate == 2610

    # Units of two fingers, reference A: BBABBBBABB puts the reference on fingers
    # 4, 5, 14 and 15 and the output on the other 16, both with a mean finger of 9.5
    units = "BBABBBBABB"
    letters = "".join(letter * 2 for letter in units)
    assert len(letters) == 2 * design["ref_units"] * (1 + design["ratio"])
    fingers = {"ref": [i for i, c in enumerate(letters) if c == "A"],
               "out": [i for i, c in enumerate(letters) if c == "B"]}
    assert fingers["ref"] == [4, 5, 14, 15]

    # Row's left end and the bottom of the device diffusion, the highest Activ bottom
    # because the body tie lies below the row
    layout = db.Layout()
    layout.read(str(BUILT / "mirror_large.gds"))
    activ = layer(layout, "Activ.drawing")
    boxes = [shape.bbox() for shape in layout.top_cell().shapes(activ).each()]
    left = min(box.left for box in boxes)
    bottom = max(box.bottom for box in boxes)

    result = run(BUILT / "mirror_large.gds", "--cell", "mirror_large", "--kind", "mirror",
                 "--common-centroid")
    assert result.returncode == 0
    found = devices(result)
    for name, members in fingers.items():
        x = left + first_gate + length / 2 + pitch * sum(members) / len(members)
        y = bottom + width / 2
        area = len(members) * width * length / 1e6
        units_found, area_found, x_found, y_found = found[name]
        report(f"{name}: {len(members)} fingers at {x:.1f} {y:.1f} nm by hand, "
               f"{units_found} at {x_found:.1f} {y_found:.1f} nm printed")

        # Counts and areas tell a swapped device, and 2 nm is far below one finger pitch
        assert units_found == len(members)
        assert area_found == pytest.approx(area, abs=1e-3)
        assert abs(x_found - x) <= 2 and abs(y_found - y) <= 2


# Broken centroid

@pytest.mark.parametrize("case, islands", [("pair_one_sided", 16), ("pair_interleaved", 2)])
def test_pair_without_common_centroid_fails(case, islands, tmp_path, report):
    gds = build(CASES / f"{case}.toml", tmp_path)
    result = run(gds, "--cell", case, "--kind", "mos_array", "--common-centroid")
    distance, pair = figure(result)
    report(f"{case}: {distance:.1f} nm, exit {result.returncode}")
    assert result.returncode == 1
    assert "FAIL, above 10 nm" in result.stdout

    # Separate sources break the diffusion at every change of device, so the centroids
    # lie one island pitch apart: its Activ, its fingers and Act.b
    pitch = 130 + rule("Cnt_a") + 2 * rule("Cnt_f")
    island = 2 * rule("Cnt_c") + rule("Cnt_a") + islands * pitch + rule("Act_b")
    assert pair == {"A", "B"}
    assert distance == pytest.approx(island, abs=2)

    # The design file alone asks for no common centroid
    assert not centroid.expectation(CASES / f"{case}.toml").common


def moved_unit(layout, cell, shift):
    """Move the MIM of capacitor 1's left column in capacitors_small (1221, one dummy ring)."""
    mim = layer(layout, "MIM.drawing")
    shapes = list(cell.shapes(mim).each())
    columns = sorted({shape.bbox().left for shape in shapes})
    rows = sorted({shape.bbox().bottom for shape in shapes})
    target = [shape for shape in shapes
              if shape.bbox().left == columns[1] and shape.bbox().bottom == rows[1]]
    assert len(target) == 1
    target[0].transform(db.Trans(shift, 0))


@pytest.mark.parametrize("shift, code", [(20, 0), (21, 1)])
def test_limit_of_ten_nanometres(shift, code, tmp_path, report):
    # Capacitor 1 has two equal units, so moving one by d moves its centroid by d / 2
    gds = edit(BUILT / "capacitors_small.gds", tmp_path / "capacitors_small.gds",
               lambda layout, cell: moved_unit(layout, cell, shift))
    result = run(gds, "--cell", "capacitors_small", "--kind", "capacitors", "--common-centroid")
    distance, pair = figure(result)
    report(f"unit moved by {shift} nm: {distance:.1f} nm, exit {result.returncode}")
    assert distance == pytest.approx(shift / 2, abs=1e-6)
    assert pair == {"1", "2"}
    assert result.returncode == code


def design_folders(tmp_path, cell):
    """Return a design folder holding one cell's design file and an empty build folder."""
    designs, built = tmp_path / "designs", tmp_path / "built"
    designs.mkdir()
    built.mkdir()
    shutil.copy(DESIGNS / f"{cell}.toml", designs)
    return designs, built


def test_all_mode_fails_on_a_moved_unit(tmp_path):
    designs, built = design_folders(tmp_path, "capacitors_small")
    edit(BUILT / "capacitors_small.gds", built / "capacitors_small.gds",
         lambda layout, cell: moved_unit(layout, cell, 21))
    result = run("--all", designs, built)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].endswith(" 1 failed")


@pytest.mark.parametrize("order, widest", [("132", {"1", "2"}), ("312", {"2", "3"})])
def test_largest_distance_of_three_capacitors(order, widest, tmp_path, report):
    case = f"capacitors_three_{order}"
    gds = build(CASES / f"{case}.toml", tmp_path)
    result = run(gds, "--cell", case, "--kind", "capacitors", "--common-centroid")
    distance, pair = figure(result)
    found = devices(result)
    nearest = abs(found["1"][2] - found["3"][2])
    report(f"{order}: {distance:.1f} nm between {' and '.join(sorted(pair))}, "
           f"1 and 3 {nearest:.1f} nm apart")
    assert pair == widest
    assert distance == pytest.approx(2 * nearest)
    assert result.returncode == 1


# Wrong or missing inputs

def without_label(name):
    def change(layout, cell):
        for layer in layout.layer_indexes():
            for shape in list(cell.shapes(layer).each()):
                if shape.is_text() and shape.text_string == name:
                    cell.shapes(layer).erase(shape)
    return change


def with_label(name, beside):
    def change(layout, cell):
        for layer in layout.layer_indexes():
            for shape in list(cell.shapes(layer).each()):
                if shape.is_text() and shape.text_string == beside:
                    cell.shapes(layer).insert(db.Text(name, shape.text_trans))
    return change


def test_missing_label_is_an_error(tmp_path):
    gds = edit(BUILT / "pair_separate_small.gds", tmp_path / "cut.gds", without_label("gb"))
    result = run(gds, "--cell", "pair_separate_small", "--kind", "pair", "--common-centroid")
    assert result.returncode == 2
    assert "label gb" in result.stderr
    assert "pass" not in result.stdout


def test_shorted_labels_fail(tmp_path):
    gds = edit(BUILT / "pair_separate_small.gds", tmp_path / "short.gds", with_label("gb", "ga"))
    result = run(gds, "--cell", "pair_separate_small", "--kind", "pair", "--common-centroid")
    assert result.returncode == 1
    assert "FAIL" in result.stdout


def test_garbled_gds_is_an_error(tmp_path):
    text = (BUILT / "pair_separate_small.gds").read_bytes()
    for name, content in [("cut.gds", text[: len(text) // 2]), ("text.gds", b"GDS\n" * 40)]:
        (tmp_path / name).write_bytes(content)
        result = run(tmp_path / name, "--cell", "pair_separate_small", "--kind", "pair",
                     "--common-centroid")
        assert result.returncode == 2
        assert "cannot read" in result.stderr


@pytest.mark.parametrize(
    "gds, cell, kind, reason",
    [
        ("absent.gds", "absent", "pair", "is missing"),
        ("pair_separate_small.gds", "nosuch", "pair", "holds no cell nosuch"),
        ("resistors_small.gds", "resistors_small", "capacitors", "fewer than two"),
        ("resistors_small.gds", "resistors_small", "pair", "label ga"),
    ],
)
def test_unusable_input_is_an_error(gds, cell, kind, reason):
    result = run(BUILT / gds, "--cell", cell, "--kind", kind)
    assert result.returncode == 2
    assert reason in result.stderr


def test_all_mode_with_a_missing_gds_is_an_error(tmp_path):
    shutil.copy(DESIGNS / "pair_minimum.toml", tmp_path)
    result = run("--all", tmp_path, tmp_path)
    assert result.returncode == 2
    assert "is missing" in result.stderr


def test_drawn_units_must_match_the_design(tmp_path):
    # pair_separate_medium's design against pair_separate_small's GDS under its name
    designs, built = design_folders(tmp_path, "pair_separate_medium")
    edit(BUILT / "pair_separate_small.gds", built / "pair_separate_medium.gds",
         lambda layout, cell: cell.__setattr__("name", "pair_separate_medium"))
    result = run("--all", designs, built)
    assert result.returncode == 1
    assert "fingers differ from the design" in result.stdout


# Rule from the design file

@pytest.mark.parametrize(
    "pattern, centred",
    [("1221", True), ("12212112", True), ("12", False), ("2132", False),
     ("AABB", False), ("AABBBBAA", True), ("AAAA", False)],
)
def test_pattern_rule(pattern, centred):
    assert centroid.pattern_is_centred(pattern) == centred


@pytest.mark.parametrize(
    "ratio, ref_units, common",
    [(4, 2, True), (2, 1, True), (3, 1, False), (3, 2, True), (1, 3, False)],
)
def test_mirror_rule(ratio, ref_units, common, tmp_path):
    text = (DESIGNS / "mirror_large.toml").read_text()
    text = text.replace("ratio = 4", f"ratio = {ratio}").replace("ref_units = 2",
                                                                 f"ref_units = {ref_units}")
    (tmp_path / "mirror.toml").write_text(text)
    assert centroid.expectation(tmp_path / "mirror.toml").common == common
