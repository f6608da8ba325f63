#!/usr/bin/env python3
# Resistor bench post

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "primitives" / "resistors_large.toml"
LOG = "run.log"
RESISTANCES = ("r1_ohm", "r2_ohm")
CONNECTIONS = ("series", "parallel")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PostError(Exception):
    pass


def progress(message):
    print(f"resistors_post: {message}", file=sys.stderr, flush=True)


def read_resistances(text):
    """Return both resistances in ohm that the deck printed once each."""
    if re.search(r"(?im)^\s*error\b", text):
        raise PostError("the log holds an ngspice error")

    resistances = []
    for name in RESISTANCES:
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
        resistances.append(value)
    return tuple(resistances)


def read_nominal_ratio(path):
    """Return the nominal R1/R2 of the design: n1/n2 in series, n2/n1 in parallel."""
    try:
        with open(path, "rb") as file:
            design = tomllib.load(file)
    except OSError as error:
        raise PostError(f"cannot read the design file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{path} is no valid TOML: {error}") from None

    resistors = design.get("resistors")
    if not isinstance(resistors, dict):
        raise PostError(f"{path} has no [resistors] table")

    for key in ("segments", "connection"):
        if key not in resistors:
            raise PostError(f"{path} has no resistors.{key}")

    # Refuse booleans, which Python counts as whole numbers
    segments = resistors["segments"]
    if (not isinstance(segments, list) or len(segments) != 2
            or not all(isinstance(count, int) and not isinstance(count, bool) and count >= 1
                       for count in segments)):
        raise PostError(f"resistors.segments = {segments!r} in {path} must be two whole numbers of at least 1")

    connection = resistors["connection"]
    if connection not in CONNECTIONS:
        raise PostError(f"resistors.connection = {connection!r} in {path} must be \"series\" or \"parallel\"")

    first, second = segments
    return first / second if connection == "series" else second / first


def ratio_error_pct(r1, r2, nominal):
    """Signed error of R1/R2 against the nominal ratio, in percent."""
    return 100 * (r1 / r2 / nominal - 1)


def figure(name, value, decimals):
    # Print zero without a sign
    rounded = round(value, decimals) or 0.0
    return f"{name} = {rounded:.{decimals}f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the resistor array's ratio error from a bench run.")
    parser.add_argument("--design", type=Path, default=DESIGN, help="resistor array design file")
    parser.add_argument("--folder", type=Path, help="run folder, $SIGNOFF_DIR by default")
    options = parser.parse_args(arguments)

    try:
        folder = options.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set and no --folder is given")
        log = Path(folder) / LOG

        # Read the resistances and the nominal ratio
        progress(f"reading {log}")
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise PostError(f"cannot read {log}: {error.strerror}") from None
        r1, r2 = read_resistances(text)
        progress(f"reading {options.design}")
        nominal = read_nominal_ratio(options.design)

        # Print the figures
        error = ratio_error_pct(r1, r2, nominal)
        progress(f"r1 {r1} ohm, r2 {r2} ohm, nominal ratio {nominal:g}")
        print(figure("ratio_error_signed_pct", error, 6))
        print(figure("ratio_error_pct", abs(error), 6))
    except PostError as error:
        print(f"resistors_post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
