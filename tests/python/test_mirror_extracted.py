# Extracted mirror bench test

import pytest

from bench_deck import ROOT, parse_figures, run_deck, run_ngspice
from test_mirror_bench import BENCH_FIGURES, DECK, device_point, point_probes, post_figures, run_bench
from test_mos_extracted import extract_cell, net, subckt_ports, wiring

CELL = "mirror_large"
SCHEMATIC = ROOT / "build" / "primitives" / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"

PORTS = ("ref", "out", "s", "b")
DEVICES = ("ref", "out")
FINGERS = {"ref": 4, "out": 16}
RISE_FIGURES = tuple(f"{device}_{terminal}_v" for device in DEVICES for terminal in ("source", "drain"))


def split_netlist(text):
    """Return the resistor lines and, for each device, the source and drain node of every finger."""
    resistors, fingers = wiring(text)

    # Sort each finger's diffusions by net, since Magic lists some fingers source first
    nodes = {device: {"source": [], "drain": []} for device in DEVICES}
    for fields in fingers:
        drain, gate, source = fields[1:4]
        if net(gate) == "b":
            continue
        assert net(gate) == "ref", f"{fields[0]} has its gate on {gate}"
        diffusions = {net(drain): drain, net(source): source}
        device = "out" if "out" in diffusions else "ref"
        assert set(diffusions) == {device, "s"}, f"{fields[0]} lies between {drain} and {source}"
        nodes[device]["source"].append(diffusions["s"])
        nodes[device]["drain"].append(diffusions[device])

    for device in DEVICES:
        count = len(nodes[device]["source"])
        assert count == FINGERS[device], f"{count} {device} fingers, {FINGERS[device]} expected"
    return resistors, nodes


def rise_deck(resistors, nodes, currents):
    lines = ["Terminal voltages of the extracted mirror wiring", "", ".options num_threads=1", ""]
    lines += resistors
    lines += [""] + [f"v{port} {port} 0 0" for port in PORTS]

    # Push each finger's share into the source wiring and pull it out of the drain wiring
    prints = []
    for device in DEVICES:
        sources, drains = nodes[device]["source"], nodes[device]["drain"]
        share = currents[device] / len(sources)
        lines += [""] + [f"i{device}_source{index} 0 {node} {share:.9e}" for index, node in enumerate(sources)]
        lines += [f"i{device}_drain{index} {node} 0 {share:.9e}" for index, node in enumerate(drains)]
        for terminal, terminal_nodes in (("source", sources), ("drain", drains)):
            total = " + ".join(f"v({node})" for node in terminal_nodes)
            prints.append(f"let {device}_{terminal}_v = ({total}) / {len(terminal_nodes)}")

    lines += ["", ".control", "set numdgt=9", "op", *prints, "print " + " ".join(RISE_FIGURES),
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def current_change(point, source_rise, drain_rise):
    """First-order relative current change of a device whose source and drain rise, at fixed gate."""
    source_conductance = point["gm"] + point["gmb"] + point["gds"]
    return -(source_conductance * source_rise - point["gds"] * drain_rise) / point["ids"]


def ratio_error_pct(point, rises):
    # Shift both by the gate rise that undoes the reference's change
    changes = {device: current_change(point, rises[f"{device}_source_v"], rises[f"{device}_drain_v"])
               for device in DEVICES}
    return 100 * (changes["out"] - changes["ref"])


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("schematic"), {}, point_probes(CELL))


def test_extracted_ratio_error_matches_strap_resistance(tmp_path_factory, report, run_post, schematic_run):
    netlist = extract_cell(CELL, report)
    assert subckt_ports(netlist, CELL) == subckt_ports(SCHEMATIC.read_text(), CELL) == PORTS
    resistors, nodes = split_netlist(netlist)
    report(f"{len(resistors)} resistors, " + ", ".join(
        f"{FINGERS[device]} {device} fingers on {len(set(nodes[device]['source']))} source "
        f"and {len(set(nodes[device]['drain']))} drain nodes" for device in DEVICES))

    # Run the bench with the extracted mirror as its cell and the other cells from Babka
    folder, figures = run_deck(tmp_path_factory.mktemp("bench"), DECK, {CELL: EXTRACTED}, BENCH_FIGURES)
    printed, _ = post_figures(run_post, folder / "run.log")
    report(f"bench: iref {figures[f'{CELL}_iref_ua']:.9g} uA, iout {figures[f'{CELL}_iout_ua']:.9g} uA, "
           f"{CELL}_error_signed_pct {printed[f'{CELL}_error_signed_pct']:.6f}")

    # Measure the terminal rises with the bench currents
    folder = tmp_path_factory.mktemp("rises")
    currents = {device: 1e-6 * figures[f"{CELL}_i{device}_ua"] for device in DEVICES}
    (folder / "rises.sp").write_text(rise_deck(resistors, nodes, currents))
    rises = parse_figures(run_ngspice(folder, "rises.sp"), RISE_FIGURES)
    report(", ".join(f"{name} {1e6 * value:.3f} uV" for name, value in rises.items()))

    # Read the output device at the schematic bench's bias
    ideal_errors, _ = post_figures(run_post, schematic_run[0] / "run.log")
    output = device_point(schematic_run[1], CELL, "xmout")
    report(", ".join(f"{name} = {value:.6g}" for name, value in output.items()))

    # Compare with the hand value and with source and drain exchanged
    exchanged_rises = {}
    for device in DEVICES:
        exchanged_rises[f"{device}_source_v"] = -rises[f"{device}_drain_v"]
        exchanged_rises[f"{device}_drain_v"] = -rises[f"{device}_source_v"]
    expected = ratio_error_pct(output, rises)
    exchanged = ratio_error_pct(output, exchanged_rises)
    signed = printed[f"{CELL}_error_signed_pct"]
    report(f"printed {signed:.6f} %, hand {expected:.6f} %, "
           f"off by {100 * (expected - signed) / signed:+.1f} % (exchanged {exchanged:.6f} %, "
           f"schematic cell {ideal_errors[f'{CELL}_error_signed_pct']:.6f} %)")

    # Compare the printed figure itself and no stand-in, since the schematic cell prints under
    # a twentieth of it and tighter solver tolerances move the output current by under 1e-11 of it
    assert printed["ratio_error_signed_pct"] == signed
    assert abs(ideal_errors[f"{CELL}_error_signed_pct"]) <= 0.05 * abs(signed)
    assert rises["ref_source_v"] > 0 and rises["out_source_v"] > 0
    assert rises["ref_drain_v"] < 0 and rises["out_drain_v"] < 0
    assert abs(expected - signed) <= 0.1 * abs(signed)
    assert abs(expected - signed) < abs(exchanged - signed)
