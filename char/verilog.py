#!/usr/bin/env python3
"""Write a Verilog model of each cell from our Liberty, delays from one table point, and the
powered black boxes."""

import argparse
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import libertyread  # noqa: E402
from logic import Expression, LogicError, Statetable  # noqa: E402

# Specify delays are the Liberty tables at this point: input slew 0.0531329 ns and
# load 0.0035653 pF on the kit's inv_1 grid, about a fanout of two kit inputs.
POINT = (2, 2)
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")
BLACKBOX = "ovtempo__blackbox_pp.v"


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
    slowest = {}
    for (pin, condition), delays in paths.items():
        # an arc that only rises (or only falls) under its condition repeats that delay
        rise = delays.get("rise", delays.get("fall"))
        fall = delays.get("fall", delays.get("rise"))
        path = f"({pin} => {output.name})"
        prefix = f"if ({expression_verilog(condition)}) " if condition else ""
        lines.append(f"        {prefix}{path} = ({rise:.7f}, {fall:.7f});")
        if condition:
            old = slowest.get(pin, (rise, fall))
            slowest[pin] = (max(old[0], rise), max(old[1], fall))

    # A simulator takes no conditional path while its condition is x, and the output then
    # moves at once. The slowest arc of the pin stands for those cases.
    unconditional = {pin for pin, condition in paths if not condition}
    for pin, (rise, fall) in slowest.items():
        if pin not in unconditional:
            lines.append(f"        ifnone ({pin} => {output.name}) = ({rise:.7f}, {fall:.7f});")
    return lines


def statetable_of(cell):
    table = cell.one("statetable")
    rows = table.attributes["table"].split(",")
    return Statetable(table.names[0], table.names[1], rows)


def ternary_next(table, values, state):
    """Next state with 'x' inputs or state: the one value every 0/1 reading gives, else x."""
    unknown = [name for name, value in values.items() if value == "x"]
    states = (0, 1) if state == "x" else (int(state),)
    outcomes = set()
    for bits in itertools.product((0, 1), repeat=len(unknown)):
        vector = {name: int(value) for name, value in values.items() if value != "x"}
        vector.update(zip(unknown, bits))
        outcomes.update(table.next_state(vector, held) for held in states)
    return str(outcomes.pop()) if len(outcomes) == 1 else "x"


def udp_table(table, inputs):
    """Rows of a sequential UDP, as (input fields, state field, next state).

    Every combination of 0, 1 and x on the inputs and the held state whose next state is
    known gets a row, so that an x the cell would not see holds the node. Points are
    merged into ? (0, 1 or x) and b (0 or 1) where the next state allows; the UDP gives x
    for any combination left out."""
    positions = len(inputs) + 1
    truth = {}
    for point in itertools.product("01x", repeat=positions):
        truth[point] = ternary_next(table, dict(zip(inputs, point[:-1])), point[-1])

    def points(cube):
        return itertools.product(*cube)

    # fully known vectors first, so that the Liberty rows come out first
    order = sorted((point for point, value in truth.items() if value != "x"),
                   key=lambda point: (point[:-1].count("x"), point[-1] == "x", point))
    rows, covered = [], set()
    for point in order:
        if point in covered:
            continue
        value = truth[point]
        cube = [(level,) for level in point]
        for position in reversed(range(positions)):
            for wider in (("0", "1", "x"), ("0", "1")):
                if point[position] not in wider:
                    continue
                trial = cube[:position] + [wider] + cube[position + 1:]
                if all(truth[other] == value for other in points(trial)):
                    cube = trial
                    break
        covered.update(points(cube))
        rows.append((cube, value))

    # a row whose every point another row also gives is dropped
    kept = list(rows)
    for row in rows:
        others = set().union(*(set(points(other[0])) for other in kept if other is not row))
        if set(points(row[0])) <= others:
            kept.remove(row)
    # rows that set the node whatever it held come first, then the rows that hold it
    symbol = {("0",): "0", ("1",): "1", ("x",): "x", ("0", "1", "x"): "?", ("0", "1"): "b"}
    kept.sort(key=lambda row: len(row[0][-1]) != 3)
    return [([symbol[field] for field in cube[:-1]], symbol[cube[-1]], value)
            for cube, value in kept]


