"""Liberty and Verilog views of the library's cells, from the netlists that signoff extract writes."""
import argparse
import math
import multiprocessing
import os
import queue
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from edrix import spice, template

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cml.toml"

# index_1 is the input's 20-80 % transition, index_2 the load on each output of the pair
SLEWS_NS = (0.003, 0.008, 0.020)
LOADS_PF = (0.002, 0.008, 0.020)
# cml_ef_1 drives clock pairs: one, four, and four with about 80 um of Metal3
FOLLOWER_LOADS_PF = (template.CLOCK_PAIR_PF, 4 * template.CLOCK_PAIR_PF, 0.045)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# A flip-flop's constraint is the least offset at which Q takes the new value no more than PUSHOUT times
# later than in the settled run, and holds it to the end. The settled run is the same sequence with D at
# its new level 75 ps before the clock edge and nothing else moving near it.
PUSHOUT = 1.1
SETTLE_PS = 40.0
TAIL_PS = 300.0
MAX_STEP_PS = 0.2
AC_HZ = 1e9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Output:
    pin: str
    function: str
    related: str
    sense: str


@dataclass(frozen=True)
class Clocked:
    """A flip-flop that stores its data pin at the clock's rising edge."""

    clock: str
    data: str


@dataclass(frozen=True)
class CellModel:
    name: str
    ports: tuple
    pairs: dict
    outputs: tuple
    fixture: str = ""
    bias_pin: str = "VB"
    logic: bool = True
    loads: tuple = LOADS_PF
    template: str = "delay_3x3"
    analog_pins: tuple = ()
    clocked: Clocked | None = None


@dataclass
class Arc:
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)


CELLS = {
    "cml_buf_1": CellModel(
        name="cml_buf_1",
        ports=("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"),
        pairs={"A": "A_N"},
        outputs=(Output("Y", "A", "A", "positive_unate"), Output("Y_N", "!A", "A", "negative_unate")),
        fixture="xbias VB vcc_bias 0 cml_bias",
    ),
    "cml_ef_1": CellModel(
        name="cml_ef_1",
        ports=("A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"),
        pairs={"A": "A_N"},
        outputs=(Output("Y", "A", "A", "positive_unate"), Output("Y_N", "!A", "A", "negative_unate")),
        fixture="xbias VB vcc_bias 0 cml_bias",
        loads=FOLLOWER_LOADS_PF,
        template="follower_3x3",
    ),
    "cml_dff_1": CellModel(
        name="cml_dff_1",
        ports=("D", "D_N", "CK", "CK_N", "Q", "Q_N", "VB", "VCC", "VEE"),
        pairs={"D": "D_N", "CK": "CK_N"},
        outputs=(Output("Q", "IQ", "CK", "non_unate"), Output("Q_N", "IQN", "CK", "non_unate")),
        fixture="xbias VB vcc_bias 0 cml_bias",
        clocked=Clocked("CK", "D"),
    ),
    "cml_term_100": CellModel(
        name="cml_term_100",
        ports=("P", "N", "CT", "VCC", "VEE"),
        pairs={},
        outputs=(),
        bias_pin="",
        logic=False,
        analog_pins=("P", "N", "CT"),
    ),
    "cml_bias": CellModel(
        name="cml_bias",
        ports=("VB", "VCC", "VEE"),
        pairs={},
        outputs=(),
        bias_pin="",
        logic=False,
    ),
}


# configuration

def evaluate_level(expression, vdd: float) -> float:
    if isinstance(expression, (int, float)):
        return float(expression)
    text = str(expression).replace(" ", "")
    match = re.fullmatch(rf"vdd(?:([-+])({NUMBER}))?", text)
    if match:
        offset = float(match.group(2) or 0)
        return vdd - offset if match.group(1) == "-" else vdd + offset
    if re.fullmatch(NUMBER, text):
        return float(text)
    raise CharacteriseError(f"cannot read the level '{expression}'")


def read_levels(config: Path = CONFIG) -> dict:
    """Each cell's pin levels as signoff's configuration states them."""
    try:
        with open(config, "rb") as file:
            entries = tomllib.load(file).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read {config}: {error}") from error
    return {entry["name"]: entry.get("levels", {}) for entry in entries}


def pin_swing(levels: dict, pin: str, vdd: float) -> tuple:
    if pin not in levels:
        raise CharacteriseError(f"no level for input {pin} in the configuration")
    low, high = (evaluate_level(value, vdd) for value in levels[pin])
    if not high > low:
        raise CharacteriseError(f"level of {pin} gives low {low} V at or above high {high} V")
    return low, high


def lef_area(path: Path) -> float:
    text = path.read_text()
    match = re.search(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})", text)
    if not match:
        raise CharacteriseError(f"no SIZE in {path}")
    return float(match.group(1)) * float(match.group(2))


# decks

def spice_options(config: Path = CONFIG) -> str:
    return spice.configured_options(config, CharacteriseError)


