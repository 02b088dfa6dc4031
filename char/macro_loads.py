#!/usr/bin/env python3
"""Heaviest load on each output of a cell in the routed macro, and its transition there."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches" / "rings"))

from cut import POWER_PINS, CutError, read_flat, read_verilog  # noqa: E402
from liberty_ring import KitLiberty  # noqa: E402
from libertyread import LibertyError  # noqa: E402

EXTRACTION = ROOT / "build" / "block" / "ovtempo_rings.spice"
VERILOG = ROOT / "block" / "ovtempo_rings.v"

# a sharp edge (the Verilog models' table point) and the end of the grid
DEFAULT_SLEWS_NS = (0.0531, 1.5)


class LoadError(Exception):
    pass


@dataclass
class Load:
    pin: str
    instance: str
    net: str
    wire_ff: float
    pins_ff: float

    @property
    def total_ff(self):
        return self.wire_ff + self.pins_ff


@dataclass
class Transition:
    load: Load
    slew_ns: float
    transition_ns: float
    table: str
    outside: bool


class Libraries:
    """Pins of our cells from our Liberty, kit cells from the kit's."""

    def __init__(self, ours, kit):
        self.ours, self.kit = ours, kit

    def library(self, master):
        return self.kit if master.startswith("sky130_fd_sc_hd__") else self.ours

    def direction(self, master, pin):
        try:
            group = self.library(master).cell(master).one("pin", pin)
        except LibertyError as error:
            raise LoadError(f"{master} pin {pin}: {error}") from None
        return group.attributes.get("direction")

    def capacitance(self, master, pin):
        try:
            return self.library(master).pin_capacitance(master, pin)
        except LibertyError as error:
            raise LoadError(str(error)) from None


def output_pins(libraries, cell):
    try:
        pins = libraries.ours.cell(cell).find("pin")
    except LibertyError as error:
        raise LoadError(str(error)) from None
    outputs = [pin.name for pin in pins if pin.attributes.get("direction") == "output"]
    if not outputs:
        raise LoadError(f"{cell} has no output pin")
    return outputs


def heaviest_loads(flat, macro, cell, libraries):
    """For each output pin of the cell, the instance whose net carries the most capacitance:
    every capacitor on the net, coupling ones taken to ground, plus the input pins it drives."""
    instances = {name: instance for name, instance in macro.instances.items()
                 if instance.master == cell}
    if not instances:
        raise LoadError(f"no instance of {cell} in the macro")

    outputs = output_pins(libraries, cell)
    nets = {}
    for name, instance in instances.items():
        for pin in outputs:
            if pin not in instance.pins:
                raise LoadError(f"{name} leaves output {pin} unconnected")
            nets[name, pin] = instance.pins[pin]
    wires = {net: 0.0 for net in nets.values()}
    touched = set()
    for capacitor in flat.capacitors:
        for net in set(capacitor.nodes) & wires.keys():
            wires[net] += capacitor.farads * 1e15
            touched.add(net)
    missing = sorted(wires.keys() - touched)
    if missing:
        raise LoadError("no capacitor on " + ", ".join(missing))

    sinks = {net: 0.0 for net in nets.values()}
    for instance in macro.instances.values():
        for pin, net in instance.pins.items():
            if net in sinks and pin not in POWER_PINS \
                    and libraries.direction(instance.master, pin) == "input":
                sinks[net] += libraries.capacitance(instance.master, pin)

    heaviest = {}
    for (name, pin), net in sorted(nets.items()):
        load = Load(pin, name, net, wires[net], sinks[net])
        if pin not in heaviest or load.total_ff > heaviest[pin].total_ff:
            heaviest[pin] = load
    return heaviest


def transition_tables(liberty, cell, pin):
    try:
        group = liberty.cell(cell).one("pin", pin)
        tables = []
        for timing in group.find("timing"):
            label = f"from {timing.attributes.get('related_pin')}"
            if timing.attributes.get("when"):
                label += f" when {timing.attributes['when']}"
            for kind in ("rise_transition", "fall_transition"):
                for found in timing.find(kind):
                    tables.append((f"{kind} {label}", liberty.table(cell, pin, found)))
    except LibertyError as error:
        raise LoadError(str(error)) from None
    if not tables:
        raise LoadError(f"{cell} {pin} has no transition table")
    return tables


def slowest_transitions(liberty, cell, loads, slew_ns):
    """The slowest transition table of each output at its heaviest load and the given
    input slew."""
    found = {}
    for pin, load in loads.items():
        for name, table in transition_tables(liberty, cell, pin):
            value, outside = table(slew_ns, load.total_ff)
            if pin not in found or value > found[pin].transition_ns:
                found[pin] = Transition(load, slew_ns, value, name, outside)
    return found


def report(found):
    lines = [f"{'pin':<5} {'instance':<22} {'net':<18} {'wire_fF':>8} {'pins_fF':>8} "
             f"{'load_fF':>8} {'slew_ns':>8} {'transition_ns':>13}  table"]
    for pin, item in [(pin, item) for each in found for pin, item in each.items()]:
        load = item.load
        lines.append(f"{pin:<5} {load.instance:<22} {load.net:<18} {load.wire_ff:8.3f} "
                     f"{load.pins_ff:8.3f} {load.total_ff:8.3f} {item.slew_ns:8.4f} "
                     f"{item.transition_ns:13.4f}  {item.table}"
                     + ("  (outside the grid)" if item.outside else ""))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--liberty", required=True, help="our Liberty at the corner wanted")
    parser.add_argument("--kit-liberty", help="the kit's Liberty, for the pins of kit cells")
    parser.add_argument("--extraction", default=str(EXTRACTION))
    parser.add_argument("--verilog", default=str(VERILOG))
    parser.add_argument("--slew", type=float, action="append",
                        help="input slew in ns (default: 0.0531 and 1.5)")
    args = parser.parse_args(argv)

    try:
        for path in (args.extraction, args.verilog):
            if not Path(path).is_file():
                raise LoadError(f"{path} is missing")
        ours = KitLiberty(args.liberty)
        kit = KitLiberty(args.kit_liberty) if args.kit_liberty else KitLiberty()
        libraries = Libraries(ours, kit)
        flat = read_flat(Path(args.extraction).read_text())
        macro = read_verilog(Path(args.verilog).read_text())
        loads = heaviest_loads(flat, macro, args.cell, libraries)
        found = [slowest_transitions(ours, args.cell, loads, slew)
                 for slew in args.slew or DEFAULT_SLEWS_NS]
    except (LoadError, LibertyError, CutError) as error:
        print(f"macro_loads: {error}", file=sys.stderr)
        return 1
    print(report(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
