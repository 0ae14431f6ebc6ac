#!/usr/bin/env python3
"""Time-constant estimate T_gate of cml_buf_1 beside its simulated delay, after each run of benches/cml_buf_delay.sp."""
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.cml_swing_post import pair_nx  # noqa: E402
from edrix import spice, swing_rule, time_constant  # noqa: E402
from edrix.swing_rule import RuleError  # noqa: E402
from edrix.time_constant import TimeConstantError  # noqa: E402

DELAY = "buf_delay_ps"
EDGES = 2


def read_delays(path):
    """The rising and falling edge's delay, in ps, as the deck printed them."""
    text = spice.read_text(path, "simulator output", RuleError)
    figures = spice.read_figures(text, {DELAY: EDGES}, path, RuleError, lambda value: 0 < value < math.inf,
                                 "a positive delay")
    return figures[DELAY]


def supply():
    given = os.environ.get("SIGNOFF_VDD")
    if given in (None, ""):
        raise RuleError("SIGNOFF_VDD is not set, so the collector-substrate bias is unknown")
    return swing_rule.parse_number(given, "SIGNOFF_VDD")


def gate_estimate(folder):
    folder = Path(folder)
    delays = read_delays(folder / "run.log")

    # the HBT section and temperature as the run used them
    deck = swing_rule.read_deck(folder / "run.sp")
    temp_c = swing_rule.run_temperature(deck)
    _, card = swing_rule.read_kit(deck.corner_library, deck.section)

    cells = folder / "cells.spice"
    nx = pair_nx(cells)
    result = time_constant.estimate(card.path, deck.corner_library, deck.section, temp_c, supply(), cells, nx=nx)
    return result, sum(delays) / len(delays)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, help="the run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)

    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RuleError("no run folder: SIGNOFF_DIR is not set and --dir is not given")
        result, simulated_ps = gate_estimate(folder)
    except (RuleError, TimeConstantError) as error:
        print(f"cml_buf_delay_post: {error}", file=sys.stderr)
        return 1

    tgate_ps = result.t_gate * 1e12
    print(f"tgate_ps = {tgate_ps:.4f}")
    print(f"tgate_ratio = {tgate_ps / simulated_ps:.4f}")
    print(f"tgate_substrate_ps = {result.substrate * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
