#!/usr/bin/env python3
"""Phase margin of cml_bias's VB loop with 32 x1 tails, for signoff's loop bench."""
import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from edrix import spice  # noqa: E402

CELL = "cml_bias"
TAIL_CELL = "cml_buf_1"
TAILS = 32
RAIL_CAPS = (("300f", 0.3e-12), ("2p", 2e-12))
SWEEP = "dec 40 1k 100g"
STEP_CURRENT = 15e-6
STEP_DELAY_PERIODS = 1
STEP_PERIODS = 10
STEP_POINTS_PER_PERIOD = 100
OVERSHOOT_FLOOR = 1e-3

class LoopError(Exception):
    pass


# netlist

def read_netlist(path):
    # Only the element kinds that cml_bias is drawn with. A cell with anything else stops the bench.
    return spice.read_netlist(path, (CELL, TAIL_CELL), kinds="xrc", error=LoopError)


def on_vb(node):
    return re.fullmatch(r"vb(__\S+)?", node, re.IGNORECASE) is not None


def find_follower(cell):
    """The one npn13G2 with its emitter on VB, or on a piece of it, and its base elsewhere."""
    transistors = [element for element in cell.elements if element.model.lower() == "npn13g2"]
    for transistor in transistors:
        if len(transistor.nodes) != 4:
            raise LoopError(f"{transistor.name} has {len(transistor.nodes)} terminals, not c b e bn")
    found = [transistor for transistor in transistors if on_vb(transistor.nodes[2]) and not on_vb(transistor.nodes[1])]
    if len(found) != 1:
        names = ", ".join(transistor.name for transistor in found) or "none"
        raise LoopError(f"{CELL} needs exactly one npn13G2 with its emitter on VB and its base elsewhere; found {names}")
    return found[0]


def loop_cell(cell, follower):
    """cml_bias_loop: cml_bias with the follower's emitter on a port of its own, beside the net that it left.
    Returns its text and whether that net is a piece of VB that needs a port too."""
    ports = [port.lower() for port in cell.ports]
    if "vb" not in ports:
        raise LoopError(f"{CELL} has no port VB")
    if "loop_emitter" in {node.lower() for element in cell.elements for node in element.nodes}:
        raise LoopError(f"{CELL} already has a net loop_emitter")
    net = follower.nodes[2]
    piece = net.lower() not in ports
    lines = [f".subckt {CELL}_loop {' '.join(cell.ports)} loop_emitter{' ' + net if piece else ''}"]
    for element in cell.elements:
        if element is follower:
            nodes = [*element.nodes[:2], "loop_emitter", element.nodes[3]]
            element = spice.Element(element.name, nodes, element.model, element.parameters)
        lines.append(element.line())
    lines.append(f".ends {CELL}_loop")
    return "\n".join(lines) + "\n", piece


# decks

def supplies_and_tails():
    """Two extracted tails on VB, the second one's VB current copied TAILS - 2 more times by ftail. The
    tails' inputs are static, so TAILS instances would each draw that same current, in the ac run too."""
    copies = TAILS - 2
    return ["vcc vcc 0 {vdd}", "va a 0 {vdd}", "van a_n 0 {vdd - 0.38}",
            f"xtail1 a a_n y1 y_n1 vb vcc 0 {TAIL_CELL}",
            "vtail_sense vb vb_tail 0",
            f"xtail2 a a_n y2 y_n2 vb_tail vcc 0 {TAIL_CELL}",
            f"ftail vb 0 vtail_sense {copies}"]


# Go straight to gmin stepping. On the extracted cells at 125 C the first Newton step meets a singular
# matrix, and ngspice's transient fallback after it ran for more than ten minutes.
CONVERGENCE = ".option noopiter"


