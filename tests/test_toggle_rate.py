import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from edrix import toggle_rate
from edrix.toggle_rate import ToggleError

CASES = Path(__file__).parent / "cases" / "toggle_rate"


@pytest.fixture
def ngspice():
    assert shutil.which("ngspice"), "ngspice is not on the PATH"


def clock_wave(amplitudes, period=10e-12, points=200, offset=0.0):
    """A differential wave whose peak-to-peak in period k is amplitudes[k], zero at every period's edge."""
    time = np.arange(len(amplitudes) * points + 1) * period / points
    size = np.append(np.repeat(amplitudes, points), amplitudes[-1]) / 2
    return time, offset + size * np.sin(2 * np.pi * time / period)


# measurement against the 90 % line
#   DC levels +0.38 V and -0.38 V, so the span is 0.76 V and 90 % of it is 0.684 V peak-to-peak

@pytest.mark.parametrize("peak_to_peak, passes", [(0.6848, True), (0.6832, False)])
def test_share_just_past_ninety_percent(peak_to_peak, passes):
    time, wave = clock_wave([peak_to_peak] * 8)

    share = toggle_rate.swing_share(time, wave, 0.38, -0.38, 10e-12)

    assert share == pytest.approx(peak_to_peak / 0.76, abs=1e-9)
    assert (share >= toggle_rate.SHARE) is passes


def test_share_takes_the_smallest_period_in_both_orders():
    shrinking = [0.76] * 2 + [0.70, 0.70, 0.70, 0.60, 0.70, 0.70]
    growing = [0.76] * 2 + [0.70, 0.60, 0.70, 0.70, 0.70, 0.70]

    for amplitudes in (shrinking, growing):
        time, wave = clock_wave(amplitudes)
        assert toggle_rate.swing_share(time, wave, 0.38, -0.38, 10e-12) == pytest.approx(0.60 / 0.76, abs=1e-9)


def test_share_ignores_a_common_offset():
    time, wave = clock_wave([0.70] * 8, offset=0.05)

    assert toggle_rate.swing_share(time, wave, 0.38, -0.38, 10e-12) == pytest.approx(0.70 / 0.76, abs=1e-9)


def test_share_refuses_a_chain_that_does_not_switch_at_dc():
    time, wave = clock_wave([0.70] * 8)

    with pytest.raises(ToggleError, match="does not switch"):
        toggle_rate.swing_share(time, wave, 0.0003, 0.0001, 10e-12)


def test_share_refuses_a_short_waveform():
    time, wave = clock_wave([0.70] * 3)

    with pytest.raises(ToggleError, match="less than 6 periods"):
        toggle_rate.swing_share(time, wave, 0.38, -0.38, 10e-12)


# search

def threshold_at(rate_ghz):
    return lambda rate: 0.95 if rate <= rate_ghz else 0.5


def test_search_moves_up_and_down():
    # 10 and 160 GHz, then 85 fails, 47.5 fails, 28.75 passes, 38.125 fails, 33.4375 passes,
    # 35.78125 passes, 36.953125 passes: the highest pass is 36.953125 GHz
    lines = []
    search = toggle_rate.bisect(threshold_at(37.0), 10, 160, 7, report=lines.append)

    assert [step.rate_ghz for step in search.steps] == [10, 160, 85, 47.5, 28.75, 38.125, 33.4375, 35.78125,
                                                        36.953125]
    assert search.highest_pass_ghz == 36.953125
    assert search.lowest_fail_ghz == 38.125
    assert len(lines) == 9 and lines[2].startswith("step 1/7: 85.000 GHz") and lines[2].endswith("fails")


def test_search_keeps_the_last_pass_when_the_last_step_fails():
    # 85 passes, 122.5 passes, 141.25 passes, 150.625 fails, 145.9375 fails, 143.59375 fails, 142.421875 fails
    search = toggle_rate.bisect(threshold_at(142.0), 10, 160, 7, report=lambda line: None)

    assert not search.steps[-1].passes
    assert search.highest_pass_ghz == 141.25
    assert search.lowest_fail_ghz == 142.421875


def test_search_passes_at_exactly_ninety_percent():
    search = toggle_rate.bisect(lambda rate: 0.9 if rate < 100 else 0.8999, 10, 160, 3, report=lambda line: None)

    # 85 passes, 122.5 fails, 103.75 fails
    assert search.highest_pass_ghz == 85


def test_search_refuses_bounds_that_do_not_hold_the_edge():
    with pytest.raises(ToggleError, match="fails at the lower bound"):
        toggle_rate.bisect(threshold_at(5.0), 10, 160, 7, report=lambda line: None)
    with pytest.raises(ToggleError, match="still passes at the upper bound"):
        toggle_rate.bisect(threshold_at(200.0), 10, 160, 7, report=lambda line: None)


# garbled and missing simulator output

def test_waveform_with_a_garbled_number():
    with pytest.raises(ToggleError, match="line 4: can't read"):
        toggle_rate.read_wave(CASES / "garbled_wave.txt")


def test_missing_waveform(tmp_path):
    with pytest.raises(ToggleError, match="no waveform"):
        toggle_rate.read_wave(tmp_path / "wave.txt")


@pytest.mark.parametrize("text, says", [
    ("", "is empty"),
    ("time v(y5) v(y5_n)\n0 1 1\n1e-12 1 1\n", "expected time, v\\(out\\) and v\\(out_n\\)"),
    ("time v(out) v(out_n)\n0 1 1\n", "fewer than two rows"),
    ("time v(out) v(out_n)\n0 1 1\n1e-12 nan 1\n", "can't read"),
    ("time v(out) v(out_n)\n0 1 1\n1e-12 1\n", "can't read"),
])
def test_unreadable_waveforms(tmp_path, text, says):
    path = tmp_path / "wave.txt"
    path.write_text(text)

    with pytest.raises(ToggleError, match=says):
        toggle_rate.read_wave(path)


