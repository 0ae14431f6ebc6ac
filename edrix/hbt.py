"""The kit's npn13G2 model card and the cornerHBT.lib sections that scale it (stdlib only)."""
import ast
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from edrix import spice

DEVICE = "npn13G2"
CORNER_LIBRARY = "cornerHBT.lib"
MODEL_FILE = "sg13g2_hbt_mod.lib"
KIT_MODELS = Path(spice.KIT) / "libs.tech" / "ngspice" / "models"

# one "name = value" of a .model or .param line, the value quoted or one word
ASSIGNMENT = re.compile(r"\s*(\w+)\s*=\s*('[^']*'|[^\s'=]+)(?=\s|$)")
DEFINES_DEVICE = re.compile(rf"^\s*\.subckt\s+{DEVICE}\s", re.IGNORECASE | re.MULTILINE)


class CardError(Exception):
    pass


@dataclass
class Section:
    library: Path
    name: str
    parameters: dict
    includes: list


@dataclass
class Card:
    path: Path
    entries: dict

    def value(self, name, names, error=CardError):
        """One parameter of the card, evaluated with the given names."""
        if name.lower() not in self.entries:
            raise error(f"{self.path}: the {DEVICE} card has no parameter {name}")
        number, text = self.entries[name.lower()]
        return evaluate(text, names, error, f"{self.path}:{number}")


# expressions

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, names, error=CardError, origin=""):
    """Arithmetic on numbers and the given names, whose case does not matter, as the kit writes its cards."""
    where = f"{origin}: " if origin else ""
    text = expression.strip().strip("'\"{}")

    def failure(reason):
        return error(f"{where}cannot read the expression '{text}': {reason}")

    # The kit writes powers as ** and numbers without scale suffixes, so Python's own parser reads them.
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise failure("can't parse it") from None
    known = {name.lower(): float(value) for name, value in names.items()}

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in known:
                raise failure(f"it uses {node.id}, which the tool does not know")
            return known[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left, right = walk(node.left), walk(node.right)
            try:
                return OPERATORS[type(node.op)](left, right)
            except ZeroDivisionError:
                raise failure("it divides by zero") from None
        raise failure(f"can't evaluate '{ast.unparse(node)}'")

    return walk(tree.body)


def assignments(text, origin, kind, error=CardError):
    """Each name = value of text, by lower-case name, values as written."""
    found = {}
    position = 0
    while text[position:].strip():
        match = ASSIGNMENT.match(text, position)
        if not match:
            raise error(f"{origin}: cannot read the {kind} line at '{text[position:].strip()[:60]}'")
        name = match.group(1).lower()
        if name in found:
            raise error(f"{origin}: {kind} line sets {name} twice")
        found[name] = match.group(2)
        position = match.end()
    return found


# cornerHBT.lib

def read_section(library, name, error=CardError):
    """The .param values and .include files of one section of a corner library."""
    library = Path(library)
    text = spice.read_text(library, "hbt corner library", error)
    body = current = None
    for number, line in spice.logical_lines(text, library, error):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current = None
            if words[1].lower() == name.lower() and body is None:
                body = current = []
        elif keyword == ".endl":
            current = None
        elif current is not None:
            current.append((number, line))
    if body is None:
        raise error(f"{library} has no section {name}")

    parameters, includes = {}, []
    for number, line in body:
        words = line.split()
        origin = f"{library}:{number}"
        if words[0].lower() == ".include" and len(words) == 2:
            includes.append(library.parent / words[1].strip("'\""))
        elif words[0].lower() == ".param":
            for key, value in assignments(line[len(words[0]):], origin, ".param", error).items():
                if key in parameters:
                    raise error(f"{origin}: section {name} sets {key} twice")
                parameters[key] = evaluate(value, {}, error, origin)
        else:
            raise error(f"{origin}: cannot read '{line[:80]}' in section {name}")
    return Section(library, name, parameters, includes)


# npn13G2 card

def read_card(path, error=CardError):
    """The parameters of the first npn .model inside .subckt npn13G2."""
    path = Path(path)
    text = spice.read_text(path, "hbt model file", error)
    inside = found = False
    model = None
    for number, line in spice.logical_lines(text, path, error):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == DEVICE.lower()
            found = found or inside
        elif keyword == ".ends" and inside:
            inside = False
            break
        elif inside and model is None and keyword == ".model" and len(words) > 2 and words[2].lower() == "npn":
            model = number, " ".join(words[3:])

    if not found:
        raise error(f"{path} has no .subckt {DEVICE}")
    if inside:
        raise error(f"{path} ends inside .subckt {DEVICE}, so the card is cut short")
    if model is None:
        raise error(f"{path}: no npn .model inside .subckt {DEVICE}")
    number, text = model
    entries = assignments(text, f"{path}:{number}", "card", error)
    return Card(path, {name: (number, value) for name, value in entries.items()})


def card_of_section(section, error=CardError):
    """The card in the first file that the section includes and that defines npn13G2."""
    if not section.includes:
        raise error(f"section {section.name} of {section.library} includes no model file")
    for path in section.includes:
        if DEFINES_DEVICE.search(spice.read_text(path, "hbt model file", error)):
            return read_card(path, error)
    names = ", ".join(str(path) for path in section.includes)
    raise error(f"none of {names} defines .subckt {DEVICE}")
