"""SPICE netlist reading and ngspice batch runs, shared by the benches and tools (stdlib only)."""
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"

# Every message that any of our tools has stopped on. Lines are matched without regard to case.
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|"
    r"no such vector|is not a valid .* line, ignored|^Undefined parameter|Unable to open|"
    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|Mismatch: \d+ formal|"
    r"could not find a valid modelname|unknown subckt|measure .* failed|Transient op started",
    re.IGNORECASE | re.MULTILINE,
)
ONE_THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# fewest positional words of each element that can hold a device, its name included
POSITIONAL = {"x": 3, "m": 6, "q": 5, "d": 4, "r": 4, "c": 4, "l": 4}
SOURCES = "vibegfhk"


class SpiceError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    parameters: list

    def line(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.parameters])


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


# files and numbers

def read_text(path, what, error=SpiceError):
    path = Path(path)
    if not path.is_file():
        raise error(f"cannot read {what}: {path} does not exist")
    try:
        return path.read_text(encoding="latin-1")
    except OSError as problem:
        raise error(f"cannot read {what} {path}: {problem.strerror}") from None


def configured_options(config, error=SpiceError):
    """The simulator options that the [spice] table of signoff's configuration gives every simulation."""
    try:
        with open(config, "rb") as file:
            options = tomllib.load(file).get("spice", {}).get("options")
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise error(f"cannot read the [spice] options of {config}: {problem}") from None
    if not isinstance(options, str) or not options.strip():
        raise error(f"{config} gives no [spice] options")
    return options.strip()


def spice_number(token, error=SpiceError, unit=False):
    """A number with an optional scale suffix, such as 0.8f or 3meg. With unit, letters after the suffix
    (10kohm) are passed over, as ngspice does."""
    pattern = rf"({NUMBER})(meg|[tgkmunpfa])?" + ("[a-z]*" if unit else "")
    match = re.fullmatch(pattern, token.strip().lower())
    if not match:
        raise error(f"not a number: {token}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


# netlists

def logical_lines(text, origin="", error=SpiceError):
    """(line number, text) of each line that is no comment, with its continuation lines joined on."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                where = f"{origin}:{number}" if origin else f"line {number}"
                raise error(f"{where}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_element(number, line, error=SpiceError):
    """An element line split into nodes, model and the words after the model, so that line() gives it back."""
    words = line.split()
    kind = words[0][0].lower()
    unreadable = error(f"line {number}: can't read '{line[:80]}'")
    if kind in SOURCES:
        # sources and controlled elements carry expressions, and hold no device
        if len(words) < 3:
            raise unreadable
        return Element(words[0], words[1:3], "", words[3:])
    if kind not in POSITIONAL:
        raise unreadable
    positional = [word for word in words if "=" not in word]
    parameters = words[len(positional):]
    if words[: len(positional)] != positional or any(word.startswith("=") or word.endswith("=") for word in parameters):
        raise unreadable
    if len(positional) < POSITIONAL[kind]:
        raise unreadable
    if kind in "rcl":
        nodes = positional[1:3]
    elif kind == "m":
        nodes = positional[1:5]
    else:
        nodes = positional[1:-1]
    return Element(words[0], nodes, words[len(nodes) + 1], words[len(nodes) + 2:])


def read_cells(text, kinds=None, error=SpiceError, element=parse_element):
    """Every subckt of a netlist by lower-case name. ngspice keeps the first of two definitions, and so do we.
    With kinds, an element whose letter is not among them is an unreadable line. element reads each element
    line, so that a tool can check its own lines with its own messages before parse_element."""
    cells, current = {}, None
    for number, line in logical_lines(text, error=error):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None and len(words) >= 2 and not any("=" in word for word in words):
            current = Subckt(words[1], words[2:])
        elif keyword == ".ends" and current is not None:
            cells.setdefault(current.name.lower(), current)
            current = None
        elif keyword == ".end" and current is None:
            break
        elif current is not None and not keyword.startswith(".") and (kinds is None or keyword[0] in kinds):
            current.elements.append(element(number, line, error))
        else:
            raise error(f"line {number}: can't read '{line[:80]}'")
    if current is not None:
        raise error(f"subckt {current.name} has no .ends")
    return cells


def read_netlist(path, names, kinds=None, error=SpiceError):
    """The text of a netlist and its subckts, which must include the named cells."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no netlist at {path}")
    text = path.read_text(errors="replace")
    cells = read_cells(text, kinds, error)
    for name in names:
        if name not in cells:
            listed = ", ".join(f'"{each}"' for each in names)
            raise error(f"{path} holds no subckt {name}; the bench needs cell = [{listed}]")
    return text, cells