def test_aborted_simulation(tmp_path):
    output = (CASES / "aborted_output.txt").read_text()

    with pytest.raises(ToggleError, match="Timestep too small"):
        toggle_rate.read_output(output, tmp_path / "wave.txt", 0, tmp_path / "run.log")


def test_missing_dc_level(tmp_path):
    output = (CASES / "no_dc_low_output.txt").read_text()

    with pytest.raises(ToggleError, match="no readable dc_low"):
        toggle_rate.read_output(output, tmp_path / "wave.txt", 0, tmp_path / "run.log")


def test_non_zero_exit(tmp_path):
    with pytest.raises(ToggleError, match="exit 1"):
        toggle_rate.read_output("dc_high = 0.38\ndc_low = -0.38\n", tmp_path / "wave.txt", 1, tmp_path / "run.log")


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    code = toggle_rate.main(["--buffer", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")])

    assert code == 1
    assert "no netlist" in capsys.readouterr().err


def test_ngspice_error_fails_the_run(ngspice, tmp_path):
    deck = toggle_rate.toggle_deck("* broken", "", "x1 in in_n out out_n no_such_cell", 3.0, 20.0)

    with pytest.raises(ToggleError, match="ngspice failed"):
        toggle_rate.run_ngspice(tmp_path, deck, "run_01")


# hand check on an RC low-pass stand-in, run in ngspice
#   A square wave of period T through RC settles to a peak-to-peak of tanh(T / 4RC) times its own.
#   RC = 1 kohm * 10 fF = 10 ps. 90 %: T = 4RC atanh(0.9) = 40 ps * 1.47222 = 58.889 ps, f = 16.981 GHz.
#   At twice that rate T / 4RC = 0.7361 and tanh gives 0.6268, at half of it 2.9444 and 0.9945.
#   Edges of 0.1 % of the period stand in for the ideal square wave. At 1 % the simulated share
#   at twice the rate is already 0.622, so the edges must stay this short for the hand figure to hold.

RC = 10e-12
NINETY_GHZ = 1e-9 / (4 * RC * math.atanh(0.9))


def rc_share(folder, rate_ghz):
    circuit = (CASES / "rc_stand_in.sp").read_text()
    deck = toggle_rate.toggle_deck(f"* RC stand-in at {rate_ghz:g} GHz", "", circuit, 3.0, rate_ghz, edge_share=0.001)
    return toggle_rate.measure(folder, "run", deck, rate_ghz)


def test_hand_figure_of_the_stand_in():
    assert NINETY_GHZ == pytest.approx(16.981, abs=0.001)


@pytest.mark.parametrize("factor, expected", [(1.0, 0.9000), (2.0, 0.6268), (0.5, 0.9945)])
def test_rc_stand_in_matches_the_hand_figure(ngspice, tmp_path, factor, expected):
    assert rc_share(tmp_path, NINETY_GHZ * factor) == pytest.approx(expected, abs=0.002)


def test_search_on_the_rc_stand_in(ngspice, tmp_path):
    # 10 to 30 GHz in 7 steps leaves 20 / 128 = 0.156 GHz, so the highest pass lies within one step below 16.981
    search = toggle_rate.bisect(lambda rate: rc_share(tmp_path, rate), 10, 30, 7, report=lambda line: None)

    assert NINETY_GHZ - 0.16 - 0.02 <= search.highest_pass_ghz <= NINETY_GHZ + 0.02
    assert search.lowest_fail_ghz - search.highest_pass_ghz == pytest.approx(20 / 128)


# kit header

def test_header_needs_the_kit(monkeypatch):
    corner = toggle_rate.template.corners()[0]

    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ToggleError, match="PDK_ROOT is not set"):
        toggle_rate.corner_header(corner)


def test_header_refuses_a_corner_file_without_its_section(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerDIO.lib"):
        (models / name).write_text(".lib mos_tt\n.endl\n.lib mos_ss\n.endl\n.lib res_typ\n.endl\n.lib res_wcs\n"
                                   ".endl\n.lib cap_typ\n.endl\n.lib cap_wcs\n.endl\n.lib dio_tt\n.endl\n.lib dio_ss\n.endl\n")
    (models / "cornerHBT.lib").write_text(".lib hbt_typ\n.endl\n")
    (models / "sg13g2_bondpad.lib").write_text("* pads\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corners = {corner.name: corner for corner in toggle_rate.template.corners()}

    assert ".lib " + str(models / "cornerHBT.lib") + " hbt_typ" in toggle_rate.corner_header(corners["tt"])
    with pytest.raises(ToggleError, match="cornerHBT.lib has no section hbt_wcs"):
        toggle_rate.corner_header(corners["ss"])


def test_unreadable_spice_options(tmp_path):
    config = tmp_path / "cml.toml"
    config.write_text("[spice]\noptions = rshunt=1e12\n")

    with pytest.raises(ToggleError, match="cannot read the \\[spice\\] options"):
        toggle_rate.spice_options(config)


def test_missing_spice_options(tmp_path):
    config = tmp_path / "cml.toml"
    config.write_text("[library]\ncells = []\n")

    with pytest.raises(ToggleError, match="gives no \\[spice\\] options"):
        toggle_rate.spice_options(config)
