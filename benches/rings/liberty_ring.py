#!/usr/bin/env python3
"""Kit ring period predicted from the kit's own Liberty at the loads of the extracted cut."""

import argparse
import math
import os
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from cut import CutError, farads, read_flat  # noqa: E402
from libertyread import LibertyError, kit_cell_text, parse, table  # noqa: E402

KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

NAND2 = "sky130_fd_sc_hd__nand2_1"
INV1 = "sky130_fd_sc_hd__inv_1"
INV2 = "sky130_fd_sc_hd__inv_2"

SLEW_AXIS = "input_net_transition"
LOAD_AXIS = "total_output_net_capacitance"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# slew iteration
SETTLED_NS = 1e-4
MAX_PASSES = 50
START_SLEW_NS = 0.05



class RingError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str
    net: str


KIT_RING = (Stage(NAND2, "B", "kit_ring_n0"),
            *(Stage(INV1, "A", f"kit_ring_n{k}") for k in range(1, 7)))
KIT_RING_SINKS = {**{f"kit_ring_n{k}": [(INV1, "A")] for k in range(6)},
                  "kit_ring_n6": [(NAND2, "B"), (INV2, "A")]}


# cut netlist

def capacitance_ff(text):
    try:
        return farads(text) * 1e15
    except CutError as error:
        raise RingError(str(error)) from None


def wire_loads(cut_text, nets):
    try:
        flat = read_flat(cut_text)
    except CutError as error:
        raise RingError(str(error)) from None
    found = {net: [] for net in nets}
    for capacitor in flat.capacitors:
        for net in set(capacitor.nodes) & found.keys():
            found[net].append(capacitor.farads * 1e15)

    missing = [net for net, values in found.items() if not values]
    if missing:
        raise RingError("no capacitor on " + ", ".join(missing))
    return {net: sum(values) for net, values in found.items()}


@dataclass
class Load:
    wire_ff: float
    pins_ff: float

    @property
    def total_ff(self):
        return self.wire_ff + self.pins_ff


def sink_capacitance(pins, liberty):
    if not pins:
        raise RingError("a ring net drives no pin")
    return sum(liberty.pin_capacitance(cell, pin) for cell, pin in pins)


def net_loads(cut_text, sinks, liberty):
    """Wire capacitance of every net in the cut plus the input capacitance of the pins it drives."""
    wires = wire_loads(cut_text, sinks)
    return {net: Load(wires[net], sink_capacitance(pins, liberty)) for net, pins in sinks.items()}


# Liberty lookup

def bracket(axis, x):
    """Index of the segment that holds x, or the end segment when x lies outside the axis."""
    index = min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return index, x < axis[0] or x > axis[-1]


def check_axis(name, axis):
    if len(axis) < 2:
        raise LibertyError(f"{name} has {len(axis)} points")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise LibertyError(f"{name} does not ascend: {axis}")


@dataclass
class Table:
    name: str
    slews_ns: list
    loads_ff: list
    values_ns: list

    def __post_init__(self):
        check_axis(f"{self.name} slew index", self.slews_ns)
        check_axis(f"{self.name} load index", self.loads_ff)
        shape = [len(row) for row in self.values_ns]
        if shape != [len(self.loads_ff)] * len(self.slews_ns):
            raise LibertyError(f"{self.name} values do not fill the {len(self.slews_ns)} by "
                               f"{len(self.loads_ff)} grid")
        if not all(math.isfinite(value) for row in self.values_ns for value in row):
            raise LibertyError(f"{self.name} holds a value that is not finite")

    def __call__(self, slew_ns, load_ff):
        """Bilinear in the grid cell, extended linearly from the edge cells outside the grid."""
        i, slew_outside = bracket(self.slews_ns, slew_ns)
        j, load_outside = bracket(self.loads_ff, load_ff)
        s = (slew_ns - self.slews_ns[i]) / (self.slews_ns[i + 1] - self.slews_ns[i])
        t = (load_ff - self.loads_ff[j]) / (self.loads_ff[j + 1] - self.loads_ff[j])
        v = self.values_ns
        value = ((1 - s) * (1 - t) * v[i][j] + s * (1 - t) * v[i + 1][j]
                 + (1 - s) * t * v[i][j + 1] + s * t * v[i + 1][j + 1])
        return value, slew_outside or load_outside


