import math
import shutil
from pathlib import Path

import pytest

from edrix import spice

CASES = Path(__file__).parent / "cases" / "spice"


class BenchError(Exception):
    pass


def ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def fake_ngspice(folder, monkeypatch, script):
    """An ngspice on PATH that runs this shell script in place of the simulator."""
    tools = folder / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))


ONE_THREAD_DECK = "* stand-in\n.control\nset num_threads=1\n.endc\n.end\n"


# netlists

def test_continuation_lines_are_joined():
    lines = dict(spice.logical_lines((CASES / "cells.spice").read_text()))
    assert lines[3] == "Xq_follower VCC gate VB VEE npn13G2 Nx=1"
    assert lines[10] == "Rload Y VCC 545 m=1"
    assert 4 not in lines and 11 not in lines


def test_cells_and_their_elements():
    text, cells = spice.read_netlist(CASES / "cells.spice", ["cml_bias", "cml_buf_1"])
    assert text.startswith("* two cells")
    assert cells["cml_bias"].ports == ["VB", "VCC", "VEE"]
    follower, resistor, source = cells["cml_bias"].elements
    assert (follower.nodes, follower.model, follower.parameters) == (["VCC", "gate", "VB", "VEE"], "npn13G2", ["Nx=1"])
    assert (resistor.nodes, resistor.model) == (["gate", "VEE"], "10k")
    assert (source.nodes, source.model, source.parameters) == (["gate_ref", "VEE"], "", ["dc", "1.2"])
    assert [element.name for element in cells["cml_buf_1"].elements] == ["Rload", "Cload"]


@pytest.mark.parametrize("line", [
    "Xq_a Y_N A common VEE npn13G2 Nx=1 m=1",
    "Rload Y VCC 545 m=1",
    "Rtie a b rmodel 1e15",
    "Mswitch d g s b sg13_lv_nmos w=1u l=0.13u",
    "Qbare c b e sub npnmodel area=2",
    "Dclamp a b dmodel",
    "Vpulse a 0 pulse(0 1 0 1p 1p 10p 20p)",
    "Bsource a 0 v={2 * v(b)}",
])
def test_line_gives_the_element_back(line):
    assert spice.parse_element(1, line).line() == line


def test_nodes_of_each_kind():
    assert spice.parse_element(1, "Mswitch d g s b sg13_lv_nmos w=1u").nodes == ["d", "g", "s", "b"]
    assert spice.parse_element(1, "Qbare c b e npnmodel").nodes == ["c", "b", "e"]
    assert spice.parse_element(1, "Rload Y VCC rppd 545").nodes == ["Y", "VCC"]


@pytest.mark.parametrize("line", [
    "Xq_follower VCC gate VB VEE npn13G2 Nx=",
    "Xq_follower VCC gate Nx=1 VB VEE npn13G2",
    "Zq_tail tail VB degeneration VEE npn13G2",
    "Rload Y VCC",
    "Mswitch d g s sg13_lv_nmos",
    "Vsupply vcc",
])
def test_garbled_element(line):
    with pytest.raises(BenchError, match=f"line 7: can't read '{line.split()[0]}"):
        spice.parse_element(7, line, BenchError)


def test_garbled_element_in_a_netlist():
    with pytest.raises(BenchError, match="line 3: can't read 'Xq_follower VCC gate VB VEE npn13G2 Nx='"):
        spice.read_netlist(CASES / "garbled_element.spice", ["cml_bias"], error=BenchError)


def test_continuation_with_nothing_before_it():
    text = (CASES / "leading_continuation.spice").read_text()
    with pytest.raises(BenchError, match="^line 2: continuation line with nothing before it"):
        spice.read_cells(text, error=BenchError)
    with pytest.raises(BenchError, match="^cells.spice:2: continuation"):
        spice.logical_lines(text, "cells.spice", BenchError)


def test_kinds_leave_out_other_elements():
    with pytest.raises(BenchError, match="line 6: can't read 'Vref"):
        spice.read_cells((CASES / "cells.spice").read_text(), kinds="xrc", error=BenchError)


def test_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="no netlist at"):
        spice.read_netlist(tmp_path / "cells.spice", ["cml_bias"], error=BenchError)


def test_netlist_without_a_cell():
    with pytest.raises(BenchError, match='holds no subckt cml_buf_2; the bench needs cell = \\["cml_bias", "cml_buf_2"\\]'):
        spice.read_netlist(CASES / "cells.spice", ["cml_bias", "cml_buf_2"], error=BenchError)


def test_netlist_cut_short():
    text = (CASES / "cells.spice").read_text()
    with pytest.raises(BenchError, match="subckt cml_buf_1 has no .ends"):
        spice.read_cells(text[: text.rindex(".ends")], error=BenchError)


def test_first_definition_wins():
    text = ".subckt cell a\nR1 a 0 1k\n.ends\n.subckt CELL a\nR2 a 0 2k\n.ends\n"
    assert spice.read_cells(text)["cell"].elements[0].name == "R1"


