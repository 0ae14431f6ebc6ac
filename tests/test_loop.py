import cmath
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).parents[1] / "benches" / "cml_bias_loop.py"
CASES = Path(__file__).parent / "cases" / "loop"

spec = importlib.util.spec_from_file_location("cml_bias_loop", BENCH)
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

# The stand-in loop of two_pole.spice, broken at the follower's emitter:
#   T(s) = gm * rgate / (1 + s rgate cgate) * rload / (rout + rload) / (1 + s crail (rout || rload))
# so T0 = gm rgate rload / (rout + rload), w1 = 1 / (rgate cgate) and w2 = 1 / (crail (rout || rload)).
# At the crossover |T| = 1, and PM = 180 - atan(wc / w1) - atan(wc / w2).
#
# Gate pole first: rout = rload = 50 ohm, so the divider is 1/2 and rout || rload = 25 ohm.
#   rgate = 10k, cgate = 5p: w1 = 2e7 rad/s
#   2 pF: w2 = 1 / (2p * 25) = 2e10 rad/s. We want wc = w2, so T0 = sqrt((1 + 1000^2) * 2) = 1414.21,
#         gm = 1414.21 / (10k / 2) = 0.28284 S, PM = 180 - atan(1000) - atan(1) = 180 - 89.943 - 45 = 45.06 deg
#   0.3 pF: w2 = 1.333e11 rad/s. With wc >> w1, |T| = 1 gives x sqrt(1 + x^2) = T0 w1 / w2 = 0.21213
#         for x = wc / w2, so x = 0.2077, wc = 2.769e10 rad/s, PM = 180 - 89.959 - 11.74 = 78.31 deg
GATE_FIRST = {"rout": 50, "rload": 50, "rgate": 10e3, "cgate": 5e-12, "gm": 0.28284}
#
# Rail pole first: rout = rload = 20k, so rout || rload = 10k, and a fast gate, rgate = 1k, cgate = 0.1p: w1 = 1e10 rad/s
#   0.3 pF: w2 = 3.333e8 rad/s. We want wc = w1, so T0 = sqrt(2 * (1 + 30^2)) = 42.450, gm = 42.450 / 500 = 0.0849 S,
#         PM = 180 - atan(1) - atan(30) = 180 - 45 - 88.091 = 46.91 deg
#   2 pF: w2 = 5e7 rad/s. x sqrt(1 + x^2) = T0 w2 / w1 = 0.21225 for x = wc / w1, so x = 0.2078,
#         wc = 2.078e9 rad/s, PM = 180 - atan(41.55) - atan(0.2078) = 180 - 88.621 - 11.74 = 79.64 deg
RAIL_FIRST = {"rout": 20e3, "rload": 20e3, "rgate": 1e3, "cgate": 0.1e-12, "gm": 0.0849}
#
# Just past the limit: the gate-first loop with gm = 0.29 S, so T0 = 1450.
#   2 pF: x sqrt(1 + x^2) = 1450 * 2e7 / 2e10 = 1.45, x^2 = (-1 + sqrt(1 + 4 * 1.45^2)) / 2 = 1.0338, x = 1.0168,
#         wc = 2.034e10 rad/s, PM = 180 - (90 - atan(2e7 / 2.034e10)) - atan(1.0168) = 180 - 89.944 - 45.48 = 44.58 deg
JUST_PAST = GATE_FIRST | {"gm": 0.29}


def write_header(folder, values):
    parameters = " ".join(f"{name}={value:g}" for name, value in values.items())
    header = folder / "header.spice"
    header.write_text(f".temp 25\n.param vdd=3\n.param {parameters}\n.include \"{CASES / 'stand_ins.spice'}\"\n")
    return header


def run_bench(folder, netlist, values=GATE_FIRST, header=None, options=()):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    header = header or write_header(folder, values)
    command = [sys.executable, str(BENCH), "--netlist", str(netlist), "--header", str(header), "--dir", str(folder), *options]
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines())}


# margin of an analytic loop

def test_gate_pole_first(tmp_path):
    found = figures(run_bench(tmp_path, CASES / "two_pole.spice", GATE_FIRST))
    assert found["phase_margin_2p_deg"] == pytest.approx(45.06, abs=1)
    assert found["phase_margin_300f_deg"] == pytest.approx(78.31, abs=1)
    assert found["crossover_2p_mhz"] == pytest.approx(2e10 / (2 * math.pi) / 1e6, rel=0.02)
    assert found["crossover_300f_mhz"] == pytest.approx(2.769e10 / (2 * math.pi) / 1e6, rel=0.02)


