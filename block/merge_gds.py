"""Merge the routed ovtempo_rings DEF with the cell layouts into one GDS."""

import glob
import os
import re
import sys

import klayout.db as db

DESIGN = "ovtempo_rings"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fail(message):
    print(f"merge_gds: {message}", file=sys.stderr)
    sys.exit(1)


def from_root(variable, default):
    return os.path.join(ROOT, os.environ.get(variable) or default)


def placed_masters(def_path):
    with open(def_path) as handle:
        text = handle.read()
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        fail(f"no COMPONENTS section in {def_path}")
    entries = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M)
    if len(entries) != int(section.group(1)):
        fail(f"{def_path} declares {section.group(1)} components, {len(entries)} were read")
    return sorted({master for _, master in entries})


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
