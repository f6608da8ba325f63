#!/usr/bin/env python3
# Resistor bench post

import argparse
import sys
from pathlib import Path

from bench_post import (PostError, figure, progress, ratio_error_pct, read_log, read_positive,
                        read_table, two_counts)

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
    parser = argparse.ArgumentParser(description="Print the resistor array's ratio error from a bench run.")
    parser.add_argument("--design", type=Path, default=DESIGN, help="resistor array design file")
    parser.add_argument("--folder", type=Path, help="run folder, $SIGNOFF_DIR by default")
    options = parser.parse_args(arguments)

    try:
        # Read the resistances and the nominal ratio
        log, text = read_log(options.folder)
        progress(TOOL, f"read {log}")
        r1, r2 = read_resistances(text)
        progress(TOOL, f"reading {options.design}")
        nominal = read_nominal_ratio(options.design)

        # Print the figures
        error = ratio_error_pct(r1, r2, nominal)
        progress(TOOL, f"r1 {r1} ohm, r2 {r2} ohm, nominal ratio {nominal:g}")
        print(figure("ratio_error_signed_pct", error, 6))
        print(figure("ratio_error_pct", abs(error), 6))
    except PostError as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
