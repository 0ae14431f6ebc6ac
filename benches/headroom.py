#!/usr/bin/env python3
"""Largest Vce and forward Vbc of every HBT, and terminal voltage of every MOS, of every cell the deck places."""
import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from edrix import spice  # noqa: E402

BUFFER = "cml_buf_1"
FOLLOWER = "cml_ef_1"
FLIP_FLOP = "cml_dff_1"
BIAS = "cml_bias"
CELLS = (BUFFER, FOLLOWER, FLIP_FLOP, BIAS)
PORTS = {BUFFER: ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"], FOLLOWER: ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"],
         FLIP_FLOP: ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VB", "VCC", "VEE"], BIAS: ["VB", "VCC", "VEE"]}
# the follower drives as many clock pairs as its Liberty index allows
CLOCK_PAIRS = 4

HBT = "npn13g2"
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.IGNORECASE)
# Other kit bipolars have other breakdown limits, so they stop the run rather than pass unjudged.
OTHER_BIPOLAR = re.compile(r"(npn13g2\w+|pnpmpa)", re.IGNORECASE)
GROUND = {"0", "gnd"}

SWING = 0.38
PERIOD = 200e-12
# The flip-flop's clock runs at 10 GHz, as in the plan's headroom study. D's edges come 151 ps apart, so
# that each rising edge falls 2 ps later in the clock's period than the rising edge before it, and so does
# each falling edge: 50 rising and 50 falling edges visit every phase on a 2 ps grid, which finds a peak
# 4 ps wide. The window from SETTLE holds those 100 edges, each with the 151 ps that follow it.
# D's spacing moves the flip-flop's own figures: before the input capacitors, at tt, 25 C and 3.135 V,
# edges 201 ps apart gave its slave's data pair 412.8 mV against 409.8 mV here, and 111 ps apart gave
# its master's 397.9 mV against 405.4 mV, so runs of one bit longer than 151 ps are not covered.
CLOCK_PERIOD = 100e-12
DATA_PERIOD = 302e-12
DATA_DELAY = 320e-12
PHASES = 50
EDGE = 20e-12
DATA_EDGE = 10e-12
# On the extracted cells at tt, 25 C and 3.135 V, before cml_dff_1 had its input capacitors, 0.5 ps
# steps moved no figure by more than 0.9 mV, and the buffer on D's forward Vbc by 0.05 mV.
STEP = 1e-12
# The figures are read from SETTLE on. In runs of this deck with the sweep repeated (PHASES = 100) at ss,
# 25 C, 3.135 V and at ss, 125 C, 3.465 V, every forward Vbc above 380 mV and every Vce above 1.35 V of
# the second sweep lay within 0.3 mV of the first's, and no figure moved by more than 9.7 mV (the
# slave's q_keep, near 90 mV).
SETTLE = 1e-9
# VB as the bias benches load it: 32 x1 tails, with 0.3 pF and then with 2 pF
TAILS = 32
VB_LOADS = (0.3e-12, 2e-12)


def first_edge():
    """Index of D's first edge at or after SETTLE."""
    index = 0
    while DATA_DELAY + index * DATA_PERIOD / 2 < SETTLE:
        index += 1
    return index


def stop():
    return DATA_DELAY + (first_edge() + 2 * PHASES) * DATA_PERIOD / 2


class HeadroomError(Exception):
    pass


@dataclass
class Device:
    cell: str
    name: str
    path: str
    kind: str
    terminals: dict


# netlist

def read_netlist(path):
    _, cells = spice.read_netlist(path, CELLS, error=HeadroomError)
    for name in CELLS:
        ports = [port.upper() for port in cells[name].ports]
        if sorted(ports) != sorted(PORTS[name]):
            raise HeadroomError(f"{name} has ports {' '.join(cells[name].ports)}, not {' '.join(PORTS[name])}")
    return cells


