"""Dry placement of cml_dff_1's devices on the template, without wires."""
import sys
from pathlib import Path

import hdl21 as h

from . import template
from .layout import Drawing
from .netlist import npn13g2, rppd, write
from .sticks import Device, Sticks

PITCH_NX2 = 8.15
LATCH_WIDTH = 33.6


def latch_devices(prefix: str) -> dict:
    """One series-gated latch: data and hold pairs on a clock pair, tail and loads."""
    return {
        f"{prefix}_q_data": npn13g2(2),
        f"{prefix}_q_data_n": npn13g2(2),
        f"{prefix}_q_hold": npn13g2(2),
        f"{prefix}_q_hold_n": npn13g2(2),
        f"{prefix}_q_clock": npn13g2(2),
        f"{prefix}_q_clock_n": npn13g2(2),
        f"{prefix}_q_tail": npn13g2(2),
        f"{prefix}_r_tail": rppd(2.0, 2.05),
        f"{prefix}_r_load": rppd(2.0, 2.67),
        f"{prefix}_r_load_n": rppd(2.0, 2.67),
    }


def dff_module():
    module = h.Module(name="cml_dff_1")
    module.VCC = h.Inout()
    module.VEE = h.Inout()
    for prefix in ("master", "slave"):
        for name, device in latch_devices(prefix).items():
            if name.split("_")[1] == "q":
                connections = dict(c=module.VCC, b=module.VEE, e=module.VEE, bn=module.VEE)
            else:
                connections = dict(p=module.VCC, n=module.VEE, b=module.VEE)
            setattr(module, name, device(**connections))
    return module


def dff_sticks() -> Sticks:
    devices = []
    for index, prefix in enumerate(("master", "slave")):
        left = 0.48 + index * LATCH_WIDTH
        upper = ("q_data", "q_data_n", "q_hold", "q_hold_n")
        lower = ("q_clock", "q_clock_n", "q_tail")
        for column, name in enumerate(upper):
            devices.append(Device(f"{prefix}_{name}", "hbt1", round(left + column * PITCH_NX2, 3)))
        for column, name in enumerate(lower):
            devices.append(Device(f"{prefix}_{name}", "hbt0", round(left + column * PITCH_NX2, 3)))
        devices.append(Device(f"{prefix}_r_tail", "hbt0", round(left + 3 * PITCH_NX2 + 0.71, 3), y=1.7))
        devices.append(Device(f"{prefix}_r_load", "res", round(left + 3.0, 3)))
        devices.append(Device(f"{prefix}_r_load_n", "res", round(left + 11.2, 3)))
    sites = template.sites_for(2 * LATCH_WIDTH + 0.48)
    return Sticks(cell="cml_dff_1", sites=sites, devices=tuple(devices), nets=())


def main(folder: str = "build/dryplace") -> int:
    folder = Path(folder)
    netlist = write(dff_module(), "edrix/dryplace.py", folder)
    drawing = Drawing(dff_sticks(), netlist)
    drawing.place_devices()
    drawing.rails()
    drawing.substrate_ties()

    top = drawing.top.dbbox()
    inside = top.bottom >= -template.RAIL_BAND / 2 and top.top <= template.ROW_HEIGHT + template.RAIL_BAND / 2
    path = folder / "cml_dff_1.gds"
    drawing.layout.write(str(path))
    print(f"cml_dff_1 devices: {len(drawing.sticks.devices)}, cell {drawing.width:.2f} x {template.ROW_HEIGHT} um")
    print(f"placed box {top}, inside the row: {inside}")
    print(f"layout: {path}")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
