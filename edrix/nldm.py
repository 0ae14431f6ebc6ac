"""NLDM tables, units and cell figures read from Liberty files."""
import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    line: int = 0

    @property
    def name(self) -> str:
        return self.arguments[0] if self.arguments else ""

    def children(self, kind: str) -> list:
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind: str, name: str):
        found = [group for group in self.children(kind) if group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: expected one {kind} ({name}), found {len(found)}")
        return found[0]


# parser

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


def tokens(text: str, source: str):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{source} line {line}: can't read '{text[position:position + 40]}'")
        word = match.group(0)
        if not (word.isspace() or word.startswith(("/*", "//", "\\"))):
            yield word, line
        line += word.count("\n")
        position = match.end()


def _value(word: str) -> str:
    return word[1:-1] if word.startswith('"') else word


def parse(text: str, source: str = "liberty") -> Group:
    stream = list(tokens(text, source))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f"{source}: ends inside a statement")
        word, line = stream[position]
        if expected and word != expected:
            raise LibertyError(f"{source} line {line}: expected '{expected}', found '{word}'")
        position += 1
        return word, line

    def peek():
        return stream[position][0] if position < len(stream) else None

    def body(group: Group):
        while peek() != "}":
            if peek() is None:
                raise LibertyError(f"{source}: {group.kind} ({group.name}) from line {group.line} is not closed")
            statement(group)
        take("}")

    def statement(parent: Group):
        name, line = take()
        if name in "(){}:;,":
            raise LibertyError(f"{source} line {line}: unexpected '{name}'")
        if peek() == ":":
            take(":")
            words = []
            while peek() not in (";", "}", None):
                word, word_line = take()
                if word_line != line:
                    raise LibertyError(f"{source} line {line}: attribute {name} has no ';'")
                words.append(_value(word))
            if peek() == ";":
                take(";")
            if not words:
                raise LibertyError(f"{source} line {line}: attribute {name} has no value")
            parent.attributes[name] = " ".join(words)
            return
        take("(")
        arguments = []
        while peek() != ")":
            word, word_line = take()
            if word in "(){}:;":
                raise LibertyError(f"{source} line {word_line}: unexpected '{word}' in {name} (...)")
            if word != ",":
                arguments.append(_value(word))
        take(")")
        if peek() == "{":
            take("{")
            group = Group(name, arguments, line=line)
            body(group)
            parent.groups.append(group)
        else:
            if peek() == ";":
                take(";")
            parent.complex.setdefault(name, []).append(arguments)

    top = Group("file", [])
    while peek() is not None:
        statement(top)
    libraries = top.children("library")
    if len(libraries) != 1:
        raise LibertyError(f"{source}: expected one library group, found {len(libraries)}")
    return libraries[0]


# units

TIME = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
POWER = {"1mw": 1e-3, "100uw": 1e-4, "10uw": 1e-5, "1uw": 1e-6, "100nw": 1e-7, "10nw": 1e-8, "1nw": 1e-9,
         "100pw": 1e-10, "10pw": 1e-11, "1pw": 1e-12}
VOLTAGE = {"1v": 1.0, "100mv": 0.1, "10mv": 0.01, "1mv": 1e-3}
CAPACITANCE = {"ff": 1e-15, "pf": 1e-12}


def number(text: str, what: str) -> float:
    if text is None:
        raise LibertyError(f"{what} is missing")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: '{text}' is not a number") from None


def numbers(text: str, what: str) -> list:
    return [number(word, what) for word in text.replace(",", " ").split()]


# tables

SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}


@dataclass
class Table:
    """A table in SI units: slews in s, loads in F, values in the caller's unit."""
    what: str
    slews: list
    loads: list
    values: list

    def at(self, slew: float, load: float) -> float:
        row = _span(self.slews, slew, f"{self.what}: slew {slew * 1e12:.4g} ps")
        column = _span(self.loads, load, f"{self.what}: load {load * 1e15:.4g} fF")
        total = 0.0
        for i, weight_i in row:
            for j, weight_j in column:
                total += weight_i * weight_j * self.values[i][j]
        return total


def _span(index: list, value: float, what: str) -> list:
    """Interpolation weights of value on index; outside the index is an error, not an extrapolation."""
    if len(index) == 1:
        return [(0, 1.0)]
    tolerance = 1e-9 * (index[-1] - index[0])
    if value < index[0] - tolerance or value > index[-1] + tolerance:
        raise LibertyError(f"{what} lies outside the table's {index[0]:.4g} to {index[-1]:.4g}")
    upper = min(max(bisect.bisect_right(index, value), 1), len(index) - 1)
    lower = upper - 1
    share = (value - index[lower]) / (index[upper] - index[lower])
    share = min(max(share, 0.0), 1.0)
    return [(lower, 1 - share), (upper, share)]


# library

