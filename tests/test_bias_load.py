import importlib.util
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from edrix import characterise, spice

ROOT = Path(__file__).parents[1]
BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
DECKS = ("cml_bias.sp", "cml_bias_startup.sp", "cml_bias_step.sp")

spec = importlib.util.spec_from_file_location("cml_bias_loop", BENCHES / "cml_bias_loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)
COPIED_TAILS = loop.supplies_and_tails

# The bias benches hang 31 load tails on VB as one extracted cml_buf_1 whose VB current a controlled
# source copies 30 more times. We run them again with 31 instances, at tt, and the figures must agree
# within these bounds. With the copy's gain at 0 (one load tail where there should be 31) the figures
# moved by 0.11 mV, 97 %, 0.45 deg, 0.08 %, 0.48 % and 0.41 % in a run at tt.
TOLERANCES = {
    "vb_loaded": ("absolute", 10e-6),
    "load_step_pct": ("relative", 0.01),
    "phase_margin_2p_deg": ("absolute", 0.05),
    "startup_slow_us": ("relative", 2e-4),
    "startup_fast_ns": ("relative", 1e-3),
    "step_vb_mv": ("relative", 5e-4),
}
MEASURED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$")
COPY = re.compile(r"^vload_sense (\S+) (\S+) 0\nxload (\S+) (\S+) yl yl_n \2 (\S+) (\S+) cml_buf_1\n"
                  r"fload \1 0 vload_sense 30\n", re.MULTILINE)


class CompareError(Exception):
    pass


# variants of the load

def explicit(deck):
    """The deck with 31 load instances in place of one instance and its copies."""
    found = COPY.search(deck)
    if not found:
        raise CompareError("the deck has no copied load")
    rail, node, a, a_n, vcc, vee = found.groups()
    lines = [f"vload_sense {rail} {node} 0"]
    lines += [f"xload{index} {a} {a_n} yl{index} yl_n{index} {node} {vcc} {vee} cml_buf_1" for index in range(1, 32)]
    return deck[: found.start()] + "\n".join(lines) + "\n" + deck[found.end():]


def without_copies(deck):
    if "vload_sense 30\n" not in deck:
        raise CompareError("the deck has no copied load")
    return deck.replace("vload_sense 30\n", "vload_sense 0\n")


def loop_tails(variant):
    lines = COPIED_TAILS()
    if variant == "explicit":
        return lines[:3] + [f"xtail{index} a a_n y{index} y_n{index} vb vcc 0 {loop.TAIL_CELL}"
                            for index in range(1, loop.TAILS + 1)]
    if variant == "zero":
        return [line.replace(f"vtail_sense {loop.TAILS - 2}", "vtail_sense 0") for line in lines]
    return lines


# runs

def header():
    corner = next(corner for corner in characterise.template.corners() if corner.name == "tt")
    return characterise.deck_header(corner, cmos=False) + "\n"


def figures(output, origin):
    found = {}
    for line in output.splitlines():
        match = MEASURED.match(line)
        if match and match.group(1) in TOLERANCES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CompareError(f"{origin}: cannot read '{line.strip()}'") from None
    return found


def run(folder, name, variant):
    folder = Path(folder) / f"{name}_{variant}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((characterise.kit_models().parent / ".spiceinit").read_text())
    cells = [EXTRACTED / "cml_bias.spice", EXTRACTED / "cml_buf_1.spice"]
    if name == "loop":
        netlist = folder / "cells.spice"
        netlist.write_text("".join(path.read_text() for path in cells))
        (folder / "header.spice").write_text(header())
        loop.supplies_and_tails = lambda: loop_tails(variant)
        margins = loop.measure(SimpleNamespace(netlist=netlist, header=folder / "header.spice", dir=folder))
        return {"phase_margin_2p_deg": margins["2p"][0]}
    deck = (BENCHES / name).read_text().split("\n", 1)[1]
    deck = {"reduced": deck, "explicit": explicit(deck), "zero": without_copies(deck)}[variant]
    includes = "\n".join(f".include {path}" for path in cells)
    output = spice.run_ngspice(folder, "run", f"* {name}, {variant} load\n{header()}\n{includes}\n{deck}")
    return figures(output, folder / "run.log")


def outside(reduced, explicit):
    """The figures of the reduced run that lie outside their bound of the explicit run's."""
    missing = [name for name in TOLERANCES if name not in reduced or name not in explicit]
    if missing:
        raise CompareError(f"no {', '.join(missing)} in both runs")
    found = []
    for name, (kind, bound) in TOLERANCES.items():
        difference = abs(reduced[name] - explicit[name])
        if kind == "relative":
            difference /= abs(explicit[name])
        if difference > bound:
            found.append(name)
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    missing = [name for name in ("cml_bias", "cml_buf_1") if not (EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"no extracted {', '.join(missing)}: run make views and make lib first")
    folder = tmp_path_factory.mktemp("bias_load")
    jobs = [(name, variant) for name in (*DECKS, "loop") for variant in ("explicit", "reduced", "zero")]
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        done = list(pool.map(run, [folder] * len(jobs), *zip(*jobs)))
    found = {variant: {} for variant in ("explicit", "reduced", "zero")}
    for (_, variant), figures_of_run in zip(jobs, done):
        found[variant].update(figures_of_run)
    return found


def test_copied_load_gives_the_figures_of_31_instances(runs):
    assert outside(runs["reduced"], runs["explicit"]) == []


def test_copy_with_no_gain_is_caught_by_every_figure(runs):
    assert outside(runs["zero"], runs["explicit"]) == list(TOLERANCES)


# the comparison itself

EXPLICIT = {"vb_loaded": 1.3, "load_step_pct": -0.02, "phase_margin_2p_deg": 84.0, "startup_slow_us": 0.7,
            "startup_fast_ns": 10.0, "step_vb_mv": 8.0}


@pytest.mark.parametrize("name", list(TOLERANCES))
@pytest.mark.parametrize("sense", [-1, 1])
def test_just_inside_and_just_past_each_bound(name, sense):
    kind, bound = TOLERANCES[name]
    step = bound * (abs(EXPLICIT[name]) if kind == "relative" else 1)
    inside = dict(EXPLICIT, **{name: EXPLICIT[name] + sense * 0.99 * step})
    past = dict(EXPLICIT, **{name: EXPLICIT[name] + sense * 1.01 * step})
    assert outside(inside, EXPLICIT) == []
    assert outside(past, EXPLICIT) == [name]


def test_missing_figure_fails():
    reduced = {name: value for name, value in EXPLICIT.items() if name != "step_vb_mv"}
    with pytest.raises(CompareError, match="no step_vb_mv"):
        outside(reduced, EXPLICIT)


def test_garbled_figure_fails():
    with pytest.raises(CompareError, match="cannot read"):
        figures("step_vb_mv          =  7.9O3063e+00 at=  4.000750e-06\n", "run.log")


def test_measure_line_is_read():
    assert figures("step_vb_mv          =  7.903063e+00 at=  4.000750e-06\n", "run.log") == {"step_vb_mv": 7.903063}


def test_deck_without_copied_load_fails():
    with pytest.raises(CompareError, match="no copied load"):
        explicit("xbuf a a_n y y_n vb vcc 0 cml_buf_1\n")
    with pytest.raises(CompareError, match="no copied load"):
        without_copies("xbuf a a_n y y_n vb vcc 0 cml_buf_1\n")


@pytest.mark.parametrize("name", DECKS)
def test_every_bias_deck_has_31_load_tails_in_its_explicit_form(name):
    deck = explicit((BENCHES / name).read_text())
    assert len(re.findall(r"^xload\d+ ", deck, re.MULTILINE)) == 31
    assert "\nfload " not in deck
