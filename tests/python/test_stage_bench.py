# Stage bench tests

import re

import pytest

from bench_deck import ROOT, BenchError, deck_includes, run_deck

DECK = ROOT / "benches" / "stage.sp"
CASES = ROOT / "tests" / "cases" / "stage_bench"
SIZES = ("small", "medium", "large")
CELLS = tuple(f"stage_{size}" for size in SIZES)
FREQUENCIES = ("100mhz", "1ghz")
LIMIT_DB = 1

LOSSES = tuple(f"{cell}_loss_{frequency}_db" for cell in CELLS for frequency in FREQUENCIES)
GAINS = tuple(f"{cell}{kind}_gain_{frequency}_db" for cell in CELLS for kind in ("", "_kit")
              for frequency in FREQUENCIES)
CURRENTS = tuple(f"{cell}{kind}_idd_ma" for cell in CELLS for kind in ("", "_kit"))
FIGURES = (*CURRENTS, "frequency_low_mhz", "frequency_high_mhz", *GAINS, *LOSSES, "gain_loss_db")


def stand_in(cell, gain=1.0, extra=()):
    """Return Babka's form of a stage whose outputs are its own times gain, with extra lines in the block.

    The block's outputs are loaded inside as the deck loads them (100 fF and 1 Mohm to an AC
    ground), and a voltage source copies each of them times gain onto the port, so the printed
    gain is that of the plain stand-in plus 20 log10(gain) at every frequency.
    """
    text = (CASES / f"{cell}.spice").read_text()
    for side in ("p", "n"):
        block = f"xcaps_{side} out{side} d{side} {cell}_caps_{side}"
        assert block in text
        text = text.replace(block, f"xcaps_{side} out{side}_inner d{side} {cell}_caps_{side}")
    lines = [
        "rload_p outp_inner vss 1meg", "rload_n outn_inner vss 1meg",
        "cload_p outp_inner vss 100f", "cload_n outn_inner vss 100f",
        f"eout_p outp vss outp_inner vss {gain!r}", f"eout_n outn vss outn_inner vss {gain!r}",
        *extra,
    ]
    return text.replace(f".ends {cell}\n", "\n".join(lines) + f"\n.ends {cell}\n")


def gain_for_loss(loss_db):
    return 10 ** (-loss_db / 20)


def run_bench(folder, texts=None):
    """Run the deck with the plain stand-ins, but for the cells that texts maps to their own text."""
    sources = {}
    (folder / "stand_ins").mkdir()
    for cell in CELLS:
        path = CASES / f"{cell}.spice"
        if cell in (texts or {}):
            path = folder / "stand_ins" / f"{cell}.spice"
            path.write_text(texts[cell])
        sources[cell] = path
    run = folder / "run"
    run.mkdir()
    return run_deck(run, DECK, sources, FIGURES)[1]


def worst(figures):
    return max(LOSSES, key=lambda name: abs(figures[name]))


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("plain"))


# Deck

def test_deck_holds_each_stage_beside_its_kit_circuit():
    text = DECK.read_text()
    assert [re.search(r"(\w+)\.spice$", name)[1] for name in deck_includes(text)] == list(CELLS)
    for cell in CELLS:
        for name in (cell, f"{cell}_kit"):
            assert re.search(rf"(?m)^x{name} vdd_\w+ 0 inp inn outp_\w+ outn_\w+ vgr ibias_\w+ {name}$", text), name
        assert re.search(rf"(?m)^\.subckt {cell}_kit vdd vss inp inn outp outn vgr ibias$", text)


def test_plain_stand_ins_lose_nothing(plain, report):
    for cell in CELLS:
        report(f"{cell}: {plain[f'{cell}_idd_ma']:.4f} mA, "
               f"{plain[f'{cell}_gain_100mhz_db']:.4f} dB at 100 MHz, {plain[f'{cell}_gain_1ghz_db']:.4f} dB at 1 GHz")
    report(f"gain_loss_db = {plain['gain_loss_db']:.3g} at {plain['frequency_low_mhz']:g} MHz "
           f"and {plain['frequency_high_mhz']:g} MHz")

    assert (plain["frequency_low_mhz"], plain["frequency_high_mhz"]) == (100, 1000)

    # Babka's hierarchy and the flat kit circuit are the same devices
    for cell in CELLS:
        assert plain[f"{cell}_idd_ma"] == pytest.approx(plain[f"{cell}_kit_idd_ma"], rel=1e-9)
        assert 0.6 < plain[f"{cell}_idd_ma"] < 0.9
    assert all(abs(plain[name]) < 1e-6 for name in LOSSES)
    assert plain["gain_loss_db"] < 1e-6


# Figures beside the limit

