#!/usr/bin/env python3
"""Rings bench: every ring and kit chain of the routed macro, cut from its flat extraction."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cut as cutter  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ovtempo.limits.toml"
EXTRACTION = ROOT / "build" / "block" / "ovtempo_rings.spice"
VERILOG = ROOT / "block" / "ovtempo_rings.v"
OWN_CELLS = ["ovt_celem2ib_r_ref", "ovt_celem2ib_r_lowvar"]
TROUBLE = re.compile(r"error|aborted|failed|not found|can't|cannot|too small|singular|no such", re.I)
# ngspice goes on to the next method after these, and stops with an error if all fail
STEPPING = re.compile(r"^Warning: (Dynamic gmin|gmin|source) stepping failed")

QUOTES = "\"'"

RELEASE_NS = 1.0
RAMP_NS = 0.05
PERIODS_AFTER_START = 8


class RingsError(Exception):
    pass


@dataclasses.dataclass
class Ring:
    name: str
    kind: str
    stop_ns: float
    control: str = ""
    output: str = ""
    stages: tuple = ()
    inverted: tuple = ()
    step_ps: float = 20.0


def str_ring(sizing, stop_ns):
    name = f"str_{sizing}"
    return Ring(name, "str", stop_ns, f"{name}_reset_b", f"{name}_out",
                tuple(f"{name}_y{i}" for i in range(6)), (0, 2, 4))


RINGS = [
    str_ring("ref", 80),
    str_ring("lowvar", 320),
    # its stages switch in about 50 ps, and at 20 ps its period reads 0.75 % long
    Ring("kit_ring", "ring", 30, "kit_ring_en", "kit_ring_out", step_ps=10.0),
    Ring("kit_dlygate", "chain", 12, "kit_dlygate_in", "kit_dlygate_out"),
    Ring("kit_chain", "chain", 12, "kit_chain_in", "kit_chain_out"),
]
CHAIN_FALL_NS = 6.0


# inputs

def corner_of(name):
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise RingsError(f"no corner {name} in {LIMITS.name}")


def library_section(path, name):
    """The lines of one section of a model library, includes made absolute and nested
    sections written out. ngspice's own .lib reading is slow and gets slower with every
    circuit sourced in a session, so the header carries the section's lines instead."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == name.lower()
        elif keyword == ".endl":
            if inside:
                return lines
        elif inside and keyword == ".include":
            lines.append(f'.include "{Path(path).parent / words[1].strip(QUOTES)}"')
        elif inside and keyword == ".lib":
            lines += library_section(Path(path).parent / words[1].strip(QUOTES), words[2])
        elif inside:
            lines.append(line.strip())
    raise RingsError(f"no section {name} in {path}")


def own_header(folder, corner, temp):
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    models, init = combined / "sky130.lib.spice", combined / "spinit"
    for path in (models, init):
        if not path.is_file():
            raise RingsError(f"no {path}")
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {corner['name']} at {temp} C",
        *library_section(models, corner["process"]),
        f".temp {temp}",
        f".param vdd={corner['vdd']}",
    ]) + "\n")
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    return header


def own_cells(folder):
    texts = []
    for cell in OWN_CELLS:
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise RingsError(f"no {path}: run make first")
        texts.append(path.read_text())
    cells = folder / "cells.spice"
    cells.write_text("\n".join(texts))
    return cells


def device_counts(cells_text):
    counts = cutter.kit_device_counts(os.environ.get("PDK_ROOT", "/opt/pdk"))
    own = cutter.subckt_devices(cells_text)
    missing = [cell for cell in OWN_CELLS if not own.get(cell)]
    if missing:
        raise RingsError(f"the cells netlist defines no {', '.join(missing)}")
    return counts | own


# circuits

