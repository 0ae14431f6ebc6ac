import cmath
import math
import os
import re
import subprocess
from pathlib import Path

import kit_files
import pytest

ROOT = Path(__file__).parents[1]
RINGING = ROOT / "benches" / "cml_ef_ringing.sp"
TERMINATION = ROOT / "benches" / "cml_term.sp"
CASES = Path(__file__).parent / "cases" / "ringing"


def printed(log, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)]


def ngspice(folder, deck):
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    return done.stdout + done.stderr


def with_header(bench, *lines):
    text = bench.read_text() if isinstance(bench, Path) else bench
    title, *body = text.splitlines()
    return "\n".join([title, *lines, *body]) + "\n"


# ringing bench on made-up cells

def overshoot_pct(zeta, omega, ramp):
    """Overshoot of a second-order low pass to a straight ramp of the given length, in per cent."""
    damped = omega * math.sqrt(1 - zeta ** 2)
    step = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    return 100 * step * math.sin(damped * ramp / 2) / (damped * ramp / 2)


def test_ringing_reads_a_known_second_order_follower(tmp_path):
    # known_ringing.spice: R = 141.42 ohm, L = 2 nH, C = 100 fF with one clock pair and 175 fF with four,
    # zeta = (R / 2) sqrt(C / L), driven by the source's 10 ps ramps through two ideal buffers
    log = ngspice(tmp_path, with_header(RINGING, ".param vdd=3.3", f".include {CASES / 'known_ringing.spice'}"))
    one = overshoot_pct(70.71 * math.sqrt(100e-15 / 2e-9), 1 / math.sqrt(2e-9 * 100e-15), 10e-12)
    four = overshoot_pct(70.71 * math.sqrt(175e-15 / 2e-9), 1 / math.sqrt(2e-9 * 175e-15), 10e-12)
    assert one == pytest.approx(16.05, abs=0.01)
    assert four == pytest.approx(6.22, abs=0.01)

    # A rise window swapped with the fall window would read 0 % here, and a share of half the swing 32 %.
    assert printed(log, "one_rise_pct") == pytest.approx([one], abs=0.3)
    assert printed(log, "one_fall_pct") == pytest.approx([one], abs=0.3)
    assert printed(log, "four_rise_pct") == pytest.approx([four], abs=0.3)
    assert printed(log, "four_fall_pct") == pytest.approx([four], abs=0.3)
    assert len(printed(log, "overshoot_pct")) == 4
    assert max(printed(log, "overshoot_pct")) > 15

    assert printed(log, "one_swing_mv") == pytest.approx([380], abs=0.5)
    assert printed(log, "level_shift_mv") == pytest.approx([900], abs=0.5)
    # each made-up base is 25 fF, and the charge is taken over the swing with the base current left out
    assert printed(log, "clock_pair_ff") == pytest.approx([25.0], abs=0.2)


def test_ringing_of_a_stuck_follower_prints_no_figure(tmp_path):
    log = ngspice(tmp_path, with_header(RINGING, ".param vdd=3.3", f".include {CASES / 'stuck_output.spice'}"))
    assert re.search(r"meas tran middle_time .* failed", log)
    assert re.search(r"^Error", log, re.MULTILINE)
    assert not re.search(r"^overshoot_pct = \S", log, re.MULTILINE)


# kit models at tt

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the IHP SG13G2 models cannot be found")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerRES.lib").is_file():
        pytest.fail(f"no IHP SG13G2 models under {models}")
    return models


def typical_header(folder, cells):
    models = kit_models()
    osdi = models.parent / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in sorted(osdi.glob("*.osdi"))))
    lines = [f".lib {models / name} {section}" for name, section in
             (("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"))]
    lines += [".option rshunt=1e12", ".temp 25", ".param vdd=3.3"]
    lines += [f".include {ROOT / 'netlist' / (cell + '.spice')}" for cell in cells]
    return lines