def ac_deck(header, cells, piece):
    returned = "vb_piece" if piece else "vb"
    lines = [
        f"{CELL} loop gain with {TAILS} x1 tails, broken at the follower's emitter",
        f'.include "{header}"',
        f'.include "{cells}"',
        CONVERGENCE,
        *supplies_and_tails(),
        f"xbias vb vcc 0 loop_emitter{' vb_piece' if piece else ''} {CELL}_loop",
        f"vprobe {returned} loop_emitter dc 0 ac 0",
        f"iprobe 0 {returned} dc 0 ac 0",
        f"crail vb 0 {RAIL_CAPS[0][1]:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name, farads in RAIL_CAPS:
        lines.append(f"alter crail {farads:g}")
        for run, voltage, current in (("v", 1, 0), ("i", 0, 1)):
            lines += [f"alter vprobe acmag={voltage}", f"alter iprobe acmag={current}", f"ac {SWEEP}",
                      f"wrdata loop_{name}_{run}.txt v(loop_emitter) v({returned}) i(vprobe)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def step_deck(header, netlist, name, farads, period):
    start, step = STEP_DELAY_PERIODS * period, period / STEP_POINTS_PER_PERIOD
    lines = [
        f"{CELL} VB after a {STEP_CURRENT * 1e6:g} uA load step, with {TAILS} x1 tails",
        f'.include "{header}"',
        f'.include "{netlist}"',
        CONVERGENCE,
        # VB moves by less than a millivolt, which ngspice's default tolerances would swallow
        ".option reltol=1e-5 vntol=1e-8 abstol=1e-13",
        *supplies_and_tails(),
        f"xbias vb vcc 0 {CELL}",
        f"crail vb 0 {farads:g}",
        f"istep vb 0 dc 0 pulse(0 {STEP_CURRENT:g} {start:g} {step:g} {step:g} 1 2)",
        "ihold vb 0 dc 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata step_{name}_before.txt v(vb)",
        f"alter ihold dc={STEP_CURRENT:g}",
        "op",
        f"wrdata step_{name}_after.txt v(vb)",
        "alter ihold dc=0",
        f"tran {step:g} {start + STEP_PERIODS * period:g} 0 {step:g}",
        f"wrdata step_{name}_tran.txt v(vb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ngspice output

def ac_table(path, vectors):
    """Frequency and complex values of an ac wrdata file, which writes each vector as a real and an imaginary column."""
    rows = spice.read_table(path, [name for name in vectors for _ in range(2)], LoopError)
    return [(row[0], *[complex(row[index], row[index + 1]) for index in range(1, len(row), 2)]) for row in rows]


# loop gain

def loop_gain(voltage_run, current_run):
    """Middlebrook's double injection: T from Tv of the voltage run and Ti of the current run.
    Each run holds rows of (frequency, v(emitter), v(returned net), i(vprobe))."""
    if [row[0] for row in voltage_run] != [row[0] for row in current_run]:
        raise LoopError("the voltage and current runs have other frequencies")
    gains = []
    for (frequency, emitter, returned, _), (_, _, _, probe) in zip(voltage_run, current_run):
        # vprobe runs from the returned net to the emitter, so -i(vprobe) is what the follower drives into VB
        driven = -probe
        voltage_gain = -emitter / returned
        current_gain = -driven / (driven + 1)
        gains.append((frequency, (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)))
    return gains


def unwrap(phases):
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        unwrapped.append(unwrapped[-1] + (phase - unwrapped[-1] + 180) % 360 - 180)
    return unwrapped


def phase_margin(gains):
    """Phase margin in degrees and crossover in Hz, at the worst unity crossing."""
    if len(gains) < 2:
        raise LoopError("the sweep has fewer than two points")
    frequencies = [frequency for frequency, _ in gains]
    magnitudes = [abs(gain) for _, gain in gains]
    if min(magnitudes) == 0:
        raise LoopError("the loop gain is 0 at some frequency")
    phases = unwrap([math.degrees(cmath.phase(gain)) for _, gain in gains])
    if magnitudes[0] <= 1:
        raise LoopError(f"no crossover: the loop gain is {magnitudes[0]:.3g} at {frequencies[0]:g} Hz")
    if magnitudes[-1] >= 1:
        raise LoopError(f"no crossover: the loop gain is still {magnitudes[-1]:.3g} at {frequencies[-1]:g} Hz")
    if abs(phases[0]) >= 90:
        raise LoopError(f"the loop is not negative feedback: its phase is {phases[0]:.0f} deg at {frequencies[0]:g} Hz")
    crossings = []
    for index in range(len(gains) - 1):
        low, high = math.log(magnitudes[index]), math.log(magnitudes[index + 1])
        if (low > 0) != (high > 0):
            share = low / (low - high)
            span = math.log(frequencies[index + 1] / frequencies[index])
            crossover = frequencies[index] * math.exp(share * span)
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            crossings.append((180 + phase, crossover))
    if len(crossings) > 1:
        listed = ", ".join(f"{margin:.1f} deg at {crossover / 1e6:.1f} MHz" for margin, crossover in crossings)
        print(f"cml_bias_loop: {len(crossings)} unity crossings ({listed}), the worst is taken", file=sys.stderr)
    return min(crossings)


def smaller(margins):
    """The rail capacitance with the smaller margin, and its (margin, crossover)."""
    return min(margins.items(), key=lambda item: item[1][0])


def measure(args):
    text, cells = read_netlist(args.netlist)
    cell, piece = loop_cell(cells[CELL], find_follower(cells[CELL]))
    folder = Path(args.dir).resolve()
    (folder / "loop_cells.spice").write_text(text + "\n" + cell)
    returned = "vb_piece" if piece else "vb"
    vectors = ["v(loop_emitter)", f"v({returned})", "i(vprobe)"]
    outputs = [f"loop_{name}_{run}.txt" for name, _ in RAIL_CAPS for run in "vi"]
    deck = ac_deck(Path(args.header).resolve(), folder / "loop_cells.spice", piece)
    spice.run_ngspice(folder, "loop", deck, outputs, LoopError)
    margins = {}
    for name, _ in RAIL_CAPS:
        voltage_run = ac_table(folder / f"loop_{name}_v.txt", vectors)
        current_run = ac_table(folder / f"loop_{name}_i.txt", vectors)
        margins[name] = phase_margin(loop_gain(voltage_run, current_run))
    return margins


# step response

def damping_of(overshoot):
    """Damping of a second-order response whose successive swings about its final value shrink by this ratio."""
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def margin_of(damping):
    """Phase margin of the two-pole loop whose closed loop has this damping."""
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def overshoot_of(samples, final, start):
    """The rebound of VB past its final value over its first droop below it, both after the step at start."""
    after = [value - final for time, value in samples if time > start]
    if len(after) < 3:
        raise LoopError("the transient holds no samples after the step")
    first = after.index(min(after))
    if after[first] >= 0:
        raise LoopError("VB never fell below its final value after the load step")
    return max(max(after[first:]), 0) / -after[first]


def step_check(args, margins):
    """Overshoot after a load step on VB, with the transient's length set by the crossover of the ac run."""
    folder = Path(args.dir).resolve()
    results = {}
    for name, farads in RAIL_CAPS:
        period = 1 / margins[name][1]
        outputs = [f"step_{name}_{part}.txt" for part in ("before", "after", "tran")]
        deck = step_deck(Path(args.header).resolve(), Path(args.netlist).resolve(), name, farads, period)
        spice.run_ngspice(folder, f"step_{name}", deck, outputs, LoopError)
        before = spice.read_table(folder / outputs[0], ["v(vb)"], LoopError)[0][1]
        final = spice.read_table(folder / outputs[1], ["v(vb)"], LoopError)[0][1]
        samples = [(time, value) for time, value in spice.read_table(folder / outputs[2], ["v(vb)"], LoopError)]
        if abs(samples[0][1] - before) > 0.01 * abs(final - before):
            raise LoopError(f"the transient starts {samples[0][1] - before:.3g} V away from the operating point")
        start = STEP_DELAY_PERIODS * period
        overshoot = overshoot_of(samples, final, start)
        droop = min(value for time, value in samples if time > start) - before
        # A rebound under the floor is taken as none, because the relation is then too steep to read.
        results[name] = (overshoot, margin_of(damping_of(overshoot)) if overshoot >= OVERSHOOT_FLOOR else None, droop)
    return results


# main

def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--step", action="store_true", help="also measure the overshoot after a load step on VB")
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(args, name):
            raise LoopError(f"no {name}: give --{name} or run under signoff")
    if not Path(args.header).is_file():
        raise LoopError(f"no header at {args.header}")
    if not Path(args.dir).is_dir():
        raise LoopError(f"no run folder at {args.dir}")
    return args


def main(argv=None):
    try:
        args = arguments(argv)
        margins = measure(args)
        steps = step_check(args, margins) if args.step else {}
    except LoopError as error:
        print(f"cml_bias_loop: {error}", file=sys.stderr)
        return 1
    for name, (margin, crossover) in margins.items():
        print(f"phase_margin_{name}_deg = {margin:.2f}")
        print(f"crossover_{name}_mhz = {crossover / 1e6:.1f}")
    for name, (overshoot, margin, droop) in steps.items():
        print(f"step_droop_{name}_mv = {droop * 1e3:.4f}")
        print(f"step_overshoot_{name}_pct = {overshoot * 100:.2f}")
        if margin is None:
            bound = margin_of(damping_of(OVERSHOOT_FLOOR))
            print(f"cml_bias_loop: overshoot under {OVERSHOOT_FLOOR:.1%} with {name}, so the step gives {bound:.1f} deg or more",
                  file=sys.stderr)
        else:
            print(f"step_phase_margin_{name}_deg = {margin:.2f}")
    print(f"phase_margin_deg = {smaller(margins)[1][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
