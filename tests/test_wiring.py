import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from edrix import template, wiring

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "wiring"
SHEETS = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
          "TopMetal1": 0.018, "Via1": 9, "Via2": 9, "Via3": 9, "Via4": 9, "TopVia1": 2.2}


def flows(case, currents="currents.csv"):
    states = wiring.read_currents(CASES / case / currents)
    return wiring.check(["cml_buf_1"], CASES / case, states, SHEETS)["cml_buf_1"]


def by_kind(found):
    return {(flow.piece.net, flow.piece.kind): flow for flow in found.values()}


def run(*arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "edrix.wiring", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, env=environment, timeout=600)


# limits

def test_just_under_every_limit_passes(tmp_path):
    # 0.399 mA: 0.499 mA/um on 0.8 um of Metal1, 0.998 mA/um on 0.4 um of Metal2, 0.1995 mA a cut on two cuts
    done = run("cml_buf_1", "--wires", CASES / "just_past", "--currents", CASES / "just_past" / "under.csv",
               "--out", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "wiring: every wire and via within half the kit's limit"


def test_just_past_every_limit_fails(tmp_path):
    # 0.401 mA: 0.501, 1.0025 and 0.2005 against 0.5 mA/um, 1.0 mA/um and 0.2 mA a cut
    done = run("cml_buf_1", "--wires", CASES / "just_past", "--currents", CASES / "just_past" / "past.csv",
               "--out", tmp_path)
    assert done.returncode == 1
    over = [line for line in done.stdout.splitlines() if "over half the kit's limit:" in line]
    assert len(over) == 4
    assert any("VCC strap on Metal1 (0.8 um)" in line and "0.501" in line for line in over)
    assert any("Y bar on Metal1 (0.8 um)" in line for line in over)
    assert any("Y trunk on Metal2 (0.4 um)" in line and "1.002" in line for line in over)
    assert any("Y via on Via1 (2 cuts)" in line and "0.2005 mA per cut" in line for line in over)
    assert done.stdout.splitlines()[-1] == "wiring: 4 pieces over half the kit's limit"


@pytest.mark.parametrize("case", ["worst_ab", "worst_ba"])
def test_worst_in_either_order(case):
    found = flows(case)
    lines, passed = wiring.report({"cml_buf_1": found})
    assert passed
    assert "worst wire B strap on Metal1 (1 um), q_b.e to rail VEE: 0.400 mA, 0.4000 mA/um" in lines[0]
    assert "worst via D via on Via1 (2 cuts), q_d.c to rail VCC: 0.300 mA, 0.1500 mA per cut" in lines[1]


def test_worst_state_of_two(tmp_path):
    # the same wires in two states: each piece keeps the state in which it is worst
    states = wiring.read_currents(CASES / "just_past" / "under.csv") | wiring.read_currents(CASES / "just_past" / "past.csv")
    found = by_kind(wiring.check(["cml_buf_1"], CASES / "just_past", states, SHEETS)["cml_buf_1"])
    assert found["Y", "trunk"].state == "0.401 mA"
    reversed_states = dict(reversed(list(states.items())))
    found = by_kind(wiring.check(["cml_buf_1"], CASES / "just_past", reversed_states, SHEETS)["cml_buf_1"])
    assert found["Y", "trunk"].state == "0.401 mA"


# the solver against a hand calculation

def test_parallel_paths_split_by_conductance():
    # 0.9 mA leaves q_t.e for VEE through 10 um and through 5 um of the same Metal2: 0.3 mA and 0.6 mA.
    # The collector's 0.4 mA crosses its 0.4 um bar with a share of 0.25: 0.25 mA/um, and three cuts 0.133 mA each.
    found = flows("split")
    pieces = {(flow.piece.a, flow.piece.b): flow for flow in found.values()}
    assert abs(pieces["q_t.e", "rail VEE"].ma) == pytest.approx(0.3, abs=1e-6)
    assert abs(pieces["q_t.e", "middle"].ma) == pytest.approx(0.6, abs=1e-6)
    assert abs(pieces["middle", "rail VEE"].ma) == pytest.approx(0.6, abs=1e-6)
    assert pieces["q_t.c", "pad T"].density == pytest.approx(0.25, abs=1e-6)
    assert pieces["pad T", "q_t.e"].density == pytest.approx(0.4 / 3, abs=1e-6)


# inputs that must fail

@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "does not begin with the header"),
    (lambda text: text.replace("net,kind", "net;kind"), "does not begin with the header"),
    (lambda text: text.replace("0.4,2.0", "0.4,two"), "cannot read"),
    (lambda text: text.replace("Metal2", "Metal9"), "no current limit for layer Metal9"),
    (lambda text: text.replace("0,0,2,1.0", "0,0,0,1.0"), "a via on Via1 with no cuts"),
    (lambda text: text.replace("Metal2,trunk Y 1 1,trunk Y 1 3,0.4", "Metal2,trunk Y 1 1,trunk Y 1 3,0"), "with no width"),
    (lambda text: text.replace(",1.0\n", ",1.5\n", 1), "cannot read"),
    (lambda text: text.replace("rail VCC,0.8,5.0,0,1.0", "rail VCC,0.8,5.0"), "fields, not 9"),
    (lambda text: text.splitlines()[0] + "\n", "lists no wires"),
])
def test_garbled_wires_fail(tmp_path, damage, message):
    (tmp_path / "cml_buf_1.wires.csv").write_text(damage((CASES / "just_past" / "cml_buf_1.wires.csv").read_text()))
    done = run("cml_buf_1", "--wires", tmp_path, "--currents", CASES / "just_past" / "under.csv", "--out", tmp_path)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""


