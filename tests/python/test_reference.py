# Netlist reference tests

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "python" / "reference.py"
sys.path.insert(0, str(SCRIPT.parent))
import reference  # noqa: E402

CASES = ROOT / "tests" / "cases" / "reference"
DESIGNS = ROOT / "designs" / "primitives"

MATCHING = ["nmos_joined", "nmos_separate", "pmos_joined", "pmos_separate"]
MIRRORS_AND_PAIRS = ["mirror_nmos", "mirror_pmos", "pair_joined", "pair_separate"]
PASSIVES = [
    "resistors_series", "resistors_parallel", "capacitors_dummies", "capacitors_no_dummies",
]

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

@pytest.mark.parametrize("case", MATCHING + MIRRORS_AND_PAIRS + PASSIVES)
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


def assert_mismatch(design, case, first_word, reason, mismatches, report):
    """Check that a case netlist fails on a line that starts with first_word and ends with reason."""
    result = run(CASES / f"{design}.toml", CASES / f"{case}.spice")
    report(f"{case}: {last_line(result)}")
    assert result.returncode == 1
    lines = [line.strip() for line in result.stdout.splitlines()]
    assert any(line.startswith(f"{first_word} ") and line.endswith(reason) for line in lines)
    assert last_line(result) == f"reference: {design} FAIL ({mismatches} mismatches)"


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
    assert_mismatch(design, case, device, reason, mismatches, report)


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

RESISTORS = {
    "segment_width": 1.0,
    "segment_length": 8.0,
    "segments": [4, 4],
    "pattern": "12211221",
    "connection": "series",
    "dummies": 1,
}

CAPACITORS = {
    "unit_width": 5.0,
    "unit_height": 5.0,
    "units": [4, 4],
    "pattern": "1221",
    "dummies": 1,
}

BAD_RINGS = [(key, None) for key in RING] + [
    ("kind", "deep"),
    ("inner_width", 0),
    ("inner_height", "5u"),
    ("width", -0.3),
    ("well", "full"),
    ("shape", "round"),
]

BAD_RESISTORS = [(key, None) for key in RESISTORS] + [
    ("bends", 2),
    ("segment_width", 0),
    ("segment_width", "2u"),
    ("segment_length", -8.0),
    ("segment_length", True),
    ("segments", []),
    ("segments", 4),
    ("segments", [4, 0]),
    ("segments", [4, 4.0]),
    ("segments", [4, "4"]),
    ("segments", [True, 4]),
    ("segments", [1] * 10),
    ("pattern", "12211222"),
    ("pattern", "1221122"),
    ("pattern", "22222222"),
    ("pattern", "12311221"),
    ("pattern", "1221A221"),
    ("pattern", "02211221"),
    ("pattern", 12211221),
    ("pattern", ""),
    ("connection", "serial"),
    ("connection", 1),
    ("dummies", -1),
    ("dummies", 1.0),
    ("dummies", False),
]

BAD_CAPACITORS = [(key, None) for key in CAPACITORS] + [
    ("rows", 2),
    ("unit_width", 0),
    ("unit_width", "5u"),
    ("unit_height", float("nan")),
    ("units", []),
    ("units", "4, 4"),
    ("units", [4, -4]),
    ("units", [4, 4.5]),
    ("units", [4, 6]),
    ("units", [3, 4]),
    ("pattern", "1 2 2 1"),
    ("pattern", "0120"),
    ("pattern", "1231"),
    ("pattern", "1111"),
    ("pattern", ["1", "2"]),
    ("dummies", -1),
    ("dummies", "1"),
    ("dummies", True),
]