def udp_lines(name, cell, inputs):
    table = statetable_of(cell)
    node = table.node
    if sorted(table.inputs) != sorted(inputs):
        raise libertyread.LibertyError(f"{cell.name}: statetable inputs differ from its pins")
    rows = [f"        {' '.join(fields)} : {state} : {value} ;"
            for fields, state, value in udp_table(table, inputs)]
    return [f"primitive {name} ({node}, {', '.join(inputs)});",
            f"    output {node};",
            f"    input {', '.join(inputs)};",
            f"    reg {node};",
            "    table",
            f"    // {' '.join(inputs)} : {node} : {node}+",
            *rows,
            "    endtable",
            "endprimitive"]


def signal_pins(cell):
    inputs = [pin.name for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise libertyread.LibertyError(f"{cell.name}: one output pin expected")
    return inputs, outputs[0]


def module_text(cell, library_name):
    inputs, output = signal_pins(cell)
    lines = [f"// {cell.name}: written by char/verilog.py from {library_name}. Do not edit.",
             "`timescale 1ns / 1ps", "`default_nettype none", ""]
    body = []
    if "state_function" in output.attributes:
        udp = f"{cell.name}_udp"
        lines += udp_lines(udp, cell, inputs) + [""]
        node = cell.one("statetable").names[1]
        body += [f"    wire {node};",
                 f"    {udp} state ({node}, {', '.join(inputs)});"]
        value = expression_verilog(output.attributes["state_function"])
    else:
        value = expression_verilog(output.attributes["function"])

    # as the kit's models: an output is x unless VPWR is 1 and VGND is 0
    ports = ",\n".join(f"    {name}" for name in [output.name, *inputs])
    lines += ["`celldefine",
              f"module {cell.name} (",
              ports,
              "`ifdef USE_POWER_PINS",
              "    ,",
              ",\n".join(f"    {name}" for name in POWER_PINS),
              "`endif",
              ");",
              f"    output {output.name};",
              f"    input {', '.join(inputs)};",
              "`ifdef USE_POWER_PINS",
              f"    input {', '.join(POWER_PINS)};",
              "`else",
              "    supply1 VPWR;",
              "    supply0 VGND;",
              "    supply1 VPB;",
              "    supply0 VNB;",
              "`endif",
              *body,
              "`ifdef USE_POWER_PINS",
              f"    assign {output.name} = (VPWR === 1'b1 && VGND === 1'b0) ? {value} : 1'bx;",
              "`else",
              f"    assign {output.name} = {value};",
              "`endif",
              "    specify",
              *specify_lines(output),
              "    endspecify",
              "endmodule",
              "`endcelldefine",
              "`default_nettype wire"]
    return "\n".join(lines) + "\n"


def blackbox_text(cells, library_name):
    lines = [f"// ovtempo cells with power pins, black boxes: written by char/verilog.py from "
             f"{library_name}. Do not edit.",
             "`timescale 1ns / 1ps", "`default_nettype none"]
    for cell in cells:
        inputs, output = signal_pins(cell)
        pins = [output.name, *inputs, *POWER_PINS]
        lines += ["",
                  "(* blackbox *)",
                  f"module {cell.name} (",
                  ",\n".join(f"    {name}" for name in pins),
                  ");",
                  f"    output {output.name};",
                  *(f"    input {name};" for name in inputs + list(POWER_PINS)),
                  "endmodule"]
    lines.append("`default_nettype wire")
    return "\n".join(lines) + "\n"


def write_text(target, text):
    partial = target.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(target)


def write_verilog(liberty, out_dir):
    library = libertyread.read(liberty)
    out_dir = Path(out_dir)
    (out_dir / "blackbox").mkdir(parents=True, exist_ok=True)
    cells = library.find("cell")
    for cell in cells:
        write_text(out_dir / f"{cell.name}.v", module_text(cell, Path(liberty).name))
    write_text(out_dir / "blackbox" / BLACKBOX, blackbox_text(cells, Path(liberty).name))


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