def source_line(ring, vdd):
    release, ramp = RELEASE_NS, RAMP_NS
    if ring.kind == "chain":
        fall = CHAIN_FALL_NS
        return (f"vin {ring.control} 0 pwl(0 0 {release}n 0 {release + ramp}n {vdd} "
                f"{fall}n {vdd} {fall + ramp}n 0)")
    return f"vctl {ring.control} 0 pwl(0 0 {release}n 0 {release + ramp}n {vdd})"


def write_circuit(folder, ring, ports, header, cells, vdd):
    lines = [
        f"* {ring.name}",
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{folder / (ring.name + ".cut.spice")}"',
        f"vpwr vpwr 0 {vdd}",
        f"xring {' '.join(ports)} vpwr 0 {ring.name}",
        source_line(ring, vdd),
        ".end",
    ]
    path = folder / f"{ring.name}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path


def vectors(ring):
    inner = [f"v(xring.{stage})" for stage in ring.stages]
    return [f"v({ring.control})", f"v({ring.output})", *inner, "i(vpwr)"]


# ngspice

def simulate(folder, jobs, step_ps=None):
    """One ngspice session for all jobs (ring, circuit), one after the other, each at its
    own maximum step unless step_ps is given."""
    commands = ["set num_threads=1"]
    for ring, circuit in jobs:
        step = (step_ps or ring.step_ps) * 1e-12
        # a stop time on the step grid can end in "timestep too small"
        stop = ring.stop_ns * 1e-9 + step / 2
        commands += [
            f"source {circuit.name}",
            f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
            f"wrdata {ring.name}.data {' '.join(vectors(ring))}",
            "destroy all",
            "remcirc",
        ]
    commands.append("quit")
    (folder / "session.cmd").write_text("\n".join(commands) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.setdefault("SPICE_USERINIT_DIR", str(folder))
    log = folder / "session.log"
    with open(log, "w") as out:
        try:
            status = subprocess.run([os.environ.get("OVT_NGSPICE", "ngspice"), "-p"],
                                    cwd=folder, stdin=open(folder / "session.cmd"), stdout=out,
                                    stderr=subprocess.STDOUT, env=environment).returncode
        except OSError as error:
            raise RingsError(f"ngspice did not start: {error}") from error
    text = log.read_text(errors="replace")
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line) and not STEPPING.match(line)]
    if status != 0 or trouble:
        raise RingsError(f"ngspice failed (exit status {status}), see {log}: " + " | ".join(trouble[:4]))
    for ring, _ in jobs:
        if not (folder / f"{ring.name}.data").is_file():
            raise RingsError(f"ngspice wrote no waveforms for {ring.name}, see {log}")


def read_waves(path, ring):
    names = vectors(ring)
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RingsError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise RingsError(f"{path} holds {data.shape[1]} columns, expected {2 * len(names)}")
    # wrdata prints nine digits, so time points closer than that repeat a time; keep the first
    steps = numpy.diff(data[:, 0])
    if numpy.any(steps < 0):
        raise RingsError(f"{path}: sample times fall")
    data = data[numpy.concatenate(([True], steps > 0))]
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


# figures

def ring_figures(ring, time, waves, vdd):
    output = waves[f"v({ring.output})"]
    figures = {}
    if ring.kind == "chain":
        fall_start = (CHAIN_FALL_NS - RAMP_NS) * 1e-9
        early = time < fall_start
        late = time >= fall_start
        source = waves[f"v({ring.control})"]
        rise = measure.delay(time[early], source[early], output[early], vdd, rising_source=True)
        fall = measure.delay(time[late], source[late], output[late], vdd, rising_source=False)
        figures[f"{ring.name}_delay_ns"] = (rise + fall) / 2 * 1e9
        return figures

    figures[f"{ring.name}_cycles"] = measure.cycles(time, output, vdd)
    if ring.kind == "str":
        levels = [waves[f"v(xring.{stage})"][-1] for stage in ring.stages]
        figures[f"{ring.name}_tokens"] = measure.str_tokens(levels, ring.inverted, vdd)
    period = measure.period(time, output, vdd)
    if period is not None:
        first = measure.crossings(time, output, vdd / 2, rising=True)[0]
        held = (time[-1] - first) / period
        if held < PERIODS_AFTER_START:
            raise RingsError(f"{ring.name}: the run holds {held:.1f} periods after start-up, "
                             f"fewer than {PERIODS_AFTER_START}; lengthen its stop time")
        figures[f"{ring.name}_period_ns"] = period * 1e9
        energy = measure.energy_per_cycle(time, output, waves["i(vpwr)"], vdd)
        figures[f"{ring.name}_energy_fj"] = energy * 1e15
    return figures


