#!/usr/bin/env python3
"""Largest Vce and forward Vbc of every HBT, and terminal voltage of every MOS, in cml_buf_1, cml_ef_1, cml_dff_1 and cml_bias."""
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
# The flip-flop's clock runs at 10 GHz, as in the plan's headroom study, and its data every 165 ps, so
# that successive data edges step through the clock's phases: 65 ps a step, which visits all 20 phases of
# a 5 ps grid in 20 edges, the rising edges at the ten even multiples of 5 ps and the falling edges at the
# ten odd ones. The window from SETTLE holds the 20 edges from 1145 ps to 4280 ps, each with the 165 ps
# that follow it before the next edge begins.
CLOCK_PERIOD = 100e-12
DATA_PERIOD = 330e-12
DATA_DELAY = 320e-12
PHASES = 20
EDGE = 20e-12
STEP = 0.5e-12
# The figures are read from SETTLE on. In a 7.6 ns run of this deck at ss, 125 C and 3.465 V, every
# device's largest Vbc and Vce from 1 ns to 3 ns lay within 0.7 mV of those 3.3 ns later, at the same phases.
SETTLE = 1e-9
FIRST_EDGE = DATA_DELAY + 5 * DATA_PERIOD / 2
STOP = FIRST_EDGE + PHASES * DATA_PERIOD / 2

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
    """Devices of each placed cell. instances maps a cell to its instance name and its port nodes by port name."""
    devices = []
    for name, (instance, nodes) in instances.items():
        cell = cells[name]
        devices += devices_of(cells, cell, instance, {port.lower(): nodes[port.upper()] for port in cell.ports})
    if not any(device.kind == "hbt" for device in devices):
        raise HeadroomError(f"no npn13G2 in {' or '.join(instances)}")
    return devices


# deck

DUT = "xdut"
BIAS_INSTANCE = "xbias"
FOLLOWER_INSTANCE = "xef"
# The buffer that drives the one under test takes ideal A-level edges of 20 ps at 5 GHz, which a random
# draw found harder on an input pair than a real buffer's edges (design review case 3.5), so its devices
# are measured too, under names that begin with its instance.
DRIVE = "xdrive"
DRIVE_NODES = {"A": "pa", "A_N": "pa_n", "Y": "da", "Y_N": "da_n", "VB": "vb", "VCC": "vcc", "VEE": "0"}
INSTANCES = {
    BUFFER: (DUT, {"A": "da", "A_N": "da_n", "Y": "y", "Y_N": "y_n", "VB": "vb", "VCC": "vcc", "VEE": "0"}),
    FOLLOWER: (FOLLOWER_INSTANCE, {"A": "y", "A_N": "y_n", "Y": "ey", "Y_N": "ey_n", "VB": "vb", "VCC": "vcc", "VEE": "0"}),
    FLIP_FLOP: ("xdff", {"D": "fd", "D_N": "fd_n", "CK": "fck", "CK_N": "fck_n", "Q": "fq", "Q_N": "fq_n",
                         "VB": "vb", "VCC": "vcc", "VEE": "0"}),
    BIAS: (BIAS_INSTANCE, {"VB": "vb", "VCC": "vcc", "VEE": "0"}),
}
# the lower tier of a series-gated latch, its upper pair conducting from VCC
CLOCK_PAIR = """.subckt clock_pair ck ck_n vb vcc vee
xq_upper vcc vcc upper vee npn13G2 Nx=1
xq_upper_n vcc vcc upper_n vee npn13G2 Nx=1
xq_clock upper ck common vee npn13G2 Nx=1
xq_clock_n upper_n ck_n common vee npn13G2 Nx=1
xq_tail common vb degeneration vee npn13G2 Nx=1
xr_tail vee degeneration vee rppd w=3u l=7.16u
.ends clock_pair"""
INPUTS = ("da", "da_n")
# pairs that must cross while switching: the buffers' inputs, and the flip-flop's data and clock
SWITCHING = {BUFFER: INPUTS, f"{BUFFER} {DRIVE}": ("pa", "pa_n"), f"{FLIP_FLOP} D": ("fd", "fd_n"),
             f"{FLIP_FLOP} CK": ("fck", "fck_n")}


def placed(cell, instance, nodes):
    return f"{instance} {' '.join(nodes[port.upper()] for port in cell.ports)} {cell.name}"


def probes(devices):
    inputs = {node for pair in SWITCHING.values() for node in pair}
    return sorted({*inputs, *(node for device in devices for node in device.terminals.values() if node != "0")})


