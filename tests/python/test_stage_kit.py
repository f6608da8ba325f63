# Stage bench: kit circuits against the block descriptions

import re
import sys
from collections import Counter

import pytest

from bench_deck import ROOT

sys.path.insert(0, str(ROOT / "python"))
import reference  # noqa: E402

DECK = ROOT / "benches" / "stage.sp"
SIZES = ("small", "medium", "large")


def kit_circuit(text, name):
    """Devices of one subcircuit of the deck as (model, nets, sizes)."""
    match = re.search(rf"(?ms)^\.subckt {name} ([^\n]*)\n(.*?)^\.ends {name}$", text)
    if match is None:
        raise AssertionError(f"the deck has no subcircuit {name}")
    devices = []
    for line in match[2].splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        words = [field for field in fields[1:] if "=" not in field]
        devices.append((words[-1], tuple(words[:-1]), sizes))
    return match[1].split(), devices


def canonical(devices, nets):
    """Count devices by model, sizes in um and terminal nets, with inner nets left anonymous."""
    counted = Counter()
    for model, terminals, sizes in devices:
        named = tuple(net if net in nets else "*" for net in terminals)
        values = tuple(sorted((key, round(reference.parse_value(value), 15)) for key, value in sizes.items()))
        counted[(model, named, values)] += 1
    return counted


def expected(size):
    block = reference.load_block(ROOT / "designs" / "blocks" / f"stage_{size}.toml")
    nets = {net for device in block.devices for net in device.nets if "/" not in net}
    devices = [
        (device.model, device.nets, {key: str(value) for key, value in device.params.items()})
        for device in block.devices
    ]
    return block, nets, devices


@pytest.mark.parametrize("size", SIZES)
def test_kit_circuit_is_the_block(size, report):
    block, nets, devices = expected(size)
    ports, kit = kit_circuit(DECK.read_text(), f"stage_{size}_kit")
    assert ports == block.ports
    want, have = canonical(devices, nets), canonical(kit, nets)
    report(f"stage_{size}_kit: {sum(have.values())} devices, description {sum(want.values())}")
    assert have == want, f"only in the deck: {have - want}; only in the description: {want - have}"


def test_changed_size_is_seen(report):
    block, nets, devices = expected("medium")
    text = DECK.read_text().replace("xmr sp vgr sn vss sg13_lv_nmos w=8u", "xmr sp vgr sn vss sg13_lv_nmos w=9u", 1)
    _, kit = kit_circuit(text, "stage_medium_kit")
    assert canonical(kit, nets) != canonical(devices, nets)
    report("stage_medium_kit with MR at 9 um differs from its description")


def test_swapped_terminals_are_seen():
    block, nets, devices = expected("small")
    text = DECK.read_text().replace("xma dp inp sp vss", "xma sp inp dp vss", 1)
    _, kit = kit_circuit(text, "stage_small_kit")
    assert canonical(kit, nets) != canonical(devices, nets)


def test_missing_circuit_fails():
    with pytest.raises(AssertionError, match="no subcircuit stage_tiny_kit"):
        kit_circuit(DECK.read_text(), "stage_tiny_kit")
