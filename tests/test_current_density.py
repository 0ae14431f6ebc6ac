import importlib.util
import sys
from pathlib import Path

import pytest

from edrix import hbt, swing_rule

SCRIPT = Path(__file__).parents[1] / "review" / "current_density.py"
CASES = Path(__file__).parent / "cases" / "current_density"

spec = importlib.util.spec_from_file_location("current_density", SCRIPT)
density = importlib.util.module_from_spec(spec)
sys.modules["current_density"] = density
spec.loader.exec_module(density)

StudyError = density.StudyError


# swing rule against the hand figures, from the kit's own model files
#   Rex = 7.13 * 4 * vbic_re * (T / 300.15 K)^-0.42
#   tt, 25 C:  28.52 * (298.15 / 300.15)^-0.42        = 28.60 ohm, 6kT/q = 154.2 mV, 154.2 + 6 * 0.7 * 28.60 = 274.3 mV
#   ss, 125 C: 28.52 * 1.27 * (398.15 / 300.15)^-0.42 = 32.17 ohm, 6kT/q = 205.9 mV, 205.9 + 6 * 0.7 * 32.17 = 341.0 mV
# The tolerances catch 27 C in place of 25 C (6kT/q would be 155.2 mV), a factor of 2 and swapped corners.

@pytest.mark.parametrize("corner, rex, thermal, minimum", [
    ("tt", 28.6, 154.16, 274.3),
    ("ss", 32.2, 205.86, 341.0),
])
def test_rule_minimum_matches_hand_figures(corner, rex, thermal, minimum):
    rule = density.rule_at(density.read_kits(), corner, 0.7)

    assert rule.rex_ohm == pytest.approx(rex, abs=0.05)
    assert rule.thermal_mv == pytest.approx(thermal, abs=0.05)
    assert rule.rule_mv == pytest.approx(minimum, abs=0.5)


def test_rule_minimum_grows_with_current_at_ss():
    kits = density.read_kits()

    # 6 * 0.1 mA * 32.17 ohm = 19.3 mV per 0.1 mA per emitter
    step = density.rule_at(kits, "ss", 0.8).rule_mv - density.rule_at(kits, "ss", 0.7).rule_mv
    assert step == pytest.approx(19.3, abs=0.1)


# model-file reader on made-up files
#   hbt_small.lib: re = 5 ohm, xre = -0.5, tnom = 27. corner_small.lib: vbic_re 1.0 (typ) and 1.5 (wcs).
#   typ at 25 C, Nx = 1: 5 * 4 * 1.0 * (298.15 / 300.15)^-0.5 = 20.067 ohm
#   wcs at 125 C, Nx = 1: 5 * 4 * 1.5 * (398.15 / 300.15)^-0.5 = 26.048 ohm
#   typ at 25 C, Nx = 2: 20.067 / 2 = 10.033 ohm

def vbic_re(section):
    return hbt.read_section(CASES / "corner_small.lib", section, StudyError).parameters["vbic_re"]


def test_reader_takes_npn13g2_and_not_its_neighbours():
    card = hbt.read_card(CASES / "hbt_small.lib", StudyError)
    typical, worst = vbic_re("hbt_typ"), vbic_re("hbt_wcs")

    re_at_four = card.value("re", {"Nx": 4, "vbic_re": 1}, StudyError)
    assert (re_at_four, card.value("xre", {}, StudyError), card.value("tnom", {}, StudyError), typical) == \
        (5.0, -0.5, 27.0, 1.0)
    assert worst == 1.5
    assert swing_rule.emitter_resistance(card, 1, typical, 25)[1] == pytest.approx(20.067, abs=0.001)
    assert swing_rule.emitter_resistance(card, 1, worst, 125)[1] == pytest.approx(26.048, abs=0.001)
    assert swing_rule.emitter_resistance(card, 2, typical, 25)[1] == pytest.approx(10.033, abs=0.001)


def test_reader_refuses_a_missing_file():
    with pytest.raises(StudyError, match="cannot read"):
        hbt.read_card(CASES / "no_such.lib", StudyError)
    with pytest.raises(StudyError, match="cannot read"):
        hbt.read_section(CASES / "no_such.lib", "hbt_typ", StudyError)


def test_reader_refuses_a_garbled_re_line():
    with pytest.raises(StudyError, match="cannot read"):
        hbt.read_card(CASES / "hbt_garbled.lib", StudyError)


def test_reader_refuses_a_garbled_vbic_re():
    with pytest.raises(StudyError, match="cannot read"):
        hbt.read_section(CASES / "corner_garbled.lib", "hbt_wcs", StudyError)


