import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import kit_files
from edrix import hbt, swing_rule
from edrix.swing_rule import RuleError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "swing"
KIT = CASES / "kit"
RUNS = CASES / "run"
BENCH = ROOT / "benches" / "cml_swing.sp"
POST = ROOT / "benches" / "cml_swing_post.py"
THERMAL_25 = 154.155  # 6 * 8.617333e-5 V/K * 298.15 K = 0.154155 V
THERMAL_125 = 205.859  # 6 * 8.617333e-5 V/K * 398.15 K = 0.205859 V


def plain_environment(**extra):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return environment | extra


def bench_python():
    # signoff runs bench scripts with the plain python3, stdlib only
    python = shutil.which("python3")
    assert python, "python3 is not on PATH"
    return python


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def assert_clean_failure(done, message):
    assert done.returncode != 0, done.stdout
    assert message in done.stderr
    assert "Traceback" not in done.stderr


# stand-in card: re = 10 * (4/Nx) * vbic_re ohm at tnom = 25 C, xre = -0.5

def test_stand_in_rule_at_tnom():
    # 40 ohm at Nx = 1 and Tnom, so 6 * 0.5 mA * 40 ohm = 120 mV and the rule is 154.155 + 120 = 274.155 mV
    rule = swing_rule.rule_of_kit(KIT, "hbt_typ", 1, 25, 0.5)
    assert rule.rex_ohm == pytest.approx(40.0, abs=1e-9)
    assert rule.thermal_mv == pytest.approx(THERMAL_25, abs=1e-3)
    assert rule.rule_mv == pytest.approx(274.155, abs=1e-3)


def test_stand_in_rex_hot_at_wcs():
    # re = 10 * 4 * 1.27 = 50.8 ohm; (398.15 / 298.15)^-0.5 = 1.335402^-0.5 = 0.865354, so Rex = 43.960 ohm
    rule = swing_rule.rule_of_kit(KIT, "hbt_wcs", 1, 125, 0.5)
    assert rule.vbic_re == 1.27
    assert rule.re_ohm == pytest.approx(50.8, abs=1e-9)
    assert rule.rex_ohm == pytest.approx(43.960, abs=1e-3)


def test_stand_in_rex_scales_with_nx():
    assert swing_rule.rule_of_kit(KIT, "hbt_typ", 2, 25, 0.5).rex_ohm == pytest.approx(20.0, abs=1e-9)


def test_mismatch_section_reads_the_card_it_includes():
    # card_mismatch.lib has 12 ohm in place of 10: 12 * 4 * 1.27 = 60.96 ohm
    assert swing_rule.rule_of_kit(KIT, "hbt_wcs_mismatch", 1, 25, 0.5).re_ohm == pytest.approx(60.96, abs=1e-9)


# broken kit files

@pytest.mark.parametrize("section, message", [
    ("hbt_nothing", "has no section hbt_nothing"),
    ("hbt_no_vbic_re", "sets no vbic_re"),
    ("hbt_lost_card", "card_lost.lib does not exist"),
    ("hbt_no_xre", "has no xre"),
    ("hbt_unknown_name", "uses re_scale, which the tool does not know"),
    ("hbt_function", "can't evaluate 'max(10.0, Nx)'"),
    ("hbt_cut_short", "the card is cut short"),
    ("hbt_other_device", "defines .subckt npn13G2"),
])
def test_broken_kit_fails(section, message):
    with pytest.raises(RuleError, match=re.escape(message)):
        swing_rule.rule_of_kit(KIT, section, 1, 25, 0.7)


def test_missing_corner_library_fails_on_the_command_line(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "edrix.swing_rule", "--section", "hbt_typ", "--temp", "25", "--models", str(tmp_path)],
        capture_output=True, text=True, cwd=ROOT, env=plain_environment(), timeout=60,
    )
    assert_clean_failure(done, "cornerHBT.lib does not exist")


def test_garbled_card_fails_on_the_command_line():
    done = subprocess.run(
        [sys.executable, "-m", "edrix.swing_rule", "--section", "hbt_cut_short", "--temp", "25", "--models", str(KIT)],
        capture_output=True, text=True, cwd=ROOT, env=plain_environment(), timeout=60,
    )
    assert_clean_failure(done, "the card is cut short")
    assert done.stdout == ""


def test_bad_expression_is_refused():
    with pytest.raises(RuleError, match="can't parse"):
        hbt.evaluate("7.13*(4/Nx", {"Nx": 1}, RuleError)
    with pytest.raises(RuleError, match="can't evaluate"):
        hbt.evaluate("__import__('os')", {"Nx": 1}, RuleError)