def test_emitter_on_a_piece_of_vb(tmp_path):
    found = figures(run_bench(tmp_path, CASES / "two_pole_piece.spice", GATE_FIRST))
    assert found["phase_margin_2p_deg"] == pytest.approx(45.06, abs=1)
    assert "loop_emitter VB__n1" in (tmp_path / "loop_cells.spice").read_text()


def test_margin_of_numbers():
    w1, w2, gain = 2e7, 2e10, 1414.21
    gains = [(frequency, gain / ((1 + 2j * math.pi * frequency / w1) * (1 + 2j * math.pi * frequency / w2)))
             for frequency in (10 ** (3 + index / 40) for index in range(321))]
    margin, crossover = loop.phase_margin(gains)
    assert margin == pytest.approx(45.06, abs=0.2)
    assert crossover == pytest.approx(w2 / (2 * math.pi), rel=0.01)


def test_double_injection_recovers_the_loop():
    # a driver of gain -A and output impedance zs into a load zl: T = A zl / (zs + zl)
    gain, source, load = 40 * cmath.exp(-1j), 30 + 5j, 70 - 20j
    returned = 1 / (1 + gain + source / load)
    voltage_run = [(1e6, returned - 1, returned, 0)]
    ratio = (gain + 1) * load / source
    current_run = [(1e6, 0, 0, ratio / (1 + ratio))]
    [(_, found)] = loop.loop_gain(voltage_run, current_run)
    assert found == pytest.approx(gain * load / (source + load))


# the smaller of the two rail capacitances

@pytest.mark.parametrize("values, worse, expected", [(GATE_FIRST, "2p", 45.06), (RAIL_FIRST, "300f", 46.91)])
def test_smaller_of_two(tmp_path, values, worse, expected):
    found = figures(run_bench(tmp_path, CASES / "two_pole.spice", values))
    assert found[f"phase_margin_{worse}_deg"] == pytest.approx(expected, abs=1)
    assert found["phase_margin_deg"] == min(found["phase_margin_300f_deg"], found["phase_margin_2p_deg"])
    assert found["phase_margin_deg"] == found[f"phase_margin_{worse}_deg"]


@pytest.mark.parametrize("margins, name", [({"300f": (50, 1e9), "2p": (60, 1e9)}, "300f"), ({"300f": (60, 1e9), "2p": (50, 1e9)}, "2p")])
def test_smaller_pick(margins, name):
    assert loop.smaller(margins) == (name, (50, 1e9))


def test_just_past_the_limit(tmp_path):
    found = figures(run_bench(tmp_path, CASES / "two_pole.spice", JUST_PAST))
    assert found["phase_margin_deg"] == pytest.approx(44.58, abs=0.3)
    assert found["phase_margin_deg"] < 45


# failures

