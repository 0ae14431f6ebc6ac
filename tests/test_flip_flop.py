import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from edrix import characterise, flip_flop_rate, nldm, time_constant, verilog
from edrix.characterise import CharacteriseError
from edrix.toggle_rate import ToggleError

ROOT = Path(__file__).parents[1]
CELL = characterise.CELLS["cml_dff_1"]


# the sequence of one run

def edges_of(text):
    """(time_ps, volts) points of a PWL source."""
    return [(float(time), float(value)) for time, value in re.findall(r"([-0-9.]+)p ([-0-9.e+]+)", text)]


def test_pwl_keeps_each_edge_and_level():
    points = edges_of(characterise.levels_pwl(1.0, [(10.0, 5.0, 2.0), (15.0, 5.0, 1.0)]))
    assert points == [(0.0, 1.0), (10.0, 1.0), (15.0, 2.0), (20.0, 1.0)]


def test_pwl_refuses_edges_that_overlap():
    with pytest.raises(CharacteriseError, match="starts before the last one ends"):
        characterise.levels_pwl(1.0, [(10.0, 5.0, 2.0), (14.0, 5.0, 1.0)])


def middle_of(edge):
    start, length, _ = edge
    return start + length / 2


def test_setup_puts_data_that_long_before_the_clock():
    sequence = characterise.clocked_sequence("setup", 1, 12.5, 20.0, 10.0)
    assert sequence["middle"] - middle_of(sequence["data"][0]) == pytest.approx(12.5)
    assert sequence["data"][0][2] == 1


def test_hold_moves_data_away_that_long_after_the_clock():
    sequence = characterise.clocked_sequence("hold", 0, -4.0, 20.0, 10.0)
    (first, second) = sequence["data"]
    assert first[2] == 0 and second[2] == 1
    assert middle_of(second) - sequence["middle"] == pytest.approx(-4.0)


def test_pulses_are_measured_between_the_clock_middles():
    high = characterise.clocked_sequence("high", 1, 17.0, 6.0, 13.0)
    assert middle_of(high["clock"][-1]) - high["middle"] == pytest.approx(17.0)
    assert high["clock"][-1][2] == 0
    low = characterise.clocked_sequence("low", 1, 21.0, 6.0, 13.0)
    assert high["middle"] == low["middle"]
    assert low["middle"] - middle_of(low["clock"][-2]) == pytest.approx(21.0)
    assert low["clock"][-2][2] == 0


def test_arcs_wait_for_the_floating_node():
    arc = characterise.clocked_sequence("arc", 1, 0.0, 6.0, 13.0)
    assert arc["start"] == characterise.ARC_EDGE_PS
    assert arc["start"] - middle_of(arc["data"][0]) > 1500


def test_unknown_run_fails():
    with pytest.raises(CharacteriseError, match="unknown flip-flop run"):
        characterise.clocked_sequence("recovery", 1, 0.0, 6.0, 13.0)


# Q against Q_N

def q_waves(cross_ps, holds=True, before=-0.38):
    """Q - Q_N from `before` to +0.38 V, crossing zero at cross_ps, and back if it does not hold."""
    time = [index * 1e-12 for index in range(400)]
    difference = []
    for t in time:
        value = before + (0.38 - before) * min(max((t - (cross_ps - 10) * 1e-12) / 20e-12, 0), 1)
        if not holds and t > (cross_ps + 50) * 1e-12:
            value = before
        difference.append(value)
    return time, [value / 2 for value in difference], [-value / 2 for value in difference]


def test_q_edge_is_where_q_minus_q_n_crosses_zero():
    time, q, q_n = q_waves(230.0)
    edge = characterise.differential_edge(time, q, q_n, 1, 200e-12)
    assert edge["middle"] == pytest.approx(230e-12, abs=1e-15)
    assert edge["holds"]


def test_q_that_falls_back_does_not_hold():
    time, q, q_n = q_waves(230.0, holds=False)
    assert not characterise.differential_edge(time, q, q_n, 1, 200e-12)["holds"]


