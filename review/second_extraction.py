"""cml_buf_1 extracted again by klayout-pex's 2.5D engine, and the delay bench run on both extractions."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from edrix import spice  # noqa: E402

CELL = "cml_buf_1"
PORTS = ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"]
REPORTED_NETS = ["Y", "Y_N", "A", "common"]
MAX_NGSPICE = 2


class ExtractionError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    parameters: dict
    value: float | None = None


@dataclass
class Cell:
    ports: list
    devices: list
    capacitors: list


# netlists

def read_text(path: Path) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from error


def subckt_lines(text: str, origin: str) -> tuple[list, list]:
    """Header words and body lines of .subckt cml_buf_1, continuation lines joined."""
    joined = [line for _, line in spice.logical_lines(text, origin, ExtractionError)]
    start = next((i for i, line in enumerate(joined) if re.match(rf"\.subckt\s+{CELL}\b", line, re.I)), None)
    if start is None:
        raise ExtractionError(f"{origin}: no .subckt {CELL}")
    end = next((i for i in range(start + 1, len(joined)) if re.match(r"\.ends\b", joined[i], re.I)), None)
    if end is None:
        raise ExtractionError(f"{origin}: .subckt {CELL} has no .ends")
    return joined[start].split()[2:], joined[start + 1:end]


def plain_net(net: str) -> str:
    # klayout-pex writes its unnamed nets as \$3, which ngspice would take literally
    return net.replace("\\$", "net_").replace("$", "net_")


def parse_cell(text: str, origin: str) -> Cell:
    ports, body = subckt_lines(text, origin)
    devices, capacitors = [], []
    for line in body:
        words = line.split()
        positional = [word for word in words if "=" not in word]
        parameters = {}
        for word in words[len(positional):]:
            key, equals, value = word.partition("=")
            if not equals or not key or not value:
                raise ExtractionError(f"{origin}: cannot read '{line[:80]}'")
            parameters[key.lower()] = value
        if words[len(positional):] and words[:len(positional)] != positional:
            raise ExtractionError(f"{origin}: cannot read '{line[:80]}'")
        kind = words[0][0].upper()
        if kind == "C" and len(positional) == 4:
            capacitors.append(Element(words[0], [plain_net(n) for n in positional[1:3]], "", parameters,
                                      spice.spice_number(positional[3], ExtractionError)))
        elif kind == "R" and len(positional) == 4 and re.fullmatch(spice.NUMBER + r"[a-z]*", positional[3].lower()):
            # Magic ties floating metal to ground through 1e15 ohm, which is no device
            if spice.spice_number(re.sub(r"(?<=\d)ohm$", "", positional[3].lower()), ExtractionError) < 1e9:
                raise ExtractionError(f"{origin}: plain resistor '{line[:80]}' is not a tie")
        elif kind in "XQR" and len(positional) >= 4:
            devices.append(Element(words[0], [plain_net(n) for n in positional[1:-1]], positional[-1].lower(),
                                   parameters))
        else:
            raise ExtractionError(f"{origin}: cannot read '{line[:80]}'")
    if sorted(ports) != sorted(PORTS):
        raise ExtractionError(f"{origin}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    return Cell(ports, devices, capacitors)


def name_devices(cell: Cell, origin: str) -> tuple[dict, dict]:
    """Project names of the devices and inner nets, found by topology."""
    transistors = [device for device in cell.devices if device.model == "npn13g2"]
    resistors = [device for device in cell.devices if device.model == "rppd"]
    if len(transistors) != 4 or len(resistors) != 3 or len(cell.devices) != 7:
        raise ExtractionError(f"{origin}: expected 4 npn13G2 and 3 rppd, found "
                              f"{', '.join(f'{d.name} {d.model}' for d in cell.devices) or 'none'}")

    def one(what, found):
        if len(found) != 1:
            raise ExtractionError(f"{origin}: expected one {what}, found {len(found)}")
        return found[0]

    switch = one("transistor with its base on A", [t for t in transistors if t.nodes[1] == "A"])
    switch_n = one("transistor with its base on A_N", [t for t in transistors if t.nodes[1] == "A_N"])
    tail = one("transistor with its base on VB", [t for t in transistors if t.nodes[1] == "VB"])
    level = one("diode-connected transistor", [t for t in transistors if t.nodes[0] == t.nodes[1]])
    if switch.nodes[2] != switch_n.nodes[2] or level.nodes[0] != switch.nodes[2] or level.nodes[2] != tail.nodes[0]:
        raise ExtractionError(f"{origin}: the pair, the level shift and the tail are not in series")
    nets = {switch.nodes[2]: "common", tail.nodes[0]: "tail", tail.nodes[2]: "degeneration"}

    load = one("resistor from VCC to Y", [r for r in resistors if set(r.nodes[:2]) == {"VCC", "Y"}])
    load_n = one("resistor from VCC to Y_N", [r for r in resistors if set(r.nodes[:2]) == {"VCC", "Y_N"}])
    degeneration = one("resistor from VEE to the tail emitter",
                       [r for r in resistors if set(r.nodes[:2]) == {"VEE", tail.nodes[2]}])
    names = {id(switch): "Xq_a", id(switch_n): "Xq_a_n", id(tail): "Xq_tail", id(level): "Xq_level",
             id(load): "Xr_load", id(load_n): "Xr_load_n", id(degeneration): "Xr_tail"}
    return names, nets


def device_key(device: Element, nets: dict) -> tuple:
    """Model, nodes and size of a device, for comparing two extractions."""
    nodes = tuple(nets.get(node, node).lower() for node in device.nodes)

    def number(name, default=None):
        value = device.parameters.get(name, default)
        if value is None:
            raise ExtractionError(f"{device.name} has no {name}")
        return spice.spice_number(value, ExtractionError)

    if device.model == "rppd":
        size = (round(number("w") * 1e9), round(number("l") * 1e9), int(number("b", "0")))
        nodes = (tuple(sorted(nodes[:2])), nodes[2])
    else:
        size = (int(number("nx")),)
    return device.model, nodes, size


def second_netlist(kpex: Cell, reference: Cell, origin: str) -> tuple[str, Cell]:
    """klayout-pex's cell in the project's ports and names, its devices checked against the reference."""
    names, nets = name_devices(kpex, origin)
    _, reference_nets = name_devices(reference, "reference extraction")
    ours = sorted(device_key(device, nets) for device in kpex.devices)
    theirs = sorted(device_key(device, reference_nets) for device in reference.devices)
    if ours != theirs:
        raise ExtractionError(f"{origin}: devices differ from the reference extraction:\n  {ours}\n  {theirs}")

    lines = [f"* {CELL}, extracted by klayout-pex (2.5D), devices as in the reference extraction",
             f".subckt {CELL} {' '.join(PORTS)}"]
    for device in kpex.devices:
        nodes = " ".join(nets.get(node, node) for node in device.nodes)
        if device.model == "rppd":
            lines.append(f"{names[id(device)]} {nodes} rppd w={device.parameters['w']} l={device.parameters['l']} "
                         f"b={device.parameters.get('b', '0')}")
        else:
            lines.append(f"{names[id(device)]} {nodes} npn13g2 nx={device.parameters['nx']}")
    renamed = []
    for index, capacitor in enumerate(kpex.capacitors):
        first, second = (nets.get(node, node) for node in capacitor.nodes)
        lines.append(f"Cw{index} {first} {second} {capacitor.value:.6g}")
        renamed.append(Element(f"Cw{index}", [first, second], "", {}, capacitor.value))
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n", Cell(PORTS, kpex.devices, renamed)


def wiring(cell: Cell, net: str) -> float:
    """Every capacitor on a net, whatever the other side."""
    return sum(c.value for c in cell.capacitors if net.lower() in (n.lower() for n in c.nodes) and
               c.nodes[0].lower() != c.nodes[1].lower())


def replace_cell(cells_text: str, netlist: str) -> str:
    pattern = re.compile(rf"^\s*\.subckt\s+{CELL}\b.*?^\s*\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if len(pattern.findall(cells_text)) != 1:
        raise ExtractionError(f"expected one .subckt {CELL} in the run's cells.spice")
    return pattern.sub(lambda _: netlist, cells_text)


# runs

def delays(log: str, origin: str) -> dict:
    """Rise and fall delay from a delay bench's output."""
    if errors := spice.error_lines(log):
        raise ExtractionError(f"{origin}: ngspice reported an error: {errors[0][:120]}")
    figures = spice.read_figures(log, {"rise_delay_ps": 1, "fall_delay_ps": 1}, origin, ExtractionError)
    return {"rise": figures["rise_delay_ps"][0], "fall": figures["fall_delay_ps"][0]}


