"""Minimum CML swing, 6kT/q + 6*Io*Rex, from the kit's npn13G2 model card."""
import argparse
import ast
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from edrix import spice

BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K
ZERO_CELSIUS = 273.15
DEVICE = "npn13G2"
CORNER_LIBRARY = "cornerHBT.lib"
KIT_MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"


class RuleError(Exception):
    pass


@dataclass
class Card:
    path: Path
    re_expression: str
    xre: float
    tnom_c: float


@dataclass
class Rule:
    section: str
    vbic_re: float
    nx: int
    temp_c: float
    tail_ma: float
    re_ohm: float
    rex_ohm: float
    thermal_mv: float
    resistive_mv: float

    @property
    def rule_mv(self):
        return self.thermal_mv + self.resistive_mv


# spice text

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{what} {path} does not exist")
    try:
        return path.read_text(encoding="latin-1")
    except OSError as error:
        raise RuleError(f"can't read {what} {path}: {error}") from None


def parse_number(text, where):
    match = re.fullmatch(r"'?\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*'?", text.strip())
    if not match:
        raise RuleError(f"{where}: '{text}' is not a plain number")
    return float(match.group(1))


# run deck

@dataclass
class Deck:
    path: Path
    corner_library: Path
    section: str
    temp_c: float | None


def read_deck(path):
    text = read_text(path, "run deck")
    libraries = []
    temps = []
    for number, line in spice.logical_lines(text, path, RuleError):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) >= 2 and Path(words[1].strip("'\"")).name == CORNER_LIBRARY:
            if len(words) != 3:
                raise RuleError(f"{path}:{number}: can't read the hbt section from '{line}'")
            library = Path(words[1].strip("'\""))
            if not library.is_absolute():
                library = Path(path).parent / library
            libraries.append((library, words[2]))
        elif keyword == ".temp":
            if len(words) != 2:
                raise RuleError(f"{path}:{number}: can't read '{line}'")
            temps.append(parse_number(words[1], f"{path}:{number}"))

    if not libraries:
        raise RuleError(f"{path} has no '.lib .../{CORNER_LIBRARY} SECTION' line")
    if len(set(libraries)) > 1:
        raise RuleError(f"{path} loads {CORNER_LIBRARY} {len(libraries)} times with different sections")
    if len(set(temps)) > 1:
        raise RuleError(f"{path} has {len(temps)} different .temp lines")
    corner_library, section = libraries[0]
    return Deck(Path(path), corner_library, section, temps[0] if temps else None)


def run_temperature(deck):
    """The deck's .temp, else SIGNOFF_TEMP; the two must agree when both are there."""
    given = os.environ.get("SIGNOFF_TEMP")
    environment = None
    if given not in (None, ""):
        environment = parse_number(given, "SIGNOFF_TEMP")
    if deck.temp_c is None and environment is None:
        raise RuleError(f"{deck.path} has no .temp line and SIGNOFF_TEMP is not set")
    if deck.temp_c is not None and environment is not None and abs(deck.temp_c - environment) > 1e-9:
        raise RuleError(f"{deck.path} runs at .temp {deck.temp_c:g} but SIGNOFF_TEMP is {environment:g}")
    return deck.temp_c if deck.temp_c is not None else environment


# cornerHBT.lib section

def read_section(corner_library, section):
    """vbic_re of one section and the model files that it includes."""
    corner_library = Path(corner_library)
    text = read_text(corner_library, "hbt corner library")
    body = None
    current = None
    for number, line in spice.logical_lines(text, corner_library, RuleError):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current = [] if words[1].lower() == section.lower() else None
            if current is not None:
                body = current
        elif keyword == ".endl":
            current = None
        elif current is not None:
            current.append((number, line))
    if body is None:
        raise RuleError(f"{corner_library} has no section {section}")

    vbic_re = None
    includes = []
    for number, line in body:
        words = line.split()
        if words[0].lower() == ".include" and len(words) == 2:
            includes.append(corner_library.parent / words[1].strip("'\""))
        elif words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line[len(words[0]):]):
                if name.lower() == "vbic_re":
                    vbic_re = parse_number(value, f"{corner_library}:{number}")
    if vbic_re is None:
        raise RuleError(f"section {section} of {corner_library} sets no vbic_re")
    if not includes:
        raise RuleError(f"section {section} of {corner_library} includes no model file")
    return vbic_re, includes


# npn13G2 model card

def read_card(path):
    text = read_text(path, "hbt model file")
    inside = False
    found = False
    fields = {}
    for number, line in spice.logical_lines(text, path, RuleError):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == DEVICE.lower()
            found = found or inside
        elif keyword == ".ends":
            if inside:
                inside = False
                break
        elif inside and keyword == ".model":
            for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s=]+)", line):
                fields[name.lower()] = (number, value)
    if not found:
        raise RuleError(f"{path} has no .subckt {DEVICE}")
    if inside:
        raise RuleError(f"{path} ends inside .subckt {DEVICE}, so the card is cut short")
    for name in ("re", "xre", "tnom"):
        if name not in fields:
            raise RuleError(f"the {DEVICE} model in {path} has no {name}")

    number, expression = fields["re"]
    return Card(
        path=Path(path),
        re_expression=expression.strip("'"),
        xre=parse_number(fields["xre"][1], f"{path}:{fields['xre'][0]}"),
        tnom_c=parse_number(fields["tnom"][1], f"{path}:{fields['tnom'][0]}"),
    )