def test_q_already_at_the_bit_is_refused():
    time, q, q_n = q_waves(230.0, before=0.38)
    with pytest.raises(CharacteriseError, match="does not hold the opposite"):
        characterise.differential_edge(time, q, q_n, 1, 200e-12)


def test_pushout_just_past_the_limit_fails():
    sequence = {"middle": 200.0}
    reference = 10e-12
    on_limit = {"middle": 200e-12 + characterise.PUSHOUT * reference, "holds": True}
    past = {"middle": 200e-12 + characterise.PUSHOUT * reference + 0.01e-12, "holds": True}
    assert characterise.passes(on_limit, reference, sequence)
    assert not characterise.passes(past, reference, sequence)


# the search, on a stand-in flip-flop that takes D, 12 ps after the clock, only from a threshold offset on

def stand_in(threshold_ps, runs):
    def run(job, kind, offset):
        sequence = characterise.clocked_sequence(kind, job["bit"], offset, 10.0, 10.0)
        runs.append(offset)
        taken = offset >= threshold_ps
        return {"middle": (sequence["middle"] + 12.0) * 1e-12 if taken else None, "holds": taken,
                "sequence": sequence}
    return run


def setup_job(**given):
    return {"constraint": "setup", "bit": 1, "key": ("stand-in",), "clock_slew": 0.008, "reference_ps": 12.0,
            **given}


SETUP_RESOLUTION = 30.0 / 2 ** characterise.ROOT_STEPS


def test_root_search_lands_just_above_the_threshold(monkeypatch):
    runs = []
    monkeypatch.setattr(characterise, "run_clocked", stand_in(7.3, runs))
    found = characterise.search(setup_job())
    assert 7.3e-3 <= found < (7.3 + SETUP_RESOLUTION) * 1e-3
    assert len(runs) == characterise.ROOT_STEPS
    assert characterise.resolution("setup", 0.008) == SETUP_RESOLUTION


def test_threshold_on_a_tried_offset_and_just_past_it(monkeypatch):
    # 15 ps is the first offset a root tries; a threshold just above it moves the result one step up
    monkeypatch.setattr(characterise, "run_clocked", stand_in(15.0, []))
    assert characterise.search(setup_job()) == pytest.approx(15.0e-3)
    monkeypatch.setattr(characterise, "run_clocked", stand_in(15.001, []))
    assert characterise.search(setup_job()) == pytest.approx((15.0 + SETUP_RESOLUTION) * 1e-3)


@pytest.mark.parametrize("side", [-1, 1])
def test_neighbour_bracket_from_either_side(monkeypatch, side):
    runs = []
    monkeypatch.setattr(characterise, "run_clocked", stand_in(20.2, runs))
    found = characterise.search(setup_job(centre_ps=20.2 + side * 2.0, steps=characterise.TABLE_STEPS))
    assert 20.2e-3 <= found < (20.2 + SETUP_RESOLUTION) * 1e-3
    assert len(runs) == characterise.TABLE_STEPS
    assert max(runs) - min(runs) < SETUP_RESOLUTION * 2 ** characterise.TABLE_STEPS


@pytest.mark.parametrize("threshold, centre, says", [
    (35.0, None, "misses D at every offset tried between 0 and 30 ps"),
    (-5.0, None, "takes D at every offset tried between 0 and 30 ps"),
    (26.0, 20.0, "misses D at every offset tried between 18.125 and 21.875 ps"),
    (14.0, 20.0, "takes D at every offset tried between 18.125 and 21.875 ps")])
def test_search_that_never_sees_both_outcomes_fails(monkeypatch, threshold, centre, says):
    job = setup_job(centre_ps=centre, steps=characterise.BIT_STEPS)
    monkeypatch.setattr(characterise, "run_clocked", stand_in(threshold, []))
    with pytest.raises(CharacteriseError, match=says):
        characterise.search(job)


