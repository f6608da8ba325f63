# Guard rings round other primitives, checked with the kit's DRC deck

import json
import os
import subprocess
import tomllib
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from test_fault_patches import RULES
from bench_deck import PDK_ROOT, ROOT

BUILT = ROOT / "build" / "primitives"
DESIGNS = ROOT / "designs" / "primitives"
DRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
ACTIV = (1, 0)
OUTLINE = (189, 4)
PITCH_UM = 60

# Ring, the primitive inside it and the interior corner it is pushed into
ENCLOSURES = [
    ("ring_sub_small", "nmos_array_small", "lower"),
    ("ring_sub_medium", "pmos_array_medium", "lower"),
    ("ring_sub_medium", "pmos_array_medium", "upper"),
    ("ring_sub_medium", "pair_joined_small", "upper"),
    ("ring_nwell_small", "pmos_array_minimum", "lower"),
    ("ring_nwell_small", "pmos_array_minimum", "upper"),
    ("ring_nwell_small", "nmos_array_minimum", "lower"),
    ("ring_nwell_large", "nmos_array_large", "upper"),
    ("ring_nwell_medium", "pmos_array_medium", "lower"),
]


def rule_nm(name):
    return round(1000 * json.loads(RULES.read_text())["drc_rules"][name])


def clearance_nm(ring):
    """Space from the ring's diffusion to its interior, worked out from the rule values."""
    design = tomllib.loads((DESIGNS / f"{ring}.toml").read_text())["ring"]
    common = max(rule_nm("Act_b"), rule_nm("M1_b"), rule_nm("M1_e"))
    if design["kind"] == "substrate":
        psd = rule_nm("pSD_c")
        return max(common, psd + rule_nm("pSD_b"), psd + rule_nm("pSD_d"), rule_nm("NW_f"))
    if design.get("well") == "filled":
        return max(common, rule_nm("pSD_d1"), rule_nm("Gat_d"))
    # An inner NWell may sit on another net, which needs the wider PWell between wells
    well = rule_nm("NW_e")
    return max(common, well + rule_nm("NW_b1"), well + rule_nm("NBL_d") - rule_nm("NW_NBL"),
               well + rule_nm("NW_d"), well + rule_nm("NW_f"))


def read_cell(layout, name):
    """Copy a built primitive into the layout as its own cell."""
    source = db.Layout()
    source.read(str(BUILT / f"{name}.gds"))
    cell = layout.cell(name) or layout.create_cell(name)
    if cell.is_empty():
        cell.copy_tree(source.top_cell())
    return cell


def interior(layout, ring):
    """The ring's interior: the hole in its diffusion, less the clearance."""
    activ = db.Region(ring.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    polygons = list(activ.each())
    assert len(polygons) == 1 and polygons[0].holes() == 1, f"{ring.name}: diffusion is no closed ring"
    hole = db.Polygon(list(polygons[0].each_point_hole(0))).bbox()
    return hole.enlarged(-clearance_nm(ring.name), -clearance_nm(ring.name))


def compose(path, enclosures, shift_nm=0):
    """Write one GDS with each primitive in its ring's interior corner, every pair its own column."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_enclosures")
    for column, (ring_name, inner_name, corner) in enumerate(enclosures):
        ring = read_cell(layout, ring_name)
        inner = read_cell(layout, inner_name)
        room = interior(layout, ring)
        outline = db.Region(inner.begin_shapes_rec(layout.layer(*OUTLINE))).bbox()
        assert outline.width() <= room.width() and outline.height() <= room.height(), \
            f"{inner_name} does not fit in {ring_name}"
        if corner == "lower":
            dx, dy = room.left - outline.left, room.bottom - outline.bottom
        else:
            dx, dy = room.right - outline.right, room.top - outline.top
        x = column * round(PITCH_UM * 1000)
        top.insert(db.CellInstArray(ring.cell_index(), db.Trans(x, 0)))
        top.insert(db.CellInstArray(inner.cell_index(), db.Trans(x + dx - shift_nm, dy - shift_nm)))
    layout.write(str(path))
    return path


def start_drc(path):
    """Start the kit's DRC deck on a GDS and return the running process and its folder."""
    folder = path.parent / f"drc_{path.stem}"
    environment = os.environ | {"PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2"}
    command = ["python3", str(DRC), f"--path={path}", f"--run_dir={folder}", "--topcell=ring_enclosures",
               "--no_density", "--mp=1"]
    # Write the output to a file, so a full pipe cannot stall the run that is waited on second
    with open(path.with_suffix(".out"), "w") as output:
        process = subprocess.Popen(command, env=environment, stdout=output, stderr=subprocess.STDOUT)
    return process, folder


def violations(path, process, folder, report):
    """Wait for a DRC run and count what its report database holds."""
    report(f"{DRC.name} --path={path}")
    try:
        process.wait(timeout=600)
    except subprocess.TimeoutExpired:
        process.kill()
        pytest.fail(f"the DRC run on {path.name} took longer than 600 s")
    ending = path.with_suffix(".out").read_text(errors="replace")[-1500:]

    # The deck exits 1 when it finds violations, so its report database decides
    if process.returncode not in (0, 1):
        pytest.fail(f"the DRC run exited with {process.returncode}; its output ends: {ending}")
    databases = list(folder.glob("*_full.lyrdb"))
    assert len(databases) == 1, \
        f"the DRC run left {len(databases)} report databases in {folder}; its output ends: {ending}"
    items = ElementTree.parse(databases[0]).getroot().find("items")
    assert items is not None, f"{databases[0].name} has no items section"
    categories = [item.findtext("category").strip("'") for item in items.findall("item")]
    report(f"{path.name}: {len(categories)} violations {sorted(set(categories))[:6]}")
    return categories


@pytest.fixture(scope="module")
def drc_runs(tmp_path_factory):
    """Start both DRC runs at once, the clean layout and the one pushed into its ring.

    Each run spends about 30 s setting up the deck, so running them side by side halves the
    test's time on two cores.
    """
    if not all((BUILT / f"{name}.gds").exists() for pair in ENCLOSURES for name in pair[:2]):
        subprocess.run(["make", "-s", "views"], cwd=ROOT, check=True, timeout=900)
    folder = tmp_path_factory.mktemp("enclosures")

    # Push the NMOS array 1 um into the lower left of its ring, so that run must find something
    layouts = {"clean": compose(folder / "enclosures.gds", ENCLOSURES),
               "pushed": compose(folder / "pushed.gds", ENCLOSURES[:1], shift_nm=1000)}
    runs = {name: (path, *start_drc(path)) for name, path in layouts.items()}
    yield runs
    for _, process, _ in runs.values():
        if process.poll() is None:
            process.kill()


def test_primitives_fit_their_rings_without_drc_errors(report, drc_runs):
    assert violations(*drc_runs["clean"], report) == []


def test_primitive_pushed_into_its_ring_breaks_a_rule(report, drc_runs):
    assert violations(*drc_runs["pushed"], report)