def deck_header(corner: template.Corner, cmos: bool = True) -> str:
    """Models, options and parameters of a corner. Without cmos it leaves out the MOS and diode models,
    which take most of ngspice's start-up and which no HBT cell uses. The options are signoff's own, so
    that our runs pivot as signoff's arcs check does."""
    folder = kit_models()
    sections = (("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
                ("cornerRES.lib", f"res_{corner.res}"), ("cornerCAP.lib", f"cap_{corner.cap}"),
                ("cornerHBT.lib", f"hbt_{corner.hbt}"), ("cornerDIO.lib", f"dio_{corner.process}"))
    if not cmos:
        sections = [(name, section) for name, section in sections
                    if not name.startswith(("cornerMOS", "cornerDIO"))]
    lines = [f"* {corner.name}, {corner.vcc:g} V, {corner.temp:g} C"]
    lines += [f".lib {folder / name} {section}" for name, section in sections]
    lines += [
        f".include {folder / 'sg13g2_bondpad.lib'}",
        f".option seed=1 {spice_options()}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vcc:g}",
        f".param vdd_core={corner.vdd_core:g}",
    ]
    return "\n".join(lines)


def kit_models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise CharacteriseError(f"no ngspice models in {folder}")
    return folder


def instance(cell: CellModel, nodes: dict) -> str:
    return "xdut " + " ".join(nodes.get(port, port.lower()) for port in cell.ports) + f" {cell.name}"


def supplies(cell: CellModel, vdd: float) -> str:
    lines = [f"vvcc vcc 0 {vdd:g}", "vvee vee 0 0"]
    if cell.fixture:
        lines.append(f"vvcc_bias vcc_bias 0 {vdd:g}")
        lines.append(cell.fixture.replace("VB", "vb"))
    return "\n".join(lines)


def ramp(start_ps: float, length_ps: float, first: float, second: float) -> str:
    return f"pwl(0 {first:.6g} {start_ps:g}p {first:.6g} {start_ps + length_ps:g}p {second:.6g})"


def arc_deck(header, netlists, cell, vdd, swing, pin, rising, slew_ns, load_pf) -> tuple:
    low, high = swing
    length_ps = slew_ns * 1000 / (SLEW_HIGH - SLEW_LOW)
    first, second = (low, high) if rising else (high, low)
    partner = cell.pairs[pin]
    stop_ps = SETTLE_PS + length_ps + TAIL_PS
    loads = "\n".join(f"cload_{out.pin.lower()} {out.pin.lower()} 0 {load_pf:g}p" for out in cell.outputs)
    saved = " ".join(f"v({out.pin.lower()})" for out in cell.outputs)
    deck = "\n".join([
        header,
        *[f".include {path}" for path in netlists],
        instance(cell, {}),
        supplies(cell, vdd),
        f"v{pin.lower()} {pin.lower()} 0 {ramp(SETTLE_PS, length_ps, first, second)}",
        f"v{partner.lower()} {partner.lower()} 0 {ramp(SETTLE_PS, length_ps, second, first)}",
        loads,
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {MAX_STEP_PS / 2:g}p {stop_ps:g}p 0 {MAX_STEP_PS:g}p",
        f"wrdata arc.txt v({pin.lower()}) i(v{pin.lower()}) i(v{partner.lower()}) {saved}",
        ".endc",
        ".end",
    ])
    return deck, SETTLE_PS * 1e-12, length_ps * 1e-12


def power_deck(header, netlists, cell, vdd, states) -> str:
    lines = [header, *[f".include {path}" for path in netlists], instance(cell, {}), supplies(cell, vdd)]
    for pin, partner in cell.pairs.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {states[pin]:.6g}")
        lines.append(f"v{partner.lower()} {partner.lower()} 0 {states[partner]:.6g}")
    lines += [".control", "set num_threads=1", "op",
              "let power_mw = -i(vvcc) * v(vcc) * 1000", "echo power_mw = $&power_mw", ".endc", ".end"]
    return "\n".join(lines)


def analog_pin_deck(header, netlists, cell, vdd, pin) -> str:
    """Capacitance at one analog pin at AC_HZ, the others left open."""
    lines = [header, *[f".include {path}" for path in netlists],
             instance(cell, {pin: "pin_dut"}), supplies(cell, vdd),
             f"vprobe pin_dut 0 dc {vdd - 0.19:g} ac 1", ".control", "set num_threads=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
             f"let capacitance_ff = -imag(i(vprobe)) / (2 * pi * {AC_HZ:g}) * 1e15",
             "echo capacitance_ff = $&capacitance_ff", ".endc", ".end"]
    return "\n".join(lines)


def bias_pin_deck(header, netlists, cell, vdd, states) -> str:
    lines = [header, *[f".include {path}" for path in netlists],
             instance(cell, {cell.bias_pin: "vb_dut"}), supplies(cell, vdd),
             "evb vb_copy 0 vb 0 1", "vprobe vb_dut vb_copy dc 0 ac 1"]
    for pin, partner in cell.pairs.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {states[pin]:.6g}")
        lines.append(f"v{partner.lower()} {partner.lower()} 0 {states[partner]:.6g}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"let capacitance_ff = -imag(i(vprobe)) / (2 * pi * {AC_HZ:g}) * 1e15",
              "echo capacitance_ff = $&capacitance_ff", ".endc", ".end"]
    return "\n".join(lines)


# measurement

def read_columns(path: Path, count: int) -> list:
    """Columns of an ngspice wrdata file written with wr_singlescale."""
    rows = spice.read_rows(path, count, CharacteriseError)
    if len(rows) < 10:
        raise CharacteriseError(f"{path}: {len(rows)} time points")
    return [list(column) for column in zip(*rows)]


def crossing(time: list, values: list, level: float, after: float = 0.0) -> float:
    """First time after `after` at which the waveform passes the level, linearly interpolated."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        first, second = values[index - 1] - level, values[index] - level
        if first == 0:
            return time[index - 1]
        if first * second < 0 or second == 0:
            return time[index - 1] + first / (first - second) * (time[index] - time[index - 1])
    raise CharacteriseError(f"the waveform never passes {level:.6g} V after {after:.3g} s")


def edge(time: list, values: list, start: float) -> dict:
    """Levels, 50 % time and 20-80 % transition of one settled edge that begins after `start`."""
    before = [value for t, value in zip(time, values) if t <= start]
    if not before:
        raise CharacteriseError("no samples before the input edge")
    initial, final = before[-1], values[-1]
    swing = final - initial
    if abs(swing) < 0.05:
        raise CharacteriseError(f"the output moves by {abs(swing) * 1000:.1f} mV, not a logic swing")
    middle = crossing(time, values, initial + 0.5 * swing, start)
    low = crossing(time, values, initial + SLEW_LOW * swing, start)
    high = crossing(time, values, initial + SLEW_HIGH * swing, start)
    return {"initial": initial, "final": final, "middle": middle, "transition": high - low,
            "rising": swing > 0}


def input_charge(time: list, current: list, start: float, length: float, end: float | None = None) -> float:
    """Charge into an input over its edge, up to end, less its steady base current before and after."""
    middle = start + length / 2
    initial = [i for t, i in zip(time, current) if t <= start][-1]
    final = current[-1] if end is None else [i for t, i in zip(time, current) if t <= end][-1]
    charge = 0.0
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        if end is not None and time[index] > end:
            break
        t0, t1 = max(time[index - 1], start), time[index]
        average = (current[index - 1] + current[index]) / 2
        baseline = initial if (t0 + t1) / 2 < middle else final
        charge += (average - baseline) * (t1 - t0)
    return charge


def run_ngspice(folder: Path, name: str, deck: str) -> str:
    try:
        return spice.run_ngspice(folder, name, deck, ["*.txt"])
    except spice.SpiceError as error:
        raise CharacteriseError(f"ngspice failed on {name}.sp ({error})") from None


def printed(output: str, name: str, log: Path) -> float:
    return spice.read_figures(output, {name: 1}, log, CharacteriseError)[name][0]


# flip-flops

# Every run stores the opposite of the bit under test at a first clock edge, opens the master, moves D to
# the bit and measures Q at the rising edge that starts at MEASURED_EDGE_PS, or at ARC_EDGE_PS for the
# delay tables.
FIRST_EDGE_PS = 30.0
CLOCK_LOW_PS = 100.0
DATA_EDGE_PS = 115.0
MEASURED_EDGE_PS = 200.0
# A clock-to-Q arc is measured after 2 ns with D settled, because the off pair's common node floats up
# for nanoseconds and Q is slower the longer it has floated (design review, case 5.2).
ARC_EDGE_PS = 2000.0
FIXED_RAMP_PS = 10.0
AFTER_PS = 100.0

# Every run steps by at most FINE_STEP_PS. An arc's run does so only around its edges and from
# FINE_BEFORE_PS ahead of the measured edge, and leaves the 2 ns between them to ngspice's own error
# control, up to QUIET_STEP_PS (see the cell documentation, Timing views, for what that changes).
FINE_STEP_PS = 0.5
FINE_BEFORE_PS = 70.0
QUIET_STEP_PS = 20.0

# Searches halve a bracket a fixed number of times, ROOT_STEPS times over the whole range of their kind
# for the roots, and otherwise around the result of a fixed neighbour (see neighbour). Such a bracket is
# as wide as gives the root's resolution: TABLE_STEPS halvings around another point of the same table,
# BIT_STEPS around the same point of bit 1, whose results lie closer. Offsets are in ps: setup is CK
# after D, hold is D after CK, both at 50 %, and a pulse runs between the clock's 50 % points. The first
# of each range passes and the second fails.
RANGES = {"setup": (30.0, 0.0), "hold": (20.0, -20.0), "high": (60.0, None), "low": (60.0, None)}
ROOT_STEPS = 6
TABLE_STEPS = 4
BIT_STEPS = 3
PULSE_SLEW_INDEX = 1
SEARCH_LOAD_PF = LOADS_PF[1]


def ramp_ps(slew_ns: float) -> float:
    return slew_ns * 1000 / (SLEW_HIGH - SLEW_LOW)


def levels_pwl(first: float, edges: list) -> str:
    """A PWL source from its first level and (start_ps, length_ps, level) edges in time order."""
    points = [(0.0, first)]
    level = first
    for start, length, new in edges:
        if start < points[-1][0] - 1e-6:
            raise CharacteriseError(f"an edge at {start:g} ps starts before the last one ends")
        if start > points[-1][0] + 1e-6:
            points.append((start, level))
        points.append((start + length, new))
        level = new
    return "pwl(" + " ".join(f"{time:.4f}p {value:.6g}" for time, value in points) + ")"


def fine_steps(windows: list) -> str:
    """A source with a corner every FINE_STEP_PS within each (start_ps, stop_ps) window. ngspice puts a
    time point on every corner of a PWL source, so no step there is longer, whatever QUIET_STEP_PS allows."""
    corners = []
    for start, stop in windows:
        if corners and start <= corners[-1]:
            raise CharacteriseError(f"a fine window at {start:g} ps starts before the last one ends")
        count = math.ceil((stop - start) / FINE_STEP_PS)
        corners += [start + index * FINE_STEP_PS for index in range(count + 1)]
    points = " ".join(f"{time:.4f}p {index % 2}" for index, time in enumerate(corners))
    return f"vfine fine 0 pwl(0 0 {points})\nrfine fine 0 1meg"


def clocked_sequence(kind: str, bit: int, offset_ps: float, data_ramp: float, clock_ramp: float) -> dict:
    """Clock and data edges of one run as (start, length, bit), and the measured clock edge's 50 % time.
    kind is arc, settled, setup, hold, high or low; offset_ps is the setup, hold or pulse width under test."""
    measured = ARC_EDGE_PS if kind == "arc" else MEASURED_EDGE_PS
    measured_middle = measured + clock_ramp / 2
    clock = [(FIRST_EDGE_PS, FIXED_RAMP_PS, 1), (CLOCK_LOW_PS, FIXED_RAMP_PS, 0), (measured, clock_ramp, 1)]
    data = [(DATA_EDGE_PS, data_ramp, bit)]
    stop = measured + clock_ramp + AFTER_PS
    if kind == "setup":
        data = [(measured_middle - offset_ps - data_ramp / 2, data_ramp, bit)]
    elif kind == "hold":
        data.append((measured_middle + offset_ps - data_ramp / 2, data_ramp, 1 - bit))
    elif kind == "high":
        clock.append((measured_middle + offset_ps - clock_ramp / 2, clock_ramp, 0))
        stop += offset_ps
    elif kind == "low":
        clock = [(FIRST_EDGE_PS, FIXED_RAMP_PS, 1), (measured_middle - offset_ps - clock_ramp / 2, clock_ramp, 0),
                 (measured, clock_ramp, 1)]
    elif kind not in ("arc", "settled"):
        raise CharacteriseError(f"unknown flip-flop run {kind}")
    fine = None
    if kind == "arc":
        # the input capacitances come from the clock's falling edge and D's edge too
        fine = [(CLOCK_LOW_PS - FINE_STEP_PS, DATA_EDGE_PS + data_ramp + FINE_BEFORE_PS),
                (measured - FINE_BEFORE_PS, stop)]
    return {"clock": clock, "data": data, "start": measured, "middle": measured_middle, "stop": stop, "fine": fine}


def clocked_deck(header, netlists, cell, vdd, levels, bit, sequence, load_pf) -> str:
    clocked = cell.clocked
    clock_low, clock_high = pin_swing(levels, clocked.clock, vdd)
    data_low, data_high = pin_swing(levels, clocked.data, vdd)

    def pair(pin, low, high, first, edges):
        partner = cell.pairs[pin]
        level = {1: high, 0: low}
        other = {1: low, 0: high}
        return [f"v{pin.lower()} {pin.lower()} 0 "
                + levels_pwl(level[first], [(start, length, level[b]) for start, length, b in edges]),
                f"v{partner.lower()} {partner.lower()} 0 "
                + levels_pwl(other[first], [(start, length, other[b]) for start, length, b in edges])]

    loads = "\n".join(f"cload_{out.pin.lower()} {out.pin.lower()} 0 {load_pf:g}p" for out in cell.outputs)
    data, partner = clocked.data.lower(), cell.pairs[clocked.data].lower()
    clock, clock_n = clocked.clock.lower(), cell.pairs[clocked.clock].lower()
    saved = " ".join(f"v({out.pin.lower()})" for out in cell.outputs)
    lines = [header, *[f".include {path}" for path in netlists], instance(cell, {}), supplies(cell, vdd),
             *pair(clocked.clock, clock_low, clock_high, 0, sequence["clock"]),
             *pair(clocked.data, data_low, data_high, 1 - bit, sequence["data"]),
             *([fine_steps(sequence["fine"])] if sequence["fine"] else []),
             loads, ".option method=gear", ".control", "set num_threads=1", "set wr_singlescale",
             f"tran {FINE_STEP_PS / 2:g}p {sequence['stop']:g}p 0 "
             f"{QUIET_STEP_PS if sequence['fine'] else FINE_STEP_PS:g}p",
             f"wrdata arc.txt v({clock}) i(v{clock}) i(v{clock_n}) i(v{data}) i(v{partner}) {saved}",
             ".endc", ".end"]
    return "\n".join(lines)


def differential_edge(time: list, out: list, out_n: list, bit: int, after: float) -> dict:
    """When Q - Q_N crosses zero towards the bit after a time, and whether it holds the bit to the end."""
    sign = 1 if bit else -1
    difference = [sign * (q - q_n) for q, q_n in zip(out, out_n)]
    before = [value for t, value in zip(time, difference) if t <= after]
    if not before or before[-1] > 0:
        raise CharacteriseError("Q does not hold the opposite of the bit before the measured clock edge")
    swing = -before[-1]
    try:
        middle = crossing(time, difference, 0.0, after)
    except CharacteriseError:
        return {"middle": None, "holds": False}
    return {"middle": middle, "holds": difference[-1] > 0.5 * swing}


def run_clocked(job: dict, kind: str, offset_ps: float) -> dict:
    sequence = clocked_sequence(kind, job["bit"], offset_ps, ramp_ps(job["data_slew"]), ramp_ps(job["clock_slew"]))
    deck = clocked_deck(job["header"], job["netlists"], job["cell"], job["vdd"], job["levels"], job["bit"],
                        sequence, job["load"])
    name = "_".join(str(part) for part in job["key"]) + f"_{offset_ps:.4f}"
    run_ngspice(_folder, name, deck)
    outputs = job["cell"].outputs
    columns = read_columns(_folder / "arc.txt", 6 + len(outputs))
    time = columns[0]
    result = differential_edge(time, columns[6], columns[7], job["bit"], sequence["start"] * 1e-12)
    result.update(time=time, columns=columns, sequence=sequence)
    return result


def passes(run: dict, reference: float, sequence: dict) -> bool:
    if run["middle"] is None or not run["holds"]:
        return False
    return run["middle"] - sequence["middle"] * 1e-12 <= PUSHOUT * reference


def settled(job: dict) -> float:
    """Clock-to-Q in s of the settled run."""
    run = run_clocked(job, "settled", 0.0)
    if run["middle"] is None or not run["holds"]:
        raise CharacteriseError(f"{job['key']}: Q does not take D in the settled run")
    return run["middle"] - run["sequence"]["middle"] * 1e-12


def root_range(kind: str, clock_slew: float) -> tuple:
    good, bad = RANGES[kind]
    return good, ramp_ps(clock_slew) if bad is None else bad


def resolution(kind: str, clock_slew: float) -> float:
    good, bad = root_range(kind, clock_slew)
    return (good - bad) / 2 ** ROOT_STEPS


def search(job: dict) -> float:
    """The least passing offset, in ns. A root halves its kind's whole range; any other search halves a
    bracket around job["centre_ps"], job["steps"] times. Neither runs the bracket's ends, so a search
    that never saw a run pass and one fail fails."""
    kind = job["constraint"]
    if job.get("centre_ps") is None:
        good, bad = root_range(kind, job["clock_slew"])
        steps = ROOT_STEPS
    else:
        steps = job["steps"]
        half = resolution(kind, job["clock_slew"]) * 2 ** steps / 2
        good, bad = job["centre_ps"] + half, job["centre_ps"] - half
    top, bottom = good, bad
    reference = job["reference_ps"] * 1e-12
    passed = failed = False
    for _ in range(steps):
        middle = (good + bad) / 2
        run = run_clocked(job, kind, middle)
        if passes(run, reference, run["sequence"]):
            good, passed = middle, True
        else:
            bad, failed = middle, True
    if not passed:
        raise CharacteriseError(f"{job['key']}: Q misses D at every offset tried between {bottom:g} and {top:g} ps")
    if not failed:
        raise CharacteriseError(f"{job['key']}: Q takes D at every offset tried between {bottom:g} and {top:g} ps")
    return good / 1000


# workers

_folder = None


def start_worker(slots, build):
    global _folder
    _folder = Path(build) / f"worker_{slots.get()}"
    _folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_models().parent / ".spiceinit", _folder)


def run_job(job: dict) -> dict:
    kind = job["kind"]
    name = "_".join(str(part) for part in job["key"])
    if kind == "arc":
        deck, start, length = arc_deck(job["header"], job["netlists"], job["cell"], job["vdd"], job["swing"],
                                       job["pin"], job["rising"], job["slew"], job["load"])
        run_ngspice(_folder, name, deck)
        outputs = job["cell"].outputs
        columns = read_columns(_folder / "arc.txt", 4 + len(outputs))
        time = columns[0]
        swing = job["swing"][1] - job["swing"][0]
        step = swing if job["rising"] else -swing
        into_pin = [-value for value in columns[2]]
        into_partner = [-value for value in columns[3]]
        result = {"capacitance_ff": input_charge(time, into_pin, start, length) / step * 1e15,
                  "partner_capacitance_ff": input_charge(time, into_partner, start, length) / -step * 1e15,
                  "input_middle": start + length / 2}
        for index, output in enumerate(outputs):
            result[output.pin] = edge(time, columns[4 + index], start)
        return {"key": job["key"], **result}
    if kind == "clocked_arc":
        run = run_clocked(job, "arc", 0.0)
        time, columns, sequence = run["time"], run["columns"], run["sequence"]
        clocked = job["cell"].clocked
        clock_swing = job["clock_levels"][1] - job["clock_levels"][0]
        data_swing = job["data_levels"][1] - job["data_levels"][0]
        data_step = data_swing if job["bit"] else -data_swing
        measured = sequence["start"] * 1e-12
        falling = CLOCK_LOW_PS * 1e-12
        data_start = sequence["data"][0][0] * 1e-12
        result = {
            "clock_rise_ff": input_charge(time, [-i for i in columns[2]], measured, ramp_ps(job["clock_slew"]) * 1e-12)
                             / clock_swing * 1e15,
            "clock_n_fall_ff": input_charge(time, [-i for i in columns[3]], measured,
                                            ramp_ps(job["clock_slew"]) * 1e-12) / -clock_swing * 1e15,
            "clock_fall_ff": input_charge(time, [-i for i in columns[2]], falling, FIXED_RAMP_PS * 1e-12,
                                          data_start) / -clock_swing * 1e15,
            "clock_n_rise_ff": input_charge(time, [-i for i in columns[3]], falling, FIXED_RAMP_PS * 1e-12,
                                            data_start) / clock_swing * 1e15,
            "data_ff": input_charge(time, [-i for i in columns[4]], data_start, FIXED_RAMP_PS * 1e-12, measured)
                       / data_step * 1e15,
            "data_n_ff": input_charge(time, [-i for i in columns[5]], data_start, FIXED_RAMP_PS * 1e-12, measured)
                         / -data_step * 1e15,
            "input_middle": sequence["middle"] * 1e-12,
        }
        for index, output in enumerate(job["cell"].outputs):
            result[output.pin] = edge(time, columns[6 + index], measured)
        return {"key": job["key"], **result}
    if kind == "settled":
        return {"key": job["key"], "delay_ps": settled(job) * 1e12}
    if kind == "search":
        value = search(job)
        return {"key": job["key"], "value_ns": value, "value_ps": value * 1000}
    if kind == "power":
        output = run_ngspice(_folder, name, power_deck(job["header"], job["netlists"], job["cell"], job["vdd"],
                                                       job["states"]))
        return {"key": job["key"], "power_mw": printed(output, "power_mw", _folder / f"{name}.log")}
    if kind == "bias_pin":
        output = run_ngspice(_folder, name, bias_pin_deck(job["header"], job["netlists"], job["cell"],
                                                          job["vdd"], job["states"]))
        return {"key": job["key"], "capacitance_ff": printed(output, "capacitance_ff", _folder / f"{name}.log")}
    if kind == "analog_pin":
        output = run_ngspice(_folder, name, analog_pin_deck(job["header"], job["netlists"], job["cell"], job["vdd"],
                                                            job["pin"]))
        return {"key": job["key"], "capacitance_ff": printed(output, "capacitance_ff", _folder / f"{name}.log")}
    raise CharacteriseError(f"unknown job {kind}")


# planning

def input_states(cell: CellModel, levels: dict, vdd: float) -> list:
    """Every legal input state: each pair complementary."""
    states = [{}]
    for pin, partner in cell.pairs.items():
        low, high = pin_swing(levels, pin, vdd)
        partner_low, partner_high = pin_swing(levels, partner, vdd)
        states = [dict(state, **{pin: value, partner: other, "_" + pin: bit})
                  for state in states
                  for bit, value, other in ((1, high, partner_low), (0, low, partner_high))]
    return states


CMOS_DEVICE = re.compile(r"\bsg13_(lv|hv)_(nmos|pmos)\b|\bd(p)?antenna\b|^\s*d", re.IGNORECASE | re.MULTILINE)


def uses_cmos(netlists: list) -> bool:
    """Whether any netlist holds a MOS or a diode of the kit, whose models the header must then load."""
    return any(CMOS_DEVICE.search(Path(path).read_text(errors="replace")) for path in netlists)


def plan(cell: CellModel, corner: template.Corner, levels: dict, netlists: list) -> list:
    header = deck_header(corner, uses_cmos(netlists))
    base = {"header": header, "netlists": [str(Path(path).resolve()) for path in netlists], "cell": cell, "vdd": corner.vcc}
    jobs = []
    for state in input_states(cell, levels, corner.vcc):
        bits = "".join(str(state[key]) for key in sorted(state) if key.startswith("_")) or "none"
        jobs.append(dict(base, kind="power", states=state, key=(corner.name, cell.name, "power", bits)))
    for pin in cell.analog_pins:
        jobs.append(dict(base, kind="analog_pin", pin=pin, key=(corner.name, cell.name, "analog_pin", pin)))
    if cell.bias_pin:
        state = input_states(cell, levels, corner.vcc)[0]
        jobs.append(dict(base, kind="bias_pin", states=state, key=(corner.name, cell.name, "bias_pin")))
    if cell.clocked:
        return jobs + clocked_jobs(cell, corner, levels, base)
    for pin in cell.pairs:
        swing = pin_swing(levels, pin, corner.vcc)
        for rising in (True, False):
            for slew_index, slew in enumerate(SLEWS_NS):
                for load_index, load in enumerate(cell.loads):
                    jobs.append(dict(base, kind="arc", pin=pin, rising=rising, slew=slew, load=load, swing=swing,
                                     key=(corner.name, cell.name, pin, "rise" if rising else "fall",
                                          slew_index, load_index)))
    return jobs


def neighbour(constraint: str, bit: int, point: tuple):
    """The search whose result centres this one's bracket, as (constraint, bit, point), and the number of
    halvings, or None for a root. Bit 0 takes bit 1's result at the same point. Bit 1's setup has a root
    in each clock column of the middle row, and the other rows take the middle row's point of their
    column, because setup moved by up to 3.3 ps from one clock transition to the next at ss in a run
    with a root at every point. Bit 1's hold has one root in the middle of its table, from which the
    other points lay at most 2.5 ps in that run."""
    if not bit:
        return (constraint, 1, point), BIT_STEPS
    data_index, clock_index = point
    if constraint == "setup" and data_index != 1:
        return (constraint, 1, (1, clock_index)), TABLE_STEPS
    if constraint == "hold" and point != (1, 1):
        return (constraint, 1, (1, 1)), TABLE_STEPS
    return None


def clocked_jobs(cell: CellModel, corner: template.Corner, levels: dict, base: dict) -> list:
    clocked = cell.clocked
    base = dict(base, levels=levels, clock_levels=pin_swing(levels, clocked.clock, corner.vcc),
                data_levels=pin_swing(levels, clocked.data, corner.vcc))
    fixed_slew = FIXED_RAMP_PS * (SLEW_HIGH - SLEW_LOW) / 1000
    prefix = (corner.name, cell.name)
    jobs = []
    for bit in (1, 0):
        direction = "rise" if bit else "fall"
        for slew_index, slew in enumerate(SLEWS_NS):
            for load_index, load in enumerate(cell.loads):
                jobs.append(dict(base, kind="clocked_arc", bit=bit, clock_slew=slew, data_slew=fixed_slew, load=load,
                                 key=(*prefix, clocked.clock, direction, slew_index, load_index)))
        # one settled clock-to-Q for each clock transition, which every search at that transition is held to
        for clock_index, clock_slew in enumerate(SLEWS_NS):
            jobs.append(dict(base, kind="settled", bit=bit, clock_slew=clock_slew, data_slew=fixed_slew,
                             load=SEARCH_LOAD_PF, rank=0, key=(*prefix, "settled", direction, clock_index)))
        for data_index, data_slew in enumerate(SLEWS_NS):
            for clock_index, clock_slew in enumerate(SLEWS_NS):
                for constraint in ("setup", "hold"):
                    jobs.append(dict(base, kind="search", constraint=constraint, bit=bit, clock_slew=clock_slew,
                                     data_slew=data_slew, load=SEARCH_LOAD_PF, rank=0,
                                     **search_plan(prefix, constraint, bit, (data_index, clock_index))))
        for pulse in ("high", "low"):
            jobs.append(dict(base, kind="search", constraint=pulse, bit=bit, clock_slew=SLEWS_NS[PULSE_SLEW_INDEX],
                             data_slew=fixed_slew, load=SEARCH_LOAD_PF, rank=0,
                             **search_plan(prefix, pulse, bit, (PULSE_SLEW_INDEX, PULSE_SLEW_INDEX))))
    return jobs


def search_key(prefix: tuple, constraint: str, bit: int, point: tuple) -> tuple:
    direction = "rise" if bit else "fall"
    if constraint in ("high", "low"):
        return (*prefix, constraint, direction)
    return (*prefix, constraint, direction, *point)


def search_plan(prefix: tuple, constraint: str, bit: int, point: tuple) -> dict:
    """A search's key, its number of halvings, and the settled run and neighbour whose results it needs."""
    needs = {"reference_ps": ((*prefix, "settled", "rise" if bit else "fall", point[1]), "delay_ps")}
    found = neighbour(constraint, bit, point)
    if found:
        needs["centre_ps"] = (search_key(prefix, *found[0]), "value_ps")
    return {"key": search_key(prefix, constraint, bit, point), "needs": needs,
            "steps": found[1] if found else ROOT_STEPS}


def run_all(jobs: list, build: Path, workers: int) -> dict:
    """Every job's result by key. A job whose "needs" maps its fields to (key, name) of other jobs' results
    starts once those results are in, so what it runs does not depend on which worker finished first.
    At most one job per worker is queued, and jobs of a lower "rank" go first."""
    keys = [job["key"] for job in jobs]
    if len(set(keys)) != len(keys):
        raise CharacteriseError("two jobs have the same key")
    for job in jobs:
        for key, _ in job.get("needs", {}).values():
            if key not in keys:
                raise CharacteriseError(f"{job['key']} needs {key}, which no job gives")
    build.mkdir(parents=True, exist_ok=True)
    workers = max(1, min(workers, len(jobs)))
    manager = multiprocessing.Manager()
    slots = manager.Queue()
    for index in range(workers):
        slots.put(index)
    finished = queue.SimpleQueue()
    results, waiting, running = {}, sorted(jobs, key=lambda job: job.get("rank", 1)), 0
    with multiprocessing.Pool(workers, initializer=start_worker, initargs=(slots, str(build))) as pool:
        while waiting or running:
            ready = [job for job in waiting if all(key in results for key, _ in job.get("needs", {}).values())]
            for job in ready[: workers - running]:
                waiting.remove(job)
                given = {field: results[key][name] for field, (key, name) in job.get("needs", {}).items()}
                pool.apply_async(run_job, (dict(job, **given),), callback=finished.put, error_callback=finished.put)
                running += 1
            if not running:
                raise CharacteriseError("jobs wait on each other")
            outcome = finished.get()
            running -= 1
            if isinstance(outcome, BaseException):
                raise outcome
            results[outcome["key"]] = outcome
    return results


# tables

@dataclass
class CellTables:
    cell: CellModel
    area: float
    leakage_mw: dict
    capacitance_pf: dict
    arcs: dict
    constraints: dict = field(default_factory=dict)


def collect(cell: CellModel, corner: str, results: dict, area: float) -> CellTables:
    leakage = {key[3]: result["power_mw"] for key, result in results.items()
               if key[:3] == (corner, cell.name, "power")}
    capacitance = {}
    arcs = {}
    if cell.clocked:
        return collect_clocked(cell, corner, results, area, leakage)
    for pin, partner in cell.pairs.items():
        runs = [result for key, result in results.items() if key[:3] == (corner, cell.name, pin)]
        capacitance[pin] = sum(run["capacitance_ff"] for run in runs) / len(runs) / 1000
        capacitance[partner] = sum(run["partner_capacitance_ff"] for run in runs) / len(runs) / 1000
        for output in cell.outputs:
            if output.related != pin:
                continue
            arc = Arc()
            for key, result in results.items():
                if key[:3] != (corner, cell.name, pin):
                    continue
                measured = result[output.pin]
                direction = "rise" if measured["rising"] else "fall"
                arc.delay[(direction, key[4], key[5])] = (measured["middle"] - result["input_middle"]) * 1e9
                arc.transition[(direction, key[4], key[5])] = measured["transition"] * 1e9
            arcs[(pin, output.pin)] = arc
    if cell.bias_pin:
        capacitance[cell.bias_pin] = results[(corner, cell.name, "bias_pin")]["capacitance_ff"] / 1000
    for pin in cell.analog_pins:
        capacitance[pin] = results[(corner, cell.name, "analog_pin", pin)]["capacitance_ff"] / 1000
    return CellTables(cell, area, leakage, capacitance, arcs)


def collect_clocked(cell: CellModel, corner: str, results: dict, area: float, leakage: dict) -> CellTables:
    clocked = cell.clocked
    clock_n, data_n = cell.pairs[clocked.clock], cell.pairs[clocked.data]
    runs = [result for key, result in results.items() if key[:3] == (corner, cell.name, clocked.clock)]
    if not runs:
        raise CharacteriseError(f"no clock-to-Q runs of {cell.name} at {corner}")

    def average(*names):
        values = [run[name] for run in runs for name in names]
        return sum(values) / len(values) / 1000

    capacitance = {clocked.clock: average("clock_rise_ff", "clock_fall_ff"),
                   clock_n: average("clock_n_rise_ff", "clock_n_fall_ff"),
                   clocked.data: average("data_ff"), data_n: average("data_n_ff")}
    if cell.bias_pin:
        capacitance[cell.bias_pin] = results[(corner, cell.name, "bias_pin")]["capacitance_ff"] / 1000

    arcs = {}
    for output in cell.outputs:
        arc = Arc()
        for key, result in results.items():
            if key[:3] != (corner, cell.name, clocked.clock):
                continue
            measured = result[output.pin]
            direction = "rise" if measured["rising"] else "fall"
            arc.delay[(direction, key[4], key[5])] = (measured["middle"] - result["input_middle"]) * 1e9
            arc.transition[(direction, key[4], key[5])] = measured["transition"] * 1e9
        arcs[(clocked.clock, output.pin)] = arc
    constraints = {}
    for kind in ("setup", "hold"):
        constraints[kind] = {(key[3], key[4], key[5]): result["value_ns"] for key, result in results.items()
                             if key[:3] == (corner, cell.name, kind)}
    for pulse in ("high", "low"):
        widths = [result["value_ns"] for key, result in results.items() if key[:3] == (corner, cell.name, pulse)]
        if len(widths) != 2:
            raise CharacteriseError(f"{cell.name} at {corner} has {len(widths)} {pulse} pulse searches, not 2")
        constraints[pulse] = max(widths)
    return CellTables(cell, area, leakage, capacitance, arcs, constraints)


# Liberty

def numbers(values) -> str:
    return ", ".join(f"{value:.5g}" for value in values)


def table(name: str, values: dict, direction: str, cell: CellModel) -> list:
    rows = []
    for slew_index in range(len(SLEWS_NS)):
        row = [values[(direction, slew_index, load_index)] for load_index in range(len(cell.loads))]
        if any(value <= 0 for value in row):
            raise CharacteriseError(f"{name} holds {row}, a value of zero or less")
        rows.append(f'"{numbers(row)}"')
    return [f"        {name} ({cell.template}) {{",
            "          values ( \\",
            *[f"            {row}{', ' if index < len(rows) - 1 else ''}\\" for index, row in enumerate(rows)],
            "          );",
            "        }"]


CONSTRAINT_TEMPLATE = "constraint_3x3"


def constraint_table(name: str, values: dict, direction: str) -> list:
    """A setup or hold table: rows by the data pin's transition, columns by the clock's. Values may be negative."""
    rows = []
    for data_index in range(len(SLEWS_NS)):
        row = [values[(direction, data_index, clock_index)] for clock_index in range(len(SLEWS_NS))]
        rows.append(f'"{numbers(row)}"')
    return [f"        {name} ({CONSTRAINT_TEMPLATE}) {{",
            "          values ( \\",
            *[f"            {row}{', ' if index < len(rows) - 1 else ''}\\" for index, row in enumerate(rows)],
            "          );",
            "        }"]


def clocked_pins(tables: CellTables) -> list:
    cell, clocked = tables.cell, tables.cell.clocked
    constraints = tables.constraints
    lines = []
    for name in (clocked.clock, cell.pairs[clocked.clock]):
        lines += [f"    pin ({name}) {{", "      direction : input;",
                  f"      capacitance : {tables.capacitance_pf[name]:.5g};"]
        if name == clocked.clock:
            lines += ["      clock : true;",
                      f"      min_pulse_width_high : {constraints['high']:.5g};",
                      f"      min_pulse_width_low : {constraints['low']:.5g};"]
        lines.append("    }")
    for name in (clocked.data, cell.pairs[clocked.data]):
        lines += [f"    pin ({name}) {{", "      direction : input;",
                  f"      capacitance : {tables.capacitance_pf[name]:.5g};"]
        if name == clocked.data:
            for kind in ("setup", "hold"):
                lines += ["      timing () {", f'        related_pin : "{clocked.clock}";',
                          f"        timing_type : {kind}_rising;",
                          *constraint_table("rise_constraint", constraints[kind], "rise"),
                          *constraint_table("fall_constraint", constraints[kind], "fall"),
                          "      }"]
        lines.append("    }")
    return lines


def cell_group(tables: CellTables) -> list:
    cell = tables.cell
    leakage_mw = sum(tables.leakage_mw.values()) / len(tables.leakage_mw)
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {tables.area:.4f};",
             f"    cell_leakage_power : {leakage_mw * 1000:.2f};"]
    if not cell.logic:
        lines.append("    dont_use : true;")
    if len(tables.leakage_mw) > 1:
        for bits, value in sorted(tables.leakage_mw.items()):
            when = " & ".join(pin if bit == "1" else f"!{pin}" for pin, bit in zip(cell.pairs, bits))
            lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {value * 1000:.2f};", "    }"]
    lines += ["    pg_pin (VCC) {", "      voltage_name : VCC;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VEE) {", "      voltage_name : VEE;", "      pg_type : primary_ground;", "    }"]
    if cell.clocked:
        lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{cell.clocked.clock}";',
                  f'      next_state : "{cell.clocked.data}";', "    }", *clocked_pins(tables)]
    else:
        for pin, partner in cell.pairs.items():
            for name in (pin, partner):
                lines += [f"    pin ({name}) {{", "      direction : input;",
                          f"      capacitance : {tables.capacitance_pf[name]:.5g};", "    }"]
    if cell.bias_pin:
        lines += [f"    pin ({cell.bias_pin}) {{", "      direction : input;",
                  f"      capacitance : {tables.capacitance_pf[cell.bias_pin]:.5g};", "    }"]
    elif cell.analog_pins:
        for name in cell.analog_pins:
            lines += [f"    pin ({name}) {{", "      direction : inout;",
                      f"      capacitance : {tables.capacitance_pf[name]:.5g};", "    }"]
    else:
        lines += ["    pin (VB) {", "      direction : output;", "    }"]
    for output in cell.outputs:
        arc = tables.arcs[(output.related, output.pin)]
        lines += [f"    pin ({output.pin}) {{", "      direction : output;", f'      function : "{output.function}";',
                  "      timing () {", f'        related_pin : "{output.related}";',
                  f"        timing_sense : {output.sense};",
                  f"        timing_type : {'rising_edge' if cell.clocked else 'combinational'};",
                  *table("cell_rise", arc.delay, "rise", cell), *table("cell_fall", arc.delay, "fall", cell),
                  *table("rise_transition", arc.transition, "rise", cell),
                  *table("fall_transition", arc.transition, "fall", cell),
                  "      }", "    }"]
    lines.append("  }")
    return lines


