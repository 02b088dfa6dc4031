#!/usr/bin/env python3
"""Characterise one cell at one corner in one ngspice session, written as JSON."""

import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic import CellLogic, Expression, LogicError, when_text  # noqa: E402
from libertyread import read_grid  # noqa: E402

HERE = Path(__file__).resolve().parent
# The maximum time step of a point is a twentieth of its output transition, kept between
# 1 ps and 20 ps. A point is run again at a finer step until its own transition allows
# the step it ran at; an arc's first point starts at 20 ps.
MAX_STEP_PS = 20.0
MIN_STEP_PS = 1.0
STEPS_PER_TRANSITION = 20
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLE_TRIES = 10
FIRST_SETTLE_NS = 1.0
# Inner nodes of a stack that is off on both sides settle through leakage alone, over
# tens of microseconds, so a leakage state is held this long with a coarse step.
LEAK_HOLD_MS = 10.0
# The vectors before an arc's edge keep the output where it is and move only inner
# nodes. Each is held this long, or twice as long until the output sits within 1 % of
# its rail over the second half of the last one.
LEAD_NS = 5.0
CAP_POINT = (2, 0)
LEVEL_MARGIN = 0.01
STOP_GRID = 10e-12
STOP_TRIES = 3
# A recovery, removal or pulse width is the least time between the two edges at which the
# output still ends at its rail and first crosses 50 % at most 10 % later than with the edges
# far apart. Where the output must stand, it may stray at most 10 % of the swing further.
# The first crossing is taken because a fast related edge that comes while the output is
# near 50 % couples it back across (lowvar, up to 0.17 ns later), although the cell stores.
DEGRADE = 0.10
FINAL_MARGIN = 0.10
RACE_RESOLUTION_PS = 0.5
FAR_NS = 1.0
FIRST_EVENT_NS = 0.2


class CharError(Exception):
    pass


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
    return CellLogic(spec["inputs"], spec["output"], function=spec.get("function"),
                     statetable=spec.get("statetable"),
                     state_function=spec.get("state_function"))


