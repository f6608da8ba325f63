# Stage gain against a hand calculation

import math

import pytest

from bench_deck import ROOT, run_deck

DECK = ROOT / "benches" / "stage.sp"
CASES = ROOT / "tests" / "cases" / "stage_bench"
SIZES = ("small", "medium", "large")
SIZE = "medium"
FREQUENCY = 100e6

# Coupling capacitor, output load and bias resistor of the deck
UNITS, UNIT_UM = 4, 7.0
AREA_F_PER_UM2, PERIMETER_F_PER_UM = 1.5e-15, 40e-18
LOAD_F = 100e-15
BIAS_OHM = 1e6


def probes(size):
    device = f"@n.xstage_{size}_kit.xma.nsg13_lv_nmos"
    control = f"@n.xstage_{size}_kit.xmr.nsg13_lv_nmos"
    return (
        ("hand_gm", f"{device}[gm]"),
        ("hand_gmb", f"{device}[gmb]"),
        ("hand_gds", f"{device}[gds]"),
        ("hand_ids", f"{device}[ids]"),
        ("hand_mr_gds", f"{control}[gds]"),
        ("hand_mr_vds", f"{control}[vds]"),
        ("hand_drop", f"v(vdd_{size}_kit) - v(xstage_{size}_kit.dp)"),
    )


def coupling_f():
    # Area and perimeter terms of the kit's cap_cmim at typ
    unit = AREA_F_PER_UM2 * UNIT_UM ** 2 + PERIMETER_F_PER_UM * 4 * UNIT_UM
    return UNITS * unit


def output_divider():
    """Magnitude of the coupling capacitor into the 100 fF load and the 1 Mohm bias path."""
    coupling = coupling_f()
    corner = 1 / (2 * math.pi * FREQUENCY * (coupling + LOAD_F) * BIAS_OHM)
    return coupling / (coupling + LOAD_F) / math.sqrt(1 + corner ** 2)


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    stand_ins = {f"stage_{size}": CASES / f"stage_{size}.spice" for size in SIZES}
    names = (f"stage_{SIZE}_kit_gain_100mhz_db",)
    _, figures = run_deck(tmp_path_factory.mktemp("stage_hand"), DECK, stand_ins, names, probes(SIZE))
    return figures


def test_gain_matches_hand_calculation(point, report):
    gm, gmb, gds = point["hand_gm"], point["hand_gmb"], point["hand_gds"]
    load = point["hand_drop"] / point["hand_ids"]
    control = 1 / point["hand_mr_gds"]
    divider = output_divider()
    printed = 10 ** (point[f"stage_{SIZE}_kit_gain_100mhz_db"] / 20)

    # Work out g_m R_L / (1 + g_m R_MR / 2) and the output divider
    # MR sits at Vds = 0, so its resistance is 1/gds there. The pole at the drain (about 3 GHz,
    # 590 ohm against some 90 fF) costs 0.1 % at 100 MHz and is left out.
    simple = gm * load / (1 + gm * control / 2) * divider

    # Add the body effect and the input device's output resistance
    resistance = 1 / gds
    full = gm * load * resistance / (resistance + load + (1 + (gm + gmb) * resistance) * control / 2) * divider

    report(f"stage_{SIZE}_kit at tt: gm {1e3 * gm:.4f} mS, gmb {1e3 * gmb:.4f} mS, ro {resistance:.1f} ohm, "
           f"R_L {load:.2f} ohm, R_MR {control:.2f} ohm (Vds {point['hand_mr_vds']:.1e} V), "
           f"C_c {1e15 * coupling_f():.2f} fF, divider {divider:.6f}")
    report(f"100 MHz gain: printed {printed:.4f} ({20 * math.log10(printed):.3f} dB), "
           f"g_m R_L/(1 + g_m R_MR/2) with divider {simple:.4f} ({20 * math.log10(simple):.3f} dB), "
           f"with gmb and ro {full:.4f} ({20 * math.log10(full):.3f} dB)")

    # Hold the simple form to 0.7 to 1.02 of it
    # gmb raises the degeneration by about 10 % and ro is only 5.5 R_L, and both lower the gain,
    # so the deck prints 0.87 of the simple form. A factor of 2 either way falls outside.
    assert 0.7 < printed / simple < 1.02

    # Hold the full form to 5 %, which tells R_MR / 2 from R_MR (30 % less gain)
    assert printed == pytest.approx(full, rel=0.05)
