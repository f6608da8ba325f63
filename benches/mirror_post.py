#!/usr/bin/env python3
# Mirror bench post

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "primitives" / "mirror_large.toml"
LOG = "run.log"
CURRENTS = ("iref_ua", "iout_ua")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PostError(Exception):
    pass


def progress(message):
    print(f"mirror_post: {message}", file=sys.stderr, flush=True)


def read_currents(text):
    """Return the reference and output currents in uA that the deck printed once each."""
    if re.search(r"(?im)^\s*error\b", text):
        raise PostError("the log holds an ngspice error")

    currents = []
    for name in CURRENTS:
        found = re.findall(rf"(?m)^{name}[ \t]*=[ \t]*(.*?)\s*$", text)
        if len(found) != 1:
            raise PostError(f"{name} printed {len(found)} times, once expected")
        if not NUMBER.fullmatch(found[0]):
            raise PostError(f"{name} = {found[0]!r} is no number")
        value = float(found[0])
        if not math.isfinite(value):
            raise PostError(f"{name} = {found[0]} is not finite")
        currents.append(value)

    if currents[0] <= 0:
        raise PostError(f"iref_ua = {currents[0]} must be positive")
    return tuple(currents)


def read_ratio(path):
    try:
        with open(path, "rb") as file:
            design = tomllib.load(file)
    except OSError as error:
        raise PostError(f"cannot read the design file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{path} is no valid TOML: {error}") from None

    mirror = design.get("mirror")
    if not isinstance(mirror, dict) or "ratio" not in mirror:
        raise PostError(f"{path} has no mirror.ratio")

    # Refuse booleans, which Python counts as whole numbers
    ratio = mirror["ratio"]
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise PostError(f"mirror.ratio = {ratio!r} in {path} must be a whole number of at least 1")
    return ratio


def ratio_error_pct(iref, iout, ratio):
    """Signed error of the output current against ratio times the reference, in percent."""
    return 100 * (iout / (ratio * iref) - 1)


def figure(name, value, decimals):
    # Print zero without a sign
    rounded = round(value, decimals) or 0.0
    return f"{name} = {rounded:.{decimals}f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the mirror's ratio error from a bench run.")
    parser.add_argument("--design", type=Path, default=DESIGN, help="mirror design file")
    options = parser.parse_args(arguments)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        log = Path(folder) / LOG

        # Read the currents and the ratio
        progress(f"reading {log}")
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise PostError(f"cannot read {log}: {error.strerror}") from None
        iref, iout = read_currents(text)
        progress(f"reading {options.design}")
        ratio = read_ratio(options.design)

        # Print the figures
        error = ratio_error_pct(iref, iout, ratio)
        progress(f"iref {iref} uA, iout {iout} uA, ratio {ratio}")
        print(figure("ratio_error_signed_pct", error, 6))
        print(figure("ratio_error_pct", abs(error), 6))
    except PostError as error:
        print(f"mirror_post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