def liberty(corner: template.Corner, cells: list) -> str:
    lines = [f"/* edrix_cml_{corner.name}: written by python -m edrix.characterise from the netlists of",
             "   signoff extract, with VB from cml_bias. Do not edit; rerun make lib. */",
             f"library (edrix_cml_{corner.name}) {{",
             "  delay_model : table_lookup;",
             "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";",
             "  current_unit : \"1mA\";",
             "  pulling_resistance_unit : \"1kohm\";",
             "  leakage_power_unit : \"1uW\";",
             "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vcc:g};",
             f"  voltage_map (VCC, {corner.vcc:g});",
             "  voltage_map (VEE, 0);"]
    for edge_name in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge_name} : 50;", f"  output_threshold_pct_{edge_name} : 50;",
                  f"  slew_lower_threshold_pct_{edge_name} : {SLEW_LOW * 100:g};",
                  f"  slew_upper_threshold_pct_{edge_name} : {SLEW_HIGH * 100:g};"]
    lines += ["  slew_derate_from_library : 1;",
              f"  operating_conditions ({corner.name}) {{",
              f"    process : 1;", f"    temperature : {corner.temp:g};", f"    voltage : {corner.vcc:g};", "  }",
              f"  default_operating_conditions : {corner.name};"]
    templates = {}
    for tables in cells:
        if tables.cell.outputs and templates.setdefault(tables.cell.template, tables.cell.loads) != tables.cell.loads:
            raise CharacteriseError(f"template {tables.cell.template} is given two load indexes")
    if any(tables.cell.clocked for tables in cells):
        lines += [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f'    index_1 ("{numbers(SLEWS_NS)}");',
                  f'    index_2 ("{numbers(SLEWS_NS)}");',
                  "  }"]
    for name, loads in templates.items():
        lines += [f"  lu_table_template ({name}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{numbers(SLEWS_NS)}");',
                  f'    index_2 ("{numbers(loads)}");',
                  "  }"]
    for tables in cells:
        lines += cell_group(tables)
    lines.append("}")
    return "\n".join(lines) + "\n"


