"""doc/datasheet.rst from the Liberty files, the signoff bench runs, the toggle-rate search and the kit's Liberty."""
import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from edrix import hbt, nldm, template, time_constant, toggle_rate

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "make datasheet"
KIT_CELL = "sg13g2_buf_1"
KIT_KIND = {"tt": "typ", "ss": "slow"}
KIT_RATE_HZ = 1e9
CELL = "cml_buf_1"
FOLLOWER = "cml_ef_1"
TERMINATION = "cml_term_100"
FLIP_FLOP = "cml_dff_1"
KIT_FLIP_FLOP = "sg13g2_dfrbp_1"
FLIP_FLOP_FIGURES = ("dff_swing_q_mv", "dff_swing_q_n_mv", "dff_balance_mv", "dff_margin_y_mv", "dff_margin_y_n_mv",
                     "dff_tail_ma")
BIAS = "cml_bias"
SWING_FIGURES = ("swing_y_mv", "swing_y_n_mv", "buf_balance_mv", "margin_y_mv", "margin_y_n_mv", "tail_ma",
                 "ef_swing_y_mv", "ef_swing_y_n_mv", "ef_balance_mv", "ef_margin_y_mv", "ef_margin_y_n_mv",
                 "ef_tail_ma")
RINGING_FIGURES = ("one_rise_pct", "one_fall_pct", "four_rise_pct", "four_fall_pct", "level_shift_mv",
                   "clock_pair_ff")
TERMINATION_FIGURES = ("resistance_ohm", "half_p_ohm", "half_n_ohm", "common_mode_ohm", "common_mode_deg")
BIAS_FIGURES = ("vb", "bias_ma", "tail_ma", "swing_mv")
DELAY_FIGURES = ("buf_delay_ps", "tgate_ps", "tgate_ratio", "tgate_substrate_ps")
BIAS_TAILS = 32
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DatasheetError(Exception):
    pass


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error


# signoff bench runs

def run_command(folder: Path) -> str:
    """The signoff command that leaves its runs in folder, from the folder's place under build/signoff."""
    parts = Path(folder).resolve().parts
    if len(parts) >= 4 and parts[-2] == "spec" and parts[-4] == "signoff":
        configuration, bench = parts[-3], parts[-1]
        if configuration.endswith(f".sim.{bench}"):
            return f"signoff sim signoff/{configuration[:-len(bench) - 5]}.toml {bench}"
        if "." not in configuration:
            return f"signoff run signoff/{configuration}.toml"
    raise DatasheetError(f"{folder} is not a bench folder that signoff sim or signoff run leaves "
                         "(build/signoff/CONF.sim.BENCH/spec/BENCH or build/signoff/CONF/spec/BENCH)")


def corner_runs(folder: Path, corner: template.Corner) -> list:
    """The run folders of a bench at the corner's own supply and temperature, without mismatch."""
    if not Path(folder).is_dir():
        raise DatasheetError(f"no bench runs in {folder}")
    found = []
    for deck in sorted(Path(folder).glob("*/run.sp")):
        text = read_text(deck)
        first = text.splitlines()[0] if text else ""
        match = re.match(rf"\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C\b", first)
        if not match:
            raise DatasheetError(f"{deck}: can't read its first line '{first[:60]}'")
        if "_mismatch" in text or match.group(1) != corner.name:
            continue
        if abs(float(match.group(2)) - corner.vcc) < 1e-6 and abs(float(match.group(3)) - corner.temp) < 1e-6:
            found.append(deck.parent)
    if not found:
        raise DatasheetError(f"{folder}: no run at {corner.name}, {corner.vcc:g} V, {corner.temp:g} C")
    return found


def run_figures(run: Path, names) -> dict:
    """Every value that the deck (run.log) and its post script (post.log) printed under each name."""
    logs = [run / "run.log"] + ([run / "post.log"] if (run / "post.log").exists() else [])
    text = "\n".join(read_text(log) for log in logs)
    figures = {}
    for name in names:
        printed = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not printed:
            raise DatasheetError(f"{run} has no '{name} = ' line in {' or '.join(log.name for log in logs)}")
        for value in printed:
            if not re.fullmatch(NUMBER, value):
                raise DatasheetError(f"{run}: {name} = {value} is not a number")
        figures[name] = [float(value) for value in printed]
    return figures


def bench_figures(folder: Path, corner: template.Corner, names) -> dict:
    """The figures of the corner's run. signoff can leave two runs at the same point (one for the rows
    with a sweep, one for those without), so every such run must print the same."""
    runs = corner_runs(folder, corner)
    figures = run_figures(runs[0], names)
    for run in runs[1:]:
        if run_figures(run, names) != figures:
            raise DatasheetError(f"{runs[0]} and {run} are at the same point but print different figures")
    return figures


# toggle-rate search

@dataclass
class Toggle:
    rate_ghz: float
    first_fail_ghz: float
    low_ghz: float
    high_ghz: float
    stages: int
    steps: int
    command: str


def read_toggle(path: Path) -> dict:
    rows = list(csv.DictReader(read_text(path).splitlines()))
    results = {}
    for row in rows:
        try:
            results[row["corner"]] = Toggle(float(row["max_rate_ghz"]), float(row["first_fail_ghz"]),
                                            float(row["low_ghz"]), float(row["high_ghz"]), int(row["stages"]),
                                            int(row["steps"]), row["command"])
            if not row["command"]:
                raise ValueError("no command")
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: can't read row {row}") from error
    return results


@dataclass
class SearchStep:
    rate_ghz: float
    share: float
    wave: Path


def read_steps(path: Path) -> dict:
    steps = {}
    for row in csv.DictReader(read_text(path).splitlines()):
        try:
            step = SearchStep(float(row["rate_ghz"]), float(row["share"]), Path(path).parent / row["wave"])
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: can't read row {row}") from error
        steps.setdefault(row["corner"], []).append(step)
    return steps


@dataclass
class FlipFlopRate:
    rate_ghz: float
    first_fail_ghz: float
    share: float
    low_ghz: float
    high_ghz: float
    steps: int
    command: str


def read_flip_flop_rate(path: Path) -> dict:
    results = {}
    for row in csv.DictReader(read_text(path).splitlines()):
        try:
            results[row["corner"]] = FlipFlopRate(float(row["max_rate_ghz"]), float(row["first_fail_ghz"]),
                                                  float(row["share"]), float(row["low_ghz"]), float(row["high_ghz"]),
                                                  int(row["steps"]), row["command"])
            if not row["command"]:
                raise ValueError("no command")
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: can't read row {row}") from error
    return results


# Liberty and LEF

