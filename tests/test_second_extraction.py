import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "review" / "second_extraction.py"
CASES = Path(__file__).parent / "cases" / "second_extraction"

spec = importlib.util.spec_from_file_location("second_extraction", SCRIPT)
second = importlib.util.module_from_spec(spec)
sys.modules["second_extraction"] = second
spec.loader.exec_module(second)

ExtractionError = second.ExtractionError


def cell(name):
    return second.parse_cell((CASES / name).read_text(), name)


def converted(name="kpex.spice"):
    return second.second_netlist(cell(name), cell("magic.spice"), name)


# netlist in the project's ports and names

def test_kpex_cell_takes_project_ports_and_names():
    text, _ = converted()
    lines = text.splitlines()
    assert ".subckt cml_buf_1 A A_N Y Y_N VB VCC VEE" in lines
    assert "Xq_a Y_N A common VEE npn13g2 nx=1" in lines
    assert "Xq_a_n Y A_N common VEE npn13g2 nx=1" in lines
    assert "Xq_tail tail VB degeneration VEE npn13g2 nx=1" in lines
    assert "Xq_level common common tail VEE npn13g2 nx=1" in lines
    assert "Xr_tail VEE degeneration VEE rppd w=3e-06 l=7.16e-06 b=0" in lines
    assert "$" not in text and "\\" not in text


def test_converted_cell_reads_back_with_every_capacitor():
    text, _ = converted()
    again = second.parse_cell(text, "converted")
    assert len(again.devices) == 7
    assert len(again.capacitors) == 10


# wiring sums by hand
#   kpex.spice, Y: $3 0.2 + A_N 0.05 + VEE 0.1 + VEE 1 + Y_N 0.02 + VCC 0.01 = 1.38 fF
#   kpex.spice, common ($3): 0.4 + 0.2 + 1.5 + 0.2 = 2.3 fF
#   magic.spice, Y: A_N 0.09 + VEE 0.8 + common 0.3 + floating 0.15 = 1.34 fF

def test_wiring_sums_match_hand_figures():
    _, kpex = converted()
    magic = cell("magic.spice")
    assert second.wiring(kpex, "Y") * 1e15 == pytest.approx(1.38, abs=1e-9)
    assert second.wiring(kpex, "common") * 1e15 == pytest.approx(2.3, abs=1e-9)
    assert second.wiring(magic, "Y") * 1e15 == pytest.approx(1.34, abs=1e-9)


# extractions that must stop the script

@pytest.mark.parametrize("name, message", [
    ("kpex_no_tail.spice", "expected 4 npn13G2 and 3 rppd"),
    ("kpex_garbled.spice", "cannot read"),
    ("kpex_longer_load.spice", "devices differ"),
])
def test_bad_extraction_fails(name, message):
    with pytest.raises(ExtractionError, match=message):
        converted(name)


def test_missing_cell_fails():
    with pytest.raises(ExtractionError, match="no .subckt cml_buf_1"):
        second.parse_cell("* empty\n.end\n", "empty")


def test_replace_cell_needs_exactly_one_cell():
    text, _ = converted()
    cells = "* bias\n.subckt cml_bias VB VCC VEE\n.ends cml_bias\n" + (CASES / "magic.spice").read_text()
    replaced = second.replace_cell(cells, text)
    assert replaced.count(".subckt cml_buf_1") == 1 and "klayout-pex" in replaced and ".subckt cml_bias" in replaced
    with pytest.raises(ExtractionError, match="expected one"):
        second.replace_cell("* no cells\n", text)


# simulator output

def test_delays_read_both_edges():
    assert second.delays((CASES / "delay.log").read_text(), "delay.log") == {"rise": 4.98593, "fall": 4.90994}


@pytest.mark.parametrize("name, message", [
    ("delay_no_fall.log", "fall_delay_ps"),
    ("delay_error.log", "ngspice reported an error"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(ExtractionError, match=message):
        second.delays((CASES / name).read_text(), name)


@pytest.mark.parametrize("figures, expected", [
    ({"rise": 5.0, "fall": 4.9}, ("rise", 5.0)),
    ({"rise": 4.9, "fall": 5.0}, ("fall", 5.0)),
])
def test_worst_edge_in_both_orders(figures, expected):
    assert second.worst(figures) == expected


def test_missing_runs_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code = second.main(["--kpex-netlist", str(CASES / "kpex.spice"), "--runs", str(tmp_path / "none"),
                        "--out", str(tmp_path / "out")])
    assert code == 1
    assert "no run.sp" in capsys.readouterr().err
