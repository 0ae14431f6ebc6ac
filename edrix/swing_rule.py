"""Minimum CML swing, 6kT/q + 6*Io*Rex, from the kit's npn13G2 model card."""
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from edrix import hbt, spice
from edrix.hbt import CORNER_LIBRARY, DEVICE, KIT_MODELS

BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K
ZERO_CELSIUS = 273.15


class RuleError(Exception):
    pass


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


# numbers

def parse_number(text, where):
    match = re.fullmatch(rf"'?\s*({spice.NUMBER})\s*'?", text.strip())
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
    text = spice.read_text(path, "run deck", RuleError)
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


# kit

def read_kit(corner_library, section):
    """vbic_re of a cornerHBT.lib section and the npn13G2 card that the section includes."""
    found = hbt.read_section(corner_library, section, RuleError)
    if "vbic_re" not in found.parameters:
        raise RuleError(f"section {section} of {corner_library} sets no vbic_re")
    card = hbt.card_of_section(found, RuleError)
    for name in ("re", "xre", "tnom"):
        if name not in card.entries:
            raise RuleError(f"the {DEVICE} model in {card.path} has no {name}")
    return found.parameters["vbic_re"], card


# rule

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + ZERO_CELSIUS)


def emitter_resistance(card, nx, vbic_re, temp_c):
    """re at Tnom and Rex at temp_c, in ohms."""
    at_tnom = card.value("re", {"Nx": nx, "vbic_re": vbic_re}, RuleError)
    if at_tnom <= 0:
        raise RuleError(f"re of {card.path} is {at_tnom:g} ohm at Nx={nx}")
    ratio = (temp_c + ZERO_CELSIUS) / (card.value("tnom", {}, RuleError) + ZERO_CELSIUS)
    return at_tnom, at_tnom * ratio ** card.value("xre", {}, RuleError)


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
    vbic_re, card = read_kit(deck.corner_library, deck.section)
    return swing_rule(card, deck.section, vbic_re, nx, temp_c, tail_ma)


def rule_of_kit(kit_models, section, nx, temp_c, tail_ma):
    vbic_re, card = read_kit(Path(kit_models) / CORNER_LIBRARY, section)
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