def test_reader_refuses_a_missing_corner():
    with pytest.raises(StudyError, match="no section hbt_bcs"):
        hbt.read_section(CASES / "corner_small.lib", "hbt_bcs", StudyError)


# delay measurement on chain_waveform.txt
#   a rises over 10 to 20 ps (50 % at 15 ps) and falls over 110 to 120 ps (50 % at 115 ps)
#   b rises over 13 to 23 ps (50 % at 18 ps) and falls over 115 to 125 ps (50 % at 120 ps)
#   so b's rising delay is 3 ps and its falling delay 5 ps, and on the complements the other way round

def test_delays_of_each_edge_are_not_swapped():
    waves = density.read_waveforms(CASES / "chain_waveform.txt")
    time = waves["time"] * 1e12

    true_side = density.edge_delays(time, waves["v(a)"], waves["v(b)"], 5, 105)
    complement = density.edge_delays(time, waves["v(a_n)"], waves["v(b_n)"], 5, 105)

    assert true_side["rise"] == pytest.approx(3.0, abs=1e-6)
    assert true_side["fall"] == pytest.approx(5.0, abs=1e-6)
    assert complement["fall"] == pytest.approx(3.0, abs=1e-6)
    assert complement["rise"] == pytest.approx(5.0, abs=1e-6)


def test_delay_refuses_an_inverting_pair():
    waves = density.read_waveforms(CASES / "chain_waveform.txt")

    with pytest.raises(StudyError, match="opposite"):
        density.edge_delays(waves["time"] * 1e12, waves["v(a)"], waves["v(b_n)"], 5, 105)


def test_ring_period_of_a_known_wave():
    import numpy as np

    # 47 ps period with a small offset, so no sample lands on zero
    time = np.arange(0, 700, 0.05)
    wave = 0.38 * np.sin(2 * np.pi * (time - 3.3) / 47.0)

    assert density.ring_period(time, wave, 300) == pytest.approx(47.0, abs=0.01)
    with pytest.raises(StudyError, match="crossings"):
        density.ring_period(time, wave, 650)


# resistor scaling on made-up netlists

def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.strip() and line[0] not in "*."}


def test_scaling_finds_renamed_resistors():
    original = (CASES / "buf_extracted.spice").read_text()

    text, found = density.scale_resistors(original, 0.7 / 0.6)

    assert found == {"load": ["X2"], "load_n": ["X1"], "degeneration": ["X0"]}
    scaled = lines_of(text)
    for name in ("X0", "X1", "X2"):
        assert scaled[name].endswith("m=0.85714286")
    assert scaled["X2"] == "X2 VCC Y VEE rppd l=3.91u w=2u b=0 m=0.85714286"
    kept = lines_of(original)
    for name in ("Xq_a", "Xq_tail", "Cw0", "Cw2", "Rfloat0"):
        assert scaled[name] == kept[name]


def test_scaling_follows_split_resistors():
    original = (CASES / "buf_split.spice").read_text()

    text, found = density.scale_resistors(original, 0.7 / 0.8)

    assert sorted(found["load"]) == ["Xr_load_bottom", "Xr_load_top"]
    assert found["load_n"] == ["R7"]
    assert sorted(found["degeneration"]) == ["Xr_deg_a", "Xr_deg_b"]
    scaled = lines_of(text)
    # 0.8 / 0.7 = 1.1428571 on the multiplier, times the 2 that Xr_load_bottom had
    assert scaled["Xr_load_top"].endswith("m=1.1428571")
    assert scaled["Xr_load_bottom"] == "Xr_load_bottom mid Y__1 VEE rppd w=2u l=1.9u m=2.2857143"
    assert scaled["R7"] == "R7 Y_N VCC 472.5"
    assert scaled["Rw0"] == "Rw0 Y__1 Y 0.8"


def test_scaling_fails_without_a_load():
    with pytest.raises(StudyError, match="load of Y_N"):
        density.scale_resistors((CASES / "buf_no_load.spice").read_text(), 0.7 / 0.6)


def test_scaling_fails_when_the_degeneration_leads_elsewhere():
    with pytest.raises(StudyError, match="degeneration"):
        density.scale_resistors((CASES / "buf_tail_off.spice").read_text(), 0.7 / 0.6)


def test_scaling_fails_on_another_cell():
    with pytest.raises(StudyError, match="no .subckt cml_buf_1"):
        density.scale_resistors(".subckt cml_inv_1 A Y VCC VEE\n.ends\n", 0.7 / 0.6)
