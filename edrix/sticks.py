"""Stick diagrams: where each device of a netlist sits and how each net is wired."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import template

TIERS = ("hbt0", "hbt1", "res")
ORIENTATIONS = ("R0", "MX", "MY", "R180")

# Netlist port of each kit model, in order, and the terminal it draws
MODEL_PORTS = {
    "npn13G2": ("c", "b", "e", "bn"),
    "rppd": ("p", "n", "bn"),
    "cap_cmim": ("p", "n"),
}
SUBSTRATE_PORTS = {"bn"}


class SticksError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One netlist device on a tier, the left edge of its PCell's box at x."""

    name: str
    tier: str
    x: float
    orientation: str = "R0"
    y: float | None = None


@dataclass(frozen=True)
class Trunk:
    """A vertical Metal2 wire at x that joins the listed terminals."""

    x: float
    terminals: tuple[tuple[str, str], ...]
    pin: bool = False
    width: float = 0.2
    low: float | None = None
    high: float | None = None
    cuts: int = 1
    # Metal1 height that would carry the trunk's whole current sideways; each bar's run to the trunk grows
    # away from its device to the share of it that runs along the bar. None keeps the bar's own height.
    landing: float | None = None


@dataclass(frozen=True)
class Track:
    """A horizontal wire at y, on Metal1 or Metal3, that joins trunks given by their x."""

    y: float
    trunks: tuple[float, ...]
    layer: str = "Metal1"
    width: float = 0.23


@dataclass(frozen=True)
class Stack:
    """A via stack from Metal2 up to a capacitor plate, centred at x, y."""

    x: float
    y: float
    terminal: tuple[str, str]


@dataclass(frozen=True)
class Net:
    name: str
    trunks: tuple[Trunk, ...] = ()
    tracks: tuple[Track, ...] = ()
    rail: tuple[tuple[str, str], ...] = ()
    links: tuple[tuple[tuple[str, str], ...], ...] = ()
    # Metal1 height of each link, grown away from the devices; None keeps the terminals' own
    link_height: float | None = None
    # rail straps wider than their terminal, centred on it: ((device, port), width)
    strap_widths: tuple[tuple[tuple[str, str], float], ...] = ()
    stacks: tuple[Stack, ...] = ()


@dataclass
class Sticks:
    cell: str
    sites: int
    devices: tuple[Device, ...]
    nets: tuple[Net, ...]
    bias_strap: tuple[tuple[str, str, float], ...] = ()
    parameters: dict = field(default_factory=dict)


@dataclass(frozen=True)
class NetlistDevice:
    name: str
    model: str
    nodes: dict
    params: dict


def read_netlist(path: Path) -> tuple[str, list[str], dict[str, NetlistDevice]]:
    """The subcircuit of a netlist written by edrix.netlist."""
    path = Path(path)
    if not path.is_file():
        raise SticksError(f"{path}: no such netlist")

    cell, ports, devices = None, [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell, ports = words[1], words[2:]
        elif keyword == ".ends":
            break
        elif words[0][0] in "Xx" and cell:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = nodes.pop()
            if model not in MODEL_PORTS or len(nodes) != len(MODEL_PORTS[model]):
                raise SticksError(f"{path}:{number}: cannot read device {words[0]}")
            devices[words[0][1:]] = NetlistDevice(
                words[0][1:], model, dict(zip(MODEL_PORTS[model], nodes)), params
            )
        else:
            raise SticksError(f"{path}:{number}: cannot read '{line.strip()}'")
    if cell is None:
        raise SticksError(f"{path}: no .subckt")
    return cell, ports, devices


def parse_microns(value: str) -> float:
    match = re.fullmatch(r"([0-9.]+)([munpf]?)", value)
    if not match:
        raise SticksError(f"cannot read size {value!r}")
    scale = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}[match.group(2)]
    return float(match.group(1)) * scale


def check(sticks: Sticks, netlist: dict[str, NetlistDevice], ports: list[str]) -> None:
    """Refuse sticks that do not fit the netlist or the template."""
    nets = {node for device in netlist.values() for node in device.nodes.values()}

    placed = set()
    for device in sticks.devices:
        if device.name not in netlist:
            raise SticksError(f"{sticks.cell}: stick names unknown device {device.name}")
        if device.tier not in TIERS:
            raise SticksError(f"{sticks.cell}: {device.name} on unknown tier {device.tier}")
        if device.orientation not in ORIENTATIONS:
            raise SticksError(f"{sticks.cell}: {device.name} has orientation {device.orientation}")
        placed.add(device.name)
    missing = sorted(set(netlist) - placed)
    if missing:
        raise SticksError(f"{sticks.cell}: devices without a stick: {', '.join(missing)}")

    for net in sticks.nets:
        if net.name not in nets:
            raise SticksError(f"{sticks.cell}: net {net.name} is not in the netlist")
        for trunk in net.trunks:
            if not template.on_metal2_track(trunk.x):
                where = "pin" if trunk.pin else "trunk"
                raise SticksError(
                    f"{sticks.cell}: {where} {net.name} at x = {trunk.x} um is off the Metal2 track grid"
                )
            for terminal in trunk.terminals:
                check_terminal(sticks.cell, net.name, terminal, netlist)
        for track in net.tracks:
            if track.layer not in ("Metal1", "Metal3"):
                raise SticksError(f"{sticks.cell}: track {net.name} on {track.layer}, not Metal1 or Metal3")
            if not template.on_metal1_track(track.y):
                raise SticksError(
                    f"{sticks.cell}: track {net.name} at y = {track.y} um is off the Metal1 track grid"
                )
            known = {trunk.x for trunk in net.trunks}
            for x in track.trunks:
                if x not in known:
                    raise SticksError(f"{sticks.cell}: track {net.name} names no trunk at x = {x}")
        for terminal in net.rail:
            check_terminal(sticks.cell, net.name, terminal, netlist)
        for link in net.links:
            for terminal in link:
                check_terminal(sticks.cell, net.name, terminal, netlist)
        for stack in net.stacks:
            check_terminal(sticks.cell, net.name, stack.terminal, netlist)
            if not template.on_metal2_track(stack.x):
                raise SticksError(f"{sticks.cell}: stack {net.name} at x = {stack.x} um is off the Metal2 track grid")
        if net.name in ports and net.name not in ("VCC", "VEE", "VB"):
            if not any(trunk.pin for trunk in net.trunks):
                raise SticksError(f"{sticks.cell}: port {net.name} has no pin trunk")

    for device, terminal, x in sticks.bias_strap:
        check_terminal(sticks.cell, "VB", (device, terminal), netlist)
        if not template.on_metal2_track(x):
            raise SticksError(f"{sticks.cell}: bias strap at x = {x} um is off the Metal2 track grid")


def check_terminal(cell, net, terminal, netlist):
    device, port = terminal
    if device not in netlist:
        raise SticksError(f"{cell}: net {net} names unknown device {device}")
    node = netlist[device].nodes.get(port)
    if node is None:
        raise SticksError(f"{cell}: {device} has no terminal {port}")
    if node != net:
        raise SticksError(f"{cell}: {device}.{port} is on {node}, not on {net}")
