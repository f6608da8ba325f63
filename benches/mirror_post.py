#!/usr/bin/env python3
# Mirror bench post

import argparse
import sys
from pathlib import Path

import bench_post
from bench_post import PostError, figure, progress, read_log, read_printed, read_table, whole

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "primitives" / "mirror_large.toml"
TOOL = "mirror_post"
CURRENTS = ("iref_ua", "iout_ua")


def read_currents(text):
    """Return the reference and output currents in uA that the deck printed once each."""
    currents = read_printed(text, CURRENTS)
    if currents[0] <= 0:
        raise PostError(f"iref_ua = {currents[0]} must be positive")
    return currents


def read_ratio(path):
    mirror = read_table(path, "mirror")
    if "ratio" not in mirror:
        raise PostError(f"{path} has no mirror.ratio")
    ratio = mirror["ratio"]
    if not whole(ratio):
        raise PostError(f"mirror.ratio = {ratio!r} in {path} must be a whole number of at least 1")
    return ratio


def ratio_error_pct(iref, iout, ratio):
    """Signed error of the output current against ratio times the reference, in percent."""
    return bench_post.ratio_error_pct(iout, iref, ratio)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the mirror's ratio error from a bench run.")
    parser.add_argument("--design", type=Path, default=DESIGN, help="mirror design file")
    options = parser.parse_args(arguments)

    try:
        # Read the currents and the ratio
        log, text = read_log(None)
        progress(TOOL, f"read {log}")
        iref, iout = read_currents(text)
        progress(TOOL, f"reading {options.design}")
        ratio = read_ratio(options.design)

        # Print the figures
        error = ratio_error_pct(iref, iout, ratio)
        progress(TOOL, f"iref {iref} uA, iout {iout} uA, ratio {ratio}")
        print(figure("ratio_error_signed_pct", error, 6))
        print(figure("ratio_error_pct", abs(error), 6))
    except PostError as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
