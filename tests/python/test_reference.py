# Netlist reference tests

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "python" / "reference.py"
CASES = ROOT / "tests" / "cases" / "reference"
DESIGNS = ROOT / "designs" / "primitives"

MATCHING = ["nmos_joined", "nmos_separate", "pmos_joined", "pmos_separate"]
MIRRORS_AND_PAIRS = ["mirror_nmos", "mirror_pmos", "pair_joined", "pair_separate"]

MIRROR = {
    "device": "nmos",
    "finger_width": 2.0,
    "length": 0.5,
    "ratio": 4,
    "ref_units": 2,
    "dummies": 2,
    "strap_width": 1.0,
}

PAIR = {
    "device": "nmos",
    "finger_width": 2.5,
    "length": 0.13,
    "unit_fingers": 2,
    "groups": 2,
    "dummies": 2,
    "sources": "separate",
    "strap_width": 1.0,
}


def load_reference():
    spec = importlib.util.spec_from_file_location("reference", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reference = load_reference()


def run(*args):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)],
        capture_output=True,
        text=True,
        cwd=ROOT,
    )
    print(result.stdout, result.stderr, sep="")
    return result


def last_line(result):
    return result.stdout.strip().splitlines()[-1]


# Matching netlists

@pytest.mark.parametrize("case", MATCHING + MIRRORS_AND_PAIRS)
def test_matching_netlist_passes(case, report):
    result = run(CASES / f"{case}.toml", CASES / f"{case}.spice")
    report(last_line(result))
    assert result.returncode == 0
    assert last_line(result) == f"reference: {case} pass"


@pytest.mark.parametrize("case", ["continued", "other_units", "within_tolerance"])
def test_equivalent_netlist_passes(case):
    result = run(CASES / "nmos_separate.toml", CASES / f"{case}.spice")
    assert result.returncode == 0
    assert last_line(result) == "reference: nmos_separate pass"


def test_every_device_is_reported():
    result = run(CASES / "pmos_joined.toml", CASES / "pmos_joined.spice")
    for name in ("XMA", "XMB", "XMC"):
        assert any(line.strip().startswith(name) for line in result.stdout.splitlines())


# Mismatching netlists

@pytest.mark.parametrize(
    "case, reason",
    [
        ("extra_finger", "ng 5, expected 4"),
        ("wrong_w", "w 6u, expected 8u"),
        ("wrong_l", "l 0.13u, expected 0.25u"),
        ("outside_tolerance", "w 8.00002u, expected 8u"),
        ("missing_device", "missing"),
        ("extra_device", "not expected"),
        ("dummy_leak", "dummy in netlist"),
        ("swapped_drain_source", "terminals (sa ga da b), expected (da ga sa b)"),
        ("wrong_model", "model sg13_hv_nmos, expected sg13_lv_nmos"),
        ("wrong_name", "expected nmos_separate"),
        ("wrong_ports", "expected da ga db gb sa sb b"),
        ("extra_parameter", "unexpected parameter m"),
    ],
)
def test_mismatching_netlist_fails(case, reason):
    result = run(CASES / "nmos_separate.toml", CASES / f"{case}.spice")
    assert result.returncode == 1
    assert reason in result.stdout
    assert last_line(result).startswith("reference: nmos_separate FAIL (")


def test_mismatches_are_counted():
    result = run(CASES / "nmos_separate.toml", CASES / "missing_device.spice")
    assert last_line(result) == "reference: nmos_separate FAIL (2 mismatches)"


# Unreadable netlists

@pytest.mark.parametrize(
    "case",
    ["garbled_text", "missing_ends", "missing_subckt", "bad_unit", "unparsed_line", "absent"],
)
def test_unreadable_netlist_is_an_error(case):
    result = run(CASES / "nmos_separate.toml", CASES / f"{case}.spice")
    assert result.returncode == 2
    assert "pass" not in result.stdout


# Unreadable designs

