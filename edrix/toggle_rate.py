"""Highest clock rate at which a chain of extracted cml_buf_1 keeps 90 % of its DC swing, at tt and ss."""
import argparse
import csv
import os
import re
import shlex
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from edrix import spice, template

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "cml.toml"

STAGES = 5
INPUT_SWING = 0.38
SHARE = 0.9
LOW_GHZ = 10.0
HIGH_GHZ = 160.0
STEPS = 7
EDGE_SHARE = 0.1
PERIODS = 20
MEASURED_PERIODS = 6
POINTS_PER_PERIOD = 200
WORKERS = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ToggleError(Exception):
    pass


# kit header

def kit_models() -> Path:
    if not os.environ.get("PDK_ROOT"):
        raise ToggleError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise ToggleError(f"no ngspice model folder {folder}")
    return folder


def spice_options(config: Path = CONFIG) -> str:
    return spice.configured_options(config, ToggleError)


def corner_header(corner: template.Corner) -> str:
    """The model lines that signoff writes at the top of its run decks for this corner."""
    folder = kit_models()
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
                ("cornerRES.lib", f"res_{corner.res}"), ("cornerCAP.lib", f"cap_{corner.cap}"),
                ("cornerHBT.lib", f"hbt_{corner.hbt}"), ("cornerDIO.lib", f"dio_{corner.process}")]
    lines = []
    for name, section in sections:
        path = folder / name
        if not re.search(rf"^\.lib\s+{section}\s*$", path.read_text(errors="replace") if path.exists() else "",
                         re.IGNORECASE | re.MULTILINE):
            raise ToggleError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    bondpad = folder / "sg13g2_bondpad.lib"
    if not bondpad.exists():
        raise ToggleError(f"no {bondpad}")
    lines += [
        f".include {bondpad}",
        f".option seed=1 {spice_options()}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vcc:g}",
        f".param vdd_core={corner.vdd_core:g}",
    ]
    return "\n".join(lines)


# decks

def chain_circuit(buffer: Path, bias: Path, stages: int = STAGES) -> str:
    lines = [f".include {buffer}", f".include {bias}", "xbias vb vcc 0 cml_bias"]
    nodes = ["in"] + [f"y{stage}" for stage in range(1, stages)] + ["out"]
    for stage in range(1, stages + 1):
        source, sink = nodes[stage - 1], nodes[stage]
        lines.append(f"x{stage} {source} {source}_n {sink} {sink}_n vb vcc 0 cml_buf_1")
    lines.append("xload out out_n load load_n vb vcc 0 cml_buf_1")
    return "\n".join(lines)


def toggle_deck(title: str, header: str, circuit: str, vdd: float, rate_ghz: float,
                edge_share: float = EDGE_SHARE) -> str:
    """A deck that drives in/in_n with a clock at A level and writes out/out_n to wave.txt.

    It prints the differential DC level of out in both input states first (dc_high, dc_low)."""
    period = 1e-9 / rate_ghz
    edge = period * edge_share
    width = period / 2 - edge
    high, low = vdd, vdd - INPUT_SWING
    step = period / POINTS_PER_PERIOD
    timing = f"{period / 4:.6g} {edge:.6g} {edge:.6g} {width:.6g} {period:.6g}"
    return f"""{title}
{header}
vcc vcc 0 {vdd:g}
va in 0 dc {high:g} pulse({high:g} {low:g} {timing})
van in_n 0 dc {low:g} pulse({low:g} {high:g} {timing})
{circuit}
.control
set num_threads=1
op
let level = v(out) - v(out_n)
echo dc_high = $&level
alter va dc = {low:g}
alter van dc = {high:g}
op
let level = v(out) - v(out_n)
echo dc_low = $&level
tran {step:.6g} {PERIODS * period:.6g} 0 {step:.6g}
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(out_n)
.endc
.end
"""


# runs

