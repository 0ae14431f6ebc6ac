import os
from pathlib import Path

import pytest

from edrix import nldm
from edrix.nldm import LibertyError

CASES = Path(__file__).parent / "cases" / "nldm"


@pytest.fixture
def kit():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set, so the kit's Liberty files cannot be read"
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    assert folder.is_dir(), f"no kit Liberty folder {folder}"
    return folder


# the kit's sg13g2_buf_1, against numbers read by hand from the files
#   typ 1.20 V 25 C: area 7.2576, cell_leakage_power 110.317 (pW), pin A capacitance 0.00226339 (pF)
#   cell_rise at index_1 0.3294 (row 4) between index_2 0.001 and 0.0234 (0.132908 and 0.202704):
#     share (0.00226339 - 0.001) / 0.0224 = 0.0564013, 0.132908 + 0.0564013 * 0.069796 = 0.1368446 ns
#   rise_power at the same point, 0.00574037 and 0.00594445:
#     0.00574037 + 0.0564013 * 0.00020408 = 0.0057519 pJ
#   cell_fall midway between index_1 0.174 and 0.3294 and index_2 0.0234 and 0.039, the mean of
#     0.163464, 0.198522, 0.194589 and 0.229552 = 0.1965318 ns
#   slow 1.08 V 125 C: cell_leakage_power 531.712, pin A 0.00211528, cell_rise row 4 0.189508 and 0.295459:
#     share 0.00111528 / 0.0224 = 0.0497893, 0.189508 + 0.0497893 * 0.105951 = 0.1947832 ns

def test_kit_buffer_at_typical(kit):
    library = nldm.read(kit / "sg13g2_stdcell_typ_1p20V_25C.lib")
    cell = library.cell("sg13g2_buf_1")
    load = cell.capacitance("A")

    assert (library.nom_voltage, library.nom_temperature) == (1.2, 25)
    assert cell.area == 7.2576
    assert cell.leakage == pytest.approx(110.317e-12, rel=1e-9)
    assert load == pytest.approx(2.26339e-15, rel=1e-9)
    assert cell.delay("X", "A", "rise", 0.3294e-9, load) == pytest.approx(0.1368446e-9, rel=1e-5)
    assert cell.energy("X", "A", "rise", 0.3294e-9, load) == pytest.approx(0.0057519e-12, rel=1e-4)
    assert cell.delay("X", "A", "fall", (0.174 + 0.3294) / 2 * 1e-9, (0.0234 + 0.039) / 2 * 1e-12) \
        == pytest.approx(0.1965318e-9, rel=1e-6)


def test_kit_buffer_at_slow(kit):
    cell = nldm.read(kit / "sg13g2_stdcell_slow_1p08V_125C.lib").cell("sg13g2_buf_1")
    load = cell.capacitance("A")

    assert cell.leakage == pytest.approx(531.712e-12, rel=1e-9)
    assert load == pytest.approx(2.11528e-15, rel=1e-9)
    assert cell.delay("X", "A", "rise", 0.3294e-9, load) == pytest.approx(0.1947832e-9, rel=1e-5)


# made-up tables in other units
#   1 ps, 1 fF and 1 nW; cell_rise at 20 ps and 3 fF: the four corners 12, 16, 22, 26 ps, so 19 ps
#   cell_fall holds the same numbers with the load on index_1, so it must give 19 ps too

def test_units_and_interpolation():
    library = nldm.read(CASES / "small.lib")
    cell = library.cell("buf")

    assert library.time == 1e-12 and library.capacitance == 1e-15 and library.leakage == 1e-9
    assert library.energy == pytest.approx(1e-15)
    assert cell.leakage == pytest.approx(2.5e-9)
    assert cell.capacitance("A") == pytest.approx(1.5e-15)
    assert cell.delay("Z", "A", "rise", 20e-12, 3e-15) == pytest.approx(19e-12)
    assert cell.delay("Z", "A", "fall", 20e-12, 3e-15) == pytest.approx(19e-12)
    assert cell.delay("Z", "A", "rise", 10e-12, 1e-15) == pytest.approx(10e-12)
    assert cell.delay("Z", "A", "rise", 30e-12, 4e-15) == pytest.approx(26e-12)


def test_scalar_and_own_index():
    cell = nldm.read(CASES / "small.lib").cell("buf")

    assert cell.transition("Z", "A", "rise", 123e-12, 9e-15) == pytest.approx(7e-12)
    # index_1 of the table (5, 50) replaces the template's: at 27.5 ps and 2 fF, the mean of 2 and 5
    assert cell.transition("Z", "A", "fall", 27.5e-12, 2e-15) == pytest.approx(3.5e-12)


def test_refuses_to_extrapolate():
    cell = nldm.read(CASES / "small.lib").cell("buf")

    with pytest.raises(LibertyError, match="slew 40 ps lies outside"):
        cell.delay("Z", "A", "rise", 40e-12, 2e-15)
    with pytest.raises(LibertyError, match="load 0.5 fF lies outside"):
        cell.delay("Z", "A", "rise", 20e-12, 0.5e-15)


def test_missing_pieces():
    cell = nldm.read(CASES / "small.lib").cell("buf")

    with pytest.raises(LibertyError, match="expected one cell \\(inv\\)"):
        nldm.read(CASES / "small.lib").cell("inv")
    with pytest.raises(LibertyError, match="expected one timing from B to Z"):
        cell.delay("Z", "B", "rise", 20e-12, 2e-15)
    with pytest.raises(LibertyError, match="expected one internal_power"):
        cell.energy("Z", "A", "rise", 20e-12, 2e-15)
    with pytest.raises(LibertyError, match="pin Z capacitance is missing"):
        nldm.read(CASES / "garbled.lib").cell("buf").capacitance("Z")


def test_missing_file():
    with pytest.raises(LibertyError, match="cannot read"):
        nldm.read(CASES / "no_such.lib")


def test_unclosed_group():
    with pytest.raises(LibertyError, match="ends inside a statement|is not closed"):
        nldm.read(CASES / "unclosed.lib")


def test_garbled_numbers():
    cell = nldm.read(CASES / "garbled.lib").cell("buf")

    with pytest.raises(LibertyError, match="'1O0' is not a number"):
        cell.leakage
    with pytest.raises(LibertyError, match="'0,04x' is not a number|'04x' is not a number"):
        cell.delay("Z", "A", "rise", 0.015e-9, 0.0015e-12)
    with pytest.raises(LibertyError, match="values are not 2 by 2"):
        cell.delay("Z", "A", "fall", 0.015e-9, 0.0015e-12)


def test_unknown_unit():
    with pytest.raises(LibertyError, match="time_unit '1fortnight'"):
        nldm.read(CASES / "strange_unit.lib")