@pytest.mark.parametrize(
    "case",
    [
        "bad_toml",
        "missing_pattern",
        "split_pair",
        "odd_pattern",
        "lowercase_pattern",
        "negative_dummies",
        "fractional_dummies",
        "zero_finger_width",
        "negative_length",
        "text_length",
        "bad_device",
        "bad_sources",
        "misspelt_key",
        "missing_table",
        "missing_cell",
        "unknown_primitive",
        "absent",
    ],
)
def test_unreadable_design_is_an_error(case):
    result = run(CASES / f"{case}.toml", CASES / "nmos_separate.spice")
    assert result.returncode == 2
    assert "pass" not in result.stdout


def test_unknown_primitive_is_named():
    result = run(CASES / "unknown_primitive.toml", CASES / "nmos_separate.spice")
    assert "unknown primitive kind 'inductor'" in result.stderr


def test_split_pair_is_named():
    result = run(CASES / "split_pair.toml", CASES / "nmos_separate.spice")
    assert "fingers 0 and 1 share a drain" in result.stderr


# Mirrors and pairs

@pytest.mark.parametrize(
    "design, case, device, reason, mismatches",
    [
        ("mirror_nmos", "mirror_wrong_output_width", "XMOUT", "w 24u, expected 32u", 1),
        (
            "mirror_nmos",
            "mirror_not_diode",
            "XMREF",
            "terminals (ref bias s b), expected (ref ref s b)",
            1,
        ),
        (
            "pair_separate",
            "pair_swapped_sources",
            "XMA",
            "terminals (da ga sb b), expected (da ga sa b)",
            2,
        ),
        (
            "pair_separate",
            "pair_swapped_sources",
            "XMB",
            "terminals (db gb sa b), expected (db gb sb b)",
            2,
        ),
        ("pair_separate", "pair_dummy_leak", "XDUMMY", "dummy in netlist", 2),
    ],
)
def test_mismatching_mirror_or_pair_fails(design, case, device, reason, mismatches, report):
    result = run(CASES / f"{design}.toml", CASES / f"{case}.spice")
    report(f"{case}: {last_line(result)}")
    assert result.returncode == 1
    lines = [line.strip() for line in result.stdout.splitlines()]
    assert any(line.startswith(f"{device} ") and line.endswith(reason) for line in lines)
    assert last_line(result) == f"reference: {design} FAIL ({mismatches} mismatches)"


@pytest.mark.parametrize(
    "case, netlist, message",
    [
        ("mirror_zero_ratio", "mirror_nmos", "mirror.ratio must be a whole number >= 1, not 0"),
        (
            "mirror_fractional_ratio",
            "mirror_nmos",
            "mirror.ratio must be a whole number >= 1, not 2.5",
        ),
        ("mirror_misspelt_key", "mirror_nmos", "mirror is missing ref_units"),
        ("pair_odd_unit_fingers", "pair_separate", "pair.unit_fingers must be even, not 3"),
        ("pair_misspelt_key", "pair_separate", "pair is missing groups"),
        ("misspelt_top_key", "mirror_nmos", "design needs a string 'primitive'"),
    ],
)
def test_unreadable_mirror_or_pair_design_is_an_error(case, netlist, message, report):
    result = run(CASES / f"{case}.toml", CASES / f"{netlist}.spice")
    report(f"{case}: {result.stderr.strip()}")
    assert result.returncode == 2
    assert message in result.stderr
    assert "pass" not in result.stdout


