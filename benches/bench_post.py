# Shared reading and printing of the bench posts

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

LOG = "run.log"
DESIGNS = Path(__file__).resolve().parents[1] / "designs" / "primitives"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PostError(Exception):
    pass


# ngspice still prints figures after a failed operating point, found by gmin or source stepping or
# a transient op, and exits 0 after many errors, so these lines void a run.
NGSPICE_ERROR = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open input file|^undefined parameter|^too (?:few|many) parameters for subcircuit",
    re.IGNORECASE)
UNSOLVED = re.compile(r"singular matrix|gmin stepping failed|source stepping failed|transient op started"
                      r"|iteration limit reached", re.IGNORECASE)


def check_log(text):
    """Refuse a log that holds an ngspice error or an operating point that was not solved."""
    for number, line in enumerate(text.splitlines(), 1):
        if NGSPICE_ERROR.search(line):
            raise PostError(f"line {number} of the log holds an ngspice error: {line.strip()[:200]!r}")
        if UNSOLVED.search(line):
            raise PostError(f"the operating point was not solved: line {number}: {line.strip()[:200]!r}")


def progress(tool, message):
    print(f"{tool}: {message}", file=sys.stderr, flush=True)


def read_printed(text, names):
    """Return the values that the deck printed once each under the given names, from a clean log."""
    check_log(text)
    return read_values(text, names)


def read_values(text, names):
    """Return the finite values printed once each under the given names, whatever else the text holds."""
    values = []
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}[ \t]*=[ \t]*(.*?)\s*$", text)
        if len(found) != 1:
            raise PostError(f"{name} printed {len(found)} times, once expected")
        if not NUMBER.fullmatch(found[0]):
            raise PostError(f"{name} = {found[0]!r} is no number")
        value = float(found[0])
        if not math.isfinite(value):
            raise PostError(f"{name} = {found[0]} is not finite")
        values.append(value)
    return tuple(values)


def read_positive(text, names):
    """Return printed values that must all be positive."""
    values = read_printed(text, names)
    for name, value in zip(names, values):
        if value <= 0:
            raise PostError(f"{name} = {value} must be positive")
    return values


def read_table(path, table):
    """Return one table of a design file."""
    try:
        with open(path, "rb") as file:
            design = tomllib.load(file)
    except OSError as error:
        raise PostError(f"cannot read the design file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PostError(f"{path} is no valid TOML: {error}") from None

    found = design.get(table)
    if not isinstance(found, dict):
        raise PostError(f"{path} has no [{table}] table")
    return found


def whole(value):
    # Refuse booleans, which Python counts as whole numbers
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def two_counts(values, name, path):
    """Return a pair of whole numbers of at least 1."""
    if not isinstance(values, list) or len(values) != 2 or not all(whole(count) for count in values):
        raise PostError(f"{name} = {values!r} in {path} must be two whole numbers of at least 1")
    return values


def read_log(folder):
    """Return the text of run.log in a run folder, $SIGNOFF_DIR when none is given."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set and no --folder is given")
    log = Path(folder) / LOG
    try:
        return log, log.read_text(errors="replace")
    except OSError as error:
        raise PostError(f"cannot read {log}: {error.strerror}") from None


def figure(name, value, decimals):
    # Print zero without a sign
    rounded = round(value, decimals) or 0.0
    return f"{name} = {rounded:.{decimals}f}"


def ratio_error_pct(first, second, nominal):
    """Signed error of first / second against a nominal ratio, in percent."""
    return 100 * (first / second / nominal - 1)


def worst(errors):
    """Return the cell whose signed error has the largest magnitude, with that error.

    errors maps each cell to its signed error in the order in which the bench lists the cells,
    and on a tie the cell listed first is returned.
    """
    if not errors:
        raise PostError("no cell was measured")
    cell = max(errors, key=lambda name: abs(errors[name]))
    return cell, errors[cell]


def cells_main(tool, about, cells, largest, cell_error, arguments=None):
    """Print each cell's signed error, the largest cell's signed error and the worst magnitude.

    cell_error(text, cell, design) returns the signed error in percent of one cell from the run's
    log and the cell's design file. The largest cell's signed error is the figure of the mismatch
    rows, which run on the largest cell; the worst magnitude over every cell is the binding figure.
    """
    parser = argparse.ArgumentParser(description=about)
    parser.add_argument("--designs", type=Path, default=DESIGNS,
                        help="folder of the cells' design files, designs/primitives by default")
    parser.add_argument("--folder", type=Path, help="run folder, $SIGNOFF_DIR by default")
    options = parser.parse_args(arguments)

    try:
        log, text = read_log(options.folder)
        progress(tool, f"read {log}")

        # Work out each cell's error
        errors = {}
        for cell in cells:
            errors[cell] = cell_error(text, cell, options.designs / f"{cell}.toml")
            progress(tool, f"{cell}: {errors[cell]:+.6f} %")

        # Print the figures
        cell, error = worst(errors)
        progress(tool, f"worst cell {cell}: {error:+.6f} %")
        for name in cells:
            print(figure(f"{name}_error_signed_pct", errors[name], 6))
        print(figure("ratio_error_signed_pct", errors[largest], 6))
        print(figure("ratio_error_pct", abs(error), 6))
    except PostError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return 1
    return 0