@pytest.mark.parametrize(
    "expect, key, table",
    [("expect_mirror", key, changed(MIRROR, key, value)) for key, value in BAD_MIRRORS]
    + [("expect_pair", key, changed(PAIR, key, value)) for key, value in BAD_PAIRS]
    + [("expect_ring", key, changed(RING, key, value)) for key, value in BAD_RINGS]
    + [("expect_resistors", key, changed(RESISTORS, key, value)) for key, value in BAD_RESISTORS]
    + [("expect_capacitors", key, changed(CAPACITORS, key, value)) for key, value in BAD_CAPACITORS]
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


# Resistors and capacitors

@pytest.mark.parametrize(
    "design, case, line, reason, mismatches",
    [
        ("resistors_series", "resistors_missing_segment", "XR2_3", "missing", 2),
        (
            "resistors_series",
            "resistors_broken_chain",
            "XR1_2",
            "terminals (r1_2 r1_3 sub), expected (r1_1 r1_2 sub)",
            2,
        ),
        (
            "resistors_series",
            "resistors_broken_chain",
            "XR1_3",
            "terminals (r1_1 r1_2 sub), expected (r1_2 r1_3 sub)",
            2,
        ),
        ("resistors_series", "resistors_wrong_l", "XR2_2", "l 6u, expected 8u", 1),
        ("resistors_series", "resistors_dummy_leak", "XRD1", "dummy in netlist", 2),
        (
            "resistors_series",
            "resistors_wrong_ports",
            "ports",
            "ports a1 a2 b1 b2 sub: expected a1 b1 a2 b2 sub",
            1,
        ),
        ("capacitors_dummies", "capacitors_missing_unit", "XC1_4", "missing", 2),
        (
            "capacitors_dummies",
            "capacitors_swapped_plates",
            "XC2_1",
            "terminals (bottom2 top2), expected (top2 bottom2)",
            1,
        ),
        ("capacitors_dummies", "capacitors_wrong_w", "XC1_2", "w 4u, expected 5u", 1),
        ("capacitors_dummies", "capacitors_dummy_leak", "XCD1", "dummy in netlist", 2),
        (
            "capacitors_dummies",
            "capacitors_missing_vss",
            "ports",
            "expected top1 bottom1 top2 bottom2 vss",
            1,
        ),
    ],
)
def test_mismatching_passive_fails(design, case, line, reason, mismatches, report):
    assert_mismatch(design, case, line, reason, mismatches, report)


@pytest.mark.parametrize(
    "case, netlist, message",
    [
        ("resistors_unknown_key", "resistors_series", "resistors has unknown keys bends"),
        (
            "resistors_short_pattern",
            "resistors_series",
            "resistors.pattern places resistor 1 3 times, but segments gives 4",
        ),
        (
            "resistors_text_width",
            "resistors_series",
            "resistors.segment_width must be a number, not '1u'",
        ),
        ("capacitors_unknown_key", "capacitors_dummies", "capacitors has unknown keys rows"),
        (
            "capacitors_uneven_rows",
            "capacitors_dummies",
            "capacitors.units gives columns of [2, 3] rows, not one height",
        ),
        (
            "capacitors_garbled_pattern",
            "capacitors_dummies",
            "capacitors.pattern must be digits 1 to 9, not '12-21'",
        ),
        (
            "capacitors_fractional_units",
            "capacitors_dummies",
            "capacitors.units must hold whole numbers >= 1, not 4.5",
        ),
    ],
)
def test_unreadable_passive_design_is_an_error(case, netlist, message, report):
    result = run(CASES / f"{case}.toml", CASES / f"{netlist}.spice")
    report(f"{case}: {result.stderr.strip()}")
    assert result.returncode == 2
    assert message in result.stderr
    assert "pass" not in result.stdout


@pytest.mark.parametrize(
    "expect, table, ports, nets",
    [
        (
            "expect_resistors",
            {**RESISTORS, "segments": [3, 1], "pattern": "1121"},
            "a1 b1 a2 b2 sub",
            ["a1 r1_1 sub", "r1_1 r1_2 sub", "r1_2 b1 sub", "a2 b2 sub"],
        ),
        (
            "expect_resistors",
            {**RESISTORS, "segments": [2, 1, 1], "pattern": "3112", "connection": "parallel"},
            "a1 b1 a2 b2 a3 b3 sub",
            ["a1 b1 sub", "a1 b1 sub", "a2 b2 sub", "a3 b3 sub"],
        ),
        (
            "expect_resistors",
            {**RESISTORS, "dummies": 0},
            "a1 b1 a2 b2 sub",
            [
                "a1 r1_1 sub", "r1_1 r1_2 sub", "r1_2 r1_3 sub", "r1_3 b1 sub",
                "a2 r2_1 sub", "r2_1 r2_2 sub", "r2_2 r2_3 sub", "r2_3 b2 sub",
            ],
        ),
        (
            "expect_capacitors",
            {**CAPACITORS, "units": [2, 4], "pattern": "122"},
            "top1 bottom1 top2 bottom2 vss",
            ["top1 bottom1"] * 2 + ["top2 bottom2"] * 4,
        ),
        (
            "expect_capacitors",
            {**CAPACITORS, "units": [1], "pattern": "1", "dummies": 0},
            "top1 bottom1",
            ["top1 bottom1"],
        ),
    ],
)
def test_passive_ports_and_terminals_follow_the_design(expect, table, ports, nets, report):
    circuit = getattr(reference, expect)("cell", dict(table))
    report(f"{expect} {table['pattern']}: {' '.join(circuit.ports)}")
    assert " ".join(circuit.ports) == ports
    assert [" ".join(device.nets) for device in circuit.devices] == nets


@pytest.mark.parametrize(
    "expect, table, names, ports",
    [
        (
            "expect_resistors",
            {**RESISTORS, "segment_width": 0.5, "segment_length": 4.0,
             "segments": [2, 2], "pattern": "1221"},
            ["XR1_1", "XR1_2", "XR2_1", "XR2_2"],
            "a1 b1 a2 b2 sub",
        ),
        (
            "expect_resistors",
            {**RESISTORS, "segment_width": 2.0, "segment_length": 16.0, "segments": [8, 8],
             "pattern": "1221122112211221", "connection": "parallel", "dummies": 2},
            [f"XR{number}_{index}" for number in (1, 2) for index in range(1, 9)],
            "a1 b1 a2 b2 sub",
        ),
        (
            "expect_capacitors",
            {**CAPACITORS, "unit_width": 4.0, "unit_height": 4.0, "units": [2, 2]},
            ["XC1_1", "XC1_2", "XC2_1", "XC2_2"],
            "top1 bottom1 top2 bottom2 vss",
        ),
        (
            "expect_capacitors",
            {**CAPACITORS, "unit_width": 8.0, "unit_height": 6.5, "units": [8, 8]},
            [f"XC{number}_{index}" for number in (1, 2) for index in range(1, 9)],
            "top1 bottom1 top2 bottom2 vss",
        ),
    ],
)
def test_passive_sizes_follow_the_design(expect, table, names, ports, report):
    circuit = getattr(reference, expect)("cell", dict(table))
    report(f"{expect}: {len(circuit.devices)} devices")
    assert [device.name for device in circuit.devices] == names
    assert " ".join(circuit.ports) == ports
    if expect == "expect_resistors":
        width, length, model = table["segment_width"], table["segment_length"], "rppd"
    else:
        width, length, model = table["unit_width"], table["unit_height"], "cap_cmim"
    for device in circuit.devices:
        assert device.model == model
        assert device.params == pytest.approx({"w": width * 1e-6, "l": length * 1e-6})


@pytest.mark.parametrize(
    "line, model, nets",
    [
        ("XR1_1 a1 r1_1 sub rppd w=2u l=16u", "rppd", ("a1", "r1_1", "sub")),
        ("XC1_1 top1 bottom1 cap_cmim w = 8u l = 8u", "cap_cmim", ("top1", "bottom1")),
        ("XMA da ga sa b sg13_lv_nmos w=8u l=0.25u ng=4", "sg13_lv_nmos", ("da", "ga", "sa", "b")),
    ],
)
def test_instance_terminals_are_read(line, model, nets):
    device = reference.parse_instance(1, line)
    assert (device.model, device.nets) == (model, nets)
    assert device.params["w"] > 0 and device.params["l"] > 0


@pytest.mark.parametrize(
    "expect, table, line, reason",
    [
        (
            "expect_mos_array",
            {"device": "nmos", "finger_width": 2.0, "length": 0.25, "pattern": "AABB",
             "dummies": 2, "sources": "joined", "strap_width": 0.5},
            "XMA da ga s sg13_lv_nmos w=4u l=0.25u ng=2",
            "terminals (da ga s), expected (da ga s b)",
        ),
        (
            "expect_resistors",
            RESISTORS,
            "XR1_1 a1 r1_1 sub sub rppd w=1u l=8u",
            "terminals (a1 r1_1 sub sub), expected (a1 r1_1 sub)",
        ),
        (
            "expect_resistors",
            RESISTORS,
            "XR1_1 a1 r1_1 rppd w=1u l=8u",
            "terminals (a1 r1_1), expected (a1 r1_1 sub)",
        ),
        (
            "expect_capacitors",
            CAPACITORS,
            "XC1_1 top1 bottom1 vss cap_cmim w=5u l=5u",
            "terminals (top1 bottom1 vss), expected (top1 bottom1)",
        ),
        (
            "expect_capacitors",
            CAPACITORS,
            "XC1_1 top1 bottom1 cap_cmim w=5u l=5u m=2",
            "unexpected parameter m",
        ),
    ],
)
def test_terminal_count_is_compared(expect, table, line, reason, report):
    found = reference.parse_instance(1, line)
    circuit = getattr(reference, expect)("cell", dict(table))
    wanted = next(device for device in circuit.devices if device.name == found.name)
    problems = reference.compare_device(wanted, found)
    report(f"{found.name}: {'; '.join(problems)}")
    assert problems == [reason]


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
    for case in MIRRORS_AND_PAIRS + PASSIVES:
        shutil.copy(CASES / f"{case}.toml", designs)
        shutil.copy(CASES / f"{case}.spice", build)
    result = run("--all", designs, build)
    report(last_line(result))
    assert result.returncode == 0
    assert last_line(result) == "reference: 12 of 12 designs pass"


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
    kind = tomllib.loads(design.read_text())["primitive"]
    circuit = reference.load_design(design)
    if kind == "ring":
        assert circuit.devices == []
        assert circuit.ports == (["vss"] if "_sub_" in design.stem else ["vdd"])
    else:
        assert circuit.devices

    # Check that the dummy tie closes the port list
    if kind in ("mos_array", "mirror", "pair"):
        assert circuit.tie == "b"
    assert circuit.tie is None or circuit.ports[-1] == circuit.tie
