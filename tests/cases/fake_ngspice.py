#!/usr/bin/env python3
"""Stands in for `ngspice -p` with a two-input C-element at 1.8 V."""

import os
import re
import sys

VDD = 1.8
FIXED = {"dly": 50e-12, "qsupply": -2e-15, "qpin": 1e-16, "ileak": -1e-12}
# crossings after the measure's td
AFTER = {"tfirst": 20e-12, "tsecond": 60e-12}
# the state at time 0, which the characteriser sets by holding the output, its last held node
START = [0]


def level(points, time):
    value = points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            fraction = (time - start) / (end - start) if end > start else 1.0
            value = low + (high - low) * fraction
        elif time > end:
            value = high
    return int(value > VDD / 2)


def output(inputs, time):
    moments = sorted({t for points in inputs.values() for t, _ in points if t <= time} | {time})
    state = START[0]
    for moment in moments:
        levels = {level(points, moment) for points in inputs.values()}
        if len(levels) == 1:
            state = levels.pop()
    return VDD * state


def last_change(inputs, time):
    return max((t for points in inputs.values() for t, _ in points if t <= time), default=0.0)


def inner(command, inputs):
    """An inner node at 0.9 V that climbs at 10 V/ns for OVT_FAKE_NODE_SETTLE_NS after the
    last input change. Its maximum over a window is that climb within the window."""
    window = re.search(r"\bfrom=(\S+)\s+to=(\S+)", command)
    if not window or " max " not in command:
        return 0.9
    settle = float(os.environ.get("OVT_FAKE_NODE_SETTLE_NS", "0")) * 1e-9
    start, end = float(window.group(1)), float(window.group(2))
    change = last_change(inputs, end)
    return 0.9 + 10e9 * max(0.0, min(end, change + settle) - start)


def answer(name, command, inputs):
    if "v(xdut." in command:
        return f"{inner(command, inputs):.6g}"
    if "v(meter_" in command:
        # a charge meter that reads 0 at the edge and its fixed charge at the end
        charge = {"supplyend": FIXED["qsupply"], "pinend": FIXED["qpin"]}.get(name, 0.0)
        return f"{charge:.6g}"
    found = re.search(r"\bfind\s.*\bat=(\S+)", command)
    if found:
        return f"{output(inputs, float(found.group(1))):.6g}"
    mean = re.search(r"\bavg\s+v\(.*\bto=(\S+)", command)
    if mean:
        return f"{output(inputs, float(mean.group(1))):.6g}"
    delayed = re.search(r"\btd=(\S+)", command)
    if name in AFTER and delayed:
        return f"{float(delayed.group(1)) + AFTER[name]:.9g}"
    extreme = re.search(r"\b(min|max)\s.*\bto=(\S+)", command)
    if extreme:
        offset = float(os.environ.get("OVT_FAKE_LEAD_OFFSET", "0")) * VDD
        level = output(inputs, float(extreme.group(2)))
        return f"{level - offset if level > 0 else level + offset:.6g}"
    return f"{FIXED.get(name, 0.0):.6g}"


def main():
    mode = os.environ.get("OVT_FAKE_MODE", "")
    chosen = os.environ.get("OVT_FAKE_MEASURE", "")
    inputs = {}
    forces = {}
    points = 0
    for line in sys.stdin:
        command = line.strip()
        if command == "quit":
            break
        if command.startswith("source ") and mode == "deck_error":
            print("Error: unknown subckt: xdut.x2 sky130_fd_pr__nfet_nokit", flush=True)
            continue
        if command.startswith("echo "):
            print(command[5:], flush=True)
            continue
        if command.startswith("tran "):
            points += 1000
            continue
        if command == "rusage tranpoints":
            if mode != "no_count":
                print(f"Transient timepoints = {points}", flush=True)
            continue
        held = re.match(r"alter @vforce(_on|\d+)\[pwl\] = \[ \S+ (\S+)", command)
        if held:
            forces[held.group(1)] = float(held.group(2))
            numbered = [key for key in forces if key != "_on"]
            last = max(numbered, key=int) if numbered else None
            START[0] = int(forces.get("_on") == 1 and last is not None and forces[last] > VDD / 2)
            continue
        pwl = re.match(r"alter @vin_(\w+)\[pwl\] = \[(.*)\]", command)
        if pwl:
            values = [float(value) for value in pwl.group(2).split()]
            inputs[pwl.group(1)] = list(zip(values[::2], values[1::2]))
            continue
        measure = re.match(r"meas tran (\w+)", command)
        if not measure:
            continue
        name = measure.group(1)
        if name == chosen and mode == "missing":
            continue
        # like ngspice, a crossing that never happens prints no value
        if name == "tback" and mode != "turn_back":
            print(f"Error: measure  {name}  when(WHEN) : out of interval", flush=True)
            print(f" {command} failed!", flush=True)
            continue
        value = "1.2.3e-9x" if name == chosen and mode == "garbled" else answer(name, command, inputs)
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    main()
