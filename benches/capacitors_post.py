#!/usr/bin/env python3
# Capacitor bench post

import sys
from pathlib import Path

from bench_post import PostError, ratio_main, read_positive, read_table, two_counts

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "primitives" / "capacitors_large.toml"
TOOL = "capacitors_post"
CAPACITANCES = ("c1_ff", "c2_ff")


def read_capacitances(text):
    """Return both capacitances in fF that the deck printed once each."""
    return read_positive(text, CAPACITANCES)


def read_nominal_ratio(path):
    """Return the nominal C1/C2 of the design, units1/units2."""
    capacitors = read_table(path, "capacitors")
    if "units" not in capacitors:
        raise PostError(f"{path} has no capacitors.units")
    first, second = two_counts(capacitors["units"], "capacitors.units", path)
    return first / second


def main(arguments=None):
    return ratio_main(TOOL, "Print the capacitor array's ratio error from a bench run.", DESIGN,
                      read_capacitances, read_nominal_ratio, "fF", arguments)


if __name__ == "__main__":
    sys.exit(main())
