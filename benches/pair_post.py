#!/usr/bin/env python3
# Pair bench post

import math
import os
import sys
from pathlib import Path

import bench_post
from bench_post import NUMBER, PostError, figure

SWEEP = "pair_sweep.txt"
CURRENT_NAMES = ("ia", "ib")


def progress(message):
    bench_post.progress("pair_post", message)


def read_sweep(text):
    """Return the input voltages and both drain currents of the sweep that wrdata wrote."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise PostError("the sweep file is empty")

    # Check the header for the column order
    header = lines[0][1]
    if len(header) != 3 or tuple(header[1:]) != CURRENT_NAMES:
        raise PostError(f"line {lines[0][0]}: header {' '.join(header)!r}, expected the sweep, ia and ib")

    vid, ia, ib = [], [], []
    for number, fields in lines[1:]:
        if len(fields) != 3 or not all(NUMBER.fullmatch(field) for field in fields):
            raise PostError(f"line {number}: {' '.join(fields)!r} is not three numbers")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"line {number}: {' '.join(fields)!r} is not finite")
        if vid and values[0] <= vid[-1]:
            raise PostError(f"line {number}: vid {values[0]} does not rise")
        vid.append(values[0])
        ia.append(values[1])
        ib.append(values[2])

    if len(vid) < 2:
        raise PostError(f"the sweep holds {len(vid)} points, at least 2 expected")
    return vid, ia, ib


def find_offset(vid, ia, ib):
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
    # The deck adds vid/2 to ga and takes it from gb, so A's current must rise and B's fall at
    # every step. The opposite sense means that the cell swaps gates or drains, which would turn
    # the offset's sign around.
    for k in range(len(vid) - 1):
        if not (ia[k + 1] > ia[k] and ib[k + 1] < ib[k]):
            raise PostError(f"ia does not rise or ib does not fall between vid = {vid[k]:g} V "
                            f"and {vid[k + 1]:g} V")
    return crossings[0]


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        path = Path(folder) / SWEEP

        # Read the sweep
        progress(f"reading {path}")
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise PostError(f"cannot read {path}: {error.strerror}") from None
        vid, ia, ib = read_sweep(text)

        # Print the figures
        offset_uv = 1e6 * find_offset(vid, ia, ib)
        progress(f"{len(vid)} points, currents equal at vid = {offset_uv:.4f} uV")
        print(figure("offset_uv", offset_uv, 4))
        print(figure("offset_abs_uv", abs(offset_uv), 4))
    except PostError as error:
        print(f"pair_post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