def run_ngspice(folder: Path, deck: str, name: str) -> dict:
    """Run one deck in folder as NAME.sp and return its printed figures and its waveform file."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if spiceinit.is_file():
        shutil.copy(spiceinit, folder / ".spiceinit")
    output, returncode = spice.run_batch(folder, name, deck, ["wave.txt"], ToggleError)
    return read_output(output, folder / "wave.txt", returncode, folder / f"{name}.log")


def read_output(output: str, wave: Path, returncode: int, log: Path) -> dict:
    errors = spice.error_lines(output)
    if returncode != 0 or errors:
        said = errors[0][:120] if errors else f"exit {returncode}"
        raise ToggleError(f"ngspice failed ({said}), see {log}")
    figures = {}
    for name in ("dc_high", "dc_low"):
        found = re.findall(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise ToggleError(f"ngspice printed no readable {name}, see {log}")
        figures[name] = float(found[0])
    figures["wave"] = read_wave(wave)
    if wave.exists():
        shutil.move(wave, log.with_suffix(".txt"))
    return figures


def read_wave(path: Path) -> dict:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ToggleError(f"no waveform {path}: {error.strerror}") from error
    if not lines:
        raise ToggleError(f"{path} is empty")
    names = lines[0].split()
    if names[:1] != ["time"] or not {"v(out)", "v(out_n)"} <= set(names):
        raise ToggleError(f"{path}: expected time, v(out) and v(out_n), found '{lines[0][:80]}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise ToggleError(f"{path} line {number}: can't read '{line[:80]}'")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ToggleError(f"{path}: fewer than two rows, a non-finite value or time that does not rise")
    return {name: data[:, column] for column, name in enumerate(names)}


# measurement

def swing_share(time, differential, dc_high: float, dc_low: float, period: float,
                periods: int = MEASURED_PERIODS) -> float:
    """Smallest peak-to-peak of the differential output over the last periods, as a share of its DC span."""
    span = dc_high - dc_low
    if not np.isfinite(span) or span <= 1e-3:
        raise ToggleError(f"DC span of the output is {span * 1e3:.3g} mV, the chain does not switch at DC")
    stop = time[-1]
    if stop - periods * period < time[0] - 1e-6 * period:
        raise ToggleError(f"the waveform holds less than {periods} periods of {period * 1e12:.4g} ps")
    least = None
    for index in range(periods):
        start = stop - (index + 1) * period
        inside = (time >= start) & (time <= start + period)
        if np.count_nonzero(inside) < 10:
            raise ToggleError(f"period {index} of the measurement holds fewer than 10 points")
        segment = differential[inside]
        peak_to_peak = float(segment.max() - segment.min())
        least = peak_to_peak if least is None else min(least, peak_to_peak)
    return least / span


def measure(folder: Path, name: str, deck: str, rate_ghz: float) -> float:
    figures = run_ngspice(folder, deck, name)
    wave = figures["wave"]
    return swing_share(wave["time"], wave["v(out)"] - wave["v(out_n)"], figures["dc_high"], figures["dc_low"],
                       1e-9 / rate_ghz)


# search

@dataclass
class Step:
    label: str
    rate_ghz: float
    share: float
    threshold: float = SHARE

    @property
    def passes(self) -> bool:
        return self.share >= self.threshold


@dataclass
class Search:
    highest_pass_ghz: float
    lowest_fail_ghz: float
    steps: list


def bisect(share_at, low: float = LOW_GHZ, high: float = HIGH_GHZ, steps: int = STEPS, report=print,
           threshold: float = SHARE) -> Search:
    """Bisect between fixed bounds: the lower bound must pass, the upper must fail."""
    done = []

    def run(label, rate):
        step = Step(label, rate, share_at(rate), threshold)
        done.append(step)
        report(f"{label}: {rate:.3f} GHz, last output {100 * step.share:.1f} % of its DC swing, "
               f"{'passes' if step.passes else 'fails'}")
        return step.passes

    if not run("lower bound", low):
        raise ToggleError(f"the circuit fails at the lower bound {low:g} GHz")
    if run("upper bound", high):
        raise ToggleError(f"the circuit still passes at the upper bound {high:g} GHz")
    for index in range(1, steps + 1):
        middle = (low + high) / 2
        if run(f"step {index}/{steps}", middle):
            low = middle
        else:
            high = middle
    return Search(low, high, done)


def corner_search(corner: template.Corner, buffer: Path, bias: Path, out: Path, bounds, lock) -> Search:
    header = corner_header(corner)
    circuit = chain_circuit(buffer, bias)
    folder = out / corner.name
    shutil.rmtree(folder, ignore_errors=True)
    count = [0]

    def share_at(rate):
        count[0] += 1
        title = f"* toggle rate of {STAGES} cml_buf_1 at {rate:.4g} GHz, {corner.name}"
        return measure(folder, f"run_{count[0]:02d}", toggle_deck(title, header, circuit, corner.vcc, rate), rate)

    def report(line):
        with lock:
            print(f"{corner.name} {line}", flush=True)

    return bisect(share_at, *bounds, report=report)


def write_results(path: Path, results: dict, command: str):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "max_rate_ghz", "first_fail_ghz", "share", "low_ghz", "high_ghz", "stages", "steps",
                         "command"])
        for corner, search in results.items():
            best = max((step for step in search.steps if step.passes), key=lambda step: step.rate_ghz)
            writer.writerow([corner, f"{search.highest_pass_ghz:.4f}", f"{search.lowest_fail_ghz:.4f}",
                             f"{best.share:.4f}", f"{search.steps[0].rate_ghz:g}", f"{search.steps[1].rate_ghz:g}",
                             STAGES, len(search.steps) - 2, command])
    with open(path.with_name("toggle_steps.csv"), "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "step", "rate_ghz", "share", "wave"])
        for corner, search in results.items():
            for number, step in enumerate(search.steps, 1):
                writer.writerow([corner, step.label, f"{step.rate_ghz:.4f}", f"{step.share:.5f}",
                                 f"{corner}/run_{number:02d}.txt"])


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--buffer", type=Path, default=ROOT / "build/extracted/cml_buf_1.spice")
    parser.add_argument("--bias", type=Path, default=ROOT / "build/extracted/cml_bias.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build/toggle")
    parser.add_argument("--corner", action="append", help="tt or ss (default: both)")
    parser.add_argument("--low", type=float, default=LOW_GHZ)
    parser.add_argument("--high", type=float, default=HIGH_GHZ)
    parser.add_argument("--steps", type=int, default=STEPS)
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "edrix.toggle_rate", *argv])

    corners = {corner.name: corner for corner in template.corners()}
    chosen = args.corner or list(corners)
    try:
        for name in chosen:
            if name not in corners:
                raise ToggleError(f"no corner {name} in the locked specification")
        for path in (args.buffer, args.bias):
            if not path.is_file():
                raise ToggleError(f"no netlist {path}")
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "toggle_rate.csv").unlink(missing_ok=True)
        lock = threading.Lock()
        bounds = (args.low, args.high, args.steps)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {name: pool.submit(corner_search, corners[name], args.buffer.resolve(), args.bias.resolve(),
                                      args.out, bounds, lock) for name in chosen}
            results = {name: job.result() for name, job in jobs.items()}
    except ToggleError as error:
        print(f"toggle_rate: {error}", file=sys.stderr)
        return 1

    write_results(args.out / "toggle_rate.csv", results, command)
    for name, search in results.items():
        print(f"{name}: highest passing rate {search.highest_pass_ghz:.2f} GHz "
              f"(first failing {search.lowest_fail_ghz:.2f} GHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
