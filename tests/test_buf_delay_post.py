import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from edrix import time_constant

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "buf_delay_post"
POST = ROOT / "benches" / "cml_buf_delay_post.py"
LIMITS = ROOT / "signoff" / "cml.limits.toml"


def bench_python():
    # signoff runs bench scripts with the plain python3, stdlib only
    python = shutil.which("python3")
    assert python, "python3 is not on PATH"
    return python


def stand_in(tmp_path, deck="run.sp", log="run_log.txt", cells="cells.spice"):
    """A run folder as signoff leaves it, beside the made-up kit that its deck names."""
    shutil.copytree(CASES / "kit", tmp_path / "kit")
    folder = tmp_path / "run"
    folder.mkdir()
    for name, target in ((deck, "run.sp"), (log, "run.log"), (cells, "cells.spice")):
        if name:
            shutil.copy(CASES / "run" / name, folder / target)
    return folder


def post(folder, **extra):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "3.135", "SIGNOFF_TEMP": "125"}
    environment |= extra
    for name in [name for name, value in environment.items() if value is None]:
        del environment[name]
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([bench_python(), str(POST)], capture_output=True, text=True, cwd=ROOT, env=environment,
                          timeout=60)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        assert match, f"unexpected line '{line}'"
        found[match.group(1)] = float(match.group(2))
    return found


# stand-in card (kit/sg13g2_hbt_mod.lib), grading 0, so each capacitance is its zero-bias value
#   hbt_wcs: Cje 2 * 1.5 = 3 fF, Ccbi 0.5 fF, Ccbx 1 + 0.5 = 1.5 fF, Rbb (40 + 60) * 2 = 200 ohm, tau_f 0.2 ps
#   Io 0.7 mA and dV 380 mV, so dV/Io = 542.857 ohm, and N = 1
#   wiring of cml_buf_1 in cells.spice, Y side: Y-VEE 1 + 2 * (Y-Y_N 0.1) + 4 * (A_N-Y 0.1) + A-VEE 0.5
#                                              = 2.1 fF, and the Y_N side is its mirror
#   Cje*Rbb                  3f * 200                       = 0.600000 ps
#   Ccbi*Rbb                 0.5f * 200                     = 0.100000 ps
#   N*tau_f                  0.2p                           = 0.200000 ps
#   Rbb*Io*tau_f/dV          200 * 0.7m * 0.2p / 0.38       = 0.073684 ps
#   (2N+2)*(Ccbx+Ccbi)*dV/Io 4 * 2f * 542.857               = 4.342857 ps
#   N*Cje*dV/Io              3f * 542.857                   = 1.628571 ps
#   wiring*dV/Io             2.1f * 542.857                 = 1.140000 ps
#   2T_gate = 8.085113 ps, so T_gate = 4.042556 ps
#   run_log.txt: rise 7.9 ps, fall 8.3 ps, mean 8.1 ps, so the ratio is 4.042556 / 8.1 = 0.49908
#   collector-substrate 3 fF * 542.857 / 2 = 0.814286 ps
# hbt_typ: Cje 2 fF and Rbb 100 ohm,
#   0.2 + 0.05 + 0.2 + 0.036842 + 4.342857 + 1.085714 + 1.14 = 7.055413 ps, T_gate = 3.527707 ps

def test_estimate_matches_the_hand_calculation(tmp_path):
    done = post(stand_in(tmp_path))

    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["tgate_ps"] == pytest.approx(4.042556, abs=0.001)
    assert found["tgate_ratio"] == pytest.approx(0.49908, abs=0.0001)
    assert found["tgate_substrate_ps"] == pytest.approx(0.814286, abs=0.001)


def test_section_comes_from_the_run_deck_not_the_corner(tmp_path):
    # run_typ.sp's title and SIGNOFF_CORNER both say ss, but it loads hbt_typ
    done = post(stand_in(tmp_path, deck="run_typ.sp"))

    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["tgate_ps"] == pytest.approx(3.527707, abs=0.001)
    assert found["tgate_ratio"] == pytest.approx(3.527707 / 8.1, abs=0.0001)