@dataclass
class Arc:
    cell: str
    pin: str
    sense: str
    tables: dict


class KitLiberty:
    def __init__(self, path=KIT_LIBERTY):
        self.path = Path(path)
        if not self.path.is_file():
            raise LibertyError(f"{self.path} is missing")
        text = self.path.read_text()
        first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
        if not first_cell:
            raise LibertyError(f"{self.path} holds no cell")
        header = parse(text[:first_cell.start()] + "}")

        if header.attributes.get("time_unit") != "1ns":
            raise LibertyError(f"time unit is {header.attributes.get('time_unit')}, not 1ns")
        unit = header.complex.get("capacitive_load_unit", [[]])[0]
        if len(unit) != 2 or unit[1].lower() not in ("pf", "ff"):
            raise LibertyError(f"unexpected capacitive_load_unit {unit}")
        self.ff_per_unit = float(unit[0]) * (1e3 if unit[1].lower() == "pf" else 1.0)

        self.templates = {}
        for template in header.find("lu_table_template"):
            self.templates[template.name] = (template.attributes.get("variable_1"),
                                             template.attributes.get("variable_2"))
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            library = parse(f"library (cut) {{ {kit_cell_text(name, self.path)} }}")
            self.cells[name] = library.one("cell")
        return self.cells[name]

    def pin_capacitance(self, cell, pin):
        group = self.cell(cell).one("pin", pin)
        if group.attributes.get("direction") != "input" or "capacitance" not in group.attributes:
            raise LibertyError(f"{cell} pin {pin} is not an input with a capacitance")
        return float(group.attributes["capacitance"]) * self.ff_per_unit

    def table(self, cell, pin, group):
        """A delay or transition table with its axes in ns and fF, whichever index holds which."""
        template = group.name
        if template not in self.templates:
            raise LibertyError(f"{cell} {pin} {group.kind} uses unknown template {template}")
        index_1, index_2, values = table(group)
        if index_1 is None or index_2 is None:
            raise LibertyError(f"{cell} {pin} {group.kind} lacks an index")
        name = f"{cell} {pin} {group.kind}"
        if [len(row) for row in values] != [len(index_2)] * len(index_1):
            raise LibertyError(f"{name} values do not fill the {len(index_1)} by "
                               f"{len(index_2)} grid")
        variables = self.templates[template]
        if variables == (SLEW_AXIS, LOAD_AXIS):
            slews, loads = index_1, index_2
        elif variables == (LOAD_AXIS, SLEW_AXIS):
            slews, loads = index_2, index_1
            values = [list(column) for column in zip(*values)]
        else:
            raise LibertyError(f"{name}: template {template} is over {variables}")
        return Table(name, slews, [load * self.ff_per_unit for load in loads], values)

    def arc(self, cell, pin):
        timings = [timing
                   for output in self.cell(cell).find("pin")
                   if output.attributes.get("direction") == "output"
                   for timing in output.find("timing")
                   if timing.attributes.get("related_pin") == pin]
        if len(timings) != 1:
            raise LibertyError(f"{cell}: {len(timings)} timing arcs from pin {pin}")
        timing = timings[0]
        tables = {kind: self.table(cell, pin, timing.one(kind)) for kind in TABLES}
        return Arc(cell, pin, timing.attributes.get("timing_sense", ""), tables)


# ring period

@dataclass
class StageTiming:
    stage: Stage
    load_ff: float
    rise_ns: float = 0.0
    fall_ns: float = 0.0
    rise_slew_ns: float = START_SLEW_NS
    fall_slew_ns: float = START_SLEW_NS
    outside: list = field(default_factory=list)


@dataclass
class RingTiming:
    period_ns: float
    passes: int
    stages: list


