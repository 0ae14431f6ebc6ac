import math
import shutil
from pathlib import Path

import pytest

from edrix import characterise, nldm, template, verilog

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "characterise"

# The stand-in cml_buf_1 of cases/characterise: Y follows A (and Y_N follows A_N) through
# 500 ohm into 10 fF plus the load, so tau = 500 * (10f + load). For a straight input ramp of
# length T from t = 0, the output's share of the swing is
#   y(t) = (t - tau (1 - exp(-t / tau))) / T                      for t <= T
#   y(t) = 1 - (tau / T) (exp(T / tau) - 1) exp(-t / tau)          for t >= T
# and the input passes 50 % at T / 2. T = slew / 0.6 because the slew is its 20-80 % time.
STAND_IN_OHM = 500.0
STAND_IN_FARAD = 10e-15


def ramp_response(t, tau, length):
    if t <= length:
        return (t - tau * (1 - math.exp(-t / tau))) / length
    return 1 - (tau / length) * (math.exp(length / tau) - 1) * math.exp(-t / tau)


def time_at(share, tau, length):
    low, high = 0.0, length + 20 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if ramp_response(middle, tau, length) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def hand_delay(slew, load):
    tau = STAND_IN_OHM * (STAND_IN_FARAD + load)
    length = slew / 0.6
    return time_at(0.5, tau, length) - length / 2


def hand_transition(slew, load):
    tau = STAND_IN_OHM * (STAND_IN_FARAD + load)
    length = slew / 0.6
    return time_at(0.8, tau, length) - time_at(0.2, tau, length)


@pytest.fixture(scope="module")
def stand_in_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    status = characterise.main(["--extracted", str(CASES), "--lef", str(ROOT / "lef"), "--lib", str(folder / "lib"),
                                "--runs", str(folder / "runs"), "--workers", "2", "--corner", "tt", "cml_buf_1",
                                "cml_ef_1", "cml_term_100"])
    assert status == 0
    return nldm.read(folder / "lib" / "edrix_cml_tt.lib")


# a second calculation of every kind of figure

def test_delay_and_transition_match_the_hand_calculation(stand_in_library):
    cell = stand_in_library.cell("cml_buf_1")
    for slew in characterise.SLEWS_NS:
        for load in characterise.LOADS_PF:
            s, c = slew * 1e-9, load * 1e-12
            for edge in ("rise", "fall"):
                assert cell.delay("Y", "A", edge, s, c) == pytest.approx(hand_delay(s, c), rel=0.01, abs=0.05e-12)
                assert cell.transition("Y", "A", edge, s, c) == pytest.approx(hand_transition(s, c), rel=0.01)


def test_follower_tables_are_taken_at_one_and_four_clock_pairs(stand_in_library):
    cell = stand_in_library.cell("cml_ef_1")
    table = cell.table(cell.timing("Y", "A"), "cell_rise", stand_in_library.time, "cml_ef_1 A to Y")
    assert [load * 1e12 for load in table.loads] == pytest.approx([0.007, 0.028, 0.045])
    assert characterise.FOLLOWER_LOADS_PF[:2] == (0.007, 0.028)
    for load in characterise.FOLLOWER_LOADS_PF:
        s, c = 0.008e-9, load * 1e-12
        for edge in ("rise", "fall"):
            assert cell.delay("Y", "A", edge, s, c) == pytest.approx(hand_delay(s, c), rel=0.01, abs=0.05e-12)


def test_two_load_indexes_under_one_template_fail():
    buffer = characterise.CELLS["cml_buf_1"]
    other = characterise.CellModel(name="other", ports=buffer.ports, pairs=buffer.pairs, outputs=buffer.outputs,
                                   loads=(0.001, 0.002, 0.003))
    tables = [characterise.CellTables(cell, 1.0, {"1": 1.0}, {}, {}) for cell in (buffer, other)]
    with pytest.raises(characterise.CharacteriseError, match="two load indexes"):
        characterise.liberty(characterise.template.corners()[0], tables)


def test_termination_pins_are_their_admittance_at_one_gigahertz(stand_in_library):
    # P sees 50 ohm in series with 1 pF, N left open: C / (1 + (w R C)^2) with w R C = 0.31416 is 0.91020 pF.
    # CT sees the 1 pF alone, because both resistors end on open pins.
    cell = stand_in_library.cell("cml_term_100")
    assert cell.capacitance("P") == pytest.approx(0.91020e-12, rel=1e-3)
    assert cell.capacitance("N") == pytest.approx(0.91020e-12, rel=1e-3)
    assert cell.capacitance("CT") == pytest.approx(1e-12, rel=1e-3)
    assert cell.leakage == pytest.approx(0, abs=1e-9)
    assert cell.group.attributes["dont_use"] == "true"