def test_own_element_reader_sees_every_element_line():
    def element(number, line, error):
        if line.startswith("Cload"):
            raise error(f"line {number}: no capacitors here")
        return spice.parse_element(number, line, error)

    with pytest.raises(BenchError, match="line 12: no capacitors here"):
        spice.read_cells((CASES / "cells.spice").read_text(), error=BenchError, element=element)


def test_missing_text_file(tmp_path):
    with pytest.raises(BenchError, match=f"cannot read run deck: {tmp_path / 'run.sp'} does not exist"):
        spice.read_text(tmp_path / "run.sp", "run deck", BenchError)


# numbers with scale suffixes

@pytest.mark.parametrize("token, value", [
    ("545", 545.0), ("1.5k", 1.5e3), ("3MEG", 3e6), ("0.8f", 0.8e-15), ("2u", 2e-6), (".5p", 0.5e-12),
    ("1e-15", 1e-15), ("6a", 6e-18), ("-2m", -2e-3),
])
def test_spice_number(token, value):
    assert spice.spice_number(token) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("token", ["10kohm", "1,5", "f", "1.5.2", ""])
def test_garbled_spice_number(token):
    with pytest.raises(BenchError, match="not a number"):
        spice.spice_number(token, BenchError)


def test_spice_number_with_a_unit():
    # 10kohm is 10 k, and the m of 1mohm is milli, not mega
    assert spice.spice_number("10kohm", unit=True) == 1e4
    assert spice.spice_number("1mohm", unit=True) == 1e-3
    assert spice.spice_number("2megohm", unit=True) == 2e6


# ngspice error lines, one for each part of the pattern

@pytest.mark.parametrize("line", [
    "Error on line 12 :",
    "ERROR: fatal error in ngspice, exit(1)",
    "fatal: out of memory",
    "tran simulation(s) aborted",
    "    Simulation interrupted due to error!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-11, timestep = 1.25e-25: trouble with node \"out\"",
    "bogus: no such command available in ngspice",
    "Warning: no such vector xdut.common.",
    "Warning: 'r1 a b' is not a valid resistor instance line, ignored!",
    "Undefined parameter [tail_v]",
    "Unable to open file \"models.lib\": No such file or directory.",
    "Instance: xq1   Message: failed to converge",
    "Instance: xq1   Message: cannot open table",
    "Instance: xq1   Message: mismatched terminals",
    "Too few parameters for subcircuit type \"cml_buf_1\" (instance: xdut)",
    "Too many parameters for subcircuit type \"cml_buf_1\" (instance: xdut)",
    " Mismatch: 7 formal but 6 actual params.",
    "could not find a valid modelname",
    "Warning: unknown subckt: x1 in in_n out out_n no_such_cell",
    "\tmeasure 'fall_slew'  failed",
    "Transient op started",
])
def test_error_line_of_each_kind(line):
    output = f"Circuit: * stand-in\n\n{line}\nNo. of Data Rows : 201\n"
    assert spice.error_lines(output) == [line.strip()]


def test_clean_output_has_no_error_lines():
    output = "\n".join([
        "Note: No compatibility mode selected!",
        "Circuit: * toggle rate of 5 cml_buf_1 at 85 GHz, tt",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "Using SPARSE 1.3 as Direct Linear Solver",
        "Reference value :  1.20000e-10",
        "No. of Data Rows : 201",
        "dc_high = 0.379478",
        "rise_delay          =  4.985930e-12 targ=  1.191035e-10 trig=  1.138233e-10",
    ])
    assert spice.error_lines(output) == []


# running ngspice

def test_run_returns_the_output(tmp_path):
    # out = 3 V * 2k / (1k + 2k) = 2 V
    ngspice()
    (tmp_path / "divider.txt").write_text("left by a run before\n")
    deck = "\n".join([
        "* divider",
        "vcc vcc 0 3",
        "rtop vcc out 1k",
        "rbottom out 0 2k",
        ".control",
        "set num_threads=1",
        "op",
        "let out_v = v(out)",
        "echo out_v = $&out_v",
        ".endc",
        ".end",
    ])
    output = spice.run_ngspice(tmp_path, "divider", deck, ["*.txt"], BenchError)
    assert spice.read_figures(output, {"out_v": 1}, "divider.log")["out_v"] == [pytest.approx(2.0, abs=1e-9)]
    assert (tmp_path / "divider.log").read_text() == output
    assert not (tmp_path / "divider.txt").exists()


def test_run_stops_on_an_error_line(tmp_path):
    ngspice()
    deck = "* broken\nvcc vcc 0 {gain}\nr1 vcc 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(BenchError, match=r"^ngspice: Undefined parameter \[gain\]; see .*broken.log"):
        spice.run_ngspice(tmp_path, "broken", deck, error=BenchError)


