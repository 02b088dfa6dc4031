#!/usr/bin/env python3
"""Stands in for `ngspice -p` with a two-input C-element at 1.8 V."""

import os
import re
import sys

VDD = 1.8
FIXED = {"dly": 50e-12, "tfirst": 1.02e-9, "tsecond": 1.06e-9, "qsupply": -2e-15,
         "qpin": 1e-16, "ileak": -1e-12}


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
    state = 0
    for moment in moments:
        levels = {level(points, moment) for points in inputs.values()}
        if len(levels) == 1:
            state = levels.pop()
    return VDD * state


def answer(name, command, inputs):
    found = re.search(r"\bfind\s.*\bat=(\S+)", command)
    if found:
        return f"{output(inputs, float(found.group(1))):.6g}"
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
