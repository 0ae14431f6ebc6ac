"""Worst wire and via current density inside each cell, from its drawn wires and its operating currents."""
import argparse
import csv
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import spice, template
from .characterise import CharacteriseError, deck_header, kit_models
from .layout import WIRE_FIELDS, Piece
from .sticks import MODEL_PORTS, SUBSTRATE_PORTS

CELLS = ("cml_buf_1", "cml_ef_1", "cml_term_100", "cml_dff_1", "cml_bias")

# The kit's limits (SG13G2 Process Specification, current density table) hold for 11 years at 105 C.
# Our slow corner is 125 C, so we design to half of each (the architecture's "Current and electromigration").
KIT_LIMITS = {
    "Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0,
    "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
}
DERATING = 0.5
VIAS = {"Via1", "Via2", "Via3", "Via4", "TopVia1"}

# the sweep of the specification's supply and temperature, at both corners
TEMPS = (-40.0, 125.0)
SUPPLIES = (3.135, 3.465)
SWING = 0.38
# a static 400 mV differential on the termination, the line current its P and N trunks are drawn for
LINE_SWING = 0.4
# x1 tails on the bias cell: the buffer under test and 31 more, the most that DR-18 allows. The 31 are one
# buffer whose VB current an F source copies 30 more times, as in the bias bench.
LOADS = 31
# the extracted cell must draw the schematic's supply current, because extraction adds only capacitors
SUPPLY_AGREEMENT = 0.005
# current of a terminal that has no drawn wire, or left over in a net that reaches no rail or pin
STRAY_MA = 1e-3
SHORT_UM = 0.01


class WiringError(Exception):
    pass


# inputs

def read_wires(path):
    """The pieces that edrix.layout wrote beside a cell's GDS."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no wire list at {path}")
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or tuple(rows[0]) != WIRE_FIELDS:
        raise WiringError(f"{path} does not begin with the header {','.join(WIRE_FIELDS)}")
    pieces = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(WIRE_FIELDS):
            raise WiringError(f"{path}:{number}: {len(row)} fields, not {len(WIRE_FIELDS)}")
        net, kind, layer, a, b = row[:5]
        try:
            width, length, share = float(row[5]), float(row[6]), float(row[8])
            cuts = int(row[7])
        except ValueError:
            raise WiringError(f"{path}:{number}: cannot read '{','.join(row)[:80]}'") from None
        if layer not in KIT_LIMITS:
            raise WiringError(f"{path}:{number}: no current limit for layer {layer}")
        if not all(map(math.isfinite, (width, length, share))) or not 0 <= share <= 1:
            raise WiringError(f"{path}:{number}: cannot read '{','.join(row)[:80]}'")
        if kind != "pin" and (cuts < 1 if layer in VIAS else width <= 0):
            raise WiringError(f"{path}:{number}: a {kind} on {layer} with no {'cuts' if layer in VIAS else 'width'}")
        pieces.append(Piece(net, kind, layer, a, b, width, length, cuts, share))
    if not pieces:
        raise WiringError(f"{path} lists no wires")
    return pieces


def read_resistance(itf):
    """Sheet resistance of each metal and resistance of each cut, from the kit's interconnect file."""
    text = spice.read_text(itf, "interconnect file", WiringError)
    found = {}
    for kind, name, value in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{[^}]*?\b(?:RPSQ|RPV)=([\d.eE+-]+)", text,
                                         re.MULTILINE):
        found[name] = float(value)
    missing = [layer for layer in KIT_LIMITS if layer not in found]
    if missing:
        raise WiringError(f"{itf} gives no resistance for {' '.join(missing)}")
    return found


def kit_itf():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiringError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


