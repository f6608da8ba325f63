#!/usr/bin/env python3
# MOS array bench post

import argparse
import sys
from pathlib import Path

import bench_post
from bench_post import PostError, figure, read_positive

TOOL = "mos_post"
CELLS = (
    "nmos_array_small", "nmos_array_medium", "nmos_array_large", "nmos_array_minimum", "nmos_array_maximum",
    "pmos_array_small", "pmos_array_medium", "pmos_array_large", "pmos_array_minimum", "pmos_array_long",
    "pmos_array_maximum",
)


def loss_pct(reference_ma, array_ma):
    """Drain current that the array loses against its reference device, in percent."""
    return 100 * (reference_ma - array_ma) / reference_ma


def read_losses(text):
    """Return each cell's loss from the currents that the deck printed once each."""
    losses = {}
    for cell in CELLS:
        reference, array = read_positive(text, (f"{cell}_idsat_ref_ma", f"{cell}_idsat_array_ma"))
        losses[cell] = loss_pct(reference, array)
    return losses


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print every MOS array's current loss from a bench run.")
    parser.add_argument("--folder", type=Path, help="run folder, $SIGNOFF_DIR by default")
    options = parser.parse_args(arguments)

    try:
        log, text = bench_post.read_log(options.folder)
        bench_post.progress(TOOL, f"read {log}")
        losses = read_losses(text)

        # Print each cell's loss and the worst, with its sign
        cell, loss = bench_post.worst(losses)
        for name in CELLS:
            bench_post.progress(TOOL, f"{name}: {losses[name]:+.4f} %")
            print(figure(f"{name}_idsat_loss_pct", losses[name], 4))
        bench_post.progress(TOOL, f"worst cell {cell}: {loss:+.4f} %")
        print(figure("idsat_loss_pct", loss, 4))
    except PostError as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
