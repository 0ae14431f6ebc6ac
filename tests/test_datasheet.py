import shutil
from pathlib import Path

import pytest

from edrix import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"
ROOT = Path(__file__).parents[1]


@pytest.fixture
def inputs(tmp_path):
    """A copy of the stand-ins, with the run logs under the name signoff gives them."""
    folder = tmp_path / "inputs"
    shutil.copytree(CASES, folder)
    for log in folder.rglob("run_log.txt"):
        log.rename(log.with_name("run.log"))
    for log in folder.rglob("post_log.txt"):
        log.rename(log.with_name("post.log"))
    return folder


def arguments(folder, tmp_path):
    return ["--lib", str(folder / "lib"), "--kit", str(folder / "kit"), "--lef", str(ROOT / "lef"),
            "--swing", str(folder / "signoff/cml.sim.swing/spec/swing"),
            "--bias", str(folder / "signoff/cml.sim.bias/spec/bias"),
            "--delay", str(folder / "signoff/cml.sim.delay/spec/delay"),
            "--ringing", str(folder / "signoff/cml.sim.ringing/spec/ringing"),
            "--termination", str(folder / "signoff/cml.sim.termination/spec/termination"),
            "--toggle", str(folder / "toggle/toggle_rate.csv"),
            "--flip-flop-rate", str(folder / "flip_flop_rate/flip_flop_rate.csv"),
            "--out", str(tmp_path / "doc/datasheet.rst"), "--plots", str(tmp_path / "plots")]


def generate(folder, tmp_path, capsys):
    code = datasheet.main(arguments(folder, tmp_path))
    captured = capsys.readouterr()
    out = tmp_path / "doc/datasheet.rst"
    return code, captured.err, out.read_text() if out.exists() else None


def rows(text):
    """Each list-table row as a list of its cells."""
    found, row = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            found.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
    return found


def section(text, title):
    """The text under one heading, up to the next."""
    lines = text.splitlines()
    start = lines.index(title) + 2
    end = next((i - 1 for i in range(start + 1, len(lines)) if set(lines[i]) == {"-"}), len(lines))
    return "\n".join(lines[start:end])


def row_named(text, name):
    matches = [row for row in rows(text) if row[0] == name]
    assert len(matches) == 1, name
    return matches[0]


# figures against hand calculations on the stand-ins
#   cml_buf_1 delay, middle slew 8 ps, one like load = pin A:
#     tt, 5 fF, halfway between 2 and 8 fF: Y rise 4.5/6.5 -> 5.5, Y fall 5.0/7.0 -> 6.0,
#       Y_N rise 4.8/6.8 -> 5.8, Y_N fall 5.2/7.2 -> 6.2 ps; the slowest is the last arc, Y_N fall
#     ss, 6 fF, two thirds from 2 to 8 fF: Y rise 6.0 + 2/3 * 3.0 = 8.0 (the first arc, the slowest),
#       Y fall 5.5 + 2/3 * 2.4 = 7.1, Y_N rise 6.6, Y_N fall 6.8 ps
#   power: 3.30 V * 0.701 mA (the larger of 0.701 and 0.699) = 2.313 mW, 3.135 V * 0.633 mA = 1.984 mW
#   kit buffer at 100 ps and 2.5 fF, one sixth from 1 to 10 fF:
#     typ rise 50 + 30 / 6 = 55, fall 40 + 30 / 6 = 45, mean 50 ps
#     typ energy 4.0 + 0.6 / 6 = 4.1 and 5.0 + 0.6 / 6 = 5.1 fJ, C V^2 = 2.5 fF * 1.44 = 3.6 fJ
#     typ power at 1 GHz: 100 pW + 1e9 * 12.8 fJ = 12.80 uW
#     slow (every number times 1.5): mean delay 75 ps, energy 6.15 + 7.65 + 2.5 * 1.08^2 (2.916) fJ,
#     power 500 pW + 16.716 uW = 16.72 uW