class Library:
    def __init__(self, root: Group, source: str):
        self.root = root
        self.source = source
        self.name = root.name
        attributes = root.attributes
        self.time = self._unit(TIME, attributes.get("time_unit", "1ns"), "time_unit")
        self.voltage = self._unit(VOLTAGE, attributes.get("voltage_unit", "1V"), "voltage_unit")
        self.leakage = self._unit(POWER, attributes.get("leakage_power_unit", ""), "leakage_power_unit")
        load = root.complex.get("capacitive_load_unit")
        if not load or len(load[0]) != 2 or load[0][1].lower() not in CAPACITANCE:
            raise LibertyError(f"{source}: no readable capacitive_load_unit")
        self.capacitance = number(load[0][0], f"{source}: capacitive_load_unit") * CAPACITANCE[load[0][1].lower()]
        # internal_power tables are energies in voltage unit squared times capacitance unit
        self.energy = self.voltage ** 2 * self.capacitance
        self.nom_voltage = number(attributes.get("nom_voltage"), f"{source}: nom_voltage") * self.voltage
        self.nom_temperature = number(attributes.get("nom_temperature"), f"{source}: nom_temperature")
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for group in root.children(kind):
                self.templates[group.name] = group

    def _unit(self, table: dict, text: str, what: str) -> float:
        key = text.strip().lower().replace(" ", "")
        if key not in table:
            raise LibertyError(f"{self.source}: {what} '{text}' is not one this reader knows")
        return table[key]

    def cell(self, name: str) -> "Cell":
        return Cell(self, self.root.child("cell", name))

    def table(self, group: Group, scale: float, what: str) -> Table:
        template = self.templates.get(group.name) if group.name not in ("", "scalar") else None
        if group.name not in ("", "scalar") and template is None:
            raise LibertyError(f"{what}: no template {group.name}")
        variables = {}
        for axis in ("1", "2"):
            variable = template.attributes.get(f"variable_{axis}") if template else None
            index = group.complex.get(f"index_{axis}") or (template.complex.get(f"index_{axis}") if template else None)
            if variable is None and index is None:
                continue
            if variable in SLEW_VARIABLES:
                kind = "slew"
            elif variable in LOAD_VARIABLES:
                kind = "load"
            else:
                raise LibertyError(f"{what}: variable_{axis} '{variable}' is neither an input slew nor an output load")
            if not index:
                raise LibertyError(f"{what}: no index_{axis}")
            if kind in variables:
                raise LibertyError(f"{what}: both indexes are {kind}s")
            unit = self.time if kind == "slew" else self.capacitance
            variables[kind] = (axis, [value * unit for value in numbers(" ".join(index[0]), what)])
        rows = group.complex.get("values")
        if not rows:
            raise LibertyError(f"{what}: no values")
        grid = [[value * scale for value in numbers(row, what)] for row in rows[0]]
        slew_axis, slews = variables.get("slew", (None, [0.0]))
        load_axis, loads = variables.get("load", (None, [0.0]))
        if slew_axis and load_axis:
            values = grid if slew_axis == "1" else [list(column) for column in zip(*grid)]
        elif slew_axis:
            values = [[value] for row in grid for value in row]
        else:
            values = [[value for row in grid for value in row]]
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise LibertyError(f"{what}: values are not {len(slews)} by {len(loads)}")
        for index in (slews, loads):
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise LibertyError(f"{what}: index does not rise")
        return Table(what, slews, loads, values)