# the kit's own card

def test_kit_rex_against_hand_computation():
    # The kit's npn13G2 card: re = '7.13E+00*(4/Nx)**1*vbic_re', xre = -0.42, tnom = 27 C (300.15 K).
    # tt (hbt_typ, vbic_re = 1.0), 25 C:
    #   re = 7.13 * 4 * 1.0 = 28.52 ohm
    #   (298.15 / 300.15)^-0.42 = exp(-0.42 * ln 0.993337) = exp(-0.42 * -0.0066856) = exp(0.0028080) = 1.0028119
    #   Rex = 28.52 * 1.0028119 = 28.6002 ohm (the plan's 28.6 ohm)
    # ss (hbt_wcs, vbic_re = 1.27), 125 C:
    #   re = 7.13 * 4 * 1.27 = 36.2204 ohm
    #   (398.15 / 300.15)^-0.42 = exp(-0.42 * ln 1.326503) = exp(-0.42 * 0.2825465) = exp(-0.1186695) = 0.8881013
    #   Rex = 36.2204 * 0.8881013 = 32.1674 ohm (the plan's 32.2 ohm)
    models = swing_rule.kit_model_folder()
    typical = swing_rule.rule_of_kit(models, "hbt_typ", 1, 25, 0.7)
    slow = swing_rule.rule_of_kit(models, "hbt_wcs", 1, 125, 0.7)
    assert typical.re_ohm == pytest.approx(28.52, abs=1e-6)
    assert typical.rex_ohm == pytest.approx(28.6002, abs=1e-3)
    assert slow.re_ohm == pytest.approx(36.2204, abs=1e-6)
    assert slow.rex_ohm == pytest.approx(32.1674, abs=1e-3)

    # rule at 0.7 mA: 154.155 + 6 * 0.7 * 28.6002 = 154.155 + 120.121 = 274.276 mV (the plan's 274 mV)
    #                 205.859 + 6 * 0.7 * 32.1674 = 205.859 + 135.103 = 340.962 mV (the plan's 341 mV)
    assert typical.thermal_mv == pytest.approx(THERMAL_25, abs=1e-3)
    assert slow.thermal_mv == pytest.approx(THERMAL_125, abs=1e-3)
    assert typical.rule_mv == pytest.approx(274.276, abs=0.01)
    assert slow.rule_mv == pytest.approx(340.962, abs=0.01)


@pytest.mark.parametrize("section, vbic_re", [
    ("hbt_typ", 1.0), ("hbt_wcs", 1.27), ("hbt_bcs", 0.73),
    ("hbt_typ_mismatch", 1.0), ("hbt_wcs_mismatch", 1.27), ("hbt_bcs_mismatch", 0.73),
])
def test_kit_sections(section, vbic_re):
    rule = swing_rule.rule_of_kit(swing_rule.kit_model_folder(), section, 1, 27, 0.7)
    assert rule.vbic_re == vbic_re
    assert rule.rex_ohm == pytest.approx(28.52 * vbic_re, abs=1e-6)


# run deck

def copy_run(tmp_path, deck="run.sp", log="run.log", cells="cells.spice"):
    shutil.copytree(KIT, tmp_path / "kit")
    folder = tmp_path / "run"
    folder.mkdir()
    for name, target in ((deck, "run.sp"), (log, "run.log"), (cells, "cells.spice")):
        if name:
            shutil.copy(RUNS / name, folder / target)
    return folder


def test_section_comes_from_the_lib_line_not_the_title(tmp_path, monkeypatch):
    # run_wcs.sp says "run at tt" in its title but loads hbt_wcs, on a continued line, at 125 C
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    folder = copy_run(tmp_path, deck="run_wcs.sp")
    rule = swing_rule.rule_of_deck(folder / "run.sp", 1, 0.5)
    assert rule.section == "hbt_wcs"
    assert rule.temp_c == 125
    assert rule.rex_ohm == pytest.approx(43.960, abs=1e-3)