def test_figures_match_the_hand_calculation(inputs, tmp_path, capsys):
    code, error, text = generate(inputs, tmp_path, capsys)

    assert code == 0, error
    buffer, kit = section(text, "cml_buf_1"), section(text, "Against the kit's buffer")
    assert row_named(buffer, "Delay at one like load (ps)")[1:3] == ["6.20", "8.00"]
    assert row_named(buffer, "Power (mW)")[1:3] == ["2.31", "1.98"]
    assert row_named(kit, "Delay, mean of both edges (ps)")[1:] == ["5.75", "50.0", "7.55", "75.0"]
    assert row_named(kit, "Power at a 1 GHz clock (µW)")[1:] == ["2313", "12.80", "1984", "16.72"]
    assert row_named(kit, "Energy per clock period, rising edge + falling edge + C·V² (fJ)")[1:] == [
        "none", "4.10 + 5.10 + 3.60", "none", "6.15 + 7.65 + 2.92"]
    assert row_named(kit, "Area (µm²)")[1:] == ["479.0", "7.00", "479.0", "7.00"]
    assert row_named(section(text, "cml_bias"), "Area (µm²)")[1:3] == ["1937.8", "1937.8"]
    assert row_named(buffer, "Tail current (mA)")[1:3] == ["0.699 to 0.701", "0.633"]


# delay bench stand-ins
#   tt: rise 4.99, fall 5.11 ps, so the slower edge is the second printed, 5.11 ps
#   ss: rise 6.76, fall 6.66 ps, so the slower edge is the first printed, 6.76 ps
#   T_gate 3.736 and 4.209 ps from the post script; its ratios are over the mean of both edges,
#   3.736 / 5.05 = 0.7398 and 4.209 / 6.71 = 0.6273, and print as 0.74 and 0.63
#   collector-substrate 0.260 and 0.292 ps, as 0.26 and 0.29

def test_chain_delay_and_estimate(inputs, tmp_path, capsys):
    code, error, text = generate(inputs, tmp_path, capsys)

    assert code == 0, error
    buffer = section(text, "cml_buf_1")
    made_by = "``signoff sim signoff/cml.toml delay``"
    assert row_named(buffer, "Delay in a chain into one like load (ps)") == [
        "Delay in a chain into one like load (ps)", "5.11", "6.76", made_by]
    assert row_named(buffer, "Time-constant estimate T_gate (ps)") == [
        "Time-constant estimate T_gate (ps)", "3.74", "4.21", made_by]
    assert row_named(buffer, "T_gate over the mean chain delay") == [
        "T_gate over the mean chain delay", "0.74", "0.63", made_by]
    prose = " ".join(buffer.split())
    assert "never a pass mark" in prose
    assert "(0.74 of the mean of both edges at tt, 0.63 at ss)" in prose
    assert "would add 0.26 ps at tt and 0.29 ps at ss" in prose


def test_figures_come_from_the_corner_runs(inputs, tmp_path, capsys):
    code, error, text = generate(inputs, tmp_path, capsys)

    assert code == 0, error
    # the other points and the mismatch samples carry figures 100 or more away
    buffer = section(text, "cml_buf_1")
    assert row_named(buffer, "Swing of Y and Y_N (mV)") == ["Swing of Y and Y_N (mV)", "379.1 to 380.4", "380.2",
                                                            "``signoff sim signoff/cml.toml swing``"]
    assert row_named(buffer, "Swing over 6kT/q + 6·Io·Rex (mV)")[1:3] == ["104.8 to 105.3", "38.6 to 39.1"]
    assert row_named(text, "VB (V)") == ["VB (V)", "1.3108", "1.2245", "``signoff sim signoff/cml.toml bias``"]
    assert row_named(text, "Highest toggle rate (GHz)") == ["Highest toggle rate (GHz)", "21.7", "17.0",
                                                            "``python -m edrix.toggle_rate``"]


# cml_ef_1 stand-ins, middle slew 8 ps, one clock pair 7 fF and four 28 fF (the first two loads of its index):
#   tt: slowest edge into one pair is Y_N fall 1.60 ps, into four Y_N fall 4.60 ps; the slowest transition into
#       four is a fall, 11.70 ps; Y's mean into one pair (1.0 + 1.5) / 2 = 1.25 ps
#   ss: 2.50, 7.00 and 17.60 ps; Y's mean (1.4 + 2.4) / 2 = 1.90 ps
#   overshoot: the larger edge of each load, tt one 8.5 and four 9.4 %, ss one 7.1 (a rise) and four 8.0 %
#   the swing runs print each follower output 2.5 mV under the buffer's, and the margins 2.5 and 2.0 mV under
#   the buffer's Y

