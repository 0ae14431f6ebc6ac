"""Highest clock rate at which an extracted cml_dff_1 with Q_N fed back to D still toggles, at tt and ss."""
import argparse
import csv
import shlex
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from edrix import characterise, spice, template
from edrix import toggle_rate
from edrix.toggle_rate import ToggleError, corner_header, read_wave

ROOT = Path(__file__).resolve().parents[1]
CELL = "cml_dff_1"

# The flip-flop must change Q at every clock edge of the last MEASURED_PERIODS, with the smallest
# peak-to-peak of Q - Q_N at least SHARE of that at the lower bound. Half the swing still sets the next
# latch, which regenerates it; the buffer chain's 90 % would stop at Q's own transition time instead.
SHARE = 0.5
LOW_GHZ = 5.0
HIGH_GHZ = 120.0
STEPS = 7
EDGE_SHARE = 0.1
PERIODS = 24
MEASURED_PERIODS = 8
POINTS_PER_PERIOD = 100
WORKERS = 2


def toggle_deck(title: str, header: str, netlists: list, vdd: float, clock_levels: tuple, rate_ghz: float) -> str:
    """CK at B level from ideal sources, Q_N back to D and Q to D_N, and one cml_buf_1 on Q. Q is the
    node out, because the waveform reader takes out and out_n."""
    period = 1e-9 / rate_ghz
    edge = period * EDGE_SHARE
    width = period / 2 - edge
    low, high = clock_levels
    timing = f"{period / 4:.6g} {edge:.6g} {edge:.6g} {width:.6g} {period:.6g}"
    step = period / POINTS_PER_PERIOD
    includes = "\n".join(f".include {path}" for path in netlists)
    return f"""{title}
{header}
{includes}
vcc vcc 0 {vdd:g}
xbias vb vcc 0 cml_bias
vck ck 0 pulse({low:g} {high:g} {timing})
vck_n ck_n 0 pulse({high:g} {low:g} {timing})
xdut out_n out ck ck_n out out_n vb vcc 0 {CELL}
xload out out_n load load_n vb vcc 0 cml_buf_1
* start from Q high, so that the operating point is not the balanced one
.nodeset v(out)={vdd:g} v(out_n)={vdd - 0.38:g}
.control
set num_threads=1
tran {step:.6g} {PERIODS * period:.6g} 0 {step:.6g}
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(out_n)
.endc
.end
"""


def run(folder: Path, name: str, deck: str) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(characterise.kit_models().parent / ".spiceinit", folder / ".spiceinit")
    output, returncode = spice.run_batch(folder, name, deck, ["wave.txt"], ToggleError)
    errors = spice.error_lines(output)
    if returncode != 0 or errors:
        said = errors[0][:120] if errors else f"exit {returncode}"
        raise ToggleError(f"ngspice failed ({said}), see {folder / name}.log")
    wave = read_wave(folder / "wave.txt")
    shutil.move(folder / "wave.txt", folder / f"{name}.txt")
    return wave


def toggles(time, differential, period: float, periods: int = MEASURED_PERIODS) -> float:
    """Smallest peak-to-peak of Q - Q_N over pairs of the last clock periods, or 0 if Q misses an edge.
    Q must cross zero exactly once in each of the last periods, in alternating directions."""
    stop = time[-1]
    if stop - periods * period < time[0] - 1e-6 * period:
        raise ToggleError(f"the waveform holds less than {periods} periods of {period * 1e12:.4g} ps")
    signs = []
    for index in range(periods, 0, -1):
        start = stop - index * period
        inside = (time >= start) & (time <= start + period)
        if np.count_nonzero(inside) < 10:
            raise ToggleError("a measured period holds fewer than 10 points")
        segment = differential[inside]
        crossings = np.count_nonzero(np.diff(np.sign(segment)) != 0)
        if crossings != 1:
            return 0.0
        signs.append(np.sign(segment[-1]))
    if any(first == second for first, second in zip(signs, signs[1:])):
        return 0.0
    least = None
    for index in range(periods, 1, -2):
        start = stop - index * period
        inside = (time >= start) & (time <= start + 2 * period)
        segment = differential[inside]
        peak_to_peak = float(segment.max() - segment.min())
        least = peak_to_peak if least is None else min(least, peak_to_peak)
    return least


def corner_search(corner: template.Corner, netlists: list, out: Path, bounds, lock):
    levels = characterise.read_levels()
    if CELL not in levels:
        raise ToggleError(f"signoff/cml.toml gives no levels for {CELL}")
    clock_levels = characterise.pin_swing(levels[CELL], "CK", corner.vcc)
    header = corner_header(corner)
    folder = out / corner.name
    shutil.rmtree(folder, ignore_errors=True)
    count = [0]
    reference = []

    def share_at(rate):
        count[0] += 1
        title = f"* {CELL} toggling at {rate:.4g} GHz, {corner.name}"
        wave = run(folder, f"run_{count[0]:02d}", toggle_deck(title, header, netlists, corner.vcc, clock_levels, rate))
        peak_to_peak = toggles(wave["time"], wave["v(out)"] - wave["v(out_n)"], 1e-9 / rate)
        if not reference:
            if peak_to_peak <= 0:
                return 0.0
            reference.append(peak_to_peak)
        return peak_to_peak / reference[0]

    def report(line):
        with lock:
            print(f"{corner.name} {line}", flush=True)

    return toggle_rate.bisect(share_at, *bounds, report=report, threshold=SHARE)


def write_results(path: Path, results: dict, command: str):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "max_rate_ghz", "first_fail_ghz", "share", "low_ghz", "high_ghz", "steps", "command"])
        for corner, search in results.items():
            best = max((step for step in search.steps if step.passes), key=lambda step: step.rate_ghz)
            writer.writerow([corner, f"{search.highest_pass_ghz:.4f}", f"{search.lowest_fail_ghz:.4f}",
                             f"{best.share:.4f}", f"{search.steps[0].rate_ghz:g}", f"{search.steps[1].rate_ghz:g}",
                             len(search.steps) - 2, command])


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=Path, default=ROOT / "build/extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "build/flip_flop_rate")
    parser.add_argument("--corner", action="append", help="tt or ss (default: both)")
    parser.add_argument("--low", type=float, default=LOW_GHZ)
    parser.add_argument("--high", type=float, default=HIGH_GHZ)
    parser.add_argument("--steps", type=int, default=STEPS)
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "edrix.flip_flop_rate", *argv])

    corners = {corner.name: corner for corner in template.corners()}
    chosen = args.corner or list(corners)
    try:
        for name in chosen:
            if name not in corners:
                raise ToggleError(f"no corner {name} in the locked specification")
        netlists = [args.extracted / f"{name}.spice" for name in ("cml_bias", "cml_buf_1", CELL)]
        for path in netlists:
            if not path.is_file():
                raise ToggleError(f"no netlist {path}")
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "flip_flop_rate.csv").unlink(missing_ok=True)
        lock = threading.Lock()
        bounds = (args.low, args.high, args.steps)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {name: pool.submit(corner_search, corners[name], [path.resolve() for path in netlists],
                                      args.out, bounds, lock) for name in chosen}
            results = {name: job.result() for name, job in jobs.items()}
    except (ToggleError, characterise.CharacteriseError) as error:
        print(f"flip_flop_rate: {error}", file=sys.stderr)
        return 1

    write_results(args.out / "flip_flop_rate.csv", results, command)
    for name, search in results.items():
        print(f"{name}: highest toggling rate {search.highest_pass_ghz:.2f} GHz "
              f"(first failing {search.lowest_fail_ghz:.2f} GHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