class Cell:
    def __init__(self, library: Library, group: Group):
        self.library = library
        self.group = group
        self.name = group.name
        self.where = f"{library.source}: cell {self.name}"

    @property
    def area(self) -> float:
        """Area in square micrometres."""
        return number(self.group.attributes.get("area"), f"{self.where}: area")

    @property
    def leakage(self) -> float:
        """Leakage power in W."""
        return number(self.group.attributes.get("cell_leakage_power"), f"{self.where}: cell_leakage_power") \
            * self.library.leakage

    def pin(self, name: str) -> Group:
        return self.group.child("pin", name)

    def capacitance(self, pin: str) -> float:
        value = self.pin(pin).attributes.get("capacitance")
        return number(value, f"{self.where}: pin {pin} capacitance") * self.library.capacitance

    def outputs(self) -> list:
        return [pin.name for pin in self.group.children("pin") if pin.attributes.get("direction") == "output"]

    def timing(self, output: str, related: str) -> Group:
        found = [group for group in self.pin(output).children("timing")
                 if group.attributes.get("related_pin") == related]
        if len(found) != 1:
            raise LibertyError(f"{self.where}: expected one timing from {related} to {output}, found {len(found)}")
        return found[0]

    def table(self, parent: Group, kind: str, scale: float, what: str) -> Table:
        tables = parent.children(kind)
        if len(tables) != 1:
            raise LibertyError(f"{what}: expected one {kind}, found {len(tables)}")
        return self.library.table(tables[0], scale, f"{what} {kind}")

    def delay(self, output: str, related: str, edge: str, slew: float, load: float) -> float:
        """cell_rise or cell_fall in s, edge being the output's."""
        what = f"{self.where} {related} to {output}"
        return self.table(self.timing(output, related), f"cell_{edge}", self.library.time, what).at(slew, load)

    def transition(self, output: str, related: str, edge: str, slew: float, load: float) -> float:
        what = f"{self.where} {related} to {output}"
        return self.table(self.timing(output, related), f"{edge}_transition", self.library.time, what).at(slew, load)

    def constraint(self, pin: str, related: str, kind: str, edge: str, first: bool = False,
                   at: float | None = None) -> float:
        """A setup or hold in s, edge being the data pin's: at the middle of both transition indexes, at the
        first of both, or interpolated where both transitions are `at` seconds."""
        what = f"{self.where} {kind} of {pin} to {related}"
        found = [group for group in self.pin(pin).children("timing")
                 if group.attributes.get("related_pin") == related
                 and group.attributes.get("timing_type") == f"{kind}_rising"]
        if len(found) != 1:
            raise LibertyError(f"{what}: expected one {kind}_rising timing, found {len(found)}")
        tables = found[0].children(f"{edge}_constraint")
        if len(tables) != 1:
            raise LibertyError(f"{what}: expected one {edge}_constraint, found {len(tables)}")
        rows = tables[0].complex.get("values")
        if not rows:
            raise LibertyError(f"{what}: no values")
        grid = [numbers(row, what) for row in rows[0]]
        if not grid or any(len(row) != len(grid[0]) for row in grid):
            raise LibertyError(f"{what}: the table is not a grid")
        if first:
            return grid[0][0] * self.library.time
        if at is not None:
            template = self.library.templates.get(tables[0].name)
            indexes = []
            for axis in ("1", "2"):
                index = tables[0].complex.get(f"index_{axis}") or (template.complex.get(f"index_{axis}")
                                                                   if template else None)
                if not index:
                    raise LibertyError(f"{what}: no index_{axis}")
                indexes.append([value * self.library.time for value in numbers(" ".join(index[0]), what)])
            if len(indexes[0]) != len(grid) or len(indexes[1]) != len(grid[0]):
                raise LibertyError(f"{what}: values are not {len(indexes[0])} by {len(indexes[1])}")
            return Table(what, indexes[0], indexes[1], [[value * self.library.time for value in row]
                                                        for row in grid]).at(at, at)
        if len(grid) % 2 == 0 or len(grid[0]) % 2 == 0:
            raise LibertyError(f"{what}: the table has no middle point")
        return grid[len(grid) // 2][len(grid[0]) // 2] * self.library.time

    def pulse_width(self, pin: str, level: str) -> float:
        """A clock pin's least high or low pulse in s: its min_pulse_width_high or _low, or else the first
        entry of its min_pulse_width timing (rise_constraint for high, fall_constraint for low)."""
        what = f"{self.where}: pin {pin} min_pulse_width_{level}"
        value = self.pin(pin).attributes.get(f"min_pulse_width_{level}")
        if value is not None:
            return number(value, what) * self.library.time
        found = [group for group in self.pin(pin).children("timing")
                 if group.attributes.get("timing_type") == "min_pulse_width"]
        if len(found) != 1:
            raise LibertyError(f"{what}: no attribute and {len(found)} min_pulse_width timings")
        tables = found[0].children("rise_constraint" if level == "high" else "fall_constraint")
        rows = tables[0].complex.get("values") if len(tables) == 1 else None
        if not rows:
            raise LibertyError(f"{what}: no values")
        return numbers(rows[0][0], what)[0] * self.library.time

    def pin_energy(self, pin: str, edge: str, slew: float) -> float:
        """Internal energy in J of one edge on an input pin, from its internal_power with no when."""
        what = f"{self.where} pin {pin}"
        found = [group for group in self.pin(pin).children("internal_power") if "when" not in group.attributes]
        if len(found) != 1:
            raise LibertyError(f"{what}: expected one internal_power without a when, found {len(found)}")
        return self.table(found[0], f"{edge}_power", self.library.energy, what).at(slew, 0.0)

    def energy(self, output: str, related: str, edge: str, slew: float, load: float) -> float:
        """Internal energy in J of one output edge, from the output pin's internal_power."""
        what = f"{self.where} {related} to {output}"
        found = [group for group in self.pin(output).children("internal_power")
                 if group.attributes.get("related_pin") == related and "when" not in group.attributes]
        if len(found) != 1:
            raise LibertyError(f"{what}: expected one internal_power without a when, found {len(found)}")
        return self.table(found[0], f"{edge}_power", self.library.energy, what).at(slew, load)


def read(path) -> Library:
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from error
    return Library(parse(text, str(path)), str(path))