def test_run_stops_on_a_non_zero_exit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'out_v = 2'\nexit 3\n")
    with pytest.raises(BenchError, match="ngspice exited with 3"):
        spice.run_ngspice(tmp_path, "run", ONE_THREAD_DECK, error=BenchError)
    assert spice.run_batch(tmp_path, "run", ONE_THREAD_DECK)[1] == 3


def test_run_keeps_stdout_ahead_of_stderr(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'to stderr' >&2\necho 'to stdout'\n")
    assert spice.run_ngspice(tmp_path, "run", ONE_THREAD_DECK) == "to stdout\nto stderr\n"


def test_run_refuses_a_deck_without_one_thread(tmp_path):
    deck = "* stand-in\n.control\nset num_threads=2\nop\n.endc\n.end\n"
    with pytest.raises(BenchError, match="does not set num_threads=1"):
        spice.run_ngspice(tmp_path, "run", deck, error=BenchError)
    assert not (tmp_path / "run.sp").exists()


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice is not on PATH"):
        spice.run_ngspice(tmp_path, "run", ONE_THREAD_DECK, error=BenchError)


# wrdata tables

def test_table_rows():
    rows = spice.read_table(CASES / "table.txt", ["v(y)", "V(Y_N)"])
    assert rows[1] == [1e-12, 2.7, 2.92]
    assert len(rows) == 3


def test_garbled_table_row():
    with pytest.raises(BenchError, match="garbled_row.txt:3: cannot read '1.000000000000000e-12 "):
        spice.read_table(CASES / "garbled_row.txt", ["v(y)", "v(y_n)"], BenchError)


@pytest.mark.parametrize("text, says", [
    ("time v(y) v(y_n)\n0 1 nan\n", "cannot read"),
    ("time v(y) v(y_n)\n0 1\n", "2 columns, 3 expected"),
    ("time v(y) v(y_n)\n", "holds no data"),
    ("time v(y)\n0 1\n", "missing v\\(y_n\\)"),
    ("time v(y_n) v(y)\n0 1 2\n", "missing none"),
    ("", "missing v\\(y\\) v\\(y_n\\)"),
])
def test_unreadable_tables(tmp_path, text, says):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=says):
        spice.read_table(path, ["v(y)", "v(y_n)"], BenchError)


def test_missing_table(tmp_path):
    with pytest.raises(BenchError, match="ngspice wrote no .*table.txt"):
        spice.read_table(tmp_path / "table.txt", ["v(y)"], BenchError)


def test_rows_without_names(tmp_path):
    path = tmp_path / "arc.txt"
    path.write_text("".join((CASES / "table.txt").read_text().splitlines(keepends=True)[1:]))
    assert spice.read_rows(path, 3)[2] == [2e-12, 2.81, 2.81]
    with pytest.raises(BenchError, match="table.txt:1: cannot read 'time "):
        spice.read_rows(CASES / "table.txt", 3, BenchError)


# printed figures

def test_figures_printed_as_expected():
    found = spice.read_figures((CASES / "figures.txt").read_text(), {"tail_ma": 1, "swing_y_mv": 2}, "figures.txt")
    assert found == {"tail_ma": [0.7012345], "swing_y_mv": [380.125, 379.875]}


def test_figure_printed_twice_when_once_is_expected():
    with pytest.raises(BenchError, match="figures.txt prints swing_y_mv 2 times, not 1"):
        spice.read_figures((CASES / "figures.txt").read_text(), {"swing_y_mv": 1}, "figures.txt", BenchError)


def test_figure_not_printed():
    with pytest.raises(BenchError, match="prints swing_y_n_mv 0 times, not 1"):
        spice.read_figures((CASES / "figures.txt").read_text(), {"swing_y_n_mv": 1}, "figures.txt", BenchError)


@pytest.mark.parametrize("line, says", [
    ("delay_ps = 7.9ps", "'delay_ps = 7.9ps' is not a number"),
    ("delay_ps = nan", "'delay_ps = nan' is not a finite number"),
    ("delay_ps = inf", "'delay_ps = inf' is not a finite number"),
])
def test_unreadable_figure(line, says):
    with pytest.raises(BenchError, match=says):
        spice.read_figures(f"{line}\n", {"delay_ps": 1}, "run.log", BenchError)


@pytest.mark.parametrize("value, passes", [("1e-6", True), ("0", False)])
def test_figure_just_past_its_own_test(value, passes):
    def positive(number):
        return 0 < number < math.inf

    text = f"delay_ps = {value}\n"
    if passes:
        assert spice.read_figures(text, {"delay_ps": 1}, "run.log", BenchError, positive, "a positive delay")
    else:
        with pytest.raises(BenchError, match=f"'delay_ps = {value}' is not a positive delay"):
            spice.read_figures(text, {"delay_ps": 1}, "run.log", BenchError, positive, "a positive delay")