def test_missing_wires_fail(tmp_path):
    done = run("cml_buf_1", "--wires", tmp_path, "--currents", CASES / "just_past" / "under.csv", "--out", tmp_path)
    assert done.returncode == 1
    assert "no wire list at" in done.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("state,cell", "state;cell"), "does not begin with the header"),
    (lambda text: text.replace("0.399\n", "nan\n", 1), "cannot read"),
    (lambda text: text.replace("0.399\n", "0.399,1\n", 1), "cannot read"),
    (lambda text: text.splitlines()[0] + "\n", "holds no currents"),
    (lambda text: text.replace("q_a.c,0.399", "q_b.c,0"), "no current for q_a.c"),
    (lambda text: text.replace("cml_buf_1", "cml_ef_1"), "no currents for cml_buf_1"),
    (lambda text: text.replace("r_load.p,-0.399", "r_load.p,-0.301"), "mA leaves a part of the net"),
])
def test_garbled_currents_fail(tmp_path, damage, message):
    (tmp_path / "currents.csv").write_text(damage((CASES / "just_past" / "under.csv").read_text()))
    done = run("cml_buf_1", "--wires", CASES / "just_past", "--currents", tmp_path / "currents.csv", "--out", tmp_path)
    assert done.returncode == 1
    assert message in done.stderr


def test_undrawn_terminal_with_current_fails(tmp_path):
    text = (CASES / "just_past" / "under.csv").read_text() + "0.399 mA,cml_buf_1,q_x.e,0.2\n"
    (tmp_path / "currents.csv").write_text(text)
    done = run("cml_buf_1", "--wires", CASES / "just_past", "--currents", tmp_path / "currents.csv", "--out", tmp_path)
    assert done.returncode == 1
    assert "q_x.e carries 0.2000 mA in 0.399 mA and has no drawn wire" in done.stderr


def test_unknown_cell_and_missing_currents_fail(tmp_path):
    assert "no such cell: nocell" in run("nocell", "--out", tmp_path).stderr
    done = run("cml_buf_1", "--wires", CASES / "just_past", "--currents", tmp_path / "none.csv", "--out", tmp_path)
    assert done.returncode == 1
    assert "no currents at" in done.stderr


def test_missing_kit_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "edrix.wiring", "cml_buf_1", "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT, env=environment, timeout=60)
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr


# the sensed netlist

