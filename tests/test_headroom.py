import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "headroom.py"
CASES = Path(__file__).parent / "cases" / "headroom"

spec = importlib.util.spec_from_file_location("headroom", BENCH)
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

# ideal.spice: tail Vce = tail_v - degeneration_v, tail forward Vbc = vb_v - tail_v; the source of
# cml_ef_1 has Vce = level_v - degeneration_v and forward Vbc = vb_v - level_v
IDEAL = {"tail_v": 1.2, "a_v": 2.0, "vb_v": 1.3, "degeneration_v": 0.4, "level_v": 1.0}


def write_header(folder, values):
    parameters = " ".join(f"{name}={value:g}" for name, value in values.items())
    header = folder / "header.spice"
    header.write_text(f".temp 25\n.param vdd=3\n.param {parameters}\n.include \"{CASES / 'stand_ins.spice'}\"\n")
    return header


def run_bench(folder, netlist, values=IDEAL, header=None, environment=None):
    environment = environment or {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    header = header or write_header(folder, values)
    command = [sys.executable, str(BENCH), "--netlist", str(netlist), "--header", str(header), "--dir", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def by_device(done):
    """{(cell, device): {figure: value}} from the printed lines, each device's figures after its own text line."""
    assert done.returncode == 0, done.stderr
    found, current = {}, None
    for line in done.stdout.splitlines():
        if line.startswith("headroom:"):
            words = line.split()
            if len(words) > 2 and words[2].endswith(":"):
                current = (words[1], words[2].rstrip(":"))
                found[current] = {}
            continue
        name, value = (part.strip() for part in line.split("="))
        found[current][name] = float(value)
    return found


# figures of stand-in cells

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    """One run on the stand-in cells at IDEAL, shared by the tests that read it: its folder and result."""
    folder = tmp_path_factory.mktemp("ideal")
    return folder, run_bench(folder, CASES / "ideal.spice")


def test_vce_just_past_the_limit(tmp_path):
    figures = by_device(run_bench(tmp_path, CASES / "ideal.spice", IDEAL | {"tail_v": 2.0012}))
    assert figures["cml_buf_1", "xdut.Xq_tail"]["vce_max_v"] == pytest.approx(1.6012, abs=1e-4)
    assert figures["cml_buf_1", "xdut.Xq_tail"]["vce_max_v"] > 1.6


def test_vbc_just_past_the_limit(tmp_path):
    figures = by_device(run_bench(tmp_path, CASES / "ideal.spice", IDEAL | {"tail_v": 0.879, "degeneration_v": 0.1}))
    assert figures["cml_buf_1", "xdut.Xq_tail"]["vbc_max_mv"] == pytest.approx(421.0, abs=0.05)
    assert figures["cml_buf_1", "xdut.Xq_tail"]["vbc_max_mv"] > 420


def test_reverse_junction_is_negative(tmp_path):
    figures = by_device(run_bench(tmp_path, CASES / "ideal.spice", IDEAL | {"tail_v": 1.8}))
    assert figures["cml_buf_1", "xdut.Xq_tail"]["vbc_max_mv"] == pytest.approx(-500, abs=0.05)


BUFFERS = ("xdrive", "xdut", "xload", "xfdata1", "xfdata2", "xfdrive", "xfclock", "xfload", "xstatic")
FOLLOWERS = ("xef", "xfclock_follower")


def test_every_device_named_with_its_cell(ideal):
    tmp_path, done = ideal
    figures = by_device(done)
    expected = {("cml_buf_1", f"{instance}.{name}") for instance in BUFFERS for name in ("Xq_a", "Xq_tail")}
    expected |= {("cml_ef_1", f"{instance}.Xq_source") for instance in FOLLOWERS}
    expected |= {("cml_dff_1", "xdff.Xq_data"), ("cml_bias", "xbias.Xq_follower")}
    assert set(figures) == expected
    assert figures["cml_ef_1", "xef.Xq_source"]["vce_max_v"] == pytest.approx(IDEAL["level_v"] - IDEAL["degeneration_v"], abs=1e-4)
    assert figures["cml_ef_1", "xef.Xq_source"]["vbc_max_mv"] == pytest.approx(1e3 * (IDEAL["vb_v"] - IDEAL["level_v"]), abs=0.05)
    # the pair's base sits 380 mV above its collector when A is high, and 380 mV below when A is low
    assert figures["cml_buf_1", "xdut.Xq_a"]["vbc_max_mv"] == pytest.approx(380, abs=0.5)
    assert figures["cml_buf_1", "xdut.Xq_a"]["vce_max_v"] == pytest.approx(3.0 - IDEAL["a_v"], abs=1e-3)
    assert figures["cml_bias", "xbias.Xq_follower"]["vce_max_v"] == pytest.approx(3.0, abs=1e-4)
    # the flip-flop's data transistor: base D, collector Q_N, which copies D_N
    assert figures["cml_dff_1", "xdff.Xq_data"]["vbc_max_mv"] == pytest.approx(380, abs=0.5)
    assert figures["cml_dff_1", "xdff.Xq_data"]["vce_max_v"] == pytest.approx(3.0 - IDEAL["a_v"], abs=1e-3)
    assert "no MOS in cml_buf_1 or cml_ef_1 or cml_dff_1 or cml_bias" in done.stdout
    table = (tmp_path / "headroom.csv").read_text().splitlines()
    assert table[0] == ("cell,device,instance,figure,dc A high,dc A low,switching with 0.3 pF on VB,"
                        "switching with 2 pF on VB,largest,where")
    assert any(line.startswith("cml_buf_1,xdut.Xq_a,xdut.xq_a,vbc_max_mv,380,-380,") for line in table)


def test_buffer_on_ideal_edges_is_measured(ideal):
    # xdrive takes the ideal pulses, whose high level is VCC and low level VCC - 0.38 V
    tmp_path, done = ideal
    figures = by_device(done)
    assert figures["cml_buf_1", "xdrive.Xq_a"]["vbc_max_mv"] == pytest.approx(380, abs=0.5)
    assert figures["cml_buf_1", "xdrive.Xq_tail"]["vce_max_v"] == pytest.approx(IDEAL["tail_v"] - IDEAL["degeneration_v"], abs=1e-4)
    table = (tmp_path / "headroom.csv").read_text().splitlines()
    assert any(line.startswith("cml_buf_1,xdrive.Xq_a,xdrive.xq_a,vbc_max_mv,380,-380,") for line in table)


def placed_cells(deck):
    """Instance: (cell, nodes) of every library cell that a written deck places."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in headroom.CELLS:
            found[words[0]] = (words[-1], words[1:-1])
    return found


def test_every_placed_cell_is_read(ideal):
    tmp_path, done = ideal
    figures = by_device(done)
    placed = placed_cells((tmp_path / "headroom.sp").read_text())
    assert {name.split(".")[0] for _, name in figures} == set(placed)
    assert {(cell, name.split(".")[0]) for cell, name in figures} == {(cell, instance) for instance, (cell, _) in placed.items()}


def cells_back_to_a_source(deck, node):
    """The cells met from node back to an ideal source, each through the A input of the cell that drives it."""
    placed = placed_cells(deck)
    sources = {line.split()[1] for line in deck.splitlines() if line.startswith("v") and "pulse(" in line}
    driver = {nodes[index]: instance for instance, (cell, nodes) in placed.items()
              if cell in ("cml_buf_1", "cml_ef_1") for index in (2, 3)}
    chain = []
    while node not in sources:
        cell, nodes = placed[driver[node]]
        chain.append(cell)
        node = nodes[0]
    return chain


def test_flip_flop_inputs_come_through_our_cells(ideal):
    tmp_path, _ = ideal
    deck = (tmp_path / "headroom.sp").read_text()
    d, _, ck, _, q, _ = placed_cells(deck)["xdff"][1][:6]
    assert cells_back_to_a_source(deck, d) == ["cml_buf_1"] * 3
    assert cells_back_to_a_source(deck, ck) == ["cml_ef_1", "cml_buf_1"]
    assert any(cell == "cml_buf_1" and nodes[0] == q for cell, nodes in placed_cells(deck).values())


def test_window_reads_every_phase():
    # D's edges every 151 ps against a 100 ps clock: 50 phases on a 2 ps grid for each direction
    edges = [headroom.DATA_DELAY + index * headroom.DATA_PERIOD / 2 for index in range(200)]
    window = [(index, edge) for index, edge in enumerate(edges)
              if headroom.SETTLE <= edge and edge + headroom.DATA_PERIOD / 2 <= headroom.stop() + 1e-15]
    phases = {index % 2: set() for index in range(2)}
    for index, edge in window:
        phases[index % 2].add(round((edge % headroom.CLOCK_PERIOD) * 1e12) % 100)
    assert len(window) == 100
    assert len(phases[0]) == len(phases[1]) == 50
    for found in phases.values():
        steps = sorted(found)
        assert max(later - earlier for earlier, later in zip(steps, steps[1:] + [steps[0] + 100])) == 2


def test_vb_carries_32_tails_with_each_load(ideal):
    tmp_path, _ = ideal
    deck = (tmp_path / "headroom.sp").read_text()
    placed = placed_cells(deck)
    tails = {"cml_buf_1": 1, "cml_ef_1": 2, "cml_dff_1": 2, "cml_bias": 0}
    counted = sum(tails[cell] for cell, _ in placed.values())
    counted += sum(1 for line in deck.splitlines() if line.startswith("xpair"))
    copies = next(int(line.split()[-1]) for line in deck.splitlines() if line.startswith("fstatic "))
    assert counted + copies == 32
    assert placed["xstatic"][1][4] == "vb_static"
    loads = [line.split("=")[1] for line in deck.splitlines() if line.startswith("alterparam load=")]
    assert loads == ["3e-13", "2e-12"]
    assert "cvb vb 0 {load}" in deck.splitlines()


def edges_of(lines, name):
    """Rise and fall times of a pulse source, after its two levels in braces."""
    line = next(line for line in lines if line.startswith(name + " "))
    return line[line.rindex("}") + 1:].split()[1:3]


def test_data_chain_starts_from_10_ps_edges(ideal):
    lines = (ideal[0] / "headroom.sp").read_text().splitlines()
    assert edges_of(lines, "vfpd") == edges_of(lines, "vfpd_n") == ["1e-11", "1e-11"]
    assert edges_of(lines, "vfpc") == edges_of(lines, "vpa") == ["2e-11", "2e-11"]


def test_more_tails_than_the_bias_feeds(monkeypatch):
    monkeypatch.setattr(headroom, "TAILS", headroom.tails() - 1)
    cells = headroom.read_netlist(CASES / "ideal.spice")
    with pytest.raises(headroom.HeadroomError, match="places 19 tails on VB, more than 18"):
        headroom.deck(Path("header.spice"), Path("cells.spice"), cells, headroom.find_devices(cells, headroom.INSTANCES))


@pytest.mark.parametrize("tail_v, a_v", [(1.9, 2.2), (1.3, 1.2)])
def test_two_devices_keep_their_own_figures(tmp_path, tail_v, a_v):
    # Xq_tail's Vce is tail_v - 0.4 and Xq_a's is 3.0 - a_v: 1.5 V against 0.8 V, then 0.9 V against 1.8 V
    figures = by_device(run_bench(tmp_path, CASES / "ideal.spice", IDEAL | {"tail_v": tail_v, "a_v": a_v}))
    assert figures["cml_buf_1", "xdut.Xq_tail"]["vce_max_v"] == pytest.approx(tail_v - 0.4, abs=1e-3)
    assert figures["cml_buf_1", "xdut.Xq_a"]["vce_max_v"] == pytest.approx(3.0 - a_v, abs=1e-3)


def test_mos_terminal_voltage(tmp_path):
    done = run_bench(tmp_path, CASES / "mos.spice")
    figures = by_device(done)
    # d 1.0 V, g 1.25 V, s 0.1 V, b 0 V: the largest of the six differences is g to b
    assert figures["cml_bias", "xbias.Xm_switch"] == {"mos_max_v": pytest.approx(1.25, abs=1e-4)}
    assert figures["cml_buf_1", "xdut.Xq_tail"]["vbc_max_mv"] == pytest.approx(-200, abs=0.05)
    assert "no MOS" not in done.stdout


# the reduction

def hbt(name="Xq_tail"):
    return headroom.Device("cml_buf_1", name, f"xdut.{name.lower()}", "hbt", {"c": "tail", "b": "vb", "e": "0"})


@pytest.mark.parametrize("tails, index", [([1.4, 1.7], 1), ([1.7, 1.4], 0)])
def test_larger_of_two_time_points(tails, index):
    runs = [("switching", [2e-9, 3e-9], {"tail": tails, "vb": [1.3, 1.3]})]
    each, found = headroom.figures_of(hbt(), runs)
    assert found["vce_max_v"].value == 1.7
    assert found["vce_max_v"].where == f"switching at {2 + index:.3f} ns"
    assert found["vbc_max_mv"].value == pytest.approx(1e3 * (1.3 - min(tails)))


@pytest.mark.parametrize("dc, switching, where", [(1.5, 1.45, "dc A high"), (1.45, 1.5, "switching at 2.000 ns")])
def test_larger_of_dc_and_switching(dc, switching, where):
    runs = [
        ("dc A high", None, {"tail": [dc], "vb": [1.3]}),
        ("dc A low", None, {"tail": [1.0], "vb": [1.3]}),
        ("switching", [2e-9], {"tail": [switching], "vb": [1.3]}),
    ]
    each, found = headroom.figures_of(hbt(), runs)
    assert found["vce_max_v"].value == 1.5
    assert found["vce_max_v"].where == where
    assert each["vce_max_v"]["dc A low"].value == 1.0


def test_switching_part_drops_the_start():
    times = [0, 1e-9, 2e-9, 2.2e-9, 2.4e-9]
    kept, voltages = headroom.switching_part(times, {"tail": [5, 5, 1, 2, 3]}, 2e-9)
    assert kept == [2e-9, 2.2e-9, 2.4e-9]
    assert voltages["tail"] == [1, 2, 3]


def test_nested_subckt_devices():
    cells = headroom.read_netlist(CASES / "nested.spice")
    devices = headroom.find_devices(cells, headroom.INSTANCES)
    terminals = {device.path: device.terminals for device in devices}
    assert terminals["xdut.xpair.xq_a"] == {"c": "y_n", "b": "da", "e": "xdut.common"}
    assert terminals["xdut.xpair.xq_a_n"] == {"c": "y", "b": "da_n", "e": "xdut.common"}
    assert terminals["xbias.xq_follower"] == {"c": "vcc", "b": "vb", "e": "0"}
    assert {device.cell for device in devices} == {"cml_buf_1", "cml_bias"}


# failures

def test_missing_netlist(tmp_path):
    done = run_bench(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "no netlist at" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("case, says", [
    ("unreadable.spice", "can't read 'Zq_tail"),
    ("no_hbt.spice", "no npn13G2 in cml_bias or cml_buf_1 or cml_ef_1 or cml_dff_1"),
    ("three_terminals.spice", "Xq_a has 3 terminals, not c b e bn"),
    ("other_bipolar.spice", "Xq_follower is a npn13G2v"),
])
def test_bad_netlist(tmp_path, case, says):
    done = run_bench(tmp_path, CASES / case)
    assert done.returncode != 0
    assert says in done.stderr
    assert done.stdout == ""


def test_netlist_without_the_bias_cell(tmp_path):
    text = (CASES / "ideal.spice").read_text()
    (tmp_path / "buffer_only.spice").write_text(text[: text.index(".subckt cml_bias")] + text[text.index(".ends cml_bias") + 14:])
    done = run_bench(tmp_path, tmp_path / "buffer_only.spice")
    assert done.returncode != 0
    assert "holds no subckt cml_bias" in done.stderr


def test_netlist_cut_short(tmp_path):
    text = (CASES / "ideal.spice").read_text()
    (tmp_path / "cut.spice").write_text(text[: text.rindex(".ends")])
    done = run_bench(tmp_path, tmp_path / "cut.spice")
    assert done.returncode != 0
    assert "subckt cml_ef_1 has no .ends" in done.stderr


@pytest.mark.parametrize("values, extra, says", [
    ({name: value for name, value in IDEAL.items() if name != "tail_v"}, "", "ngspice: Undefined parameter [tail_v]"),
    (IDEAL, ".bogus\n", "ngspice: Error on line"),
])
def test_ngspice_error(tmp_path, values, extra, says):
    header = write_header(tmp_path, values)
    header.write_text(header.read_text() + extra)
    done = run_bench(tmp_path, CASES / "ideal.spice", header=header)
    assert done.returncode != 0
    assert says in done.stderr
    assert done.stdout == ""


def test_node_not_in_the_circuit(tmp_path):
    # ngspice keeps the header's cml_buf_1, which has no net common, tail or degeneration; the first probe
    # it misses is the drive buffer's
    header = write_header(tmp_path, IDEAL)
    header.write_text(header.read_text() + f'.include "{CASES / "other_buffer.spice"}"\n')
    done = run_bench(tmp_path, CASES / "ideal.spice", header=header)
    assert done.returncode != 0
    assert "ngspice: Error: no such vector xdrive.common" in done.stderr
    assert done.stdout == ""


def test_no_ngspice(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["PATH"] = str(tmp_path)
    done = run_bench(tmp_path, CASES / "ideal.spice", environment=environment)
    assert done.returncode != 0
    assert "ngspice is not on PATH" in done.stderr


@pytest.mark.parametrize("damage", ["truncated", "word", "names", "empty", "absent"])
def test_garbled_ngspice_output(tmp_path, damage):
    text = (CASES / "garbled_tran.txt").read_text()
    if damage == "word":
        text = text.replace("2.6200\n", "2.62000000e+00  1.31000000e+00\n").replace("2.99999000e+00", "2.99999OOOe+00")
    elif damage == "names":
        text = text.replace("2.6200\n", "2.62000000e+00  1.31000000e+00\n").replace("v(vb)", "v(vx)")
    elif damage == "empty":
        text = text.splitlines()[0] + "\n"
    if damage != "absent":
        (tmp_path / "table.txt").write_text(text)
    with pytest.raises(headroom.HeadroomError):
        headroom.read_table(tmp_path / "table.txt", ["da", "da_n", "vb"])


def test_unknown_node():
    runs = [("dc A high", None, {"vb": [1.3]})]
    with pytest.raises(headroom.HeadroomError, match="no voltage for node tail"):
        headroom.figures_of(hbt(), runs)


def test_inputs_that_do_not_switch():
    still = {"da": [3.0] * 10, "da_n": [2.62] * 10}
    with pytest.raises(headroom.HeadroomError, match="cross 0 times"):
        headroom.check_inputs("switching", still)
    with pytest.raises(headroom.HeadroomError, match="dc A low"):
        headroom.check_inputs("dc A low", {"da": [3.0], "da_n": [2.62]})
    headroom.check_inputs("dc A high", {"da": [3.0], "da_n": [2.62]})


def test_transient_too_short():
    with pytest.raises(headroom.HeadroomError, match="ends at"):
        headroom.switching_part([0, 1e-9, 2.1e-9], {"tail": [1, 1, 1]}, 2e-9)


# One point of the kit's cells against a hand calculation: tt, 25 C, VCC = 3.30 V, on the schematic netlists.
#
# Vbe of one Nx = 1 npn13G2 at 0.7 mA, from the kit's model card (is = 4.81e-17 * Nx/4, nf = 1.018, xis = 2.3,
# ea = 1.056 eV, ikf = 0.009 * Nx/4, re = 7.13 * 4/Nx ohm with xre = -0.42, rth = 3260 * (4/Nx)^0.9 K/W, tnom 27 C):
#   Vt = 25.69 mV, IS(25 C) = 1.2025e-17 * ((298.15/300.15)^2.3 * exp(-1.056 * (1 - 298.15/300.15) / Vt))^(1/1.018)
#      = 9.05e-18 A, and nf Vt ln(0.7e-3 / 9.05e-18) = 836.4 mV
#   high injection, Ic = Itf / qb with qb = (1 + sqrt(1 + 4 Itf / ikf)) / 2: qb = 1.311, + nf Vt ln(qb) = 7.1 mV
#   emitter resistance, 28.6 ohm * 0.7 mA = 20.0 mV
#   self-heating at dVbe/dT = (Vbe - xis Vt - ea) / T = -0.93 mV/K: the conducting pair device dissipates
#   0.7 mA * 0.48 V = 0.34 mW, 11350 K/W * 0.34 mW = 3.8 K, -3.6 mV; the level diode 0.7 mA * 0.86 V = 0.60 mW,
#   6.8 K, -6.4 mV
#   Vbe(pair) = 836.4 + 7.1 + 20.0 - 3.6 = 859.9 mV, Vbe(level) = 836.4 + 7.1 + 20.0 - 6.4 = 857.1 mV
# Io * Re = 0.701 mA (the bias bench's tail_ma at tt) * 640 ohm (rppd, w = 3 um, l = 7.16 um) = 448.6 mV
#
# With A high the pair's emitters sit one Vbe under A = VCC, and the level diode drops another:
#   tail Vce = VCC - Vbe(pair) - Vbe(level) - Io Re = 3.300 - 0.860 - 0.857 - 0.449 = 1.134 V
# The conducting pair device has its base at VCC and its collector at VCC - Io RL:
#   pair forward Vbc = Io RL = 0.701 mA * 545 ohm = 382 mV
# The architecture's headroom table gives the same expressions, with 300 mV of degeneration in place of our 449 mV.
HAND_TAIL_VCE = 1.134
HAND_PAIR_VBC_MV = 382
# The follower's source, with A high: its collector sits one Vbe (0.861 V at 0.7 mA) and one level drop
# (0.7 mA * 1149 ohm = 0.804 V) below VCC, and its emitter on the 0.449 V of its degeneration:
#   source Vce = 3.3 - 0.861 - 0.804 - 0.449 = 1.186 V
HAND_SOURCE_VCE = 1.186
# The flip-flop's clock comes from a follower, one Vbe (0.861 V) under VCC, and the conducting clock
# transistor drops another (0.860 V) to the tail, so each latch's tail sits like the buffer's:
#   latch tail Vce = 3.3 - 0.861 - 0.860 - 0.449 = 1.130 V
HAND_LATCH_TAIL_VCE = 1.130


def kit_header(folder):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the hand check cannot find the IHP SG13G2 models")
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = root / "models"
    if not (models / "cornerHBT.lib").is_file():
        pytest.fail(f"no IHP SG13G2 models under {models}, so the hand check cannot run")
    libraries = [("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ")]
    lines = [f".lib {models / name} {section}" for name, section in libraries]
    header = folder / "header.spice"
    header.write_text("\n".join(lines + [".option rshunt=1e12", ".temp 25", ".param vdd=3.3"]) + "\n")
    spice = folder / "spice"
    spice.mkdir()
    (spice / ".spiceinit").write_text("set ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in sorted((root / "osdi").glob("*.osdi"))))
    return header, spice


def test_hand_check_at_tt(tmp_path, monkeypatch):
    header, spice = kit_header(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "netlist" / f"{cell}.spice").read_text()
                               for cell in ("cml_buf_1", "cml_ef_1", "cml_dff_1", "cml_bias")))
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(spice))
    # the hand figures are the operating point's, so two phases of D in each direction will do
    monkeypatch.setattr(headroom, "PHASES", 2)
    assert headroom.main(["--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path)]) == 0
    rows = {(row[1], row[3]): row for row in (line.split(",") for line in (tmp_path / "headroom.csv").read_text().splitlines())}
    assert float(rows["xdut.Xq_tail", "vce_max_v"][4]) == pytest.approx(HAND_TAIL_VCE, abs=0.03)
    assert float(rows["xdut.Xq_a", "vbc_max_mv"][4]) == pytest.approx(HAND_PAIR_VBC_MV, abs=15)
    assert float(rows["xef.Xq_source", "vce_max_v"][4]) == pytest.approx(HAND_SOURCE_VCE, abs=0.03)
    for latch in ("xdff.Xmaster_q_tail", "xdff.Xslave_q_tail"):
        assert float(rows[latch, "vce_max_v"][4]) == pytest.approx(HAND_LATCH_TAIL_VCE, abs=0.03)


def test_hand_check_needs_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        kit_header(tmp_path)