def worst(figures: dict) -> tuple[str, float]:
    edge = max(figures, key=lambda name: figures[name])
    return edge, figures[edge]


def run_deck(folder: Path, deck: str, cells: str) -> dict:
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "cells.spice").write_text(cells)
    output, returncode = spice.run_batch(folder, "run", deck, error=ExtractionError)
    if returncode != 0:
        raise ExtractionError(f"ngspice failed in {folder}, see run.log")
    return delays(output, str(folder / "run.log"))


def extract(kpex: Path, gds: Path, schematic: Path, out: Path) -> Path:
    run = out / "run"
    command = [str(kpex.absolute()), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds.resolve()),
               "--schematic", str(schematic.resolve()), "--cell", CELL, "--2.5D", "--threads", "1",
               "--out-dir", str(run.resolve())]
    try:
        done = subprocess.run(command, cwd=out, capture_output=True, text=True)
    except OSError as error:
        raise ExtractionError(f"klayout-pex did not run: {error}") from error
    (out / "kpex.log").write_text(done.stdout + done.stderr)
    netlist = run / f"{CELL}__{CELL}" / f"{CELL}_k25d_pex_netlist.spice"
    if done.returncode != 0 or not netlist.exists():
        raise ExtractionError(f"klayout-pex failed (exit {done.returncode}), see {out / 'kpex.log'}")
    return netlist


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kpex", type=Path, help="kpex executable; leave out to reuse --kpex-netlist")
    parser.add_argument("--kpex-netlist", type=Path)
    parser.add_argument("--gds", type=Path, default=Path("build/gds/cml_buf_1.gds"))
    parser.add_argument("--schematic", type=Path, default=Path("netlist/cml_buf_1.spice"))
    parser.add_argument("--runs", type=Path, required=True, help="signoff's delay runs, one folder per corner")
    parser.add_argument("--out", type=Path, default=Path("build/pex"))
    args = parser.parse_args(argv)

    try:
        if "PDK_ROOT" not in os.environ:
            raise ExtractionError("PDK_ROOT is not set")
        args.out.mkdir(parents=True, exist_ok=True)
        if args.kpex:
            kpex_netlist = extract(args.kpex, args.gds, args.schematic, args.out)
        elif args.kpex_netlist:
            kpex_netlist = args.kpex_netlist
        else:
            raise ExtractionError("give --kpex or --kpex-netlist")

        corners = sorted(folder for folder in args.runs.iterdir() if (folder / "run.sp").exists()) \
            if args.runs.is_dir() else []
        if not corners:
            raise ExtractionError(f"no run.sp under {args.runs}; run the delay bench with signoff first")
        runs = {}
        for folder in corners:
            deck = read_text(folder / "run.sp")
            if not deck.startswith("* run at "):
                raise ExtractionError(f"{folder / 'run.sp'} does not start with signoff's '* run at' line")
            runs[folder.name] = (deck, read_text(folder / "cells.spice"))

        first_cells = next(iter(runs.values()))[1]
        reference = parse_cell(first_cells, f"{corners[0] / 'cells.spice'}")
        second_text, second = second_netlist(parse_cell(read_text(kpex_netlist), str(kpex_netlist)), reference,
                                             str(kpex_netlist))
        (args.out / f"{CELL}.spice").write_text(second_text)

        jobs = {}
        with ThreadPoolExecutor(max_workers=MAX_NGSPICE) as pool:
            for corner, (deck, cells) in runs.items():
                jobs[(corner, "signoff")] = pool.submit(run_deck, args.out / "delay" / "signoff" / corner, deck, cells)
                jobs[(corner, "kpex")] = pool.submit(run_deck, args.out / "delay" / "kpex" / corner, deck,
                                                     replace_cell(cells, second_text))
            results = {key: job.result() for key, job in jobs.items()}
    except ExtractionError as error:
        print(f"second_extraction: {error}", file=sys.stderr)
        return 1

    print(f"wiring capacitance, fF: signoff's extraction against klayout-pex 2.5D ({args.out / (CELL + '.spice')})")
    print("| net | signoff | klayout-pex | difference |")
    print("|---|---|---|---|")
    for net in REPORTED_NETS:
        first, other = wiring(reference, net) * 1e15, wiring(second, net) * 1e15
        print(f"| {net} | {first:.3f} | {other:.3f} | {100 * (other - first) / first:+.1f} % |")
    print()
    print("delay, ps, 50 % to 50 % of each node's own swing")
    print("| corner | edge | signoff | klayout-pex | difference |")
    print("|---|---|---|---|---|")
    for corner in runs:
        first, other = results[(corner, "signoff")], results[(corner, "kpex")]
        for edge in ("rise", "fall"):
            print(f"| {corner} | {edge} | {first[edge]:.3f} | {other[edge]:.3f} | "
                  f"{100 * (other[edge] - first[edge]) / first[edge]:+.1f} % |")
        print(f"| {corner} | worst | {worst(first)[1]:.3f} ({worst(first)[0]}) | "
              f"{worst(other)[1]:.3f} ({worst(other)[0]}) | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