@pytest.mark.parametrize(
    "expect, table, name, fingers",
    [
        ("expect_mirror", MIRROR, "XMREF", 4),
        ("expect_mirror", MIRROR, "XMOUT", 16),
        ("expect_mirror", {**MIRROR, "ratio": 1, "ref_units": 1}, "XMOUT", 2),
        ("expect_mirror", {**MIRROR, "ratio": 3, "ref_units": 5}, "XMOUT", 30),
        ("expect_pair", PAIR, "XMA", 16),
        ("expect_pair", {**PAIR, "unit_fingers": 6, "groups": 1}, "XMB", 24),
        ("expect_pair", {**PAIR, "unit_fingers": 2, "groups": 1, "dummies": 0}, "XMA", 8),
    ],
)
def test_fingers_follow_the_design(expect, table, name, fingers, report):
    circuit = getattr(reference, expect)("cell", dict(table))
    device = next(device for device in circuit.devices if device.name == name)
    report(f"{expect} {name}: ng={device.params['ng']}")
    assert device.params["ng"] == fingers
    assert device.params["w"] == pytest.approx(table["finger_width"] * fingers * 1e-6)
    assert device.params["l"] == pytest.approx(table["length"] * 1e-6)


@pytest.mark.parametrize(
    "expect, table, ports, nets",
    [
        ("expect_mirror", MIRROR, "ref out s b", ["ref ref s b", "out ref s b"]),
        (
            "expect_mirror",
            {**MIRROR, "device": "pmos"},
            "ref out s b",
            ["ref ref s b", "out ref s b"],
        ),
        ("expect_pair", PAIR, "da ga db gb sa sb b", ["da ga sa b", "db gb sb b"]),
        (
            "expect_pair",
            {**PAIR, "sources": "joined", "device": "pmos"},
            "da ga db gb s b",
            ["da ga s b", "db gb s b"],
        ),
    ],
)
def test_ports_and_terminals_follow_the_design(expect, table, ports, nets, report):
    circuit = getattr(reference, expect)("cell", dict(table))
    report(f"{expect} {table['device']}: {' '.join(circuit.ports)}")
    assert " ".join(circuit.ports) == ports
    assert [" ".join(device.nets) for device in circuit.devices] == nets
    assert {device.model for device in circuit.devices} == {f"sg13_lv_{table['device']}"}


def changed(table, key, value):
    table = dict(table)
    if value is None:
        del table[key]
    else:
        table[key] = value
    return table


BAD_MIRRORS = [(key, None) for key in MIRROR] + [
    ("colour", "red"),
    ("device", "npn"),
    ("finger_width", 0),
    ("finger_width", "2u"),
    ("length", -0.5),
    ("length", True),
    ("ratio", 0),
    ("ratio", 2.5),
    ("ratio", 4.0),
    ("ratio", "4"),
    ("ratio", True),
    ("ref_units", 0),
    ("ref_units", -1),
    ("ref_units", 1.5),
    ("dummies", -1),
    ("dummies", 0.5),
    ("dummies", False),
    ("strap_width", 0),
    ("strap_width", float("inf")),
]

BAD_PAIRS = [(key, None) for key in PAIR] + [
    ("ratio", 2),
    ("device", "PMOS"),
    ("finger_width", -1.0),
    ("length", float("nan")),
    ("unit_fingers", 0),
    ("unit_fingers", 1),
    ("unit_fingers", 3),
    ("unit_fingers", 2.0),
    ("unit_fingers", "2"),
    ("groups", 0),
    ("groups", 1.5),
    ("groups", True),
    ("dummies", -2),
    ("dummies", 1.0),
    ("sources", "shared"),
    ("sources", 1),
    ("strap_width", "1.0"),
]


RING = {"kind": "nwell", "inner_width": 6.0, "inner_height": 5.5, "width": 0.3}

BAD_RINGS = [(key, None) for key in RING] + [
    ("kind", "deep"),
    ("inner_width", 0),
    ("inner_height", "5u"),
    ("width", -0.3),
    ("well", "full"),
    ("shape", "round"),
]


@pytest.mark.parametrize(
    "expect, key, table",
    [("expect_mirror", key, changed(MIRROR, key, value)) for key, value in BAD_MIRRORS]
    + [("expect_pair", key, changed(PAIR, key, value)) for key, value in BAD_PAIRS]
    + [("expect_ring", key, changed(RING, key, value)) for key, value in BAD_RINGS]
    + [("expect_ring", "well", changed(changed(RING, "kind", "substrate"), "well", "band"))],
)
def test_bad_table_is_refused(expect, key, table, report):
    with pytest.raises(reference.Unreadable) as caught:
        getattr(reference, expect)("cell", table)
    report(f"{expect}: {caught.value}")
    assert key in str(caught.value)