def test_settled_run_that_misses_d_fails(monkeypatch):
    monkeypatch.setattr(characterise, "run_clocked", stand_in(1.0, []))
    with pytest.raises(CharacteriseError, match="does not take D in the settled run"):
        characterise.settled(setup_job())


# the plan of the flip-flop's searches

def flip_flop_plan():
    corner = next(corner for corner in characterise.template.corners() if corner.name == "ss")
    levels = characterise.read_levels()["cml_dff_1"]
    return characterise.clocked_jobs(CELL, corner, levels, {"header": "", "netlists": [], "cell": CELL,
                                                            "vdd": corner.vcc})


def test_searches_run_at_most_half_the_transients_of_full_searches():
    jobs = flip_flop_plan()
    searches = [job for job in jobs if job["kind"] == "search"]
    transients = sum(job["steps"] for job in searches) + sum(job["kind"] == "settled" for job in jobs)
    # a full search ran its two bounds and six halvings
    assert len(searches) == 40
    assert transients <= 40 * 8 / 2


def test_every_bracket_comes_from_a_search_that_runs_first():
    jobs = {job["key"]: job for job in flip_flop_plan()}
    for job in jobs.values():
        for key, name in job.get("needs", {}).values():
            assert key in jobs and name in ("delay_ps", "value_ps")
        if job["kind"] == "search" and "centre_ps" not in job["needs"]:
            assert job["steps"] == characterise.ROOT_STEPS and job["bit"] == 1
    bit_zero = [job for job in jobs.values() if job["kind"] == "search" and job["bit"] == 0]
    assert all(job["steps"] == characterise.BIT_STEPS for job in bit_zero)
    assert all(jobs[job["needs"]["centre_ps"][0]]["bit"] == 1 for job in bit_zero)


@pytest.mark.parametrize("constraint, point, expected", [
    ("setup", (1, 0), None), ("setup", (1, 2), None), ("setup", (0, 2), ("setup", 1, (1, 2))),
    ("hold", (1, 1), None), ("hold", (2, 0), ("hold", 1, (1, 1))), ("high", (1, 1), None)])
def test_neighbours_of_bit_one(constraint, point, expected):
    found = characterise.neighbour(constraint, 1, point)
    assert (found and found[0]) == expected


# the jobs' order, on stand-in jobs that finish in the reverse of the order they start

def stand_in_job(job):
    time.sleep(job.get("delay", 0.0))
    return {"key": job["key"], "value": job.get("value", 0) + 10 * job.get("first", 0) + 100 * job.get("second", 0)}


@pytest.mark.parametrize("workers", [1, 3])
def test_needed_results_reach_the_jobs_that_need_them(monkeypatch, tmp_path, workers):
    monkeypatch.setattr(characterise, "run_job", stand_in_job)
    jobs = [{"key": "slow", "value": 1, "delay": 0.3}, {"key": "fast", "value": 2},
            {"key": "both", "needs": {"first": ("slow", "value"), "second": ("fast", "value")}, "rank": 0}]
    results = characterise.run_all(jobs, tmp_path, workers)
    assert results["both"]["value"] == 1 * 10 + 2 * 100


@pytest.mark.parametrize("jobs, says", [
    ([{"key": "one", "needs": {"first": ("none", "value")}}], "needs none, which no job gives"),
    ([{"key": "one"}, {"key": "one"}], "two jobs have the same key")])
def test_unplannable_jobs_fail(monkeypatch, tmp_path, jobs, says):
    monkeypatch.setattr(characterise, "run_job", stand_in_job)
    with pytest.raises(CharacteriseError, match=says):
        characterise.run_all(jobs, tmp_path, 2)


def failing_job(job):
    raise CharacteriseError(f"{job['key']} failed")


def test_failing_job_stops_the_run(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "run_job", failing_job)
    with pytest.raises(CharacteriseError, match="one failed"):
        characterise.run_all([{"key": "one"}], tmp_path, 1)


