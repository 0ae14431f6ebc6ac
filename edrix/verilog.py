"""Verilog models of the library's cells, with specify delays read from a Liberty file."""
import argparse
import sys
from pathlib import Path

from edrix import nldm, template

FUNCTIONS = {
    "cml_buf_1": ["assign Y = A;", "assign Y_N = ~A;"],
    "cml_ef_1": ["assign Y = A;", "assign Y_N = ~A;"],
    "cml_dff_1": ["reg stored;", "", "always @(posedge CK) stored <= D;", "assign Q = stored;", "assign Q_N = ~stored;"],
}
# flip-flops: clock, data, and each output's sense to the data
CLOCKED = {"cml_dff_1": ("CK", "D", {"Q": "+", "Q_N": "-"})}
# the load that a cell's outputs meet in use, where it is not one of its own inputs
LIKE_LOADS = {"cml_ef_1": ("one clock pair", template.CLOCK_PAIR_PF * 1e-12)}
PORT_ORDER = ("A", "A_N", "B", "B_N", "D", "D_N", "CK", "CK_N", "Y", "Y_N", "Q", "Q_N")


def model(library: nldm.Library, cell_name: str, source: str) -> str:
    """The cell's function and its delays at the middle input transition and one like load."""
    if cell_name not in FUNCTIONS:
        raise nldm.LibertyError(f"{cell_name} has no Verilog function")
    cell = library.cell(cell_name)
    pins = cell.group.children("pin")
    inputs = [pin.name for pin in pins if pin.attributes.get("direction") == "input" and pin.name != "VB"]
    outputs = cell.outputs()
    if not inputs or not outputs:
        raise nldm.LibertyError(f"{cell_name} has {len(inputs)} logic inputs and {len(outputs)} outputs")

    clocked = CLOCKED.get(cell_name)
    like_input = clocked[1] if clocked else inputs[0]
    load_name, like_load = LIKE_LOADS.get(cell_name, (f"one {like_input} input", cell.capacitance(like_input)))
    arcs = []
    transitions = set()
    for pin in outputs:
        for timing in cell.pin(pin).children("timing"):
            related = timing.attributes.get("related_pin")
            table = cell.table(timing, "cell_rise", library.time, f"{cell_name} {related} to {pin}")
            transition = table.slews[len(table.slews) // 2]
            transitions.add(transition)
            rise = cell.delay(pin, related, "rise", transition, like_load) * 1e12
            fall = cell.delay(pin, related, "fall", transition, like_load) * 1e12
            if clocked:
                arcs.append(f"    (posedge {related} => ({pin} {clocked[2][pin]}: {clocked[1]})) = ({rise:.2f}, {fall:.2f});")
            else:
                arcs.append(f"    ({related} => {pin}) = ({rise:.2f}, {fall:.2f});")
    if len(transitions) != 1:
        raise nldm.LibertyError(f"{cell_name}: the arcs have different transition indices")
    if clocked:
        clock, data, _ = clocked
        for edge, word in (("rise", "posedge"), ("fall", "negedge")):
            setup = cell.constraint(data, clock, "setup", edge) * 1e12
            hold = cell.constraint(data, clock, "hold", edge) * 1e12
            arcs.append(f"    $setuphold(posedge {clock}, {word} {data}, {setup:.2f}, {hold:.2f});")
        arcs.append(f"    $width(posedge {clock}, {cell.pulse_width(clock, 'high') * 1e12:.2f});")
        arcs.append(f"    $width(negedge {clock}, {cell.pulse_width(clock, 'low') * 1e12:.2f});")

    ports = [port for port in PORT_ORDER if port in inputs + outputs] + ["VB", "VCC", "VEE"]
    lines = [f"// {cell_name}: written by python -m edrix.verilog from {source}, delays at a",
             f"// {transition * 1e12:g} ps input transition and {like_load * 1e15:.2f} fF ({load_name}) per output",
             *(["// setup, hold and pulse widths at the middle transition of data and clock"] if clocked else []),
             "`timescale 1ps/1fs",
             f"module {cell_name} ({', '.join(ports)});",
             f"  input {', '.join(inputs)};",
             f"  output {', '.join(outputs)};",
             "  input VB;",
             "  inout VCC, VEE;",
             "",
             *[f"  {line}" if line else "" for line in FUNCTIONS[cell_name]],
             "",
             "  specify",
             *arcs,
             "  endspecify",
             "endmodule"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m edrix.verilog")
    parser.add_argument("lib", type=Path)
    parser.add_argument("folder", type=Path)
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        library = nldm.read(arguments.lib)
        arguments.folder.mkdir(parents=True, exist_ok=True)
        for name in arguments.cells:
            path = arguments.folder / f"{name}.v"
            path.write_text(model(library, name, f"lib/{arguments.lib.name}"))
            print(f"verilog: {path}")
    except nldm.LibertyError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
