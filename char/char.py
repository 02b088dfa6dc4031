#!/usr/bin/env python3
"""Characterise one cell at one corner in one ngspice session, written as JSON."""

import argparse
import hashlib
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from arcs import (edge_groups, edge_key, keep_slowest, pair_arcs, plan_arcs,  # noqa: E402,F401
                  slowest_sides, switching)
from logic import CellLogic, LogicError, when_text  # noqa: E402
from libertyread import read_grid  # noqa: E402
from search import bracket, greatest, least_by_margin, least_passing  # noqa: E402,F401
from session import CharError, Session, parse_measures, read_measures  # noqa: E402,F401

HERE = Path(__file__).resolve().parent
# The maximum time step of an arc's point is a twentieth of its fastest output transition,
# kept between 1 ps and 100 ps. A point is run again at a finer step until its own
# transitions allow the step it ran at; an arc's first point starts at 100 ps. Paths to a
# stored state and the runs of constraint searches keep a 20 ps ceiling, since a run whose
# output must stand still has no transition to set its step.
ARC_STEP_PS = 100.0
MAX_STEP_PS = 20.0
MIN_STEP_PS = 1.0
STEPS_PER_TRANSITION = 20
# The side-state screen only ranks side states that run alike, at a tenth of the transition.
SCREEN_STEPS_PER_TRANSITION = 10
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLE_TRIES = 10
FIRST_SETTLE_NS = 1.0
# After an edge a run lasts SETTLE_SPANS times the delay plus transition of the point before
# in the row, grown by SETTLE_GROWTH of the load's growth, and at least SETTLE_MIN_NS, and
# twice as long until the output is within 1 % of its rail. The energy is taken over that
# window less leakage. The current that follows an edge stays below the leakage of the held
# state for tens of nanoseconds, so the window's length moves the energy a little. Windows
# of four spans grown by the whole load growth, as before, gave ovt_celem2_lowvar and
# ovt_celem2_ref energies within 0.5 % of these on three rows at tt, in about twice the
# time points.
SETTLE_SPANS = 3.0
SETTLE_GROWTH = 1 / 3
SETTLE_MIN_NS = 0.2
# Inner nodes of a stack that is off on both sides settle through leakage alone, over
# tens of microseconds, so a leakage state is held this long with a coarse step.
LEAK_HOLD_MS = 10.0
LEAK_LEAD_NS = 5.0
# A stored side state is reached from a vector that sets the state, one input change at a
# time, each vector held LEAD_NS and twice as long until the output sits within 1 % of its
# rail and no inner node moves faster than NODE_RATE of the supply per nanosecond, both over
# the second half of the last one. A node that a pass device charges past its threshold
# creeps on for microseconds, so a rate and not a level is asked for. At this rate the 5 ns
# hold of ovt_celem2_ref's B arcs gives delays within 0.1 % of a 10 ns hold.
LEAD_NS = 5.0
NODE_RATE = 0.01
# That path is run once for each side state at the coarsest step, and every run from the
# state starts at an operating point with each inner node and the output held at the
# voltage it had FIRST_EVENT_NS before the end of the path, through FORCE_SIEMENS, let go
# over the first FORCE_RELEASE_PS. Its first edge comes FIRST_EVENT_NS after the start.
# A return edge in the same run waits beyond its first edge's settling time from
# RETURN_WAIT_NS, doubled until the output and inner nodes are quiet in the same way.
FIRST_EVENT_NS = 0.2
FORCE_SIEMENS = 0.01
FORCE_RELEASE_PS = 10.0
RETURN_WAIT_NS = 0.625
CAP_POINT = (2, 0)
LEVEL_MARGIN = 0.01
STOP_GRID = 10e-12
# A recovery, removal or pulse width is the least time between the two edges at which the
# output still ends at its rail and first crosses 50 % at most 10 % later than with the edges
# far apart. Where the output must stand, it may stray at most 10 % of the swing further.
# The first crossing is taken because a fast related edge that comes while the output is
# near 50 % couples it back across (lowvar, up to 0.17 ns later), although the cell stores.
DEGRADE = 0.10
FINAL_MARGIN = 0.10
FAR_NS = 1.0
# The first point of a constraint table is searched to 0.5 ps. Every other one starts from
# its neighbour's value and a tenth of it above or below, and ends at 0.2 % of it.
RACE_RESOLUTION_PS = 0.5
RACE_SHARE = 0.002
NEAR_SHARE = 0.1
NEAR_MIN_NS = 0.02
# A trial of a search runs for twice the time the output needs to pass after the last edge,
# and the value found is run once more with the edges' full settling time.
PROBE_FACTOR = 2.0
# The step that the far-apart runs' own transitions ask for is taken this much finer, so
# that a run at that step does not ask again for a hair less.
STEP_SHORTFALL = 0.95
MEASURE_NAMES = {"dly", "tfirst", "tsecond", "tback", "supplyat", "supplyend", "pinat",
                 "pinend", "vpremin", "vpremax", "vend", "vstart", "ileak", "vout", "tcross", "vtop",
                 "vbottom", "vbetween"}


def expand(path):
    """A table path, with $VARIABLES, relative to the project's root."""
    text = os.path.expandvars(path)
    if "$" in text:
        raise CharError(f"unset variable in path '{path}'")
    return HERE.parent / text


def load_tables(cells_file=HERE / "cells.toml", corners_file=HERE / "corners.toml"):
    try:
        with open(cells_file, "rb") as handle:
            cells = tomllib.load(handle)
        with open(corners_file, "rb") as handle:
            corners = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cell or corner table unreadable: {error}") from error
    return cells, corners


def cell_logic(spec):
    return CellLogic(spec["inputs"], spec.get("outputs", spec.get("output")),
                     function=spec.get("function"),
                     statetable=spec.get("statetable"),
                     state_function=spec.get("state_function"))


def subckt_lines(netlist, cell):
    """The header and body lines of one subcircuit, continuation lines joined."""
    pattern = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
    joined = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for number, line in enumerate(joined):
        match = pattern.match(line)
        if match and match.group(1) == cell:
            body = []
            for follow in joined[number + 1:]:
                if re.match(r"^\s*\.ends\b", follow, re.IGNORECASE):
                    return line, body
                body.append(follow)
            raise CharError(f"subcircuit {cell} in {netlist} has no .ends")
    raise CharError(f"{netlist} has no subcircuit {cell}")


def subckt_ports(netlist, cell):
    header, _ = subckt_lines(netlist, cell)
    return [port for port in header.split()[2:] if "=" not in port]


