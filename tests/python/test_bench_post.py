# Shared bench post tests

import sys

import pytest

from bench_deck import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import bench_post  # noqa: E402
from bench_post import PostError  # noqa: E402


@pytest.mark.parametrize("errors, expected", [
    ({"first": 0.2, "second": -0.3}, ("second", -0.3)),
    ({"second": -0.3, "first": 0.2}, ("second", -0.3)),
    ({"first": -0.3, "second": 0.2}, ("first", -0.3)),
    ({"first": 0.3, "second": -0.3}, ("first", 0.3)),
    ({"second": -0.3, "first": 0.3}, ("second", -0.3)),
], ids=["larger_last", "larger_first", "negative_first", "tie_first_listed", "tie_other_order"])
def test_worst_picks_largest_magnitude(errors, expected):
    assert bench_post.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(PostError, match="no cell"):
        bench_post.worst({})


@pytest.mark.parametrize("line, message", [
    ("Error: no such vector vdd#branch", "ngspice error"),
    ("  error on line 12 : unknown subckt", "ngspice error"),
    ("Fatal error: out of memory", "ngspice error"),
    ("doAnalyses: TRAN:  Timestep too small", "ngspice error"),
    ("ngspice.c: simulation(s) aborted", "ngspice error"),
    ("Could not find include file: unable to open input file", "ngspice error"),
    ("Warning: singular matrix:  check node xdut.top1", "not solved"),
    ("Warning: Dynamic gmin stepping failed", "not solved"),
    ("Note: Transient op started", "not solved"),
    ("Warning: iteration limit reached", "not solved"),
])
def test_failed_run_is_refused(line, message):
    text = f"Circuit: bench\n{line}\nr1_ohm = 1000\n"
    with pytest.raises(PostError, match=message):
        bench_post.check_log(text)
    with pytest.raises(PostError, match=message):
        bench_post.read_printed(text, ("r1_ohm",))


def test_clean_log_passes():
    # A figure named after an error is no ngspice error
    text = "Circuit: bench\nerror = 0.5\nratio_error_pct = 0.1\nr1_ohm = 1000\n"
    bench_post.check_log(text)
    assert bench_post.read_printed(text, ("r1_ohm",)) == (1000,)
