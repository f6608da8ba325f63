#!/usr/bin/env python3
# Resistor bench post

import sys

from bench_post import PostError, cells_main, progress, ratio_error_pct, read_positive, read_table, two_counts, worst

TOOL = "resistors_post"
CELLS = ("resistors_small", "resistors_medium", "resistors_large", "resistors_minimum", "resistors_maximum")
LARGEST = "resistors_large"
HEADS = ("a", "b")
CONNECTIONS = ("series", "parallel")


def read_resistances(text, cell):
    """Return each resistor's resistance from the current at each head, as {(resistor, head): ohm}."""
    keys = [(resistor, head) for resistor in (1, 2) for head in HEADS]
    names = [f"{cell}_r{resistor}_{head}_ohm" for resistor, head in keys]
    return dict(zip(keys, read_positive(text, names)))


def read_nominal_ratio(path):
    """Return the nominal R1/R2 of the design: n1/n2 in series, n2/n1 in parallel."""
    resistors = read_table(path, "resistors")
    for key in ("segments", "connection"):
        if key not in resistors:
            raise PostError(f"{path} has no resistors.{key}")

    first, second = two_counts(resistors["segments"], "resistors.segments", path)
    connection = resistors["connection"]
    if connection not in CONNECTIONS:
        raise PostError(f"resistors.connection = {connection!r} in {path} must be \"series\" or \"parallel\"")
    return first / second if connection == "series" else second / first


def head_errors(resistances, nominal):
    """Return the ratio error of R1 from each head against R2 from each head, keyed "a/b" and so on."""
    return {f"{first}/{second}": ratio_error_pct(resistances[1, first], resistances[2, second], nominal)
            for first in HEADS for second in HEADS}


def cell_error(text, cell, design):
    """Return the cell's worst signed ratio error over the pairs of heads."""
    resistances = read_resistances(text, cell)
    nominal = read_nominal_ratio(design)
    heads, error = worst(head_errors(resistances, nominal))
    progress(TOOL, f"{cell}: R1 {resistances[1, 'a']} ohm at a, {resistances[1, 'b']} ohm at b, "
                   f"R2 {resistances[2, 'a']} ohm at a, {resistances[2, 'b']} ohm at b, "
                   f"nominal ratio {nominal:g}, worst heads {heads}")
    return error


def main(arguments=None):
    return cells_main(TOOL, "Print the resistor arrays' ratio errors from a bench run.", CELLS, LARGEST,
                      cell_error, arguments)


if __name__ == "__main__":
    sys.exit(main())