# tables

def clocked_results(high_widths):
    results = {("tt", CELL.name, "bias_pin"): {"capacitance_ff": 10.0}}
    for index, (direction, width) in enumerate(zip(("rise", "fall"), high_widths)):
        results[("tt", CELL.name, "high", direction)] = {"value_ns": width}
        results[("tt", CELL.name, "low", direction)] = {"value_ns": 0.02}
        for slew in range(3):
            for load in range(3):
                run = {name: 10.0 for name in ("clock_rise_ff", "clock_fall_ff", "clock_n_rise_ff",
                                               "clock_n_fall_ff", "data_ff", "data_n_ff")}
                run["input_middle"] = 1e-9
                for pin in ("Q", "Q_N"):
                    run[pin] = {"middle": 1.015e-9, "transition": 20e-12, "rising": (direction == "rise") == (pin == "Q")}
                results[("tt", CELL.name, "CK", direction, slew, load)] = run
        for kind in ("setup", "hold"):
            for data in range(3):
                for clock in range(3):
                    results[("tt", CELL.name, kind, direction, data, clock)] = {
                        "value_ns": 0.015 if kind == "setup" else -0.004}
    return results


@pytest.mark.parametrize("widths", [(0.016, 0.012), (0.012, 0.016)])
def test_pulse_width_is_the_larger_of_both_bits(widths):
    tables = characterise.collect_clocked(CELL, "tt", clocked_results(widths), 1000.0, {"00": 4.6})
    assert tables.constraints["high"] == 0.016


def test_liberty_group_holds_the_flip_flop_and_negative_holds():
    tables = characterise.collect_clocked(CELL, "tt", clocked_results((0.016, 0.012)), 1000.0, {"00": 4.6})
    lines = "\n".join(characterise.cell_group(tables))
    assert 'clocked_on : "CK";' in lines and 'next_state : "D";' in lines
    assert "timing_type : setup_rising;" in lines and "timing_type : hold_rising;" in lines
    assert '"-0.004, -0.004, -0.004"' in lines
    assert "timing_type : rising_edge;" in lines
    assert "min_pulse_width_high : 0.016;" in lines


def test_committed_verilog_takes_the_middle_of_the_constraint_tables():
    library = nldm.read(ROOT / "lib" / "edrix_cml_tt.lib")
    cell = library.cell("cml_dff_1")
    text = (ROOT / "verilog" / "cml_dff_1.v").read_text()
    setup = cell.constraint("D", "CK", "setup", "rise") * 1e12
    hold = cell.constraint("D", "CK", "hold", "rise") * 1e12
    assert f"$setuphold(posedge CK, posedge D, {setup:.2f}, {hold:.2f});" in text
    assert f"$width(posedge CK, {cell.pulse_width('CK', 'high') * 1e12:.2f});" in text
    assert text == verilog.model(library, "cml_dff_1", "lib/edrix_cml_tt.lib")


def test_constraint_without_a_middle_is_refused():
    text = (ROOT / "lib" / "edrix_cml_tt.lib").read_text()
    cut = re.sub(r'(setup_rising;\s*rise_constraint \(constraint_3x3\) \{\s*values \( \\\s*)"[^"]*", \\\s*',
                 r"\1", text, count=1)
    assert cut != text
    library = nldm.Library(nldm.parse(cut, "cut"), "cut")
    with pytest.raises(nldm.LibertyError, match="no middle point"):
        library.cell("cml_dff_1").constraint("D", "CK", "setup", "rise")


# the toggle rate's criterion

