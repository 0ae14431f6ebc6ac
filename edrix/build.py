"""Build the views of every cell: python -m edrix.build netlist|gds|lef [CELL ...]."""
import argparse
import importlib
import sys
from pathlib import Path

from . import template

CELLS = ("cml_buf_1", "cml_ef_1", "cml_term_100", "cml_dff_1", "cml_bias")


def cell_module(name: str):
    return importlib.import_module(f"edrix.cells.{name}")


def module_of(name: str):
    return getattr(cell_module(name), name)


def build_netlist(name: str, folder: Path) -> Path:
    from .netlist import write

    return write(module_of(name), f"edrix/cells/{name}.py", folder)


def build_gds(name: str, netlist_folder: Path, folder: Path) -> Path:
    from .layout import build

    sticks = cell_module(name).sticks
    return build(sticks, netlist_folder / f"{name}.spice", folder / f"{name}.gds")


def build_lef(name: str, gds_folder: Path, folder: Path) -> Path:
    from .lef import write_cell_lef, write_site_lef

    folder.mkdir(parents=True, exist_ok=True)
    write_site_lef(folder / f"{template.SITE_NAME}.lef")
    ports = [port.name for port in module_of(name).ports.values()]
    pins = {port: (template.pin_direction(name, port), template.pin_use(port)) for port in ports}
    path = folder / f"{name}.lef"
    write_cell_lef(gds_folder / f"{name}.gds", name, pins, path)
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m edrix.build")
    parser.add_argument("view", choices=("netlist", "gds", "lef"))
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--netlist", default="netlist", type=Path)
    parser.add_argument("--gds", default="build/gds", type=Path)
    parser.add_argument("--lef", default="lef", type=Path)
    args = parser.parse_intermixed_args(argv)

    try:
        for name in args.cells:
            if args.view == "netlist":
                path = build_netlist(name, args.netlist)
            elif args.view == "gds":
                path = build_gds(name, args.netlist, args.gds)
            else:
                path = build_lef(name, args.gds, args.lef)
            print(f"{args.view}: {path}")
    except Exception as error:  # noqa: BLE001  every refusal stops the build with its message
        print(f"edrix.build {args.view}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