def test_follower_and_termination_figures(inputs, tmp_path, capsys):
    code, error, text = generate(inputs, tmp_path, capsys)

    assert code == 0, error
    follower = section(text, "cml_ef_1")
    ringing = "``signoff sim signoff/cml.toml ringing``"
    assert row_named(follower, "Delay into one clock pair (ps)")[1:3] == ["1.60", "2.50"]
    assert row_named(follower, "Delay into four clock pairs (ps)")[1:3] == ["4.60", "7.00"]
    assert row_named(follower, "Slowest transition into four clock pairs (ps)")[1:3] == ["11.70", "17.60"]
    assert row_named(follower, "Overshoot into one clock pair (% of the swing)") == [
        "Overshoot into one clock pair (% of the swing)", "8.5", "7.1", ringing]
    assert row_named(follower, "Overshoot into four clock pairs (% of the swing)")[1:3] == ["9.4", "8.0"]
    assert row_named(follower, "Level shift, VCC to Y high (mV)")[1:3] == ["859.0", "786.7"]
    assert row_named(follower, "Input capacitance of one clock pair (fF)")[1:3] == ["6.8", "7.7"]
    assert row_named(follower, "Swing of Y and Y_N (mV)")[1:3] == ["376.6 to 377.9", "377.7"]
    assert row_named(follower, "Swing over the x1 clock pair's 6kT/q + 6·Io·Rex (mV)")[1:3] == [
        "102.3 to 102.8", "36.1 to 36.6"]
    assert row_named(follower, "Source current (mA)")[1:3] == ["0.697 to 0.698", "0.630 to 0.631"]
    assert row_named(follower, "Power (mW)")[1:3] == ["4.59", "4.00"]
    assert row_named(follower, "Pin A capacitance (fF)")[1:3] == ["2.40", "2.60"]
    assert row_named(follower, "Delay, mean of both edges (ps)")[1:] == ["1.25", "50.0", "1.90", "75.0"]
    areas = [row for row in rows(follower) if row[0] == "Area (µm²)"]
    assert [row[1:] for row in areas] == [["511.7", "511.7", "``lef/cml_ef_1.lef``"], ["511.7", "7.00", "511.7", "7.00"]]

    termination = section(text, "cml_term_100")
    made_by = "``signoff sim signoff/cml.toml termination``"
    assert row_named(termination, "Differential resistance at DC (Ω)") == [
        "Differential resistance at DC (Ω)", "100.0", "109.2", made_by]
    assert row_named(termination, "P to CT and CT to N (Ω)")[1:3] == ["49.97 to 49.98", "54.59 to 54.60"]
    assert row_named(termination, "Common-mode impedance at 10 GHz (Ω)")[1:3] == ["28.0", "29.6"]
    assert row_named(termination, "CT capacitance (pF)")[1:3] == ["1.232", "1.109"]
    assert row_named(termination, "Area (µm²)")[1:3] == ["1023.3", "1023.3"]


def test_header_and_no_blank_cells(inputs, tmp_path, capsys):
    code, error, text = generate(inputs, tmp_path, capsys)

    assert code == 0, error
    assert text.startswith(".. Generated by ``make datasheet``")
    assert all(cell.strip() for row in rows(text) for cell in row)
    assert "     -\n" not in text
    for name in ("toggle_rate.svg", "toggle_tt.svg", "toggle_ss.svg"):
        assert (tmp_path / "plots" / name).read_text().startswith("<svg")


def test_run_command_names():
    assert datasheet.run_command(Path("build/signoff/cml.sim.swing/spec/swing")) == \
        "signoff sim signoff/cml.toml swing"
    assert datasheet.run_command(Path("build/signoff/cml/spec/bias")) == "signoff run signoff/cml.toml"
    with pytest.raises(datasheet.DatasheetError, match="not a bench folder"):
        datasheet.run_command(Path("build/elsewhere/bias"))


# missing and garbled inputs must fail and leave no datasheet

def remove(path):
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


SWING_TT = "signoff/cml.sim.swing/spec/swing/tt_temp_25_vdd_3.3"
BIAS_SS = "signoff/cml.sim.bias/spec/bias/ss_temp_125_vdd_3.135"
SWING_SS = "signoff/cml.sim.swing/spec/swing/ss"
DELAY_TT = "signoff/cml.sim.delay/spec/delay/tt"
RINGING_SS = "signoff/cml.sim.ringing/spec/ringing/ss"
TERMINATION_TT = "signoff/cml.sim.termination/spec/termination/tt"

