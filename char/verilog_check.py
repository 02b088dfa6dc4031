"""Gate-level checks of our Verilog models in Icarus and Yosys, beside the kit's models."""

import collections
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

# char/verilog.py has its own version of this for writing the UDP. The check keeps a
# separate one so that a slip in the generator's cannot pass its own test.
def ternary_next(table, values, held):
    """The next state that every 0/1 reading of the x inputs and held state agrees on, else x."""
    unknown = [index for index, value in enumerate(values) if value == "x"]
    outcomes = set()
    for bits in itertools.product("01", repeat=len(unknown)):
        vector = list(values)
        for index, bit in zip(unknown, bits):
            vector[index] = bit
        for state in ("01" if held == "x" else held):
            for pattern, current, following in table.rows:
                if all(want == "-" or LEVEL[want] == bit for want, bit in zip(pattern, vector)) \
                        and current in ("-", {"0": "L", "1": "H"}[state]):
                    outcomes.add(state if following == "N" else LEVEL[following])
                    break
            else:
                raise ModelError(f"the statetable has no row for {''.join(vector)} from {state}")
    return outcomes.pop() if len(outcomes) == 1 else "x"


def statetable_cases(table):
    """(name, held state, input vector, expected next state) for every row and every x vector.

    A row is applied with x on each input it does not care about, from each held state it
    allows; the next state is the row's."""
    cases = []
    for pattern, current, following in table.rows:
        vector = tuple("x" if want == "-" else LEVEL[want] for want in pattern)
        for held in ("0", "1", "x") if current == "-" else (LEVEL[current],):
            expected = held if following == "N" else LEVEL[following]
            text = f"{' '.join(pattern)} : {current} : {following}"
            cases.append((f"row '{text}' from {held}", held, vector, expected))
    for vector in itertools.product("01x", repeat=len(table.inputs)):
        if "x" in vector:
            for held in "01x":
                cases.append((f"{''.join(vector)} from {held}", held, vector,
                              ternary_next(table, vector, held)))
    return cases


def path_to(table, held, target):
    """Input vectors from the all-x start, one input changed each step, ending at target with
    the node at held just before the last step.

    Where no such path exists, as for a held 1 before RESET_B = 0 with x on A and B_N, the
    last step changes several inputs at once. Icarus takes the changes one at a time, so such
    a step is used only when every order of them ends in the same state."""
    width = len(table.inputs)
    start = (("x",) * width, "x")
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


