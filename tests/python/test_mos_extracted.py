# Extracted MOS array bench test

import re
import subprocess
import time

import pytest

from bench_deck import ROOT, parse_figures, run_ngspice
from test_mos_bench import degeneration_loss_pct, reference_point, run_bench  # noqa: F401

CELL = "nmos_array_large"
SCHEMATIC = ROOT / "build" / "primitives" / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
CONFIG = "signoff/primitives.toml"

FINGERS = 32
PORTS = ("da", "ga", "db", "gb", "s", "b")
DRAINS = ("da", "db")
STRAP_FIGURES = ("source_ohm", "drain_ohm")


def run_tool(command, report, timeout, folder=ROOT, environment=None):
    report(" ".join(command))
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=timeout)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited with {result.returncode}: "
                    f"{(result.stdout + result.stderr).strip()[-600:]}")


def extract_cell(cell, report):
    view = ROOT / "build" / "primitives" / f"{cell}.gds"
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not view.exists():
        run_tool(["make", "-s", "views"], report, timeout=900)

    # Allow for the coarse file system clock when checking that the netlist is new
    started = time.time() - 1
    run_tool(["signoff", "extract", CONFIG, cell], report, timeout=120)
    if not extracted.exists():
        pytest.fail(f"signoff extract wrote no {extracted.relative_to(ROOT)}")
    if extracted.stat().st_mtime < started:
        pytest.fail(f"{extracted.relative_to(ROOT)} is older than this run")
    return extracted.read_text()


def net(node):
    return node.split("__")[0].lower()


def subckt_ports(text, cell):
    found = re.findall(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    assert len(found) == 1, f"{len(found)} subcircuits named {cell}"
    return tuple(found[0].lower().split())


def wiring(text):
    """Return the resistor lines and the fields of every finger of an extracted netlist."""
    text = re.sub(r"\n\+", " ", text)
    resistors = [line.strip() for line in text.splitlines() if re.match(r"(?i)\s*r", line)]
    fingers = [line.split() for line in text.splitlines() if re.match(r"(?i)\s*x", line)]

    # Keep every net's wiring apart so that its ports can be grounded alone
    for line in resistors:
        ends = line.split()[1:3]
        assert net(ends[0]) == net(ends[1]), f"{line} joins two nets"
    return resistors, fingers


def split_netlist(text):
    """Return the resistor lines and the source and drain node of every active finger."""
    resistors, fingers = wiring(text)

    # Sort each finger's diffusions by net, since Magic lists some fingers source first
    sources, drains = [], []
    for fields in fingers:
        drain, gate, source, bulk = fields[1:5]
        if net(gate) == "b":
            continue
        diffusions = {net(drain): drain, net(source): source}
        drain_nets = [name for name in diffusions if name in DRAINS]
        assert "s" in diffusions and len(drain_nets) == 1, f"{fields[0]} lies between {drain} and {source}"
        sources.append(diffusions["s"])
        drains.append(diffusions[drain_nets[0]])

    assert len(sources) == FINGERS, f"{len(sources)} active fingers, {FINGERS} expected"
    return resistors, sources, drains


def strap_deck(resistors, sources, drains, current):
    share = current / len(sources)
    lines = ["Strap resistance of the extracted array", "", ".options num_threads=1", ""]
    lines += resistors
    lines += [""] + [f"v{port} {port} 0 0" for port in PORTS]

    # Push each finger's share into the source wiring and pull it out of the drain wiring
    lines += [""] + [f"isource{index} 0 {node} {share:.6e}" for index, node in enumerate(sources)]
    lines += [f"idrain{index} {node} 0 {share:.6e}" for index, node in enumerate(drains)]

    source_sum = " + ".join(f"v({node})" for node in sources)
    drain_sum = " + ".join(f"v({node})" for node in drains)
    lines += ["", ".control", "op",
              f"let source_ohm = ({source_sum}) / {len(sources)} / {current:.6e}",
              f"let drain_ohm = -({drain_sum}) / {len(drains)} / {current:.6e}",
              "print source_ohm drain_ohm", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def test_extracted_loss_matches_strap_resistance(tmp_path_factory, report, reference_point):
    netlist = extract_cell(CELL, report)
    assert subckt_ports(netlist, CELL) == subckt_ports(SCHEMATIC.read_text(), CELL) == PORTS
    resistors, sources, drains = split_netlist(netlist)
    report(f"{len(resistors)} resistors, {len(sources)} active fingers "
           f"on {len(set(sources))} source and {len(set(drains))} drain nodes")

    # Run the bench with the extracted array as its cell; an absolute path survives CASES / name
    figures = run_bench(tmp_path_factory.mktemp("bench"), EXTRACTED)
    array_current = figures["idsat_array_ma"] / 1000
    report(f"bench: idsat_ref_ma = {figures['idsat_ref_ma']:.6g}, "
           f"idsat_array_ma = {figures['idsat_array_ma']:.6g}, idsat_loss_pct = {figures['idsat_loss_pct']:.4f}")

    # Measure the straps with the array current
    folder = tmp_path_factory.mktemp("straps")
    (folder / "straps.sp").write_text(strap_deck(resistors, sources, drains, array_current))
    straps = parse_figures(run_ngspice(folder, "straps.sp"), STRAP_FIGURES)
    report(f"R_s = {straps['source_ohm']:.4f} ohm, R_d = {straps['drain_ohm']:.4f} ohm")

    # Read the reference device at the bench bias
    point = reference_point
    report(", ".join(f"{name} = {value:.6g}" for name, value in point.items()))

    # Compare with the hand value and with source and drain exchanged
    expected = degeneration_loss_pct(point, straps["source_ohm"], straps["drain_ohm"])
    exchanged = degeneration_loss_pct(point, straps["drain_ohm"], straps["source_ohm"])
    printed = figures["idsat_loss_pct"]
    report(f"printed {printed:.4f} %, hand {expected:.4f} %, "
           f"off by {100 * (expected - printed) / printed:+.1f} % (exchanged {exchanged:.4f} %)")

    assert figures["idsat_ref_ma"] == pytest.approx(1000 * point["ids"], rel=1e-4)
    assert straps["source_ohm"] > 0 and straps["drain_ohm"] > 0
    assert printed > 0.2
    assert abs(expected - printed) <= 0.25 * printed
    assert abs(expected - printed) < abs(exchanged - printed)