def test_missing_netlist(tmp_path):
    done = run_bench(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "phase_margin" not in done.stdout


@pytest.mark.parametrize("case, says", [
    ("no_follower.spice", "found none"),
    ("two_followers.spice", "found Xq_follower, Xq_spare"),
    ("unreadable.spice", "can't read 'Gamp"),
])
def test_netlist_without_one_follower(tmp_path, case, says):
    done = run_bench(tmp_path, CASES / case)
    assert done.returncode != 0
    assert says in done.stderr
    assert done.stdout == ""


def test_netlist_without_tails(tmp_path):
    text = (CASES / "two_pole.spice").read_text()
    (tmp_path / "bias_only.spice").write_text(text[: text.index("* tails")])
    done = run_bench(tmp_path, tmp_path / "bias_only.spice")
    assert done.returncode != 0
    assert "holds no subckt cml_buf_1" in done.stderr


@pytest.mark.parametrize("values, extra, says", [
    ({name: value for name, value in GATE_FIRST.items() if name != "gm"}, "", "Undefined parameter [gm]"),
    (GATE_FIRST, ".bogus\n", "Error on line"),
])
def test_ngspice_error(tmp_path, values, extra, says):
    header = write_header(tmp_path, values)
    header.write_text(header.read_text() + extra)
    done = run_bench(tmp_path, CASES / "two_pole.spice", header=header)
    assert done.returncode != 0
    assert f"ngspice: {says}" in done.stderr
    assert done.stdout == ""


def test_no_crossover(tmp_path):
    done = run_bench(tmp_path, CASES / "two_pole.spice", GATE_FIRST | {"gm": 1e-4})
    assert done.returncode != 0
    assert "no crossover" in done.stderr


def test_positive_feedback(tmp_path):
    done = run_bench(tmp_path, CASES / "two_pole.spice", GATE_FIRST | {"gm": -0.28284})
    assert done.returncode != 0
    assert "not negative feedback" in done.stderr


def test_gain_above_one_at_the_top():
    gains = [(frequency, 1e5 / (1 + 1j * frequency / 1e6)) for frequency in (1e3, 1e6, 1e9)]
    with pytest.raises(loop.LoopError, match="still"):
        loop.phase_margin(gains)


def test_three_crossings_take_the_worst():
    # |T| crosses 1 three times, with about 88, 60 and 45 degrees of margin, the last at 10^7.5 Hz
    points = [(1e3, 10, 0), (1e6, 0.5, -120), (1e7, 2, -120), (1e8, 0.5, -150), (1e9, 0.01, -170)]
    gains = [(frequency, size * cmath.exp(1j * math.radians(phase))) for frequency, size, phase in points]
    margin, crossover = loop.phase_margin(gains)
    assert margin == pytest.approx(45)
    assert crossover == pytest.approx(10 ** 7.5)


@pytest.mark.parametrize("damage", ["truncated", "word", "names"])
def test_garbled_ngspice_output(tmp_path, damage):
    text = (CASES / "garbled.txt").read_text()
    if damage == "word":
        text = text.replace("-3.9462838\n", "-3.9462838e-07 -1.9861335e-05\n").replace("9.96067682e-01", "9.96O67682e-01")
    elif damage == "names":
        text = text.replace("-3.9462838\n", "-3.9462838e-07 -1.9861335e-05\n").replace("v(vb)  ", "v(vx)  ")
    (tmp_path / "table.txt").write_text(text)
    with pytest.raises(loop.LoopError):
        loop.ac_table(tmp_path / "table.txt", ["v(loop_emitter)", "v(vb)", "i(vprobe)"])


# the step response

@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_overshoot_gives_damping(damping):
    overshoot = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert loop.damping_of(overshoot) == pytest.approx(damping)


def test_damping_gives_margin():
    # the two-pole loop with zeta = 0.5 has a margin of atan(1 / 0.786) = 51.8 deg
    assert loop.margin_of(0.5) == pytest.approx(51.83, abs=0.05)


def test_overshoot_of_a_ringing_droop():
    # VB droops 5 mV below a final value 1 mV under its start, and rings back as a second-order step response
    damping, natural = 0.4, 2 * math.pi * 1e9
    decay, ringing = damping * natural, natural * math.sqrt(1 - damping ** 2)
    samples = [(0.0, 1.0)]
    for time in (step * 1e-12 for step in range(1, 20000)):
        swing = math.exp(-decay * time) * (math.cos(ringing * time) + decay / ringing * math.sin(ringing * time))
        samples.append((time, 1.0 - 1e-3 - 5e-3 * swing))
    overshoot = loop.overshoot_of(samples, 1.0 - 1e-3, 0.5e-12)
    assert overshoot == pytest.approx(math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), rel=0.02)


def test_step_agrees_with_ac_on_a_two_pole_loop(tmp_path):
    done = run_bench(tmp_path, CASES / "two_pole.spice", GATE_FIRST, options=["--step"])
    found = figures(done)
    assert found["step_phase_margin_2p_deg"] == pytest.approx(found["phase_margin_2p_deg"], abs=1)
    assert "step_phase_margin_300f_deg" not in found
    assert "overshoot under 0.1% with 300f" in done.stderr


def test_step_fails_where_the_gate_pole_is_not_first(tmp_path):
    # the gate pole is a zero of VB's response to the load, and at the crossover it hides the ringing
    done = run_bench(tmp_path, CASES / "two_pole.spice", RAIL_FIRST, options=["--step"])
    assert done.returncode != 0
    assert "never fell below its final value" in done.stderr
