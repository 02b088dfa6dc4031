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


def statetable_rows(cell):
    """The statetable of a cell as its inputs, its nodes and rows of (levels, current, next)."""
    group = cell.one("statetable")
    if len(group.names) != 2:
        raise libertyread.LibertyError(f"{cell.name}: statetable needs inputs and nodes")
    inputs, nodes = group.names[0].split(), group.names[1].split()
    rows = []
    for text in group.attributes["table"].split(","):
        fields = [field.split() for field in text.split(":")]
        if [len(field) for field in fields] != [len(inputs), len(nodes), len(nodes)]:
            raise libertyread.LibertyError(
                f"{cell.name}: statetable row '{text.strip()}' does not fit {inputs} and {nodes}")
        if set(fields[0] + fields[1]) - {"L", "H", "-"} or set(fields[2]) - {"L", "H", "N"}:
            raise libertyread.LibertyError(
                f"{cell.name}: statetable row '{text.strip()}' has a level other than L, H, - or N")
        rows.append(fields)
    return inputs, nodes, rows


def node_tables(cell, pins):
    """One single-node statetable for each node of the cell, over the pins it depends on.

    A pin belongs to a node when flipping it changes the node's next state for some 0/1
    levels of the other pins and nodes. A node that depends on another node is refused: its
    UDP would see that node's new value where the statetable means the held one."""
    inputs, nodes, rows = statetable_rows(cell)
    outside = [name for name in inputs if name not in pins]
    if outside:
        raise libertyread.LibertyError(f"{cell.name}: statetable inputs {outside} are not "
                                       "input pins")
    names = inputs + nodes
    level = {"L": 0, "H": 1}

    def following(point):
        for levels, current, next_levels in rows:
            if all(want == "-" or level[want] == bit
                   for want, bit in zip(levels + current, point)):
                held = point[len(inputs):]
                return tuple(state if want == "N" else level[want]
                             for want, state in zip(next_levels, held))
        raise libertyread.LibertyError(f"{cell.name}: statetable has no row for "
                                       f"{dict(zip(names, point))}")

    points = list(itertools.product((0, 1), repeat=len(names)))
    truth = {point: following(point) for point in points}

    def flipped(point, position):
        return point[:position] + (1 - point[position],) + point[position + 1:]

    tables = []
    for index, node in enumerate(nodes):
        relevant = {name for position, name in enumerate(names)
                    if any(truth[point][index] != truth[flipped(point, position)][index]
                           for point in points)}
        others = sorted(relevant & set(nodes) - {node})
        if others:
            raise libertyread.LibertyError(f"{cell.name}: node {node} depends on {others}")
        kept = [pin for pin in pins if pin in relevant]
        if not kept:
            raise libertyread.LibertyError(f"{cell.name}: node {node} depends on no pin")

        # the pins and nodes left out do not matter, so they read 0
        node_rows = []
        for bits in itertools.product((0, 1), repeat=len(kept)):
            values = dict(zip(kept, bits))
            after = []
            for held in (0, 1):
                point = tuple(values.get(name, held if name == node else 0) for name in names)
                after.append(truth[point][index])
            levels = " ".join("LH"[bit] for bit in bits)
            if after == [0, 1]:
                node_rows.append(f"{levels} : - : N")
            elif after[0] == after[1]:
                node_rows.append(f"{levels} : - : {'LH'[after[0]]}")
            else:
                node_rows += [f"{levels} : L : {'LH'[after[0]]}",
                              f"{levels} : H : {'LH'[after[1]]}"]
        tables.append(Statetable(" ".join(kept), node, node_rows))
    return tables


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


def udp_lines(name, table):
    node, inputs = table.node, table.inputs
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
    """Input pin names and output pin groups, in Liberty order."""
    inputs = [pin.name for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if not outputs:
        raise libertyread.LibertyError(f"{cell.name}: no output pin")
    return inputs, outputs


def state_lines(cell, inputs):
    """UDPs and the body lines that instance them, one for each node."""
    tables = node_tables(cell, inputs)
    udps, body = [], []
    for table in tables:
        # a single node keeps the names of the first models
        suffix = "" if len(tables) == 1 else f"_{table.node.lower()}"
        udp = f"{cell.name}{suffix}_udp"
        udps += udp_lines(udp, table) + [""]
        body += [f"    wire {table.node};",
                 f"    {udp} state{suffix} ({table.node}, {', '.join(table.inputs)});"]
    return udps, body, [table.node for table in tables]


def output_value(cell, output, known):
    text = output.attributes.get("state_function", output.attributes.get("function"))
    if text is None:
        raise libertyread.LibertyError(f"{cell.name}: {output.name} has no function")
    unknown = Expression(text).names() - set(known)
    if unknown:
        raise libertyread.LibertyError(f"{cell.name}: {output.name} names {sorted(unknown)}")
    return expression_verilog(text)


def module_text(cell, library_name):
    inputs, outputs = signal_pins(cell)
    names = [output.name for output in outputs]
    lines = [f"// {cell.name}: written by char/verilog.py from {library_name}. Do not edit.",
             "`timescale 1ns / 1ps", "`default_nettype none", ""]
    body, nodes = [], []
    if any("state_function" in output.attributes for output in outputs):
        udps, body, nodes = state_lines(cell, inputs)
        lines += udps
    values = {output.name: output_value(cell, output, inputs + nodes) for output in outputs}

    # as the kit's models: an output is x unless VPWR is 1 and VGND is 0
    ports = ",\n".join(f"    {name}" for name in [*names, *inputs])
    lines += ["`celldefine",
              f"module {cell.name} (",
              ports,
              "`ifdef USE_POWER_PINS",
              "    ,",
              ",\n".join(f"    {name}" for name in POWER_PINS),
              "`endif",
              ");",
              f"    output {', '.join(names)};",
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
              *(f"    assign {name} = (VPWR === 1'b1 && VGND === 1'b0) ? {value} : 1'bx;"
                for name, value in values.items()),
              "`else",
              *(f"    assign {name} = {value};" for name, value in values.items()),
              "`endif",
              "    specify",
              *(line for output in outputs for line in specify_lines(output)),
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
        inputs, outputs = signal_pins(cell)
        names = [output.name for output in outputs]
        pins = [*names, *inputs, *POWER_PINS]
        lines += ["",
                  "(* blackbox *)",
                  f"module {cell.name} (",
                  ",\n".join(f"    {name}" for name in pins),
                  ");",
                  *(f"    output {name};" for name in names),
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
