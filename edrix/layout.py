"""Sticks and netlist to GDS, with the kit's SG13_dev PCells."""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import template
from .kit import LAYERS, pcell_library
from .sticks import SticksError, Sticks, check, parse_microns, read_netlist

VIA = 0.19
VIA_SPACE = 0.22
VIA_PITCH = VIA + VIA_SPACE
VIA_END = 0.05
PTAP_HALF_HEIGHT = 0.36
PTAP_INSET = 0.36
PSD_ENCLOSURE = 0.2
CONT = 0.16
STACK = 0.7
PAD_ENCLOSURE = 0.06
MAX_PAD_GROWTH = 1.0
ISLAND_MARGIN = 0.15
TOPVIA = 0.42
TOPVIA_ENCLOSURE = 0.42
TOPMETAL_WIDTH = 1.64

TRANSFORMS = {"R0": db.DTrans.R0, "MX": db.DTrans.M0, "MY": db.DTrans.M90, "R180": db.DTrans.R180}


@dataclass
class Terminal:
    layer: str
    box: db.DBox
    grow: str | None = None
    # where the current enters the bar, and which way is away from the device's body
    contact: db.DBox | None = None
    away: str = "up"


@dataclass(frozen=True)
class Piece:
    """One drawn piece of a net's wiring, between two nodes, for the wiring check. width is the drawn
    metal across the current, and share the part of the piece's current that crosses its narrowest
    section; a via piece gives its cuts instead."""

    net: str
    kind: str
    layer: str
    a: str
    b: str
    width: float = 0.0
    length: float = 0.0
    cuts: int = 0
    share: float = 1.0


WIRE_FIELDS = ("net", "kind", "layer", "a", "b", "width", "length", "cuts", "share")