@pytest.mark.parametrize("cell, loss", [
    ("stage_small", 1.01),
    ("stage_small", 0.99),
    ("stage_large", -1.01),
    ("stage_medium", -0.99),
], ids=["past", "inside", "negative_past", "negative_inside"])
def test_figure_beside_limit(tmp_path, report, cell, loss):
    figures = run_bench(tmp_path, {cell: stand_in(cell, gain_for_loss(loss))})
    report(f"{cell} {loss:+.2f} dB: {figures[f'{cell}_loss_100mhz_db']:+.6f} and "
           f"{figures[f'{cell}_loss_1ghz_db']:+.6f} dB, gain_loss_db = {figures['gain_loss_db']:.6f}")

    # Print the loss with its sign and the figure as its magnitude
    for frequency in FREQUENCIES:
        assert figures[f"{cell}_loss_{frequency}_db"] == pytest.approx(loss, abs=1e-6)
    assert figures["gain_loss_db"] == pytest.approx(abs(loss), abs=1e-6)
    assert (figures["gain_loss_db"] > LIMIT_DB) == (abs(loss) > LIMIT_DB)


# Worst pick

@pytest.mark.parametrize("losses, expected", [
    ({"stage_small": 0.5, "stage_large": -0.8}, "stage_large"),
    ({"stage_small": -0.8, "stage_large": 0.5}, "stage_small"),
], ids=["worst_last", "worst_first"])
def test_worst_cell_is_picked(tmp_path, report, losses, expected):
    texts = {cell: stand_in(cell, gain_for_loss(loss)) for cell, loss in losses.items()}
    figures = run_bench(tmp_path, texts)
    report(f"{losses}: gain_loss_db = {figures['gain_loss_db']:.6f} from {worst(figures)}")

    assert worst(figures).startswith(expected)
    assert figures["gain_loss_db"] == pytest.approx(abs(losses[expected]), abs=1e-6)


@pytest.mark.parametrize("extra, gain, expected", [
    (("cdrain_p dp vss 100f", "cdrain_n dn vss 100f"), 1.0, "1ghz"),
    (("csource_p sp vss 200f", "csource_n sn vss 200f"), gain_for_loss(0.5), "100mhz"),
], ids=["drain_load", "source_bypass"])
def test_worst_frequency_is_picked(tmp_path, report, extra, gain, expected):
    # 100 fF on each drain costs more at 1 GHz; 200 fF on each source bypasses MR at 1 GHz and
    # gives back part of a flat 0.5 dB loss there.
    figures = run_bench(tmp_path, {"stage_medium": stand_in("stage_medium", gain, extra)})
    losses = {frequency: figures[f"stage_medium_loss_{frequency}_db"] for frequency in FREQUENCIES}
    report(f"stage_medium {extra[0].split()[1]}: {losses['100mhz']:+.4f} dB at 100 MHz, "
           f"{losses['1ghz']:+.4f} dB at 1 GHz, gain_loss_db = {figures['gain_loss_db']:.4f}")

    other = "100mhz" if expected == "1ghz" else "1ghz"
    assert abs(losses[expected]) > abs(losses[other]) + 0.1
    assert figures["gain_loss_db"] == pytest.approx(abs(losses[expected]), abs=1e-9)


# Missing or broken cells

def failed_run(folder, texts):
    """Run the deck where it must fail, and return ngspice's log."""
    with pytest.raises(BenchError):
        run_bench(folder, texts)
    return (folder / "run" / "benches" / "run.log").read_text()


def first_error(log):
    return next(line.strip() for line in log.splitlines() if re.search(r"(?i)error|too many", line))


def test_missing_cell_fails(tmp_path, report):
    log = failed_run(tmp_path, {"stage_medium": "* stand-in without the cell\n"})
    report(f"missing stage_medium: {first_error(log)[:100]}")
    assert "unknown subckt" in log
    assert "gain_loss_db =" not in log


def test_cell_with_a_port_missing_fails(tmp_path, report):
    plain_text = (CASES / "stage_large.spice").read_text()
    text = plain_text.replace(".subckt stage_large vdd vss inp inn outp outn vgr ibias",
                              ".subckt stage_large vdd vss inp inn outp outn vgr")
    assert text != plain_text
    log = failed_run(tmp_path, {"stage_large": text})
    report(f"stage_large without ibias: {first_error(log)[:100]}")
    assert "Too many parameters" in log
    assert "gain_loss_db =" not in log


@pytest.mark.parametrize("cell", ["stage_small", "stage_large"])
def test_dead_output_leaves_no_figure(tmp_path, report, cell):
    # A zero output has no gain in dB; on the last size a shared vector would still hold the
    # medium stage's gain
    log = failed_run(tmp_path, {cell: stand_in(cell, 0.0)})
    report(f"{cell} with a dead output: {first_error(log)[:100]}")
    assert "argument out of range for db" in log
    assert f"{cell}_loss_100mhz_db =" not in log
    assert "gain_loss_db =" not in log


@pytest.mark.xfail(strict=True, reason="the bench compares magnitudes, so a stage with outp and outn swapped "
                   "prints a loss of 0 dB; only LVS sees the swap")
def test_swapped_outputs_move_figure(tmp_path, report):
    plain_text = (CASES / "stage_small.spice").read_text()
    text = (plain_text.replace("xcaps_p outp dp", "xcaps_p outq dp")
            .replace("xcaps_n outn dn", "xcaps_n outp dn")
            .replace("xcaps_p outq dp", "xcaps_p outn dp"))
    assert text != plain_text
    figures = run_bench(tmp_path, {"stage_small": text})
    report(f"swapped outputs: gain_loss_db = {figures['gain_loss_db']:.3g}")
    assert figures["gain_loss_db"] > LIMIT_DB
