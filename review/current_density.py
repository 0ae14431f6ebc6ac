"""cml_buf_1 delay, swing and swing-rule margin at 0.6, 0.7 and 0.8 mA per emitter, extracted, at tt and ss."""
import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from edrix import hbt, spice, swing_rule, template  # noqa: E402
from edrix.swing_rule import RuleError  # noqa: E402

DRAWN_MA = 0.7
CURRENTS_MA = (0.6, 0.7, 0.8)
SWITCH_NX = 1
INPUT_SWING = 0.38
CHAIN_STAGES = 6
MEASURED_STAGE = 3
RING_STAGES = 5
MAX_NGSPICE = 3


def corner_table() -> dict:
    """The locked corners, with the .lib lines that signoff writes into its run.sp for each."""
    table = {}
    for corner in template.corners():
        libs = (f"cornerMOSlv.lib mos_{corner.process}", f"cornerMOShv.lib mos_{corner.process}",
                f"cornerRES.lib res_{corner.res}", f"cornerCAP.lib cap_{corner.cap}",
                f"cornerHBT.lib hbt_{corner.hbt}", f"cornerDIO.lib dio_{corner.process}")
        table[corner.name] = {"vdd": corner.vcc, "temp": corner.temp, "vdd_core": corner.vdd_core,
                              "hbt": f"hbt_{corner.hbt}", "libs": libs}
    return table


CORNERS = corner_table()

# source edges, in ps
RISE_AT = 50.0
FALL_AT = 250.0
EDGE = 10.0
CHAIN_STOP = 450.0
RING_STOP = 700.0
RING_SETTLE = 300.0


class StudyError(Exception):
    pass


def models_folder() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / hbt.KIT_MODELS


def _read(path: Path) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from error


# swing rule

def read_kits() -> dict:
    """vbic_re and the npn13G2 card of each corner's HBT section, from the kit's models."""
    library = models_folder() / hbt.CORNER_LIBRARY
    return {corner: swing_rule.read_kit(library, values["hbt"]) for corner, values in CORNERS.items()}


def rule_at(kits: dict, corner: str, current_ma: float) -> swing_rule.Rule:
    """6kT/q + 6 Io Rex at the corner's temperature, with current_ma through each switching emitter."""
    vbic_re, card = kits[corner]
    return swing_rule.swing_rule(card, CORNERS[corner]["hbt"], vbic_re, SWITCH_NX, CORNERS[corner]["temp"],
                                 current_ma)


# resistor scaling

KIT_RESISTORS = {"rppd", "rsil", "rhigh"}


@dataclass
class Element:
    index: int
    name: str
    nodes: list
    model: str
    params: dict
    value: float | None


def _logical_lines(text: str) -> list:
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([len(lines), raw])
    return lines