def test_inverted_output_keeps_its_edges(stand_in_library):
    # Y_N follows A_N, so A rising makes Y_N fall: a swapped sense would put a zero delay here
    cell = stand_in_library.cell("cml_buf_1")
    timing = cell.timing("Y_N", "A")
    assert timing.attributes["timing_sense"] == "negative_unate"
    s, c = 0.008e-9, 0.008e-12
    assert cell.delay("Y_N", "A", "fall", s, c) == pytest.approx(hand_delay(s, c), rel=0.01)


def test_pin_capacitance_is_the_charge_over_the_swing(stand_in_library):
    cell = stand_in_library.cell("cml_buf_1")
    assert cell.capacitance("A") == pytest.approx(5e-15, rel=0.01)
    assert cell.capacitance("A_N") == pytest.approx(6e-15, rel=0.01)
    assert cell.capacitance("VB") == pytest.approx(3e-15, rel=0.01)


def test_static_power_is_the_cells_own_supply(stand_in_library):
    # 3.3 V (tt) across 4.2 kohm is 2.5929 mW; the stand-in bias divider draws 4.5 mW, which must not count
    assert stand_in_library.cell("cml_buf_1").leakage == pytest.approx(3.3 ** 2 / 4.2e3, rel=1e-3)


def test_committed_static_power_is_vcc_times_the_tail_current():
    # The bias bench of `signoff run signoff/cml.toml` gives tail_ma = 0.6986 at tt (3.3 V) and 0.6412 at
    # ss (125 C, 3.135 V). The cell's VCC current is the pair's collector current, a little under the tail.
    for corner, vcc, tail in (("tt", 3.30, 0.6986e-3), ("ss", 3.135, 0.6412e-3)):
        leakage = nldm.read(ROOT / "lib" / f"edrix_cml_{corner}.lib").cell("cml_buf_1").leakage
        assert leakage == pytest.approx(vcc * tail, rel=0.015)
        assert leakage < vcc * tail


# measurement pieces

def test_edge_on_a_straight_falling_line():
    time = [i * 1e-12 for i in range(101)]
    values = [3.0 if t <= 10e-12 else max(2.6, 3.0 - (t - 10e-12) * 0.4 / 20e-12) for t in time]
    measured = characterise.edge(time, values, 10e-12)
    assert not measured["rising"]
    assert measured["middle"] == pytest.approx(20e-12)
    assert measured["transition"] == pytest.approx(12e-12)


def test_edge_refuses_an_output_that_does_not_switch():
    time = [i * 1e-12 for i in range(50)]
    with pytest.raises(characterise.CharacteriseError, match="not a logic swing"):
        characterise.edge(time, [3.0 - 0.01 * (t > 20e-12) for t in time], 10e-12)


def test_input_charge_leaves_out_the_base_current():
    # 2 uA before the edge, none after, and a 1 fC triangle over 10 ps
    time = [i * 1e-12 for i in range(201)]
    current = []
    for t in time:
        base = 2e-6 if t < 105e-12 else 0.0
        triangle = max(0.0, 1e-15 / 5e-12 * (1 - abs(t - 105e-12) / 5e-12))
        current.append(base + triangle)
    assert characterise.input_charge(time, current, 100e-12, 10e-12) == pytest.approx(1e-15, rel=0.02)


def test_columns_refuse_a_garbled_line(tmp_path):
    path = tmp_path / "arc.txt"
    path.write_text("".join(f"{i}e-12 1 2\n" for i in range(20)) + "21e-12 1 nan-ish\n")
    with pytest.raises(characterise.CharacteriseError, match="cannot read"):
        characterise.read_columns(path, 3)


def test_columns_refuse_a_missing_file(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="wrote no"):
        characterise.read_columns(tmp_path / "arc.txt", 3)


def test_columns_refuse_the_wrong_width(tmp_path):
    path = tmp_path / "arc.txt"
    path.write_text("".join(f"{i}e-12 1 2\n" for i in range(20)))
    with pytest.raises(characterise.CharacteriseError, match="columns"):
        characterise.read_columns(path, 4)