BREAKS = {
    "no tt Liberty": (lambda f: remove(f / "lib/edrix_cml_tt.lib"), "cannot read"),
    "Liberty at another supply": (lambda f: replace_in(f / "lib/edrix_cml_ss.lib", "nom_voltage : 3.135",
                                                       "nom_voltage : 3.3"), "not 3.135 V and 125 C"),
    "no pin A capacitance": (lambda f: replace_in(f / "lib/edrix_cml_tt.lib", "capacitance : 0.005;\n    }\n    pin (A_N)",
                                                  "\n    }\n    pin (A_N)"), "pin A capacitance is missing"),
    "no swing runs": (lambda f: remove(f / "signoff/cml.sim.swing"), "no bench runs"),
    "no ss bias run": (lambda f: remove(f / BIAS_SS), "no run at ss, 3.135 V, 125 C"),
    "ss swing runs that disagree": (lambda f: replace_in(f / SWING_SS / "run.log", "swing_y_mv = 380.2\n",
                                                         "swing_y_mv = 380.3\n"), "print different figures"),
    "no margin": (lambda f: replace_in(f / SWING_TT / "post.log", "margin_y_mv = 104.8\n", ""),
                  "no 'margin_y_mv = ' line in run.log or post.log"),
    "no post script output": (lambda f: remove(f / SWING_TT / "post.log"), "no 'margin_y_mv = ' line in run.log"),
    "garbled margin": (lambda f: replace_in(f / SWING_TT / "post.log", "margin_y_mv = 104.8", "margin_y_mv = nan"),
                       "margin_y_mv = nan is not a number"),
    "no follower swing": (lambda f: replace_in(f / SWING_TT / "run.log", "ef_swing_y_n_mv = 377.9\n", ""),
                          "no 'ef_swing_y_n_mv = ' line"),
    "no ringing runs": (lambda f: remove(f / "signoff/cml.sim.ringing"), "no bench runs"),
    "no ss ringing run": (lambda f: remove(f / RINGING_SS), "no run at ss, 3.135 V, 125 C"),
    "no four-pair overshoot": (lambda f: replace_in(f / RINGING_SS / "run.log", "four_fall_pct = 4.7\n", ""),
                               "no 'four_fall_pct = ' line"),
    "garbled level shift": (lambda f: replace_in(f / RINGING_SS / "run.log", "level_shift_mv = 786.7",
                                                 "level_shift_mv = 786,7"), "level_shift_mv = 786,7 is not a number"),
    "no termination runs": (lambda f: remove(f / "signoff/cml.sim.termination"), "no bench runs"),
    "no common mode": (lambda f: replace_in(f / TERMINATION_TT / "run.log", "common_mode_ohm = 28.02\n", ""),
                       "no 'common_mode_ohm = ' line"),
    "no follower in the Liberty": (lambda f: replace_in(f / "lib/edrix_cml_ss.lib", "cell (cml_ef_1)",
                                                        "cell (cml_ef_2)"), "cml_ef_1"),
    "no centre-tap capacitance": (lambda f: replace_in(f / "lib/edrix_cml_tt.lib", "capacitance : 1.2317;", ""),
                                  "pin CT capacitance is missing"),
    "garbled deck": (lambda f: replace_in(f / SWING_TT / "run.sp", "* run at tt, 3.3 V", "* ran at tt, 3.3 V"),
                     "can't read its first line"),
    "no toggle results": (lambda f: remove(f / "toggle/toggle_rate.csv"), "cannot read"),
    "no ss toggle result": (lambda f: replace_in(f / "toggle/toggle_rate.csv", "ss,", "ff,"), "no result for ss"),
    "toggle without a command": (lambda f: replace_in(f / "toggle/toggle_rate.csv", "7,python -m edrix.toggle_rate\n", "7,\n"),
                                 "can't read row"),
    "toggle searches that differ": (lambda f: replace_in(f / "toggle/toggle_rate.csv", "ss,17.0312,18.2031,0.9018,10,160",
                                                         "ss,17.0312,18.2031,0.9018,5,160"), "differ in their bounds"),
    "no delay runs": (lambda f: remove(f / "signoff/cml.sim.delay"), "no bench runs"),
    "no ss delay run": (lambda f: remove(f / "signoff/cml.sim.delay/spec/delay/ss"), "no run at ss, 3.135 V, 125 C"),
    "delay run without its post script": (lambda f: remove(f / DELAY_TT / "post.log"),
                                          "no 'tgate_ps = ' line in run.log"),
    "one edge of the delay": (lambda f: replace_in(f / DELAY_TT / "run.log", "buf_delay_ps = 5.11\n", ""),
                              "prints buf_delay_ps 1 times, not once for each edge"),
    "garbled estimate": (lambda f: replace_in(f / DELAY_TT / "post.log", "tgate_ps = 3.736", "tgate_ps = 3.7.36"),
                         "tgate_ps = 3.7.36 is not a number"),
    "no kit file": (lambda f: remove(f / "kit/sg13g2_stdcell_slow_1p08V_125C.lib"), "cannot read"),
    "no toggle steps": (lambda f: remove(f / "toggle/toggle_steps.csv"), "cannot read"),
    "no waveform of the first failing step": (lambda f: remove(f / "toggle/ss/run_03.txt"), "no waveform"),
}


