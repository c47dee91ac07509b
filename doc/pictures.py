# Layout pictures
# Usage, from the project root: klayout -zz -r doc/pictures.py [-rd cells="vr_pnp vr_ota"]

import glob
import os
import sys

import pya

LAYOUT_DIR = "build/layout"
WIDTH = 600
MAX_BYTES = 100_000

# The DAC's picture colours every unit stack by its group, from the list that
# layout/vr_dac.tcl writes beside its GDS, and needs the width to show its rows.
GROUP_CELLS = {"vr_dac": {"width": 1400, "max_bytes": 200_000}}
GROUP_COLOURS = {
    "group0": 0xe41a1c, "group1": 0x377eb8, "group2": 0x4daf4a, "group3": 0x984ea3,
    "group4": 0xff7f00, "group5": 0xa6761d, "group6": 0xf781bf, "group7": 0x1b9e77,
    "group_round": 0xffff33, "ref_drain": 0x000000, "spare": 0xbbbbbb,
}
GROUP_LAYER = 1000
LAYER_FILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def read_groups(path):
    # Read one stack a line: its group and its outline in um
    stacks = []
    with open(path) as listing:
        for number, line in enumerate(listing, 1):
            fields = line.split()
            if len(fields) != 5 or fields[0] not in GROUP_COLOURS:
                raise ValueError(f"{path} line {number}: '{line.strip()}' is not a group and an outline")
            stacks.append((fields[0], *map(float, fields[1:])))
    if not stacks:
        raise ValueError(f"{path} lists no stacks")
    return stacks


def draw_groups(view, stacks):
    cellview = view.active_cellview()
    layout = cellview.layout()
    shapes = {}

    # Fill each stack's outline on one layer a group
    for number, name in enumerate(GROUP_COLOURS):
        layer = layout.layer(GROUP_LAYER + number, 0)
        shapes[name] = cellview.cell.shapes(layer)
        properties = pya.LayerPropertiesNode()
        properties.source = f"{GROUP_LAYER + number}/0@1"
        properties.name = name
        properties.fill_color = GROUP_COLOURS[name]
        properties.frame_color = 0x404040
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    for name, x1, y1, x2, y2 in stacks:
        shapes[name].insert(pya.DBox(x1, y1 + 0.1, x2, y2 - 0.1))

    # Add a legend to the right of the cell
    box = cellview.cell.dbbox()
    x = box.right + 4
    for number, name in enumerate(GROUP_COLOURS):
        y = box.top - 4 - 10 * number
        shapes[name].insert(pya.DBox(x, y - 6, x + 8, y))
        shapes[name].insert(pya.DText(name, x + 10, y - 6))


def render(cell):
    gds = os.path.join(LAYOUT_DIR, cell + ".gds")
    png = os.path.join("doc", "layout_" + cell + ".png")
    width = GROUP_CELLS.get(cell, {}).get("width", WIDTH)
    max_bytes = GROUP_CELLS.get(cell, {}).get("max_bytes", MAX_BYTES)

    # Load the layout with the kit's layer colours
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_FILE)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    if cell in GROUP_CELLS:
        listing = os.path.join(LAYOUT_DIR, cell + "_groups.txt")
        if not os.path.exists(listing):
            print(f"pictures: no group list {listing} for {cell}")
            return False
        draw_groups(view, read_groups(listing))
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    if cell in GROUP_CELLS:
        # Leave room for the legend's names, which the cell's box leaves out
        box = box + pya.DBox(box.right, box.bottom, box.right + 40, box.top)
    height = max(1, round(width * box.height() / box.width()))
    frame = box.enlarged(box.width() * 0.02, box.height() * 0.02)
    view.save_image_with_options(png, width, height, 1, 1, 0, frame, False)

    size = os.path.getsize(png)
    print(f"pictures: wrote {png} ({width} x {height} px, {size} bytes)")
    if size > max_bytes:
        print(f"pictures: {png} is over {max_bytes} bytes")
        return False
    return True


def main():
    if not os.path.exists(LAYER_FILE):
        print(f"pictures: no layer properties at {LAYER_FILE}")
        return 1

    # Take the named cells, or every GDS there is
    named = globals().get("cells", "").split()
    if named:
        missing = [c for c in named if not os.path.exists(os.path.join(LAYOUT_DIR, c + ".gds"))]
        if missing:
            print(f"pictures: no GDS for {' '.join(missing)} in {LAYOUT_DIR}")
            return 1
    else:
        named = sorted(os.path.basename(p)[:-4] for p in glob.glob(os.path.join(LAYOUT_DIR, "*.gds")))
        if not named:
            print(f"pictures: no GDS in {LAYOUT_DIR}")
            return 1

    ok = all([render(cell) for cell in named])
    return 0 if ok else 1


sys.exit(main())
