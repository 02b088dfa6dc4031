"""Cut one circuit for each ring out of the macro's flat Magic extraction."""

import dataclasses
import re
from pathlib import Path

SUPPLIES = ("VPWR", "VGND")
POWER_PINS = {"VPWR", "VGND", "VPB", "VNB"}
BARE_LIMIT_F = 1e-18
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CutError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    line: str

    @property
    def joins(self):
        """Nodes that the cut follows: every terminal but a MOSFET's body."""
        return self.nodes[:3] if len(self.nodes) == 4 else self.nodes


@dataclasses.dataclass
class Capacitor:
    name: str
    nodes: tuple
    farads: float


@dataclasses.dataclass
class Flat:
    devices: list
    capacitors: list


@dataclasses.dataclass
class Instance:
    master: str
    pins: dict


@dataclasses.dataclass
class Macro:
    ports: dict
    instances: dict


@dataclasses.dataclass
class Cut:
    ring: str
    ports: list
    devices: list
    capacitors: list
    moved: list
    nets: set

    @property
    def moved_ff(self):
        return sum(capacitor.farads for capacitor in self.moved) * 1e15


# flat netlist

def farads(text):
    """A capacitance as Magic writes it: a number with an SI prefix, or a bare number only
    below 1e-18 F (such as 0). A larger bare number is taken as garbled, not as farads."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnumAFPNUM]?)", text.strip())
    if not match:
        raise CutError(f"capacitor value {text!r} is not a number")
    number, prefix = float(match[1]), match[2].lower()
    if not prefix and abs(number) >= BARE_LIMIT_F:
        raise CutError(f"bare capacitor value {text!r} would be in farads")
    return number * UNITS[prefix]


def read_flat(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices, capacitors = [], []
    for number, line in enumerate(lines, 1):
        words = re.sub(r"\s\$.*", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0][0].upper()
        if words[0].lower() in (".end", ".ends") or words[0].lower() == ".subckt" and len(words) > 1:
            continue
        if first == "X":
            named = [i for i, word in enumerate(words) if "=" in word]
            model = (named[0] if named else len(words)) - 1
            if model < 2:
                raise CutError(f"line {number}: device without terminals: {line.strip()}")
            devices.append(Device(words[0], words[1:model], line.strip()))
        elif first == "C":
            if len(words) != 4:
                raise CutError(f"line {number}: capacitor line not understood: {line.strip()}")
            try:
                value = farads(words[3])
            except CutError as error:
                raise CutError(f"line {number}: {error}") from None
            capacitors.append(Capacitor(words[0], (words[1], words[2]), value))
        else:
            raise CutError(f"line {number}: line not understood: {line.strip()}")
    if not devices:
        raise CutError("the netlist holds no device")
    return Flat(devices, capacitors)


# structural Verilog

def read_verilog(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+\w+\s*\((.*?)\);(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise CutError(f"expected one module, found {len(modules)}")
    _, body = modules[0]
    ports = {}
    for direction, names in re.findall(r"\b(input|output|inout)\s+([^;]+);", body):
        for name in names.split(","):
            ports[name.strip()] = direction
    instances = {}
    for master, name, pins in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", body, flags=re.S | re.M):
        if master in ("input", "output", "inout", "wire", "module"):
            continue
        connections = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", pins))
        if not connections:
            raise CutError(f"instance {name} has no named connections")
        if name in instances:
            raise CutError(f"instance {name} appears twice")
        instances[name] = Instance(master, connections)
    if not instances:
        raise CutError("the module holds no instance")
    return Macro(ports, instances)


def ring_instances(macro, ring):
    found = {name: instance for name, instance in macro.instances.items() if name.startswith(ring + "_")}
    if not found:
        raise CutError(f"no instance of ring {ring} in the Verilog")
    return found


def signal_nets(instances):
    return {net for instance in instances.values()
            for pin, net in instance.pins.items() if pin not in POWER_PINS}


# device counts

def subckt_devices(text):
    """Devices of each subcircuit of a SPICE text, by subcircuit name."""
    counts, inside = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        word = words[0].lower()
        if word == ".subckt":
            inside = words[1]
            counts[inside] = 0
        elif word == ".ends":
            inside = None
        elif inside and word[0] in "xm":
            counts[inside] += 1
    return counts


# the cut

def cut(flat, macro, ring, device_counts):
    instances = ring_instances(macro, ring)
    wanted = signal_nets(instances)
    ports = sorted(name for name in macro.ports if name.startswith(ring + "_"))

    present = {node for device in flat.devices for node in device.nodes}
    missing = sorted(net for net in wanted | set(ports) if net not in present)
    if missing:
        raise CutError(f"ring {ring}: nets not found in the extraction: {', '.join(missing)}")

    by_node = {}
    for device in flat.devices:
        for node in set(device.joins):
            if node not in SUPPLIES:
                by_node.setdefault(node, []).append(device)

    nets, devices, todo = set(), {}, sorted(wanted)
    while todo:
        node = todo.pop()
        if node in nets:
            continue
        nets.add(node)
        for device in by_node.get(node, []):
            if device.name not in devices:
                devices[device.name] = device
                todo += [other for other in device.joins if other not in SUPPLIES and other not in nets]

    check_members(ring, macro, instances, nets, devices, device_counts)

    kept, moved = [], []
    for capacitor in flat.capacitors:
        inside = [node in nets or node in SUPPLIES for node in capacitor.nodes]
        if all(inside):
            kept.append(capacitor)
        elif any(node in nets for node in capacitor.nodes):
            node = next(node for node in capacitor.nodes if node in nets)
            moved.append(Capacitor(capacitor.name, (node, "VGND"), capacitor.farads))
    return Cut(ring, ports, list(devices.values()), kept, moved, nets)


def check_members(ring, macro, instances, nets, devices, device_counts):
    for device in devices.values():
        body = device.nodes[3] if len(device.nodes) == 4 else None
        if body is not None and body not in SUPPLIES and body not in nets:
            raise CutError(f"ring {ring}: body of {device.name} is on {body}, neither a supply nor a net of the ring")

    others = {}
    for name, instance in macro.instances.items():
        if name not in instances:
            for net in signal_nets({name: instance}):
                others.setdefault(net, name)
    foreign = sorted(net for net in nets if net in others)
    if foreign:
        raise CutError(f"ring {ring}: the cut reaches {', '.join(foreign[:4])} of {others[foreign[0]]}")

    prefixes = {node.split("/")[0] for node in nets if "/" in node}
    strangers = sorted(prefixes - set(instances))
    if strangers:
        raise CutError(f"ring {ring}: the cut holds devices of {', '.join(strangers[:4])}")

    unknown = sorted({instance.master for instance in instances.values() if instance.master not in device_counts})
    if unknown:
        raise CutError(f"ring {ring}: no device count for {', '.join(unknown)}")
    expected = sum(device_counts[instance.master] for instance in instances.values())
    if len(devices) != expected:
        raise CutError(f"ring {ring}: the cut holds {len(devices)} devices, its instances have {expected}")


def write_cut(result, path, source):
    lines = [f"* {result.ring}, cut from {source}",
             f".subckt {result.ring} {' '.join(result.ports)} VPWR VGND"]
    lines += [device.line for device in result.devices]
    lines += [f"{capacitor.name} {capacitor.nodes[0]} {capacitor.nodes[1]} {capacitor.farads * 1e15:.6g}f"
              for capacitor in result.capacitors]
    lines += [f"{capacitor.name}_moved {capacitor.nodes[0]} VGND {capacitor.farads * 1e15:.6g}f"
              for capacitor in result.moved]
    lines += [".ends", ""]
    Path(path).write_text("\n".join(lines))


def kit_device_counts(pdk_root):
    path = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise CutError(f"no {path}")
    return subckt_devices(path.read_text(errors="replace"))