def inner_nets(netlist, cell):
    """Nets of the subcircuit that are not its ports, in lower case as ngspice names them."""
    header, body = subckt_lines(netlist, cell)
    ports = {port.lower() for port in header.split()[2:] if "=" not in port}
    found = set()
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind == "x":
            terminals = [field for field in fields[1:] if "=" not in field][:-1]
        elif kind == "m":
            terminals = fields[1:5]
        elif kind in "crd":
            terminals = fields[1:3]
        else:
            raise CharError(f"{cell}: cannot read the nets of '{line.strip()}'")
        found.update(terminal.lower() for terminal in terminals)
    return sorted(found - ports - {"0"})


# ngspice session

def net(name):
    return name.lower()


def write_deck(workdir, cell, spec, corner, netlist, ports, logic, held=()):
    pdk = expand("$PDK_ROOT")
    supply = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    known = set(logic.inputs) | set(logic.outputs) | set(supply)
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise CharError(f"{cell}: ports {unknown} are neither pins nor supplies")
    # a measure named as a node hides that node's vector from every later measure
    clashes = {net(pin) for pin in logic.inputs + logic.outputs} & MEASURE_NAMES
    if clashes:
        raise CharError(f"{cell}: pins {sorted(clashes)} are named as measures")
    connections = " ".join(supply.get(port, net(port)) for port in ports)
    lines = [
        f"* ovtempo characterisation: {cell} at {corner['name']}",
        ".option scale=1e-6",
        f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" {corner["process"]}',
        f'.include "{netlist}"',
        f".temp {corner['temp']}",
        f"vpwr vpwr 0 {corner['vdd']}",
        "vgnd vgnd 0 0",
        f"xdut {connections} {cell}",
    ]
    for pin in logic.inputs:
        lines.append(f"vin_{net(pin)} {net(pin)} 0 pwl(0 0 1n 0)")
    # every output carries the load, as signoff's arcs check loads them
    lines += [f"cload_{net(pin)} {net(pin)} 0 1f" for pin in logic.outputs]
    # The charge that the supply and each input source deliver is integrated by ngspice
    # itself, on a 1 F capacitor for each. Integrating the saved currents afterwards misses
    # how a step at a breakpoint was taken, and at a 20 ps step a fast edge's supply charge
    # then came out up to 3 % off, depending on where the steps fell.
    lines.append("vmeter_on meter_on 0 pwl(0 0 1n 0)")
    for name, source in [("supply", "vpwr")] + [(net(pin), f"vin_{net(pin)}")
                                                for pin in logic.inputs]:
        lines += [f"bmeter_{name} 0 meter_{name} i = v(meter_on) * i({source})",
                  f"cmeter_{name} meter_{name} 0 1",
                  f"rmeter_{name} meter_{name} 0 1e15"]
    if held:
        lines.append("vforce_on force_on 0 pwl(0 0 1n 0)")
    for number, node in enumerate(held):
        lines += [f"vforce{number} force{number} 0 pwl(0 0 1n 0)",
                  f"bforce{number} {node} 0 i = v(force_on) * (v({node}) - v(force{number})) "
                  f"* {FORCE_SIEMENS:g}"]
    lines.append(".end")
    deck = workdir / "deck.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def pwl_commands(logic, vectors, times, ramps, vdd):
    """alter lines giving each input its level through the sequence of vectors."""
    commands = []
    for pin in logic.inputs:
        points = [0.0, vdd * vectors[0][pin]]
        for vector, previous, start, ramp in zip(vectors[1:], vectors, times, ramps):
            if vector[pin] != previous[pin]:
                points += [start, vdd * previous[pin], start + ramp, vdd * vector[pin]]
        if len(points) == 2:
            points += [1e-9, points[1]]
        values = " ".join(f"{value:.6g}" for value in points)
        commands.append(f"alter @vin_{net(pin)}[pwl] = [ {values} ]")
    return commands


def stop_time(end, step):
    # a stop time that is a whole number of maximum steps ends in "timestep too small",
    # so it sits half a step off that grid
    return math.ceil(end / STOP_GRID) * STOP_GRID + step / 2


def clamp_step(transition):
    return min(MAX_STEP_PS * 1e-12, max(MIN_STEP_PS * 1e-12, transition / STEPS_PER_TRANSITION))


def arc_step(transition, per_transition=STEPS_PER_TRANSITION):
    return min(ARC_STEP_PS * 1e-12, max(MIN_STEP_PS * 1e-12, transition / per_transition))


def next_settle(span, load, next_load):
    """The settling time after the edge at the next load of a row, from the delay plus
    transition at this one."""
    growth = 1 + SETTLE_GROWTH * (next_load / load - 1)
    return max(SETTLE_MIN_NS * 1e-9, SETTLE_SPANS * span * growth)


def settle_across(span, loads, first, after):
    """The settling time at loads[after] from the delay plus transition at loads[first],
    grown over the loads between as if each had run."""
    for k in range(first, after - 1):
        span = next_settle(span, loads[k], loads[k + 1]) / SETTLE_SPANS
    return next_settle(span, loads[after - 1], loads[after])


def starts_alike(found, rests, vdd):
    """Whether every node is within 1 % of the supply of where a run of its own starts."""
    if len(found) != len(rests):
        raise CharError("unequal node lists")
    return all(abs(value - rest) <= LEVEL_MARGIN * vdd for value, rest in zip(found, rests))


def nodes_quiet(moves, window, vdd):
    """Whether no inner node moved faster than NODE_RATE of the supply per nanosecond over
    a window (s). moves maps each node to its max less min there."""
    limit = NODE_RATE * vdd * window * 1e9
    return all(move <= limit for move in moves.values())


