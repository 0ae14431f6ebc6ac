#!/usr/bin/env python3
"""Swing rule and margin of cml_buf_1, cml_ef_1 and cml_dff_1 after each run of benches/cml_swing.sp."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from edrix import spice  # noqa: E402
from edrix.swing_rule import RuleError, rule_of_deck  # noqa: E402

CELL = "cml_buf_1"
PAIR = ("xq_a", "xq_a_n")
# the pair that drives cml_dff_1's outputs, and that the master's outputs drive
FLIP_FLOP = "cml_dff_1"
FLIP_FLOP_PAIR = ("xslave_q_data", "xslave_q_data_n")
# cml_ef_1 has no switching pair of its own; its outputs drive the x1 clock pairs of the lower tier
CLOCK_PAIR_NX = 1
# figure and how many times one run prints it
EXPECTED = {"tail_ma": 2, "swing_y_mv": 1, "swing_y_n_mv": 1, "ef_tail_ma": 4, "ef_swing_y_mv": 1,
            "ef_swing_y_n_mv": 1, "dff_tail_ma": 4, "dff_swing_q_mv": 1, "dff_swing_q_n_mv": 1,
            "master_swing_stored_mv": 1, "master_swing_stored_n_mv": 1}


def read_figures(path):
    return spice.read_figures(spice.read_text(path, "simulator output", RuleError), EXPECTED, path, RuleError)


def nx_values(words):
    return [word.split("=", 1)[1] for word in words if word.lower().startswith("nx=")]


def pair_nx(path, cell=CELL, pair=PAIR):
    """Nx of a cell's switching pair, which both transistors must share."""
    # a garbled Nx on the pair gets its own message ahead of parse_element's
    def element(number, line, error):
        words = line.split()
        nx = nx_values(words)
        if words[0].lower() in pair and (len(nx) != 1 or not nx[0].isdigit()):
            raise error(f"{path}:{number}: can't read Nx of {words[0]}")
        return spice.parse_element(number, line, error)

    cells = spice.read_cells(spice.read_text(path, "cell netlist", RuleError), error=RuleError, element=element)
    devices = cells[cell].elements if cell in cells else []
    seen = {device.name.lower(): int(nx_values(device.parameters)[0]) for device in devices
            if device.name.lower() in pair}
    missing = [name for name in pair if name not in seen]
    if missing:
        raise RuleError(f"{path} has no {' or '.join(missing)} in {cell}")
    if len(set(seen.values())) > 1:
        raise RuleError(f"the switching pair of {cell} in {path} has unequal Nx: {seen}")
    return seen[pair[0]]


def margins(folder):
    folder = Path(folder)
    figures = read_figures(folder / "run.log")
    nx = pair_nx(folder / "cells.spice")

    # the largest tail reading gives the highest rule, so the smallest margin
    rule = rule_of_deck(folder / "run.sp", nx, max(figures["tail_ma"]))
    follower_rule = rule_of_deck(folder / "run.sp", CLOCK_PAIR_NX, max(figures["ef_tail_ma"]))
    flip_flop_nx = pair_nx(folder / "cells.spice", FLIP_FLOP, FLIP_FLOP_PAIR)
    flip_flop_rule = rule_of_deck(folder / "run.sp", flip_flop_nx, max(figures["dff_tail_ma"]))
    return {
        "": (rule, figures["swing_y_mv"][0] - rule.rule_mv, figures["swing_y_n_mv"][0] - rule.rule_mv),
        "ef_": (follower_rule, figures["ef_swing_y_mv"][0] - follower_rule.rule_mv,
                figures["ef_swing_y_n_mv"][0] - follower_rule.rule_mv),
        "dff_": (flip_flop_rule, figures["dff_swing_q_mv"][0] - flip_flop_rule.rule_mv,
                 figures["dff_swing_q_n_mv"][0] - flip_flop_rule.rule_mv),
        "master_": (flip_flop_rule, figures["master_swing_stored_mv"][0] - flip_flop_rule.rule_mv,
                    figures["master_swing_stored_n_mv"][0] - flip_flop_rule.rule_mv),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, help="the run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)

    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RuleError("no run folder: SIGNOFF_DIR is not set and --dir is not given")
        found = margins(folder)
    except RuleError as error:
        print(f"cml_swing_post: {error}", file=sys.stderr)
        return 1

    for prefix, (rule, margin_y, margin_y_n) in found.items():
        print(f"{prefix}rex_ohm = {rule.rex_ohm:.4f}")
        print(f"{prefix}thermal_mv = {rule.thermal_mv:.3f}")
        print(f"{prefix}rule_mv = {rule.rule_mv:.3f}")
        print(f"{prefix}margin_y_mv = {margin_y:.3f}")
        print(f"{prefix}margin_y_n_mv = {margin_y_n:.3f}")
        # the master's outputs are inside the cell, so they have their own row, not the gates' margin row
        total = "master_margin_mv" if prefix == "master_" else "margin_mv"
        print(f"{total} = {margin_y:.3f}")
        print(f"{total} = {margin_y_n:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