def test_termination_against_sheet_resistance_and_plate_area(tmp_path):
    netlist = (ROOT / "netlist" / "cml_term_100.spice").read_text()
    assert "Xr_p P CT VEE rppd w=10u l=1.655u" in netlist
    assert "Xc_tap CT VEE cap_cmim w=40u l=20u" in netlist
    log = ngspice(tmp_path, with_header(TERMINATION, *typical_header(tmp_path, ["cml_term_100"])))

    # each half: 260 * 1.655 / 10.006 + 2 * 35e-6 / 10e-6 = 43.00 + 7.00 = 50.00 ohm; a missing head
    # term reads 43 ohm, and a length taken as width 2.9 kohm
    half = kit_files.rppd_ohm(kit_models(), 10.0, 1.655)
    assert half == pytest.approx(50.003, abs=0.01)
    assert printed(log, "half_p_ohm") == pytest.approx([half], rel=0.005)
    assert printed(log, "half_n_ohm") == pytest.approx([half], rel=0.005)
    assert printed(log, "resistance_ohm") == pytest.approx([2 * half], rel=0.005)

    # common mode: both halves in parallel, then the capacitor's 55 mohm and its reactance at 10 GHz,
    # 1.2048 pF (1.5 fF/um2 over 800 um2 and 40 aF/um over 120 um of edge): |25.00 + 0.055 - 13.21j| = 28.34
    capacitance, series = kit_files.cmim_farad(kit_models(), 40.0, 20.0)
    assert capacitance == pytest.approx(1.2048e-12, rel=1e-4)
    impedance = half / 2 + series + 1 / (2j * math.pi * 10e9 * capacitance)
    assert abs(impedance) == pytest.approx(28.33, abs=0.01)
    assert printed(log, "common_mode_ohm") == pytest.approx([abs(impedance)], rel=0.005)
    assert printed(log, "common_mode_deg") == pytest.approx([math.degrees(cmath.phase(impedance))], abs=0.5)


def test_termination_without_its_capacitor_misses_the_common_mode_row(tmp_path):
    netlist = (ROOT / "netlist" / "cml_term_100.spice").read_text()
    (tmp_path / "open_tap.spice").write_text("\n".join(line for line in netlist.splitlines()
                                                       if not line.startswith("Xc_tap")) + "\n")
    log = ngspice(tmp_path, with_header(TERMINATION, *typical_header(tmp_path, []),
                                        f".include {tmp_path / 'open_tap.spice'}"))
    assert printed(log, "resistance_ohm") == pytest.approx([100.0], rel=0.005)
    assert printed(log, "common_mode_ohm")[0] > 1e3


def test_termination_bench_without_the_cell_fails(tmp_path):
    log = ngspice(tmp_path, with_header(TERMINATION, *typical_header(tmp_path, [])))
    assert re.search(r"unknown subckt|Unknown subckt|could not find", log, re.IGNORECASE)
    assert not re.search(r"^resistance_ohm = \S", log, re.MULTILINE)


# level shift of cml_ef_1 against the model's Vbe

LEVEL_DECK = """cml_ef_1 with A high, and a lone npn13G2 at the follower's emitter current
vcc vcc 0 {vdd}
xbias vb vcc 0 cml_bias
va a 0 {vdd}
van a_n 0 {vdd - 0.38}
xef a a_n y y_n vb vcc 0 cml_ef_1
.control
set num_threads=1
op
let shift_mv = 1000 * (v(vcc) - v(y))
let follower_ma = 1000 * @q.xef.xq_follower.qnpn13g2[ie]
echo shift_mv = $&shift_mv
echo follower_ma = $&follower_ma
.endc
.end
"""

LONE_DECK = """npn13G2 with base and collector at VCC, its emitter drawn at a fixed current
vcc vcc 0 {vdd}
xq vcc vcc e 0 npn13G2 Nx=1
ie e 0 CURRENTm
.control
set num_threads=1
op
let vbe_mv = 1000 * (v(vcc) - v(e))
echo vbe_mv = $&vbe_mv
.endc
.end
"""


def test_follower_shift_is_the_models_vbe_at_its_current(tmp_path):
    log = ngspice(tmp_path, with_header(LEVEL_DECK, *typical_header(tmp_path, ["cml_bias", "cml_ef_1"])))
    shift, = printed(log, "shift_mv")
    current, = printed(log, "follower_ma")
    # the follower carries its source's 0.7 mA; a current taken per side twice would read 1.4 mA
    assert abs(current) == pytest.approx(0.7, rel=0.03)

    lone = LONE_DECK.replace("CURRENT", f"{abs(current):.6g}")
    log = ngspice(tmp_path, with_header(lone, *typical_header(tmp_path, [])))
    vbe, = printed(log, "vbe_mv")
    # the same device at the same current and Vce, so the two agree to a fraction of a millivolt
    assert 800 < vbe < 900
    assert shift == pytest.approx(vbe, abs=0.5)