def test_temperature_from_signoff_when_the_deck_has_none(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    folder = copy_run(tmp_path, deck="run_no_temp.sp")
    assert swing_rule.rule_of_deck(folder / "run.sp", 1, 0.5).thermal_mv == pytest.approx(THERMAL_125, abs=1e-3)


@pytest.mark.parametrize("deck, temp, message", [
    ("run_no_hbt.sp", None, "no '.lib .../cornerHBT.lib SECTION' line"),
    ("run_no_temp.sp", None, "no .temp line and SIGNOFF_TEMP is not set"),
    ("run.sp", "125", "runs at .temp 25 but SIGNOFF_TEMP is 125"),
    ("run_two_sections.sp", None, "different sections"),
    ("run_lost_section.sp", None, "has no section hbt_nothing"),
    ("run_garbled_temp.sp", None, "'hot' is not a plain number"),
])
def test_broken_deck_fails(tmp_path, monkeypatch, deck, temp, message):
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    folder = copy_run(tmp_path, deck=deck)
    with pytest.raises(RuleError, match=re.escape(message)):
        swing_rule.rule_of_deck(folder / "run.sp", 1, 0.7)


def test_missing_deck_fails_on_the_command_line(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "edrix.swing_rule", "--deck", str(tmp_path / "run.sp")],
        capture_output=True, text=True, cwd=ROOT, env=plain_environment(), timeout=60,
    )
    assert_clean_failure(done, "run deck")


# post script on stand-in runs

def post(folder, **extra):
    environment = plain_environment(**extra)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([bench_python(), str(POST)], capture_output=True, text=True, cwd=ROOT, env=environment,
                          timeout=60)


