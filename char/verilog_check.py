"""Gate-level checks of our Verilog models in Icarus and Yosys, beside the kit's models."""

import collections
import functools
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches" / "rings"))
import cut  # noqa: E402
import measure  # noqa: E402
from logic import Expression, LogicError  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" \
    / "sky130_fd_sc_hd" / "verilog"
KIT_MODELS = (KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v")
KIT_BLACKBOX = KIT_VERILOG / "sky130_fd_sc_hd__blackbox_pp.v"
DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")
LEVEL = {"L": "0", "H": "1"}

# a table step waits longer than any delay of our models
STEP_NS = 100
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class ModelError(Exception):
    pass


def run(command, what):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{what}: {error}") from error


def compile_verilog(sources, binary, powered):
    """iverilog as a gate-level user runs it; any message at all fails."""
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise ModelError(f"missing Verilog: {', '.join(missing)}")
    defines = [f"-D{define}" for define in DEFINES] + (["-DUSE_POWER_PINS"] if powered else [])
    command = ["iverilog", "-g2012", "-gspecify", *defines, "-o", str(binary),
               *map(str, sources)]
    result = run(command, "iverilog")
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or messages or not Path(binary).is_file():
        raise ModelError(f"iverilog exit {result.returncode}: {messages[-2000:]}")


def simulate(binary):
    result = run(["vvp", "-n", str(binary)], "vvp")
    if result.returncode != 0 or result.stderr.strip():
        raise ModelError(f"vvp exit {result.returncode}: {result.stderr.strip()[-2000:]}")
    return result.stdout.splitlines()


def hierarchy_check(sources, top):
    """Yosys reads the black boxes and the netlist, and checks every port of every instance."""
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise ModelError(f"missing Verilog: {', '.join(missing)}")
    script = "; ".join([*(f"read_verilog {source}" for source in sources),
                        f"hierarchy -check -top {top}"])
    result = run(["yosys", "-q", "-p", script], "yosys")
    if result.returncode != 0:
        raise ModelError(f"yosys exit {result.returncode}: {(result.stdout + result.stderr)[-2000:]}")


# netlists

def unpowered_netlist(text):
    """The macro as a gate-level user writes it: no power ports and no power connections."""
    names = re.findall(r"^\s*module\s+(\w+)", re.sub(r"//[^\n]*", "", text), re.M)
    if len(names) != 1:
        raise ModelError(f"expected one module, found {len(names)}")
    try:
        macro = cut.read_verilog(text)
    except cut.CutError as error:
        raise ModelError(str(error)) from error
    ports = {name: direction for name, direction in macro.ports.items()
             if name not in cut.POWER_PINS}
    nets = sorted({net for instance in macro.instances.values()
                   for pin, net in instance.pins.items()
                   if pin not in cut.POWER_PINS} - set(ports) - cut.POWER_PINS)
    lines = [f"module {names[0]} ({', '.join(ports)});"]
    lines += [f"    {direction} {name};" for name, direction in ports.items()]
    lines += [f"    wire {net};" for net in nets]
    for name, instance in macro.instances.items():
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items()
                         if pin not in cut.POWER_PINS)
        lines.append(f"    {instance.master} {name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# self-timed rings

def str_report(lines, rings, tokens=3, cycles=20):
    """Tokens of each STR at release and after its cycles-th output period, and its period.

    rings maps each ring to its inverted junctions. The bench prints 'state RING release|cycles
    TIME BITS' with the last stage first, 'edge RING TIME' for each rising output edge after
    release, and 'end TIME'."""
    states, edges, ended = {}, {ring: [] for ring in rings}, False
    for line in lines:
        fields = line.split()
        if not fields or FINISH.match(line):
            continue
        try:
            if fields[0] == "state" and len(fields) == 5 and fields[1] in rings \
                    and fields[2] in ("release", "cycles") and re.fullmatch(r"[01xz]+", fields[4]):
                states[fields[1], fields[2]] = (float(fields[3]), fields[4])
                continue
            if fields[0] == "edge" and len(fields) == 3 and fields[1] in rings:
                edges[fields[1]].append(float(fields[2]))
                continue
            if fields[0] == "end" and len(fields) == 2:
                float(fields[1])
                ended = True
                continue
        except ValueError:
            pass
        raise ModelError(f"unread line: {line}")
    if not ended:
        raise ModelError("the bench did not reach its end")

    report = {}
    for ring, inverted in rings.items():
        counts = {}
        for label in ("release", "cycles"):
            if (ring, label) not in states:
                raise ModelError(f"{ring}: no state at {label}")
            time, bits = states[ring, label]
            if set(bits) - {"0", "1"}:
                raise ModelError(f"{ring}: stages {bits} at {label} ({time} ns) hold x or z")
            levels = [int(bit) for bit in reversed(bits)]
            try:
                counts[label] = measure.str_tokens(levels, inverted, 1)
            except measure.MeasureError as error:
                raise ModelError(f"{ring}: {error}") from error
            if counts[label] != tokens:
                raise ModelError(f"{ring}: {counts[label]} tokens at {label}, {tokens} expected")
        times = edges[ring]
        if len(times) < cycles:
            raise ModelError(f"{ring}: {len(times)} output periods, {cycles} expected")
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ModelError(f"{ring}: edge times do not rise")
        report[ring] = {"tokens": counts, "period_ns": (times[-1] - times[-4]) / 3}
    return report


# statetables

class NodeTable:
    """A Liberty statetable of one node or more. Rows read 'inputs : current : next', with a
    level for each node in the last two fields."""

    def __init__(self, inputs, nodes, rows):
        self.inputs = inputs.split()
        self.nodes = nodes.split()
        self.rows = []
        for row in rows:
            fields = [tuple(field.split()) for field in row.split(":")]
            if [len(field) for field in fields] != [len(self.inputs), len(self.nodes),
                                                    len(self.nodes)]:
                raise ModelError(f"statetable row '{row.strip()}' does not fit '{inputs}' and "
                                 f"'{nodes}'")
            if set(fields[0] + fields[1]) - {"L", "H", "-"} or set(fields[2]) - {"L", "H", "N"}:
                raise ModelError(f"statetable row '{row.strip()}' has a level other than L, H, "
                                 "- or N")
            self.rows.append(tuple(fields))


def liberty_cell(cell):
    """Statetable (None without one), input pins and {output: function} of a Liberty cell."""
    tables = cell.find("statetable")
    table = None
    if tables:
        names = tables[0].names
        if len(tables) != 1 or len(names) != 2 or "table" not in tables[0].attributes:
            raise ModelError(f"{cell.name}: statetable unreadable")
        table = NodeTable(names[0], names[1], tables[0].attributes["table"].split(","))
    inputs, outputs = [], {}
    for pin in cell.find("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            function = pin.attributes.get("state_function", pin.attributes.get("function"))
            if function is None:
                raise ModelError(f"{cell.name}: {pin.name} has no function")
            outputs[pin.name] = function
    if not outputs:
        raise ModelError(f"{cell.name}: no output pin")
    return table, inputs, outputs


# char/verilog.py has its own version of this for writing the UDP. The check keeps a
# separate one so that a slip in the generator's cannot pass its own test.
@functools.lru_cache(maxsize=None)
def ternary_next(table, values, held):
    """The next state that every 0/1 reading of the x inputs and held state agrees on, node by
    node, else x. values follow table.inputs and held has one level for each node."""
    if len(values) != len(table.inputs) or len(held) != len(table.nodes):
        raise ModelError(f"{''.join(values)} from {held} does not fit the statetable")
    unknown = [index for index, value in enumerate(values) if value == "x"]
    outcomes = set()
    for bits in itertools.product("01", repeat=len(unknown)):
        vector = list(values)
        for index, bit in zip(unknown, bits):
            vector[index] = bit
        for state in itertools.product(*("01" if level == "x" else level for level in held)):
            for pattern, current, following in table.rows:
                if all(want == "-" or LEVEL[want] == bit for want, bit in zip(pattern, vector)) \
                        and all(want == "-" or LEVEL[want] == level
                                for want, level in zip(current, state)):
                    outcomes.add(tuple(level if want == "N" else LEVEL[want]
                                       for want, level in zip(following, state)))
                    break
            else:
                raise ModelError(f"the statetable has no row for {''.join(vector)} from "
                                 f"{''.join(state)}")
    return "".join(levels.pop() if len(levels) == 1 else "x"
                   for levels in (set(column) for column in zip(*outcomes)))


@functools.lru_cache(maxsize=None)
def expression_of(text):
    try:
        return Expression(text)
    except LogicError as error:
        raise ModelError(str(error)) from error


def ternary_value(text, values):
    """The value of a Liberty function that every 0/1 reading of its x names agrees on, else x."""
    expression = expression_of(text)
    missing = sorted(expression.names() - set(values))
    if missing:
        raise ModelError(f"'{text}' names {missing}, which have no value")
    unknown = sorted(name for name in expression.names() if values[name] == "x")
    known = {name: int(values[name]) for name in expression.names() if values[name] != "x"}
    outcomes = {expression({**known, **dict(zip(unknown, bits))})
                for bits in itertools.product((0, 1), repeat=len(unknown))}
    return str(outcomes.pop()) if len(outcomes) == 1 else "x"


def statetable_cases(table):
    """(name, held state, input vector, expected next state) for every row and every x vector.

    A row is applied with x on each input it does not care about, from each held state it
    allows; the next state is the row's. States have one level for each node."""
    cases = []
    for pattern, current, following in table.rows:
        vector = tuple("x" if want == "-" else LEVEL[want] for want in pattern)
        choices = ["01x" if want == "-" else LEVEL[want] for want in current]
        for held in map("".join, itertools.product(*choices)):
            expected = "".join(level if want == "N" else LEVEL[want]
                               for want, level in zip(following, held))
            text = " : ".join(" ".join(field) for field in (pattern, current, following))
            cases.append((f"row '{text}' from {held}", held, vector, expected))
    for vector in itertools.product("01x", repeat=len(table.inputs)):
        if "x" in vector:
            for held in map("".join, itertools.product("01x", repeat=len(table.nodes))):
                cases.append((f"{''.join(vector)} from {held}", held, vector,
                              ternary_next(table, vector, held)))
    return cases


@functools.lru_cache(maxsize=None)
def steps_from_x(table):
    """Every (vector, state) that one input change at a time reaches from the all-x start,
    each mapped to the one before it."""
    width = len(table.inputs)
    start = (("x",) * width, "x" * len(table.nodes))
    before = {start: None}
    queue = collections.deque([start])
    while queue:
        node = queue.popleft()
        vector, state = node
        for index in range(width):
            for value in "01x":
                if value != vector[index]:
                    following = vector[:index] + (value,) + vector[index + 1:]
                    nxt = (following, ternary_next(table, following, state))
                    if nxt not in before:
                        before[nxt] = node
                        queue.append(nxt)
    return before


def path_to(table, held, target):
    """Input vectors from the all-x start, one input changed each step, ending at target with
    the nodes at held just before the last step.

    Where no such path exists, as for a held 1 before RESET_B = 0 with x on A and B_N, the
    last step changes several inputs at once. Icarus takes the changes one at a time, so such
    a step is used only when every order of them ends in the same state."""
    width = len(table.inputs)
    before = steps_from_x(table)
    start = (("x",) * width, "x" * len(table.nodes))

    def ends(vector, state):
        changed = [index for index in range(width) if vector[index] != target[index]]
        finals = set()
        for order in itertools.permutations(changed):
            step, now = list(vector), state
            for index in order:
                step[index] = target[index]
                now = ternary_next(table, tuple(step), now)
            finals.add(now)
        return len(changed), finals

    best = None
    for node in before:
        vector, state = node
        if state != held or vector == target:
            continue
        changes, finals = ends(vector, state)
        if len(finals) == 1 and (best is None or changes < best[0]):
            best = (changes, node)
    if best is None:
        raise ModelError(f"no path reaches {''.join(target)} from {held}")
    node, path = best[1], [target]
    while node != start:
        path.append(node[0])
        node = before[node]
    return path[::-1]


def table_bench(cell, inputs, outputs, cases):
    """A testbench with one instance for each case, every case stepped together."""
    lines = ["`timescale 1ns / 1ps", f"module {cell}_table_tb;",
             "`ifdef USE_POWER_PINS", "    supply1 vpwr;", "    supply0 vgnd;", "`endif"]
    width, count = len(inputs), len(outputs)
    for index in range(len(cases)):
        pins = ", ".join([*(f".{pin}(out{index}[{count - 1 - position}])"
                            for position, pin in enumerate(outputs)),
                          *(f".{pin}(in{index}[{width - 1 - position}])"
                            for position, pin in enumerate(inputs))])
        lines += [f"    reg [{width - 1}:0] in{index};", f"    wire [{count - 1}:0] out{index};",
                  f"    {cell} dut{index} ({pins}",
                  "`ifdef USE_POWER_PINS",
                  "        , .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)",
                  "`endif",
                  "    );"]
    lines += ["    initial begin"]
    lines += [f"        in{index} = {width}'b{'x' * width};" for index in range(len(cases))]
    steps = max(len(path) for _, path in cases)
    for step in range(steps):
        lines.append(f"        #{STEP_NS};")
        lines += [f"        in{index} = {width}'b{''.join(path[step])};"
                  for index, (_, path) in enumerate(cases) if step < len(path)]
        lines.append(f"        #{STEP_NS - 1};")
        lines += [f'        $display("case {index} step {step} %b", out{index});'
                  for index, (_, path) in enumerate(cases) if step < len(path)]
    lines += ['        $display("end");', "        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def check_statetable(models, cell, table, inputs, outputs, cases, folder, powered, fixed=None):
    """Runs cases on the model and returns the list of misses; each step is checked.

    outputs maps each output pin to its Liberty function of the nodes and pins. An input
    outside the statetable stays at its level in fixed throughout."""
    fixed = dict(fixed or {})
    if set(table.inputs) - set(inputs):
        raise ModelError(f"{cell}: statetable inputs {table.inputs} differ from pins {inputs}")
    unset = [pin for pin in inputs if pin not in table.inputs and pin not in fixed]
    if unset:
        raise ModelError(f"{cell}: {', '.join(unset)} outside the statetable with no level")
    names = list(outputs)

    def levels(vector, state):
        pins = {**fixed, **dict(zip(table.inputs, vector))}
        values = {**pins, **dict(zip(table.nodes, state))}
        return tuple(pins[pin] for pin in inputs), \
            "".join(ternary_value(outputs[name], values) for name in names)

    planned = []
    for name, held, vector, expected in cases:
        path = path_to(table, held, tuple(vector))
        states, state = [], "x" * len(table.nodes)
        for step in path[:-1]:
            state = ternary_next(table, step, state)
            states.append(state)
        states.append(expected)
        if (["x" * len(table.nodes)] + states)[-2] != held:
            raise ModelError(f"{cell}: the path to {name} does not hold {held}")
        steps = [levels(step, state) for step, state in zip(path, states)]
        planned.append((name, [pins for pins, _ in steps], [want for _, want in steps]))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"{cell}_table_tb.v"
    bench.write_text(table_bench(cell, inputs, names, [(name, path) for name, path, _ in planned]))
    binary = folder / f"{cell}_table.vvp"
    compile_verilog([*models, bench], binary, powered)

    found, ended = {}, False
    for line in simulate(binary):
        match = re.fullmatch(r"case (\d+) step (\d+) ([01xz]+)", line.strip())
        if match and len(match[3]) == len(names):
            found[int(match[1]), int(match[2])] = match[3]
        elif line.strip() == "end":
            ended = True
        elif line.strip() and not FINISH.match(line):
            raise ModelError(f"unread line: {line}")
    if not ended:
        raise ModelError(f"{cell}: the table bench did not reach its end")

    misses = []
    for index, (name, path, wanted) in enumerate(planned):
        for step, want in enumerate(wanted):
            got = found.get((index, step))
            if got is None:
                raise ModelError(f"{cell}: no output for {name}, step {step}")
            if got != want:
                walk = " ".join("".join(vector) for vector in path[:step + 1])
                misses.append(f"{cell}: {name}: {' '.join(names)} = {got}, {want} expected "
                              f"(inputs {' '.join(inputs)} through {walk})")
                break
    return misses


# reset and power

def reset_steps(table, inputs, reset):
    """The reset a user applies from x, as (pin, level) steps: the active-low reset asserted,
    then, one at a time and in pin order, the fewest inputs that clear every node and keep
    it clear once the reset is released, then the release.

    In ovt_celem2ib_r the reset clears the node by itself and A = 0 keeps it clear. In
    ovt_wchb the reset only holds L_E low, and the C-elements clear on L_T = L_F = R_E = 0."""
    if reset not in inputs:
        raise ModelError(f"no pin {reset}")
    cleared = "0" * len(table.nodes)
    others = [pin for pin in inputs if pin in table.inputs and pin != reset]
    for size in range(len(others) + 1):
        for chosen in itertools.combinations(others, size):
            for bits in itertools.product("01", repeat=size):
                levels = dict(zip(chosen, bits))
                during, after = (tuple(level if pin == reset else levels.get(pin, "x")
                                       for pin in table.inputs) for level in "01")
                if ternary_next(table, during, "x" * len(table.nodes)) == cleared \
                        and ternary_next(table, after, cleared) == cleared:
                    return [(reset, "0"), *levels.items(), (reset, "1")]
    raise ModelError(f"no inputs clear the statetable under {reset} and keep it clear")


def instance_lines(cell, outputs, inputs, powered_by=None):
    pins = ", ".join([*(f".{pin}(out_{pin.lower()})" for pin in outputs),
                      *(f".{pin}({pin.lower()})" for pin in inputs)])
    if powered_by:
        pins += f", .VPWR({powered_by[0]}), .VGND({powered_by[1]}), " \
                f".VPB({powered_by[0]}), .VNB({powered_by[1]})"
    return [*(f"    reg {pin.lower()};" for pin in inputs),
            *(f"    wire out_{pin.lower()};" for pin in outputs),
            f"    {cell} dut ({pins});"]


def output_changes(lines, outputs):
    changes, ended = [], False
    for line in lines:
        match = re.fullmatch(r"change (\w+) (\d+\.\d+) ([01xz])", line.strip())
        if match and match[1] in outputs:
            changes.append((match[1], float(match[2]), match[3]))
        elif line.strip() == "end":
            ended = True
        elif line.strip() and not FINISH.match(line):
            raise ModelError(f"unread line: {line}")
    if not ended:
        raise ModelError("the bench did not reach its end")
    return changes


def reset_from_x(models, cell, inputs, outputs, steps, folder, powered=False):
    """Every input and node x, then steps of (pin, level), the first at 10 ns and one every
    STEP_NS. For each step, {output: (level, delay)}: the level at the end of the step and the
    time from the step to the output's last change in it (None without a change). An output
    still at x or z after the last step fails."""
    for pin, level in steps:
        if pin not in inputs or level not in ("0", "1"):
            raise ModelError(f"{cell}: cannot set {pin} to {level}")
    supplies = ["    supply1 vpwr;", "    supply0 vgnd;"] if powered else []
    lines = ["`timescale 1ns / 1ps", "module reset_tb;", *supplies,
             *instance_lines(cell, outputs, inputs, ("vpwr", "vgnd") if powered else None),
             *(f'    always @(out_{pin.lower()}) $display("change {pin} %.3f %b", $realtime, '
               f'out_{pin.lower()});' for pin in outputs),
             "    initial begin",
             *(f"        {pin.lower()} = 1'bx;" for pin in inputs),
             "        #10;"]
    for index, (pin, level) in enumerate(steps):
        lines.append(f"        {'' if index == 0 else f'#{STEP_NS} '}{pin.lower()} = 1'b{level};")
    lines += [f"        #{STEP_NS} $display(\"end\");", "        $finish;", "    end", "endmodule"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"{cell}_reset_tb.v"
    bench.write_text("\n".join(lines) + "\n")
    compile_verilog([*models, bench], folder / f"{cell}_reset.vvp", powered)
    changes = output_changes(simulate(folder / f"{cell}_reset.vvp"), list(outputs))

    levels = {pin: "x" for pin in outputs}
    for pin, time, value in changes:
        if time < 10:
            levels[pin] = value
    results = []
    for index in range(len(steps)):
        start = 10 + index * STEP_NS
        step = {}
        for pin in outputs:
            inside = [(time, value) for name, time, value in changes
                      if name == pin and start <= time < start + STEP_NS]
            if inside:
                levels[pin] = inside[-1][1]
            step[pin] = (levels[pin], round(inside[-1][0] - start, 3) if inside else None)
        results.append(step)
    unsettled = [pin for pin in outputs if levels[pin] not in ("0", "1")]
    if unsettled:
        raise ModelError(f"{cell}: {', '.join(unsettled)} at x or z after the reset "
                         f"({', '.join(f'{pin} {level}' for pin, level in steps)})")
    return results


def power_good(models, cell, inputs, outputs, folder):
    """Each output after all inputs go to 0, then with VPWR at 0, VPWR back, and VGND at 1."""
    lines = ["`timescale 1ns / 1ps", "module power_tb;", "    reg vpwr, vgnd;",
             *instance_lines(cell, outputs, inputs, ("vpwr", "vgnd")),
             "    initial begin",
             "        vpwr = 1'b1;", "        vgnd = 1'b0;",
             *(f"        {pin.lower()} = 1'b0;" for pin in inputs)]
    for step in (";", " vpwr = 1'b0;", " vpwr = 1'b1;", " vgnd = 1'b1;"):
        lines += [f"        #{STEP_NS}{step}", f"        #{STEP_NS};"]
        lines += [f'        $display("change {pin} %.3f %b", $realtime, out_{pin.lower()});'
                  for pin in outputs]
    lines += ['        $display("end");', "        $finish;", "    end", "endmodule"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"{cell}_power_tb.v"
    bench.write_text("\n".join(lines) + "\n")
    compile_verilog([*models, bench], folder / f"{cell}_power.vvp", True)
    values = {pin: [] for pin in outputs}
    for pin, _, value in output_changes(simulate(folder / f"{cell}_power.vvp"), list(outputs)):
        values[pin].append(value)
    return values
