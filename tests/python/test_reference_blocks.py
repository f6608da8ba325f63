# Block reference tests

import os
import shutil
import sys
from pathlib import Path

import pytest

from bench_deck import PDK_ROOT, ROOT
from test_mos_extracted import run_tool
from test_reference import last_line, run

SCRIPT = ROOT / "python" / "reference.py"
sys.path.insert(0, str(SCRIPT.parent))
import reference  # noqa: E402

BABKA = ROOT / "target" / "release" / "babka"
BLOCKS = ROOT / "designs" / "blocks"
CASES = ROOT / "tests" / "cases" / "reference" / "blocks"
SIZES = ["stage_small", "stage_medium", "stage_large"]
TINY = ["tiny", "tiny_sized"]


def plant(source, target, edits):
    """Copy a netlist with each (old, new) edit applied where old occurs exactly once."""
    text = source.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in {source.name}"
        text = text.replace(old, new)
    target.write_text(text)
    return target


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Build the stage description, its sizes and the tiny cases with babka into a fresh folder."""
    if not BABKA.exists():
        run_tool(["make", "-s", "views"], print, timeout=900)
    folder = tmp_path_factory.mktemp("blocks")
    environment = os.environ | {"PDK_ROOT": str(PDK_ROOT)}
    designs = [BLOCKS / f"{cell}.toml" for cell in ["stage", *SIZES]]
    designs += [CASES / f"{cell}.toml" for cell in TINY]
    for design in designs:
        run_tool([str(BABKA), "build", str(design.relative_to(ROOT)), "--out", str(folder)],
                 print, timeout=120, environment=environment)
    return folder


# Built blocks

@pytest.mark.parametrize("cell", SIZES + ["stage"])
def test_built_stage_passes(built, cell, report):
    design = BLOCKS / f"{cell}.toml"
    result = run(design, built / f"{cell}.spice")
    report(last_line(result))
    assert result.returncode == 0
    assert last_line(result) == f"reference: {cell} pass"
    assert "  devices: 19" in result.stdout


@pytest.mark.parametrize("cell", TINY)
def test_built_tiny_passes(built, cell, report):
    result = run(CASES / f"{cell}.toml", built / f"{cell}.spice")
    report(f"babka's {cell}: {last_line(result)}")
    assert result.returncode == 0


@pytest.mark.parametrize("cell", TINY)
def test_worked_out_tiny_passes(cell, report):
    result = run(CASES / f"{cell}.toml", CASES / f"{cell}.spice")
    report(last_line(result))
    assert result.returncode == 0
    assert last_line(result) == f"reference: {cell} pass"


def test_internal_nets_are_qualified():
    result = run(CASES / "tiny.toml", CASES / "tiny.spice")
    assert "chain/XR1_1 rppd (vdd chain/r1_1 vss) w=0.5u l=4u: ok" in result.stdout
    assert "chain/XR1_2 rppd (chain/r1_1 out vss) w=0.5u l=4u: ok" in result.stdout


# Planted netlist faults on stage_small

STAGE_FAULTS = [
    (
        "mr_width",
        [("XMA da ga s b sg13_lv_nmos w=4u", "XMA da ga s b sg13_lv_nmos w=3u")],
        1,
        ["mr/XMA sg13_lv_nmos (sp vgr sn vss) w=3u l=0.13u ng=4: w 3u, expected 4u"],
    ),
    (
        "shared_width",
        [("XMOUT out ref s b sg13_lv_nmos w=60u", "XMOUT out ref s b sg13_lv_nmos w=58u")],
        2,
        [
            "tail_a/XMOUT sg13_lv_nmos (sp ibias vss vss) w=58u l=0.5u ng=60: w 58u, expected 60u",
            "tail_b/XMOUT sg13_lv_nmos (sn ibias vss vss) w=58u l=0.5u ng=60: w 58u, expected 60u",
        ],
    ),
    (
        "exchanged_nets",
        [("Xpair dp inp dn", "Xpair inp dp dn")],
        3,
        [
            "Xpair stage_small_pair (inp dp dn inn sp sn vss):"
            " pin da on inp, expected dp; pin ga on dp, expected inp",
            "pair/XMA sg13_lv_nmos (inp dp sp vss) w=16u l=0.13u ng=16:"
            " terminals (inp dp sp vss), expected (dp inp sp vss)",
        ],
    ),
    (
        "missing_device",
        [("XR2_2 r2_1 b2 sub rppd w=2u l=2u\n", "")],
        2,
        ["devices: 18, expected 19", "loads/XR2_2 rppd (loads/r2_1 dn vss) w=2u l=2u: missing"],
    ),
    (
        "extra_device",
        [("XR2_2 r2_1 b2 sub rppd w=2u l=2u\n",
          "XR2_2 r2_1 b2 sub rppd w=2u l=2u\nXR2_3 a2 b1 sub rppd w=2u l=2u\n")],
        2,
        ["devices: 20, expected 19", "loads/XR2_3 rppd (vdd dp vss) w=2u l=2u: not expected"],
    ),
    (
        "dummy_leak",
        [("XR2_2 r2_1 b2 sub rppd w=2u l=2u\n",
          "XR2_2 r2_1 b2 sub rppd w=2u l=2u\nXRD1 sub sub sub rppd w=2u l=2u\n")],
        2,
        ["loads/XRD1 rppd (vss vss vss) w=2u l=2u: dummy in netlist"],
    ),
    (
        "wrong_model",
        [("XMB db gb sb b sg13_lv_nmos", "XMB db gb sb b sg13_lv_pmos")],
        1,
        ["pair/XMB sg13_lv_pmos (dn inn sn vss) w=16u l=0.13u ng=16:"
         " model sg13_lv_pmos, expected sg13_lv_nmos"],
    ),
    (
        "ring_on_vdd",
        [("Xring vss stage_small_ring", "Xring vdd stage_small_ring")],
        1,
        ["Xring stage_small_ring (vdd): pin vss on vdd, expected vss"],
    ),
    (
        "tie_on_outn",
        [("Xloads vdd dp vdd dn vss", "Xloads vdd dp vdd dn outn")],
        5,
        ["Xloads stage_small_loads (vdd dp vdd dn outn): pin sub on outn, expected vss"],
    ),
    (
        "missing_x_line",
        [("Xmr sp vgr sn vss stage_small_mr\n", "")],
        4,
        [
            "Xmr: no X line for instance mr",
            "subckt stage_small_mr: not used",
            "mr/XMA sg13_lv_nmos (sp vgr sn vss) w=4u l=0.13u ng=4: missing",
        ],
    ),
    (
        "extra_x_line",
        [("Xring vss stage_small_ring\n",
          "Xring vss stage_small_ring\nXspare sp vgr sn vss stage_small_mr\n")],
        3,
        [
            "Xspare stage_small_mr: not in the description",
            "spare/XMA sg13_lv_nmos (sp vgr sn vss) w=4u l=0.13u ng=4: not expected",
        ],
    ),
    (
        "short_x_line",
        [("Xmr sp vgr sn vss stage_small_mr", "Xmr sp vgr sn stage_small_mr")],
        3,
        ["Xmr: 3 nets for the 4 ports of stage_small_mr"],
    ),
    (
        "multiplied_x_line",
        [("Xmr sp vgr sn vss stage_small_mr", "Xmr sp vgr sn vss stage_small_mr m=2")],
        1,
        ["Xmr: parameters m on a subcircuit"],
    ),
    (
        "renamed_ports",
        [(".subckt stage_small_mr da ga s b", ".subckt stage_small_mr ga da s b"),
         ("XMA da ga s b sg13_lv_nmos w=4u", "XMA ga da s b sg13_lv_nmos w=4u")],
        1,
        ["Xmr stage_small_mr (sp vgr sn vss): stage_small_mr has ports ga da s b,"
         " expected da ga s b"],
    ),
    (
        "block_ports",
        [(".subckt stage_small vdd vss inp inn", ".subckt stage_small vdd vss inn inp")],
        1,
        ["ports vdd vss inn inp outp outn vgr ibias: expected vdd vss inp inn outp outn vgr ibias"],
    ),
    (
        "block_name",
        [(".subckt stage_small vdd", ".subckt stage_tiny vdd"),
         (".ends stage_small\n", ".ends stage_tiny\n")],
        1,
        ["subckt stage_tiny: expected stage_small"],
    ),
    (
        "unused_subcircuit",
        [(".subckt stage_small vdd", ".subckt spare a\n.ends spare\n.subckt stage_small vdd")],
        1,
        ["subckt spare: not used"],
    ),
]


@pytest.mark.parametrize(
    "case, edits, mismatches, lines", STAGE_FAULTS, ids=[fault[0] for fault in STAGE_FAULTS]
)
def test_planted_stage_fault_fails(built, tmp_path, case, edits, mismatches, lines, report):
    netlist = plant(built / "stage_small.spice", tmp_path / "stage_small.spice", edits)
    result = run(BLOCKS / "stage_small.toml", netlist)
    report(f"{case}: {last_line(result)}")
    assert result.returncode == 1
    shown = [line.strip() for line in result.stdout.splitlines()]
    for line in lines:
        assert line in shown
    assert last_line(result) == f"reference: stage_small FAIL ({mismatches} mismatches)"


# Planted unreadable netlists

UNREADABLE_NETLISTS = [
    ("undefined_cell", [("Xmr sp vgr sn vss stage_small_mr", "Xmr sp vgr sn vss stage_small_mx")],
     "Xmr places stage_small_mx, which the netlist does not define"),
    ("truncated", [(".ends stage_small\n", "")], "netlist has no .ends for stage_small"),
    ("nested", [(".ends stage_small_ring\n", "")], ".subckt inside stage_small_ring"),
    ("twice_defined", [(".subckt stage_small vdd", ".subckt stage_small_ring vss\n"
                        ".ends stage_small_ring\n.subckt stage_small vdd")],
     "subckt stage_small_ring defined twice"),
    ("device_in_block",
     [("Xring vss stage_small_ring\n", "Xring vss stage_small_ring\nR1 vdd vss 1k\n")],
     "cannot read 'R1 vdd vss 1k'"),
    ("line_outside",
     [(".ends stage_small\n", ".ends stage_small\nXloose vdd vss stage_small_ring\n")],
     "after .ends"),
    ("bad_value", [("w=4u l=0.13u ng=4", "w=4q l=0.13u ng=4")], "cannot read value '4q'"),
    ("self_placed", [(".subckt stage_small_ring vss\n",
                      ".subckt stage_small_ring vss\nXback vss stage_small_ring\n")],
     "Xback places stage_small_ring inside itself"),
]


@pytest.mark.parametrize(
    "case, edits, message", UNREADABLE_NETLISTS, ids=[fault[0] for fault in UNREADABLE_NETLISTS]
)
def test_unreadable_block_netlist_is_an_error(built, tmp_path, case, edits, message, report):
    netlist = plant(built / "stage_small.spice", tmp_path / "stage_small.spice", edits)
    result = run(BLOCKS / "stage_small.toml", netlist)
    report(f"{case}: {result.stderr.strip()}")
    assert result.returncode == 2
    assert message in result.stderr
    assert "pass" not in result.stdout


@pytest.mark.parametrize("content", [None, "", "\x00\xff garbage\n", "* title only\n"],
                         ids=["absent", "empty", "binary", "title_only"])
def test_garbled_block_netlist_is_an_error(tmp_path, content, report):
    netlist = tmp_path / "stage_small.spice"
    if content is not None:
        netlist.write_bytes(content.encode("latin-1"))
    result = run(BLOCKS / "stage_small.toml", netlist)
    report(f"{content!r}: {result.stderr.strip()}")
    assert result.returncode == 2
    assert "pass" not in result.stdout


# Device pairing

EQUAL = "XC1_1 top1 bottom1 cap_cmim w=7u l=7u\nXC1_2 top1 bottom1 cap_cmim w=7u l=7u\n"


@pytest.mark.parametrize("wrong", ["XC1_1", "XC1_2"])
def test_one_of_equal_devices_is_named(built, tmp_path, wrong, report):
    # Both coupling capacitors place one cell, so the change shows on each
    changed = EQUAL.replace(f"{wrong} top1 bottom1 cap_cmim w=7u", f"{wrong} top1 bottom1 cap_cmim w=8u")
    netlist = plant(built / "stage_small.spice", tmp_path / "stage_small.spice",
                    [(EQUAL, changed)])
    result = run(BLOCKS / "stage_small.toml", netlist)
    report(f"w=8u on {wrong}: {last_line(result)}")
    assert result.returncode == 1
    assert f"  caps_p/{wrong} cap_cmim (outp dp) w=8u l=7u: w 8u, expected 7u" in result.stdout
    assert f"  caps_n/{wrong} cap_cmim (outn dn) w=8u l=7u: w 8u, expected 7u" in result.stdout
    assert last_line(result) == "reference: stage_small FAIL (2 mismatches)"


@pytest.mark.parametrize("first, second", [("XR1_2", "XR2_1"), ("XR2_1", "XR1_2")])
def test_device_names_do_not_count(built, tmp_path, first, second, report):
    text = (built / "stage_small.spice").read_text()
    lines = {name: next(line for line in text.splitlines() if line.startswith(f"{name} "))
             for name in (first, second)}
    swapped = [(lines[first] + "\n", lines[second].replace(second, "XTEMP", 1) + "\n"),
               (lines[second] + "\n", lines[first].replace(first, second, 1) + "\n"),
               ("XTEMP ", f"{first} ")]
    netlist = plant(built / "stage_small.spice", tmp_path / "stage_small.spice", swapped)
    result = run(BLOCKS / "stage_small.toml", netlist)
    report(f"{first} and {second} renamed: {last_line(result)}")
    assert result.returncode == 0
    assert f"as loads/{second}" in result.stdout


def test_internal_net_fault_fails(tmp_path, report):
    netlist = plant(CASES / "tiny.spice", tmp_path / "tiny.spice",
                    [("XR1_2 r1_1 b1 sub", "XR1_2 a1 b1 sub")])
    result = run(CASES / "tiny.toml", netlist)
    report(last_line(result))
    assert result.returncode == 1
    assert ("  chain/XR1_2 rppd (vdd out vss) w=0.5u l=4u:"
            " terminals (vdd out vss), expected (chain/r1_1 out vss)") in result.stdout


# Unreadable descriptions and size files

@pytest.mark.parametrize(
    "case, message",
    [
        ("unknown_key", "size.bias.colour: the mirror of instance bias has no colour"),
        ("unknown_instance", "size.tail: there is no instance tail in tiny.toml"),
        ("missing_block", "cannot read block description"),
        ("size_of_size", "block tiny_sized.toml is not a block description"),
        ("zero_ratio", "instance bias: mirror.ratio must be a whole number >= 1, not 0"),
        ("ring_interior", "size.ring.inner_width: the ring of instance ring has no inner_width"),
        ("extra_key", "size file has unknown keys ports"),
        ("size_value", "size must hold one [size.INSTANCE] table per instance"),
        ("garbled", "bad TOML"),
    ],
)
def test_unreadable_size_file_is_an_error(case, message, report):
    result = run(CASES / "bad" / f"{case}.toml", CASES / "tiny.spice")
    report(f"{case}: {result.stderr.strip()}")
    assert result.returncode == 2
    assert message in result.stderr
    assert "pass" not in result.stdout


def test_unknown_size_key_of_stage_is_an_error(built, tmp_path, report):
    size = tmp_path / "stage_small.toml"
    size.write_text(f'cell = "stage_small"\nblock = "{BLOCKS / "stage.toml"}"\n\n'
                    "[size.mr]\nfinger_width = 1.0\nfinger_count = 4\n")
    result = run(size, built / "stage_small.spice")
    report(result.stderr.strip())
    assert result.returncode == 2
    assert "size.mr.finger_count: the mos_array of instance mr has no finger_count" in result.stderr


DESCRIPTION_FAULTS = [
    ("pin_on_two_nets", '"bias.out", "chain.b1"', '"bias.out", "chain.b1", "chain.b2"',
     "pin chain.b2 is on nets out and mid"),
    ("pin_on_no_net", '["bias.out", "chain.b1"]', '["bias.out"]', "pin chain.b1 is on no net"),
    ("unknown_instance", '"array.da", "array.db"', '"array.da", "arr.db"',
     "there is no instance arr"),
    ("unknown_pin", '"bias.ref", "array.ga"', '"bias.ref", "array.g"',
     "instance array has only da ga db gb s b"),
    ("bad_pin", '"bias.ref", "array.ga"', '"bias.ref", "array ga"', "not INSTANCE.PIN"),
    ("port_not_a_net", '"ibias", "out"]', '"ibias", "outp"]', "port outp is not a net"),
    ("port_twice", '"ibias", "out"]', '"ibias", "out", "vdd"]', "ports name a net twice"),
    ("net_twice", 'name = "mid"', 'name = "out"', "net out given twice"),
    ("net_key", 'name = "mid"', 'name = "mid"\npin = ["bias.b"]', "net 5 has unknown keys pin"),
    ("instance_key", 'name = "chain"', 'name = "chain"\nmirrored = true',
     "instance chain has unknown keys mirrored"),
    ("instance_twice", 'name = "chain"', 'name = "bias"', "instance bias given twice"),
    ("two_tables", 'column = 0\ndesign = "../nmos_joined.toml"',
     'column = 0\ndesign = "../nmos_joined.toml"\n[instance.ring]\nkind = "substrate"',
     "needs exactly one primitive table or design file"),
    ("missing_design", '"../nmos_joined.toml"', '"../absent.toml"', "cannot read design"),
    ("surround_on_mirror", 'name = "bias"', 'name = "bias"\nsurround = true',
     "surround is only for a ring"),
    ("bad_primitive", "ratio = 2", "ratio = 2.5", "instance bias: mirror.ratio must be"),
    ("top_key", 'cell = "tiny"', 'cell = "tiny"\nkit = "ihp-sg13g2"', "unknown keys kit"),
    ("bad_cell", 'cell = "tiny"', 'cell = "tiny block"', "cell must be a SPICE name"),
    ("garbled", "[[net]]", "[[net]", "bad TOML"),
]


@pytest.mark.parametrize(
    "case, old, new, message", DESCRIPTION_FAULTS, ids=[fault[0] for fault in DESCRIPTION_FAULTS]
)
def test_unreadable_description_is_an_error(tmp_path, case, old, new, message, report):
    folder = tmp_path / "blocks"
    folder.mkdir()
    shutil.copy(CASES.parent / "nmos_joined.toml", tmp_path)
    text = (CASES / "tiny.toml").read_text()
    assert old in text
    (folder / "tiny.toml").write_text(text.replace(old, new, 1))
    result = run(folder / "tiny.toml", CASES / "tiny.spice")
    report(f"{case}: {result.stderr.strip()}")
    assert result.returncode == 2
    assert message in result.stderr
    assert "pass" not in result.stdout


# Expected devices

def test_stage_devices_follow_the_description(report):
    block = reference.load_block(BLOCKS / "stage_small.toml")
    report(f"{block.name}: {len(block.devices)} devices from {len(block.instances)} instances")
    devices = {device.name: device for device in block.devices}
    assert block.ports == ["vdd", "vss", "inp", "inn", "outp", "outn", "vgr", "ibias"]
    assert len(block.devices) == 19
    assert devices["tail_b/XMOUT"].nets == ("sn", "ibias", "vss", "vss")
    assert devices["tail_b/XMOUT"].params["w"] == pytest.approx(60e-6)
    assert devices["pair/XMB"].nets == ("dn", "inn", "sn", "vss")
    assert devices["caps_n/XC1_4"].nets == ("outn", "dn")
    ring = next(instance for instance in block.instances if instance.name == "ring")
    assert ring.circuit.devices == []
    assert ring.nets == {"vss": "vss"}


def test_size_file_changes_only_its_keys():
    description = reference.load_block(BLOCKS / "stage.toml")
    small = reference.load_block(BLOCKS / "stage_small.toml")
    assert small.description == description.description
    for mine, theirs in zip(small.devices, description.devices):
        assert mine.nets == theirs.nets
        if mine.name.split("/")[0] in ("loads", "caps_p", "caps_n"):
            assert mine.params == theirs.params
        else:
            assert mine.params["w"] == pytest.approx(theirs.params["w"] / 2)


# Folder mode

def test_all_blocks_pass(built, report):
    result = run("--all", BLOCKS, built)
    report(last_line(result))
    assert result.returncode == 0
    assert last_line(result) == "reference: 4 of 4 designs pass"


def test_all_passes_over_an_unbuilt_description(built, tmp_path, report):
    build = tmp_path / "build"
    build.mkdir()
    for cell in SIZES:
        shutil.copy(built / f"{cell}.spice", build)
    result = run("--all", BLOCKS, build)
    report(last_line(result))
    assert result.returncode == 0
    assert "reference: stage not built, checked through stage_large, stage_medium, stage_small" \
        in result.stdout
    assert last_line(result) == "reference: 3 of 3 designs pass"


def test_all_fails_on_a_missing_size_netlist(built, tmp_path, report):
    build = tmp_path / "build"
    build.mkdir()
    for cell in ["stage_small", "stage_large"]:
        shutil.copy(built / f"{cell}.spice", build)
    result = run("--all", BLOCKS, build)
    report(last_line(result))
    assert result.returncode == 2
    assert last_line(result) == "reference: 2 of 3 designs pass"


def test_all_fails_on_a_lone_unbuilt_description(tmp_path):
    designs = tmp_path / "designs"
    designs.mkdir()
    shutil.copy(BLOCKS / "stage.toml", designs)
    result = run("--all", designs, tmp_path)
    assert result.returncode == 2
    assert last_line(result) == "reference: 0 of 1 designs pass"


def test_all_fails_on_a_planted_fault(built, tmp_path, report):
    build = tmp_path / "build"
    shutil.copytree(built, build)
    plant(built / "stage_medium.spice", build / "stage_medium.spice",
          [("XR1_2 r1_1 b1 sub rppd w=2u l=2u", "XR1_2 r1_1 b1 sub rppd w=2u l=3u")])
    result = run("--all", BLOCKS, build)
    report(last_line(result))
    assert result.returncode == 1
    assert "reference: stage_medium FAIL (1 mismatches)" in result.stdout
    assert last_line(result) == "reference: 3 of 4 designs pass"


@pytest.mark.parametrize("faulty, missing", [("stage_small", "stage_large"),
                                             ("stage_large", "stage_small")])
def test_all_reports_the_worse_status(built, tmp_path, faulty, missing, report):
    build = tmp_path / "build"
    shutil.copytree(built, build)
    (build / f"{missing}.spice").unlink()
    plant(built / f"{faulty}.spice", build / f"{faulty}.spice",
          [("Xring vss ", "Xring vdd ")])
    result = run("--all", BLOCKS, build)
    report(f"{faulty} faulty, {missing} missing: exit {result.returncode}")
    assert result.returncode == 2
    assert f"reference: {faulty} FAIL (1 mismatches)" in result.stdout
    assert last_line(result) == "reference: 2 of 4 designs pass"


def test_all_fails_on_a_bad_size_file(tmp_path):
    designs = tmp_path / "designs"
    shutil.copytree(CASES, designs)
    shutil.copy(CASES.parent / "nmos_joined.toml", tmp_path)
    shutil.copy(CASES / "bad" / "unknown_key.toml", designs / "tiny_unknown_key.toml")
    (designs / "tiny_unknown_key.toml").write_text(
        (designs / "tiny_unknown_key.toml").read_text().replace("../tiny.toml", "tiny.toml"))
    result = run("--all", designs, designs)
    assert result.returncode == 2
    assert last_line(result) == "reference: 2 of 3 designs pass"


def test_all_passes_over_the_tiny_cases(report):
    result = run("--all", CASES, CASES)
    report(last_line(result))
    assert result.returncode == 0
    assert last_line(result) == "reference: 2 of 2 designs pass"