def subckt_ports(netlist, cell):
    pattern = re.compile(r"^\s*\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)
    lines = netlist.read_text().splitlines()
    for number, line in enumerate(lines):
        match = pattern.match(line)
        if match and match.group(1) == cell:
            ports = match.group(2).split()
            for follow in lines[number + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return [port for port in ports if "=" not in port]
    raise CharError(f"{netlist} has no subcircuit {cell}")


# arcs

def plan_arcs(logic, arcs):
    """Every (pin, when, output edge) with the side states that switch the output."""
    planned = []
    for arc in arcs:
        pin = arc["pin"]
        if pin not in logic.inputs:
            raise CharError(f"arc pin {pin} is not an input")
        condition = Expression(arc["when"]) if arc.get("when") else None
        if condition and pin in condition.names():
            raise CharError(f"arc {pin}: its when names the pin itself")
        by_edge = {}
        for side in logic.vectors():
            if side[pin] != 0 or (condition and not condition(side)):
                continue
            for pin_edge in ("rise", "fall"):
                before = dict(side, **{pin: 0 if pin_edge == "rise" else 1})
                after = dict(side, **{pin: 1 - before[pin]})
                for state in logic.stable_states(before):
                    _, out_before = logic.settle(before, state)
                    state_after, out_after = logic.settle(after, state)
                    if out_before == out_after:
                        continue
                    out_edge = "rise" if out_after else "fall"
                    by_edge.setdefault(out_edge, []).append(
                        {"pin_edge": pin_edge, "before": before, "state": state,
                         "after_state": state_after, "out_before": out_before})
        if not by_edge:
            raise CharError(f"arc {pin} when {arc.get('when')}: the output never switches")
        senses = {"positive_unate" if side["pin_edge"] == out_edge else "negative_unate"
                  for out_edge, sides in by_edge.items() for side in sides}
        if len(senses) != 1:
            raise CharError(f"arc {pin} when {arc.get('when')} is not unate")
        sense = senses.pop()
        for out_edge in sorted(by_edge):
            planned.append({"pin": pin, "when": arc.get("when"), "out_edge": out_edge,
                            "sense": sense, "sides": by_edge[out_edge]})
    return planned


def keep_slowest(results):
    """Per grid point, the side state with the greatest delay gives every table."""
    if not results:
        raise CharError("no side state was simulated")
    delays = [result["delay"] for result in results]
    shapes = {(len(d), len(d[0])) for d in delays}
    if len(shapes) != 1:
        raise CharError("side states have unequal grids")
    rows, columns = shapes.pop()
    kept = {key: [[None] * columns for _ in range(rows)] for key in results[0]}
    for i in range(rows):
        for j in range(columns):
            simulated = [d[i][j] is not None for d in delays]
            if not any(simulated):
                continue
            if not all(simulated):
                raise CharError(f"point ({i}, {j}) was simulated for some side states only")
            slowest = max(range(len(results)), key=lambda k: results[k]["delay"][i][j])
            for key in kept:
                kept[key][i][j] = results[slowest][key][i][j]
    return kept


# ngspice session

def check_lines(lines):
    bad = [line for line in lines
           if re.search(r"error|aborted|failed|not found|can't|cannot|too small", line, re.I)]
    if bad:
        raise CharError("ngspice: " + " | ".join(bad[:4]))


class Session:
    def __init__(self, workdir, deck, binary=None):
        self.binary = binary or os.environ.get("OVT_NGSPICE", "ngspice")
        self.log = open(workdir / "session.log", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen([self.binary, "-p"], cwd=workdir,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1,
                                            env=environment)
        except OSError as error:
            raise CharError(f"ngspice did not start: {error}") from error
        self.count = 0
        try:
            self.run(["set num_threads=1", f"source {deck}"], check_errors=True)
        except CharError:
            self.process.kill()
            self.process.wait()
            self.log.close()
            raise

    def run(self, commands, check_errors=True):
        self.count += 1
        mark = f"@@ovtchar{self.count}"
        text = "\n".join(commands) + f"\necho {mark}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise CharError(f"ngspice stopped: {error}") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("\n".join(lines))
                raise CharError("ngspice ended before the command finished: "
                                + " | ".join(lines[-5:]))
            line = line.rstrip("\n")
            if line.strip() == mark:
                break
            lines.append(line)
        self.log.write("\n".join(lines) + "\n")
        if check_errors:
            check_lines(lines)
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            pass
        self.process.wait()
        self.log.close()


# stimulus

def net(name):
    return name.lower()


def write_deck(workdir, cell, spec, corner, netlist, ports, logic):
    pdk = expand("$PDK_ROOT")
    supply = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    known = set(logic.inputs) | {logic.output} | set(supply)
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise CharError(f"{cell}: ports {unknown} are neither pins nor supplies")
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
    lines.append(f"cload {net(logic.output)} 0 1f")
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
        workdir.mkdir(parents=True, exist_ok=True)
        deck = write_deck(workdir, cell, spec, corner, netlist, ports, self.logic)
        self.session = Session(workdir, deck.name, binary)
        self.output = net(self.logic.output)

    def transient(self, vectors, edge_ramp, settle, load, step, lead=None):
        """One run: vectors[0] at DC, each later vector `lead` apart, then `settle` after the
        last edge, which is ramped."""
        minimum_ramp = 0.01e-9 / (SLEW_HIGH - SLEW_LOW)
        lead = settle if lead is None else lead
        times = [lead * (k + 1) for k in range(len(vectors) - 1)]
        ramps = [minimum_ramp] * (len(vectors) - 2) + [edge_ramp]
        edge = times[-1]
        # a stop time that is a whole number of maximum steps ends in "timestep too small",
        # so it sits half a step off that grid
        stop = math.ceil((edge + edge_ramp + settle) / STOP_GRID) * STOP_GRID + step / 2
        commands = [f"alter cload = {load:.6g}"]
        commands += pwl_commands(self.logic, vectors, times, ramps, self.vdd)
        self.session.run(commands)
        return edge, self.tran(stop, step)

    def tran(self, stop, step):
        # ngspice 45 can still abort on the very last step, at the stop time itself; such a
        # run is repeated a third of a step longer
        for _ in range(STOP_TRIES):
            lines = self.session.run([f"tran 1p {stop:.9g} 0 {step:.6g}"],
                                     check_errors=False)
            end_step = [float(match.group(1)) for match in
                        (re.search(r"Timestep too small; time = (\S+?),", line) for line in lines)
                        if match]
            # ngspice prints that time to about six digits
            if not end_step or abs(end_step[0] - stop) > max(1e-12, stop * 1e-5):
                break
            stop += step / 3
        check_lines(lines)
        return stop * (1 - 1e-7)

    def arc_point(self, side, pin, out_edge, slew, load, settle, step):
        logic, vdd, out = self.logic, self.vdd, self.output
        path = logic.path_to(side["before"], side["state"])
        after = dict(side["before"], **{pin: 1 - side["before"][pin]})
        vectors = path + [after]
        edge_ramp = slew / (SLEW_HIGH - SLEW_LOW)
        pin_direction = side["pin_edge"]
        back_edge = "fall" if out_edge == "rise" else "rise"
        low, high = (SLEW_LOW, SLEW_HIGH) if out_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
        expected_end = vdd if out_edge == "rise" else 0.0

        # a single vector starts from the operating point; a longer path moves inner nodes
        lead = LEAD_NS * 1e-9 if len(path) > 1 else None
        for _ in range(SETTLE_TRIES):
            step = self.fixed_step or step
            lead_used = lead or min(settle, LEAD_NS * 1e-9)
            edge, stop = self.transient(vectors, edge_ramp, settle, load, step, lead_used)
            after_edge = edge * (1 - 1e-6)
            quiet = edge - lead_used / 2
            commands = [
                f"meas tran dly trig v({net(pin)}) val={vdd / 2:.6g} {pin_direction}=1 "
                f"td={after_edge:.9g} targ v({out}) val={vdd / 2:.6g} {out_edge}=1 td={after_edge:.9g}",
                f"meas tran tfirst when v({out})={low * vdd:.6g} {out_edge}=LAST td={after_edge:.9g}",
                f"meas tran tsecond when v({out})={high * vdd:.6g} {out_edge}=1 td={after_edge:.9g}",
                f"meas tran tback when v({out})={vdd / 2:.6g} {back_edge}=1 td={after_edge:.9g}",
                f"meas tran qsupply integ i(vpwr) from={edge:.9g} to={stop:.9g}",
                f"meas tran qpin integ i(vin_{net(pin)}) from={edge:.9g} to={stop:.9g}",
                f"meas tran vpremin min v({out}) from={quiet:.9g} to={edge:.9g}",
                f"meas tran vpremax max v({out}) from={quiet:.9g} to={edge:.9g}",
                f"meas tran vend find v({out}) at={stop:.9g}",
            ]
            lines = self.session.run(commands, check_errors=False)
            values = parse_measures(lines, ["vpremin", "vpremax", "vend"])

            # the output must sit at its rail through the second half of the lead
            start_level = vdd - expected_end
            if max(abs(values["vpremin"] - start_level),
                   abs(values["vpremax"] - start_level)) > LEVEL_MARGIN * vdd:
                if lead is None:
                    settle *= 2
                else:
                    lead *= 2
                continue
            if abs(values["vend"] - expected_end) > LEVEL_MARGIN * vdd:
                settle *= 2
                continue

            # An output that comes back through 50 % has no single delay. One that only
            # glitches through its first slew threshold (a fast input couples into it)
            # is timed from the last crossing of that threshold.
            if any(re.match(r"^\s*tback\s*=", line) for line in lines):
                raise CharError(f"{self.cell} {pin} {out_edge}: the output turns back through "
                                f"{vdd / 2:.3g} V (slew {slew:.3g}, load {load:.3g})")
            values = parse_measures(lines, ["dly", "tfirst", "tsecond", "qsupply", "qpin"])
            transition = values["tsecond"] - values["tfirst"]
            wanted = min(MAX_STEP_PS * 1e-12,
                         max(MIN_STEP_PS * 1e-12, transition / STEPS_PER_TRANSITION))
            if not self.fixed_step and step > wanted * 1.001:
                step = wanted
                continue
            return {
                "delay": values["dly"],
                "transition": transition,
                "supply_charge": -values["qsupply"],
                "pin_charge": abs(values["qpin"]),
                "window": stop - edge,
                "step": step,
            }, settle
        raise CharError(f"{self.cell} {pin} {out_edge}: no settled run with a fitting step "
                        f"in {SETTLE_TRIES} tries (slew {slew:.3g}, load {load:.3g})")

    def leakage(self):
        states = []
        logic = self.logic
        for vector in logic.vectors():
            for state in logic.stable_states(vector):
                path = logic.path_to(vector, state)
                _, out = logic.settle(vector, state)
                hold = LEAK_HOLD_MS * 1e-3
                vectors = path + [dict(vector)]
                edge, stop = self.transient(vectors, 0.01e-9, hold, 0.0005e-12,
                                            hold / 100, LEAD_NS * 1e-9)
                commands = [
                    f"meas tran ileak avg i(vpwr) from={edge + hold * 0.9:.9g} to={stop:.9g}",
                    f"meas tran vout find v({self.output}) at={stop:.9g}",
                ]
                values = parse_measures(self.session.run(commands, check_errors=False),
                                        ["ileak", "vout"])
                if abs(values["vout"] - self.vdd * out) > LEVEL_MARGIN * self.vdd:
                    raise CharError(f"{self.cell}: output {values['vout']:.3g} V in leakage "
                                    f"state {vector} state {state}")
                names = dict(vector)
                order = list(logic.inputs)
                if logic.has_state:
                    names[logic.output] = out
                    order.append(logic.output)
                states.append({"when": when_text(names, order), "vector": vector,
                               "state": state, "power": -values["ileak"] * self.vdd})
        return states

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

    def event_run(self, path, events, load, step, settle, before, direction=None, origin=None,
                  between=False):
        """One run from the end of path, then events (pin, time of its 50 % crossing, slew)
        that each turn their pin over. Times are from the first event."""
        inputs, vdd, out = self.logic.inputs, self.vdd, self.output
        minimum_ramp = 0.01e-9 / (SLEW_HIGH - SLEW_LOW)
        ramps = [slew / (SLEW_HIGH - SLEW_LOW) for _, _, slew in events]
        starts = [time - ramp / 2 for (_, time, _), ramp in zip(events, ramps)]
        lead = LEAD_NS * 1e-9 if len(path) > 1 else FIRST_EVENT_NS * 1e-9
        for _ in range(SETTLE_TRIES):
            first = lead * len(path)
            zero = first - min(starts)
            last = zero + max(start + ramp for start, ramp in zip(starts, ramps))
            stop = math.ceil((last + settle) / STOP_GRID) * STOP_GRID + step / 2

            # inputs
            commands = [f"alter cload = {load:.6g}"]
            for pin in inputs:
                level = path[0][pin]
                track = [(0.0, level)]
                for k in range(1, len(path)):
                    if path[k][pin] != level:
                        track += [(k * lead, level), (k * lead + minimum_ramp, path[k][pin])]
                        level = path[k][pin]
                for (name, _, _), start, ramp in sorted(zip(events, starts, ramps),
                                                        key=lambda event: event[1]):
                    if name != pin:
                        continue
                    start += zero
                    if start < track[-1][0] - 1e-15:
                        raise CharError(f"{self.cell}: edges of {pin} overlap")
                    if start > track[-1][0] + 1e-15:
                        track.append((start, level))
                    level = 1 - level
                    track.append((start + ramp, level))
                if len(track) == 1:
                    track.append((1e-9, level))
                values = " ".join(f"{time:.12g} {vdd * value:.6g}" for time, value in track)
                commands.append(f"alter @vin_{net(pin)}[pwl] = [ {values} ]")
            self.session.run(commands)
            stop = self.tran(stop, step)

            # output
            quiet = first - lead / 2 if len(path) > 1 else 0.0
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
                if len(path) == 1:
                    raise CharError(f"{self.cell}: output not at {before} at the first edge "
                                    f"from {path[0]}")
                lead *= 2
                continue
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
        raise CharError(f"{self.cell}: output not settled before the first edge "
                        f"in {SETTLE_TRIES} tries")

    def least_time(self, start, state, events, load, floor=None):
        """The least gap in events(gap) at which the cell ends as with the edges far apart,
        pushed out or disturbed by at most DEGRADE. Without a floor the two edges swap
        places below zero, and the two orders must end differently."""
        logic, vdd = self.logic, self.vdd
        path = logic.path_to(start, state)
        ramps = sum(slew for _, _, slew in events(0.0)) / (SLEW_HIGH - SLEW_LOW)
        far = ramps + FAR_NS * 1e-9
        due = self.levels_through(start, state, events(far))
        expected = due[-1]
        if floor is None and self.levels_through(start, state, events(-far))[-1] == expected:
            raise CharError(f"{self.cell}: the order of {events(far)} does not matter")
        origin = 0 if due[1] != due[0] else 1 if due[2] != due[1] else None
        direction = None
        if origin is not None:
            direction = "rise" if due[origin + 1] else "fall"
        step = MAX_STEP_PS * 1e-12

        # far apart, both ways round, until settled and at a step that fits
        for _ in range(SETTLE_TRIES):
            runs, settled = [], True
            for gap in [far] if floor is not None else [far, -far]:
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
                step = wanted
                continue
            break
        else:
            raise CharError(f"{self.cell}: edges {events(far)} not settled or no fitting step "
                            f"in {SETTLE_TRIES} tries")

        reference = runs[0]
        if direction and reference["delay"] is None:
            raise CharError(f"{self.cell}: no output crossing with edges {events(far)}")

        def passes(gap):
            run = self.event_run(path, events(gap), load, step, far, due[0], direction, origin)
            return race_passes(reference, run, expected, vdd)

        if floor is None:
            return least_passing(passes, -far, far, RACE_RESOLUTION_PS * 1e-12)
        if passes(floor):
            return floor
        return least_passing(passes, floor, far, RACE_RESOLUTION_PS * 1e-12)

    def recovery_removal(self, race, kind, related_slew, pin_slew, load):
        """Recovery: the release comes first and the related edge must wait. Removal: the
        related edge comes first and the release must wait."""
        release = (self.spec["clear"], pin_slew)
        edge = (race["related"], related_slew)
        first, second = (release, edge) if kind == "recovery" else (edge, release)

        def events(gap):
            return [(first[0], 0.0, first[1]), (second[0], gap, second[1])]
        return self.least_time(race["start"], 0, events, load)

    def pulse_width(self, vector, state, slew, load):
        """An active pulse of the clear pin from a held state. It is never given as shorter
        than one full edge of that slew."""
        pin = self.spec["clear"]

        def events(width):
            return [(pin, 0.0, slew), (pin, width, slew)]
        return self.least_time(vector, state, events, load,
                               floor=slew / (SLEW_HIGH - SLEW_LOW))

    def clear_checks(self, slews, loads):
        pin, logic = self.spec["clear"], self.logic
        active = logic.clear_level(pin)
        release_edge = "rise" if active == 0 else "fall"
        check_slews = [slews[0], slews[len(slews) // 2], slews[-1]]
        load = loads[0] * 1e-12
        checks = []

        # recovery and removal against each related edge
        grouped = {}
        for race in logic.races(pin):
            grouped.setdefault((race["related"], race["related_edge"]), []).append(race)
        for (related, related_edge), races in grouped.items():
            for kind in ("recovery", "removal"):
                tables = [[[self.recovery_removal(race, kind, related_slew * 1e-9,
                                                  pin_slew * 1e-9, load) * 1e9
                            for pin_slew in check_slews] for related_slew in check_slews]
                          for race in races]
                checks.append({"kind": kind, "pin": pin, "related": related,
                               "related_edge": related_edge, "pin_edge": release_edge,
                               "slews_ns": check_slews, "values": greatest(tables),
                               "sides": [when_text(race["start"], [p for p in logic.inputs
                                                                   if p not in (pin, related)])
                                         for race in races]})

        # pulse width of the active level
        sides = logic.pulse_sides(pin)
        if sides:
            widths = [[self.pulse_width(vector, state, slew * 1e-9, load) * 1e9
                       for slew in check_slews] for vector, state in sides]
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
        arcs = []
        for planned in plan_arcs(self.logic, self.spec["arcs"]):
            per_side = []
            for side in planned["sides"]:
                per_side.append(self.sweep(planned, side, slews, loads, leakage, points))
            kept = keep_slowest(per_side)
            arcs.append({"pin": planned["pin"], "when": planned["when"],
                         "out_edge": planned["out_edge"], "sense": planned["sense"],
                         "pin_edge": planned["sides"][0]["pin_edge"],
                         "sides": [when_text(s["before"], [p for p in self.logic.inputs
                                                         if p != planned["pin"]])
                                   for s in planned["sides"]],
                         **kept})
        result = {"leakage": leakage, "arcs": arcs}
        if self.spec.get("clear") and points is None:
            result["constraints"] = self.clear_checks(slews, loads)
        return result

    def sweep(self, planned, side, slews, loads, leakage, points):
        rows, columns = len(slews), len(loads)
        tables = {key: [[None] * columns for _ in range(rows)]
                  for key in ("delay", "transition", "energy", "pin_charge", "step_ps")}
        after = dict(side["before"], **{planned["pin"]: 1 - side["before"][planned["pin"]]})
        leak_after = next((s["power"] for s in leakage if s["vector"] == after
                           and s["state"] == side["after_state"]), None)
        if leak_after is None:
            raise CharError(f"no leakage state for {after}")
        first_settle = FIRST_SETTLE_NS * 1e-9
        first_step = MAX_STEP_PS * 1e-12
        for i, slew_ns in enumerate(slews):
            settle = first_settle
            step = first_step
            for j, load_pf in enumerate(loads):
                if points is not None and (i, j) not in points:
                    continue
                slew, load = slew_ns * 1e-9, load_pf * 1e-12
                result, used = self.arc_point(side, planned["pin"], planned["out_edge"],
                                              slew, load, settle, step)
                if j == 0:
                    first_settle = max(used, 4 * (result["delay"] + result["transition"]))
                    first_step = min(MAX_STEP_PS * 1e-12, max(
                        MIN_STEP_PS * 1e-12, result["transition"] / STEPS_PER_TRANSITION))
                energy = result["supply_charge"] * self.vdd - leak_after * result["window"]
                if planned["out_edge"] == "rise":
                    energy -= load * self.vdd ** 2
                tables["delay"][i][j] = result["delay"] * 1e9
                tables["transition"][i][j] = result["transition"] * 1e9
                tables["energy"][i][j] = energy * 1e12
                tables["pin_charge"][i][j] = result["pin_charge"]
                tables["step_ps"][i][j] = result["step"] * 1e12
                step = min(MAX_STEP_PS * 1e-12,
                           max(MIN_STEP_PS * 1e-12, result["transition"] / STEPS_PER_TRANSITION))
                if j + 1 < columns:
                    grow = loads[j + 1] / load_pf
                    settle = max(0.2e-9, 4 * (result["delay"] + result["transition"]) * grow)
        return tables

    def close(self):
        self.session.close()


def read_measures(lines, names):
    """The named measures that ngspice printed. One it could not make is left out."""
    values = {}
    for line in lines:
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise CharError(f"garbled measure line: '{line.strip()}'") from error
            if not math.isfinite(values[match.group(1).lower()]):
                raise CharError(f"measure line is not a number: '{line.strip()}'")
    return values


def race_passes(reference, run, expected, vdd):
    """Whether a run ends at the expected level and is pushed out or disturbed by at most
    DEGRADE against the reference run, whose edges are far apart."""
    if abs(run["final"] - expected * vdd) > FINAL_MARGIN * vdd:
        return False
    if reference["delay"] is not None:
        return run["delay"] is not None and run["delay"] <= (1 + DEGRADE) * reference["delay"]
    return run["stray"] <= reference["stray"] + DEGRADE


def settled_at(run, levels, vdd):
    """Whether the output sits at its levels when the second edge starts and at the end."""
    return max(abs(run["between"] - vdd * levels[1]),
               abs(run["final"] - vdd * levels[2])) <= LEVEL_MARGIN * vdd


def fitting_step(transitions):
    """The maximum step for the fastest of these output transitions; None is no transition."""
    found = [transition for transition in transitions if transition]
    if not found:
        return MAX_STEP_PS * 1e-12
    return min(MAX_STEP_PS * 1e-12, max(MIN_STEP_PS * 1e-12, min(found) / STEPS_PER_TRANSITION))


def least_passing(passes, low, high, resolution):
    """The least value above low at which passes() holds, to within resolution. passes(high)
    is known to hold and passes(low) not to."""
    if not resolution > 0 or not low < high:
        raise CharError(f"no interval to search between {low:.4g} and {high:.4g}")
    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def greatest(tables):
    """Point by point, the greatest of several equal-shaped tables (lists or lists of lists)."""
    if not tables:
        raise CharError("no side state to take a constraint from")
    first = tables[0]
    if any(isinstance(row, list) for row in first):
        if any(len(table) != len(first) for table in tables):
            raise CharError("side states have unequal constraint tables")
        return [greatest([table[i] for table in tables]) for i in range(len(first))]
    if any(len(table) != len(first) or any(isinstance(value, list) for value in table)
           for table in tables):
        raise CharError("side states have unequal constraint tables")
    return [max(values) for values in zip(*tables)]


def parse_measures(lines, names):
    values = read_measures(lines, names)
    missing = [name for name in names if name not in values]
    if missing:
        failed = [line.strip() for line in lines if re.search(r"error|fail", line, re.I)]
        raise CharError(f"measure lines missing for {missing}: " + " | ".join(failed[:3]))
    return values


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
    finally:
        runner.close()
    if points is None:
        result["capacitance"] = pin_capacitance(result["arcs"], runner.logic, runner.vdd)
    result.update({
        "cell": cell, "corner": corner_name, "process": corner["process"],
        "temp": corner["temp"], "vdd": corner["vdd"], "slews_ns": grid[0],
        "loads_pf": grid[1], "fixed_step_ps": fixed_step_ps,
        "netlist": str(netlist),
        "netlist_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest(),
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