class Characteriser:
    def __init__(self, cell, spec, corner, netlist, workdir, fixed_step_ps=None, binary=None):
        self.cell = cell
        self.spec = spec
        self.corner = corner
        self.vdd = float(corner["vdd"])
        self.logic = cell_logic(spec)
        if spec.get("clear"):
            self.logic.clear_level(spec["clear"])
        self.fixed_step = fixed_step_ps * 1e-12 if fixed_step_ps else None
        self.netlist = netlist
        if not netlist.is_file():
            raise CharError(f"netlist {netlist} is missing")
        ports = subckt_ports(netlist, cell)
        self.inner = inner_nets(netlist, cell)
        workdir.mkdir(parents=True, exist_ok=True)
        self.output = net(self.logic.output)
        self.outputs = [net(pin) for pin in self.logic.outputs]
        # held at the start of a run from a stored state
        self.nodes = [f"xdut.{node}" for node in self.inner] + self.outputs
        self.held = self.nodes if self.logic.has_state else []
        deck = write_deck(workdir, cell, spec, corner, netlist, ports, self.logic, self.held)
        saved = [f"v({net(pin)})" for pin in self.logic.inputs]
        saved += [f"v({out})" for out in self.outputs] + ["i(vpwr)"]
        saved += [f"i(vin_{net(pin)})" for pin in self.logic.inputs]
        saved += ["v(meter_supply)"] + [f"v(meter_{net(pin)})" for pin in self.logic.inputs]
        saved += [f"v(xdut.{node})" for node in self.inner]
        self.session = Session(workdir, deck.name, binary, saved)
        self.starts = {}
        self.leads = {}
        self.rests = {}
        self.per_transition = STEPS_PER_TRANSITION

    def load_commands(self, load):
        return [f"alter cload_{out} = {load:.6g}" for out in self.outputs]

    def levels_of(self, level):
        """Every output's level: a level of the first output alone, or a map of them."""
        if isinstance(level, dict):
            return {net(pin): value for pin, value in level.items()}
        return {self.output: level}

    # stored states

    def start_state(self, path, level):
        """The voltage of each held node at the end of a path, where the outputs are at their
        levels (a level of the first output, or a map of every output's), from one run
        through it at the coarsest step, or None for a path that is its own operating
        point."""
        if len(path) == 1:
            return None
        key = path_key(path)
        if key in self.starts:
            return self.starts[key]
        vdd = self.vdd
        levels = self.levels_of(level)
        minimum_ramp = 0.01e-9 / (SLEW_HIGH - SLEW_LOW)
        lead = LEAD_NS * 1e-9
        step = MAX_STEP_PS * 1e-12
        for _ in range(SETTLE_TRIES):
            times = [lead * k for k in range(1, len(path))]
            end = lead * len(path)
            commands = self.load_commands(1e-15) + self.force_commands()
            commands += pwl_commands(self.logic, path, times,
                                     [minimum_ramp] * (len(path) - 1), vdd)
            self.session.run(commands)
            self.session.tran(stop_time(end, step), step)
            quiet = end - lead / 2
            capture = end - FIRST_EVENT_NS * 1e-9
            commands, names = [], []
            for number, out in enumerate(levels):
                suffix = "" if number == 0 else str(number)
                commands += [
                    f"meas tran vpremin{suffix} min v({out}) from={quiet:.12g} to={end:.12g}",
                    f"meas tran vpremax{suffix} max v({out}) from={quiet:.12g} to={end:.12g}"]
                names += [f"vpremin{suffix}", f"vpremax{suffix}"]
            commands += self.quiet_commands("n", quiet, end)
            commands += [f"meas tran held{number} find v({node}) at={capture:.12g}"
                         for number, node in enumerate(self.held)]
            lines = self.session.run(commands, check_errors=False)
            values = parse_measures(lines, names + [
                f"held{number}" for number in range(len(self.held))])
            off = False
            for number, (out, wanted) in enumerate(levels.items()):
                suffix = "" if number == 0 else str(number)
                off |= max(abs(values[f"vpremin{suffix}"] - vdd * wanted),
                           abs(values[f"vpremax{suffix}"] - vdd * wanted)) > LEVEL_MARGIN * vdd
            if off or not nodes_quiet(self.node_moves(lines, "n"), lead / 2, vdd):
                lead *= 2
                continue
            self.starts[key] = [values[f"held{number}"] for number in range(len(self.held))]
            self.leads[key] = lead
            return self.starts[key]
        raise CharError(f"{self.cell}: outputs or inner nodes not settled along {path} "
                        f"in {SETTLE_TRIES} tries")

    def resting(self, side):
        """The voltage of every node at the start of a run of one side state alone."""
        path = self.logic.path_to(side["before"], side["state"])
        if len(path) > 1:
            return self.start_state(path, side.get("levels_before", side["out_before"]))
        key = path_key(path)
        if key not in self.rests:
            commands = self.load_commands(1e-15) + self.force_commands()
            commands += pwl_commands(self.logic, path, [], [], self.vdd)
            self.session.run(commands)
            self.session.tran(stop_time(FIRST_EVENT_NS * 1e-9, 1e-12), 1e-12)
            commands = [f"meas tran rest{number} find v({node}) at=0"
                        for number, node in enumerate(self.nodes)]
            values = parse_measures(self.session.run(commands, check_errors=False),
                                    [f"rest{number}" for number in range(len(self.nodes))])
            self.rests[key] = [values[f"rest{number}"] for number in range(len(self.nodes))]
        return self.rests[key]

    def force_commands(self, volts=None, meters=False):
        """alter lines that hold every held node at the given voltages for the operating
        point, or that hold nothing, and that start the charge meters or leave them out of
        the run."""
        commands = ["alter @vmeter_on[pwl] = [ 0 0 1e-12 1 ]" if meters
                    else "alter @vmeter_on[pwl] = [ 0 0 1e-09 0 ]"]
        if not self.held:
            return commands
        if volts is None:
            return commands + ["alter @vforce_on[pwl] = [ 0 0 1e-09 0 ]"]
        commands += [f"alter @vforce_on[pwl] = [ 0 1 {FORCE_RELEASE_PS * 1e-12:.6g} 0 ]"]
        commands += [f"alter @vforce{number}[pwl] = [ 0 {value:.9g} 1e-09 {value:.9g} ]"
                     for number, value in enumerate(volts)]
        return commands

    def quiet_commands(self, name, start, end):
        """Measures of each inner node's movement between two times."""
        commands = []
        for number, node in enumerate(self.inner):
            commands += [
                f"meas tran {name}hi{number} max v(xdut.{node}) from={start:.12g} to={end:.12g}",
                f"meas tran {name}lo{number} min v(xdut.{node}) from={start:.12g} to={end:.12g}"]
        return commands

    def node_moves(self, lines, name):
        names = [f"{name}{kind}{number}" for number in range(len(self.inner))
                 for kind in ("hi", "lo")]
        values = parse_measures(lines, names)
        return {node: values[f"{name}hi{number}"] - values[f"{name}lo{number}"]
                for number, node in enumerate(self.inner)}

    # leakage runs

    def transient(self, vectors, edge_ramp, settle, load, step, lead):
        """One run: vectors[0] at DC, each later vector `lead` apart, then `settle` after the
        last edge, which is ramped."""
        minimum_ramp = 0.01e-9 / (SLEW_HIGH - SLEW_LOW)
        times = [lead * (k + 1) for k in range(len(vectors) - 1)]
        ramps = [minimum_ramp] * (len(vectors) - 2) + [edge_ramp]
        edge = times[-1]
        stop = stop_time(edge + edge_ramp + settle, step)
        commands = self.load_commands(load) + self.force_commands()
        commands += pwl_commands(self.logic, vectors, times, ramps, self.vdd)
        self.session.run(commands)
        return edge, self.session.tran(stop, step)

    def leakage(self):
        states = []
        logic = self.logic
        for vector in logic.vectors():
            for state in logic.stable_states(vector):
                path = logic.path_to(vector, state)
                _, levels = logic.settle_all(vector, state)
                hold = LEAK_HOLD_MS * 1e-3
                vectors = path + [dict(vector)]
                edge, stop = self.transient(vectors, 0.01e-9, hold, 0.0005e-12,
                                            hold / 100, LEAK_LEAD_NS * 1e-9)
                commands = [
                    f"meas tran ileak avg i(vpwr) from={edge + hold * 0.9:.9g} to={stop:.9g}"]
                # At this step the trapezoidal rule can ring on a node from one point to
                # the next (21 mV each way on ovt_wchb_ref's L_E), so the level is a mean.
                commands += [f"meas tran vout{number or ''} avg v({net(pin)}) "
                             f"from={edge + hold * 0.9:.9g} to={stop:.9g}"
                             for number, pin in enumerate(logic.outputs)]
                names = [f"vout{number or ''}" for number in range(len(logic.outputs))]
                values = parse_measures(self.session.run(commands, check_errors=False),
                                        ["ileak"] + names)
                for pin, name in zip(logic.outputs, names):
                    if abs(values[name] - self.vdd * levels[pin]) > LEVEL_MARGIN * self.vdd:
                        raise CharError(f"{self.cell}: output {pin} at {values[name]:.3g} V "
                                        f"in leakage state {vector} state {state}")
                known = dict(vector)
                order = list(logic.inputs)
                for pin in logic.state_outputs:
                    known[pin] = levels[pin]
                    order.append(pin)
                states.append({"when": when_text(known, order), "vector": vector,
                               "state": state, "power": -values["ileak"] * self.vdd})
        return states

    # arc runs

    def group_point(self, group, slew, load, settles, steps):
        """One run through the edges of a group at one grid point. The first edge follows the
        path to its side state; a second edge is the return of the first pin. Each edge
        measures every output that it switches. settles and steps are each edge's own; the
        run takes the finest step. A second edge whose nodes do not start within 1 % of the
        supply of where its own run would start gives None, and must be run alone."""
        logic, vdd = self.logic, self.vdd
        first = group[0]["side"]
        volts = self.start_state(logic.path_to(first["before"], first["state"]),
                                 first.get("levels_before", first["out_before"]))
        vectors = [first["before"]]
        for item in group:
            vectors.append(dict(vectors[-1], **{item["pin"]: 1 - vectors[-1][item["pin"]]}))
        edge_ramp = slew / (SLEW_HIGH - SLEW_LOW)
        ramps = [edge_ramp] * len(group)
        settles, steps = list(settles), list(steps)
        waits = [0.0] * len(group)
        rests = [None] + [self.resting(item["side"]) for item in group[1:]]

        for _ in range(SETTLE_TRIES):
            step = self.fixed_step or min(steps)
            waits[0] = FIRST_EVENT_NS * 1e-9

            # times of every edge, and of each edge's window
            befores = [waits[0]] + [settle + wait for settle, wait in zip(settles, waits[1:])]
            edges, clock = [], 0.0
            for before, ramp in zip(befores, ramps):
                clock += before
                edges.append(clock)
                clock += ramp
            ends = [edge + edge_ramp + settle for edge, settle in zip(edges, settles)]
            stop = stop_time(ends[-1], step)

            commands = self.load_commands(load) + self.force_commands(volts, meters=True)
            commands += pwl_commands(logic, vectors, edges, ramps, vdd)
            self.session.run(commands)
            stop = self.session.tran(stop, step)
            ends[-1] = stop

            retry = False
            results = []
            for number, item in enumerate(group):
                outcome = self.edge_outcome(item, number, edges[number], ends[number],
                                            befores[number], slew, load, step,
                                            rests[number], vectors[0])
                if outcome is None:
                    results.append(None)
                    continue
                if outcome == "wait":
                    waits[number] = max(2 * waits[number], RETURN_WAIT_NS * 1e-9)
                    retry = True
                elif outcome == "settle":
                    settles[number] *= 2
                    retry = True
                elif isinstance(outcome, tuple):
                    steps[number] = outcome[1]
                    retry = True
                else:
                    results.append(outcome)
            if not retry:
                return results, settles
        names = " and ".join(item["pin"] + " " + "/".join(f"{pin} {edge}"
                                                         for pin, edge in item["outputs"])
                             for item in group)
        raise CharError(f"{self.cell} {names}: no settled run with a fitting step "
                        f"in {SETTLE_TRIES} tries (slew {slew:.3g}, load {load:.3g})")

    def edge_outcome(self, item, number, edge, end, before, slew, load, step, rest, start):
        """The figures of one edge of a run, or None where a second edge does not start as its
        own run would, or what must change before the run is taken: "wait" for a longer
        quiet time before the edge, "settle" for a longer window after it, or ("step", s)
        for a finer step."""
        vdd = self.vdd
        pin = net(item["pin"])
        after_edge = edge * (1 - 1e-6)
        quiet = edge - before / 2
        pin_edge = item["side"]["pin_edge"]
        commands = [f"meas tran supplyat find v(meter_supply) at={edge:.12g}",
                    f"meas tran supplyend find v(meter_supply) at={end:.12g}",
                    f"meas tran pinat find v(meter_{pin}) at={edge:.12g}",
                    f"meas tran pinend find v(meter_{pin}) at={end:.12g}"]
        for index, (output, out_edge) in enumerate(item["outputs"]):
            out, suffix = net(output), "" if index == 0 else str(index)
            low, high = (SLEW_LOW, SLEW_HIGH) if out_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
            back = "fall" if out_edge == "rise" else "rise"
            commands += [
                f"meas tran dly{suffix} trig v({pin}) val={vdd / 2:.6g} {pin_edge}=1 "
                f"td={after_edge:.9g} targ v({out}) val={vdd / 2:.6g} {out_edge}=1 "
                f"td={after_edge:.9g}",
                f"meas tran tfirst{suffix} when v({out})={low * vdd:.6g} {out_edge}=LAST "
                f"td={after_edge:.9g} to={end:.12g}",
                f"meas tran tsecond{suffix} when v({out})={high * vdd:.6g} {out_edge}=1 "
                f"td={after_edge:.9g}",
                f"meas tran tback{suffix} when v({out})={vdd / 2:.6g} {back}=1 "
                f"td={after_edge:.9g} to={end:.12g}",
                f"meas tran vpremin{suffix} min v({out}) from={quiet:.12g} to={edge:.12g}",
                f"meas tran vpremax{suffix} max v({out}) from={quiet:.12g} to={edge:.12g}",
                f"meas tran vend{suffix} find v({out}) at={end:.12g}",
                f"meas tran vstart{suffix} find v({out}) at={edge:.12g}",
            ]
        if number:
            commands += self.quiet_commands("n", quiet, edge)
            commands += [f"meas tran rest{k} find v({node}) at={edge:.12g}"
                         for k, node in enumerate(self.nodes)]
        lines = self.session.run(commands, check_errors=False)
        suffixes = ["" if index == 0 else str(index) for index in range(len(item["outputs"]))]
        values = parse_measures(lines, [f"{name}{suffix}" for suffix in suffixes
                                        for name in ("vpremin", "vpremax", "vend")])
        moves = self.node_moves(lines, "n") if number else {}
        if number:
            found = parse_measures(lines, [f"rest{k}" for k in range(len(self.nodes))])
            if not starts_alike([found[f"rest{k}"] for k in range(len(self.nodes))], rest, vdd):
                return None

        # every output at its rail and the inner nodes quiet before the edge
        for (output, out_edge), suffix in zip(item["outputs"], suffixes):
            start_level = 0.0 if out_edge == "rise" else vdd
            if max(abs(values[f"vpremin{suffix}"] - start_level),
                   abs(values[f"vpremax{suffix}"] - start_level)) > LEVEL_MARGIN * vdd:
                if not number:
                    raise CharError(f"{self.cell}: output {output} not at its rail at the "
                                    f"start from {start}")
                return "wait"
        if not nodes_quiet(moves, before / 2, vdd):
            return "wait"
        for (output, out_edge), suffix in zip(item["outputs"], suffixes):
            expected_end = vdd if out_edge == "rise" else 0.0
            if abs(values[f"vend{suffix}"] - expected_end) > LEVEL_MARGIN * vdd:
                return "settle"

        # An output that comes back through 50 % has no single delay. One that only
        # glitches through its first slew threshold (a fast input couples into it)
        # is timed from the last crossing of that threshold.
        values.update(parse_measures(lines, ["supplyat", "supplyend", "pinat", "pinend"]))
        outputs, wanted = {}, None
        for (output, out_edge), suffix in zip(item["outputs"], suffixes):
            if any(re.match(rf"^\s*tback{suffix}\s*=", line) for line in lines):
                raise CharError(f"{self.cell} {item['pin']} to {output} {out_edge}: the output "
                                f"turns back through {vdd / 2:.3g} V (slew {slew:.3g}, "
                                f"load {load:.3g})")
            values.update(parse_measures(lines, [f"{name}{suffix}" for name in
                                                 ("dly", "tfirst", "tsecond", "vstart")]))
            first, second = values[f"tfirst{suffix}"], values[f"tsecond{suffix}"]
            if not edge < first < second < end:
                raise CharError(f"{self.cell} {item['pin']} to {output} {out_edge}: output "
                                f"edge outside its window (slew {slew:.3g}, load {load:.3g})")
            transition = second - first
            wanted = min(wanted or 1.0, arc_step(transition, self.per_transition))
            outputs[output] = {"delay": values[f"dly{suffix}"], "transition": transition,
                               "swing": values[f"vend{suffix}"] - values[f"vstart{suffix}"],
                               "edge": out_edge}
        if not self.fixed_step and step > wanted * 1.001:
            return "step", wanted
        return {"outputs": outputs,
                "supply_charge": values["supplyat"] - values["supplyend"],
                "pin_charge": abs(values["pinend"] - values["pinat"]),
                "window": end - edge,
                "step": step}

    def sweep(self, group, slews, loads, leakage, points):
        """Every table of each output of each edge of a group over the grid, or over the
        given points."""
        rows, columns = len(slews), len(loads)
        tables = [{output: {key: [[None] * columns for _ in range(rows)]
                            for key in ("delay", "transition", "energy", "pin_charge",
                                        "step_ps")}
                   for output, _ in item["outputs"]} for item in group]
        leaks = []
        for item in group:
            side = item["side"]
            after = dict(side["before"], **{item["pin"]: 1 - side["before"][item["pin"]]})
            leak = next((s["power"] for s in leakage if s["vector"] == after
                         and s["state"] == side["after_state"]), None)
            if leak is None:
                raise CharError(f"no leakage state for {after}")
            leaks.append(leak)
        first_settles = [FIRST_SETTLE_NS * 1e-9] * len(group)
        first_steps = [ARC_STEP_PS * 1e-12] * len(group)
        paired = len(group) > 1
        last_row = None
        for i, slew_ns in enumerate(slews):
            if points is not None and not any(row == i for row, _ in points):
                continue
            settles, steps = list(first_settles), list(first_steps)
            # after a skipped row a point starts at the coarsest step and is refined
            if last_row is not None and last_row != i - 1:
                steps = [ARC_STEP_PS * 1e-12] * len(group)
            last_row = i
            for j, load_pf in enumerate(loads):
                if points is not None and (i, j) not in points:
                    continue
                slew, load = slew_ns * 1e-9, load_pf * 1e-12
                if paired:
                    results, used = self.group_point(group, slew, load, settles, steps)
                else:
                    results, used = [], []
                    for number, item in enumerate(group):
                        alone, settled = self.group_point([item], slew, load,
                                                          [settles[number]], [steps[number]])
                        results += alone
                        used += settled
                if paired and results[1] is None:
                    paired = False
                    alone, settled = self.group_point([group[1]], slew, load, [settles[1]],
                                                      [steps[1]])
                    results[1], used[1] = alone[0], settled[0]
                for number, result in enumerate(results):
                    figures = result["outputs"].values()
                    span = max(f["delay"] + f["transition"] for f in figures)
                    fastest = min(f["transition"] for f in figures)
                    if j == 0:
                        first_settles[number] = max(used[number], 4 * span)
                        first_steps[number] = arc_step(fastest, self.per_transition)
                    # the supply's energy less leakage and what it put on the loads that
                    # rose, C_load * VDD^2 once an output has settled and a little less
                    # within 1 % of the rail; every output that switched gives the whole
                    energy = result["supply_charge"] * self.vdd \
                        - leaks[number] * result["window"]
                    for figure in figures:
                        if figure["edge"] == "rise":
                            energy -= load * self.vdd * figure["swing"]
                    for output, figure in result["outputs"].items():
                        table = tables[number][output]
                        table["delay"][i][j] = figure["delay"] * 1e9
                        table["transition"][i][j] = figure["transition"] * 1e9
                        table["energy"][i][j] = energy * 1e12
                        table["pin_charge"][i][j] = result["pin_charge"]
                        table["step_ps"][i][j] = result["step"] * 1e12
                    steps[number] = arc_step(fastest, self.per_transition)
                    after = next((k for k in range(j + 1, columns)
                                  if points is None or (i, k) in points), None)
                    if after is not None:
                        settles[number] = settle_across(span, loads, j, after)
                        if after != j + 1:
                            steps[number] = ARC_STEP_PS * 1e-12
        return tables

    def screen(self, planned, slews, loads, leakage):
        """The side states of each arc worth a whole grid: those slowest at one of the
        table's four corner points. An edge that serves several arcs runs once."""
        corners = {(0, 0), (0, len(loads) - 1), (len(slews) - 1, 0),
                   (len(slews) - 1, len(loads) - 1)}
        found = {}
        for arc in planned:
            if len(arc["sides"]) < 2:
                continue
            for side in arc["sides"]:
                key = edge_key(arc["pin"], side)
                if key not in found:
                    item = {"pin": arc["pin"], "side": side, "outputs": switching(side)}
                    self.per_transition = SCREEN_STEPS_PER_TRANSITION
                    try:
                        found[key] = self.sweep([item], slews, loads, leakage, corners)[0]
                    finally:
                        self.per_transition = STEPS_PER_TRANSITION
        kept = []
        for arc in planned:
            if len(arc["sides"]) < 2:
                kept.append(arc["sides"])
                continue
            delays = []
            for side in arc["sides"]:
                table = found[edge_key(arc["pin"], side)][arc["output"]]["delay"]
                delays.append({(i, j): table[i][j] for i, j in corners})
            kept.append([arc["sides"][k] for k in slowest_sides(delays)])
        return kept

    # clear pin checks

    def levels_through(self, start, state, events):
        """The output before the events and after each, in the order of their times."""
        vector = dict(start)
        state, output = self.logic.settle(vector, state)
        levels = [output]
        for pin, _, _ in sorted(events, key=lambda event: event[1]):
            vector[pin] = 1 - vector[pin]
            state, output = self.logic.settle(vector, state)
            levels.append(output)
        return levels

    def event_run(self, path, events, load, step, settle, before, direction=None,
                  origin=None, between=False):
        """One run from the end of path, then events (pin, time of its 50 % crossing, slew)
        that each turn their pin over. Times are from the first event."""
        inputs, vdd, out = self.logic.inputs, self.vdd, self.output
        volts = self.start_state(path, before)
        ramps = [slew / (SLEW_HIGH - SLEW_LOW) for _, _, slew in events]
        starts = [time - ramp / 2 for (_, time, _), ramp in zip(events, ramps)]
        first = FIRST_EVENT_NS * 1e-9
        zero = first - min(starts)
        last = zero + max(begin + ramp for begin, ramp in zip(starts, ramps))
        stop = stop_time(last + settle, step)

        # inputs
        commands = self.load_commands(load) + self.force_commands(volts)
        for pin in inputs:
            level = path[-1][pin]
            track = [(0.0, level)]
            for (name, _, _), begin, ramp in sorted(zip(events, starts, ramps),
                                                    key=lambda event: event[1]):
                if name != pin:
                    continue
                begin += zero
                if begin < track[-1][0] - 1e-15:
                    raise CharError(f"{self.cell}: edges of {pin} overlap")
                if begin > track[-1][0] + 1e-15:
                    track.append((begin, level))
                level = 1 - level
                track.append((begin + ramp, level))
            if len(track) == 1:
                track.append((1e-9, level))
            values = " ".join(f"{time:.12g} {vdd * value:.6g}" for time, value in track)
            commands.append(f"alter @vin_{net(pin)}[pwl] = [ {values} ]")
        self.session.run(commands)
        stop = self.session.tran(stop, step)

        # output
        quiet = first / 2
        commands = [
            f"meas tran vpremin min v({out}) from={quiet:.12g} to={first:.12g}",
            f"meas tran vpremax max v({out}) from={quiet:.12g} to={first:.12g}",
            f"meas tran vend find v({out}) at={stop:.12g}",
            f"meas tran vtop max v({out}) from={first:.12g} to={stop:.12g}",
            f"meas tran vbottom min v({out}) from={first:.12g} to={stop:.12g}",
        ]
        if direction:
            marks = (SLEW_LOW, SLEW_HIGH) if direction == "rise" else (SLEW_HIGH, SLEW_LOW)
            commands += [
                f"meas tran tcross when v({out})={vdd / 2:.6g} {direction}=1 td={first:.12g}",
                f"meas tran tfirst when v({out})={marks[0] * vdd:.6g} {direction}=1 "
                f"td={first:.12g}",
                f"meas tran tsecond when v({out})={marks[1] * vdd:.6g} {direction}=1 "
                f"td={first:.12g}",
            ]
        if between:
            second = zero + sorted(starts)[1]
            commands.append(f"meas tran vbetween find v({out}) at={second:.12g}")
        lines = self.session.run(commands, check_errors=False)
        values = parse_measures(lines, ["vpremin", "vpremax", "vend", "vtop", "vbottom"]
                                + ["vbetween"] * between)
        values.update(read_measures(lines, ["tcross", "tfirst", "tsecond"]))
        if max(abs(values["vpremin"] - vdd * before),
               abs(values["vpremax"] - vdd * before)) > LEVEL_MARGIN * vdd:
            raise CharError(f"{self.cell}: output not at {before} at the first edge "
                            f"from {path[-1]}")
        crossing = values.get("tcross")
        delay = None
        if origin is not None and crossing is not None:
            delay = crossing - (zero + events[origin][1])
        transition = None
        if "tfirst" in values and "tsecond" in values:
            transition = abs(values["tsecond"] - values["tfirst"])
        stray = values["vtop"] / vdd if before == 0 else 1 - values["vbottom"] / vdd
        return {"final": values["vend"], "delay": delay, "stray": stray,
                "transition": transition, "between": values.get("vbetween")}

    def least_time(self, start, state, events, load, floor=None, near=None):
        """The least gap in events(gap) at which the cell ends as with the edges far apart,
        pushed out or disturbed by at most DEGRADE. Without a floor the two edges swap
        places below zero, and the two orders must end differently. near is what the
        neighbouring table point found; the search then starts from its value and step.
        Returns the gap and what the next point can start from."""
        logic, vdd = self.logic, self.vdd
        path = logic.path_to(start, state)
        ramps = sum(slew for _, _, slew in events(0.0)) / (SLEW_HIGH - SLEW_LOW)
        far = ramps + FAR_NS * 1e-9
        if near:
            far = max(far, near["far"])
        due = self.levels_through(start, state, events(far))
        expected = due[-1]
        if floor is None and self.levels_through(start, state, events(-far))[-1] == expected:
            raise CharError(f"{self.cell}: the order of {events(far)} does not matter")
        origin = 0 if due[1] != due[0] else 1 if due[2] != due[1] else None
        direction = None
        if origin is not None:
            direction = "rise" if due[origin + 1] else "fall"
        step = near["step"] if near else MAX_STEP_PS * 1e-12

        # far apart, both ways round, until settled and at a step that fits
        for _ in range(SETTLE_TRIES):
            runs, settled = [], True
            for gap in [far] if floor is not None or near else [far, -far]:
                levels = self.levels_through(start, state, events(gap))
                moved = next((k for k in (0, 1) if levels[k + 1] != levels[k]), None)
                own = None if moved is None else "rise" if levels[moved + 1] else "fall"
                order = sorted(range(2), key=lambda k: events(gap)[k][1])
                run = self.event_run(path, events(gap), load, step, far, levels[0], own,
                                     None if moved is None else order[moved], between=True)
                settled &= settled_at(run, levels, vdd)
                runs.append(run)
            if not settled:
                far *= 2
                continue
            wanted = fitting_step([run["transition"] for run in runs])
            if step > wanted * 1.001:
                step = wanted * STEP_SHORTFALL
                continue
            break
        else:
            raise CharError(f"{self.cell}: edges {events(far)} not settled or no fitting step "
                            f"in {SETTLE_TRIES} tries")

        reference = runs[0]
        if direction and reference["delay"] is None:
            raise CharError(f"{self.cell}: no output crossing with edges {events(far)}")
        passed, far_margin = race_margin(reference, reference, expected, vdd)
        if not passed:
            raise CharError(f"{self.cell}: edges far apart fail their own test")
        settle = far
        if reference["delay"] is not None:
            settle = min(far, PROBE_FACTOR * ((1 + DEGRADE) * reference["delay"]
                                              + 2 * (reference["transition"] or 0.0)))

        def evaluate(gap, long=False):
            run = self.event_run(path, events(gap), load, step, far if long else settle,
                                 due[0], direction, origin)
            return race_margin(reference, run, expected, vdd)

        # a bracket, from the neighbour's value or from the far edges
        low_limit = -far if floor is None else floor
        if near:
            resolution = max(RACE_RESOLUTION_PS * 1e-12, RACE_SHARE * abs(near["value"]))
            width = max(NEAR_MIN_NS * 1e-9, NEAR_SHARE * abs(near["value"]))
            low, high, low_margin, high_margin = bracket(
                evaluate, near["value"], width, low_limit, far, far_margin, floor is None)
        else:
            resolution = RACE_RESOLUTION_PS * 1e-12
            low, high, low_margin, high_margin = low_limit, far, None, far_margin
            if floor is not None:
                low = None
        if low is None:
            passed, margin = evaluate(floor, long=True)
            if passed:
                return floor, {"value": floor, "step": step, "far": far}
            low, low_margin = floor, margin
            if high <= floor:
                high, high_margin = far, far_margin

        # the least passing gap, checked once with the full settling time
        found = least_by_margin(evaluate, low, high, low_margin, high_margin, resolution,
                                far_margin)
        if settle < far:
            passed, margin = evaluate(found, long=True)
            if not passed:
                found = least_by_margin(lambda gap: evaluate(gap, long=True), found, far,
                                        margin, far_margin, resolution, far_margin)
        return found, {"value": found, "step": step, "far": far}

    def recovery_removal(self, race, kind, related_slew, pin_slew, load, near=None):
        """Recovery: the release comes first and the related edge must wait. Removal: the
        related edge comes first and the release must wait."""
        release = (self.spec["clear"], pin_slew)
        edge = (race["related"], related_slew)
        first, second = (release, edge) if kind == "recovery" else (edge, release)

        def events(gap):
            return [(first[0], 0.0, first[1]), (second[0], gap, second[1])]
        return self.least_time(race["start"], 0, events, load, near=near)

    def pulse_width(self, vector, state, slew, load, near=None):
        """An active pulse of the clear pin from a held state. It is never given as shorter
        than one full edge of that slew."""
        pin = self.spec["clear"]

        def events(width):
            return [(pin, 0.0, slew), (pin, width, slew)]
        return self.least_time(vector, state, events, load,
                               floor=slew / (SLEW_HIGH - SLEW_LOW), near=near)

    def clear_checks(self, slews, loads):
        pin, logic = self.spec["clear"], self.logic
        active = logic.clear_level(pin)
        release_edge = "rise" if active == 0 else "fall"
        check_slews = [slews[0], slews[len(slews) // 2], slews[-1]]
        load = loads[0] * 1e-12
        checks = []

        # recovery and removal against each related edge, each point from its neighbour
        grouped = {}
        for race in logic.races(pin):
            grouped.setdefault((race["related"], race["related_edge"]), []).append(race)
        for (related, related_edge), races in grouped.items():
            for kind in ("recovery", "removal"):
                tables = []
                for race in races:
                    table, found = [], {}
                    for i, related_slew in enumerate(check_slews):
                        row = []
                        for j, pin_slew in enumerate(check_slews):
                            near = found.get((i, j - 1)) if j else found.get((i - 1, j))
                            value, found[i, j] = self.recovery_removal(
                                race, kind, related_slew * 1e-9, pin_slew * 1e-9, load, near)
                            row.append(value * 1e9)
                        table.append(row)
                    tables.append(table)
                checks.append({"kind": kind, "pin": pin, "related": related,
                               "related_edge": related_edge, "pin_edge": release_edge,
                               "slews_ns": check_slews, "values": greatest(tables),
                               "sides": [when_text(race["start"], [p for p in logic.inputs
                                                                   if p not in (pin, related)])
                                         for race in races]})

        # pulse width of the active level
        sides = logic.pulse_sides(pin)
        if sides:
            widths = []
            for vector, state in sides:
                row, near = [], None
                for slew in check_slews:
                    value, near = self.pulse_width(vector, state, slew * 1e-9, load, near)
                    row.append(value * 1e9)
                widths.append(row)
            checks.append({"kind": "min_pulse_width", "pin": pin, "related": pin,
                           "pin_edge": "fall" if active == 0 else "rise",
                           "slews_ns": check_slews, "values": greatest(widths),
                           "sides": [when_text(dict(vector, **{logic.output: state}),
                                               [p for p in logic.inputs if p != pin]
                                               + [logic.output])
                                     for vector, state in sides]})
        return checks

    def run(self, grid, points=None):
        slews, loads = grid
        leakage = self.leakage()
        planned = plan_arcs(self.logic, self.spec["arcs"])
        if points is None:
            sides = self.screen(planned, slews, loads, leakage)
        else:
            sides = [arc["sides"] for arc in planned]

        swept = {}
        for group in edge_groups(planned, sides):
            for item, tables in zip(group, self.sweep(group, slews, loads, leakage, points)):
                for number, _ in item["uses"]:
                    swept.setdefault(number, []).append(tables[planned[number]["output"]])

        arcs = []
        for number, arc in enumerate(planned):
            arcs.append({"pin": arc["pin"], "output": arc["output"], "when": arc["when"],
                         "out_edge": arc["out_edge"], "sense": arc["sense"],
                         "pin_edge": arc["sides"][0]["pin_edge"],
                         "sides": [self.side_text(arc, side) for side in sides[number]],
                         **keep_slowest(swept[number])})
        result = {"leakage": leakage, "arcs": arcs}
        if self.spec.get("clear") and points is None:
            result["constraints"] = self.clear_checks(slews, loads)
        return result

    def side_text(self, arc, side):
        """The other inputs of a side state, and where several nodes are stored, the outputs
        that show them."""
        known = dict(side["before"])
        order = [pin for pin in self.logic.inputs if pin != arc["pin"]]
        if len(self.logic.outputs) > 1:
            for pin in self.logic.state_outputs:
                known[pin] = side["levels_before"][pin]
                order.append(pin)
        return when_text(known, order)

    def close(self):
        """Ends the session and gives its run count and time points."""
        try:
            counts = {"transients": self.session.transients,
                      "time_points": self.session.time_points()}
        finally:
            self.session.close()
        return counts


def path_key(path):
    return tuple(tuple(sorted(vector.items())) for vector in path)


def race_margin(reference, run, expected, vdd):
    """Whether a run passes against the reference run, whose edges are far apart, and by
    how much: its delay over the reference's less 1 + DEGRADE, or where the output must
    stand its stray less the reference's and DEGRADE. A run that ends at the wrong level,
    or misses its crossing, fails with no margin."""
    if abs(run["final"] - expected * vdd) > FINAL_MARGIN * vdd:
        return False, None
    if reference["delay"] is not None:
        if run["delay"] is None:
            return False, None
        margin = run["delay"] / reference["delay"] - (1 + DEGRADE)
    else:
        margin = run["stray"] - reference["stray"] - DEGRADE
    return margin <= 0, margin


def race_passes(reference, run, expected, vdd):
    """Whether a run ends at the expected level and is pushed out or disturbed by at most
    DEGRADE against the reference run, whose edges are far apart."""
    return race_margin(reference, run, expected, vdd)[0]


def settled_at(run, levels, vdd):
    """Whether the output sits at its levels when the second edge starts and at the end."""
    return max(abs(run["between"] - vdd * levels[1]),
               abs(run["final"] - vdd * levels[2])) <= LEVEL_MARGIN * vdd


def fitting_step(transitions):
    """The maximum step for the fastest of these output transitions; None is no transition."""
    found = [transition for transition in transitions if transition]
    if not found:
        return MAX_STEP_PS * 1e-12
    return clamp_step(min(found))


def pin_capacitance(arcs, logic, vdd):
    """Charge over swing of each input at one grid point, by the pin's own edge."""
    i, j = CAP_POINT
    found = {}
    for arc in arcs:
        charge = arc["pin_charge"][i][j]
        if charge is None:
            continue
        found.setdefault(arc["pin"], {}).setdefault(arc["pin_edge"], []).append(charge)
    capacitance = {}
    for pin in logic.inputs:
        edges = found.get(pin, {})
        if "rise" not in edges or "fall" not in edges:
            raise CharError(f"pin {pin} has no rising and falling arc to measure charge on")
        rise = sum(edges["rise"]) / len(edges["rise"]) / vdd * 1e12
        fall = sum(edges["fall"]) / len(edges["fall"]) / vdd * 1e12
        capacitance[pin] = {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}
    return capacitance


def characterise(cell, corner_name, out, netlist=None, points=None, fixed_step_ps=None,
                 cells_file=HERE / "cells.toml", workdir=None, binary=None):
    cells, corners = load_tables(cells_file)
    if cell not in cells:
        raise CharError(f"cell {cell} is not in {cells_file}")
    if corner_name not in corners:
        raise CharError(f"corner {corner_name} is not in the corner table")
    spec = cells[cell]
    corner = dict(corners[corner_name], name=corner_name)
    netlist = (Path(netlist) if netlist else expand(spec["netlist"])).resolve()
    grid = read_grid(spec["grid"])
    if spec.get("split_slews"):
        slews = grid[0]
        middles = [(low + high) / 2 for low, high in zip(slews, slews[1:])]
        grid = (sorted(slews + [float(f"{m:.7f}") for m in middles]), grid[1])
    workdir = Path(workdir) if workdir else Path(out).with_suffix(".run")
    runner = Characteriser(cell, spec, corner, netlist, workdir, fixed_step_ps, binary)
    try:
        result = runner.run(grid, points)
    except BaseException:
        runner.session.close()
        raise
    session = runner.close()
    if points is None:
        result["capacitance"] = pin_capacitance(result["arcs"], runner.logic, runner.vdd)
    result.update({
        "cell": cell, "corner": corner_name, "process": corner["process"],
        "temp": corner["temp"], "vdd": corner["vdd"], "slews_ns": grid[0],
        "loads_pf": grid[1], "fixed_step_ps": fixed_step_ps,
        "netlist": str(netlist),
        "netlist_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest(),
        "session": session,
    })
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".partial")
    partial.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    partial.replace(out)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist")
    arguments = parser.parse_args()
    try:
        characterise(arguments.cell, arguments.corner, arguments.out, arguments.netlist)
    except (CharError, LogicError, OSError) as error:
        print(f"char: {arguments.cell} {arguments.corner}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
