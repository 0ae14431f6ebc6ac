import re
from pathlib import Path

import pytest

from edrix import hbt
from edrix.hbt import CardError

CASES = Path(__file__).parent / "cases" / "hbt"
SMALL = Path(__file__).parent / "cases" / "current_density"


# sections

def test_section_reads_every_param_and_its_include():
    # three values on two .param lines, one of them a continuation and one an expression
    section = hbt.read_section(CASES / "corner.lib", "HBT_TYP")
    assert section.parameters == {"vbic_re": 1.0, "vbic_rbx": 1.0, "vbic_cje": 1.1}
    assert section.includes == [CASES / "card.lib"]


@pytest.mark.parametrize("section, message", [
    ("hbt_stray", "cannot read '.lib other.lib hbt_typ' in section hbt_stray"),
    ("hbt_twice", "section hbt_twice sets vbic_re twice"),
    ("hbt_none", "has no section hbt_none"),
])
def test_broken_section_fails(section, message):
    with pytest.raises(CardError, match=re.escape(message)):
        hbt.read_section(CASES / "corner.lib", section)


# card

def test_card_is_npn13g2_and_not_its_neighbour():
    # hbt_small.lib holds npn13G2l first, with re 9 ohm and xre -0.1; npn13G2 has re 5 ohm at Nx = 4
    card = hbt.read_card(SMALL / "hbt_small.lib")
    assert card.value("re", {"NX": 4, "VBIC_RE": 1.0}) == 5.0
    assert card.value("XRE", {}) == -0.5


@pytest.mark.parametrize("name, message", [
    ("card_twice.lib", "card line sets re twice"),
    ("card_open_quote.lib", "cannot read the card line at 're = '5.00E+00"),
])
def test_broken_card_fails(name, message):
    with pytest.raises(CardError, match=re.escape(message)):
        hbt.read_card(CASES / name)


def test_missing_parameter_names_the_card():
    card = hbt.read_card(SMALL / "hbt_small.lib")
    with pytest.raises(ValueError, match="hbt_small.lib: the npn13G2 card has no parameter cjep"):
        card.value("cjep", {}, ValueError)


# expressions

@pytest.mark.parametrize("expression, message", [
    ("'1/(Nx-1)'", "cannot read the expression '1/(Nx-1)': it divides by zero"),
    ("2*El", "it uses El, which the tool does not know"),
    ("1,5", "can't evaluate '(1, 5)'"),
    ("(4/Nx", "can't parse it"),
])
def test_bad_expression_fails(expression, message):
    with pytest.raises(CardError, match=re.escape(message)):
        hbt.evaluate(expression, {"Nx": 1})