class Drawing:
    def __init__(self, sticks: Sticks, netlist_path: Path):
        self.sticks = sticks
        cell, ports, self.devices = read_netlist(netlist_path)
        if cell != sticks.cell:
            raise SticksError(f"{netlist_path} holds {cell}, not {sticks.cell}")
        self.ports = ports
        check(sticks, self.devices, ports)

        pcell_library()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(sticks.cell)
        self.width = sticks.sites * template.SITE_WIDTH
        self.height = template.ROW_HEIGHT
        self.terminals: dict[tuple[str, str], Terminal] = {}
        self.trunk_extents: dict[tuple[str, float], list] = {}
        self.pieces: list[Piece] = []

    def layer(self, name: str) -> int:
        return self.layout.layer(*LAYERS[name])

    def box(self, name: str, left, bottom, right, top):
        box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.top.shapes(self.layer(name)).insert(box)

    def label(self, metal: str, text: str, x: float, y: float):
        self.top.shapes(self.layer(metal + ".text")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # Devices
    def place_devices(self):
        for stick in self.sticks.devices:
            device = self.devices[stick.name]
            pcell = self.pcell(device)
            orientation = db.DTrans(TRANSFORMS[stick.orientation])
            bbox = pcell.dbbox().transformed(orientation)

            if stick.y is not None:
                y = stick.y
            elif stick.tier == "res":
                y = template.RESISTOR_TIER_BOTTOM - bbox.bottom
            else:
                y = template.hbt_tier_y(int(stick.tier[-1]))
            x = snap(stick.x - bbox.left)
            placement = db.DTrans(db.DVector(x, y)) * orientation
            self.top.insert(db.DCellInstArray(pcell.cell_index(), placement))
            self.find_terminals(stick.name, device.model, pcell, placement)

            placed = bbox.moved(db.DVector(x, y))
            if placed.left < 0 or placed.right > self.width + 1e-6:
                raise SticksError(f"{self.sticks.cell}: {stick.name} lies outside the cell")

    def pcell(self, device):
        if device.model == "npn13G2":
            return self.layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(device.params.get("Nx", 1))})
        if device.model in ("rppd", "cap_cmim"):
            params = {
                "w": f"{parse_microns(device.params['w']):g}u",
                "l": f"{parse_microns(device.params['l']):g}u",
                "Calculate": "R" if device.model == "rppd" else "C",
            }
            return self.layout.create_cell("rppd" if device.model == "rppd" else "cmim", "SG13_dev", params)
        raise SticksError(f"no PCell for {device.model}")

    def find_terminals(self, name, model, pcell, placement):
        """Name the PCell's pin shapes by the netlist's ports."""
        shapes = {}
        for metal in ("Metal1", "Metal2"):
            layer = self.layout.find_layer(*LAYERS[metal + ".pin"])
            if layer is None:
                continue
            boxes = []
            iterator = pcell.begin_shapes_rec(layer)
            while not iterator.at_end():
                boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
                iterator.next()
            shapes[metal] = sorted(boxes, key=lambda box: box.center().y)

        if model == "npn13G2":
            named = {"b": ("Metal1", shapes["Metal1"][0]), "c": ("Metal1", shapes["Metal1"][-1]),
                     "e": ("Metal2", shapes["Metal2"][0])}
        elif model == "rppd":
            named = {"p": ("Metal1", shapes["Metal1"][0]), "n": ("Metal1", shapes["Metal1"][-1])}
        elif model == "cap_cmim":
            named = {"p": ("TopMetal1", self.drawn_box(pcell, "TopMetal1")),
                     "n": ("Metal5", self.drawn_box(pcell, "Metal5"))}
        else:
            raise SticksError(f"{name}: terminals of {model} are not known")

        # A resistor head grows away from its body, never over it.
        grows = {"p": "down", "n": "up"} if model == "rppd" else {}
        body = pcell.dbbox().transformed(placement).center()
        for port, (metal, box) in named.items():
            grow = grows.get(port)
            if grow and (placement * db.DVector(0, 1)).y < 0:
                grow = {"up": "down", "down": "up"}[grow]
            placed = box.transformed(placement)
            contacts = [shape for shape in self.contacts(pcell) if shape.overlaps(box)]
            contact = (db.DBox(min(c.left for c in contacts), min(c.bottom for c in contacts),
                               max(c.right for c in contacts), max(c.top for c in contacts)).transformed(placement)
                       if metal == "Metal1" and contacts else placed)
            away = "up" if placed.center().y > body.y else "down"
            self.terminals[(name, port)] = Terminal(metal, placed, grow, contact, away)

    def contacts(self, pcell):
        layer = self.layout.find_layer(*LAYERS["Cont"])
        if layer is None:
            return []
        found = []
        iterator = pcell.begin_shapes_rec(layer)
        while not iterator.at_end():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return found

    def drawn_box(self, pcell, layer_name):
        layer = self.layout.find_layer(*LAYERS[layer_name])
        if layer is None:
            raise SticksError(f"{pcell.name} draws nothing on {layer_name}")
        return db.Region(pcell.begin_shapes_rec(layer)).bbox().to_dtype(self.layout.dbu)

    # Wires
    def via_array(self, via: str, area: db.DBox, enclose: float = 0.0):
        """Fill an area with as many cuts as fit, centred."""
        inner = area.enlarged(-enclose, -enclose)
        columns = max(1, int((inner.width() - VIA + 1e-6) // VIA_PITCH) + 1)
        rows = max(1, int((inner.height() - VIA + 1e-6) // VIA_PITCH) + 1)
        # an array of more than three cuts both ways needs wider spacing (V1.b1, V2.b1), so it keeps three rows
        if columns > 3 and rows > 3:
            rows = 3
        left = inner.center().x - ((columns - 1) * VIA_PITCH + VIA) / 2
        bottom = inner.center().y - ((rows - 1) * VIA_PITCH + VIA) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * VIA_PITCH)
                y = snap(bottom + row * VIA_PITCH)
                self.box(via, x, y, x + VIA, y + VIA)
        cuts = db.DBox(snap(left), snap(bottom), snap(left + (columns - 1) * VIA_PITCH + VIA),
                       snap(bottom + (rows - 1) * VIA_PITCH + VIA))
        return cuts, columns * rows

    def draw_trunk(self, net, trunk):
        width = trunk.width
        half = width / 2
        heights = []
        points = []

        centres = [self.terminals[key].box.center().y for key in trunk.terminals]
        for key in trunk.terminals:
            terminal = self.terminals[key]
            box = terminal.box
            node = terminal_node(key)
            if terminal.layer == "Metal1":
                if trunk.landing:
                    # the bar's Metal1 grows as far as the share of current that runs along it needs, and
                    # at least as far as the trunk's cuts need, and the cuts fill the landing under the trunk
                    column = db.DBox(trunk.x - half - VIA_END, box.bottom, trunk.x + half + VIA_END, box.top)
                    share = outside_share(terminal.contact, column)
                    low, high = landing(terminal, max(trunk.landing * share, pad_height(trunk)))
                    pad, enclosure = db.DBox(column.left, low, column.right, high), PAD_ENCLOSURE
                else:
                    pad, enclosure = self.via_pad(trunk, terminal, centres)
                    share = outside_share(terminal.contact, pad)
                    low, high = box.bottom, box.top
                reach = db.DBox(min(box.left, trunk.x - half - VIA_END), low,
                                max(box.right, trunk.x + half + VIA_END), high)
                self.box("Metal1", *corners(reach))
                self.box("Metal1", *corners(pad))
                area = db.DBox(trunk.x - half, pad.bottom, trunk.x + half, pad.top)
                cuts, count = self.via_array("Via1", area, enclosure)
                heights += [cuts.bottom, cuts.top]
                y = round(cuts.center().y, 3)
                pad_node = f"pad {net.name} {trunk.x:g} {y:g}"
                self.record(net.name, "bar", "Metal1", node, pad_node, high - low,
                            abs(box.center().x - trunk.x), share=share)
                # cuts on the part of a pad grown off the bar take their current up the pad's width, or the
                # landing's where the landing covers the pad
                grown = max(0.0, pad.height() - box.height()) / pad.height()
                self.record(net.name, "pad", "Metal1", pad_node, pad_node + " cuts",
                            reach.width() if trunk.landing else pad.width(), pad.height(), share=grown)
                self.record(net.name, "via", "Via1", pad_node + " cuts", trunk_node(net.name, trunk.x, y), cuts=count)
                points.append(y)
            else:
                middle = box.center().y
                stub = db.DBox(min(box.left, trunk.x - half), middle - half,
                               max(box.right, trunk.x + half), middle + half)
                self.box("Metal2", *corners(stub))
                heights += [stub.bottom, stub.top]
                y = round(middle, 3)
                # a trunk over the terminal's own Metal2 takes its current across the terminal's height
                column = db.DBox(trunk.x - half, stub.bottom, trunk.x + half, stub.top)
                overlaps = box.left < column.right and column.left < box.right
                self.record(net.name, "stub", "Metal2", node, trunk_node(net.name, trunk.x, y),
                            box.height() if overlaps else width, abs(box.center().x - trunk.x),
                            share=outside_share(box, column))
                points.append(y)

        for track in net.tracks:
            if trunk.x in track.trunks:
                heights += [track.y - track.width / 2, track.y + track.width / 2]
                points.append(round(track.y, 3))
        for stack in net.stacks:
            if abs(stack.x - trunk.x) < 1e-6:
                points.append(round(stack.y, 3))
        if net.name == "VB" and any(abs(x - trunk.x) < 1e-6 for _, _, x in self.sticks.bias_strap):
            points.append(round(template.vb_rail_y(), 3))
        if trunk.low is not None:
            heights.append(trunk.low)
        if trunk.high is not None:
            heights.append(trunk.high)
        if not heights:
            raise SticksError(f"{self.sticks.cell}: trunk {net.name} at x = {trunk.x} joins nothing")

        bottom = min(heights) - VIA_END
        top = max(heights) + VIA_END
        self.box("Metal2", trunk.x - half, bottom, trunk.x + half, top)
        self.trunk_extents.setdefault((net.name, trunk.x), []).append((bottom, top))
        ends = [round(bottom, 3), round(top, 3)]
        points = sorted(set(points + (ends if trunk.pin else [])))
        for low, high in zip(points, points[1:]):
            self.record(net.name, "trunk", "Metal2", trunk_node(net.name, trunk.x, low),
                        trunk_node(net.name, trunk.x, high), width, high - low)
        if trunk.pin:
            self.box("Metal2.pin", trunk.x - half, bottom, trunk.x + half, top)
            self.label("Metal2", net.name, trunk.x, snap((bottom + top) / 2))
            for end in ends:
                self.record(net.name, "pin", "Metal2", trunk_node(net.name, trunk.x, end), f"pin {net.name}")

    def via_pad(self, trunk, terminal, centres):
        """The Metal1 under a trunk, grown off the bar towards the trunk's other ends for enough cuts."""
        box = terminal.box
        half = trunk.width / 2 + VIA_END
        columns = max(1, int((trunk.width - 2 * 0.01 - VIA + 1e-6) // VIA_PITCH) + 1)
        rows = -(-trunk.cuts // columns)
        height = rows * VIA + (rows - 1) * VIA_SPACE
        if height + 2 * 0.01 <= box.height() + 1e-6:
            return db.DBox(trunk.x - half, box.bottom, trunk.x + half, box.top), 0.01

        height += 2 * PAD_ENCLOSURE
        if height - box.height() > MAX_PAD_GROWTH + 1e-6:
            raise SticksError(
                f"{self.sticks.cell}: {trunk.cuts} Via1 cuts do not fit a {trunk.width} um trunk "
                f"within {MAX_PAD_GROWTH} um of the bar"
            )
        others = [y for y in centres if abs(y - box.center().y) > 1e-6]
        if terminal.grow:
            upward = terminal.grow == "up"
        else:
            upward = not others or sum(others) / len(others) > box.center().y
        if upward:
            return db.DBox(trunk.x - half, box.bottom, trunk.x + half, box.bottom + height), PAD_ENCLOSURE
        return db.DBox(trunk.x - half, box.top - height, trunk.x + half, box.top), PAD_ENCLOSURE

    def draw_track(self, net, track):
        half = track.width / 2
        via = {"Metal1": "Via1", "Metal3": "Via2"}[track.layer]
        widths = {trunk.x: trunk.width for trunk in net.trunks}
        xs = sorted(track.trunks)
        left = xs[0] - widths[xs[0]] / 2 - VIA_END
        right = xs[-1] + widths[xs[-1]] / 2 + VIA_END
        self.box(track.layer, left, track.y - half, right, track.y + half)
        y = round(track.y, 3)
        for low, high in zip(xs, xs[1:]):
            self.record(net.name, "track", track.layer, track_node(net.name, y, low), track_node(net.name, y, high),
                        track.width, high - low)
        stacked = {stack.x for stack in net.stacks if abs(stack.y - track.y) < 1e-6}
        for x in xs:
            if x in stacked:
                self.record(net.name, "via", "Via2", track_node(net.name, y, x), trunk_node(net.name, x, y),
                            cuts=self.stack_cuts(x, y))
                continue
            _, count = self.via_array(via, db.DBox(x - widths[x] / 2, track.y - half, x + widths[x] / 2, track.y + half), 0.01)
            self.record(net.name, "via", via, track_node(net.name, y, x), trunk_node(net.name, x, y), cuts=count)

    def draw_rail_strap(self, net, key):
        """Run a terminal straight into its rail band on its own metal."""
        terminal = self.terminals[key]
        box = terminal.box
        width = dict(net.strap_widths).get(key)
        if width and width > box.width():
            middle = box.center().x
            box = db.DBox(snap(middle - width / 2), box.bottom, snap(middle + width / 2), box.top)
        if net.name == "VCC":
            self.box(terminal.layer, box.left, box.bottom, box.right, self.height)
            length = self.height - box.center().y
        elif net.name == "VEE":
            self.box(terminal.layer, box.left, 0, box.right, box.top)
            length = box.center().y
        else:
            raise SticksError(f"{self.sticks.cell}: {net.name} has no rail")
        self.record(net.name, "strap", terminal.layer, terminal_node(key), f"rail {net.name}", box.width(), length)

    def draw_link(self, net, link):
        """Join terminals that share a height with one Metal1 box."""
        boxes = [self.terminals[key].box for key in link]
        bottom = max(box.bottom for box in boxes)
        top = min(box.top for box in boxes)
        if top - bottom < 0.16:
            raise SticksError(f"{self.sticks.cell}: link {net.name} joins terminals at different heights")
        if net.link_height:
            shared = Terminal("Metal1", db.DBox(0, bottom, 1, top), away=self.terminals[link[0]].away)
            bottom, top = landing(shared, net.link_height)
        self.box("Metal1", min(box.left for box in boxes), bottom, max(box.right for box in boxes), top)
        ordered = sorted(link, key=lambda key: self.terminals[key].box.center().x)
        for one, other in zip(ordered, ordered[1:]):
            length = self.terminals[other].box.center().x - self.terminals[one].box.center().x
            self.record(net.name, "link", "Metal1", terminal_node(one), terminal_node(other), top - bottom, length)

    def draw_stack(self, net, stack):
        """Metal2 up to a capacitor plate: Metal5 directly, TopMetal1 through an island."""
        half = STACK / 2
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            self.box(metal, stack.x - half, stack.y - half, stack.x + half, stack.y + half)
        pad = db.DBox(stack.x - half, stack.y - half, stack.x + half, stack.y + half)
        for via in ("Via2", "Via3", "Via4"):
            _, count = self.via_array(via, pad, 0.05)
        y = round(stack.y, 3)
        self.record(net.name, "stack", "Via2", trunk_node(net.name, stack.x, y), terminal_node(stack.terminal),
                    cuts=count)

        plate = self.terminals[stack.terminal]
        if plate.layer == "Metal5":
            inner = plate.box.enlarged(-0.5, -0.5)
            nearest = db.DPoint(min(max(stack.x, inner.left), inner.right), min(max(stack.y, inner.bottom), inner.top))
            self.box("Metal5", *corners(pad + db.DBox(nearest, nearest)))
        elif plate.layer == "TopMetal1":
            island = pad.enlarged(ISLAND_MARGIN, ISLAND_MARGIN)
            self.box("Metal5", *corners(island))
            cut = db.DBox(stack.x - TOPVIA / 2, stack.y - TOPVIA / 2, stack.x + TOPVIA / 2, stack.y + TOPVIA / 2)
            self.box("TopVia1", *corners(cut))
            tab = db.DBox(min(plate.box.right - TOPMETAL_WIDTH, cut.left - TOPVIA_ENCLOSURE),
                          stack.y - TOPMETAL_WIDTH / 2,
                          max(plate.box.left + TOPMETAL_WIDTH, cut.right + TOPVIA_ENCLOSURE),
                          stack.y + TOPMETAL_WIDTH / 2)
            self.box("TopMetal1", *corners(tab))
        else:
            raise SticksError(f"{self.sticks.cell}: stack {net.name} must end on a capacitor plate")

    def bias_strap(self):
        """Join VB to its rail: Via1 and Via2 on a tail base, or Via2 on a VB trunk."""
        rail_y = template.vb_rail_y()
        half = 0.2
        for device, port, x in self.sticks.bias_strap:
            terminal = self.terminals[(device, port)]
            box = terminal.box
            pad = db.DBox(x - half, rail_y - half, x + half, rail_y + half)
            on_rail = terminal.layer == "Metal1" and abs(box.center().y - rail_y) < 0.02
            y = round(rail_y, 3)
            if on_rail:
                self.box("Metal1", min(box.left, x - half), box.bottom, max(box.right, x + half), box.top)
                _, count = self.via_array("Via1", pad, 0.01)
                strap = f"strap VB {x:g}"
                self.record("VB", "bar", "Metal1", terminal_node((device, port)), strap, box.height(),
                            abs(box.center().x - x), share=outside_share(box, pad))
                self.record("VB", "via", "Via1", strap, trunk_node("VB", x, y), cuts=count)
            elif not any(low <= rail_y - half and rail_y + half <= high
                         for low, high in self.trunk_extents.get(("VB", x), [])):
                raise SticksError(f"{self.sticks.cell}: bias strap at x = {x} finds neither a tail base nor a VB trunk")
            self.box("Metal2", pad.left, pad.bottom, pad.right, pad.top)
            _, count = self.via_array("Via2", pad, 0.01)
            self.record("VB", "via", "Via2", trunk_node("VB", x, y), "rail VB", cuts=count)

    # Template
    def rails(self):
        band = template.RAIL_BAND / 2
        for name, y in (("VEE", 0.0), ("VCC", self.height)):
            for metal in ("Metal1", "Metal2"):
                self.box(metal, 0, y - band, self.width, y + band)
                self.box(metal + ".pin", 0, y - band, self.width, y + band)
                self.label(metal, name, snap(self.width / 2), y)
            for site in range(self.sticks.sites):
                x = template.metal2_track(site)
                for offset in template.RAIL_VIA_ROWS:
                    self.box("Via1", x - VIA / 2, y + offset - VIA / 2, x + VIA / 2, y + offset + VIA / 2)

        # a cell with no VB port, such as the termination, leaves the bias rail out
        if "VB" in self.ports:
            rail_y = template.vb_rail_y()
            half = template.VB_WIDTH / 2
            self.box("Metal3", 0, rail_y - half, self.width, rail_y + half)
            self.box("Metal3.pin", 0, rail_y - half, self.width, rail_y + half)
            self.label("Metal3", "VB", snap(self.width / 2), rail_y)

        self.box("prBoundary", 0, 0, self.width, self.height)

    def substrate_ties(self):
        """A ptap strip along VEE, kept off the cell's sides."""
        half = PTAP_HALF_HEIGHT
        self.box("Activ", PTAP_INSET, -half, self.width - PTAP_INSET, half)
        enclosure = PSD_ENCLOSURE
        self.box("pSD", PTAP_INSET - enclosure, -half - enclosure, self.width - PTAP_INSET + enclosure, half + enclosure)
        for site in range(1, self.sticks.sites - 1):
            x = template.metal2_track(site)
            self.box("Cont", x - CONT / 2, -CONT / 2, x + CONT / 2, CONT / 2)

    def draw(self):
        self.place_devices()
        self.rails()
        self.substrate_ties()
        for net in self.sticks.nets:
            for trunk in net.trunks:
                self.draw_trunk(net, trunk)
            for track in net.tracks:
                self.draw_track(net, track)
            for key in net.rail:
                self.draw_rail_strap(net, key)
            for link in net.links:
                self.draw_link(net, link)
            for stack in net.stacks:
                self.draw_stack(net, stack)
        self.bias_strap()
        return self.layout

    def record(self, net, kind, layer, a, b, width=0.0, length=0.0, cuts=0, share=1.0):
        self.pieces.append(Piece(net, kind, layer, a, b, round(width, 4), round(length, 4), cuts, round(share, 4)))

    def stack_cuts(self, x, y):
        half = STACK / 2
        inner = db.DBox(x - half, y - half, x + half, y + half).enlarged(-0.05, -0.05)
        per_side = max(1, int((inner.width() - VIA + 1e-6) // VIA_PITCH) + 1)
        return per_side * per_side

    def write(self, path: Path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.draw()
        self.layout.write(str(path))
        write_wires(self.pieces, path.with_suffix(".wires.csv"))
        return path


def terminal_node(key) -> str:
    return f"{key[0]}.{key[1]}"


def trunk_node(net, x, y) -> str:
    return f"trunk {net} {x:g} {y:g}"


def track_node(net, y, x) -> str:
    return f"track {net} {y:g} {x:g}"


def pad_height(trunk) -> float:
    """Height of Metal1 that holds a trunk's cuts in rows across its width, inside a grown pad's enclosure."""
    columns = max(1, int((trunk.width - 2 * PAD_ENCLOSURE - VIA + 1e-6) // VIA_PITCH) + 1)
    rows = -(-trunk.cuts // columns)
    return rows * VIA + (rows - 1) * VIA_SPACE + 2 * PAD_ENCLOSURE


def landing(terminal: Terminal, height: float | None):
    """Bottom and top of a bar's Metal1, grown to height away from its device."""
    box = terminal.box
    if not height or height <= box.height():
        return box.bottom, box.top
    if terminal.away == "up":
        return box.bottom, snap(box.bottom + height)
    return snap(box.top - height), box.top


def outside_share(box: db.DBox, pad: db.DBox) -> float:
    """The larger part of a bar's length that lies beyond either side of the pad that its current leaves by,
    as a share of the bar: the current that crosses the bar's height at the pad's edge."""
    if pad.right <= box.left or pad.left >= box.right:
        return 1.0
    left = max(0.0, pad.left - box.left)
    right = max(0.0, box.right - pad.right)
    return max(left, right) / box.width()


def write_wires(pieces, path: Path):
    """The pieces as CSV, one line each, beside the GDS for the wiring check."""
    import csv

    with open(path, "w", newline="") as output:
        table = csv.writer(output)
        table.writerow(WIRE_FIELDS)
        for piece in pieces:
            table.writerow([getattr(piece, name) for name in WIRE_FIELDS])


def snap(value: float) -> float:
    return round(round(value / template.GRID) * template.GRID, 3)


def corners(box: db.DBox):
    return box.left, box.bottom, box.right, box.top


def build(sticks: Sticks, netlist_path: Path, gds_path: Path) -> Path:
    return Drawing(sticks, netlist_path).write(gds_path)