def test_levels_are_read_as_the_configuration_writes_them():
    assert characterise.evaluate_level("vdd - 0.38", 3.0) == pytest.approx(2.62)
    assert characterise.evaluate_level("vdd", 2.85) == pytest.approx(2.85)
    with pytest.raises(characterise.CharacteriseError):
        characterise.evaluate_level("vcc - 0.38", 3.0)
    with pytest.raises(characterise.CharacteriseError, match="no level"):
        characterise.pin_swing({}, "A", 3.0)
    with pytest.raises(characterise.CharacteriseError, match="at or above"):
        characterise.pin_swing({"A": ["vdd", "vdd - 0.38"]}, "A", 3.0)


# failures of the whole command

def test_missing_netlist_fails(tmp_path, capsys):
    status = characterise.main(["--extracted", str(tmp_path), "--lib", str(tmp_path / "lib"),
                                "--runs", str(tmp_path / "runs"), "--corner", "tt", "cml_buf_1"])
    assert status == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    shutil.copy(CASES / "cml_bias.spice", tmp_path)
    shutil.copy(CASES / "cml_buf_1_garbled.spice", tmp_path / "cml_buf_1.spice")
    status = characterise.main(["--extracted", str(tmp_path), "--lef", str(ROOT / "lef"),
                                "--lib", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs"),
                                "--workers", "2", "--corner", "tt", "cml_buf_1"])
    assert status == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / "lib" / "edrix_cml_tt.lib").exists()


def test_unknown_corner_fails(tmp_path, capsys):
    assert characterise.main(["--extracted", str(CASES), "--lib", str(tmp_path), "--corner", "nokit"]) == 1
    assert "no corner" in capsys.readouterr().err


# Verilog from Liberty

def test_verilog_delays_are_the_table_at_the_like_load():
    # middle transition 10 ps, like load 6 fF: rise between 2 ps (2 fF) and 4 ps (10 fF) gives 3 ps,
    # fall 13 ps
    text = verilog.model(nldm.read(CASES / "small.lib"), "cml_buf_1", "small.lib")
    assert "(A => Y) = (3.00, 13.00);" in text
    assert "(A => Y_N) = (3.00, 13.00);" in text


def test_committed_verilog_is_written_from_the_committed_liberty():
    text = verilog.model(nldm.read(ROOT / "lib" / "edrix_cml_tt.lib"), "cml_buf_1", "lib/edrix_cml_tt.lib")
    assert (ROOT / "verilog" / "cml_buf_1.v").read_text() == text


@pytest.mark.parametrize("case", ["short_table.lib", "truncated.lib", "missing.lib"])
def test_verilog_refuses_a_broken_liberty(case, tmp_path, capsys):
    assert verilog.main([str(CASES / case), str(tmp_path), "cml_buf_1"]) == 1
    assert capsys.readouterr().err.startswith("verilog:")
    assert not (tmp_path / "cml_buf_1.v").exists()


def test_follower_verilog_is_taken_at_one_clock_pair():
    # the committed typical Liberty at 8 ps and 7 fF, the first load of its index
    library = nldm.read(ROOT / "lib" / "edrix_cml_tt.lib")
    cell = library.cell("cml_ef_1")
    rise = cell.delay("Y", "A", "rise", 8e-12, 7e-15) * 1e12
    fall = cell.delay("Y", "A", "fall", 8e-12, 7e-15) * 1e12
    text = verilog.model(library, "cml_ef_1", "lib/edrix_cml_tt.lib")
    assert f"(A => Y) = ({rise:.2f}, {fall:.2f});" in text
    assert "7.00 fF (one clock pair)" in text
    assert (ROOT / "verilog" / "cml_ef_1.v").read_text() == text


def test_verilog_refuses_a_cell_it_has_no_function_for():
    with pytest.raises(nldm.LibertyError, match="no Verilog function"):
        verilog.model(nldm.read(CASES / "small.lib"), "cml_bias", "small.lib")


def test_decks_take_the_configuration_options(tmp_path):
    corner = next(corner for corner in template.corners() if corner.name == "ss")
    assert characterise.spice_options() == "rshunt=1e12 pivrel=1e-2 itl1=500"
    assert ".option seed=1 rshunt=1e12 pivrel=1e-2 itl1=500" in characterise.deck_header(corner, cmos=False).splitlines()
    config = tmp_path / "cml.toml"
    config.write_text("[library]\ncells = []\n")
    with pytest.raises(characterise.CharacteriseError, match="gives no \\[spice\\] options"):
        characterise.spice_options(config)
    config.write_text("[spice\n")
    with pytest.raises(characterise.CharacteriseError, match="cannot read"):
        characterise.spice_options(config)
