#!/usr/bin/env python3
# Resistor bench post

import sys
from pathlib import Path

from bench_post import PostError, ratio_main, read_positive, read_table, two_counts

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "primitives" / "resistors_large.toml"
TOOL = "resistors_post"
RESISTANCES = ("r1_ohm", "r2_ohm")
CONNECTIONS = ("series", "parallel")


def read_resistances(text):
    """Return both resistances in ohm that the deck printed once each."""
    return read_positive(text, RESISTANCES)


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


def main(arguments=None):
    return ratio_main(TOOL, "Print the resistor array's ratio error from a bench run.", DESIGN,
                      read_resistances, read_nominal_ratio, "ohm", arguments)


if __name__ == "__main__":
    sys.exit(main())
