#!/usr/bin/env python3
"""Write a Verilog model of each cell from our Liberty, delays from one table point."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import libertyread  # noqa: E402
from logic import Expression, LogicError  # noqa: E402

# Specify delays are the Liberty tables at this point: input slew 0.0531329 ns and
# load 0.0035653 pF on the kit's inv_1 grid, about a fanout of two kit inputs.
POINT = (2, 2)
UDP_LEVEL = {"L": "0", "H": "1", "-": "?"}


def expression_verilog(text):
    tree = Expression(text).tree

    def emit(node):
        kind = node[0]
        if kind == "name":
            return node[1]
        if kind == "!":
            return f"!{emit(node[1])}"
        operator = {"&": "&", "|": "|", "^": "^"}[kind]
        return f"({emit(node[1])} {operator} {emit(node[2])})"
    return emit(tree)


def point_value(group, kind):
    found = group.find(kind)
    if len(found) != 1:
        return None
    _, _, values = libertyread.table(found[0])
    i, j = POINT
    return values[i][j]


def specify_lines(output):
    # A clear and the plain arc of its release can share a pin and a condition; they give
    # one path.
    paths = {}
    for timing in output.find("timing"):
        pin = timing.attributes["related_pin"]
        rise = point_value(timing, "cell_rise")
        fall = point_value(timing, "cell_fall")
        if rise is None and fall is None:
            raise libertyread.LibertyError(f"timing from {pin} has no delay table")
        delays = paths.setdefault((pin, timing.attributes.get("when")), {})
        for edge, value in (("rise", rise), ("fall", fall)):
            if value is not None:
                if edge in delays:
                    raise libertyread.LibertyError(f"two {edge} delays from {pin}")
                delays[edge] = value
    lines = []
    for (pin, condition), delays in paths.items():
        # an arc that only rises (or only falls) under its condition repeats that delay
        rise = delays.get("rise", delays.get("fall"))
        fall = delays.get("fall", delays.get("rise"))
        path = f"({pin} => {output.name})"
        prefix = f"if ({expression_verilog(condition)}) " if condition else ""
        lines.append(f"        {prefix}{path} = ({rise:.7f}, {fall:.7f});")
    return lines


def udp_lines(name, cell, inputs, output):
    table = cell.one("statetable")
    table_inputs = table.names[0].split()
    node = table.names[1]
    if sorted(table_inputs) != sorted(inputs):
        raise libertyread.LibertyError(f"{cell.name}: statetable inputs differ from its pins")
    rows = []
    for row in table.attributes["table"].split(","):
        fields = [field.split() for field in row.split(":")]
        values = dict(zip(table_inputs, fields[0]))
        current = UDP_LEVEL[fields[1][0]]
        following = {"L": "0", "H": "1", "N": "-"}[fields[2][0]]
        levels = " ".join(UDP_LEVEL[values[pin]] for pin in inputs)
        rows.append(f"        {levels} : {current} : {following} ;")
    return [f"primitive {name} ({node}, {', '.join(inputs)});",
            f"    output {node};",
            f"    input {', '.join(inputs)};",
            f"    reg {node};",
            "    table",
            f"    // {' '.join(inputs)} : {node} : {node}+",
            *rows,
            "    endtable",
            "endprimitive"]


def module_text(cell, library_name):
    inputs = [pin.name for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise libertyread.LibertyError(f"{cell.name}: one output pin expected")
    output = outputs[0]
    lines = [f"// {cell.name}: written by char/verilog.py from {library_name}. Do not edit.",
             "`timescale 1ns / 1ps", ""]
    body = []
    if "state_function" in output.attributes:
        udp = f"{cell.name}_udp"
        lines += udp_lines(udp, cell, inputs, output.name) + [""]
        node = cell.one("statetable").names[1]
        body += [f"    wire {node};",
                 f"    {udp} state ({node}, {', '.join(inputs)});",
                 f"    assign {output.name} = {expression_verilog(output.attributes['state_function'])};"]
    else:
        body.append(f"    assign {output.name} = {expression_verilog(output.attributes['function'])};")
    lines += ["`celldefine",
              f"module {cell.name} ({output.name}, {', '.join(inputs)});",
              f"    output {output.name};",
              f"    input {', '.join(inputs)};",
              "    supply1 VPWR;",
              "    supply0 VGND;",
              "    supply1 VPB;",
              "    supply0 VNB;",
              *body,
              "    specify",
              *specify_lines(output),
              "    endspecify",
              "endmodule",
              "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write_verilog(liberty, out_dir):
    library = libertyread.read(liberty)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell in library.find("cell"):
        text = module_text(cell, Path(liberty).name)
        target = out_dir / f"{cell.name}.v"
        partial = target.with_suffix(".partial")
        partial.write_text(text)
        partial.replace(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        write_verilog(arguments.lib, arguments.out)
    except (libertyread.LibertyError, LogicError, KeyError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
