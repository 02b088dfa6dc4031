"""Merge the routed ovtempo_rings DEF and the cell layouts into one GDS, names kept."""

import glob
import os
import re
import sys

import klayout.db as db

DESIGN = "ovtempo_rings"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Magic takes GDS property 61 of a cell reference as the instance name
INSTANCE_PROPERTY = 61
NET_PROPERTY = 1

# routing layer to the datatype that Magic reads as a text label on it
LABEL_LAYERS = {(67, 20): (67, 5), (68, 20): (68, 5), (69, 20): (69, 5), (70, 20): (70, 5)}

# label points, nm
GRID = 5


def fail(message):
    print(f"merge_gds: {message}", file=sys.stderr)
    sys.exit(1)


def from_root(variable, default):
    return os.path.join(ROOT, os.environ.get(variable) or default)


def def_section(def_path, name, entry):
    with open(def_path) as handle:
        text = handle.read()
    section = re.search(rf"^{name}\s+(\d+)\s*;(.*?)^END {name}", text, re.S | re.M)
    if not section:
        fail(f"no {name} section in {def_path}")
    entries = re.findall(entry, section.group(2), re.S | re.M)
    if len(entries) != int(section.group(1)):
        fail(f"{def_path} declares {section.group(1)} {name.lower()}, {len(entries)} were read")
    return entries


def placed_masters(def_path):
    entries = def_section(def_path, "COMPONENTS", r"^\s*-\s+(\S+)\s+(\S+)")
    return sorted({master for _, master in entries})


def signal_nets(def_path):
    special = {name for name, _ in def_section(def_path, "SPECIALNETS", r"^\s*-\s+(\S+)([^;]*);")}
    nets = set()
    for name, body in def_section(def_path, "NETS", r"^\s*-\s+(\S+)([^;]*);"):
        if name not in special and not re.search(r"\+\s*USE\s+(POWER|GROUND)\b", body):
            nets.add(name)
    return nets


def longest_segment(path):
    best = None
    points = list(path.each_point())
    for start, end in zip(points, points[1:]):
        length = start.distance(end)
        if best is None or length > best[0]:
            x = (start.x + end.x) // 2 // GRID * GRID
            y = (start.y + end.y) // 2 // GRID * GRID
            best = (length, db.Point(x, y))
    return best


def label_nets(layout, top, nets):
    labelled = set()
    for label in LABEL_LAYERS.values():
        index = layout.find_layer(*label)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labelled.add(shape.text_string)

    # longest wire segment of every net
    chosen = {}
    for (layer, datatype), label in LABEL_LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            name = shape.property(NET_PROPERTY)
            if not shape.is_path() or name not in nets:
                continue
            found = longest_segment(shape.path)
            if found is None or found[0] == 0:
                continue
            length, point = found
            if not shape.polygon.inside(point):
                fail(f"label point {point} of net {name} is off its wire {shape.path}")
            if name not in chosen or length > chosen[name][0]:
                chosen[name] = (length, point, label)

    # Nets with a port keep the label of their pin and get no second one.
    added = 0
    for name in sorted(chosen):
        if name in labelled:
            continue
        _, point, label = chosen[name]
        top.shapes(layout.layer(*label)).insert(db.Text(name, db.Trans(point.to_v())))
        added += 1
    at_pins = len(set(chosen) & labelled)
    print(f"merge_gds: labelled {added + at_pins} of {len(nets)} signal nets, "
          f"{added} on a wire and {at_pins} by their pin")
    unrouted = sorted(nets - set(chosen))
    if unrouted:
        print("merge_gds: no routed wire, so no label: " + " ".join(unrouted))


def read_gds(path):
    layout = db.Layout()
    layout.read(path)
    return layout


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    kit = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd")
    layer_map = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.map")
    kit_gds = os.path.join(kit, "gds/sky130_fd_sc_hd.gds")
    lef_dir = from_root("OVT_LEF_DIR", "lef")
    gds_dir = from_root("OVT_GDS_DIR", "build/gds")
    build = from_root("OVT_BLOCK_DIR", "build/block")
    def_path = os.path.join(build, f"{DESIGN}.def")
    gds_path = os.path.join(build, f"{DESIGN}.gds")

    if os.path.exists(gds_path):
        os.remove(gds_path)

    own_lefs = sorted(glob.glob(os.path.join(lef_dir, "*.lef")))
    if not own_lefs:
        fail(f"no LEF in {lef_dir}")
    lefs = [
        os.path.join(kit, "techlef/sky130_fd_sc_hd__nom.tlef"),
        os.path.join(kit, "lef/sky130_fd_sc_hd.lef"),
    ] + own_lefs
    missing = [path for path in [def_path, layer_map, kit_gds] + lefs if not os.path.isfile(path)]
    if missing:
        fail("missing input: " + ", ".join(missing))

    # abstracts from LEF, routing from DEF
    config = db.LEFDEFReaderConfiguration()
    config.map_file = layer_map
    config.lef_files = lefs
    config.read_lef_with_def = False
    config.macro_resolution_mode = 1
    config.dbu = 0.001
    config.instance_property_name = INSTANCE_PROPERTY
    config.net_property_name = NET_PROPERTY
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(def_path, options)
    top = layout.cell(DESIGN)
    if top is None:
        fail(f"{def_path} holds no cell {DESIGN}")

    # swap every abstract for its layout
    kit_layout = read_gds(kit_gds)
    own_layouts = {}
    unresolved = []
    replaced = set()
    for master in placed_masters(def_path):
        target = layout.cell(master)
        if target is None:
            unresolved.append(f"{master} (not made by the DEF reader)")
            continue
        source_layout, path = kit_layout, kit_gds
        if kit_layout.cell(master) is None:
            path = os.path.join(gds_dir, f"{master}.gds")
            if not os.path.isfile(path):
                unresolved.append(f"{master} (no {path})")
                continue
            if path not in own_layouts:
                own_layouts[path] = read_gds(path)
            source_layout = own_layouts[path]
        source = source_layout.cell(master)
        if source is None or source.is_empty():
            unresolved.append(f"{master} (no such cell with shapes in its GDS)")
            continue
        target.clear()
        target.copy_tree(source)
        replaced.add(target.cell_index())
        print(f"merge_gds: {master} from {path}")
    if unresolved:
        fail("placed cells without layout: " + "; ".join(unresolved))

    # the DEF reader may make variants of a macro, which would keep their abstracts
    abstracts = {
        layout.cell(index).name
        for index in top.each_child_cell()
        if index not in replaced and not layout.cell(index).name.startswith("VIA_")
    }
    if abstracts:
        fail("cells still abstract: " + ", ".join(sorted(abstracts)))

    label_nets(layout, top, signal_nets(def_path))

    # drop abstract leftovers
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()
    ghosts = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell() and cell.is_empty()]
    if ghosts:
        fail("empty cells left in the merged layout: " + ", ".join(sorted(ghosts)))
    for index in layout.layer_indexes():
        if all(cell.shapes(index).is_empty() for cell in layout.each_cell()):
            layout.delete_layer(index)

    layout.write(gds_path)
    print(f"merge_gds: wrote {gds_path}")


if __name__ == "__main__":
    main()
