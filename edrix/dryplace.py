"""Dry placement of cml_dff_1's devices on the template, without wires."""
import sys
from pathlib import Path

import hdl21 as h

from . import template
from .cells.cml_buf_1 import LOAD_L, LOAD_W, TAIL_L, TAIL_W
from .layout import Drawing
from .netlist import npn13g2, rppd, write
from .sticks import Device, Net, Sticks

NX = 1
HBT_WIDTH = 6.7
RPPD_OVERHANG = 0.2

# At 6.3 um the substrate rings of neighbouring PCells just merge, as in cml_buf_1.
PITCH = 6.3

# pSD stays 0.16 um inside the cell, like the ptap strip, so abutted cells keep 0.31 um.
EDGE = 0.16
RESISTOR_GAP = 0.31

UPPER = ("q_data", "q_data_n", "q_hold", "q_hold_n")
LOWER = ("q_clock", "q_clock_n", "q_tail")

# The buffer's r_tail is too tall to sit under the upper tier, so the latch folds it in two.
TAIL_SEGMENTS = ("r_tail_1", "r_tail_2")


def latch_devices(prefix: str) -> dict:
    """One series-gated latch: data and hold pairs on a clock pair, tail and loads."""
    devices = {f"{prefix}_{name}": npn13g2(NX) for name in UPPER + LOWER}
    for segment in TAIL_SEGMENTS:
        devices[f"{prefix}_{segment}"] = rppd(TAIL_W, round(TAIL_L / 2, 2))
    devices[f"{prefix}_r_load"] = rppd(LOAD_W, LOAD_L)
    devices[f"{prefix}_r_load_n"] = rppd(LOAD_W, LOAD_L)
    return devices


def dff_module():
    module = h.Module(name="cml_dff_1")
    module.VCC = h.Inout()
    module.VEE = h.Inout()
    for prefix in ("master", "slave"):
        for name, device in latch_devices(prefix).items():
            if name.split("_")[1] == "q":
                connections = dict(c=module.VCC, b=module.VEE, e=module.VEE, bn=module.VEE)
            else:
                connections = dict(p=module.VEE, n=module.VCC, b=module.VEE)
            setattr(module, name, device(**connections))
    return module


def tail_resistor_left(left: float, segment: int = 0) -> float:
    return left + (len(LOWER) - 1) * PITCH + HBT_WIDTH + RESISTOR_GAP + segment * (TAIL_W + 2 * RPPD_OVERHANG + RESISTOR_GAP)


def latch_width() -> float:
    upper = len(UPPER) * PITCH
    lower = tail_resistor_left(0, len(TAIL_SEGMENTS))
    return max(upper, lower)


def nearest_metal2_track(x: float) -> float:
    return template.metal2_track(round((x - template.METAL2_OFFSET) / template.METAL2_PITCH))


def dff_sticks() -> Sticks:
    last = max((len(UPPER) - 1) * PITCH + HBT_WIDTH, tail_resistor_left(0, len(TAIL_SEGMENTS)) - RESISTOR_GAP)
    span = latch_width() + last
    sites = template.sites_for(span + 2 * EDGE)
    margin = (sites * template.SITE_WIDTH - span) / 2

    devices = []
    for index, prefix in enumerate(("master", "slave")):
        left = margin + index * latch_width()
        for column, name in enumerate(UPPER):
            devices.append(Device(f"{prefix}_{name}", "hbt1", round(left + column * PITCH, 3)))
        for column, name in enumerate(LOWER):
            devices.append(Device(f"{prefix}_{name}", "hbt0", round(left + column * PITCH, 3)))
        for segment, name in enumerate(TAIL_SEGMENTS):
            devices.append(Device(f"{prefix}_{name}", "hbt0", round(tail_resistor_left(left, segment), 3), y=1.7))

        # loads centred on a Metal2 track over the data pair's collectors
        for column, name in enumerate(("r_load", "r_load_n")):
            collector = left + column * PITCH + HBT_WIDTH / 2
            body = nearest_metal2_track(collector) - LOAD_W / 2
            devices.append(Device(f"{prefix}_{name}", "res", round(body - RPPD_OVERHANG, 3)))

    loads = tuple((f"{prefix}_{name}", "n") for prefix in ("master", "slave") for name in ("r_load", "r_load_n"))
    return Sticks(cell="cml_dff_1", sites=sites, devices=tuple(devices), nets=(Net("VCC", rail=loads),))


def main(folder: str = "build/dryplace") -> int:
    folder = Path(folder)
    netlist = write(dff_module(), "edrix/dryplace.py", folder)
    drawing = Drawing(dff_sticks(), netlist)
    drawing.place_devices()
    drawing.rails()
    drawing.substrate_ties()
    for net in drawing.sticks.nets:
        for key in net.rail:
            drawing.draw_rail_strap(net, key)

    top = drawing.top.dbbox()
    inside = top.bottom >= -template.RAIL_BAND / 2 and top.top <= template.ROW_HEIGHT + template.RAIL_BAND / 2
    path = folder / "cml_dff_1.gds"
    drawing.layout.write(str(path))
    print(f"cml_dff_1 devices: {len(drawing.sticks.devices)}, Nx = {NX}, "
          f"cell {drawing.sticks.sites} sites, {drawing.width:.2f} x {template.ROW_HEIGHT} um")
    print(f"placed box {top}, inside the row: {inside}")
    print(f"layout: {path}")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
