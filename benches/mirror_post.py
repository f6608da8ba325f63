#!/usr/bin/env python3
# Mirror bench post

import sys

from bench_post import PostError, cells_main, progress, ratio_error_pct, read_printed, read_table, whole

TOOL = "mirror_post"
CELLS = ("mirror_small", "mirror_medium", "mirror_large", "mirror_minimum", "mirror_maximum")
LARGEST = "mirror_large"


def read_currents(text, cell):
    """Return one cell's reference and output currents in uA, each printed once."""
    iref, iout = read_printed(text, (f"{cell}_iref_ua", f"{cell}_iout_ua"))
    if iref <= 0:
        raise PostError(f"{cell}_iref_ua = {iref} must be positive")
    return iref, iout


def read_ratio(path):
    mirror = read_table(path, "mirror")
    if "ratio" not in mirror:
        raise PostError(f"{path} has no mirror.ratio")
    ratio = mirror["ratio"]
    if not whole(ratio):
        raise PostError(f"mirror.ratio = {ratio!r} in {path} must be a whole number of at least 1")
    return ratio


def cell_error(text, cell, design):
    """Signed error of one cell's output current against ratio times its reference, in percent."""
    iref, iout = read_currents(text, cell)
    ratio = read_ratio(design)
    progress(TOOL, f"{cell}: {iout} uA against {iref} uA, ratio {ratio} from {design}")
    return ratio_error_pct(iout, iref, ratio)


def main(arguments=None):
    return cells_main(TOOL, "Print every mirror's ratio error from a bench run.", CELLS, LARGEST,
                      cell_error, arguments)


if __name__ == "__main__":
    sys.exit(main())
