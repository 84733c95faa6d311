"""Render a GDS cell to a small PNG with KLayout's layout view (the kit's layer colours).

python3 scripts/layout_png.py build/layout/int1.gds doc/int1_layout.png [--cell int1] [--width 900]
Needs the klayout Python module. Fails on a missing file, a missing cell or an empty cell.
"""
import argparse
import os
import sys


def render(gds, png, cell=None, width=900, lyp=None):
    import klayout.db as db
    import klayout.lay as lay

    if not os.path.isfile(gds):
        raise FileNotFoundError(gds)
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise ValueError(f"{gds} has no cell {cell}")
    box = top.dbbox()
    if box.empty() or box.width() <= 0:
        raise ValueError(f"{gds}: cell {top.name} is empty")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.active_cellview().cell = top
    if lyp and os.path.isfile(lyp):
        view.load_layer_props(lyp)
    else:
        view.add_missing_layers()
    # marker layers (areaid, 81/*) drawn as outlines would cover the devices: hide them
    props = view.begin_layers()
    while not props.at_end():
        node = props.current()
        if node.source_layer == 81:
            node.visible = False
            view.set_layer_properties(props, node)
        props.next()
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    return top.name, box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--lyp", default=os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)
    name, w, h = render(args.gds, args.png, args.cell, args.width, args.lyp)
    print(f"{args.png}: {name}, {w:.1f} x {h:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
