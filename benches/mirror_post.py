#!/usr/bin/env python3
# Mirror bench post

import sys
from pathlib import Path

import bench_post
from bench_post import PostError, ratio_main, read_printed, read_table, whole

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


def output_over_reference(text):
    """Return the output and reference currents, in the order of the ratio."""
    iref, iout = read_currents(text)
    return iout, iref


def main(arguments=None):
    return ratio_main(TOOL, "Print the mirror's ratio error from a bench run.", DESIGN,
                      output_over_reference, read_ratio, "uA", arguments)


if __name__ == "__main__":
    sys.exit(main())