def cut_rings(folder, extraction, verilog, cells, names):
    """Write <ring>.cut.spice for each named ring, and give each ring's ports."""
    for path, what in ((extraction, "extraction"), (verilog, "Verilog"), (cells, "cells netlist")):
        if not Path(path).is_file():
            raise RingsError(f"no {what} {path}")
    flat = cutter.read_flat(Path(extraction).read_text(errors="replace"))
    macro = cutter.read_verilog(Path(verilog).read_text())
    counts = device_counts(Path(cells).read_text(errors="replace"))

    ports = {}
    for ring in (ring for ring in RINGS if ring.name in names):
        result = cutter.cut(flat, macro, ring.name, counts)
        absent = [net for net in (ring.control, ring.output, *ring.stages) if net not in result.nets]
        if absent:
            raise RingsError(f"{ring.name}: no net {', '.join(absent)} in its cut")
        cutter.write_cut(result, folder / f"{ring.name}.cut.spice", extraction)
        print(f"cut {ring.name}: {len(result.devices)} devices, {len(result.capacitors)} capacitors, "
              f"{len(result.moved)} coupling capacitors moved to VGND, {result.moved_ff:.3f} fF in all")
        ports[ring.name] = result.ports
    return ports


def measure_rings(folder, ports, header, cells, vdd, step_ps=None):
    """Simulate the cut rings in folder, one session, and give their figures."""
    if not Path(header).is_file():
        raise RingsError(f"no header {header}")
    rings = [ring for ring in RINGS if ring.name in ports]
    jobs = [(ring, write_circuit(folder, ring, ports[ring.name], header, cells, vdd)) for ring in rings]
    simulate(folder, jobs, step_ps)
    figures = {}
    for ring, _ in jobs:
        time, waves = read_waves(folder / f"{ring.name}.data", ring)
        figures |= ring_figures(ring, time, waves, vdd)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, help="temperature for our own header, in C")
    parser.add_argument("--extraction", type=Path, default=EXTRACTION)
    parser.add_argument("--verilog", type=Path, default=VERILOG)
    parser.add_argument("--rings", nargs="+", default=[ring.name for ring in RINGS])
    parser.add_argument("--step-ps", type=float, help="one maximum step for every ring, in ps")
    options = parser.parse_args(argv)

    started = clock.monotonic()
    try:
        unknown = sorted(set(options.rings) - {ring.name for ring in RINGS})
        if unknown:
            raise RingsError(f"no ring {', '.join(unknown)}")
        if not options.corner or not options.dir:
            raise RingsError("give --corner and --dir, or run under signoff")
        folder = options.dir.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            corner = corner_of(options.corner)
            temp = corner["temp"] if options.temp is None else options.temp
            header, cells, vdd = own_header(folder, corner, temp), own_cells(folder), float(corner["vdd"])
        ports = cut_rings(folder, options.extraction.resolve(), options.verilog.resolve(), cells, options.rings)
        figures = measure_rings(folder, ports, header, cells, vdd, options.step_ps)
    except (RingsError, cutter.CutError, measure.MeasureError) as failure:
        print(f"rings: {failure}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value!r}")
    print(f"rings at {options.corner} took {(clock.monotonic() - started) / 60:.2f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