@pytest.mark.parametrize("name", BREAKS)
def test_broken_input_fails(inputs, tmp_path, capsys, name):
    damage, says = BREAKS[name]
    damage(inputs)

    code, error, text = generate(inputs, tmp_path, capsys)

    assert code == 1
    assert says in error
    assert text is None


# The flip-flop's stand-ins: our Liberty gives clock-to-Q 15 ps, setup 16 ps, hold -4 ps and pulses of 16 and
# 20 ps at tt (22, 21, -3.5, 19 and 27 ps at ss), the kit's 0.3 ns, 0.15 ns and pulses of 0.1 and 0.12 ns.
#   tables' toggle rate, tt: 1 / max(15 + 16, 16 + 20) ps = 27.8 GHz; ss: 1 / max(22 + 21, 19 + 27) ps = 21.7 GHz
#   kit, typ: 1 / max(0.3 + 0.15, 0.1 + 0.12) ns = 2.22 GHz
#   kit power toggling at 1 GHz: 500 pW + 1 GHz * (2 * 30 fJ + (2 * 50 fJ + 1.5 fF * 1.2^2 V^2) / 2) = 111.08 uW
#   our power at tt: 3.3 V * (0.700 + 0.701) mA = 4.62 mW
def test_flip_flop_rows_by_hand(inputs, tmp_path, capsys):
    code, err, text = generate(inputs, tmp_path, capsys)
    assert code == 0, err
    flip_flop = section(text, "cml_dff_1")
    assert row_named(flip_flop, "Clock-to-Q into one D input (ps)")[1:3] == ["15.00", "22.00"]
    assert row_named(flip_flop, "Setup (ps)")[1:3] == ["16.00", "21.00"]
    assert row_named(flip_flop, "Hold (ps)")[1:3] == ["-4.00", "-3.50"]
    assert row_named(flip_flop, "Least CK high and low pulse (ps)")[1:3] == ["16.0 and 20.0", "19.0 and 27.0"]
    assert row_named(flip_flop, "Toggle rate that the tables allow (GHz)")[1:3] == ["27.8", "21.7"]
    assert row_named(flip_flop, "Highest toggle rate with Q_N on D (GHz)")[1:4] == [
        "30.2", "22.1", "``python -m edrix.flip_flop_rate``"]
    assert row_named(flip_flop, "Power (mW)")[1] == "4.62"
    assert row_named(flip_flop, "Swing of Q and Q_N (mV)")[1:3] == ["379.6 to 380.2", "376.0 to 376.8"]
    kit = row_named(flip_flop, "Toggle rate that each one's tables allow (GHz)")
    assert kit[1:3] == ["27.8", "2.22"]
    assert row_named(flip_flop, "Power toggling at 1 GHz (µW)")[1:3] == ["4623", "111.08"]
    assert row_named(flip_flop, "Clock-to-Q, slower edge (ps)")[1:3] == ["15.00", "300.0"]


def test_flip_flop_rate_missing_a_corner_fails(inputs, tmp_path, capsys):
    path = inputs / "flip_flop_rate" / "flip_flop_rate.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("ss,")) + "\n")
    code, err, text = generate(inputs, tmp_path, capsys)
    assert code == 1
    assert "has no result for ss" in err


def test_flip_flop_rate_garbled_fails(inputs, tmp_path, capsys):
    path = inputs / "flip_flop_rate" / "flip_flop_rate.csv"
    path.write_text(path.read_text().replace("30.1562", "fast"))
    code, err, text = generate(inputs, tmp_path, capsys)
    assert code == 1
    assert "can't read row" in err