def devices_of(cells, cell, instance, connections, top=None, seen=()):
    """HBTs and MOS of a subckt and of the subckts it places, with the simulator's node for each terminal.
    connections maps the cell's lower-case ports to nodes of the level above."""
    top = top or cell.name
    if cell.name.lower() in seen:
        raise HeadroomError(f"subckt {cell.name} places itself")
    seen = (*seen, cell.name.lower())

    def node(net):
        net = net.lower()
        if net in GROUND:
            return "0"
        if net in connections:
            return connections[net]
        return f"{instance}.{net}"

    found = []
    for element in cell.elements:
        model = element.model.lower()
        path = f"{instance}.{element.name.lower()}"
        kind = element.name[0].lower()
        if kind == "q":
            raise HeadroomError(f"{top}: {element.name} is a bare bipolar ({element.model}), not the kit's npn13G2 subckt")
        if kind == "x" and model == HBT:
            if len(element.nodes) != 4:
                raise HeadroomError(f"{top}: {element.name} has {len(element.nodes)} terminals, not c b e bn")
            found.append(Device(top, element.name, path, "hbt", dict(zip("cbe", map(node, element.nodes[:3])))))
        elif kind in "xm" and MOS.fullmatch(model):
            if len(element.nodes) != 4:
                raise HeadroomError(f"{top}: {element.name} has {len(element.nodes)} terminals, not d g s b")
            found.append(Device(top, element.name, path, "mos", dict(zip("dgsb", map(node, element.nodes)))))
        elif kind in "xm" and MOS.match(model) or kind == "x" and OTHER_BIPOLAR.fullmatch(model):
            raise HeadroomError(f"{top}: {element.name} is a {element.model}, which this bench has no limits for")
        elif kind == "x" and model in cells:
            inner = cells[model]
            if len(inner.ports) != len(element.nodes):
                raise HeadroomError(f"{top}: {element.name} has {len(element.nodes)} nodes, {inner.name} has {len(inner.ports)} ports")
            below = {port.lower(): node(net) for port, net in zip(inner.ports, element.nodes)}
            found += devices_of(cells, inner, path, below, top, seen)
    return found


def find_devices(cells, instances):
    """Devices of each placed cell, named after their instance. instances holds each placed cell's instance
    name, cell name and port nodes by port name."""
    devices = []
    for instance, name, nodes in instances:
        cell = cells[name]
        for device in devices_of(cells, cell, instance, {port.lower(): nodes[port.upper()] for port in cell.ports}):
            device.name = f"{instance}.{device.name}"
            devices.append(device)
    if not any(device.kind == "hbt" for device in devices):
        cells = dict.fromkeys(name for _, name, _ in instances)
        raise HeadroomError(f"no npn13G2 in {' or '.join(cells)}")
    return devices


# deck

