#!/usr/bin/env python3
"""Compare two Liberty files table by table and fail on any value that moved past its bound."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import libertyread  # noqa: E402
from libertyread import LibertyError  # noqa: E402

KINDS = ("delay", "transition", "constraint", "energy", "capacitance", "leakage")
TIMING_TABLES = {"cell_rise": "delay", "cell_fall": "delay",
                 "rise_transition": "transition", "fall_transition": "transition",
                 "rise_constraint": "constraint", "fall_constraint": "constraint"}
POWER_TABLES = {"rise_power": "energy", "fall_power": "energy"}
PIN_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
TIME_KINDS = ("delay", "transition", "constraint")

REL = 0.005
TIME_FLOOR_NS = 0.001
CAP_FLOOR_PF = 0.0001
INDEX_TOLERANCE = 1e-9
LISTED = 20


class CompareError(Exception):
    pass


@dataclass
class Change:
    kind: str
    where: str
    old: float
    new: float
    allowed: float = 0.0

    @property
    def relative(self):
        if self.old == 0:
            return 0.0 if self.new == 0 else math.inf
        return abs(self.new - self.old) / abs(self.old)

    @property
    def past(self):
        return abs(self.new - self.old) > self.allowed

    @property
    def excess(self):
        moved = abs(self.new - self.old)
        return moved / self.allowed if self.allowed else (math.inf if moved else 0.0)


@dataclass
class KindResult:
    count: int = 0
    worst: Change = None


@dataclass
class Table:
    kind: str
    index_1: list
    index_2: list
    values: list


@dataclass
class Value:
    kind: str
    number: float


# reading

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise CompareError(f"{where} is '{text}', not a number")
    return value


def check_units(library, label):
    time_unit = library.attributes.get("time_unit")
    if time_unit != "1ns":
        raise CompareError(f"{label}: time_unit is {time_unit or 'not given'}, but the 1 ps "
                           f"time floor is written for 1ns")
    loads = library.complex.get("capacitive_load_unit", [])
    try:
        ([scale, unit],) = loads
        scale = float(scale)
    except ValueError:
        scale, unit = None, None
    if scale != 1 or unit.lower() != "pf":
        shown = ", ".join(loads[0]) if len(loads) == 1 else "not given"
        raise CompareError(f"{label}: capacitive_load_unit is ({shown}), but the 0.1 fF "
                           f"capacitance floor is written for (1, pf)")


def read_table(group, kind, where):
    if "values" not in group.complex:
        raise CompareError(f"{where} has no values")
    try:
        index_1, index_2, values = libertyread.table(group)
    except LibertyError as error:
        raise CompareError(f"{where}: {error}") from error
    if any(not math.isfinite(value) for row in values for value in row):
        raise CompareError(f"{where} holds a value that is not a number")

    # only tables that carry their own indices can be checked against them
    shape = [len(row) for row in values]
    if index_1 is not None and index_2 is not None:
        expected = [len(index_2)] * len(index_1)
    elif index_1 is not None:
        expected = [len(index_1)]
    else:
        expected = shape
    if shape != expected:
        raise CompareError(f"{where}: values have rows of {shape} but the indices "
                           f"give {expected}")
    return Table(kind, index_1, index_2, values)


def timing_label(group):
    related = group.attributes.get("related_pin", "")
    when = group.attributes.get("when", "")
    timing_type = group.attributes.get("timing_type", "")
    return f"timing (related_pin {related}, when {when or '-'}, timing_type {timing_type or '-'})"


def power_label(group):
    related = group.attributes.get("related_pin", "")
    when = group.attributes.get("when", "")
    return f"internal_power (related_pin {related}, when {when or '-'})"


def entries(library, label):
    """Every compared place of a library in file order, groups ahead of what they hold."""
    found = {}

    def add(key, entry=None):
        if key in found:
            raise CompareError(f"{label}: {', '.join(key)} appears twice")
        found[key] = entry

    for cell in library.find("cell"):
        cell_key = (f"cell {cell.name}",)
        add(cell_key)

        # leakage
        for leakage in cell.find("leakage_power"):
            key = cell_key + (f"leakage_power (when {leakage.attributes.get('when') or '-'})",)
            where = ", ".join(key)
            if "value" not in leakage.attributes:
                raise CompareError(f"{label}: {where} has no value")
            add(key, Value("leakage", number(leakage.attributes["value"], f"{label}: {where}")))
        if "cell_leakage_power" in cell.attributes:
            key = cell_key + ("cell_leakage_power",)
            add(key, Value("leakage", number(cell.attributes["cell_leakage_power"],
                                             f"{label}: {', '.join(key)}")))

        # pins
        for pin in cell.find("pin"):
            pin_key = cell_key + (f"pin {','.join(pin.names)}",)
            add(pin_key)
            for attribute in PIN_CAPACITANCES:
                if attribute in pin.attributes:
                    key = pin_key + (attribute,)
                    add(key, Value("capacitance", number(pin.attributes[attribute],
                                                         f"{label}: {', '.join(key)}")))
            for groups, label_of, kinds in ((pin.find("internal_power"), power_label, POWER_TABLES),
                                            (pin.find("timing"), timing_label, TIMING_TABLES)):
                for group in groups:
                    group_key = pin_key + (label_of(group),)
                    add(group_key)
                    for table in group.groups:
                        if table.kind in kinds:
                            key = group_key + (table.kind,)
                            add(key, read_table(table, kinds[table.kind],
                                                f"{label}: {', '.join(key)}"))
    if not any(len(key) == 1 for key in found):
        raise CompareError(f"{label} has no cells")
    return found


def read(path, label):
    if not Path(path).is_file():
        raise CompareError(f"{label} is missing")
    try:
        library = libertyread.read(path)
    except LibertyError as error:
        raise CompareError(f"{label}: {error}") from error
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{label} can't be read: {error}") from error
    check_units(library, label)
    return library


# comparing

def same_index(old, new):
    if old is None or new is None:
        return old is new
    return len(old) == len(new) and all(abs(a - b) <= INDEX_TOLERANCE for a, b in zip(old, new))


def allowed_change(kind, old, rel, time_floor, cap_floor):
    allowed = rel * abs(old)
    if kind in TIME_KINDS and abs(old) < time_floor:
        allowed = max(allowed, time_floor)
    if kind == "capacitance" and abs(old) < cap_floor:
        allowed = max(allowed, cap_floor)
    return allowed


def pairs(key, old, new):
    where = ", ".join(key)
    if isinstance(old, Value):
        yield where, old.number, new.number
        return
    for name, old_index, new_index in (("index_1", old.index_1, new.index_1),
                                       ("index_2", old.index_2, new.index_2)):
        if not same_index(old_index, new_index):
            raise CompareError(f"{where}: {name} differs between the files "
                               f"({old_index} and {new_index})")
    if [len(row) for row in old.values] != [len(row) for row in new.values]:
        raise CompareError(f"{where}: the values have different shapes in the two files")
    two_dimensional = len(old.values) > 1
    for i, (old_row, new_row) in enumerate(zip(old.values, new.values)):
        for j, (old_value, new_value) in enumerate(zip(old_row, new_row)):
            point = f"[{i}][{j}]" if two_dimensional else f"[{j}]"
            yield where + point, old_value, new_value


def compare(old_library, new_library, rel=REL, time_floor=TIME_FLOOR_NS, cap_floor=CAP_FLOOR_PF,
            labels=("OLD", "NEW")):
    """Per-kind counts and worst changes, and every change past its bound, worst first."""
    old_entries = entries(old_library, labels[0])
    new_entries = entries(new_library, labels[1])
    for first, second, (here, there) in ((old_entries, new_entries, labels),
                                         (new_entries, old_entries, labels[::-1])):
        for key in first:
            if key not in second:
                raise CompareError(f"{', '.join(key)} is in {here} but missing from {there}")

    results = {kind: KindResult() for kind in KINDS}
    past = []
    for key, old in old_entries.items():
        if old is None:
            continue
        new = new_entries[key]
        result = results[old.kind]
        for where, old_value, new_value in pairs(key, old, new):
            change = Change(old.kind, where, old_value, new_value,
                            allowed_change(old.kind, old_value, rel, time_floor, cap_floor))
            result.count += 1
            if result.worst is None or change.relative > result.worst.relative:
                result.worst = change
            if change.past:
                past.append(change)
    past.sort(key=lambda change: change.excess, reverse=True)
    return results, past


def compare_files(old_path, new_path, rel=REL, time_floor=TIME_FLOOR_NS, cap_floor=CAP_FLOOR_PF):
    labels = (f"OLD {old_path}", f"NEW {new_path}")
    return compare(read(old_path, labels[0]), read(new_path, labels[1]), rel, time_floor,
                   cap_floor, labels)


# report

def percent(relative):
    return "inf" if math.isinf(relative) else f"{100 * relative:.3g} %"


def report(results, past):
    lines = []
    for kind in KINDS:
        result = results[kind]
        line = f"{kind:12} {result.count:6d} values"
        if result.worst is not None:
            worst = result.worst
            line += f", worst {percent(worst.relative)}"
            if worst.relative > 0:
                line += f" at {worst.where}: {worst.old:.7g} -> {worst.new:.7g}"
        lines.append(line)
    for change in past[:LISTED]:
        lines.append(f"past bound ({change.kind}): {change.where}: {change.old:.7g} -> "
                     f"{change.new:.7g}, moved {abs(change.new - change.old):.4g}, "
                     f"allowed {change.allowed:.4g}")
    if len(past) > LISTED:
        lines.append(f"and {len(past) - LISTED} more values past their bound")
    lines.append(f"liberty compare: {'FAIL' if past else 'PASS'}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--rel", type=float, default=REL,
                        help="allowed change as a fraction of the old value")
    parser.add_argument("--time-floor-ns", type=float, default=TIME_FLOOR_NS)
    parser.add_argument("--cap-floor-pf", type=float, default=CAP_FLOOR_PF)
    arguments = parser.parse_args()
    bounds = (arguments.rel, arguments.time_floor_ns, arguments.cap_floor_pf)
    if any(not math.isfinite(bound) or bound < 0 for bound in bounds):
        parser.error("bounds must be finite and not negative")
    try:
        results, past = compare_files(arguments.old, arguments.new, *bounds)
    except CompareError as error:
        print(f"compare_liberty: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(results, past)))
    return 1 if past else 0


if __name__ == "__main__":
    sys.exit(main())