def lef_area(path: Path) -> float:
    match = re.search(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})", read_text(path))
    if not match:
        raise DatasheetError(f"no SIZE in {path}")
    return float(match.group(1)) * float(match.group(2))


def kit_file(folder: Path, corner: template.Corner) -> Path:
    temperature = f"m{-corner.temp:g}" if corner.temp < 0 else f"{corner.temp:g}"
    name = f"sg13g2_stdcell_{KIT_KIND[corner.name]}_{corner.vdd_core:.2f}".replace(".", "p")
    return Path(folder) / f"{name}V_{temperature}C.lib"


def check_conditions(library: nldm.Library, voltage: float, temperature: float):
    if abs(library.nom_voltage - voltage) > 1e-6 or abs(library.nom_temperature - temperature) > 1e-6:
        raise DatasheetError(f"{library.source} is at {library.nom_voltage:g} V and {library.nom_temperature:g} C, "
                             f"not {voltage:g} V and {temperature:g} C")


def middle_slew(cell: nldm.Cell, output: str, related: str) -> float:
    table = cell.table(cell.timing(output, related), "cell_rise", cell.library.time, cell.where)
    return table.slews[len(table.slews) // 2]


@dataclass
class Arc:
    output: str
    edge: str
    delay: float
    transition: float


def like_load_arcs(cell: nldm.Cell, related: str, slew: float) -> list:
    load = cell.capacitance(related)
    arcs = []
    for output in cell.outputs():
        for edge in ("rise", "fall"):
            arcs.append(Arc(output, edge, cell.delay(output, related, edge, slew, load),
                            cell.transition(output, related, edge, slew, load)))
    if not arcs:
        raise DatasheetError(f"{cell.where} has no output pins")
    return arcs


def follower_arcs(cell: nldm.Cell, slew: float, load: float) -> list:
    arcs = []
    for output in cell.outputs():
        for edge in ("rise", "fall"):
            arcs.append(Arc(output, edge, cell.delay(output, "A", edge, slew, load),
                            cell.transition(output, "A", edge, slew, load)))
    if not arcs:
        raise DatasheetError(f"{cell.where} has no output pins")
    return arcs


@dataclass
class Follower:
    slew: float
    capacitance: float
    leakage: float
    one: list
    four: list


def follower_figures(library: nldm.Library) -> Follower:
    """cml_ef_1 at the middle transition, into one and into four clock pairs."""
    cell = library.cell(FOLLOWER)
    slew = middle_slew(cell, "Y", "A")
    one, four = (follower_arcs(cell, slew, pairs * template.CLOCK_PAIR_PF * 1e-12) for pairs in (1, 4))
    return Follower(slew, cell.capacitance("A"), cell.leakage, one, four)


@dataclass
class Clocked:
    """A flip-flop read from its Liberty: clock-to-Q at one D input of load and the clock's middle
    transition, setup and hold with D and CK at that transition, and the toggle rate that the tables allow
    at their first transition."""
    slew: float
    load: float
    clock_capacitance: float
    delays: dict
    setup: float
    hold: float
    high: float
    low: float
    leakage: float
    bound_delay: float
    bound_setup: float

    @property
    def delay(self) -> float:
        return max(self.delays.values())

    @property
    def bound_hz(self) -> float:
        """One clock period holds a clock-to-Q and a setup, and a high and a low pulse."""
        return 1 / max(self.bound_delay + self.bound_setup, self.high + self.low)


def clocked_figures(cell: nldm.Cell, clock: str, data: str, output: str) -> Clocked:
    table = cell.table(cell.timing(output, clock), "cell_rise", cell.library.time, cell.where)
    slew, first = table.slews[len(table.slews) // 2], table.slews[0]
    load = cell.capacitance(data)
    delays = {edge: cell.delay(output, clock, edge, slew, load) for edge in ("rise", "fall")}
    setup = max(cell.constraint(data, clock, "setup", edge, at=slew) for edge in ("rise", "fall"))
    hold = max(cell.constraint(data, clock, "hold", edge, at=slew) for edge in ("rise", "fall"))
    bound_delay = max(cell.delay(output, clock, edge, first, load) for edge in ("rise", "fall"))
    bound_setup = max(cell.constraint(data, clock, "setup", edge, first=True) for edge in ("rise", "fall"))
    return Clocked(slew, load, cell.capacitance(clock), delays, setup, hold, cell.pulse_width(clock, "high"),
                   cell.pulse_width(clock, "low"), cell.leakage, bound_delay, bound_setup)


@dataclass
class KitFlipFlop:
    figures: Clocked
    voltage: float
    clock_energy: float
    output_energy: float
    area: float

    def power(self, rate_hz: float) -> float:
        """Toggling at rate_hz: both clock edges every period, and every other period one rising and one
        falling Q edge with C·V² for the load."""
        load_energy = self.figures.load * self.voltage ** 2
        return self.figures.leakage + rate_hz * (self.clock_energy + (self.output_energy + load_energy) / 2)


def kit_flip_flop(folder: Path, corner: template.Corner) -> KitFlipFlop:
    library = nldm.read(kit_file(folder, corner))
    cell = library.cell(KIT_FLIP_FLOP)
    figures = clocked_figures(cell, "CLK", "D", "Q")
    clock_energy = sum(cell.pin_energy("CLK", edge, figures.slew) for edge in ("rise", "fall"))
    output_energy = sum(cell.energy("Q", "CLK", edge, figures.slew, figures.load) for edge in ("rise", "fall"))
    return KitFlipFlop(figures, library.nom_voltage, clock_energy, output_energy, cell.area)


def latch_estimate(corner: template.Corner) -> time_constant.LatchEstimate:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set, so the HBT card for the time-constant estimate can't be found")
    models = Path(root) / hbt.KIT_MODELS
    try:
        return time_constant.latch_estimate(models / hbt.MODEL_FILE, models / hbt.CORNER_LIBRARY,
                                            f"hbt_{corner.hbt}", corner.temp, corner.vcc)
    except time_constant.TimeConstantError as error:
        raise DatasheetError(str(error)) from error


@dataclass
class KitFigures:
    source: Path
    voltage: float
    load: float
    slew: float
    delays: dict
    leakage: float
    energy_rise: float
    energy_fall: float
    area: float

    @property
    def load_energy(self) -> float:
        return self.load * self.voltage ** 2

    def power(self, rate_hz: float) -> float:
        """A clock at rate_hz on A: one rising and one falling output edge per period."""
        return self.leakage + rate_hz * (self.energy_rise + self.energy_fall + self.load_energy)


def kit_figures(folder: Path, corner: template.Corner) -> KitFigures:
    path = kit_file(folder, corner)
    library = nldm.read(path)
    check_conditions(library, corner.vdd_core, corner.temp)
    cell = library.cell(KIT_CELL)
    load = cell.capacitance("A")
    slew = middle_slew(cell, "X", "A")
    delays = {edge: cell.delay("X", "A", edge, slew, load) for edge in ("rise", "fall")}
    return KitFigures(path, library.nom_voltage, load, slew, delays, cell.leakage,
                      cell.energy("X", "A", "rise", slew, load), cell.energy("X", "A", "fall", slew, load), cell.area)


# collection

@dataclass
class CornerFigures:
    corner: template.Corner
    liberty: Path
    slew: float
    load: float
    arcs: list
    swing: dict
    bias: dict
    delay: dict
    toggle: Toggle
    kit: KitFigures
    follower: Follower
    ringing: dict
    termination: dict
    tap_capacitance: float
    flip_flop: Clocked
    flip_flop_swing: dict
    flip_flop_rate: FlipFlopRate
    kit_flip_flop: KitFlipFlop
    latch: time_constant.LatchEstimate

    @property
    def worst_delay(self) -> float:
        return max(arc.delay for arc in self.arcs)

    @property
    def chain_delay_ps(self) -> float:
        return max(self.delay["buf_delay_ps"])


def collect(corner: template.Corner, arguments) -> CornerFigures:
    path = Path(arguments.lib) / f"edrix_cml_{corner.name}.lib"
    library = nldm.read(path)
    if library.name != f"edrix_cml_{corner.name}":
        raise DatasheetError(f"{path} holds library {library.name}, not edrix_cml_{corner.name}")
    check_conditions(library, corner.vcc, corner.temp)
    cell = library.cell(CELL)
    slew = middle_slew(cell, "Y", "A")
    arcs = like_load_arcs(cell, "A", slew)

    toggle = read_toggle(arguments.toggle)
    if corner.name not in toggle:
        raise DatasheetError(f"{arguments.toggle} has no result for {corner.name}")

    # one rising and one falling edge, or "the slower edge" means nothing
    delay = bench_figures(arguments.delay, corner, DELAY_FIGURES)
    if len(delay["buf_delay_ps"]) != 2:
        raise DatasheetError(f"{arguments.delay}: the {corner.name} run prints buf_delay_ps "
                             f"{len(delay['buf_delay_ps'])} times, not once for each edge")
    rates = read_flip_flop_rate(arguments.flip_flop_rate)
    if corner.name not in rates:
        raise DatasheetError(f"{arguments.flip_flop_rate} has no result for {corner.name}")
    return CornerFigures(corner, path, slew, cell.capacitance("A"), arcs,
                         bench_figures(arguments.swing, corner, SWING_FIGURES),
                         bench_figures(arguments.bias, corner, BIAS_FIGURES), delay,
                         toggle[corner.name], kit_figures(arguments.kit, corner), follower_figures(library),
                         bench_figures(arguments.ringing, corner, RINGING_FIGURES),
                         bench_figures(arguments.termination, corner, TERMINATION_FIGURES),
                         library.cell(TERMINATION).capacitance("CT"),
                         clocked_figures(library.cell(FLIP_FLOP), "CK", "D", "Q"),
                         bench_figures(arguments.swing, corner, FLIP_FLOP_FIGURES), rates[corner.name],
                         kit_flip_flop(arguments.kit, corner), latch_estimate(corner))


# text

def figure(values: list, scale: float = 1.0, digits: int = 1) -> str:
    low, high = min(values) * scale, max(values) * scale
    if f"{low:.{digits}f}" == f"{high:.{digits}f}":
        return f"{high:.{digits}f}"
    return f"{low:.{digits}f} to {high:.{digits}f}"


def table(header: list, rows: list, widths: str = "") -> list:
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {widths}")
    lines.append("")
    for row in [header, *rows]:
        if any(not str(cell).strip() for cell in row):
            raise DatasheetError(f"the row '{row[0]}' has an empty cell")
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def relative(path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


def render(figures: list, arguments) -> str:
    tt, ss = figures
    swing_run = run_command(arguments.swing)
    bias_run = run_command(arguments.bias)
    delay_run = run_command(arguments.delay)
    ringing_run = run_command(arguments.ringing)
    termination_run = run_command(arguments.termination)
    toggle_runs = sorted({corner.toggle.command for corner in figures})
    if len({(c.toggle.low_ghz, c.toggle.high_ghz, c.toggle.stages, c.toggle.steps) for c in figures}) != 1:
        raise DatasheetError("the toggle-rate searches at tt and ss differ in their bounds, stages or steps")
    buffer_area = lef_area(Path(arguments.lef) / f"{CELL}.lef")
    bias_area = lef_area(Path(arguments.lef) / f"{BIAS}.lef")
    follower_area = lef_area(Path(arguments.lef) / f"{FOLLOWER}.lef")
    termination_area = lef_area(Path(arguments.lef) / f"{TERMINATION}.lef")
    flip_flop_area = lef_area(Path(arguments.lef) / f"{FLIP_FLOP}.lef")
    rate_runs = sorted({corner.flip_flop_rate.command for corner in figures})
    if len({(c.flip_flop_rate.low_ghz, c.flip_flop_rate.high_ghz, c.flip_flop_rate.steps) for c in figures}) != 1:
        raise DatasheetError("the flip-flop rate searches at tt and ss differ in their bounds or steps")
    libraries = " and ".join(f"``{relative(corner.liberty)}``" for corner in figures)

    def per_corner(make):
        return [make(corner) for corner in figures]

    def power_mw(corner):
        return corner.corner.vcc * max(corner.swing["tail_ma"])

    def both(corner, name):
        return corner.swing[name] + corner.swing[name.replace("_y_", "_y_n_")]

    def slowest(arcs):
        return f"{max(arc.delay for arc in arcs) * 1e12:.2f}"

    def flip_flop_power_mw(corner):
        tails = corner.flip_flop_swing["dff_tail_ma"]
        if len(tails) != 4:
            raise DatasheetError(f"the swing run prints dff_tail_ma {len(tails)} times, not 4")
        return corner.corner.vcc * max(tails[0] + tails[1], tails[2] + tails[3])

    def flip_flop_both(corner, name):
        return corner.flip_flop_swing[name] + corner.flip_flop_swing[name.replace("_q_", "_q_n_").replace(
            "_y_", "_y_n_")]

    def picoseconds(value, digits=2):
        return f"{value * 1e12:.{digits}f}"

    def overshoot(corner, pairs):
        return f"{max(corner.ringing[pairs + '_rise_pct'] + corner.ringing[pairs + '_fall_pct']):.1f}"

    lines = [
        f".. Generated by ``{COMMAND}`` (python -m edrix.datasheet). Edit edrix/datasheet.py, never this file.",
        "",
        "Datasheet",
        "=========",
        "",
        "The figures below come from the extracted netlists at the two corners of the specification, "
        f"tt ({tt.corner.vcc:g} V, {tt.corner.temp:g} °C) and ss ({ss.corner.vcc:g} V, {ss.corner.temp:g} °C, "
        "with the worst-case resistor, capacitor and HBT models). Every row names the run that made it.",
        "",
        CELL,
        "-" * len(CELL),
        "",
        "The x1 buffer draws its tail current from VCC whatever it switches, so its power is VCC times the tail "
        "current at every rate (the larger of the two input states). "
        f"The delay is read from {libraries} at one like load, which is the capacitance "
        f"of pin A, and at the middle input transition of the tables ({tt.slew * 1e12:g} ps at tt, "
        f"{ss.slew * 1e12:g} ps at ss). It is the slowest of the rising and falling edges of Y and Y_N.",
        "",
        "The chain delay comes from the delay testbench, in which three cml_buf_1 shape the input edge of the "
        "measured buffer and its load drives one more. It is the slower of the rising and falling edges of Y, "
        "from 50 % to 50 % of each node's own swing. It need not equal the Liberty delay, whose input is a "
        "straight ramp.",
        "",
        "The time-constant estimate T_gate is half the 2T_gate of a single-level CML gate at a fan-out of one, "
        "as derived in High Speed Mixed Signal IC Design, Notes set 5 (Gate Delay Calculation). It takes the "
        "junction capacitances, base resistance and transit time of the npn13G2 card in the run's own HBT "
        f"section, with Io = {time_constant.IO * 1e3:g} mA and ΔV = {time_constant.SWING * 1e3:g} mV, and the "
        f"wiring capacitance of the extracted {CELL}. It is printed beside the simulated delay and is never a "
        f"pass mark. It reads low ({figure(tt.delay['tgate_ratio'], digits=2)} of the mean of both edges at tt, "
        f"{figure(ss.delay['tgate_ratio'], digits=2)} at ss). The method keeps only the first-order terms "
        "of the gate's transfer function and charges each node linearly in time, and it uses the nominal Io "
        f"and ΔV, while the ss tail runs {100 * (1 - max(ss.swing['tail_ma']) / (time_constant.IO * 1e3)):.0f} % "
        "low. The sum also has no term for "
        "the common emitter node or for the collector-substrate capacitance, which alone would add "
        f"{figure(tt.delay['tgate_substrate_ps'], digits=2)} ps at tt and "
        f"{figure(ss.delay['tgate_substrate_ps'], digits=2)} ps at ss. "
        "``python -m edrix.time_constant --corner ss --simulated-ps DELAY`` lists every term.",
        "",
        *table(["Figure", "tt", "ss", "Made by"], [
            ["Swing of Y and Y_N (mV)", *per_corner(lambda c: figure(both(c, "swing_y_mv"))), f"``{swing_run}``"],
            ["Swing difference, Y against Y_N (mV)",
             *per_corner(lambda c: figure(c.swing["buf_balance_mv"], digits=3)), f"``{swing_run}``"],
            ["Swing over 6kT/q + 6·Io·Rex (mV)", *per_corner(lambda c: figure(both(c, "margin_y_mv"))),
             f"``{swing_run}``"],
            ["Tail current (mA)", *per_corner(lambda c: figure(c.swing["tail_ma"], digits=3)), f"``{swing_run}``"],
            ["Power (mW)", *per_corner(lambda c: f"{power_mw(c):.2f}"), f"``{swing_run}``"],
            ["Pin A capacitance (fF)", *per_corner(lambda c: f"{c.load * 1e15:.2f}"), f"``{COMMAND}``"],
            ["Delay at one like load (ps)", *per_corner(lambda c: f"{c.worst_delay * 1e12:.2f}"), f"``{COMMAND}``"],
            ["Delay in a chain into one like load (ps)", *per_corner(lambda c: f"{c.chain_delay_ps:.2f}"),
             f"``{delay_run}``"],
            ["Time-constant estimate T_gate (ps)", *per_corner(lambda c: figure(c.delay["tgate_ps"], digits=2)),
             f"``{delay_run}``"],
            ["T_gate over the mean chain delay", *per_corner(lambda c: figure(c.delay["tgate_ratio"], digits=2)),
             f"``{delay_run}``"],
            ["Highest toggle rate (GHz)", *per_corner(lambda c: f"{c.toggle.rate_ghz:.1f}"),
             " and ".join(f"``{command}``" for command in toggle_runs)],
            ["Area (µm²)", f"{buffer_area:.1f}", f"{buffer_area:.1f}", f"``lef/{CELL}.lef``"],
        ], "40 15 15 30"),
        "The delay of each edge at one like load, from the same tables:",
        "",
        *table(["Output", "Edge", "tt delay (ps)", "tt transition (ps)", "ss delay (ps)", "ss transition (ps)"], [
            [arc.output, arc.edge, f"{arc.delay * 1e12:.2f}", f"{arc.transition * 1e12:.2f}",
             f"{other.delay * 1e12:.2f}", f"{other.transition * 1e12:.2f}"]
            for arc, other in zip(tt.arcs, ss.arcs)]),
        f"The toggle rate is the highest frequency of a clock on A at which the last of {tt.toggle.stages} "
        f"{CELL} in a chain "
        "still swings by 90 % of its own DC swing, measured differentially (Y against Y_N) as the smallest "
        f"peak-to-peak of its last {toggle_rate.MEASURED_PERIODS} periods. A clock at f carries a 1010 pattern "
        f"at 2f. Each stage drives the next and the last drives one more {CELL}, and one {BIAS} sets every "
        "tail. The input is an ideal source at A level with edges of "
        f"{toggle_rate.EDGE_SHARE * 100:g} % of the period. The search first checks that the chain passes at "
        f"{tt.toggle.low_ghz:g} GHz and fails at {tt.toggle.high_ghz:g} GHz, then halves the range "
        f"{tt.toggle.steps} times, and the table gives "
        f"the highest rate that passed (the first that failed was {tt.toggle.first_fail_ghz:.1f} GHz at tt and "
        f"{ss.toggle.first_fail_ghz:.1f} GHz at ss).",
        "",
        FOLLOWER,
        "-" * len(FOLLOWER),
        "",
        "The x1 emitter follower shifts an A-level pair down one Vbe to B level for the lower-tier inputs. Each "
        "side is an npn13G2 follower pulled down by a VB source through a level resistor of about 0.8 V, so "
        "that the source stays under the Vce and forward Vbc limits. A 2.2 fF MIM across the inputs makes them "
        "load the driving gate as a buffer's input does, which keeps that gate's low level from undershooting "
        "after a fast edge. Its swing and source current come from "
        f"the swing testbench, where it follows the outputs of a {CELL}, and its swing margin is taken against "
        "the rule of the x1 clock pair that it drives. Its power is the static power of the Liberty files, "
        "taken by the characteriser on the cell's own supply. The delays are read from "
        f"{libraries} at the middle input transition ({tt.follower.slew * 1e12:g} ps) into one and into four "
        f"clock pairs of {template.CLOCK_PAIR_PF * 1e3:g} fF each, and are the slowest edge of Y and Y_N. The "
        f"ringing testbench drives it from a {CELL} and gives the overshoot past the settled level on either "
        "edge as a share of the swing, the level shift from VCC to the settled high output, and the input "
        "charge of one clock pair over its swing.",
        "",
        *table(["Figure", "tt", "ss", "Made by"], [
            ["Level shift, VCC to Y high (mV)", *per_corner(lambda c: figure(c.ringing["level_shift_mv"])),
             f"``{ringing_run}``"],
            ["Swing of Y and Y_N (mV)", *per_corner(lambda c: figure(both(c, "ef_swing_y_mv"))), f"``{swing_run}``"],
            ["Swing difference, Y against Y_N (mV)",
             *per_corner(lambda c: figure(c.swing["ef_balance_mv"], digits=3)), f"``{swing_run}``"],
            ["Swing over the x1 clock pair's 6kT/q + 6·Io·Rex (mV)",
             *per_corner(lambda c: figure(both(c, "ef_margin_y_mv"))), f"``{swing_run}``"],
            ["Source current (mA)", *per_corner(lambda c: figure(c.swing["ef_tail_ma"], digits=3)),
             f"``{swing_run}``"],
            ["Power (mW)", *per_corner(lambda c: f"{c.follower.leakage * 1e3:.2f}"), "``make lib``"],
            ["Pin A capacitance (fF)", *per_corner(lambda c: f"{c.follower.capacitance * 1e15:.2f}"),
             f"``{COMMAND}``"],
            ["Delay into one clock pair (ps)", *per_corner(lambda c: slowest(c.follower.one)), f"``{COMMAND}``"],
            ["Delay into four clock pairs (ps)", *per_corner(lambda c: slowest(c.follower.four)), f"``{COMMAND}``"],
            ["Slowest transition into four clock pairs (ps)",
             *per_corner(lambda c: f"{max(arc.transition for arc in c.follower.four) * 1e12:.2f}"),
             f"``{COMMAND}``"],
            ["Overshoot into one clock pair (% of the swing)", *per_corner(lambda c: overshoot(c, "one")),
             f"``{ringing_run}``"],
            ["Overshoot into four clock pairs (% of the swing)", *per_corner(lambda c: overshoot(c, "four")),
             f"``{ringing_run}``"],
            ["Input capacitance of one clock pair (fF)", *per_corner(lambda c: figure(c.ringing["clock_pair_ff"])),
             f"``{ringing_run}``"],
            ["Area (µm²)", f"{follower_area:.1f}", f"{follower_area:.1f}", f"``lef/{FOLLOWER}.lef``"],
        ], "40 15 15 30"),
        f"The kit's standard cells have no level shifter, so the nearest cell is its buffer, {KIT_CELL}, at its own like load "
        f"(see below). The {FOLLOWER} columns take one clock pair as load, the mean of both edges of Y.",
        "",
        *table(["Figure", f"{FOLLOWER} tt", f"{KIT_CELL} typ", f"{FOLLOWER} ss", f"{KIT_CELL} slow"], [
            ["Load (fF)", *sum(([f"{template.CLOCK_PAIR_PF * 1e3:.2f}", f"{c.kit.load * 1e15:.2f}"]
                                for c in figures), [])],
            ["Delay, mean of both edges (ps)", *sum(([f"{mean_delay(c.follower.one, 'Y') * 1e12:.2f}",
                                                      f"{sum(c.kit.delays.values()) / 2 * 1e12:.1f}"]
                                                     for c in figures), [])],
            ["Static power (µW)", *sum(([f"{c.follower.leakage * 1e6:.0f}", f"{c.kit.leakage * 1e6:.3g}"]
                                        for c in figures), [])],
            ["Area (µm²)", f"{follower_area:.1f}", f"{tt.kit.area:.2f}", f"{follower_area:.1f}",
             f"{ss.kit.area:.2f}"],
        ]),
        FLIP_FLOP,
        "-" * len(FLIP_FLOP),
        "",
        "The x1 flip-flop is two series-gated latches. In each, a data pair and a cross-coupled hold pair sit "
        "on a clock pair, which sits on a tail like every other. The master follows D while CK is low and the "
        "slave follows the master while CK is high, so Q takes D at the rising edge of CK. Each data collector "
        "also has a 2.2 fF cap_cmim from the opposite data input, about the data pair's Cbc, so that a D edge "
        "while the latch holds does not lift its outputs past VCC (DR-20). D and D_N each have 6.2 fF of cap_cmim "
        "to VCC, which supply part of the master's base charge as CK falls, so that the low level of the buffer that "
        "drives D dips less (case 5.5 of the design review). Its swing, tail currents and rule "
        "margin come from the swing testbench, which reads Q at DC with CK high, after a DC sweep of CK from "
        "low to high has loaded D. "
        f"The timing is read from {libraries}: clock-to-Q into one D input of load at the middle clock "
        f"transition ({tt.flip_flop.slew * 1e12:g} ps), and setup and hold at the middle transitions of D and "
        "CK, each the slowest of both edges. Clock-to-Q is taken after D has settled for 2 ns, because the "
        "common node of each pair that is switched off floats up for nanoseconds, and the longer it has "
        "floated the later Q moves: in the clock pattern of a running design the cell is faster than its "
        "tables.",
        "",
        "The toggle rate comes from a search on the extracted cell with Q_N fed back to D and one "
        f"{CELL} on Q, clocked at B level by ideal sources with edges of "
        f"{toggle_rate.EDGE_SHARE * 100:g} % of the period. It is the highest clock at which Q changes at every "
        "edge of the last periods and Q - Q_N keeps half the peak-to-peak it has at "
        f"{tt.flip_flop_rate.low_ghz:g} GHz; the search checks that {tt.flip_flop_rate.high_ghz:g} GHz fails and "
        f"halves the range {tt.flip_flop_rate.steps} times (the first rate that failed was "
        f"{tt.flip_flop_rate.first_fail_ghz:.1f} GHz at tt and {ss.flip_flop_rate.first_fail_ghz:.1f} GHz at ss). "
        "The rate that the tables allow is the clock whose period holds the larger of clock-to-Q plus setup "
        "and the least high plus the least low pulse, at the first transition of the tables.",
        "",
        "The time-constant estimate takes the document's delay coefficients for an ECL master-slave flip-flop "
        "(High Speed Mixed Signal IC Design, Notes set 5, Logic Speed), T_gate = Σ a_ij r_i c_j with the device "
        "figures of one switching npn13G2 at 0.7 mA and 380 mV in the corner's HBT section, and the document's "
        "highest clock 1 / (2 T_gate). The coefficients leave out wiring and the load, so the estimate reads "
        "fast. It is printed beside the simulated clock-to-Q and is never a pass mark; "
        "``python -m edrix.time_constant --latch --corner tt --simulated-ps DELAY`` lists every term.",
        "",
        *table(["Figure", "tt", "ss", "Made by"], [
            ["Swing of Q and Q_N (mV)", *per_corner(lambda c: figure(flip_flop_both(c, "dff_swing_q_mv"))),
             f"``{swing_run}``"],
            ["Swing difference, Q against Q_N (mV)",
             *per_corner(lambda c: figure(c.flip_flop_swing["dff_balance_mv"], digits=3)), f"``{swing_run}``"],
            ["Swing over 6kT/q + 6·Io·Rex (mV)", *per_corner(lambda c: figure(flip_flop_both(c, "dff_margin_y_mv"))),
             f"``{swing_run}``"],
            ["Tail current of each latch (mA)",
             *per_corner(lambda c: figure(c.flip_flop_swing["dff_tail_ma"], digits=3)), f"``{swing_run}``"],
            ["Power (mW)", *per_corner(lambda c: f"{flip_flop_power_mw(c):.2f}"), f"``{swing_run}``"],
            ["Pin D capacitance (fF)", *per_corner(lambda c: f"{c.flip_flop.load * 1e15:.2f}"), f"``{COMMAND}``"],
            ["Pin CK capacitance (fF)", *per_corner(lambda c: f"{c.flip_flop.clock_capacitance * 1e15:.2f}"),
             f"``{COMMAND}``"],
            ["Clock-to-Q into one D input (ps)", *per_corner(lambda c: picoseconds(c.flip_flop.delay)),
             f"``{COMMAND}``"],
            ["Setup (ps)", *per_corner(lambda c: picoseconds(c.flip_flop.setup)), f"``{COMMAND}``"],
            ["Hold (ps)", *per_corner(lambda c: picoseconds(c.flip_flop.hold)), f"``{COMMAND}``"],
            ["Least CK high and low pulse (ps)",
             *per_corner(lambda c: f"{picoseconds(c.flip_flop.high, 1)} and {picoseconds(c.flip_flop.low, 1)}"),
             f"``{COMMAND}``"],
            ["Time-constant estimate T_gate (ps)", *per_corner(lambda c: picoseconds(c.latch.t_gate)),
             f"``{COMMAND}``"],
            ["T_gate over clock-to-Q", *per_corner(lambda c: f"{c.latch.t_gate / c.flip_flop.delay:.2f}"),
             f"``{COMMAND}``"],
            ["Highest toggle rate with Q_N on D (GHz)", *per_corner(lambda c: f"{c.flip_flop_rate.rate_ghz:.1f}"),
             " and ".join(f"``{command}``" for command in rate_runs)],
            ["Q - Q_N there, share of its swing at the lower bound",
             *per_corner(lambda c: f"{c.flip_flop_rate.share:.2f}"),
             " and ".join(f"``{command}``" for command in rate_runs)],
            ["The document's highest clock, 1 / (2 T_gate) (GHz)",
             *per_corner(lambda c: f"{c.latch.clock_hz * 1e-9:.1f}"), f"``{COMMAND}``"],
            ["Toggle rate that the tables allow (GHz)", *per_corner(lambda c: f"{c.flip_flop.bound_hz * 1e-9:.1f}"),
             f"``{COMMAND}``"],
            ["Area (µm²)", f"{flip_flop_area:.1f}", f"{flip_flop_area:.1f}", f"``lef/{FLIP_FLOP}.lef``"],
        ], "40 15 15 30"),
        f"The kit's flip-flop {KIT_FLIP_FLOP} is read from its typical and slow Liberty files like {KIT_CELL} "
        "below: clock-to-Q into one of its own D inputs at the middle clock transition of its tables, setup "
        "there, and the toggle rate that its tables allow, taken as for ours at their first transition. Its power "
        "when toggling at f is the leakage plus f times the internal energy of both clock edges (its CLK pin's "
        "internal_power with no when) plus f/2 times the internal energy of one rising and one falling Q edge and "
        "C·V² for its load, here at 1 GHz. It also has a reset, which ours lacks.",
        "",
        *table(["Figure", f"{FLIP_FLOP} tt", f"{KIT_FLIP_FLOP} typ", f"{FLIP_FLOP} ss", f"{KIT_FLIP_FLOP} slow"], [
            ["Supply (V)", *sum(([f"{c.corner.vcc:g}", f"{c.kit_flip_flop.voltage:g}"] for c in figures), [])],
            ["Load, one D input (fF)", *sum(([f"{c.flip_flop.load * 1e15:.2f}",
                                              f"{c.kit_flip_flop.figures.load * 1e15:.2f}"] for c in figures), [])],
            ["Clock transition (ps)", *sum(([f"{c.flip_flop.slew * 1e12:g}",
                                             f"{c.kit_flip_flop.figures.slew * 1e12:.1f}"] for c in figures), [])],
            ["Clock-to-Q, slower edge (ps)", *sum(([picoseconds(c.flip_flop.delay),
                                                    picoseconds(c.kit_flip_flop.figures.delay, 1)]
                                                   for c in figures), [])],
            ["Setup, slower edge (ps)", *sum(([picoseconds(c.flip_flop.setup), picoseconds(c.kit_flip_flop.figures.setup, 1)]
                                 for c in figures), [])],
            ["Toggle rate that each one's tables allow (GHz)",
             *sum(([f"{c.flip_flop.bound_hz * 1e-9:.1f}", f"{c.kit_flip_flop.figures.bound_hz * 1e-9:.2f}"]
                   for c in figures), [])],
            ["Static power (µW)", *sum(([f"{flip_flop_power_mw(c) * 1e3:.0f}",
                                         f"{c.kit_flip_flop.figures.leakage * 1e6:.3g}"] for c in figures), [])],
            [f"Power toggling at {KIT_RATE_HZ / 1e9:g} GHz (µW)",
             *sum(([f"{flip_flop_power_mw(c) * 1e3:.0f}", f"{c.kit_flip_flop.power(KIT_RATE_HZ) * 1e6:.2f}"]
                   for c in figures), [])],
            ["Area (µm²)", *sum(([f"{flip_flop_area:.1f}", f"{c.kit_flip_flop.area:.2f}"] for c in figures), [])],
        ]),
        TERMINATION,
        "-" * len(TERMINATION),
        "",
        "The termination has no logic: two 50 Ω rppd from P and N to the centre tap CT, and 1.2 pF of cap_cmim "
        "from CT to VEE. The termination testbench drives one copy differentially at DC, with CT left to itself, "
        "and a second with P and N tied to one AC source against VEE, where only the centre tap's capacitor "
        "returns the current. The cell carries the VCC and VEE rails but no VB rail, so a row that holds it "
        "has its bias rail broken there and puts the termination at its end. The CT capacitance is the "
        f"characteriser's reading at 1 GHz with P and N open, from {libraries}.",
        "",
        *table(["Figure", "tt", "ss", "Made by"], [
            ["Differential resistance at DC (Ω)", *per_corner(lambda c: figure(c.termination["resistance_ohm"])),
             f"``{termination_run}``"],
            ["P to CT and CT to N (Ω)", *per_corner(lambda c: figure(c.termination["half_p_ohm"] +
                                                                       c.termination["half_n_ohm"], digits=2)),
             f"``{termination_run}``"],
            ["Common-mode impedance at 10 GHz (Ω)",
             *per_corner(lambda c: figure(c.termination["common_mode_ohm"])), f"``{termination_run}``"],
            ["Its phase (°)", *per_corner(lambda c: figure(c.termination["common_mode_deg"])),
             f"``{termination_run}``"],
            ["CT capacitance (pF)", *per_corner(lambda c: f"{c.tap_capacitance * 1e12:.3f}"), "``make lib``"],
            ["Area (µm²)", f"{termination_area:.1f}", f"{termination_area:.1f}", f"``lef/{TERMINATION}.lef``"],
        ], "40 15 15 30"),
        BIAS,
        "-" * len(BIAS),
        "",
        f"The bias cell has no logic. Its figures come from the bias testbench, with one {CELL} on VB whose "
        "tail current and swing it reports.",
        "",
        *table(["Figure", "tt", "ss", "Made by"], [
            ["VB (V)", *per_corner(lambda c: figure(c.bias["vb"], digits=4)), f"``{bias_run}``"],
            ["Supply current (mA)", *per_corner(lambda c: figure(c.bias["bias_ma"], digits=3)), f"``{bias_run}``"],
            ["Power (mW)", *per_corner(lambda c: f"{c.corner.vcc * max(c.bias['bias_ma']):.2f}"),
             f"``{bias_run}``"],
            [f"Tail current of one {CELL} (mA)", *per_corner(lambda c: figure(c.bias["tail_ma"], digits=3)),
             f"``{bias_run}``"],
            [f"Swing of that {CELL} (mV)", *per_corner(lambda c: figure(c.bias["swing_mv"])), f"``{bias_run}``"],
            ["Area (µm²)", f"{bias_area:.1f}", f"{bias_area:.1f}", f"``lef/{BIAS}.lef``"],
        ], "40 15 15 30"),
        "Against the kit's buffer",
        "------------------------",
        "",
        f"The kit's nearest cell is {KIT_CELL}, read from the kit's typical and slow Liberty files, whose "
        "corners match ours in process and temperature. Its delay is taken at its own pin A capacitance as load "
        f"and at the middle input transition of its tables ({tt.kit.slew * 1e12:.1f} ps), and is the mean of "
        "the rising and falling edges. Its power at a clock of f on A is the leakage plus f times the internal "
        "energy of one rising and one falling edge plus f·C·V² for charging the load, here at "
        f"f = {KIT_RATE_HZ / 1e9:g} GHz. The internal energy is read from its internal_power tables at the same "
        "transition and load, in the library's voltage unit squared times its capacitance unit (pJ). The CMOS "
        f"buffer's power grows with the rate, while the {CELL} draws its tail current whether it switches or "
        "not, so it has no energy per period. Its column leaves out its share of the bias cell, which feeds up to "
        f"{BIAS_TAILS} x1 tails ({tt.corner.vcc * max(tt.bias['bias_ma']) / BIAS_TAILS:.2f} mW each at tt).",
        "",
        *table(["Figure", f"{CELL} tt", f"{KIT_CELL} typ", f"{CELL} ss", f"{KIT_CELL} slow"], [
            ["Supply (V)", f"{tt.corner.vcc:g}", f"{tt.kit.voltage:g}", f"{ss.corner.vcc:g}",
             f"{ss.kit.voltage:g}"],
            ["Load (fF)", f"{tt.load * 1e15:.2f}", f"{tt.kit.load * 1e15:.2f}", f"{ss.load * 1e15:.2f}",
             f"{ss.kit.load * 1e15:.2f}"],
            ["Input transition (ps)", f"{tt.slew * 1e12:g}", f"{tt.kit.slew * 1e12:.1f}", f"{ss.slew * 1e12:g}",
             f"{ss.kit.slew * 1e12:.1f}"],
            ["Delay, mean of both edges (ps)", *sum(([f"{mean_delay(c.arcs, 'Y') * 1e12:.2f}",
                                                      f"{sum(c.kit.delays.values()) / 2 * 1e12:.1f}"]
                                                     for c in figures), [])],
            ["Static power (µW)", *sum(([f"{power_mw(c) * 1e3:.0f}", f"{c.kit.leakage * 1e6:.3g}"]
                                        for c in figures), [])],
            ["Energy per clock period, rising edge + falling edge + C·V² (fJ)",
             *sum((["none", f"{c.kit.energy_rise * 1e15:.2f} + {c.kit.energy_fall * 1e15:.2f} + "
                            f"{c.kit.load_energy * 1e15:.2f}"] for c in figures), [])],
            [f"Power at a {KIT_RATE_HZ / 1e9:g} GHz clock (µW)",
             *sum(([f"{power_mw(c) * 1e3:.0f}", f"{c.kit.power(KIT_RATE_HZ) * 1e6:.2f}"] for c in figures), [])],
            ["Area (µm²)", f"{buffer_area:.1f}", f"{tt.kit.area:.2f}", f"{buffer_area:.1f}", f"{ss.kit.area:.2f}"],
        ]),
        f"The {CELL} columns repeat the rows above for the output Y. Their supply and power come from "
        f"``{swing_run}`` (VCC times the tail current), and their load, transition and delay from {libraries}, "
        f"read by ``{COMMAND}``. The {KIT_CELL} columns are made by "
        f"``{COMMAND}`` from {' and '.join(f'``{c.kit.source.name}``' for c in figures)} in the kit's "
        "libs.ref/sg13g2_stdcell/lib folder.",
        "",
    ]
    return "\n".join(lines)


def mean_delay(arcs: list, output: str) -> float:
    edges = [arc.delay for arc in arcs if arc.output == output]
    if len(edges) != 2:
        raise DatasheetError(f"expected a rising and a falling delay on {output}, found {len(edges)}")
    return sum(edges) / 2


# plots

COLOURS = ("#1f5fa8", "#c0392b", "#2e8b57")


def svg_plot(series: dict, x_label: str, y_label: str, level: float, points: bool) -> str:
    """Series of (x, y) pairs as an SVG graph, with a dashed line at y = level."""
    width, height, margin = 640, 360, 60
    xs = [x for pairs in series.values() for x, _ in pairs]
    ys = [y for pairs in series.values() for _, y in pairs] + [level]
    x_low, x_high = min(xs), max(xs)
    y_low, y_high = min(ys + [0.0]), max(ys)
    y_high += 0.05 * (y_high - y_low)

    def x_at(x):
        return margin + (width - 2 * margin) * (x - x_low) / (x_high - x_low)

    def y_at(y):
        return height - margin - (height - 2 * margin) * (y - y_low) / (y_high - y_low)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             'font-size="12">',
             f'<rect x="{margin}" y="{margin}" width="{width - 2 * margin}" height="{height - 2 * margin}" '
             'fill="none" stroke="black"/>',
             f'<line x1="{margin}" y1="{y_at(level):.1f}" x2="{width - margin}" y2="{y_at(level):.1f}" '
             'stroke="grey" stroke-dasharray="4 4"/>',
             f'<text x="{width / 2}" y="{height - 16}" text-anchor="middle">{x_label}</text>',
             f'<text x="16" y="{height / 2}" transform="rotate(-90 16 {height / 2})" text-anchor="middle">'
             f'{y_label}</text>',
             f'<text x="{margin}" y="{height - margin + 16}" text-anchor="middle">{x_low:g}</text>',
             f'<text x="{width - margin}" y="{height - margin + 16}" text-anchor="middle">{x_high:g}</text>',
             f'<text x="{margin - 6}" y="{y_at(level) + 4:.1f}" text-anchor="end">{level:g}</text>',
             f'<text x="{margin - 6}" y="{y_at(y_low) + 4:.1f}" text-anchor="end">{y_low:.3g}</text>']
    for number, (name, pairs) in enumerate(series.items()):
        colour = COLOURS[number % len(COLOURS)]
        if points:
            parts += [f'<circle cx="{x_at(x):.1f}" cy="{y_at(y):.1f}" r="4" fill="{colour}"/>' for x, y in pairs]
        else:
            path = " ".join(f"{x_at(x):.1f},{y_at(y):.1f}" for x, y in pairs)
            parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}"/>')
        parts.append(f'<text x="{width - margin - 6}" y="{margin + 16 + 16 * number}" fill="{colour}" '
                     f'text-anchor="end">{name}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def plots(steps: dict) -> dict:
    """The search's steps, and the last output at the highest passing and the first failing rate."""
    drawn = {"toggle_rate.svg": svg_plot({corner: [(step.rate_ghz, step.share) for step in series]
                                          for corner, series in sorted(steps.items())},
                                         "clock rate (GHz)", "share of the DC swing", toggle_rate.SHARE, True)}
    for corner, series in sorted(steps.items()):
        passed = max((step for step in series if step.share >= toggle_rate.SHARE), key=lambda step: step.rate_ghz)
        failed = min((step for step in series if step.share < toggle_rate.SHARE), key=lambda step: step.rate_ghz)
        waves = {}
        for step in (passed, failed):
            try:
                wave = toggle_rate.read_wave(step.wave)
            except toggle_rate.ToggleError as error:
                raise DatasheetError(str(error)) from error
            period = 1e-9 / step.rate_ghz
            keep = wave["time"] >= wave["time"][-1] - toggle_rate.MEASURED_PERIODS * period
            start = wave["time"][keep][0]
            differential = (wave["v(out)"] - wave["v(out_n)"])[keep] * 1e3
            waves[f"{step.rate_ghz:.2f} GHz, {100 * step.share:.1f} %"] = [
                ((time - start) / period, value) for time, value in zip(wave["time"][keep], differential)]
        drawn[f"toggle_{corner}.svg"] = svg_plot(waves, f"periods, {corner}", "Y - Y_N of the last stage (mV)",
                                                 0.0, False)
    return drawn


def main(argv=None) -> int:
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    parser = argparse.ArgumentParser(prog="python -m edrix.datasheet")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef")
    parser.add_argument("--swing", type=Path, default=ROOT / "build/signoff/cml.sim.swing/spec/swing")
    parser.add_argument("--bias", type=Path, default=ROOT / "build/signoff/cml.sim.bias/spec/bias")
    parser.add_argument("--delay", type=Path, default=ROOT / "build/signoff/cml.sim.delay/spec/delay")
    parser.add_argument("--ringing", type=Path, default=ROOT / "build/signoff/cml.sim.ringing/spec/ringing")
    parser.add_argument("--termination", type=Path,
                        default=ROOT / "build/signoff/cml.sim.termination/spec/termination")
    parser.add_argument("--toggle", type=Path, default=ROOT / "build/toggle/toggle_rate.csv")
    parser.add_argument("--flip-flop-rate", type=Path, default=ROOT / "build/flip_flop_rate/flip_flop_rate.csv")
    parser.add_argument("--kit", type=Path, default=kit)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.rst")
    parser.add_argument("--plots", type=Path, default=ROOT / "build/doc")
    arguments = parser.parse_args(argv)

    try:
        if not os.environ.get("PDK_ROOT") and arguments.kit == kit:
            raise DatasheetError("PDK_ROOT is not set, so the kit's Liberty files can't be found")
        corners = {corner.name: corner for corner in template.corners()}
        if set(corners) != {"tt", "ss"}:
            raise DatasheetError(f"the specification's corners are {sorted(corners)}, not tt and ss")
        figures = [collect(corners[name], arguments) for name in ("tt", "ss")]
        text = render(figures, arguments)
        drawn = plots(read_steps(arguments.toggle.with_name("toggle_steps.csv")))
    except (DatasheetError, nldm.LibertyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    arguments.plots.mkdir(parents=True, exist_ok=True)
    for name, picture in drawn.items():
        (arguments.plots / name).write_text(picture)
    print(f"datasheet: {arguments.out}, plots in {arguments.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
