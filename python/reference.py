#!/usr/bin/env python3
# Babka netlist reference

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PASS = 0
FAIL = 1
UNREADABLE = 2

RELATIVE_TOLERANCE = 1e-6

SCALE = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}

VALUE = re.compile(
    r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?",
    re.IGNORECASE,
)

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class Unreadable(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict)
    line: int = field(default=0, compare=False)


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list
    tie: str = None


def parse_value(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise Unreadable(f"cannot read value '{text}'")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def microns(value):
    return f"{value * 1e6:.6g}u"


def describe(device):
    shown = []
    for key, value in device.params.items():
        shown.append(f"{key}={microns(value) if key in ('w', 'l') else f'{value:g}'}")
    return f"{device.name} {device.model} ({' '.join(device.nets)}) {' '.join(shown)}"


# Design checks

def positive_number(table, key, where):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise Unreadable(f"{where}.{key} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise Unreadable(f"{where}.{key} must be positive, not {value!r}")
    return float(value)


def whole_number(table, key, minimum, where):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
        raise Unreadable(f"{where}.{key} must be a whole number >= {minimum}, not {value!r}")
    return value


def choice(table, key, allowed, where):
    value = table[key]
    if value not in allowed:
        raise Unreadable(f"{where}.{key} must be one of {', '.join(allowed)}, not {value!r}")
    return value


def counts(table, key, where):
    values = table[key]
    if not isinstance(values, list) or not 1 <= len(values) <= 9:
        raise Unreadable(f"{where}.{key} must list 1 to 9 counts, not {values!r}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise Unreadable(f"{where}.{key} must hold whole numbers >= 1, not {value!r}")
    return values


def digit_pattern(table, members, where):
    """Return the pattern after checking that it places every member k as digit k."""
    pattern = table["pattern"]
    if not isinstance(pattern, str) or not re.fullmatch(r"[1-9]+", pattern):
        raise Unreadable(f"{where}.pattern must be digits 1 to 9, not {pattern!r}")
    for digit in sorted(set(pattern)):
        if int(digit) > members:
            raise Unreadable(f"{where}.pattern places {digit} but only {members} are listed")
    for member in range(1, members + 1):
        if str(member) not in pattern:
            raise Unreadable(f"{where}.pattern never places {member}")
    return pattern


def check_keys(table, required, where):
    missing = [key for key in required if key not in table]
    if missing:
        raise Unreadable(f"{where} is missing {', '.join(missing)}")
    unknown = sorted(set(table) - set(required))
    if unknown:
        raise Unreadable(f"{where} has unknown keys {', '.join(unknown)}")


# Expected devices, one function per primitive kind

def transistor(name, nets, device, finger_width, length, fingers):
    return Device(
        name=name,
        model=f"sg13_lv_{device}",
        nets=nets,
        params={"w": finger_width * fingers * 1e-6, "l": length * 1e-6, "ng": fingers},
    )


def device_size(table, where):
    """Return device, finger width and length of a transistor primitive, and check its strap."""
    device = choice(table, "device", ["nmos", "pmos"], where)
    finger_width = positive_number(table, "finger_width", where)
    length = positive_number(table, "length", where)
    positive_number(table, "strap_width", where)
    return device, finger_width, length


def expect_mos_array(cell, table):
    where = "mos_array"
    check_keys(
        table,
        ["device", "finger_width", "length", "pattern", "dummies", "sources", "strap_width"],
        where,
    )
    device, finger_width, length = device_size(table, where)
    sources = choice(table, "sources", ["joined", "separate"], where)
    whole_number(table, "dummies", 0, where)

    # Check the finger pattern
    pattern = table["pattern"]
    if not isinstance(pattern, str) or not re.fullmatch(r"[A-Z]+", pattern):
        raise Unreadable(f"{where}.pattern must be capital letters, not {pattern!r}")
    if len(pattern) % 2:
        raise Unreadable(f"{where}.pattern has odd length {len(pattern)}")

    # Fingers 2k and 2k+1 sit either side of one drain, so they belong to one device.
    for first in range(0, len(pattern), 2):
        if pattern[first] != pattern[first + 1]:
            raise Unreadable(
                f"{where}.pattern fingers {first} and {first + 1} share a drain"
                f" but carry {pattern[first]} and {pattern[first + 1]}"
            )

    # Build one device per letter
    letters = sorted(set(pattern))
    devices = []
    for letter in letters:
        low = letter.lower()
        source = "s" if sources == "joined" else f"s{low}"
        devices.append(transistor(
            f"XM{letter}",
            (f"d{low}", f"g{low}", source, "b"),
            device,
            finger_width,
            length,
            pattern.count(letter),
        ))

    # List the ports
    ports = []
    for letter in letters:
        ports += [f"d{letter.lower()}", f"g{letter.lower()}"]
    if sources == "joined":
        ports.append("s")
    else:
        ports += [f"s{letter.lower()}" for letter in letters]
    ports.append("b")

    return Circuit(cell, ports, devices, tie="b")


def expect_mirror(cell, table):
    where = "mirror"
    check_keys(
        table,
        ["device", "finger_width", "length", "ratio", "ref_units", "dummies", "strap_width"],
        where,
    )
    device, finger_width, length = device_size(table, where)
    ratio = whole_number(table, "ratio", 1, where)
    ref_units = whole_number(table, "ref_units", 1, where)
    whole_number(table, "dummies", 0, where)

    # Build the diode-connected reference and the output
    reference_fingers = 2 * ref_units
    output_fingers = ratio * reference_fingers
    devices = [
        transistor(
            "XMREF", ("ref", "ref", "s", "b"), device, finger_width, length, reference_fingers
        ),
        transistor("XMOUT", ("out", "ref", "s", "b"), device, finger_width, length, output_fingers),
    ]
    return Circuit(cell, ["ref", "out", "s", "b"], devices, tie="b")


def expect_pair(cell, table):
    where = "pair"
    check_keys(
        table,
        [
            "device", "finger_width", "length", "unit_fingers",
            "groups", "dummies", "sources", "strap_width",
        ],
        where,
    )
    device, finger_width, length = device_size(table, where)
    unit_fingers = whole_number(table, "unit_fingers", 2, where)
    groups = whole_number(table, "groups", 1, where)
    whole_number(table, "dummies", 0, where)
    sources = choice(table, "sources", ["joined", "separate"], where)

    # Check the unit finger count
    if unit_fingers % 2:
        raise Unreadable(f"{where}.unit_fingers must be even, not {unit_fingers}")

    # Build both devices, two units per group in each of the two rows
    fingers = 4 * groups * unit_fingers
    if sources == "joined":
        source_a, source_b = "s", "s"
        ports = ["da", "ga", "db", "gb", "s", "b"]
    else:
        source_a, source_b = "sa", "sb"
        ports = ["da", "ga", "db", "gb", "sa", "sb", "b"]
    devices = [
        transistor("XMA", ("da", "ga", source_a, "b"), device, finger_width, length, fingers),
        transistor("XMB", ("db", "gb", source_b, "b"), device, finger_width, length, fingers),
    ]
    return Circuit(cell, ports, devices, tie="b")


def expect_ring(cell, table):
    where = "ring"
    required = ["kind", "inner_width", "inner_height", "width"]
    check_keys(table, required + (["well"] if "well" in table else []), where)
    kind = choice(table, "kind", ["substrate", "nwell"], where)
    for key in ("inner_width", "inner_height", "width"):
        positive_number(table, key, where)
    if "well" in table:
        if kind != "nwell":
            raise Unreadable(f"{where}.well is only for an nwell ring")
        choice(table, "well", ["band", "filled"], where)

    # A guard ring is a tie with no device
    port = "vss" if kind == "substrate" else "vdd"
    return Circuit(cell, [port], [], tie=port)


def expect_resistors(cell, table):
    where = "resistors"
    check_keys(
        table,
        ["segment_width", "segment_length", "segments", "pattern", "connection", "dummies"],
        where,
    )
    width = positive_number(table, "segment_width", where)
    length = positive_number(table, "segment_length", where)
    segments = counts(table, "segments", where)
    pattern = digit_pattern(table, len(segments), where)
    connection = choice(table, "connection", ["parallel", "series"], where)
    whole_number(table, "dummies", 0, where)

    # Check the segment count of each resistor
    for number, count in enumerate(segments, start=1):
        placed = pattern.count(str(number))
        if placed != count:
            raise Unreadable(
                f"{where}.pattern places resistor {number} {placed} times,"
                f" but segments gives {count}"
            )

    # Chain or parallel the segments of each resistor
    devices = []
    ports = []
    for number, count in enumerate(segments, start=1):
        head, tail = f"a{number}", f"b{number}"
        if connection == "series":
            # Links run from the a end, so a segment written b to a fails as a swapped drain does.
            nodes = [head] + [f"r{number}_{index}" for index in range(1, count)] + [tail]
            links = list(zip(nodes, nodes[1:]))
        else:
            links = [(head, tail)] * count
        for index, (first, second) in enumerate(links, start=1):
            devices.append(Device(
                name=f"XR{number}_{index}",
                model="rppd",
                nets=(first, second, "sub"),
                params={"w": width * 1e-6, "l": length * 1e-6},
            ))
        ports += [head, tail]
    ports.append("sub")

    return Circuit(cell, ports, devices, tie="sub")


def expect_capacitors(cell, table):
    where = "capacitors"
    check_keys(table, ["unit_width", "unit_height", "units", "pattern", "dummies"], where)
    width = positive_number(table, "unit_width", where)
    height = positive_number(table, "unit_height", where)
    units = counts(table, "units", where)
    pattern = digit_pattern(table, len(units), where)
    dummies = whole_number(table, "dummies", 0, where)

    # Check that every column holds the same number of rows
    rows = set()
    for number, count in enumerate(units, start=1):
        columns = pattern.count(str(number))
        if count % columns:
            raise Unreadable(
                f"{where}.units gives capacitor {number} {count} units,"
                f" not a whole number of rows over {columns} columns"
            )
        rows.add(count // columns)
    if len(rows) > 1:
        raise Unreadable(f"{where}.units gives columns of {sorted(rows)} rows, not one height")

    # Build one unit per line, top plate first
    devices = []
    ports = []
    for number, count in enumerate(units, start=1):
        for index in range(1, count + 1):
            devices.append(Device(
                name=f"XC{number}_{index}",
                model="cap_cmim",
                nets=(f"top{number}", f"bottom{number}"),
                params={"w": width * 1e-6, "l": height * 1e-6},
            ))
        ports += [f"top{number}", f"bottom{number}"]

    # Add vss only when dummy units need a tie
    if dummies:
        ports.append("vss")
        return Circuit(cell, ports, devices, tie="vss")
    return Circuit(cell, ports, devices)


PRIMITIVES = {
    "mos_array": expect_mos_array,
    "mirror": expect_mirror,
    "pair": expect_pair,
    "ring": expect_ring,
    "resistors": expect_resistors,
    "capacitors": expect_capacitors,
}


def read_toml(path, what="design"):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise Unreadable(f"cannot read {what}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Unreadable(f"bad TOML: {error}")


def design_table(data):
    """Return cell, primitive kind and primitive table of a design file's data."""
    for key in ("cell", "primitive"):
        if not isinstance(data.get(key), str):
            raise Unreadable(f"design needs a string '{key}'")
    cell = data["cell"]
    kind = data["primitive"]
    if not NAME.fullmatch(cell):
        raise Unreadable(f"cell name {cell!r} is not a SPICE name")
    if kind not in PRIMITIVES:
        raise Unreadable(f"unknown primitive kind {kind!r}")
    if not isinstance(data.get(kind), dict):
        raise Unreadable(f"design has no [{kind}] table")
    unknown = sorted(set(data) - {"cell", "primitive", kind})
    if unknown:
        raise Unreadable(f"design has unknown keys {', '.join(unknown)}")
    return cell, kind, data[kind]


def load_design(path):
    cell, kind, table = design_table(read_toml(path))
    return PRIMITIVES[kind](cell, table)


# Block descriptions

INSTANCE_KEYS = {"name", "row", "column", "orientation", "align", "surround", "design"}
NET_KEYS = {"name", "pins", "trunk", "width", "rail", "label_pins"}
PIN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\.([A-Za-z_][A-Za-z0-9_]*)")

# The tiler sizes a surrounding ring itself, so any interior will do here.
SURROUND_INTERIOR = {"inner_width": 1.0, "inner_height": 1.0}


@dataclass
class Instance:
    name: str
    circuit: Circuit
    nets: dict = field(default_factory=dict)


@dataclass
class Block:
    name: str
    ports: list
    instances: list
    devices: list
    description: Path


def is_block(data):
    return "primitive" not in data and bool({"block", "instance", "net", "ports"} & set(data))


def spice_name(value, where):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise Unreadable(f"{where} must be a SPICE name, not {value!r}")
    return value


def table_list(data, key, where):
    tables = data.get(key)
    if not isinstance(tables, list) or not tables:
        raise Unreadable(f"{where} needs at least one [[{key}]] table")
    if not all(isinstance(table, dict) for table in tables):
        raise Unreadable(f"{where} {key} must be [[{key}]] tables")
    return tables


def instance_primitive(table, folder, where):
    """Return the cell, kind and primitive table that an [[instance]] table names."""
    kinds = [key for key in table if key in PRIMITIVES]
    unknown = sorted(set(table) - INSTANCE_KEYS - set(PRIMITIVES))
    if unknown:
        raise Unreadable(f"{where} has unknown keys {', '.join(unknown)}")
    if len(kinds) + ("design" in table) != 1:
        raise Unreadable(f"{where} needs exactly one primitive table or design file")

    # Read a design file, relative to the description
    if "design" in table:
        if not isinstance(table["design"], str):
            raise Unreadable(f"{where}.design must be a path, not {table['design']!r}")
        path = folder / table["design"]
        try:
            return design_table(read_toml(path))
        except Unreadable as error:
            raise Unreadable(f"{where}.design {table['design']}: {error}")

    kind = kinds[0]
    if not isinstance(table[kind], dict):
        raise Unreadable(f"{where}.{kind} must be a table")
    return None, kind, dict(table[kind])


def block_instance(table, block, folder, sizes, where):
    name = spice_name(table.get("name"), f"{where}.name")
    cell, kind, primitive = instance_primitive(table, folder, f"instance {name}")

    # Resize through the size file
    change = sizes.pop(name, None)
    if change:
        for key, value in change.items():
            if key not in primitive:
                raise Unreadable(f"size.{name}.{key}: the {kind} of instance {name} has no {key}")
            primitive[key] = value
        cell = None

    # Fill the interior of a surrounding ring
    surround = table.get("surround", False)
    if not isinstance(surround, bool):
        raise Unreadable(f"instance {name}.surround must be true or false, not {surround!r}")
    if surround:
        if kind != "ring":
            raise Unreadable(f"instance {name}.surround is only for a ring, not a {kind}")
        primitive = SURROUND_INTERIOR | primitive

    try:
        circuit = PRIMITIVES[kind](cell or f"{block}_{name}", primitive)
    except Unreadable as error:
        raise Unreadable(f"instance {name}: {error}")
    return Instance(name, circuit)


def join_nets(nets, instances):
    """Give every instance pin the name of the one net that joins it."""
    by_name = {instance.name.lower(): instance for instance in instances}
    names = set()
    for index, table in enumerate(nets, start=1):
        unknown = sorted(set(table) - NET_KEYS)
        if unknown:
            raise Unreadable(f"net {index} has unknown keys {', '.join(unknown)}")
        name = spice_name(table.get("name"), f"net {index}.name")
        if name.lower() in names:
            raise Unreadable(f"net {name} given twice")
        names.add(name.lower())

        pins = table.get("pins")
        if not isinstance(pins, list) or not pins:
            raise Unreadable(f"net {name}.pins must list instance pins, not {pins!r}")
        for pin in pins:
            match = PIN.fullmatch(pin) if isinstance(pin, str) else None
            if not match:
                raise Unreadable(f"net {name}.pins holds {pin!r}, not INSTANCE.PIN")
            instance = by_name.get(match[1].lower())
            if instance is None:
                raise Unreadable(
                    f"net {name}.pins names {pin}, but there is no instance {match[1]}"
                )
            port = match[2]
            if port not in instance.circuit.ports:
                raise Unreadable(
                    f"net {name}.pins names {pin}, but instance {instance.name} has only"
                    f" {' '.join(instance.circuit.ports)}"
                )
            if port in instance.nets:
                raise Unreadable(f"pin {pin} is on nets {instance.nets[port]} and {name}")
            instance.nets[port] = name

    # Refuse a pin left off every net
    for instance in instances:
        for port in instance.circuit.ports:
            if port not in instance.nets:
                raise Unreadable(f"pin {instance.name}.{port} is on no net")
    return names


def flatten_expected(instances):
    devices = []
    for instance in instances:
        for device in instance.circuit.devices:
            nets = tuple(instance.nets.get(net, f"{instance.name}/{net}") for net in device.nets)
            name = f"{instance.name}/{device.name}"
            devices.append(Device(name, device.model, nets, device.params))
    return devices


def load_block(path, data=None):
    """Return the expected block of a description or of a size file."""
    path = Path(path)
    if data is None:
        data = read_toml(path)
    cell = spice_name(data.get("cell"), "cell")

    # Follow a size file to its description
    sizes = {}
    description = path
    if "block" in data:
        unknown = sorted(set(data) - {"cell", "block", "size"})
        if unknown:
            raise Unreadable(f"size file has unknown keys {', '.join(unknown)}")
        if not isinstance(data["block"], str):
            raise Unreadable(f"block must be a path, not {data['block']!r}")
        sizes = data.get("size", {})
        tables = sizes.values() if isinstance(sizes, dict) else [None]
        if not all(isinstance(table, dict) for table in tables):
            raise Unreadable("size must hold one [size.INSTANCE] table per instance")
        sizes = dict(sizes)
        description = path.parent / data["block"]
        try:
            data = read_toml(description, "block description")
        except Unreadable as error:
            raise Unreadable(f"block {data['block']}: {error}")
        if "block" in data or "instance" not in data:
            raise Unreadable(f"block {description.name} is not a block description")

    # Read the description
    unknown = sorted(set(data) - {"cell", "ports", "instance", "net"})
    if unknown:
        raise Unreadable(f"{description.name} has unknown keys {', '.join(unknown)}")
    spice_name(data.get("cell"), f"{description.name} cell")
    instances = []
    for index, table in enumerate(table_list(data, "instance", description.name), start=1):
        instance = block_instance(table, cell, description.parent, sizes, f"instance {index}")
        if any(same(other.name, instance.name) for other in instances):
            raise Unreadable(f"instance {instance.name} given twice")
        instances.append(instance)
    if sizes:
        stray = sorted(sizes)[0]
        raise Unreadable(f"size.{stray}: there is no instance {stray} in {description.name}")
    nets = join_nets(table_list(data, "net", description.name), instances)

    # Check the ports
    ports = data.get("ports")
    if not isinstance(ports, list) or not ports:
        raise Unreadable(f"{description.name} ports must list the block's nets, not {ports!r}")
    for port in ports:
        spice_name(port, "each port")
        if port.lower() not in nets:
            raise Unreadable(f"port {port} is not a net of {description.name}")
    if len({port.lower() for port in ports}) != len(ports):
        raise Unreadable(f"{description.name} ports name a net twice")

    return Block(cell, list(ports), instances, flatten_expected(instances), description.resolve())


def load_any(path):
    data = read_toml(path)
    if is_block(data):
        return load_block(path, data)
    cell, kind, table = design_table(data)
    return PRIMITIVES[kind](cell, table)


# Netlist reading

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Unreadable(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_instance(number, line):
    # Join 'w = 8u' into one token before splitting
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = []
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.lower()
            if not NAME.fullmatch(key) or not value:
                raise Unreadable(f"line {number}: cannot read parameter '{token}'")
            if key in params:
                raise Unreadable(f"line {number}: parameter {key} given twice")
            try:
                params[key] = parse_value(value)
            except Unreadable as error:
                raise Unreadable(f"line {number}: {error}")
        elif params:
            raise Unreadable(f"line {number}: '{token}' after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise Unreadable(f"line {number}: instance without a model")
    return Device(positional[0], positional[-1], tuple(positional[1:-1]), params)


def parse_circuits(path, single=False):
    """Return the subcircuits of a netlist by lower-case name, in their order."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise Unreadable(f"cannot read netlist: {error.strerror}")
    except UnicodeDecodeError:
        raise Unreadable("netlist is not UTF-8 text")

    circuits = {}
    current = None
    for number, line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise Unreadable(f"line {number}: .subckt inside {current.name}")
            if single and circuits:
                raise Unreadable(f"line {number}: second .subckt")
            if len(tokens) < 2 or any("=" in token or ":" in token for token in tokens):
                raise Unreadable(f"line {number}: cannot read '{line}'")
            if tokens[1].lower() in circuits:
                raise Unreadable(f"line {number}: subckt {tokens[1]} defined twice")
            current = Circuit(tokens[1], tokens[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise Unreadable(f"line {number}: .ends without .subckt")
            name = current.name
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != name.lower()):
                raise Unreadable(f"line {number}: '{line}' does not close {name}")
            circuits[name.lower()] = current
            current = None
        elif current is None:
            where = "after .ends" if circuits else "outside a .subckt"
            raise Unreadable(f"line {number}: '{line}' {where}")
        elif keyword.startswith("x"):
            device = parse_instance(number, line)
            device.line = number
            if any(same(other.name, device.name) for other in current.devices):
                raise Unreadable(f"line {number}: instance {device.name} given twice")
            current.devices.append(device)
        else:
            raise Unreadable(f"line {number}: cannot read '{line}'")

    if current is not None:
        raise Unreadable(f"netlist has no .ends for {current.name}")
    if not circuits:
        raise Unreadable("netlist has no .subckt")
    return circuits


def parse_netlist(path):
    return next(iter(parse_circuits(path, single=True).values()))


# Comparison

def same(first, second):
    return first.lower() == second.lower()


def compare_device(expected, found):
    problems = []
    if not same(found.model, expected.model):
        problems.append(f"model {found.model}, expected {expected.model}")

    found_nets = [net.lower() for net in found.nets]
    if found_nets != [net.lower() for net in expected.nets]:
        problems.append(f"terminals ({' '.join(found.nets)}), expected ({' '.join(expected.nets)})")

    for key, want in expected.params.items():
        if key not in found.params:
            problems.append(f"no {key}")
            continue
        have = found.params[key]
        if key == "ng":
            if have != want:
                problems.append(f"ng {have:g}, expected {want}")
        elif not math.isclose(have, want, rel_tol=RELATIVE_TOLERANCE):
            problems.append(f"{key} {microns(have)}, expected {microns(want)}")

    for key in found.params:
        if key not in expected.params:
            problems.append(f"unexpected parameter {key}")
    return problems


def compare_header(expected, found):
    """Print the subcircuit's name and ports against the expected ones; return the mismatches."""
    mismatches = 0
    if same(found.name, expected.name):
        print(f"  subckt {found.name}: ok")
    else:
        print(f"  subckt {found.name}: expected {expected.name}")
        mismatches += 1
    found_ports = " ".join(found.ports)
    expected_ports = " ".join(expected.ports)
    if same(found_ports, expected_ports):
        print(f"  ports {found_ports}: ok")
    else:
        print(f"  ports {found_ports}: expected {expected_ports}")
        mismatches += 1
    return mismatches


def compare(expected, found):
    mismatches = 0

    # Check the subcircuit name and ports
    mismatches += compare_header(expected, found)

    # Check the device count
    if len(found.devices) == len(expected.devices):
        print(f"  devices: {len(found.devices)}")
    else:
        print(f"  devices: {len(found.devices)}, expected {len(expected.devices)}")
        mismatches += 1

    # Check each expected device
    by_name = {device.name.lower(): device for device in found.devices}
    for device in expected.devices:
        match = by_name.pop(device.name.lower(), None)
        if match is None:
            print(f"  {describe(device)}: missing")
            mismatches += 1
            continue
        problems = compare_device(device, match)
        print(f"  {describe(match)}: {'; '.join(problems) if problems else 'ok'}")
        mismatches += len(problems)

    # Report devices nobody asked for
    for device in by_name.values():
        leaked = bool(expected.tie and device.nets) and all(
            same(net, expected.tie) for net in device.nets
        )
        print(f"  {describe(device)}: {'dummy in netlist' if leaked else 'not expected'}")
        mismatches += 1

    return mismatches


# Block comparison

@dataclass
class Placement:
    line: Device
    cell: Circuit


def block_subcircuit(circuits, cell):
    """Return the block's subcircuit, or failing that the one subcircuit that no other places."""
    if cell.lower() in circuits:
        return circuits[cell.lower()]
    placed = {device.model.lower() for circuit in circuits.values() for device in circuit.devices}
    tops = [circuit for circuit in circuits.values() if circuit.name.lower() not in placed]
    if len(tops) == 1:
        return tops[0]
    raise Unreadable(f"netlist has no subckt {cell}")


def flatten_found(circuits, circuit, outer, prefix, stack, problems, used):
    """Return the devices below circuit with their nets named at block level."""
    devices = []
    for line in circuit.devices:
        nets = tuple(outer.get(net.lower(), f"{prefix}{net}") for net in line.nets)
        cell = circuits.get(line.model.lower())
        if cell is None:
            devices.append(Device(f"{prefix}{line.name}", line.model, nets, line.params, line.line))
            continue

        # Descend into a placed subcircuit
        used.add(cell.name.lower())
        label = f"{prefix}{line.name}"
        if cell.name.lower() in stack:
            raise Unreadable(f"line {line.line}: {line.name} places {cell.name} inside itself")
        if line.params:
            problems.append(f"{label}: parameters {' '.join(line.params)} on a subcircuit")
        if len(nets) != len(cell.ports):
            problems.append(
                f"{label}: {len(nets)} nets for the {len(cell.ports)} ports of {cell.name}"
            )
            continue
        inner = {port.lower(): net for port, net in zip(cell.ports, nets)}
        inner_prefix = f"{prefix}{line.name[1:]}/"
        devices += flatten_found(
            circuits, cell, inner, inner_prefix, stack | {cell.name.lower()}, problems, used
        )
    return devices


def flatten_block(circuits, top):
    """Return the placements of the block's X lines and its devices, flattened."""
    placements = {}
    for line in top.devices:
        cell = circuits.get(line.model.lower())
        if cell is None:
            raise Unreadable(
                f"line {line.line}: {line.name} places {line.model},"
                " which the netlist does not define"
            )
        placements[line.name[1:].lower()] = Placement(line, cell)

    problems = []
    used = {top.name.lower()}
    outer = {port.lower(): port for port in top.ports}
    devices = flatten_found(circuits, top, outer, "", {top.name.lower()}, problems, used)
    unused = [circuit.name for name, circuit in circuits.items() if name not in used]
    return placements, devices, problems, unused


def match_devices(expected, found):
    """Pair equal devices, by name where the names agree, then in any order."""
    pairs = {}
    remaining = list(found)
    for by_name in (True, False):
        for index, device in enumerate(expected):
            if index in pairs:
                continue
            for other in remaining:
                if by_name and not same(other.name, device.name):
                    continue
                if not compare_device(device, other):
                    pairs[index] = other
                    remaining.remove(other)
                    break
    return pairs, remaining


def compare_placement(instance, placement):
    """Return the problems of one X line against its instance."""
    if placement is None:
        return [f"no X line for instance {instance.name}"]
    problems = []
    ports = " ".join(placement.cell.ports)
    expected_ports = " ".join(instance.circuit.ports)
    if not same(ports, expected_ports):
        return [f"{placement.cell.name} has ports {ports}, expected {expected_ports}"]

    # Compare every pin's net, since a ring or a dummy tie has no device to show it
    if len(placement.line.nets) == len(placement.cell.ports):
        for port, net in zip(instance.circuit.ports, placement.line.nets):
            want = instance.nets[port]
            if not same(net, want):
                problems.append(f"pin {port} on {net}, expected {want}")
    return problems


def compare_block(expected, circuits):
    top = block_subcircuit(circuits, expected.name)
    placements, found, problems, unused = flatten_block(circuits, top)
    mismatches = 0

    # Check the subcircuit name and ports
    mismatches += compare_header(expected, top)

    # Check each instance's X line
    for instance in expected.instances:
        placement = placements.pop(instance.name.lower(), None)
        troubles = compare_placement(instance, placement)
        shown = f"X{instance.name}" if placement is None else (
            f"{placement.line.name} {placement.cell.name} ({' '.join(placement.line.nets)})"
        )
        print(f"  {shown}: {'; '.join(troubles) if troubles else 'ok'}")
        mismatches += len(troubles)
    for placement in placements.values():
        print(f"  {placement.line.name} {placement.cell.name}: not in the description")
        mismatches += 1
    for problem in problems:
        print(f"  {problem}")
        mismatches += 1
    for name in unused:
        print(f"  subckt {name}: not used")
        mismatches += 1

    # Check the device count
    if len(found) == len(expected.devices):
        print(f"  devices: {len(found)}")
    else:
        print(f"  devices: {len(found)}, expected {len(expected.devices)}")
        mismatches += 1

    # Check each expected device, pairing what is left by name to show the difference
    pairs, remaining = match_devices(expected.devices, found)
    for index, device in enumerate(expected.devices):
        match = pairs.get(index)
        if match is not None:
            alias = "" if same(match.name, device.name) else f" as {device.name}"
            print(f"  {describe(match)}: ok{alias}")
            continue
        match = next((other for other in remaining if same(other.name, device.name)), None)
        if match is None:
            print(f"  {describe(device)}: missing")
            mismatches += 1
            continue
        remaining.remove(match)
        differences = compare_device(device, match)
        print(f"  {describe(match)}: {'; '.join(differences)}")
        mismatches += len(differences)

    # Report devices nobody asked for
    ties = {
        instance.name.lower(): instance.nets[instance.circuit.tie]
        for instance in expected.instances
        if instance.circuit.tie
    }
    for device in remaining:
        tie = ties.get(device.name.split("/")[0].lower())
        leaked = bool(tie and device.nets) and all(same(net, tie) for net in device.nets)
        print(f"  {describe(device)}: {'dummy in netlist' if leaked else 'not expected'}")
        mismatches += 1

    return mismatches


def check(design_path, netlist_path):
    print(f"reference: {design_path} against {netlist_path}")
    try:
        expected = load_any(design_path)
    except Unreadable as error:
        print(f"reference: {design_path}: {error}", file=sys.stderr)
        return UNREADABLE

    # Read and compare the netlist, a block with every subcircuit it places
    try:
        if isinstance(expected, Block):
            mismatches = compare_block(expected, parse_circuits(netlist_path))
        else:
            mismatches = compare(expected, parse_netlist(netlist_path))
    except Unreadable as error:
        print(f"reference: {netlist_path}: {error}", file=sys.stderr)
        return UNREADABLE

    if mismatches:
        print(f"reference: {expected.name} FAIL ({mismatches} mismatches)")
        return FAIL
    print(f"reference: {expected.name} pass")
    return PASS


def check_all(design_dir, build_dir):
    designs = sorted(Path(design_dir).glob("*.toml"))
    if not designs:
        print(f"reference: no designs in {design_dir}", file=sys.stderr)
        return UNREADABLE

    # Read every file first, because a size file tells whether its description is built alone
    loaded = {}
    sized = {}
    for design in designs:
        try:
            loaded[design] = load_any(design)
        except Unreadable as error:
            print(f"reference: {design}: {error}", file=sys.stderr)
            loaded[design] = None
            continue
        if isinstance(loaded[design], Block) and loaded[design].description != design.resolve():
            sized.setdefault(loaded[design].description, []).append(loaded[design].name)

    # Check each cell, passing over a description that only its size files build
    results = []
    for design, expected in loaded.items():
        if expected is None:
            results.append(UNREADABLE)
            continue
        netlist = Path(build_dir) / f"{expected.name}.spice"
        users = sized.get(design.resolve())
        if users and not netlist.exists():
            print(f"reference: {expected.name} not built, checked through {', '.join(users)}")
            continue
        results.append(check(design, netlist))

    passed = results.count(PASS)
    print(f"reference: {passed} of {len(results)} designs pass")
    return max(results)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check Babka netlists against their design files and block descriptions.",
        usage="%(prog)s DESIGN.toml NETLIST.spice | %(prog)s --all DESIGN_DIR BUILD_DIR",
    )
    parser.add_argument(
        "--all",
        action="store_true",
        help="check every design, description and size file in a folder",
    )
    parser.add_argument("first", metavar="DESIGN")
    parser.add_argument("second", metavar="NETLIST")
    args = parser.parse_args(argv)

    if args.all:
        return check_all(args.first, args.second)
    return check(args.first, args.second)


if __name__ == "__main__":
    sys.exit(main())