def table_bench(cell, inputs, output, cases):
    """A testbench with one instance for each case, every case stepped together."""
    lines = ["`timescale 1ns / 1ps", f"module {cell}_table_tb;",
             "`ifdef USE_POWER_PINS", "    supply1 vpwr;", "    supply0 vgnd;", "`endif"]
    width = len(inputs)
    for index in range(len(cases)):
        pins = ", ".join(f".{pin}(in{index}[{width - 1 - position}])"
                         for position, pin in enumerate(inputs))
        lines += [f"    reg [{width - 1}:0] in{index};", f"    wire out{index};",
                  f"    {cell} dut{index} (.{output}(out{index}), {pins}",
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


def check_statetable(models, cell, table, inputs, output, cases, folder, powered):
    """Runs cases on the model and returns the list of misses; each step is checked."""
    if sorted(inputs) != sorted(table.inputs):
        raise ModelError(f"{cell}: statetable inputs {table.inputs} differ from pins {inputs}")
    order = [table.inputs.index(pin) for pin in inputs]
    planned = []
    for name, held, vector, expected in cases:
        path = path_to(table, held, tuple(vector))
        states, state = [], "x"
        for step in path[:-1]:
            state = ternary_next(table, step, state)
            states.append(state)
        states.append(expected)
        if (["x"] + states)[-2] != held:
            raise ModelError(f"{cell}: the path to {name} does not hold {held}")
        planned.append((name, [tuple(step[i] for i in order) for step in path], states))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"{cell}_table_tb.v"
    bench.write_text(table_bench(cell, inputs, output, [(name, path) for name, path, _ in planned]))
    binary = folder / f"{cell}_table.vvp"
    compile_verilog([*models, bench], binary, powered)

    found, ended = {}, False
    for line in simulate(binary):
        match = re.fullmatch(r"case (\d+) step (\d+) ([01xz])", line.strip())
        if match:
            found[int(match[1]), int(match[2])] = match[3]
        elif line.strip() == "end":
            ended = True
        elif line.strip() and not FINISH.match(line):
            raise ModelError(f"unread line: {line}")
    if not ended:
        raise ModelError(f"{cell}: the table bench did not reach its end")

    misses = []
    for index, (name, path, states) in enumerate(planned):
        for step, want in enumerate(states):
            got = found.get((index, step))
            if got is None:
                raise ModelError(f"{cell}: no output for {name}, step {step}")
            if got != want:
                walk = " ".join("".join(vector) for vector in path[:step + 1])
                misses.append(f"{cell}: {name}: {output} = {got}, {want} expected "
                              f"(inputs {' '.join(inputs)} through {walk})")
                break
    return misses


# reset and power

def instance_lines(cell, output, inputs, powered_by=None):
    pins = ", ".join([f".{output}(out)", *(f".{pin}({pin.lower()})" for pin in inputs)])
    if powered_by:
        pins += f", .VPWR({powered_by[0]}), .VGND({powered_by[1]}), " \
                f".VPB({powered_by[0]}), .VNB({powered_by[1]})"
    return [*(f"    reg {pin.lower()};" for pin in inputs), "    wire out;",
            f"    {cell} dut ({pins});"]


def output_changes(lines):
    changes, ended = [], False
    for line in lines:
        match = re.fullmatch(r"change (\d+\.\d+) ([01xz])", line.strip())
        if match:
            changes.append((float(match[1]), match[2]))
        elif line.strip() == "end":
            ended = True
        elif line.strip() and not FINISH.match(line):
            raise ModelError(f"unread line: {line}")
    if not ended:
        raise ModelError("the bench did not reach its end")
    return changes


def reset_from_x(models, cell, inputs, output, reset, folder, powered=False):
    """Delay from reset falling at 10 ns, with every other input and the node x, to the
    output's 0."""
    if reset not in inputs:
        raise ModelError(f"{cell} has no pin {reset}")
    supplies = ["    supply1 vpwr;", "    supply0 vgnd;"] if powered else []
    lines = ["`timescale 1ns / 1ps", "module reset_tb;", *supplies,
             *instance_lines(cell, output, inputs, ("vpwr", "vgnd") if powered else None),
             '    always @(out) $display("change %.3f %b", $realtime, out);',
             "    initial begin",
             *(f"        {pin.lower()} = 1'bx;" for pin in inputs),
             f"        #10 {reset.lower()} = 1'b0;",
             f"        #{STEP_NS} $display(\"end\");",
             "        $finish;", "    end", "endmodule"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"{cell}_reset_tb.v"
    bench.write_text("\n".join(lines) + "\n")
    compile_verilog([*models, bench], folder / f"{cell}_reset.vvp", powered)
    changes = output_changes(simulate(folder / f"{cell}_reset.vvp"))
    cleared = [time for time, value in changes if value == "0" and time >= 10]
    if not cleared or changes[-1][1] != "0":
        raise ModelError(f"{cell}: {output} never clears from x ({changes})")
    return cleared[0] - 10


def power_good(models, cell, inputs, output, folder):
    """Output after all inputs go to 0, then with VPWR at 0, VPWR back, and VGND at 1."""
    lines = ["`timescale 1ns / 1ps", "module power_tb;", "    reg vpwr, vgnd;",
             *instance_lines(cell, output, inputs, ("vpwr", "vgnd")),
             "    initial begin",
             "        vpwr = 1'b1;", "        vgnd = 1'b0;",
             *(f"        {pin.lower()} = 1'b0;" for pin in inputs)]
    for step in (";", " vpwr = 1'b0;", " vpwr = 1'b1;", " vgnd = 1'b1;"):
        lines += [f"        #{STEP_NS}{step}", f"        #{STEP_NS} $display(\"change %.3f %b\", "
                  "$realtime, out);"]
    lines += ['        $display("end");', "        $finish;", "    end", "endmodule"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"{cell}_power_tb.v"
    bench.write_text("\n".join(lines) + "\n")
    compile_verilog([*models, bench], folder / f"{cell}_power.vvp", True)
    return [value for _, value in output_changes(simulate(folder / f"{cell}_power.vvp"))]