def toggling(amplitudes, period=20e-12, points=100, skip=None):
    """Q - Q_N at half the clock: a half sine of amplitudes[k] / 2 in clock period k, its sign alternating.
    With skip, Q keeps its sign through that period."""
    time = np.arange(len(amplitudes) * points + 1) * period / points
    wave = np.zeros_like(time)
    sign = 1.0
    for index, amplitude in enumerate(amplitudes):
        inside = (time >= index * period) & (time < (index + 1) * period)
        phase = (time[inside] - index * period) / period
        if skip == index:
            wave[inside] = -sign * amplitude / 2 * (0.5 + 0.5 * np.sin(np.pi * phase))
            continue
        wave[inside] = sign * amplitude / 2 * np.sin(np.pi * phase - np.pi / 2)
        sign = -sign
    wave[-1] = wave[-2]
    return time, wave


def test_toggling_gives_its_peak_to_peak():
    time, wave = toggling([0.6] * 12)
    assert flip_flop_rate.toggles(time, wave, 20e-12) == pytest.approx(0.6, rel=0.01)


def test_a_missed_edge_fails():
    time, wave = toggling([0.6] * 12, skip=8)
    assert flip_flop_rate.toggles(time, wave, 20e-12) == 0.0


@pytest.mark.parametrize("amplitudes", [[0.6] * 4 + [0.5] * 4 + [0.6] * 4, [0.6] * 8 + [0.5] * 4])
def test_toggling_takes_the_smallest_in_both_orders(amplitudes):
    time, wave = toggling(amplitudes)
    assert flip_flop_rate.toggles(time, wave, 20e-12) == pytest.approx(0.5, rel=0.02)


def test_toggling_on_too_short_a_wave_fails():
    time, wave = toggling([0.6] * 4)
    with pytest.raises(ToggleError, match="less than 8 periods"):
        flip_flop_rate.toggles(time, wave, 20e-12)


# the time-constant estimate of the latch against the document's table, by hand

def test_latch_estimate_by_hand():
    transistor = time_constant.Transistor(cje=2.0e-15, ccbi=0.4e-15, ccbx=1.5e-15, ccs=0.0, rbb=100.0,
                                          tau_f=0.2e-12, vbe_on=0.9, tnom_c=27.0)
    parts = time_constant.latch_terms(transistor, 0.7e-3, 0.38, 28.6, 25.0)
    load = 0.38 / 0.7e-3
    thermal = 8.617333262e-5 * 298.15 / 0.7e-3
    diffusion = 0.2e-12 * 0.7e-3 / 0.38
    hand = (load * (1 * 2.0e-15 + 6 * 1.5e-15 + 6 * 0.4e-15 + 1 * diffusion)
            + thermal * (0.5 * 2.0e-15 + 1.5e-15 + 0.4e-15 + 0.5 * diffusion)
            + 28.6 * (-0.25 * 2.0e-15 + 0.5 * 1.5e-15 + 0.5 * 0.4e-15 + 0.5 * diffusion)
            + 100.0 * (0.5 * 2.0e-15 + 0 * 1.5e-15 + 1 * 0.4e-15 + 0.5 * diffusion))
    assert sum(parts.values()) == pytest.approx(hand, rel=1e-12)
    assert parts["dV/Io*Ccbx"] == pytest.approx(6 * load * 1.5e-15, rel=1e-12)


def test_latch_estimate_refuses_no_current():
    transistor = time_constant.Transistor(2e-15, 0.4e-15, 1.5e-15, 0.0, 100.0, 0.2e-12, 0.9, 27.0)
    with pytest.raises(time_constant.TimeConstantError):
        time_constant.latch_terms(transistor, 0.0, 0.38, 28.6, 25.0)


# Second simulations of what signoff does not simulate: the pulse widths and the toggle rate, on the
# extracted cell at tt. They need build/extracted, which make views and make lib leave.

EXTRACTED = ROOT / "build" / "extracted"


def extracted():
    paths = [EXTRACTED / f"{name}.spice" for name in ("cml_bias", "cml_buf_1", "cml_dff_1")]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"no extracted netlist {', '.join(missing)}: run make views and make lib first")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return paths


def tt():
    return next(corner for corner in characterise.template.corners() if corner.name == "tt")


