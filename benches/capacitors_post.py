#!/usr/bin/env python3
# Capacitor bench post

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "primitives" / "capacitors_large.toml"
LOG = "run.log"
CAPACITANCES = ("c1_ff", "c2_ff")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PostError(Exception):
    pass


def progress(message):
    print(f"capacitors_post: {message}", file=sys.stderr, flush=True)


def read_capacitances(text):
    """Return both capacitances in fF that the deck printed once each."""
    if re.search(r"(?im)^\s*error\b", text):
        raise PostError("the log holds an ngspice error")

    capacitances = []
    for name in CAPACITANCES:
        found = re.findall(rf"(?m)^{name}[ \t]*=[ \t]*(.*?)\s*$", text)
        if len(found) != 1:
            raise PostError(f"{name} printed {len(found)} times, once expected")
        if not NUMBER.fullmatch(found[0]):
            raise PostError(f"{name} = {found[0]!r} is no number")
        value = float(found[0])
        if not math.isfinite(value):
            raise PostError(f"{name} = {found[0]} is not finite")
        if value <= 0:
            raise PostError(f"{name} = {found[0]} must be positive")
        capacitances.append(value)
    return tuple(capacitances)


def read_nominal_ratio(path):
    """Return the nominal C1/C2 of the design, units1/units2."""
    try:
        with open(path, "rb") as file:
            design = tomllib.load(file)
    except OSError as error:
        raise PostError(f"cannot read the design file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{path} is no valid TOML: {error}") from None

    capacitors = design.get("capacitors")
    if not isinstance(capacitors, dict):
        raise PostError(f"{path} has no [capacitors] table")

    if "units" not in capacitors:
        raise PostError(f"{path} has no capacitors.units")

    # Refuse booleans, which Python counts as whole numbers
    units = capacitors["units"]
    if (not isinstance(units, list) or len(units) != 2
            or not all(isinstance(count, int) and not isinstance(count, bool) and count >= 1
                       for count in units)):
        raise PostError(f"capacitors.units = {units!r} in {path} must be two whole numbers of at least 1")

    first, second = units
    return first / second


def ratio_error_pct(c1, c2, nominal):
    """Signed error of C1/C2 against the nominal ratio, in percent."""
    return 100 * (c1 / c2 / nominal - 1)


def figure(name, value, decimals):
    # Print zero without a sign
    rounded = round(value, decimals) or 0.0
    return f"{name} = {rounded:.{decimals}f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the capacitor array's ratio error from a bench run.")
    parser.add_argument("--design", type=Path, default=DESIGN, help="capacitor array design file")
    parser.add_argument("--folder", type=Path, help="run folder, $SIGNOFF_DIR by default")
    options = parser.parse_args(arguments)

    try:
        folder = options.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set and no --folder is given")
        log = Path(folder) / LOG

        # Read the capacitances and the nominal ratio
        progress(f"reading {log}")
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise PostError(f"cannot read {log}: {error.strerror}") from None
        c1, c2 = read_capacitances(text)
        progress(f"reading {options.design}")
        nominal = read_nominal_ratio(options.design)

        # Print the figures
        error = ratio_error_pct(c1, c2, nominal)
        progress(f"c1 {c1} fF, c2 {c2} fF, nominal ratio {nominal:g}")
        print(figure("ratio_error_signed_pct", error, 6))
        print(figure("ratio_error_pct", abs(error), 6))
    except PostError as error:
        print(f"capacitors_post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