def deck(header, netlist, cells, devices):
    """One cml_bias on VB, and the buffer under test between a like driver and a like load. The follower
    takes the buffer's outputs and drives four clock pairs. The flip-flop takes D from a buffer and CK from
    a buffer and a follower, and drives a buffer. We take the operating point with A high and with A low,
    then the transient. The parameter flip swaps the sources' first and second levels, and the operating
    point takes the first."""
    buffer = cells[BUFFER]
    drive = DRIVE_NODES
    load = {"A": "y", "A_N": "y_n", "Y": "yl", "Y_N": "yl_n", "VB": "vb", "VCC": "vcc", "VEE": "0"}
    high, low = "{vdd - %g * flip}" % SWING, "{vdd - %g * (1 - flip)}" % SWING
    width = PERIOD / 2 - EDGE
    clock_width, data_width = CLOCK_PERIOD / 2 - EDGE, DATA_PERIOD / 2 - EDGE
    flip_flop = {"D": "fpd", "D_N": "fpd_n", "Y": "fd", "Y_N": "fd_n"}
    clock = {"A": "fpc", "A_N": "fpc_n", "Y": "fca", "Y_N": "fca_n"}
    follower = {"A": "fca", "A_N": "fca_n", "Y": "fck", "Y_N": "fck_n", "VB": "vb", "VCC": "vcc", "VEE": "0"}
    flip_flop_load = {"A": "fq", "A_N": "fq_n", "Y": "fl", "Y_N": "fl_n"}
    vectors = " ".join(f"v({node})" for node in probes(devices))
    lines = [
        f"{BUFFER} and {BIAS} headroom, inputs switching at {1e-9 / PERIOD:g} GHz",
        f'.include "{header}"',
        f'.include "{netlist}"',
        CLOCK_PAIR,
        ".param flip=0",
        "vcc vcc 0 {vdd}",
        placed(cells[BIAS], *INSTANCES[BIAS]),
        f"vpa pa 0 pulse({high} {low} 0 {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})",
        f"vpa_n pa_n 0 pulse({low} {high} 0 {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})",
        placed(buffer, DRIVE, drive),
        placed(buffer, *INSTANCES[BUFFER]),
        placed(buffer, "xload", load),
        placed(cells[FOLLOWER], *INSTANCES[FOLLOWER]),
        *(f"xpair{index} ey ey_n vb vcc 0 clock_pair" for index in range(1, CLOCK_PAIRS + 1)),
        f"vfpd fpd 0 pulse({high} {low} {DATA_DELAY:g} {EDGE:g} {EDGE:g} {data_width:g} {DATA_PERIOD:g})",
        f"vfpd_n fpd_n 0 pulse({low} {high} {DATA_DELAY:g} {EDGE:g} {EDGE:g} {data_width:g} {DATA_PERIOD:g})",
        placed(buffer, "xfdrive", dict(drive, A=flip_flop["D"], A_N=flip_flop["D_N"], Y=flip_flop["Y"],
                                       Y_N=flip_flop["Y_N"])),
        f"vfpc fpc 0 pulse({high} {low} 0 {EDGE:g} {EDGE:g} {clock_width:g} {CLOCK_PERIOD:g})",
        f"vfpc_n fpc_n 0 pulse({low} {high} 0 {EDGE:g} {EDGE:g} {clock_width:g} {CLOCK_PERIOD:g})",
        placed(buffer, "xfclock", dict(drive, **clock)),
        placed(cells[FOLLOWER], "xfclock_follower", follower),
        placed(cells[FLIP_FLOP], *INSTANCES[FLIP_FLOP]),
        placed(buffer, "xfload", dict(load, **flip_flop_load)),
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
        "reset",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        f"wrdata headroom_tran.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ngspice

HIGH, LOW = "dc A high", "dc A low"
RUNS = ((HIGH, "headroom_high.txt"), (LOW, "headroom_low.txt"), ("switching", "headroom_tran.txt"))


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
    if label == "switching":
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
    for device in find_devices(cells, {BUFFER: (DRIVE, DRIVE_NODES)}):
        device.name = f"{DRIVE}.{device.name}"
        devices.append(device)
    folder = Path(args.dir).resolve()
    text = deck(Path(args.header).resolve(), Path(args.netlist).resolve(), cells, devices)
    spice.run_ngspice(folder, "headroom", text, [output for _, output in RUNS], HeadroomError)
    nodes = probes(devices)
    runs = []
    for label, output in RUNS:
        times, voltages = read_table(folder / output, nodes)
        if label == "switching":
            times, voltages = switching_part(times, voltages, SETTLE)
        elif len(times) != 1:
            raise HeadroomError(f"{output} holds {len(times)} rows, not one operating point")
        check_inputs(label, voltages)
        runs.append((label, times if label == "switching" else None, voltages))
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