def read_currents(path):
    """{state: {cell: {terminal: mA into the device}}} from the operating points."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no currents at {path}")
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if not rows or rows[0] != ["state", "cell", "terminal", "ma"]:
        raise WiringError(f"{path} does not begin with the header state,cell,terminal,ma")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        try:
            state, cell, terminal, value = row
            value = float(value)
        except ValueError:
            raise WiringError(f"{path}:{number}: cannot read '{','.join(row)[:80]}'") from None
        if not math.isfinite(value):
            raise WiringError(f"{path}:{number}: cannot read '{','.join(row)[:80]}'")
        found.setdefault(state, {}).setdefault(cell, {})[terminal] = value
    if not found:
        raise WiringError(f"{path} holds no currents")
    return found


# currents in the drawn wires

@dataclass
class Flow:
    piece: Piece
    ma: float
    state: str

    @property
    def limit(self):
        return KIT_LIMITS[self.piece.layer] * DERATING

    @property
    def density(self):
        """mA per um of width, or per cut for a via."""
        if self.piece.layer in VIAS:
            return abs(self.ma) / self.piece.cuts
        return abs(self.ma) * self.piece.share / self.piece.width

    @property
    def unit(self):
        return "mA per cut" if self.piece.layer in VIAS else "mA/um"

    @property
    def ratio(self):
        return self.density / self.limit


def resistance(piece, sheets):
    if piece.kind == "pin":
        return None
    if piece.layer in VIAS:
        return sheets[piece.layer] / piece.cuts
    return sheets[piece.layer] * max(piece.length, SHORT_UM) / piece.width


def components(nodes, edges):
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in edges:
        parent[root(a)] = root(b)
    groups = {}
    for node in nodes:
        groups.setdefault(root(node), []).append(node)
    return list(groups.values())


def solve(pieces, injections, boundary, sheets):
    """Current in each piece, a to b, with injections (mA into the wiring) at nodes and the boundary nodes
    held at one potential, where the rest of the current leaves."""
    wires = [piece for piece in pieces if piece.kind != "pin"]
    nodes = sorted({node for piece in wires for node in (piece.a, piece.b)} | set(boundary))
    index = {node: number for number, node in enumerate(nodes)}
    grounded = {index[node] for node in boundary}
    free = [number for number in range(len(nodes)) if number not in grounded]
    position = {number: row for row, number in enumerate(free)}
    matrix = numpy.zeros((len(free), len(free)))
    vector = numpy.zeros(len(free))
    for piece in wires:
        conductance = 1.0 / resistance(piece, sheets)
        ends = [index[piece.a], index[piece.b]]
        for one in ends:
            if one in position:
                matrix[position[one], position[one]] += conductance
        if all(end in position for end in ends):
            matrix[position[ends[0]], position[ends[1]]] -= conductance
            matrix[position[ends[1]], position[ends[0]]] -= conductance
    for node, value in injections.items():
        if index[node] in position:
            vector[position[index[node]]] += value
    try:
        potential = numpy.linalg.solve(matrix, vector) if free else numpy.zeros(0)
    except numpy.linalg.LinAlgError:
        raise WiringError("the wires of a net form a network that has no solution") from None
    value = numpy.zeros(len(nodes))
    for number, row in position.items():
        value[number] = potential[row]
    return {piece: (value[index[piece.a]] - value[index[piece.b]]) / resistance(piece, sheets) for piece in wires}


def net_flows(net, pieces, currents, sheets, state):
    """The current in every piece of one net, with its pin at each end of each pin trunk in turn."""
    terminals = {node for piece in pieces for node in (piece.a, piece.b) if is_terminal(node)}
    injections = {}
    for node in terminals:
        if node not in currents:
            raise WiringError(f"{net}: no current for {node} in {state}")
        injections[node] = -currents[node]

    rails = sorted({node for piece in pieces for node in (piece.a, piece.b) if node.startswith("rail ")})
    pins = sorted({piece.a for piece in pieces if piece.kind == "pin"})
    wires = [piece for piece in pieces if piece.kind != "pin"]
    worst = {}
    for group in components({node for piece in wires for node in (piece.a, piece.b)},
                            [(piece.a, piece.b) for piece in wires]):
        members = set(group)
        inside = [piece for piece in wires if piece.a in members]
        flowing = {node: value for node, value in injections.items() if node in members}
        held = [node for node in rails if node in members]
        choices = [held] if held else [[pin] for pin in pins if pin in members]
        if not choices:
            # a net that reaches no rail or pin returns its own current
            left = sum(flowing.values())
            if abs(left) > STRAY_MA:
                raise WiringError(f"{net}: {left:.4f} mA leaves a part of the net that reaches no rail or pin "
                                  f"({state})")
            choices = [[group[0]]]
        for boundary in choices:
            for piece, value in solve(inside, flowing, boundary, sheets).items():
                flow = Flow(piece, value, state)
                if piece not in worst or flow.ratio > worst[piece].ratio:
                    worst[piece] = flow
    return worst


def is_terminal(node):
    return " " not in node and "." in node


def cell_flows(cell, pieces, states, sheets):
    """The worst flow in each piece of a cell over every state."""
    worst = {}
    for state, cells in states.items():
        if cell not in cells:
            raise WiringError(f"no currents for {cell} in {state}")
        currents = cells[cell]
        drawn = {node for piece in pieces for node in (piece.a, piece.b)}
        for terminal, value in currents.items():
            if terminal not in drawn and abs(value) > STRAY_MA:
                raise WiringError(f"{cell}: {terminal} carries {value:.4f} mA in {state} and has no drawn wire")
        nets = {}
        for piece in pieces:
            nets.setdefault(piece.net, []).append(piece)
        for net, members in nets.items():
            for piece, flow in net_flows(net, members, currents, sheets, state).items():
                if piece not in worst or flow.ratio > worst[piece].ratio:
                    worst[piece] = flow
    return worst


# operating points

def sensed_netlist(text, cells):
    """A copy of the schematic netlist in which every terminal of every HBT and resistor of the cells
    reaches its net through a 0 V source named v__DEVICE_PORT, in subckts named CELL_sense."""
    lines = []
    inside = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in cells:
            inside = words[1]
            lines.append(" ".join([words[0], f"{inside}_sense", *words[2:]]))
            continue
        if words and words[0].lower() == ".ends":
            inside = None
        if inside and words and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            model = nodes.pop()
            if model in MODEL_PORTS and model != "cap_cmim":
                device = words[0][1:]
                wired = []
                for port, node in zip(MODEL_PORTS[model], nodes):
                    if port in SUBSTRATE_PORTS:
                        wired.append(node)
                        continue
                    inner = f"{node}__{device}_{port}"
                    lines.append(f"v__{device}_{port} {node} {inner} 0")
                    wired.append(inner)
                lines.append(" ".join([words[0], *wired, model, *parameters]))
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def device_terminals(text, cell):
    """(device, port) of every sensed terminal of a cell, and the capacitor plates, which carry no DC."""
    sensed, plates = [], []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            if model not in MODEL_PORTS:
                raise WiringError(f"{cell}: {words[0]} is a {model}, which the wiring check cannot sense")
            target = plates if model == "cap_cmim" else sensed
            target += [(words[0][1:], port) for port in MODEL_PORTS[model] if port not in SUBSTRATE_PORTS]
    return sensed, plates


INSTANCES = {"cml_bias": "xbias", "cml_buf_1": "xbuf", "cml_ef_1": "xef", "cml_dff_1": "xdff", "cml_term_100": "xterm"}


def operating_deck(header, netlist, suffix):
    """Every cell once, on one cml_bias with 31 more x1 tails. A, D and the termination's line sit high,
    then low, and CK rises from low to high in each, so that each latch both follows and holds."""
    cell = {name: f"{name}{suffix}" for name in CELLS}
    lines = [
        "wiring: operating currents of every cell",
        f".include {header}",
        f".include {netlist}",
        ".param high=1",
        "vcc vcc 0 {vdd}",
        *(f"vcc_{name} vcc vcc_{name} 0" for name in CELLS),
        f"xbias vb vcc_cml_bias 0 {cell['cml_bias']}",
        f"va a 0 {{vdd - {SWING} * (1 - high)}}",
        f"van a_n 0 {{vdd - {SWING} * high}}",
        f"xbuf a a_n y y_n vb vcc_cml_buf_1 0 {cell['cml_buf_1']}",
        "vload_sense vb vb_load 0",
        "xload a a_n ly ly_n vb_load vcc 0 cml_buf_1",
        f"fload vb 0 vload_sense {LOADS - 1}",
        f"xef y y_n ey ey_n vb vcc_cml_ef_1 0 {cell['cml_ef_1']}",
        "vck ck vcc -1.22",
        "vck_mid ck_mid vcc -2.06",
        "eckn ck_n ck_mid vcc ck 1",
        f"xdff a a_n ck ck_n q q_n vb vcc_cml_dff_1 0 {cell['cml_dff_1']}",
        f"vp p 0 {{vdd - 0.19 + {LINE_SWING / 2} * (2 * high - 1)}}",
        f"vn n 0 {{vdd - 0.19 - {LINE_SWING / 2} * (2 * high - 1)}}",
        f"xterm p n ct vcc_cml_term_100 0 {cell['cml_term_100']}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    return lines


def supply_vectors():
    return [f"vcc_{name}#branch" for name in CELLS]


def sense_vectors(terminals):
    return [f"v.{INSTANCES[cell]}.v__{device}_{port}#branch" for cell, device, port in terminals]


def run_point(folder, corner, temp, vdd, netlists, terminals):
    """Currents of every sensed terminal and every cell's supply at one point, in four states, on the sensed
    schematic netlist and on the extracted one."""
    header = folder / "header.spice"
    point = template.Corner(corner.name, corner.process, corner.res, corner.cap, corner.hbt, vdd, temp,
                            corner.vdd_core)
    header.write_text(deck_header(point, cmos=False) + "\n")
    vectors = {"sensed": sense_vectors(terminals) + supply_vectors(), "extracted": supply_vectors()}
    found = {}
    for kind, netlist in netlists.items():
        lines = operating_deck(header.resolve(), netlist.resolve(), "_sense" if kind == "sensed" else "")
        names = " ".join(vectors[kind])
        for level in (1, 0):
            lines += [f"alterparam high={level}", "reset", "dc vck -1.22 -0.84 0.038",
                      f"wrdata {kind}_{level}.txt {names}"]
        lines += [".endc", ".end"]
        name = f"{kind}_{corner.name}_{temp:g}_{vdd:g}"
        spice.run_ngspice(folder, name, "\n".join(lines) + "\n", [f"{kind}_*.txt"], WiringError)
        for level in (1, 0):
            rows = spice.read_table(folder / f"{kind}_{level}.txt", vectors[kind], WiringError)
            for position, clock in ((0, "CK low"), (-1, "CK high")):
                state = f"{corner.name} {temp:g} C {vdd:g} V, inputs {'high' if level else 'low'}, {clock}"
                currents = (1e3 * value for value in rows[position][1:])
                found.setdefault(kind, {})[state] = dict(zip(vectors[kind], currents))
    return found


def operating_currents(folder, schematic, extracted, cells):
    """Write currents.csv in folder and return its states. schematic and extracted hold each cell's netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_models().parent / ".spiceinit"
    if not spiceinit.is_file():
        raise WiringError(f"no {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    texts = {}
    for kind, source in (("schematic", schematic), ("extracted", extracted)):
        parts = []
        for name in CELLS:
            path = Path(source) / f"{name}.spice"
            parts.append(spice.read_text(path, f"{kind} netlist", WiringError))
        texts[kind] = "\n".join(parts)
    (folder / "sensed.spice").write_text(sensed_netlist(texts["schematic"], CELLS) + texts["schematic"])
    (folder / "extracted.spice").write_text(texts["extracted"])
    netlists = {"sensed": folder / "sensed.spice", "extracted": folder / "extracted.spice"}

    terminals, plates = [], []
    for name in cells:
        sensed, capacitor = device_terminals(texts["schematic"], name)
        terminals += [(name, device, port) for device, port in sensed]
        plates += [(name, device, port) for device, port in capacitor]

    rows = []
    for corner in template.corners():
        for temp in TEMPS:
            for vdd in SUPPLIES:
                found = run_point(folder, corner, temp, vdd, netlists, terminals)
                for state, values in found["sensed"].items():
                    for name in CELLS:
                        ours, theirs = values[f"vcc_{name}#branch"], found["extracted"][state][f"vcc_{name}#branch"]
                        if abs(ours - theirs) > SUPPLY_AGREEMENT * max(abs(ours), abs(theirs), STRAY_MA):
                            raise WiringError(f"{name} draws {ours:.4f} mA on the schematic and {theirs:.4f} mA "
                                              f"extracted, in {state}")
                    for (name, device, port), vector in zip(terminals, sense_vectors(terminals)):
                        rows.append([state, name, f"{device}.{port}", f"{values[vector]:.6g}"])
                    rows += [[state, name, f"{device}.{port}", "0"] for name, device, port in plates]
    with open(folder / "currents.csv", "w", newline="") as output:
        table = csv.writer(output)
        table.writerow(["state", "cell", "terminal", "ma"])
        table.writerows(rows)
    return read_currents(folder / "currents.csv")


# report

def check(cells, wires_folder, states, sheets):
    """Every piece of every cell with its worst flow."""
    results = {}
    for cell in cells:
        pieces = read_wires(Path(wires_folder) / f"{cell}.wires.csv")
        results[cell] = cell_flows(cell, pieces, states, sheets)
    return results


def describe(flow):
    piece = flow.piece
    where = f"{piece.a} to {piece.b}"
    size = f"{piece.cuts} cuts" if piece.layer in VIAS else f"{piece.width:g} um"
    return (f"{piece.net} {piece.kind} on {piece.layer} ({size}), {where}: {abs(flow.ma):.3f} mA, "
            f"{flow.density:.4f} {flow.unit} against {flow.limit:.3g}, in {flow.state}")


def report(results):
    lines, over = [], []
    for cell, flows in results.items():
        ranked = sorted(flows.values(), key=lambda flow: flow.ratio, reverse=True)
        wires = [flow for flow in ranked if flow.piece.layer not in VIAS]
        vias = [flow for flow in ranked if flow.piece.layer in VIAS]
        lines.append(f"wiring: {cell}: worst wire {describe(wires[0])}" if wires else f"wiring: {cell}: no wires")
        if vias:
            lines.append(f"wiring: {cell}: worst via {describe(vias[0])}")
        over += [(cell, flow) for flow in ranked if flow.ratio > 1]
    for cell, flow in over:
        lines.append(f"wiring: over half the kit's limit: {cell} {describe(flow)}")
    lines.append(f"wiring: {len(over)} pieces over half the kit's limit" if over
                 else "wiring: every wire and via within half the kit's limit")
    return lines, not over


def write_table(path, results):
    with open(path, "w", newline="") as output:
        table = csv.writer(output)
        table.writerow(["cell", "net", "kind", "layer", "a", "b", "width_um", "cuts", "share", "ma", "density",
                        "limit", "state"])
        for cell, flows in results.items():
            for flow in sorted(flows.values(), key=lambda flow: flow.ratio, reverse=True):
                piece = flow.piece
                table.writerow([cell, piece.net, piece.kind, piece.layer, piece.a, piece.b, piece.width, piece.cuts,
                                piece.share, f"{flow.ma:.6g}", f"{flow.density:.4g}", f"{flow.limit:g}", flow.state])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edrix.wiring", description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--wires", type=Path, default=Path("build/gds"), help="folder of CELL.wires.csv")
    parser.add_argument("--netlist", type=Path, default=Path("build/netlist"), help="schematic netlists")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"), help="extracted netlists")
    parser.add_argument("--currents", type=Path, help="a currents.csv to read, in place of simulating")
    parser.add_argument("--out", type=Path, default=Path("build/wiring"))
    args = parser.parse_args(argv)

    try:
        unknown = [cell for cell in args.cells if cell not in CELLS]
        if unknown:
            raise WiringError(f"no such cell: {' '.join(unknown)}")
        sheets = read_resistance(kit_itf())
        if args.currents:
            states = read_currents(args.currents)
        else:
            states = operating_currents(args.out, args.netlist, args.extracted, args.cells)
        results = check(args.cells, args.wires, states, sheets)
        args.out.mkdir(parents=True, exist_ok=True)
        write_table(args.out / "wiring.csv", results)
    except (WiringError, CharacteriseError, spice.SpiceError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    lines, passed = report(results)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
