# Layout pictures
# Usage, from the project root: klayout -zz -r doc/pictures.py [-rd cells="vr_pnp vr_ota"]

import glob
import os
import sys

import pya

LAYOUT_DIR = "build/layout"
WIDTH = 600
MAX_BYTES = 100_000
LAYER_FILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(cell):
    gds = os.path.join(LAYOUT_DIR, cell + ".gds")
    png = os.path.join("doc", "layout_" + cell + ".png")

    # Load the layout with the kit's layer colours
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_FILE)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    frame = box.enlarged(box.width() * 0.02, box.height() * 0.02)
    view.save_image_with_options(png, WIDTH, height, 1, 1, 0, frame, False)

    size = os.path.getsize(png)
    print(f"pictures: wrote {png} ({WIDTH} x {height} px, {size} bytes)")
    if size > MAX_BYTES:
        print(f"pictures: {png} is over {MAX_BYTES} bytes")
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
