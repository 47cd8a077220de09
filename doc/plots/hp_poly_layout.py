#!/usr/bin/env python3
"""Writes a PNG of the hp_poly layout from its GDS, with the kit's KLayout layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="hp_poly GDS, as make layout writes it")
    parser.add_argument("png", help="PNG to write")
    parser.add_argument("--width", type=int, default=900, help="width in pixels")
    parser.add_argument("--title", default="", help="text in the lower left corner")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        print(f"hp_poly_layout: no GDS at {args.gds} (run make layout)", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                              "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        print(f"hp_poly_layout: no layer properties at {properties}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    top = layout.cell("hp_poly")
    if top is None:
        print(f"hp_poly_layout: {args.gds} has no cell hp_poly", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    # the substrate implants and markers hide the metals, so only wiring, devices and MIM show
    shown = {(66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (65, 20), (86, 20)}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(layer, properties)
        layer.next()

    box = top.dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = int(args.width * box.height() / box.width()) + 1
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({top.dbbox().width():.1f} x {top.dbbox().height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
