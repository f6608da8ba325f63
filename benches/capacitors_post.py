#!/usr/bin/env python3
# Capacitor bench post

import re
import sys
from itertools import combinations

from bench_post import PostError, cells_main, progress, ratio_error_pct, read_positive, read_table, whole, worst

TOOL = "capacitors_post"
CELLS = ("capacitors_small", "capacitors_medium", "capacitors_large", "capacitors_minimum", "capacitors_maximum")
LARGEST = "capacitors_large"

def read_units(path):
    """Return the units of each capacitor of a design, at least two capacitors."""
    capacitors = read_table(path, "capacitors")
    if "units" not in capacitors:
        raise PostError(f"{path} has no capacitors.units")
    units = capacitors["units"]
    if not isinstance(units, list) or len(units) < 2 or not all(whole(count) for count in units):
        raise PostError(f"capacitors.units = {units!r} in {path} must be two or more whole numbers of at least 1")
    return units


def read_capacitances(text, cell, count):
    """Return the capacitances in fF that the deck printed for a cell's capacitors 1 to count."""
    printed = sorted({int(index) for index in re.findall(rf"(?m)^{cell}_c(\d+)_ff[ \t]*=", text)})
    extra = [index for index in printed if index > count]
    if extra:
        raise PostError(f"{cell}_c{extra[0]}_ff is printed, but the design has {count} capacitors")
    return read_positive(text, [f"{cell}_c{index}_ff" for index in range(1, count + 1)])


def pair_errors(capacitances, units):
    """Return the signed error of Ci / Cj against ni / nj for every pair i < j, keyed "ci/cj"."""
    errors = {}
    for first, second in combinations(range(len(units)), 2):
        nominal = units[first] / units[second]
        name = f"c{first + 1}/c{second + 1}"
        errors[name] = ratio_error_pct(capacitances[first], capacitances[second], nominal)
    return errors


def cell_error(text, cell, design):
    """Return a cell's signed error, that of its worst pair of capacitors."""
    units = read_units(design)
    capacitances = read_capacitances(text, cell, len(units))
    pair, error = worst(pair_errors(capacitances, units))
    values = ", ".join(f"{value} fF" for value in capacitances)
    progress(TOOL, f"{cell}: {values} for units {units}, worst pair {pair}")
    return error


def main(arguments=None):
    return cells_main(TOOL, "Print the capacitor arrays' ratio errors from a bench run.", CELLS, LARGEST,
                      cell_error, arguments)


if __name__ == "__main__":
    sys.exit(main())