def test_nx_comes_from_the_pair_in_the_run_cells(tmp_path):
    # Nx = 2: Cje 6 fF, Ccbi 1 fF, Ccbx 1 + 1 = 2 fF, Rbb 100 ohm, at hbt_wcs
    #   0.6 + 0.1 + 0.2 + 0.036842 + 4 * 3f * 542.857 (6.514286) + 6f * 542.857 (3.257143) + 1.14
    #   = 11.848271 ps, T_gate = 5.924135 ps
    done = post(stand_in(tmp_path, cells="cells_nx2.spice"))

    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["tgate_ps"] == pytest.approx(5.924135, abs=0.001)


def test_kit_run_matches_the_time_constant_tool(tmp_path, capsys):
    # a run at ss on the kit's own card and the extracted cml_buf_1 must print what
    # python -m edrix.time_constant --corner ss prints for the same netlist
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    extracted = ROOT / "build" / "extracted" / "cml_buf_1.spice"
    folder = tmp_path / "run"
    folder.mkdir()
    deck = (CASES / "run" / "run.sp").read_text().replace("../kit/cornerHBT.lib", str(models / "cornerHBT.lib"))
    (folder / "run.sp").write_text(deck)
    shutil.copy(CASES / "run" / "run_log.txt", folder / "run.log")
    shutil.copy(extracted, folder / "cells.spice")

    done = post(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)

    assert time_constant.main(["--corner", "ss", "--simulated-ps", "8.1", "--extracted", str(extracted),
                               "--limits", str(LIMITS)]) == 0
    tool = dict(re.findall(r"^(estimate_ps|ratio) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert found["tgate_ps"] == pytest.approx(float(tool["estimate_ps"]), abs=0.0005)
    assert found["tgate_ratio"] == pytest.approx(float(tool["ratio"]), abs=0.0005)
    # the kit's figure at ss is about 4.2 ps (see the tool's terms); a factor of 2 either way is far off
    assert 3.5 < found["tgate_ps"] < 5.0


# inputs that must stop the script

def assert_clean_failure(done, message):
    assert done.returncode != 0, done.stdout
    assert message in done.stderr
    assert "Traceback" not in done.stderr
    assert "tgate" not in done.stdout


@pytest.mark.parametrize("pieces, message", [
    ({"log": None}, "simulator output"),
    ({"log": "run_log_one_edge.txt"}, "prints buf_delay_ps 1 times, not 2"),
    ({"log": "run_log_empty.txt"}, "prints buf_delay_ps 0 times, not 2"),
    ({"log": "run_log_nan.txt"}, "'buf_delay_ps = nan' is not a positive delay"),
    ({"log": "run_log_zero.txt"}, "'buf_delay_ps = 0' is not a positive delay"),
    ({"log": "run_log_garbled.txt"}, "'buf_delay_ps = 7.9ps' is not a number"),
    ({"deck": None}, "run deck"),
    ({"deck": "run_no_hbt.sp"}, "no '.lib .../cornerHBT.lib SECTION' line"),
    ({"deck": "run_lost_section.sp"}, "has no section hbt_nothing"),
    ({"deck": "run_no_cjep.sp"}, "has no parameter cjep"),
    ({"cells": None}, "cell netlist"),
    ({"cells": "cells_no_wiring.spice"}, "no wiring capacitors in cml_buf_1"),
    ({"cells": "cells_garbled_wiring.spice"}, "cannot read the capacitor 'Cw4 Y Y_N 0.1f m=2'"),
])
def test_broken_run_fails(tmp_path, pieces, message):
    assert_clean_failure(post(stand_in(tmp_path, **pieces)), message)


def test_missing_model_file_fails(tmp_path):
    folder = stand_in(tmp_path)
    (tmp_path / "kit" / "sg13g2_hbt_mod.lib").unlink()
    assert_clean_failure(post(folder), "sg13g2_hbt_mod.lib")


def test_no_run_folder_fails():
    assert_clean_failure(post(None), "SIGNOFF_DIR is not set")


def test_no_supply_fails(tmp_path):
    assert_clean_failure(post(stand_in(tmp_path), SIGNOFF_VDD=None), "SIGNOFF_VDD is not set")


def test_temperature_that_disagrees_fails(tmp_path):
    assert_clean_failure(post(stand_in(tmp_path), SIGNOFF_TEMP="25"), "runs at .temp 125 but SIGNOFF_TEMP is 25")