def test_post_margins(tmp_path):
    # rule 274.155 mV (see test_stand_in_rule_at_tnom), swings 380 and 379 mV
    done = post(copy_run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["rule_mv"] == [pytest.approx(274.155, abs=1e-3)]
    assert found["ef_rule_mv"] == [pytest.approx(274.155, abs=1e-3)]
    assert found["dff_rule_mv"] == [pytest.approx(274.155, abs=1e-3)]
    assert found["margin_mv"] == [pytest.approx(105.845, abs=1e-3), pytest.approx(104.845, abs=1e-3)] * 3


def test_post_margin_just_past_the_rule_is_negative(tmp_path):
    # 274.1 - 274.155 = -0.055 mV on Y, 274.2 - 274.155 = +0.045 mV on Y_N
    done = post(copy_run(tmp_path, log="run_just_past.log"))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["margin_y_mv"] == [pytest.approx(-0.055, abs=1e-3)]
    assert found["margin_y_n_mv"] == [pytest.approx(0.045, abs=1e-3)]
    assert min(found["margin_mv"]) < 0 < max(found["margin_mv"])


def test_post_follower_margin_just_past_the_rule_is_negative(tmp_path):
    done = post(copy_run(tmp_path, log="run_ef_just_past.log"))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["ef_margin_y_mv"] == [pytest.approx(-0.055, abs=1e-3)]
    assert found["ef_margin_y_n_mv"] == [pytest.approx(0.045, abs=1e-3)]
    assert found["margin_y_mv"] == [pytest.approx(105.845, abs=1e-3)]


@pytest.mark.parametrize("log", ["run_ef_tail_rising.log", "run_ef_tail_falling.log"])
def test_post_follower_rule_takes_its_largest_source_in_either_order(tmp_path, log):
    # sources 0.5 and 0.6 mA, at the x1 clock pair's Nx = 1: 154.155 + 6 * 0.6 * 40 = 298.155 mV
    done = post(copy_run(tmp_path, log=log))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["ef_rule_mv"] == [pytest.approx(298.155, abs=1e-3)]
    assert found["rule_mv"] == [pytest.approx(274.155, abs=1e-3)]


def test_post_flip_flop_margin_just_past_the_rule_is_negative(tmp_path):
    done = post(copy_run(tmp_path, log="run_dff_just_past.log"))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["dff_margin_y_mv"] == [pytest.approx(-0.055, abs=1e-3)]
    assert found["dff_margin_y_n_mv"] == [pytest.approx(0.045, abs=1e-3)]
    assert found["margin_y_mv"] == [pytest.approx(105.845, abs=1e-3)]


def test_post_master_margin_just_past_the_rule_is_negative(tmp_path):
    # the master's outputs against the slave data pair's rule, 274.155 mV, in their own row
    done = post(copy_run(tmp_path, log="run_master_just_past.log"))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["master_rule_mv"] == [pytest.approx(274.155, abs=1e-3)]
    assert found["master_margin_mv"] == [pytest.approx(-0.055, abs=1e-3), pytest.approx(0.045, abs=1e-3)]
    assert found["margin_mv"] == [pytest.approx(105.845, abs=1e-3), pytest.approx(104.845, abs=1e-3)] * 3


@pytest.mark.parametrize("log", ["run_dff_tail_rising.log", "run_dff_tail_falling.log"])
def test_post_flip_flop_rule_takes_its_largest_tail_in_either_order(tmp_path, log):
    # tails of 0.5, 0.55 and 0.6 mA in either order: 154.155 + 6 * 0.6 * 40 = 298.155 mV
    done = post(copy_run(tmp_path, log=log))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["dff_rule_mv"] == [pytest.approx(298.155, abs=1e-3)]
    assert found["rule_mv"] == [pytest.approx(274.155, abs=1e-3)]


@pytest.mark.parametrize("log", ["run_tail_rising.log", "run_tail_falling.log"])
def test_post_rule_takes_the_larger_tail_in_either_order(tmp_path, log):
    # tails 0.5 and 0.6 mA: 154.155 + 6 * 0.6 * 40 = 298.155 mV
    done = post(copy_run(tmp_path, log=log))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["rule_mv"] == [pytest.approx(298.155, abs=1e-3)]


def test_post_reads_nx_of_the_pair(tmp_path):
    # Nx = 2: Rex = 20 ohm, 154.155 + 6 * 0.5 * 20 = 214.155 mV
    done = post(copy_run(tmp_path, cells="cells_nx2.spice"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["rule_mv"] == [pytest.approx(214.155, abs=1e-3)]


@pytest.mark.parametrize("pieces, message", [
    ({"log": "run_missing_swing.log"}, "prints swing_y_n_mv 0 times, not 1"),
    ({"log": "run_one_tail.log"}, "prints tail_ma 1 times, not 2"),
    ({"log": "run_nan.log"}, "'swing_y_mv = nan' is not a finite number"),
    ({"log": "run_empty.log"}, "prints tail_ma 0 times"),
    ({"log": "run_ef_missing_swing.log"}, "prints ef_swing_y_n_mv 0 times, not 1"),
    ({"log": "run_ef_three_tails.log"}, "prints ef_tail_ma 3 times, not 4"),
    ({"log": None}, "simulator output"),
    ({"cells": None}, "cell netlist"),
    ({"deck": None}, "run deck"),
    ({"deck": "run_no_hbt.sp"}, "cornerHBT.lib SECTION"),
    ({"cells": "cells_no_pair.spice"}, "has no xq_a_n in cml_buf_1"),
    ({"cells": "cells_unequal_nx.spice"}, "unequal Nx"),
    ({"cells": "cells_garbled_nx.spice"}, "can't read Nx of Xq_a_n"),
    ({"log": "run_dff_missing_swing.log"}, "prints dff_swing_q_n_mv 0 times, not 1"),
    ({"cells": "cells_dff_no_pair.spice"}, "has no xslave_q_data_n in cml_dff_1"),
    ({"log": "run_master_missing_swing.log"}, "prints master_swing_stored_n_mv 0 times, not 1"),
])
def test_post_fails_cleanly(tmp_path, pieces, message):
    assert_clean_failure(post(copy_run(tmp_path, **pieces)), message)


def test_post_without_a_run_folder_fails():
    assert_clean_failure(post(None), "SIGNOFF_DIR is not set")


# the bench in ngspice, on the schematic netlists

def kit_models():
    return swing_rule.kit_model_folder()


def simulate(tmp_path, buffer_netlist):
    """The swing bench and its post script at tt, 3.3 V, 25 C, laid out as signoff lays out a run."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    osdi = kit_models().parents[1] / "ngspice" / "osdi" / "r3_cmc.osdi"
    assert osdi.is_file(), f"{osdi} is missing"
    models = kit_models()

    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    (folder / "cells.spice").write_text("\n".join([buffer_netlist, *((ROOT / "netlist" / f"{cell}.spice").read_text()
                                                                     for cell in ("cml_ef_1", "cml_dff_1", "cml_bias"))]))
    body = BENCH.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text("\n".join([
        "* run at tt, 3.3 V, 25 C",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        ".option seed=1 rshunt=1e12",
        ".temp 25",
        ".param vdd=3.3",
        ".include cells.spice",
        body,
    ]))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=plain_environment(OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(run.stdout + run.stderr)
    failed = re.search(r"^\s*error\b|interrupted due to error|simulation\(s\) aborted", run.stdout + run.stderr,
                       re.MULTILINE | re.IGNORECASE)
    assert run.returncode == 0 and not failed, run.stdout[-3000:] + run.stderr[-3000:]

    done = post(folder)
    assert done.returncode == 0, done.stderr
    return figures(run.stdout) | figures(done.stdout)


def hand_load_resistance(w_um, l_um):
    return kit_files.rppd_ohm(kit_models(), w_um, l_um)


def test_swing_against_io_rl(tmp_path):
    netlist = (ROOT / "netlist" / "cml_buf_1.spice").read_text()
    assert re.search(r"^Xr_load Y VCC VEE rppd w=3u l=6.03u$", netlist, re.MULTILINE)
    assert re.search(r"^Xr_load_n Y_N VCC VEE rppd w=3u l=6.03u$", netlist, re.MULTILINE)
    found = simulate(tmp_path, netlist)

    # RL = rsh * L / (W + 0.006 um) + 2 * rzspec / W, with rsh_rppd = 260 ohm/sq (res_typ)
    #      and rzspec = 35e-6 ohm m (resistors_mod.lib):
    #    = 260 * 6.03 / 3.006 + 2 * 35e-6 / 3e-6 = 521.557 + 2 * 11.667 = 544.890 ohm
    # Io = 0.6999 mA gives Io * RL = 381.4 mV. The switching transistor's base current takes
    # 1 / beta of Io (about 0.36 %), so the bench should read some 380 mV, and 1 % separates the two.
    load = hand_load_resistance(3.0, 6.03)
    assert load == pytest.approx(544.890, abs=0.01)
    tail_high, tail_low = found["tail_ma"]
    assert tail_high == pytest.approx(0.7, rel=0.02)
    assert found["swing_y_mv"][0] == pytest.approx(tail_low * load, rel=0.01)
    assert found["swing_y_n_mv"][0] == pytest.approx(tail_high * load, rel=0.01)
    assert found["swing_mv"][:2] == [found["swing_y_mv"][0], found["swing_y_n_mv"][0]]
    assert found["tail_error_pct"][0] == pytest.approx(100 * (tail_high - 0.7) / 0.7, abs=1e-3)

    # the @-probe against emitter current less base current, from the two sense sources
    assert found["tail_high_ma"][0] == pytest.approx(found["tail_kcl_high_ma"][0], rel=1e-4)
    assert found["tail_low_ma"][0] == pytest.approx(found["tail_kcl_low_ma"][0], rel=1e-4)

    # margin = swing - rule, the rule at tt, 25 C and the larger tail
    rule = 154.155 + 6 * max(tail_high, tail_low) * 28.6002
    assert found["rule_mv"] == [pytest.approx(rule, abs=0.01)]
    assert found["margin_mv"][0] == pytest.approx(found["swing_y_mv"][0] - rule, abs=0.01)

    # the flip-flop's Q swings by its slave's tail through the same 544.89 ohm load
    slave_tails = found["dff_tail_ma"][1::2]
    assert found["dff_swing_q_mv"][0] == pytest.approx(slave_tails[1] * load, rel=0.01)
    assert found["dff_swing_q_n_mv"][0] == pytest.approx(slave_tails[0] * load, rel=0.01)

    # and its master by the master's tail through 260 * 5.57 / 3.006 + 2 * 35 / 3 = 505.10 ohm
    master_load = hand_load_resistance(3.0, 5.57)
    assert master_load == pytest.approx(505.10, abs=0.01)
    master_tails = found["dff_tail_ma"][0::2]
    assert found["master_swing_stored_mv"][0] == pytest.approx(master_tails[1] * master_load, rel=0.01)
    assert found["master_swing_stored_n_mv"][0] == pytest.approx(master_tails[0] * master_load, rel=0.01)
    assert found["master_margin_mv"][0] == pytest.approx(found["master_swing_stored_mv"][0] - found["dff_rule_mv"][0],
                                                         abs=0.01)


@pytest.mark.parametrize("longer, shorter", [("Y", "Y_N"), ("Y_N", "Y")])
def test_balance_in_both_orders(tmp_path, longer, shorter):
    netlist = (ROOT / "netlist" / "cml_buf_1.spice").read_text()
    device = f"Xr_load {longer} " if longer == "Y" else f"Xr_load_n {longer} "
    line = next(line for line in netlist.splitlines() if line.startswith(device))
    netlist = netlist.replace(line, line.replace("l=6.03u", "l=7.236u"))
    found = simulate(tmp_path, netlist)

    # 1.206 um more of 3 um rppd: 260 * 1.206 / 3.006 = 104.31 ohm, times 0.7 mA = 73.0 mV
    swings = {"Y": found["swing_y_mv"][0], "Y_N": found["swing_y_n_mv"][0]}
    step = hand_load_resistance(3.0, 7.236) - hand_load_resistance(3.0, 6.03)
    assert step == pytest.approx(104.31, abs=0.01)
    assert swings[longer] - swings[shorter] == pytest.approx(max(found["tail_ma"]) * step, rel=0.02)
    assert found["buf_balance_mv"] == [pytest.approx(abs(swings["Y"] - swings["Y_N"]), abs=1e-3)]
    assert found["balance_mv"][0] == found["buf_balance_mv"][0] > 10