def ring_period(stages, loads_ff, liberty, passes=MAX_PASSES):
    """Period of a ring of inverting stages, with the slews iterated around it until settled.

    A rising output of stage k follows a falling output of stage k-1, and the period is the
    sum of every stage's rise and fall delays.
    """
    if len(stages) % 2 == 0:
        raise RingError(f"a ring of {len(stages)} inverting stages does not oscillate")
    arcs = [liberty.arc(stage.cell, stage.pin) for stage in stages]
    for stage, arc in zip(stages, arcs):
        if arc.sense != "negative_unate":
            raise RingError(f"{stage.cell} {stage.pin} is {arc.sense or 'of no sense'}, "
                            "not inverting")
        if stage.net not in loads_ff:
            raise RingError(f"no load for {stage.net}")
        if not (math.isfinite(loads_ff[stage.net]) and loads_ff[stage.net] >= 0):
            raise RingError(f"load on {stage.net} is {loads_ff[stage.net]} fF")

    timings = [StageTiming(stage, loads_ff[stage.net]) for stage in stages]
    for count in range(1, passes + 1):
        moved = False
        for k, (timing, arc) in enumerate(zip(timings, arcs)):
            driver = timings[k - 1]
            load = timing.load_ff
            rise_ns, rise_out = arc.tables["cell_rise"](driver.fall_slew_ns, load)
            rise_slew, rise_slew_out = arc.tables["rise_transition"](driver.fall_slew_ns, load)
            fall_ns, fall_out = arc.tables["cell_fall"](driver.rise_slew_ns, load)
            fall_slew, fall_slew_out = arc.tables["fall_transition"](driver.rise_slew_ns, load)

            moved |= abs(rise_slew - timing.rise_slew_ns) >= SETTLED_NS
            moved |= abs(fall_slew - timing.fall_slew_ns) >= SETTLED_NS
            timing.rise_ns, timing.fall_ns = rise_ns, fall_ns
            timing.rise_slew_ns, timing.fall_slew_ns = rise_slew, fall_slew
            timing.outside = [kind for kind, out in zip(
                TABLES, (rise_out, fall_out, rise_slew_out, fall_slew_out)) if out]
        if not moved:
            period = sum(timing.rise_ns + timing.fall_ns for timing in timings)
            return RingTiming(period, count, timings)
    raise RingError(f"slews did not settle to {SETTLED_NS * 1e3:g} ps in {passes} passes")


# command line

def report(ring, loads):
    lines = [f"kit_ring_liberty_period_ns = {ring.period_ns:.6f}",
             "",
             "stage  cell                      pin  net          wire_fF  pins_fF"
             "  rise_ns  fall_ns  rise_slew_ns  fall_slew_ns"]
    for number, timing in enumerate(ring.stages, 1):
        stage, load = timing.stage, loads[timing.stage.net]
        lines.append(f"{number:<5}  {stage.cell:<24}  {stage.pin:<3}  {stage.net:<11}"
                     f"  {load.wire_ff:7.3f}  {load.pins_ff:7.3f}"
                     f"  {timing.rise_ns:7.5f}  {timing.fall_ns:7.5f}"
                     f"  {timing.rise_slew_ns:12.5f}  {timing.fall_slew_ns:12.5f}")
    lines.append("")
    lines.append(f"Slews settled to {SETTLED_NS * 1e3:g} ps after {ring.passes} passes.")
    for number, timing in enumerate(ring.stages, 1):
        if timing.outside:
            lines.append(f"Stage {number} ({timing.stage.cell}) is outside the table for "
                         + ", ".join(timing.outside) + ", so it is extrapolated linearly.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--cut", type=Path, help="ring cut from the flat Magic extraction")
    source.add_argument("--wire-ff", type=float, help="the same wire load on every ring net")
    parser.add_argument("--liberty", type=Path, default=KIT_LIBERTY)
    options = parser.parse_args(argv)

    try:
        liberty = KitLiberty(options.liberty)
        if options.cut is not None:
            if not options.cut.is_file():
                raise RingError(f"{options.cut} is missing")
            loads = net_loads(options.cut.read_text(), KIT_RING_SINKS, liberty)
        else:
            if not (math.isfinite(options.wire_ff) and options.wire_ff >= 0):
                raise RingError(f"wire load {options.wire_ff} fF")
            loads = {net: Load(options.wire_ff, sink_capacitance(pins, liberty))
                     for net, pins in KIT_RING_SINKS.items()}
        ring = ring_period(KIT_RING, {net: load.total_ff for net, load in loads.items()}, liberty)
    except (RingError, LibertyError, OSError) as error:
        print(f"liberty_ring: {error}", file=sys.stderr)
        return 1
    print(report(ring, loads))
    return 0


if __name__ == "__main__":
    sys.exit(main())