# command

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m edrix.characterise")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef")
    parser.add_argument("--lib", type=Path, default=ROOT / "build" / "lib")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "characterise")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="default: the cores this process may use")
    parser.add_argument("--corner", action="append", help="default: every corner of the specification")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args(argv)

    try:
        levels = read_levels()
        corners = [corner for corner in template.corners()
                   if not arguments.corner or corner.name in arguments.corner]
        if not corners:
            raise CharacteriseError(f"no corner named {arguments.corner}")
        netlists = []
        for name in ("cml_bias", *arguments.cells):
            path = arguments.extracted / f"{name}.spice"
            if not path.is_file():
                raise CharacteriseError(f"no extracted netlist {path}; run signoff extract first")
            if path not in netlists:
                netlists.append(path)
        jobs = []
        for corner in corners:
            for name in arguments.cells:
                if name not in CELLS:
                    raise CharacteriseError(f"{name} has no characterisation model")
                jobs += plan(CELLS[name], corner, levels.get(name, {}), netlists)
        results = run_all(jobs, arguments.runs, arguments.workers)

        arguments.lib.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            cells = [collect(CELLS[name], corner.name, results, lef_area(arguments.lef / f"{name}.lef"))
                     for name in arguments.cells]
            path = arguments.lib / f"edrix_cml_{corner.name}.lib"
            path.write_text(liberty(corner, cells))
            print(f"lib: {path}")
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
