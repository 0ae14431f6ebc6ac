import math
import os
from pathlib import Path

import pytest

from edrix import hbt, time_constant
from edrix.time_constant import Junction, TimeConstantError

CASES = Path(__file__).parent / "cases" / "time_constant"
ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "cml.limits.toml"


def run(capsys, *words):
    code = time_constant.main([*words, "--limits", str(LIMITS)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    return code, figures, captured.err


def flat(capsys, *words, models=None, extracted="wiring.spice"):
    folder = models or CASES
    return run(capsys, "--models", str(folder), "--extracted", str(CASES / extracted), *words)


@pytest.fixture
def flat_models(tmp_path):
    """hbt_flat.lib under the kit's file names."""
    (tmp_path / "sg13g2_hbt_mod.lib").write_text((CASES / "hbt_flat.lib").read_text())
    (tmp_path / "cornerHBT.lib").write_text((CASES / "corner_flat.lib").read_text())
    return tmp_path


def models_with(tmp_path, card):
    (tmp_path / "sg13g2_hbt_mod.lib").write_text((CASES / card).read_text(errors="replace"))
    (tmp_path / "cornerHBT.lib").write_text((CASES / "corner_flat.lib").read_text())
    return tmp_path


# whole estimate on the made-up card, by hand
#   hbt_flat.lib grades nothing (ME = MC = MS = 0), so every capacitance is its zero-bias value:
#   Cje 2 fF, Ccbi 0.5 fF, Ccbx 1 + 0.5 = 1.5 fF, Rbb 40 + 60 = 100 ohm, tau_f 0.2 ps, at tt.
#   Io 0.5 mA and dV 250 mV, so dV/Io = 500 ohm, and N = 2.
#   wiring.spice, Y side: Y-VEE 1 + 2 * (Y-Y_N 0.1) + (2N+2) * (A_N-Y 0.1) + N * (A-VEE 0.5)
#                        = 1 + 0.2 + 0.6 + 1.0 = 2.8 fF, and the Y_N side is its mirror, 2.8 fF
#   Cje*Rbb                  2f * 100           = 0.20 ps
#   Ccbi*Rbb                 0.5f * 100         = 0.05 ps
#   N*tau_f                  2 * 0.2p           = 0.40 ps
#   Rbb*Io*tau_f/dV          100 * 0.5m * 0.2p / 0.25 = 0.04 ps
#   (2N+2)*(Ccbx+Ccbi)*dV/Io 6 * 2f * 500      = 6.00 ps
#   N*Cje*dV/Io              2 * 2f * 500       = 2.00 ps
#   wiring*dV/Io             2.8f * 500         = 1.40 ps
#   2T_gate = 10.09 ps, so T_gate = 5.045 ps, and 5.045 / 10.09 = 0.5 against a 10.09 ps simulation.
# At ss (hbt_wcs: vbic_cje 1.5, vbic_rbx 2) Cje is 3 fF and Rbb 200 ohm:
#   0.6 + 0.1 + 0.4 + 0.08 + 6 + 3 + 1.4 = 11.58 ps, T_gate = 5.79 ps.

def test_total_matches_hand_figures(capsys, flat_models):
    code, figures, _ = flat(capsys, "--corner", "tt", "--simulated-ps", "10.09", "--io-ma", "0.5",
                            "--swing-mv", "250", "--fanout", "2", models=flat_models)
    assert code == 0
    assert figures["2T_gate"] == pytest.approx(10.09, abs=0.002)
    assert figures["estimate_ps"] == pytest.approx(5.045, abs=0.002)
    assert figures["ratio"] == pytest.approx(0.5, abs=0.001)


def test_slow_corner_takes_its_own_section(capsys, flat_models):
    code, figures, _ = flat(capsys, "--corner", "ss", "--simulated-ps", "10", "--io-ma", "0.5",
                            "--swing-mv", "250", "--fanout", "2", models=flat_models)
    assert code == 0
    assert figures["estimate_ps"] == pytest.approx(5.79, abs=0.002)


def test_terms_one_by_one():
    transistor = time_constant.Transistor(cje=2e-15, ccbi=0.5e-15, ccbx=1.5e-15, ccs=0, rbb=100,
                                          tau_f=0.2e-12, vbe_on=0.8, tnom_c=27)
    parts = time_constant.terms(transistor, io=0.5e-3, swing=0.25, fanout=2, wiring=2.8e-15)
    expected = {"Cje*Rbb": 0.2, "Ccbi*Rbb": 0.05, "N*tau_f": 0.4, "Rbb*Io*tau_f/dV": 0.04,
                "(2N+2)*(Ccbx+Ccbi)*dV/Io": 6.0, "N*Cje*dV/Io": 2.0, "wiring*dV/Io": 1.4}
    assert {name: round(value * 1e12, 6) for name, value in parts.items()} == expected


# one term from the kit's own card, at tt (25 C, hbt_typ)
#   Rbb = (6.93 + 22.0) * 4^0.95 * 1.0 * (298.15 / 300.15)^0.9 = 28.93 * 3.7321 * 0.99400 = 107.32 ohm
#   tau_f = 2.08e-13 * 1.0 * (298 / 300)^0.7 = 0.20703 ps
#   Rbb*Io*tau_f/dV = 107.32 * 0.7e-3 * 0.20703e-12 / 0.38 = 0.04093 ps

def test_kit_card_term_matches_hand_figure():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    transistor = time_constant.read_transistor(models / "sg13g2_hbt_mod.lib", models / "cornerHBT.lib",
                                               "hbt_typ", 25, 1, 0.7e-3, 0.38, 3.3)
    assert transistor.rbb == pytest.approx(107.32, abs=0.05)
    assert transistor.tau_f == pytest.approx(0.20703e-12, rel=1e-4)
    parts = time_constant.terms(transistor, 0.7e-3, 0.38, 1, 0)
    assert parts["Rbb*Io*tau_f/dV"] * 1e12 == pytest.approx(0.04093, abs=0.0001)


# large-signal junction against the closed form and a second, numeric integration
#   Cj0 1 fF, PE 1 V, ME 0.5, from 0 V to 0.5 V (below FC*PE = 0.8 V):
#   Q = PE * (1 - (1 - 0.5)^0.5) / 0.5 = 2 * (1 - 0.70711) = 0.58579 fC, over 0.5 V = 1.17157 fF

def numeric(junction, low, high, steps=200000):
    def capacitance(v):
        p, m, fc = junction.potential, junction.grading, junction.fc
        if v < fc * p:
            return junction.zero_bias * (1 - v / p) ** -m
        return junction.zero_bias * (1 - fc) ** (-1 - m) * (1 - fc * (1 + m) + m * v / p)
    width = (high - low) / steps
    return sum(capacitance(low + (i + 0.5) * width) for i in range(steps)) * width / (high - low)


def test_junction_below_fc_matches_hand_figure():
    junction = Junction(1e-15, 1.0, 0.5, -0.5, 0.8)
    assert junction.large_signal(0.0, 0.5) == pytest.approx(1.17157e-15, rel=1e-5)


@pytest.mark.parametrize("low, high", [(0.45, 0.85), (0.8, 0.95), (-0.38, 0.38)])
def test_junction_matches_numeric_integral(low, high):
    junction = Junction(2.18e-15, 0.92, 0.12, -0.5, 0.8)
    assert junction.large_signal(low, high) == pytest.approx(numeric(junction, low, high), rel=1e-6)


def test_smoothed_junction_is_refused():
    with pytest.raises(TimeConstantError, match="AJ > 0"):
        Junction(1e-15, 1.0, 0.5, 0.2, 0.8).large_signal(0, 0.5)


# wiring

@pytest.mark.parametrize("netlist, expected", [
    ("wiring_lopsided.spice", (3.8, 1.0)),
    ("wiring_lopsided_mirror.spice", (1.0, 3.8)),
])
def test_wiring_sides_keep_their_own_figures(netlist, expected):
    # heavy side: 3 + (2N+2) * 0.2 = 3.8 fF at N = 1, light side 1 fF
    capacitors = time_constant.wiring_capacitors(CASES / netlist)
    true_side, false_side = time_constant.mean_wiring_load(capacitors, 1)
    assert (true_side * 1e15, false_side * 1e15) == pytest.approx(expected)


def test_extracted_cell_wiring_matches_hand_sum():
    # Y side of build/extracted/cml_buf_1.spice at N = 1:
    #   static Cw19 0.02152 + Cw23 0.82533 + Cw32 0.33352 + Cw33 0.14637 = 1.32674 fF
    #   across 2 * Cw31 0.04369 = 0.08738, Miller 4 * Cw7 0.09404 = 0.37616
    #   input A: Cw1 0.00128 + Cw2 0.4551 + Cw4 0.27078 = 0.72716, across 2 * Cw0 0.0016 = 0.0032
    #   total 2.52064 fF
    capacitors = time_constant.wiring_capacitors(ROOT / "build" / "extracted" / "cml_buf_1.spice")
    true_side, _ = time_constant.mean_wiring_load(capacitors, 1)
    assert true_side * 1e15 == pytest.approx(2.52064, abs=1e-4)


# inputs that must stop the tool

@pytest.mark.parametrize("card, message", [
    ("hbt_no_cjep.lib", "has no parameter cjep"),
    ("hbt_garbled.lib", "cannot read the expression"),
    ("hbt_unread_line.lib", "cannot read the card line"),
    ("hbt_no_subckt.lib", "no .subckt npn13G2"),
])
def test_bad_model_file_fails(capsys, tmp_path, card, message):
    code, figures, error = flat(capsys, "--simulated-ps", "5", models=models_with(tmp_path, card))
    assert code == 1
    assert message in error
    assert "estimate_ps" not in figures


def test_missing_model_file_fails(capsys, tmp_path):
    code, _, error = flat(capsys, "--simulated-ps", "5", models=tmp_path)
    assert code == 1
    assert "cannot read" in error and "sg13g2_hbt_mod.lib" in error


@pytest.mark.parametrize("netlist, message", [
    ("wiring_garbled.spice", "cannot read the capacitor"),
    ("wiring_none.spice", "no wiring capacitors"),
    ("no_such.spice", "cannot read"),
])
def test_bad_netlist_fails(capsys, flat_models, netlist, message):
    code, _, error = flat(capsys, "--simulated-ps", "5", models=flat_models, extracted=netlist)
    assert code == 1
    assert message in error


def test_unknown_corner_fails(capsys, flat_models):
    code, _, error = flat(capsys, "--corner", "ff", "--simulated-ps", "5", models=flat_models)
    assert code == 1
    assert "no corner ff" in error


def test_simulated_delay_must_be_positive(capsys, flat_models):
    code, _, error = flat(capsys, "--simulated-ps", "0", models=flat_models)
    assert code == 1
    assert "must be positive" in error


def test_expression_refuses_calls():
    with pytest.raises(TimeConstantError):
        hbt.evaluate("__import__('os')", {}, TimeConstantError)
    assert hbt.evaluate("'2*(Nx*0.25)**2'", {"Nx": 2}, TimeConstantError) == pytest.approx(0.5)
    assert math.isclose(hbt.evaluate(".00E-04", {}, TimeConstantError), 0.0)
