"""Renders build/gds/cccta.gds and build/gds/capbank.gds side by side (run with $PYTHON_EXE)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# drawn layers with fill colour and klayout stipple, lowest first
LAYERS = [
    ((64, 18), 0xd8dde0, 0, "deep n-well"),
    ((64, 20), 0xe4ecc8, 0, "n-well"),
    ((65, 20), 0x3f9b3f, 0, "diffusion"),
    ((65, 44), 0x7fbf7f, 0, "tap"),
    ((66, 20), 0xd04040, 0, "poly"),
    ((68, 20), 0x4070d0, 0, "met1"),
    ((69, 20), 0xd0a040, 0, "met2"),
    ((70, 20), 0x40b0b0, 0, "met3"),
    ((89, 44), 0xb09070, 0, "capm"),
    ((71, 20), 0xc060a0, 5, "met4"),
]


def main(output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for name in ("cccta", "capbank"):
        source = db.Layout()
        source.read(os.path.join(ROOT, "build", "gds", name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        frame = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - frame.left, -frame.bottom)))
        x += frame.width() + 20.0
    path = os.path.join(ROOT, "build", "gds", "core_picture.gds")
    layout.write(path)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path, False)
    view.clear_layers()
    for (number, datatype), colour, stipple, label in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = label
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 1000, 560)
    size = os.path.getsize(output)
    if size > 150_000:
        raise RuntimeError(f"{output} is {size} bytes, over 150 kB")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "core_layout.png"))
