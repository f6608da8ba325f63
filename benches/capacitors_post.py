#!/usr/bin/env python3
# Capacitor bench post

import argparse
import sys
from pathlib import Path

from bench_post import (PostError, figure, progress, ratio_error_pct, read_log, read_positive,
                        read_table, two_counts)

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
    parser = argparse.ArgumentParser(description="Print the capacitor array's ratio error from a bench run.")
    parser.add_argument("--design", type=Path, default=DESIGN, help="capacitor array design file")
    parser.add_argument("--folder", type=Path, help="run folder, $SIGNOFF_DIR by default")
    options = parser.parse_args(arguments)

    try:
        # Read the capacitances and the nominal ratio
        log, text = read_log(options.folder)
        progress(TOOL, f"read {log}")
        c1, c2 = read_capacitances(text)
        progress(TOOL, f"reading {options.design}")
        nominal = read_nominal_ratio(options.design)

        # Print the figures
        error = ratio_error_pct(c1, c2, nominal)
        progress(TOOL, f"c1 {c1} fF, c2 {c2} fF, nominal ratio {nominal:g}")
        print(figure("ratio_error_signed_pct", error, 6))
        print(figure("ratio_error_pct", abs(error), 6))
    except PostError as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
