#!/usr/bin/env python3
# Pair bench post

import argparse
import math
import sys
from pathlib import Path

import bench_post
from bench_post import DESIGNS, NUMBER, PostError, figure

TOOL = "pair_post"
SWEEP = "pair_sweep.txt"
SCALE = "v-sweep"
CELLS = (
    "pair_joined_small", "pair_joined_medium", "pair_joined_large",
    "pair_separate_small", "pair_separate_medium", "pair_separate_large",
    "pair_minimum", "pair_pmos", "pair_maximum", "pair_joined_maximum",
)
LARGEST = "pair_separate_large"
COLUMNS = tuple(f"{cell}_{current}" for cell in CELLS for current in ("ia", "ib"))


def progress(message):
    bench_post.progress(TOOL, message)


def read_devices(designs):
    """Return the device kind, nmos or pmos, of each cell from its design file."""
    devices = {}
    for cell in CELLS:
        path = designs / f"{cell}.toml"
        device = bench_post.read_table(path, "pair").get("device")
        if device not in ("nmos", "pmos"):
            raise PostError(f"device = {device!r} in {path} must be nmos or pmos")
        devices[cell] = device
    return devices


def read_sweep(text):
    """Return the input voltages and each cell's two drain currents from the sweep that wrdata wrote."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise PostError("the sweep file is empty")

    # Check the header against the cells
    number, header = lines[0]
    expected = (SCALE, *COLUMNS)
    if tuple(header) != expected:
        for column, (found, wanted) in enumerate(zip(header, expected), 1):
            if found != wanted:
                raise PostError(f"line {number}: column {column} of the header is {found!r}, {wanted!r} expected")
        raise PostError(f"line {number}: the header has {len(header)} columns, {len(expected)} expected")

    # Read the rows
    vid, currents = [], {name: [] for name in COLUMNS}
    for number, fields in lines[1:]:
        if len(fields) != len(expected):
            raise PostError(f"line {number}: {len(fields)} fields, {len(expected)} expected")
        values = []
        for name, field in zip(expected, fields):
            if not NUMBER.fullmatch(field):
                raise PostError(f"line {number}: {name} = {field!r} is no number")
            values.append(float(field))
            if not math.isfinite(values[-1]):
                raise PostError(f"line {number}: {name} = {field} is not finite")
        if vid and values[0] <= vid[-1]:
            raise PostError(f"line {number}: vid {values[0]:g} V does not rise from {vid[-1]:g} V")
        vid.append(values[0])
        for name, value in zip(COLUMNS, values[1:]):
            currents[name].append(value)

    if len(vid) < 2:
        raise PostError(f"the sweep holds {len(vid)} points, at least 2 expected")
    return vid, currents


def find_offset(vid, ia, ib, device):
    """Return the input voltage at which both drain currents are equal, interpolated linearly."""
    difference = [a - b for a, b in zip(ia, ib)]

    # Collect the zeros and the sign changes
    crossings = [vid[k] for k, value in enumerate(difference) if value == 0]
    for k in range(len(vid) - 1):
        low, high = difference[k], difference[k + 1]
        if low * high < 0:
            crossings.append(vid[k] - low * (vid[k + 1] - vid[k]) / (high - low))

    sweep = f"{1000 * vid[0]:g} mV to {1000 * vid[-1]:g} mV"
    if not crossings:
        raise PostError(f"ia - ib does not cross zero from {sweep}")
    if len(crossings) > 1:
        raise PostError(f"ia - ib crosses zero {len(crossings)} times from {sweep}, once expected")

    # Check the sense of the currents
    # The deck adds vid/2 to ga and takes it from gb, so an NMOS pair's A current must rise and
    # its B current fall at every step, and a PMOS pair's the other way round. The opposite sense
    # means that the cell swaps gates or drains, which would turn the offset's sign around.
    rising, falling = ("ia", "ib") if device == "nmos" else ("ib", "ia")
    up, down = (ia, ib) if device == "nmos" else (ib, ia)
    for k in range(len(vid) - 1):
        step = f"between vid = {vid[k]:g} V and {vid[k + 1]:g} V"
        if not up[k + 1] > up[k]:
            raise PostError(f"{rising} does not rise {step}")
        if not down[k + 1] < down[k]:
            raise PostError(f"{falling} does not fall {step}")
    return crossings[0]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Input offset of every pair cell from the pair bench's sweep")
    parser.add_argument("--designs", type=Path, default=DESIGNS,
                        help="folder of the cells' design files, designs/primitives by default")
    parser.add_argument("--folder", type=Path, help="run folder, $SIGNOFF_DIR by default")
    options = parser.parse_args(arguments)

    try:
        # Refuse a failed run
        log, text = bench_post.read_log(options.folder)
        progress(f"reading {log}")
        bench_post.check_log(text)
        devices = read_devices(options.designs)

        # Read the sweep
        path = log.parent / SWEEP
        progress(f"reading {path}")
        try:
            sweep = path.read_text(errors="replace")
        except OSError as error:
            raise PostError(f"cannot read {path}: {error.strerror}") from None
        vid, currents = read_sweep(sweep)

        # Work out each cell's offset
        offsets = {}
        for cell in CELLS:
            try:
                volts = find_offset(vid, currents[f"{cell}_ia"], currents[f"{cell}_ib"], devices[cell])
            except PostError as error:
                raise PostError(f"{cell}: {error}") from None
            offsets[cell] = 1e6 * volts
            progress(f"{cell} ({devices[cell]}): currents equal at vid = {offsets[cell]:+.4f} uV")

        # Print the figures
        cell, offset = bench_post.worst(offsets)
        progress(f"{len(vid)} points, worst cell {cell}: {offset:+.4f} uV")
        for name in CELLS:
            print(figure(f"{name}_offset_uv", offsets[name], 4))
        print(figure("offset_uv", offsets[LARGEST], 4))
        print(figure("offset_abs_uv", abs(offset), 4))
    except PostError as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
