import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "cml_buf_delay.sp"
CASES = Path(__file__).parent / "cases" / "buf_delay"


# The made-up cells hold ngspice's transient at 24 ps with vdd=3.3, so the deck keeps 3.0 V. Their delays
# do not depend on the supply.
def run_bench(tmp_path, cells):
    """The bench deck as signoff runs it, with made-up cells in place of the extracted ones."""
    title, *body = BENCH.read_text().splitlines()
    deck = "\n".join([title, ".param vdd=3.0", f".include {CASES / cells}", *body]) + "\n"
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def printed(log, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)]


# known_delays.spice delays a rise by 3 ps and a fall by 6 ps, less and more 0.13 ps from its smooth
# maximum (see the file). Its edges are the source's straight 10 ps ramps, so 20-80 % is 6 ps.
# A swapped edge would read 5.87 ps on the rise, and a factor of 2 would read 6.25 ps.

def test_bench_reads_each_edge_of_known_delays(tmp_path):
    log = run_bench(tmp_path, "known_delays.spice")
    assert printed(log, "buf_delay_ps") == pytest.approx([3.126, 5.874], abs=0.01)
    assert printed(log, "rise_delay_ps") == pytest.approx([3.126], abs=0.01)
    assert printed(log, "fall_delay_ps") == pytest.approx([5.874], abs=0.01)
    assert printed(log, "rise_slew_ps") == pytest.approx([6.0], abs=0.05)
    assert printed(log, "fall_slew_ps") == pytest.approx([6.0], abs=0.05)
    assert printed(log, "output_swing_mv") == pytest.approx([380.0], abs=0.5)


def test_stuck_output_prints_no_delay(tmp_path):
    log = run_bench(tmp_path, "stuck_output.spice")
    assert re.search(r"^Error: measure\s+rise_delay", log, re.MULTILINE)
    assert not re.search(r"^buf_delay_ps = \S", log, re.MULTILINE)