# ngspice

def error_lines(output):
    return [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]


def run_batch(folder, name, deck, outputs=(), error=SpiceError):
    """Run deck as folder/name.sp in batch mode. Returns ngspice's output, stdout then stderr, which is also
    kept in name.log, and its exit status. outputs are glob patterns of files that a run before left."""
    if not ONE_THREAD.search(deck):
        raise error(f"{name}.sp does not set num_threads=1 in its .control section")
    folder = Path(folder)
    for pattern in outputs:
        for stale in folder.glob(pattern):
            stale.unlink()
    (folder / f"{name}.sp").write_text(deck)

    # The two streams are read apart. Written to one file, ngspice's buffered stdout can be cut mid-line by stderr.
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              errors="replace", env=dict(os.environ, PDK=KIT))
    except FileNotFoundError:
        raise error("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    return output, done.returncode


def run_ngspice(folder, name, deck, outputs=(), error=SpiceError):
    """run_batch, and its output if ngspice reported no error and exited with 0."""
    output, returncode = run_batch(folder, name, deck, outputs, error)
    log = Path(folder) / f"{name}.log"
    if errors := error_lines(output):
        raise error(f"ngspice: {errors[0][:120]}; see {log}")
    if returncode:
        raise error(f"ngspice exited with {returncode}; see {log}")
    return output


# simulator output

def table_lines(path, error):
    path = Path(path)
    if not path.is_file():
        raise error(f"ngspice wrote no {path}")
    return [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
            if line.strip()]


def parse_rows(path, lines, width, error):
    rows = []
    for number, line in lines:
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = None
        if row is None or not all(map(math.isfinite, row)):
            raise error(f"{path}:{number}: cannot read '{line.strip()[:80]}'")
        if len(row) != width:
            raise error(f"{path}:{number}: {len(row)} columns, {width} expected")
        rows.append(row)
    if not rows:
        raise error(f"{path} holds no data")
    return rows


def read_rows(path, width, error=SpiceError):
    """Rows of a wrdata file written with wr_singlescale alone: each the scale and then width - 1 values."""
    return parse_rows(path, table_lines(path, error), width, error)


def read_table(path, vectors, error=SpiceError):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames, whose first line names the scale
    and then exactly these vectors."""
    lines = table_lines(path, error)
    names = [name.lower() for name in lines[0][1].split()[1:]] if lines else []
    if names != [vector.lower() for vector in vectors]:
        missing = [vector for vector in vectors if vector.lower() not in names]
        raise error(f"{path} does not begin with the names of the {len(vectors)} vectors "
                    f"(missing {' '.join(missing[:4]) or 'none'})")
    return parse_rows(path, lines[1:], len(vectors) + 1, error)


def read_figures(text, expected, origin, error=SpiceError, allowed=math.isfinite, kind="a finite number"):
    """Values of the figures printed as 'name = number', by name. expected gives how many times each must
    appear, and every value must pass allowed."""
    found = {name: [] for name in expected}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in found:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise error(f"{origin}: '{line.strip()}' is not a number") from None
        if not allowed(value):
            raise error(f"{origin}: '{line.strip()}' is not {kind}")
        found[match.group(1)].append(value)
    for name, count in expected.items():
        if len(found[name]) != count:
            raise error(f"{origin} prints {name} {len(found[name])} times, not {count}")
    return found