def simulate(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(characterise.kit_models().parent / ".spiceinit", folder)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    rows = [[float(word) for word in line.split()] for line in (folder / "q.txt").read_text().splitlines()[1:]]
    return rows


def high_pulse_deck(paths, width_ps):
    """D at 1 from the start; CK rises at 300 ps (8 ps transition, 13.3 ps ramp) and falls width_ps later."""
    corner = tt()
    ramp = 13.333
    rise = 300.0
    fall = rise + width_ps
    low, high = corner.vcc - 1.22, corner.vcc - 0.84
    clock = (f"pwl(0 {low} 50p {low} 60p {high} 150p {high} 160p {low} {rise - ramp / 2}p {low} {rise + ramp / 2}p {high} "
             f"{fall - ramp / 2}p {high} {fall + ramp / 2}p {low})")
    clock_n = clock.replace(f" {low}", " LOW").replace(f" {high}", f" {low}").replace(" LOW", f" {high}")
    data = f"pwl(0 {corner.vcc - 0.38} 170p {corner.vcc - 0.38} 180p {corner.vcc})"
    data_n = f"pwl(0 {corner.vcc} 170p {corner.vcc} 180p {corner.vcc - 0.38})"
    includes = "\n".join(f".include {path}" for path in paths)
    return f"""* cml_dff_1 with one short CK high pulse
{characterise.deck_header(corner)}
{includes}
vcc vcc 0 {corner.vcc}
vcc_bias vcc_bias 0 {corner.vcc}
xbias vb vcc_bias 0 cml_bias
vck ck 0 {clock}
vck_n ck_n 0 {clock_n}
vd d 0 {data}
vd_n d_n 0 {data_n}
xdut d d_n ck ck_n q q_n vb vcc 0 cml_dff_1
cq q 0 8f
cq_n q_n 0 8f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p {fall + 200}p 0 0.2p
wrdata q.txt v(q) v(q_n)
.endc
.end
"""


def test_high_pulse_width_against_a_second_simulation(tmp_path):
    paths = extracted()
    width = nldm.read(ROOT / "lib" / "edrix_cml_tt.lib").cell("cml_dff_1").pulse_width("CK", "high") * 1e12
    taken = simulate(tmp_path / "width", "width", high_pulse_deck(paths, width))
    short = simulate(tmp_path / "short", "short", high_pulse_deck(paths, width / 2))
    # at the Liberty's width Q ends high; at half of it the slave closes before Q gets there
    assert taken[-1][1] - taken[-1][2] > 0.3
    assert short[-1][1] - short[-1][2] < 0


def test_toggle_rate_against_clock_to_q_and_setup(tmp_path):
    # One clock period must hold a clock-to-Q and a setup: from the committed tt Liberty at the middle
    # transition and one D input of load, 1 / (15.4 ps + 16.4 ps) is about 31 GHz. The feedback flip-flop
    # must toggle at 0.8 of that and must not at 1.25 of it.
    paths = extracted()
    cell = nldm.read(ROOT / "lib" / "edrix_cml_tt.lib").cell("cml_dff_1")
    load = cell.capacitance("D")
    delay = max(cell.delay("Q", "CK", edge, 8e-12, load) for edge in ("rise", "fall"))
    setup = max(cell.constraint("D", "CK", "setup", edge) for edge in ("rise", "fall"))
    bound_ghz = 1e-9 / (delay + setup)
    assert 20 < bound_ghz < 45
    corner = tt()
    header = flip_flop_rate.corner_header(corner)
    levels = characterise.pin_swing(characterise.read_levels()["cml_dff_1"], "CK", corner.vcc)
    shares = {}
    for share in (0.8, 1.25):
        rate = share * bound_ghz
        folder = tmp_path / f"rate_{share}"
        wave = flip_flop_rate.run(folder, "run", flip_flop_rate.toggle_deck("* toggle", header, paths, corner.vcc,
                                                                         levels, rate))
        shares[share] = flip_flop_rate.toggles(wave["time"], wave["v(out)"] - wave["v(out_n)"], 1e-9 / rate)
    assert shares[0.8] > 0.3
    assert shares[1.25] == 0.0


# reading a constraint between the table's points, as the datasheet does for the kit's flip-flop

CONSTRAINED = """library (stand_in) {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (c2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.5");
  }
  cell (stand_in_dff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (c2x2) {
          values ("0.10, 0.20", "0.30, 0.60");
        }
      }
    }
  }
}
"""


def test_constraint_between_points_by_hand():
    cell = nldm.Library(nldm.parse(CONSTRAINED, "stand-in"), "stand-in").cell("stand_in_dff")
    # D at 0.2 ns is halfway between its rows, CK at 0.2 ns a quarter of the way along its columns:
    # rows give 0.10 + 0.25 * 0.10 = 0.125 and 0.30 + 0.25 * 0.30 = 0.375 ns, and their mean is 0.25 ns
    assert cell.constraint("D", "CLK", "setup", "rise", at=0.2e-9) == pytest.approx(0.25e-9, rel=1e-9)
    assert cell.constraint("D", "CLK", "setup", "rise", first=True) == pytest.approx(0.10e-9, rel=1e-9)
    with pytest.raises(nldm.LibertyError, match="no middle point"):
        cell.constraint("D", "CLK", "setup", "rise")
    with pytest.raises(nldm.LibertyError, match="outside the table"):
        cell.constraint("D", "CLK", "setup", "rise", at=0.6e-9)
    with pytest.raises(nldm.LibertyError, match="expected one hold_rising"):
        cell.constraint("D", "CLK", "hold", "rise")


def test_toggle_search_without_netlists_fails(tmp_path, capsys):
    assert flip_flop_rate.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_latch_estimate_without_model_files_fails(tmp_path, capsys):
    assert time_constant.main(["--latch", "--simulated-ps", "15", "--models", str(tmp_path)]) == 1
    assert "time_constant:" in capsys.readouterr().err


# the deck's header and step windows

def test_header_leaves_out_the_cmos_models_only_without_cmos(tmp_path):
    corner = tt()
    hbt_only = tmp_path / "hbt.spice"
    hbt_only.write_text(".subckt cell a b\nXq_diode a a b b npn13g2 nx=1\n.ends cell\n")
    with_mos = tmp_path / "mos.spice"
    with_mos.write_text(".subckt cell a b\nXm1 a a b b sg13_lv_nmos w=1u l=0.13u\n.ends cell\n")
    assert not characterise.uses_cmos([hbt_only])
    assert characterise.uses_cmos([hbt_only, with_mos])
    assert "cornerMOSlv.lib" in characterise.deck_header(corner)
    header = characterise.deck_header(corner, cmos=False)
    assert "cornerMOS" not in header and "cornerDIO" not in header and "cornerHBT.lib hbt_typ" in header


def test_fine_windows_put_a_corner_every_fine_step():
    line = characterise.fine_steps([(100.0, 102.0), (200.0, 201.0)])
    times = [float(time) for time in re.findall(r"([0-9.]+)p", line)]
    assert times == [100.0, 100.5, 101.0, 101.5, 102.0, 200.0, 200.5, 201.0]
    with pytest.raises(CharacteriseError, match="starts before the last one ends"):
        characterise.fine_steps([(100.0, 150.0), (120.0, 200.0)])


def test_only_an_arc_leaves_its_quiet_time_to_error_control():
    arc = characterise.clocked_sequence("arc", 1, 0.0, 10.0, 13.3)
    assert arc["fine"][-1] == (arc["start"] - characterise.FINE_BEFORE_PS, arc["stop"])
    assert arc["fine"][0][0] < characterise.CLOCK_LOW_PS < arc["fine"][0][1]
    assert characterise.clocked_sequence("setup", 1, 15.0, 10.0, 13.3)["fine"] is None
