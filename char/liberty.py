#!/usr/bin/env python3
"""Write one corner's Liberty from the characteriser's JSON results."""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from char import CharError, cell_logic, expand, load_tables  # noqa: E402
from logic import LogicError, Statetable  # noqa: E402

PINS = [("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
        ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")]
MAX_TRANSITION_NS = 1.5
# every corner is its own library, as in the kit, so the derating factor stays 1
PROCESS_FACTOR = 1.0


def number(value):
    return f"{value:.7f}"


def row_text(values):
    return ", ".join(number(value) for value in values)


def lef_area(path, cell):
    text = path.read_text() if path.is_file() else None
    if text is None:
        raise CharError(f"LEF {path} is missing")
    macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if not macro:
        raise CharError(f"{path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise CharError(f"MACRO {cell} in {path} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def sdf_condition(when):
    terms = []
    for literal in when.split("&"):
        literal = literal.strip()
        match = re.fullmatch(r"(!?)([A-Za-z_]\w*)", literal)
        if not match:
            raise CharError(f"when '{when}' is not a product of pins, so no sdf_cond is written")
        terms.append(f"{match.group(2)} == 1'b{0 if match.group(1) else 1}")
    return " && ".join(terms)


def table_group(kind, template, slews, loads, values, indent):
    pad = " " * indent
    rows = [f'"{row_text(row)}"' for row in values]
    joined = (", \\\n" + pad + "    ").join(rows)
    return [f"{pad}{kind} (\"{template}\") {{",
            f'{pad}    index_1("{row_text(slews)}");',
            f'{pad}    index_2("{row_text(loads)}");',
            f"{pad}    values({joined});",
            f"{pad}}}"]


def check_complete(result, spec):
    for arc in result["arcs"]:
        for key in ("delay", "transition", "energy"):
            table = arc[key]
            if len(table) != len(result["slews_ns"]) or any(
                    len(row) != len(result["loads_pf"]) or any(v is None for v in row)
                    for row in table):
                raise CharError(f"{result['cell']}: arc {arc['pin']} {arc['out_edge']} "
                                f"has an incomplete {key} table")
    if "capacitance" not in result:
        raise CharError(f"{result['cell']}: no pin capacitance")
    if spec.get("clear"):
        check_constraints(result, spec)


def check_constraints(result, spec):
    """The clear pin has a recovery and a removal for each race the function has, and a pulse
    width, each complete."""
    logic = cell_logic(spec)
    pin = spec["clear"]
    wanted = {(kind, race["related"], race["related_edge"])
              for race in logic.races(pin) for kind in ("recovery", "removal")}
    if logic.pulse_sides(pin):
        wanted.add(("min_pulse_width", pin, None))
    given = result.get("constraints")
    if not isinstance(given, list):
        raise CharError(f"{result['cell']}: no constraints of the clear pin {pin}")
    found = set()
    for check in given:
        key = (check["kind"], check["related"], check.get("related_edge"))
        slews = check["slews_ns"]
        pulse = check["kind"] == "min_pulse_width"
        rows = [check["values"]] if pulse else check["values"]
        whole = len(rows) == (1 if pulse else len(slews)) and all(
            len(row) == len(slews) and all(isinstance(value, (int, float)) for value in row)
            for row in rows)
        if key not in wanted or key in found or check["pin"] != pin or not whole:
            raise CharError(f"{result['cell']}: {check['kind']} of {pin} against "
                            f"{check['related']} is unexpected or incomplete")
        found.add(key)
    if wanted - found:
        raise CharError(f"{result['cell']}: missing {sorted(map(str, wanted - found))}")


def timing_type(arc, spec):
    # An active clear only ever lowers the output; its release can raise it, and that is a
    # plain arc.
    return "clear" if arc["pin"] == spec.get("clear") and arc["out_edge"] == "fall" \
        else "combinational"


def constraint_lines(check):
    slews = check["slews_ns"]
    if check["kind"] == "min_pulse_width":
        kind = "min_pulse_width"
        lines = [f'                {check["pin_edge"]}_constraint ("pulse_width_{len(slews)}") {{',
                 f'                    index_1("{row_text(slews)}");',
                 f'                    values("{row_text(check["values"])}");',
                 "                }"]
    else:
        kind = f"{check['kind']}_{'rising' if check['related_edge'] == 'rise' else 'falling'}"
        lines = table_group(f"{check['pin_edge']}_constraint",
                            f"constraint_{len(slews)}_{len(slews)}", slews, slews,
                            check["values"], 16)
    return ["            timing () {",
            f'                related_pin : "{check["related"]}";',
            f'                timing_type : "{kind}";',
            *lines,
            "            }"]


def cell_lines(result, spec, area):
    cell = result["cell"]
    slews, loads = result["slews_ns"], result["loads_pf"]
    size = f"{len(slews)}_{len(loads)}"
    check_complete(result, spec)
    lines = [f'    cell ("{cell}") {{']
    for state in result["leakage"]:
        lines += ["        leakage_power () {",
                  f"            value : {number(state['power'] * 1e9)};",
                  f'            when : "{state["when"]}";',
                  "        }"]
    mean = sum(state["power"] for state in result["leakage"]) / len(result["leakage"])
    lines += [f"        area : {number(area)};",
              f"        cell_leakage_power : {number(mean * 1e9)};"]
    for name, kind, bias in PINS:
        lines.append(f'        pg_pin ("{name}") {{')
        lines.append(f'            pg_type : "{kind}";')
        if bias:
            lines.append(f'            related_bias_pin : "{bias}";')
        else:
            lines.append('            physical_connection : "device_layer";')
        lines += [f'            voltage_name : "{name}";', "        }"]
    for pin in spec["inputs"]:
        capacitance = result["capacitance"][pin]
        lines += [f'        pin ("{pin}") {{',
                  '            direction : "input";',
                  f"            capacitance : {number(capacitance['mean'])};",
                  f"            rise_capacitance : {number(capacitance['rise'])};",
                  f"            fall_capacitance : {number(capacitance['fall'])};",
                  f"            max_transition : {number(MAX_TRANSITION_NS)};",
                  '            related_ground_pin : "VGND";',
                  '            related_power_pin : "VPWR";']
        for check in result.get("constraints", []):
            if check["pin"] == pin:
                lines += constraint_lines(check)
        lines.append("        }")
    logic = cell_logic(spec)
    for output in logic.outputs:
        arcs = [arc for arc in result["arcs"] if arc.get("output", logic.output) == output]
        lines += output_lines(output, logic, spec, arcs, slews, loads, size)
    if "statetable" in spec:
        table = spec["statetable"]
        text = Statetable(table["inputs"], table["node"], table["rows"]).text()
        lines += [f'        statetable ("{table["inputs"]}", "{table["node"]}") {{',
                  f'            table : "{text}";',
                  "        }"]
    lines += ["    }", ""]
    return lines


def output_lines(output, logic, spec, arcs, slews, loads, size):
    """One output pin with its function, power and timing groups."""
    lines = [f'        pin ("{output}") {{', '            direction : "output";']
    if logic.has_state:
        function = logic.state_functions[output]
        lines.append(f'            state_function : "{function.text}";')
        if output in logic.state_outputs:
            lines.append(f'            internal_node : "{function.text}";')
    else:
        lines.append(f'            function : "{spec["function"]}";')
    lines += [f"            max_capacitance : {number(loads[-1])};",
              f"            max_transition : {number(MAX_TRANSITION_NS)};",
              '            power_down_function : "(!VPWR + VGND)";',
              '            related_ground_pin : "VGND";',
              '            related_power_pin : "VPWR";']
    if not arcs:
        raise CharError(f"output {output} has no arc")
    groups = {}
    for arc in arcs:
        groups.setdefault((arc["pin"], arc["when"]), []).append(arc)
    for (pin, when), found in groups.items():
        lines += ["            internal_power () {", f'                related_pin : "{pin}";']
        if when:
            lines.append(f'                when : "{when}";')
        for arc in sorted(found, key=lambda a: a["out_edge"]):
            lines += table_group(f"{arc['out_edge']}_power", f"power_outputs_{size}", slews, loads,
                                 arc["energy"], 16)
        lines.append("            }")
    timed = {}
    for arc in arcs:
        timed.setdefault((arc["pin"], arc["when"], timing_type(arc, spec)), []).append(arc)
    for (pin, when, kind), found in timed.items():
        lines += ["            timing () {", f'                related_pin : "{pin}";']
        if when:
            lines += [f'                when : "{when}";',
                      f'                sdf_cond : "{sdf_condition(when)}";']
        lines += [f'                timing_sense : "{found[0]["sense"]}";',
                  f'                timing_type : "{kind}";']
        for arc in sorted(found, key=lambda a: a["out_edge"]):
            edge = arc["out_edge"]
            lines += table_group(f"cell_{edge}", f"del_1_{size}", slews, loads, arc["delay"], 16)
            lines += table_group(f"{edge}_transition", f"del_1_{size}", slews, loads,
                                 arc["transition"], 16)
        lines.append("            }")
    lines.append("        }")
    return lines


def header(name, corner, vdd, temp, sizes, check_sizes=()):
    lines = [
        f'library ("{name}") {{',
        "    /* Written by char/liberty.py from ngspice runs of char/char.py. Do not edit. */",
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    leakage_power_unit : "1nW";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1.0000000, "pf");',
        f"    default_max_transition : {number(MAX_TRANSITION_NS)};",
        f'    default_operating_conditions : "{corner}";',
        f'    operating_conditions ("{corner}") {{',
        f"        voltage : {number(vdd)};",
        f"        process : {number(PROCESS_FACTOR)};",
        f"        temperature : {number(temp)};",
        '        tree_type : "balanced_tree";',
        "    }",
        f"    nom_process : {number(PROCESS_FACTOR)};",
        f"    nom_temperature : {number(temp)};",
        f"    nom_voltage : {number(vdd)};",
        "    input_threshold_pct_fall : 50.0000000;",
        "    input_threshold_pct_rise : 50.0000000;",
        "    output_threshold_pct_fall : 50.0000000;",
        "    output_threshold_pct_rise : 50.0000000;",
        "    slew_lower_threshold_pct_fall : 20.0000000;",
        "    slew_lower_threshold_pct_rise : 20.0000000;",
        "    slew_upper_threshold_pct_fall : 80.0000000;",
        "    slew_upper_threshold_pct_rise : 80.0000000;",
        "    slew_derate_from_library : 1.0000000;",
        f'    voltage_map ("VPWR", {number(vdd)});',
        f'    voltage_map ("VPB", {number(vdd)});',
        '    voltage_map ("VGND", 0.0000000);',
        '    voltage_map ("VNB", 0.0000000);',
    ]
    for rows, columns in sorted(sizes):
        index_1 = ", ".join(str(k + 1) for k in range(rows))
        index_2 = ", ".join(str(k + 1) for k in range(columns))
        for kind, template, variable in (
                ("lu_table_template", f"del_1_{rows}_{columns}", "input_net_transition"),
                ("power_lut_template", f"power_outputs_{rows}_{columns}", "input_transition_time")):
            lines += [f'    {kind} ("{template}") {{',
                      f'        variable_1 : "{variable}";',
                      '        variable_2 : "total_output_net_capacitance";',
                      f'        index_1("{index_1}");',
                      f'        index_2("{index_2}");',
                      "    }"]
    for count in sorted(check_sizes):
        index = ", ".join(str(k + 1) for k in range(count))
        lines += [f'    lu_table_template ("constraint_{count}_{count}") {{',
                  '        variable_1 : "related_pin_transition";',
                  '        variable_2 : "constrained_pin_transition";',
                  f'        index_1("{index}");',
                  f'        index_2("{index}");',
                  "    }",
                  f'    lu_table_template ("pulse_width_{count}") {{',
                  '        variable_1 : "related_pin_transition";',
                  f'        index_1("{index}");',
                  "    }"]
    lines.append("")
    return lines


def write_liberty(name, corner, cells, results_dir, out, cells_file=None):
    tables = load_tables(cells_file) if cells_file else load_tables()
    specs, corners = tables
    if corner not in corners:
        raise CharError(f"corner {corner} is not in the corner table")
    results = []
    for cell in cells:
        if cell not in specs:
            raise CharError(f"cell {cell} is not in the cell table")
        path = Path(results_dir) / corner / f"{cell}.json"
        try:
            result = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CharError(f"result {path} unreadable: {error}") from error
        if not isinstance(result, dict):
            raise CharError(f"result {path} is not a JSON object")
        if result.get("corner") != corner or result.get("cell") != cell:
            raise CharError(f"{path} holds {result.get('cell')} at {result.get('corner')}")
        results.append(result)
    if not results:
        raise CharError("no cells to write")
    try:
        sizes = {(len(r["slews_ns"]), len(r["loads_pf"])) for r in results}
        check_sizes = {len(check["slews_ns"]) for r in results
                       for check in r.get("constraints", [])}
        lines = header(name, corner, results[0]["vdd"], results[0]["temp"], sizes, check_sizes)
    except (KeyError, TypeError) as error:
        raise CharError(f"result lacks a field: {error!r}") from error
    for result in results:
        spec = specs[result["cell"]]
        try:
            lines += cell_lines(result, spec, lef_area(expand(spec["lef"]), result["cell"]))
        except (KeyError, TypeError, IndexError) as error:
            raise CharError(f"result for {result['cell']} lacks a field: {error!r}") from error
    lines.append("}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--results", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args()
    try:
        write_liberty(arguments.name, arguments.corner, arguments.cells, arguments.results,
                      arguments.out)
    except (CharError, LogicError, OSError, KeyError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