def _parse_element(index: int, line: str) -> Element | None:
    tokens = line.split()
    if not tokens or tokens[0][0] in "*.$":
        return None
    name = tokens[0]
    kind = name[0].upper()
    positional = [token for token in tokens[1:] if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    if kind == "X":
        return Element(index, name, positional[:-1], positional[-1].lower(), params, None)
    if kind == "R":
        if len(positional) >= 3:
            value = spice.spice_number(positional[2], StudyError, unit=True)
        elif "r" in {key.lower() for key in params}:
            value = spice.spice_number(next(v for k, v in params.items() if k.lower() == "r"), StudyError, unit=True)
        else:
            raise StudyError(f"resistor without a value: {line}")
        return Element(index, name, positional[:2], "", params, value)
    return Element(index, name, positional[:2], "", params, None)


class _Nets:
    """Union of nets joined by wiring resistors or by signoff's NET__piece names."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        net = net.lower().split("__")[0]
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def _is_device_resistor(element: Element) -> bool:
    if element.name[0].upper() == "X":
        return element.model in KIT_RESISTORS
    # Plain R elements under 10 ohm are taken as wiring and those over 1 Gohm as the extractor's ties
    # of floating metal, so only the values in between can be a load or a degeneration.
    return element.name[0].upper() == "R" and 10.0 <= element.value <= 1e9


def find_cell_resistors(text: str, cell: str = "cml_buf_1") -> dict:
    """Return the element names of the loads and the degeneration, found by topology."""
    lines = _logical_lines(text)
    start = next((i for i, (_, line) in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.I)), None)
    if start is None:
        raise StudyError(f"no .subckt {cell}")
    ports = lines[start][1].split()[2:]
    for port in ("Y", "Y_N", "VB", "VCC", "VEE"):
        if port.lower() not in {name.lower() for name in ports}:
            raise StudyError(f"{cell} has no port {port}")

    elements = []
    for index, line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            break
        element = _parse_element(index, line)
        if element:
            elements.append(element)

    nets = _Nets()
    for element in elements:
        if element.name[0].upper() == "R" and element.value < 10.0:
            nets.join(*element.nodes)
    resistors = [element for element in elements if _is_device_resistor(element)]
    devices = [element for element in elements
               if element.name[0].upper() not in "RC" and not _is_device_resistor(element)]
    fixed = {nets.find(port) for port in ports} | {nets.find("0")}
    fixed |= {nets.find(node) for device in devices for node in device.nodes}

    def between(first, second, what):
        first, second = nets.find(first), nets.find(second)
        found, seen, todo = [], {second}, [second]
        while todo:
            net = todo.pop()
            for resistor in resistors:
                ends = [nets.find(node) for node in resistor.nodes[:2]]
                if net not in ends or resistor in found:
                    continue
                found.append(resistor)
                other = ends[1] if ends[0] == net else ends[0]
                if other in seen or other == first:
                    continue
                if other in fixed:
                    raise StudyError(f"{what}: {resistor.name} leads off to {other}")
                seen.add(other)
                todo.append(other)
        if not any(first in [nets.find(node) for node in resistor.nodes[:2]] for resistor in found):
            raise StudyError(f"{what}: no resistor between {first} and {second}")
        return [resistor.name for resistor in found]

    tails = [device for device in devices
             if device.model.startswith("npn") and nets.find(device.nodes[1]) == nets.find("VB")]
    if len(tails) != 1:
        raise StudyError(f"expected one transistor with its base on VB, found {len(tails)}")

    return {
        "load": between("VCC", "Y", "load of Y"),
        "load_n": between("VCC", "Y_N", "load of Y_N"),
        "degeneration": between("VEE", tails[0].nodes[2], "degeneration"),
    }


def scale_resistors(text: str, factor: float, cell: str = "cml_buf_1") -> tuple[str, dict]:
    """Multiply the loads and the degeneration by factor, every other line kept as it is."""
    found = find_cell_resistors(text, cell)
    names = {name for group in found.values() for name in group}
    lines = _logical_lines(text)
    rewritten = {}
    for index, line in lines:
        tokens = line.split()
        if not tokens or tokens[0] not in names:
            continue
        element = _parse_element(index, line)
        if element.name[0].upper() == "X":
            # A kit resistor scales through its multiplier, which keeps the drawn w and l and the
            # end resistance's own temperature coefficient in proportion at every corner. Its body
            # capacitance scales with m too, by about 0.1 fF at 0.6 and 0.8 mA.
            key = next((k for k in element.params if k.lower() == "m"), None)
            multiplier = spice.spice_number(element.params[key], StudyError, unit=True) if key else 1.0
            kept = [token for token in tokens if not token.lower().startswith("m=")]
            rewritten[index] = " ".join(kept + [f"m={multiplier / factor:.8g}"])
        else:
            positional = [token for token in tokens if "=" not in token]
            if len(positional) >= 4:
                tokens[tokens.index(positional[3])] = f"{element.value * factor:.8g}"
            else:
                tokens = [f"r={element.value * factor:.8g}" if t.lower().startswith("r=") else t for t in tokens]
            rewritten[index] = " ".join(tokens)

    # continuation lines come back joined into one line
    out = [rewritten.get(index, line) for index, line in lines]
    return "\n".join(out) + "\n", found


# waveforms

def read_waveforms(path: Path) -> dict:
    """Read ngspice wrdata output written with wr_singlescale and wr_vecnames."""
    text = _read(path).splitlines()
    if not text:
        raise StudyError(f"{path} is empty")
    names = text[0].split()
    rows = [line.split() for line in text[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise StudyError(f"{path}: rows do not match the {len(names)} names")
    data = np.array(rows, dtype=float)
    return {name: data[:, column] for column, name in enumerate(names)}


def crossing(time, values, level, direction, after):
    """First time after `after` where values cross level going up (+1) or down (-1), interpolated."""
    shifted = (values - level) * direction
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        if shifted[i - 1] < 0 <= shifted[i]:
            fraction = -shifted[i - 1] / (shifted[i] - shifted[i - 1])
            return time[i - 1] + fraction * (time[i] - time[i - 1])
    raise StudyError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} after {after:.4g}")


def level_at(time, values, at):
    return float(np.interp(at, time, values))


def edge_delays(time, stage_in, stage_out, first_at, second_at):
    """Delays of a non-inverting stage for its rising and its falling output, 50 % to 50 % of each node's swing.

    The input switches once after first_at and back after second_at, and both nodes are settled at those times."""
    delays = {}
    for start, end in ((first_at, second_at), (second_at, None)):
        before_in = level_at(time, stage_in, start)
        after_in = level_at(time, stage_in, end) if end else level_at(time, stage_in, first_at)
        before_out = level_at(time, stage_out, start)
        after_out = level_at(time, stage_out, end) if end else level_at(time, stage_out, first_at)
        direction_in = 1 if after_in > before_in else -1
        direction_out = 1 if after_out > before_out else -1
        if direction_in != direction_out:
            raise StudyError("input and output move in opposite directions")
        t_in = crossing(time, stage_in, (before_in + after_in) / 2, direction_in, start)
        t_out = crossing(time, stage_out, (before_out + after_out) / 2, direction_out, t_in)
        delays["rise" if direction_out > 0 else "fall"] = t_out - t_in
    if len(delays) != 2:
        raise StudyError("the two edges move the same way")
    return delays


def ring_period(time, differential, settle, periods=4):
    """Mean period of the last `periods` cycles of a differential ring output, after settle."""
    above = differential >= 0
    ups = []
    for i in np.flatnonzero(~above[:-1] & above[1:]) + 1:
        fraction = -differential[i - 1] / (differential[i] - differential[i - 1])
        ups.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    ups = [t for t in ups if t > settle]
    if len(ups) < periods + 1:
        raise StudyError(f"ring gave {len(ups)} rising crossings after {settle:g}, {periods + 1} needed")
    return (ups[-1] - ups[-1 - periods]) / periods


# decks

def deck_header(corner: str) -> str:
    values = CORNERS[corner]
    folder = models_folder()
    lines = [f".lib {folder / lib.split()[0]} {lib.split()[1]}" for lib in values["libs"]]
    lines += [
        f".include {folder / 'sg13g2_bondpad.lib'}",
        ".option seed=1",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
        f".param vdd_core={values['vdd_core']}",
    ]
    return "\n".join(lines)


def _pwl(vdd, first, second):
    low, high = vdd - INPUT_SWING, vdd
    start, end = (low, high) if first == "up" else (high, low)
    points = [(0, start), (RISE_AT, start), (RISE_AT + EDGE, end), (FALL_AT, end), (FALL_AT + EDGE, start)]
    return "pwl(" + " ".join(f"{t:g}p {v:.6g}" for t, v in points) + ")"


def _static_part(vdd):
    return "\n".join([
        f"vstatic_a static_a 0 {vdd:.6g}",
        f"vstatic_a_n static_a_n 0 {vdd - INPUT_SWING:.6g}",
        "vtail tail_return 0 0",
        "xstatic static_a static_a_n static_y static_y_n vb vcc tail_return cml_buf_1",
    ])


def _static_measures():
    return "\n".join([
        "op",
        "let vb_v = v(vb)",
        "let swing_mv = (v(static_y) - v(static_y_n)) * 1000",
        "let tail_ma = i(vtail) * 1000",
        "echo vb_v = $&vb_v",
        "echo swing_mv = $&swing_mv",
        "echo tail_ma = $&tail_ma",
    ])


def chain_deck(corner, current_ma, buffer_netlist, bias_netlist):
    vdd = CORNERS[corner]["vdd"]
    stages = ["xshape in in_n y0 y0_n vb vcc 0 cml_buf_1"]
    for stage in range(1, CHAIN_STAGES + 1):
        stages.append(f"x{stage} y{stage - 1} y{stage - 1}_n y{stage} y{stage}_n vb vcc 0 cml_buf_1")
    stages.append(f"xload y{CHAIN_STAGES} y{CHAIN_STAGES}_n load load_n vb vcc 0 cml_buf_1")
    probes = " ".join(f"v(y{stage}) v(y{stage}_n)" for stage in range(0, CHAIN_STAGES + 1))
    return f"""cml_buf_1 chain of {buffer_netlist.name}, {current_ma} mA per emitter, {corner}
{deck_header(corner)}
.include {bias_netlist}
.include {buffer_netlist}
vcc vcc 0 {vdd:.6g}
xbias vb vcc 0 cml_bias
{_static_part(vdd)}
va in 0 {_pwl(vdd, "up", "down")}
van in_n 0 {_pwl(vdd, "down", "up")}
{chr(10).join(stages)}
.control
set num_threads=1
{_static_measures()}
tran 0.05p {CHAIN_STOP:g}p 0 0.05p
set wr_singlescale
set wr_vecnames
wrdata chain.txt {probes}
.endc
.end
"""


def ring_deck(corner, current_ma, buffer_netlist, bias_netlist):
    vdd = CORNERS[corner]["vdd"]
    # x1 takes the last stage's outputs crossed, so the loop inverts once
    stages = []
    for stage in range(1, RING_STAGES + 1):
        previous = stage - 1 if stage > 1 else RING_STAGES
        inputs = f"r{previous} r{previous}_n" if stage > 1 else f"r{previous}_n r{previous}"
        stages.append(f"x{stage} {inputs} r{stage} r{stage}_n vb vcc 0 cml_buf_1")
    return f"""cml_buf_1 ring of {RING_STAGES} of {buffer_netlist.name}, {current_ma} mA per emitter, {corner}
{deck_header(corner)}
.include {bias_netlist}
.include {buffer_netlist}
vcc vcc 0 {vdd:.6g}
xbias vb vcc 0 cml_bias
{chr(10).join(stages)}
.ic v(r1)={vdd:.6g} v(r1_n)={vdd - INPUT_SWING:.6g}
.control
set num_threads=1
tran 0.05p {RING_STOP:g}p 0 0.05p
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(r3) v(r3_n)
.endc
.end
"""


# runs

def run_ngspice(folder: Path, deck: str) -> dict:
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M):
        raise StudyError(f"ngspice failed in {folder}, see run.log")
    return {name: float(value) for name, value in re.findall(rf"^(\w+) = ({spice.NUMBER})\s*$", done.stdout, re.M)}


@dataclass
class Result:
    current_ma: float
    corner: str
    rise_ps: float
    fall_ps: float
    stage_means_ps: list
    swing_mv: float
    tail_ma: float
    vb_v: float

    @property
    def delay_ps(self):
        return (self.rise_ps + self.fall_ps) / 2


def chain_run(folder, corner, current_ma, buffer_netlist, bias_netlist) -> Result:
    figures = run_ngspice(folder, chain_deck(corner, current_ma, buffer_netlist, bias_netlist))
    for name in ("vb_v", "swing_mv", "tail_ma"):
        if name not in figures:
            raise StudyError(f"{folder}: ngspice printed no {name}")
    waves = read_waveforms(folder / "chain.txt")
    time = waves["time"] * 1e12
    stage_means = []
    for stage in range(1, CHAIN_STAGES + 1):
        delays = edge_delays(time, waves[f"v(y{stage - 1})"], waves[f"v(y{stage})"], RISE_AT, FALL_AT)
        stage_means.append((delays["rise"] + delays["fall"]) / 2)
        if stage == MEASURED_STAGE:
            measured = delays
    return Result(current_ma, corner, measured["rise"], measured["fall"], stage_means,
                  figures["swing_mv"], figures["tail_ma"], figures["vb_v"])


def ring_run(folder, corner, current_ma, buffer_netlist, bias_netlist) -> float:
    run_ngspice(folder, ring_deck(corner, current_ma, buffer_netlist, bias_netlist))
    waves = read_waveforms(folder / "ring.txt")
    period = ring_period(waves["time"] * 1e12, waves["v(r3)"] - waves["v(r3_n)"], RING_SETTLE)
    return period / (2 * RING_STAGES)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=Path, default=ROOT / "build/extracted/cml_buf_1.spice")
    parser.add_argument("--bias", type=Path, default=ROOT / "build/extracted/cml_bias.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build/study")
    args = parser.parse_args(argv)

    try:
        kits = read_kits()
        nominal = {corner: rule_at(kits, corner, DRAWN_MA) for corner in CORNERS}
        extracted = _read(args.extracted)
        _read(args.bias)
        args.out.mkdir(parents=True, exist_ok=True)

        # one copy of the extracted cell per current
        netlists = {}
        for current in CURRENTS_MA:
            factor = DRAWN_MA / current
            text, found = scale_resistors(extracted, factor)
            path = args.out / f"cml_buf_1_{current:.1f}ma.spice"
            path.write_text(f"* {args.extracted.name}, loads and degeneration times {factor:.4f}\n" + text)
            netlists[current] = path.resolve()
        print(f"loads {' '.join(found['load'] + found['load_n'])}, degeneration {' '.join(found['degeneration'])}, "
              f"found in {args.extracted}")

        jobs = []
        with ThreadPoolExecutor(max_workers=MAX_NGSPICE) as pool:
            for corner in CORNERS:
                for current in CURRENTS_MA:
                    folder = args.out / f"chain_{current:.1f}ma_{corner}"
                    jobs.append(pool.submit(chain_run, folder, corner, current, netlists[current], args.bias.resolve()))
            rings = {corner: pool.submit(ring_run, args.out / f"ring_0.7ma_{corner}", corner, DRAWN_MA,
                                         netlists[DRAWN_MA], args.bias.resolve()) for corner in CORNERS}
            results = [job.result() for job in jobs]
            ring_delays = {corner: job.result() for corner, job in rings.items()}
        at_tail = {(result.current_ma, result.corner): rule_at(kits, result.corner, result.tail_ma).rule_mv
                   for result in results}
    except (StudyError, RuleError) as error:
        print(f"current_density: {error}", file=sys.stderr)
        return 1

    bias_hash = hashlib.sha256(args.bias.read_bytes()).hexdigest()[:12]
    print(f"VB from the cml_bias in {args.bias} (sha256 {bias_hash})")
    print("at 0.6 and 0.8 mA the loads and the degeneration are scaled by 0.7/I (rppd multiplier m = I/0.7) in a "
          "copy of the extracted 0.7 mA cell, so the wiring parasitics are those of the 0.7 mA cell")
    print("rule minimum: 6kT/q + 6 Io Rex at the nominal current per emitter, Rex read from the kit's models")
    print(f"delay: stage {MEASURED_STAGE} of a chain of {CHAIN_STAGES} behind a shaping buffer, "
          f"50 % to 50 % of each node's swing, single-ended on Y")
    print()
    header = ("| Current per emitter (mA) | Corner | Delay (ps) | Rise (ps) | Fall (ps) | Swing (mV) "
              "| Tail current (mA) | Rule minimum (mV) | Margin (mV) |")
    print(header)
    print("|---" * (header.count("|") - 1) + "|")
    for result in sorted(results, key=lambda r: (r.current_ma, list(CORNERS).index(r.corner))):
        minimum = rule_at(kits, result.corner, result.current_ma).rule_mv
        print(f"| {result.current_ma:.1f} | {result.corner} | {result.delay_ps:.2f} | {result.rise_ps:.2f} "
              f"| {result.fall_ps:.2f} | {result.swing_mv:.1f} | {result.tail_ma:.3f} | {minimum:.1f} "
              f"| {result.swing_mv - minimum:.1f} |")
    print()
    for corner in CORNERS:
        rule = nominal[corner]
        print(f"{corner}: Rex {rule.rex_ohm:.2f} ohm at Nx = {SWITCH_NX}, 6kT/q {rule.thermal_mv:.1f} mV, "
              f"vbic_re {rule.vbic_re:g}")
    for result in sorted(results, key=lambda r: (r.current_ma, list(CORNERS).index(r.corner))):
        stages = " ".join(f"{delay:.2f}" for delay in result.stage_means_ps)
        minimum = at_tail[(result.current_ma, result.corner)]
        print(f"{result.current_ma:.1f} mA {result.corner}: VB {result.vb_v:.4f} V, rule minimum at the measured "
              f"tail {minimum:.1f} mV, mean delay of stages 1 to {CHAIN_STAGES}: {stages} ps")
    for corner, ring in ring_delays.items():
        chain = next(r for r in results if r.corner == corner and r.current_ma == DRAWN_MA)
        print(f"0.7 mA {corner}: ring of {RING_STAGES} gives {ring:.2f} ps per stage (period / {2 * RING_STAGES}), "
              f"chain {chain.delay_ps:.2f} ps, difference {100 * (chain.delay_ps - ring) / ring:+.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