def test_every_terminal_gets_a_sense_source():
    text = "\n".join([".subckt cml_buf_1 A Y VCC VEE", "Xq_a Y A common VEE npn13G2 Nx=1",
                      "Xr_load Y VCC VEE rppd w=3u l=6.03u", "Xc_x Y VEE cap_cmim w=1u l=1u", ".ends cml_buf_1"])
    sensed = wiring.sensed_netlist(text, ("cml_buf_1",)).splitlines()
    assert sensed[0] == ".subckt cml_buf_1_sense A Y VCC VEE"
    assert "v__q_a_c Y Y__q_a_c 0" in sensed
    assert "v__q_a_e common common__q_a_e 0" in sensed
    assert "Xq_a Y__q_a_c A__q_a_b common__q_a_e VEE npn13G2 Nx=1" in sensed
    assert "Xr_load Y__r_load_p VCC__r_load_n VEE rppd w=3u l=6.03u" in sensed
    assert "Xc_x Y VEE cap_cmim w=1u l=1u" in sensed
    assert wiring.device_terminals(text, "cml_buf_1") == (
        [("q_a", "c"), ("q_a", "b"), ("q_a", "e"), ("r_load", "p"), ("r_load", "n")], [("c_x", "p"), ("c_x", "n")])


# the kit's cells at one point, against hand figures

@pytest.fixture(scope="module")
def one_point(tmp_path_factory):
    """The operating currents at tt and ss, 25 C, 3.3 V only, on the built netlists."""
    for folder in ("build/netlist", "build/extracted", "build/gds"):
        if not (ROOT / folder).is_dir():
            pytest.fail(f"{folder} is missing: run make views extract first")
    out = tmp_path_factory.mktemp("wiring")
    saved = wiring.TEMPS, wiring.SUPPLIES
    wiring.TEMPS, wiring.SUPPLIES = (25.0,), (3.3,)
    try:
        states = wiring.operating_currents(out, ROOT / "build" / "netlist", ROOT / "build" / "extracted", wiring.CELLS)
    finally:
        wiring.TEMPS, wiring.SUPPLIES = saved
    return out, states


def test_termination_link_against_hand_figure(one_point):
    # 400 mV across 2 * (260 ohm/sq * 1.655 um / 10.006 um + 2 * 35 ohm um / 10 um) = 100.0 ohm is 4.00 mA,
    # which crosses the 8.4 um link between the heads (0.476 mA/um) and rises through 23 cuts (0.174 mA a cut)
    _, states = one_point
    found = wiring.check(["cml_term_100"], ROOT / "build" / "gds", states, wiring.read_resistance(wiring.kit_itf()))
    pieces = by_kind(found["cml_term_100"])
    assert abs(pieces["CT", "link"].ma) == pytest.approx(4.0, rel=0.02)
    assert pieces["CT", "link"].density == pytest.approx(4.0 / 8.4, rel=0.02)
    assert pieces["P", "via"].density == pytest.approx(4.0 / 23, rel=0.02)


def test_buffer_tail_against_hand_figure(one_point):
    # the tail's 0.70 mA crosses the 1.5 um of Metal1 from q_tail's collector to the tail trunk
    _, states = one_point
    found = wiring.check(["cml_buf_1"], ROOT / "build" / "gds", states, wiring.read_resistance(wiring.kit_itf()))
    bar = next(flow for flow in found["cml_buf_1"].values() if flow.piece.a == "q_tail.c")
    assert abs(bar.ma) == pytest.approx(0.70, rel=0.04)
    assert bar.piece.width == 1.5
    assert bar.density == pytest.approx(abs(bar.ma) / 1.5, rel=1e-6)


def test_extracted_supply_must_match(tmp_path):
    for folder in ("build/netlist", "build/extracted"):
        if not (ROOT / folder).is_dir():
            pytest.fail(f"{folder} is missing: run make views extract first")
    extracted = tmp_path / "extracted"
    shutil.copytree(ROOT / "build" / "extracted", extracted)
    path = extracted / "cml_buf_1.spice"
    text = path.read_text()
    assert "l=7.16u" in text
    path.write_text(text.replace("l=7.16u", "l=8.6u"))
    saved = wiring.TEMPS, wiring.SUPPLIES
    wiring.TEMPS, wiring.SUPPLIES = (25.0,), (3.3,)
    try:
        with pytest.raises(wiring.WiringError, match="cml_buf_1 draws .* mA on the schematic and .* mA extracted"):
            wiring.operating_currents(tmp_path / "out", ROOT / "build" / "netlist", extracted, ("cml_buf_1",))
    finally:
        wiring.TEMPS, wiring.SUPPLIES = saved
