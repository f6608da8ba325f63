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

@pytest.mark.parametrize("case", MATCHING)
def test_matching_netlist_passes(case):
    result = run(CASES / f"{case}.toml", CASES / f"{case}.spice")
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
    assert circuit.devices
    assert circuit.ports[-1] == "b"
