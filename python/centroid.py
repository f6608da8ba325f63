#!/usr/bin/env python3
# Babka centroid check

import argparse
import math
import os
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

PASS = 0
FAIL = 1
UNREADABLE = 2

LIMIT_NM = 10.0

KIT = "ihp-sg13g2"
KINDS = ("pair", "mirror", "mos_array", "resistors", "capacitors")

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
OTHER = ["Activ", "GatPoly", "PolyRes", "Cont", "MIM", "Vmim"]


class Unreadable(Exception):
    pass


class Miswired(Exception):
    pass


@dataclass
class Device:
    name: str
    area: float
    x: float
    y: float
    units: int


@dataclass
class Expectation:
    cell: str
    kit: str
    kind: str
    common: bool
    units: dict


def kit_layers(kit):
    if kit != KIT:
        raise Unreadable(f"unknown kit '{kit}' (the check knows {KIT})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unreadable("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise Unreadable(f"cannot read the kit's layer properties {path}: {error}")

    # Keep the first entry of every name, as Babka does
    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        try:
            layer, datatype = source.split("@")[0].strip().split("/")
            layers.setdefault(name.strip(), (int(layer), int(datatype)))
        except ValueError:
            continue
    wanted = [f"{name}.drawing" for name in METALS + CUTS + OTHER]
    wanted += [f"{name}.text" for name in METALS]
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise Unreadable(f"{path} lacks the layers {', '.join(missing)}")
    return layers


# Design files

def pattern_is_centred(pattern):
    positions = {}
    for index, member in enumerate(pattern):
        positions.setdefault(member, []).append(index)
    means = {Fraction(sum(places), len(places)) for places in positions.values()}
    return len(positions) > 1 and len(means) == 1


def expectation(design):
    """Cell, kind, common-centroid rule and units per device, from the design file alone."""
    try:
        with open(design, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Unreadable(f"{design}: {error}")
    cell = data.get("cell")
    kit = data.get("kit", KIT)
    kind = data.get("primitive")
    table = data.get(kind) if isinstance(kind, str) else None
    if not isinstance(cell, str) or not isinstance(kit, str) or not isinstance(table, dict):
        raise Unreadable(f"{design}: no cell name, no kit name or no table of its primitive")
    try:
        if kind == "pair":
            fingers = 4 * table["groups"] * table["unit_fingers"]
            return Expectation(cell, kit, kind, True, {"A": fingers, "B": fingers})

        # A symmetric row needs at most one odd count of units
        if kind == "mirror":
            reference = table["ref_units"]
            output = reference * table["ratio"]
            common = reference % 2 == 0 or output % 2 == 0
            return Expectation(cell, kit, kind, common, {"ref": 2 * reference, "out": 2 * output})

        if kind == "mos_array":
            pattern = table["pattern"]
            units = {letter: pattern.count(letter) for letter in sorted(set(pattern))}
            return Expectation(cell, kit, kind, pattern_is_centred(pattern), units)
        if kind in ("resistors", "capacitors"):
            counts = table["segments" if kind == "resistors" else "units"]
            units = {str(k + 1): count for k, count in enumerate(counts)}
            return Expectation(cell, kit, kind, pattern_is_centred(table["pattern"]), units)
    except (KeyError, TypeError) as error:
        raise Unreadable(f"{design}: cannot read {error}")
    return Expectation(cell, kit, kind, False, {})


# Layout and connectivity

class Extraction:
    def __init__(self, gds, cell, layers):
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise Unreadable(f"cannot read {gds}: {error}".strip())
        top = layout.cell(cell)
        if top is None:
            raise Unreadable(f"{gds} holds no cell {cell}")
        self.nm = layout.dbu * 1000.0
        top.flatten(-1, True)

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        drawn = {name: l2n.make_layer(layout.layer(*layers[f"{name}.drawing"]), name)
                 for name in METALS + CUTS + OTHER}

        # Derive diffusion, poly conductor, gates and resistor bodies
        self.gates = (drawn["GatPoly"] & drawn["Activ"]).merged()
        self.bodies = (drawn["GatPoly"] & drawn["PolyRes"]).merged()
        self.diffusion = drawn["Activ"] - drawn["GatPoly"]
        self.poly = drawn["GatPoly"] - drawn["PolyRes"]
        self.mim = drawn["MIM"]
        self.metal5 = drawn["Metal5"]
        l2n.register(self.diffusion, "diffusion")
        l2n.register(self.poly, "poly")

        # Connect the stack from diffusion and poly to TopMetal2, and the MIM to its top plate
        stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
                 "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
        for region in [self.diffusion, self.poly, self.mim] + [drawn[name] for name in stack]:
            l2n.connect(region)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(drawn[lower], drawn[upper])
        l2n.connect(drawn["Cont"])
        for region in [self.diffusion, self.poly, drawn["Metal1"]]:
            l2n.connect(region, drawn["Cont"])
        l2n.connect(drawn["Vmim"])
        l2n.connect(self.mim, drawn["Vmim"])
        l2n.connect(drawn["Vmim"], drawn["TopMetal1"])

        # Name nets from the port labels on each metal
        for name in METALS:
            text = l2n.make_text_layer(layout.layer(*layers[f"{name}.text"]), f"{name}_text")
            l2n.connect(drawn[name], text)
        l2n.extract_netlist()

        circuit = l2n.netlist().circuit_by_name(cell)
        if circuit is None:
            raise Unreadable(f"no circuit was extracted from cell {cell}")
        self.l2n = l2n
        self.nets = list(circuit.each_net())
        self.named = {}
        for net in self.nets:
            names = sorted(set(filter(None, (net.name or "").split(","))))
            if len(names) > 1:
                raise Miswired(f"the labels {' and '.join(names)} stand on one net")
            for name in names:
                if name in self.named:
                    raise Miswired(f"the label {name} stands on two nets")
                self.named[name] = net
        self.cache = {}

    def net(self, name):
        if name not in self.named:
            raise Unreadable(f"no net carries the port label {name}")
        return self.named[name]

    def shapes(self, net, region):
        key = (net.cluster_id, id(region))
        if key not in self.cache:
            self.cache[key] = self.l2n.shapes_of_net(net, region, True)
        return self.cache[key]

    def labels(self):
        return set(self.named)


def moments(polygon):
    """Area and first moments of a polygon with holes, in database units."""
    contours = [(list(polygon.each_point_hull()), 1)]
    contours += [(list(polygon.each_point_hole(n)), -1) for n in range(polygon.holes())]
    area = first_x = first_y = 0.0
    for points, role in contours:
        a = mx = my = 0.0
        for start, end in zip(points, points[1:] + points[:1]):
            cross = start.x * end.y - end.x * start.y
            a += cross
            mx += (start.x + end.x) * cross
            my += (start.y + end.y) * cross
        sign = role if a >= 0 else -role
        area += sign * a / 2
        first_x += sign * mx / 6
        first_y += sign * my / 6
    return area, first_x, first_y


def device(name, polygons, nm):
    area = first_x = first_y = 0.0
    for polygon in polygons:
        a, mx, my = moments(polygon)
        area += a
        first_x += mx
        first_y += my
    if area <= 0:
        raise Unreadable(f"device {name} has no area")
    return Device(name, area * nm * nm, first_x / area * nm, first_y / area * nm, len(polygons))


def touching(polygon, region):
    return not db.Region(polygon).interacting(region).is_empty()


# Matched devices of each kind

def gate_devices(extraction, names):
    """Fingers whose poly is on gate net g<name>, for the pair and the MOS array."""
    devices = []
    for name in names:
        poly = extraction.shapes(extraction.net(f"g{name.lower()}"), extraction.poly)
        fingers = [p for p in extraction.gates.each() if touching(p, poly)]
        devices.append((name, fingers))
    return devices


def mirror_devices(extraction):
    """Fingers beside diffusion on ref or on out; the gates are one net."""
    beside = {}
    for name in ["ref", "out"]:
        diffusion = extraction.shapes(extraction.net(name), extraction.diffusion)
        beside[name] = [p for p in extraction.gates.each() if touching(p, diffusion)]
    shared = [p for p in beside["ref"] if p in beside["out"]]
    if shared:
        raise Miswired(f"a finger at {shared[0].bbox()} lies beside both ref and out")
    return [(name, beside[name]) for name in ["ref", "out"]]


def resistor_devices(extraction, names):
    """Bodies reached from a<k> through bodies and unlabelled nets."""
    nets = [net for net in extraction.nets
            if not extraction.shapes(net, extraction.poly).is_empty()]
    bodies = list(extraction.bodies.each())
    heads = []
    for body in bodies:
        ends = [net.cluster_id for net in nets
                if touching(body, extraction.shapes(net, extraction.poly))]
        heads.append(ends)
    labelled = {net.cluster_id: name for name, net in extraction.named.items()}

    devices = []
    owner = {}
    for name in names:
        start = extraction.net(f"a{name}").cluster_id
        finish = extraction.net(f"b{name}").cluster_id
        members, seen, ends, pending = [], {start}, set(), [start]
        while pending:
            net = pending.pop()
            for index, body_heads in enumerate(heads):
                if net not in body_heads or index in members:
                    continue
                members.append(index)
                for other in body_heads:
                    if other in seen:
                        continue
                    seen.add(other)
                    if other in labelled:
                        ends.add(other)
                    else:
                        pending.append(other)
        stray = ends - {finish}
        if stray:
            raise Miswired(f"resistor {name} reaches the port {labelled[stray.pop()]}")
        if members and finish not in ends:
            raise Miswired(f"resistor {name} does not reach b{name}")
        for index in members:
            if index in owner:
                raise Miswired(f"a body at {bodies[index].bbox()} belongs to resistors "
                               f"{owner[index]} and {name}")
            owner[index] = name
        devices.append((name, [bodies[index] for index in sorted(members)]))
    return devices


def capacitor_devices(extraction, names):
    """MIM units with the top plate on top<k>; the bottom plate must be on bottom<k>."""
    devices = []
    for name in names:
        top = extraction.shapes(extraction.net(f"top{name}"), extraction.mim)
        bottom = extraction.shapes(extraction.net(f"bottom{name}"), extraction.metal5)
        units = [p for p in extraction.mim.merged().each() if touching(p, top)]
        for unit in units:
            if db.Region(unit).inside(bottom).is_empty():
                raise Miswired(f"unit at {unit.bbox()} of capacitor {name} "
                               f"has no bottom plate on bottom{name}")
        devices.append((name, units))
    return devices


def discovered(extraction, kind):
    """Device names from the port labels, for a cell checked without its design file."""
    labels = extraction.labels()
    if kind == "pair":
        return ["A", "B"]
    if kind == "mirror":
        return ["ref", "out"]
    if kind == "mos_array":
        return sorted(name[1].upper() for name in labels
                      if len(name) == 2 and name[0] == "g" and name[1].isalpha())
    prefix = "a" if kind == "resistors" else "top"
    return sorted(name[len(prefix):] for name in labels
                  if name.startswith(prefix) and name[len(prefix):].isdigit())


def devices_of(extraction, kind, names, nm):
    if kind in ("pair", "mos_array"):
        found = gate_devices(extraction, names)
    elif kind == "mirror":
        found = mirror_devices(extraction)
    elif kind == "resistors":
        found = resistor_devices(extraction, names)
    elif kind == "capacitors":
        found = capacitor_devices(extraction, names)
    else:
        raise Unreadable(f"unknown kind {kind}")
    empty = [name for name, polygons in found if not polygons]
    if empty:
        raise Unreadable(f"no unit of device {', '.join(empty)} was found")
    return [device(name, polygons, nm) for name, polygons in found]


# Check of one cell

def widest(devices):
    """Largest distance between two device centroids, with the pair that gives it."""
    best = (-1.0, "", "")
    for index, first in enumerate(devices):
        for second in devices[index + 1:]:
            distance = math.hypot(first.x - second.x, first.y - second.y)
            if distance > best[0]:
                best = (distance, first.name, second.name)
    return best


def check(gds, cell, kind, common, units=None, kit=KIT):
    """Print one cell's centroids and figure; units are those the design file expects."""
    rule = "common centroid required" if common else "figure only"
    print(f"centroid: {cell} ({kind}, {rule}) in {gds}", flush=True)
    try:
        if kind not in KINDS:
            raise Unreadable(f"unknown kind {kind} (one of {', '.join(KINDS)})")
        if not Path(gds).is_file():
            raise Unreadable(f"{gds} is missing")
        extraction = Extraction(gds, cell, kit_layers(kit))
        names = list(units) if units else discovered(extraction, kind)
        if len(names) < 2:
            raise Unreadable(f"fewer than two matched devices in {cell}")
        devices = devices_of(extraction, kind, names, extraction.nm)
    except Unreadable as error:
        print(f"centroid: {cell}: {error}", file=sys.stderr)
        return UNREADABLE
    except Miswired as error:
        print(f"centroid: {cell}: FAIL, {error}")
        return FAIL

    # Print every device, against the design's count where there is one
    word = "finger" if kind in ("pair", "mirror", "mos_array") else "unit"
    faults = []
    for item in devices:
        print(f"  {item.name}: {item.units} {word}{'s' * (item.units != 1)}, "
              f"area {item.area / 1e6:.3f} um2, centroid {item.x:.1f} {item.y:.1f} nm")
        if units and units[item.name] != item.units:
            print(f"  {item.name}: the design has {units[item.name]}")
            faults.append(f"{word}s differ from the design")

    distance, first, second = widest(devices)
    if common and distance > LIMIT_NM:
        faults.append(f"above {LIMIT_NM:g} nm")
    limit = f"limit {LIMIT_NM:g} nm" if common else "no limit"
    verdict = "FAIL, " + " and ".join(dict.fromkeys(faults)) if faults else "pass"
    print(f"centroid: {cell}: {distance:.1f} nm between {first} and {second}, {limit}: {verdict}",
          flush=True)
    return FAIL if faults else PASS


def check_all(design_dir, build_dir):
    designs = sorted(Path(design_dir).glob("*.toml"))
    if not designs:
        print(f"centroid: no designs in {design_dir}", file=sys.stderr)
        return UNREADABLE

    results = []
    required = 0
    for design in designs:
        try:
            expected = expectation(design)
            kit_layers(expected.kit)
        except Unreadable as error:
            print(f"centroid: {error}", file=sys.stderr)
            results.append(UNREADABLE)
            continue
        if expected.kind == "ring":
            continue
        if expected.kind not in KINDS:
            print(f"centroid: {design}: primitive {expected.kind} is unknown", file=sys.stderr)
            results.append(UNREADABLE)
            continue
        if len(expected.units) < 2:
            print(f"centroid: {expected.cell} ({expected.kind}) has one device, no figure")
            continue
        required += expected.common
        gds = Path(build_dir) / f"{expected.cell}.gds"
        results.append(check(gds, expected.cell, expected.kind, expected.common, expected.units,
                             expected.kit))

    failed = sum(result != PASS for result in results)
    print(f"centroid: {len(results)} cells, {required} of them common centroid, "
          f"{failed} failed")
    return max(results, default=UNREADABLE)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure the distance between the centroids of matched devices in a GDS.",
        usage="%(prog)s GDS --cell NAME --kind KIND [--common-centroid] | "
              "%(prog)s --all DESIGN_DIR BUILD_DIR",
    )
    parser.add_argument("--all", nargs=2, metavar=("DESIGN_DIR", "BUILD_DIR"),
                        help="check every design of a folder against its built GDS")
    parser.add_argument("gds", nargs="?", metavar="GDS")
    parser.add_argument("--cell")
    parser.add_argument("--kind", choices=KINDS)
    parser.add_argument("--common-centroid", action="store_true",
                        help=f"fail above {LIMIT_NM:g} nm")
    args = parser.parse_args(argv)

    if args.all:
        if args.gds or args.cell or args.kind or args.common_centroid:
            parser.error("--all takes no GDS, cell or kind")
        return check_all(*args.all)
    if not (args.gds and args.cell and args.kind):
        parser.error("a GDS, --cell and --kind are needed")
    return check(args.gds, args.cell, args.kind, args.common_centroid)


if __name__ == "__main__":
    sys.exit(main())