BIAS_INSTANCE = "xbias"
# Every cell the deck places, and the nodes of its signal ports; each is read whole. Two buffers take ideal
# A-level edges of 20 ps: xdrive at 5 GHz into a buffer, which a random draw found harder on an input pair
# than a real buffer's edges (design review case 3.5), and xfclock at 10 GHz into the clock follower. The
# flip-flop's D comes through three buffers from 10 ps edges, so that the buffer on D is driven as a real
# output drives it, with the bump above VCC that comes just before that output falls (case 5.4). xstatic
# holds its inputs still and stands for the row's other tails on VB.
PLACED = (
    (BIAS_INSTANCE, BIAS, {"VB": "vb", "VCC": "vcc", "VEE": "0"}),
    ("xdrive", BUFFER, {"A": "pa", "A_N": "pa_n", "Y": "da", "Y_N": "da_n"}),
    ("xdut", BUFFER, {"A": "da", "A_N": "da_n", "Y": "y", "Y_N": "y_n"}),
    ("xload", BUFFER, {"A": "y", "A_N": "y_n", "Y": "yl", "Y_N": "yl_n"}),
    ("xef", FOLLOWER, {"A": "y", "A_N": "y_n", "Y": "ey", "Y_N": "ey_n"}),
    ("xfdata1", BUFFER, {"A": "fpd", "A_N": "fpd_n", "Y": "fd1", "Y_N": "fd1_n"}),
    ("xfdata2", BUFFER, {"A": "fd1", "A_N": "fd1_n", "Y": "fd2", "Y_N": "fd2_n"}),
    ("xfdrive", BUFFER, {"A": "fd2", "A_N": "fd2_n", "Y": "fd", "Y_N": "fd_n"}),
    ("xfclock", BUFFER, {"A": "fpc", "A_N": "fpc_n", "Y": "fca", "Y_N": "fca_n"}),
    ("xfclock_follower", FOLLOWER, {"A": "fca", "A_N": "fca_n", "Y": "fck", "Y_N": "fck_n"}),
    ("xdff", FLIP_FLOP, {"D": "fd", "D_N": "fd_n", "CK": "fck", "CK_N": "fck_n", "Q": "fq", "Q_N": "fq_n"}),
    ("xfload", BUFFER, {"A": "fq", "A_N": "fq_n", "Y": "fl", "Y_N": "fl_n"}),
    ("xstatic", BUFFER, {"A": "sa", "A_N": "sa_n", "Y": "sy", "Y_N": "sy_n", "VB": "vb_static"}),
)
SUPPLIES = {"VB": "vb", "VCC": "vcc", "VEE": "0"}
INSTANCES = tuple((instance, cell, {**SUPPLIES, **nodes}) for instance, cell, nodes in PLACED)
# the lower tier of a series-gated latch, its upper pair conducting from VCC; a load, not read
CLOCK_PAIR = """.subckt clock_pair ck ck_n vb vcc vee
xq_upper vcc vcc upper vee npn13G2 Nx=1
xq_upper_n vcc vcc upper_n vee npn13G2 Nx=1
xq_clock upper ck common vee npn13G2 Nx=1
xq_clock_n upper_n ck_n common vee npn13G2 Nx=1
xq_tail common vb degeneration vee npn13G2 Nx=1
xr_tail vee degeneration vee rppd w=3u l=7.16u
.ends clock_pair"""
INPUTS = ("da", "da_n")
# pairs that must cross while switching: the measured buffer's and the ideal drive's inputs, and the
# flip-flop's data and clock
SWITCHING = {"xdut": INPUTS, "xdrive": ("pa", "pa_n"), "xdff D": ("fd", "fd_n"), "xdff CK": ("fck", "fck_n")}


def tails():
    """x1 tails on VB: one per buffer, two per follower and flip-flop, one per clock pair."""
    each = {BUFFER: 1, FOLLOWER: 2, FLIP_FLOP: 2, BIAS: 0}
    return sum(each[cell] for _, cell, _ in INSTANCES) + CLOCK_PAIRS


def placed(cell, instance, nodes):
    return f"{instance} {' '.join(nodes[port.upper()] for port in cell.ports)} {cell.name}"


def probes(devices):
    inputs = {node for pair in SWITCHING.values() for node in pair}
    return sorted({*inputs, *(node for device in devices for node in device.terminals.values() if node != "0")})


def pulses(name, node, delay, period, edge=EDGE):
    """An ideal A-level pair at node and node_n, high first."""
    high, low = "{vdd - %g * flip}" % SWING, "{vdd - %g * (1 - flip)}" % SWING
    width = period / 2 - edge
    return [f"{name} {node} 0 pulse({high} {low} {delay:g} {edge:g} {edge:g} {width:g} {period:g})",
            f"{name}_n {node}_n 0 pulse({low} {high} {delay:g} {edge:g} {edge:g} {width:g} {period:g})"]


def transient(label, load):
    return f"{label} with {load * 1e12:g} pF on VB"