def card_of_section(includes):
    """The card in the first included file that defines npn13G2."""
    for path in includes:
        text = read_text(path, "hbt model file")
        if re.search(rf"^\s*\.subckt\s+{DEVICE}\s", text, re.MULTILINE | re.IGNORECASE):
            return read_card(path)
    names = ", ".join(str(path) for path in includes)
    raise RuleError(f"none of {names} defines .subckt {DEVICE}")


# re expression

OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def evaluate(expression, names):
    """Arithmetic on numbers and the given names, as the kit writes re."""
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise RuleError(f"can't parse the re expression '{expression}'") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise RuleError(f"the re expression '{expression}' uses {node.id}, which the tool does not know")
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            inner = value(node.operand)
            return -inner if isinstance(node.op, ast.USub) else inner
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            try:
                return OPERATORS[type(node.op)](value(node.left), value(node.right))
            except ZeroDivisionError:
                raise RuleError(f"the re expression '{expression}' divides by zero") from None
        raise RuleError(f"can't evaluate '{ast.unparse(node)}' in the re expression '{expression}'")

    return value(tree.body)


# rule

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + ZERO_CELSIUS)


def emitter_resistance(card, nx, vbic_re, temp_c):
    """re at Tnom and Rex at temp_c, in ohms."""
    at_tnom = evaluate(card.re_expression, {"Nx": nx, "vbic_re": vbic_re})
    if at_tnom <= 0:
        raise RuleError(f"re of {card.path} is {at_tnom:g} ohm at Nx={nx}")
    ratio = (temp_c + ZERO_CELSIUS) / (card.tnom_c + ZERO_CELSIUS)
    return at_tnom, at_tnom * ratio ** card.xre


def swing_rule(card, section, vbic_re, nx, temp_c, tail_ma):
    if tail_ma <= 0:
        raise RuleError(f"tail current {tail_ma:g} mA is not positive")
    re_ohm, rex_ohm = emitter_resistance(card, nx, vbic_re, temp_c)
    return Rule(
        section=section, vbic_re=vbic_re, nx=nx, temp_c=temp_c, tail_ma=tail_ma, re_ohm=re_ohm, rex_ohm=rex_ohm,
        thermal_mv=6 * thermal_voltage(temp_c) * 1000,
        resistive_mv=6 * tail_ma * rex_ohm,
    )


def rule_of_deck(deck_path, nx, tail_ma):
    deck = read_deck(deck_path)
    temp_c = run_temperature(deck)
    vbic_re, includes = read_section(deck.corner_library, deck.section)
    card = card_of_section(includes)
    return swing_rule(card, deck.section, vbic_re, nx, temp_c, tail_ma)


def rule_of_kit(kit_models, section, nx, temp_c, tail_ma):
    vbic_re, includes = read_section(Path(kit_models) / CORNER_LIBRARY, section)
    card = card_of_section(includes)
    return swing_rule(card, section, vbic_re, nx, temp_c, tail_ma)


def kit_model_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's model folder is unknown; give --models")
    return Path(root) / KIT_MODELS


def report(rule):
    return "\n".join([
        f"vbic_re = {rule.vbic_re:g}",
        f"re_ohm = {rule.re_ohm:.4f}",
        f"rex_ohm = {rule.rex_ohm:.4f}",
        f"thermal_mv = {rule.thermal_mv:.3f}",
        f"resistive_mv = {rule.resistive_mv:.3f}",
        f"rule_mv = {rule.rule_mv:.3f}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m edrix.swing_rule", description=__doc__.splitlines()[0])
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--deck", type=Path, help="a signoff run deck (run.sp), for its hbt section and .temp")
    source.add_argument("--section", help="a cornerHBT.lib section, such as hbt_wcs")
    parser.add_argument("--temp", type=float, help="temperature in C, with --section")
    parser.add_argument("--models", type=Path, help="the kit's ngspice model folder, with --section")
    parser.add_argument("--tail-ma", type=float, default=0.7, help="tail current of the pair in mA (default 0.7)")
    parser.add_argument("--nx", type=int, default=1, help="emitters of each switching transistor (default 1)")
    options = parser.parse_args(argv)

    try:
        if options.nx < 1:
            raise RuleError(f"Nx={options.nx} is not a device")
        if options.deck:
            if options.temp is not None or options.models is not None:
                raise RuleError("--temp and --models go with --section; a deck names its own")
            rule = rule_of_deck(options.deck, options.nx, options.tail_ma)
        else:
            if options.temp is None:
                raise RuleError("--section needs --temp")
            rule = rule_of_kit(options.models or kit_model_folder(), options.section, options.nx, options.temp,
                               options.tail_ma)
    except RuleError as error:
        print(f"swing_rule: {error}", file=sys.stderr)
        return 1
    print(report(rule))
    return 0


if __name__ == "__main__":
    sys.exit(main())