@pytest.mark.parametrize("kind, well, port", [
    ("substrate", None, "vss"), ("nwell", None, "vdd"), ("nwell", "filled", "vdd"), ("nwell", "band", "vdd"),
])
def test_ring_has_one_port_and_no_device(kind, well, port, report):
    table = changed(RING, "kind", kind)
    if well:
        table["well"] = well
    circuit = reference.expect_ring("ring", table)
    report(f"expect_ring {kind} {well or ''}: {' '.join(circuit.ports)}, {len(circuit.devices)} devices")
    assert (circuit.ports, circuit.devices) == ([port], [])


# Folder mode

@pytest.fixture
def folders(tmp_path):
    designs = tmp_path / "designs"
    build = tmp_path / "build"
    designs.mkdir()
    build.mkdir()
    for case in MATCHING:
        shutil.copy(CASES / f"{case}.toml", designs)
        shutil.copy(CASES / f"{case}.spice", build)
    return designs, build


def test_all_pass(folders):
    result = run("--all", *folders)
    assert result.returncode == 0
    assert last_line(result) == "reference: 4 of 4 designs pass"


def test_all_fails_on_a_mismatch(folders):
    designs, build = folders
    shutil.copy(CASES / "wrong_w.spice", build / "nmos_separate.spice")
    result = run("--all", designs, build)
    assert result.returncode == 1
    assert last_line(result) == "reference: 3 of 4 designs pass"


def test_all_fails_on_a_missing_netlist(folders):
    designs, build = folders
    (build / "pmos_joined.spice").unlink()
    result = run("--all", designs, build)
    assert result.returncode == 2
    assert last_line(result) == "reference: 3 of 4 designs pass"


def test_all_fails_on_a_bad_design(folders):
    designs, build = folders
    shutil.copy(CASES / "split_pair.toml", designs)
    result = run("--all", designs, build)
    assert result.returncode == 2


def test_all_pass_with_every_primitive(folders, report):
    designs, build = folders
    for case in MIRRORS_AND_PAIRS:
        shutil.copy(CASES / f"{case}.toml", designs)
        shutil.copy(CASES / f"{case}.spice", build)
    result = run("--all", designs, build)
    report(last_line(result))
    assert result.returncode == 0
    assert last_line(result) == "reference: 8 of 8 designs pass"


def test_all_fails_on_an_empty_folder(tmp_path):
    result = run("--all", tmp_path, tmp_path)
    assert result.returncode == 2


# Value parsing

@pytest.mark.parametrize(
    "text, value",
    [
        ("0.13u", 0.13e-6),
        ("2u", 2e-6),
        ("250n", 250e-9),
        ("15p", 15e-12),
        ("3f", 3e-15),
        ("0.5m", 0.5e-3),
        ("10k", 10e3),
        ("1meg", 1e6),
        ("1MEG", 1e6),
        ("4", 4.0),
        ("8e-6", 8e-6),
        (".5u", 0.5e-6),
    ],
)
def test_value_is_read(text, value):
    assert reference.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "8x", "8um", "8 u", "1e", "nan", "--1"])
def test_bad_value_is_refused(text):
    with pytest.raises(reference.Unreadable):
        reference.parse_value(text)


# Project designs

@pytest.mark.parametrize("design", sorted(DESIGNS.glob("*.toml")), ids=lambda path: path.stem)
def test_project_design_loads(design):
    circuit = reference.load_design(design)
    if design.stem.startswith("ring_"):
        assert circuit.devices == []
        assert circuit.ports == (["vss"] if "_sub_" in design.stem else ["vdd"])
    else:
        assert circuit.devices
        assert circuit.ports[-1] == "b"