def deck(header, netlist, cells, devices):
    """One cml_bias on VB, and the measured buffer xdut between a like driver and a like load. The follower
    takes xdut's outputs and drives four clock pairs. The flip-flop takes D from a chain of three buffers
    and CK from a buffer and a follower, and drives a buffer. We take the operating point with A high and
    with A low, then the transient with each load on VB. The parameter flip swaps the sources' first and
    second levels, and the operating point takes the first."""
    vectors = " ".join(f"v({node})" for node in probes(devices))
    copies = TAILS - tails()
    if copies < 0:
        raise HeadroomError(f"the deck places {tails()} tails on VB, more than {TAILS}")
    lines = [
        f"{BUFFER}, {FOLLOWER}, {FLIP_FLOP} and {BIAS} headroom, every input switching, {TAILS} x1 tails on VB",
        f'.include "{header}"',
        f'.include "{netlist}"',
        CLOCK_PAIR,
        f".param flip=0 load={VB_LOADS[0]:g}",
        "vcc vcc 0 {vdd}",
        *pulses("vpa", "pa", 0, PERIOD),
        *pulses("vfpd", "fpd", DATA_DELAY, DATA_PERIOD, DATA_EDGE),
        *pulses("vfpc", "fpc", 0, CLOCK_PERIOD),
        "vsa sa 0 {vdd}",
        f"vsa_n sa_n 0 {{vdd - {SWING:g}}}",
        *(placed(cells[cell], instance, nodes) for instance, cell, nodes in INSTANCES),
        *(f"xpair{index} ey ey_n vb vcc 0 clock_pair" for index in range(1, CLOCK_PAIRS + 1)),
        # xstatic's VB current, copied for the tails that the deck does not place
        "vstatic_sense vb vb_static 0",
        f"fstatic vb 0 vstatic_sense {copies}",
        "cvb vb 0 {load}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata headroom_high.txt {vectors}",
        "alterparam flip=1",
        "reset",
        "op",
        f"wrdata headroom_low.txt {vectors}",
        "alterparam flip=0",
    ]
    for index, load in enumerate(VB_LOADS):
        lines += [f"alterparam load={load:g}", "reset", f"tran {STEP:g} {stop():g} 0 {STEP:g}",
                  f"wrdata headroom_tran{index + 1}.txt {vectors}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice

HIGH, LOW = "dc A high", "dc A low"
SWITCHING_RUNS = tuple((transient("switching", load), f"headroom_tran{index}.txt") for index, load in enumerate(VB_LOADS, 1))
RUNS = ((HIGH, "headroom_high.txt"), (LOW, "headroom_low.txt"), *SWITCHING_RUNS)


def read_table(path, nodes):
    """Scale and node voltages of a wrdata file that names v(node) for each node."""
    rows = spice.read_table(path, [f"v({node})" for node in nodes], HeadroomError)
    return [row[0] for row in rows], {node: [row[index] for row in rows] for index, node in enumerate(nodes, 1)}


# reduction

@dataclass
class Worst:
    value: float
    where: str


def switching_part(times, voltages, start):
    """The samples at or after start, which must hold at least two full periods of the input."""
    if times[-1] < start + 2 * PERIOD:
        raise HeadroomError(f"the transient ends at {times[-1] * 1e9:.3g} ns, before {(start + 2 * PERIOD) * 1e9:.3g} ns")
    first = next(index for index, time in enumerate(times) if time >= start)
    return times[first:], {node: values[first:] for node, values in voltages.items()}


def check_inputs(label, voltages):
    """The buffer's inputs must sit in the run's state, and every switching pair cross at least four times
    while switching."""
    if label.startswith("switching"):
        for name, (one, other) in SWITCHING.items():
            difference = [a - a_n for a, a_n in zip(voltages[one], voltages[other])]
            crossings = sum((first > 0) != (second > 0) for first, second in zip(difference, difference[1:]))
            if crossings < 4:
                raise HeadroomError(f"the inputs of {name} cross {crossings} times while switching, not 4 or more")
        return
    difference = [a - a_n for a, a_n in zip(voltages[INPUTS[0]], voltages[INPUTS[1]])]
    sense = 1 if label == HIGH else -1
    if sense * difference[0] < SWING / 2:
        raise HeadroomError(f"{label}: A - A_N of {BUFFER} is {difference[0] * 1e3:.0f} mV")


def largest(values, label, times=None):
    index = max(range(len(values)), key=values.__getitem__)
    where = label if times is None else f"{label} at {times[index] * 1e9:.3f} ns"
    return Worst(values[index], where)


def sweeps_of(device, length, voltages):
    """Each figure of a device at every sample of one run."""
    def voltage(node):
        if node == "0":
            return [0.0] * length
        if node not in voltages:
            raise HeadroomError(f"no voltage for node {node} of {device.cell} {device.name}")
        return voltages[node]

    terminal = {name: voltage(node) for name, node in device.terminals.items()}
    if device.kind == "hbt":
        return {
            "vce_max_v": [c - e for c, e in zip(terminal["c"], terminal["e"])],
            "vbc_max_mv": [1e3 * (b - c) for b, c in zip(terminal["b"], terminal["c"])],
        }
    pairs = [(one, other) for one in terminal for other in terminal if one < other]
    return {"mos_max_v": [max(abs(terminal[one][index] - terminal[other][index]) for one, other in pairs)
                          for index in range(length)]}


def figures_of(device, runs):
    """The device's figures in each run and over all of them. runs holds (label, times or None, voltages by
    node). Returns {figure: {label: Worst}} and {figure: Worst}, where the first run wins a tie."""
    each, found = {}, {}
    for label, times, voltages in runs:
        length = len(next(iter(voltages.values())))
        for figure, values in sweeps_of(device, length, voltages).items():
            worst = largest(values, label, times)
            each.setdefault(figure, {})[label] = worst
            if figure not in found or worst.value > found[figure].value:
                found[figure] = worst
    return each, found


def measure(args):
    cells = read_netlist(args.netlist)
    devices = find_devices(cells, INSTANCES)
    folder = Path(args.dir).resolve()
    text = deck(Path(args.header).resolve(), Path(args.netlist).resolve(), cells, devices)
    spice.run_ngspice(folder, "headroom", text, [output for _, output in RUNS], HeadroomError)
    nodes = probes(devices)
    runs = []
    for label, output in RUNS:
        times, voltages = read_table(folder / output, nodes)
        switching = label.startswith("switching")
        if switching:
            times, voltages = switching_part(times, voltages, SETTLE)
        elif len(times) != 1:
            raise HeadroomError(f"{output} holds {len(times)} rows, not one operating point")
        check_inputs(label, voltages)
        runs.append((label, times if switching else None, voltages))
    return [(device, *figures_of(device, runs)) for device in devices]


# report

UNITS = {"vce_max_v": ("Vce", "V", 3), "vbc_max_mv": ("forward Vbc", "mV", 1), "mos_max_v": ("terminal voltage", "V", 3)}


def write_table(folder, results):
    labels = [label for label, _ in RUNS]
    with open(Path(folder) / "headroom.csv", "w", newline="") as output:
        table = csv.writer(output)
        table.writerow(["cell", "device", "instance", "figure", *labels, "largest", "where"])
        for device, each, found in results:
            for figure, worst in found.items():
                values = [f"{each[figure][label].value:.6g}" for label in labels]
                table.writerow([device.cell, device.name, device.path, figure, *values, f"{worst.value:.6g}", worst.where])


def report(results, cells):
    """A line naming each device and where its figures fell, then the figures as name = number."""
    lines = []
    for device, _, found in results:
        words = []
        for figure, worst in found.items():
            label, unit, places = UNITS[figure]
            words.append(f"{label} {worst.value:.{places}f} {unit} ({worst.where})")
        lines.append(f"headroom: {device.cell} {device.name}: {', '.join(words)}")
        for figure, worst in found.items():
            lines.append(f"{figure} = {worst.value:.{UNITS[figure][2] + 1}f}")
    if not any(device.kind == "mos" for device, _, _ in results):
        lines.append(f"headroom: no MOS in {' or '.join(cells)}, so no terminal voltage is printed")
    return lines


# main

def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default $SIGNOFF_HEADER")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(args, name):
            raise HeadroomError(f"no {name}: give --{name} or run under signoff")
    if not Path(args.header).is_file():
        raise HeadroomError(f"no header at {args.header}")
    if not Path(args.dir).is_dir():
        raise HeadroomError(f"no run folder at {args.dir}")
    return args


def main(argv=None):
    try:
        args = arguments(argv)
        results = measure(args)
        write_table(args.dir, results)
    except HeadroomError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results, CELLS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
