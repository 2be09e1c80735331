#!/usr/bin/env python3
"""A small PNG of the routed ctrl from the flow's final GDS, with the klayout module
($PYTHON_EXE). The final GDS is the flow's merge of the routed DEF with the cells' GDS, so
the vias are in it and no .lyt (whose LEF paths count from the DEF's folder) is read here.

    $PYTHON_EXE flow/layout_png.py 6_final.gds ctrl_routed.png

Shown: M1 to M7 and the vias V1 to V6 of asap7 (GDS layer/datatype as in the platform's
asap7.lyp), in colours of their own on black, 600 x 600 pixels, well under 150 kB.
"""
import sys

import klayout.lay as lay

# GDS (layer, datatype): colour
LAYERS = {
    (19, 0): 0x505050,   # M1 (the cells' rails and pins)
    (20, 0): 0x4080ff,   # M2
    (30, 0): 0x30d050,   # M3
    (40, 0): 0xff4040,   # M4
    (50, 0): 0xffa000,   # M5 (power straps)
    (60, 0): 0xd060ff,   # M6 (power straps)
    (70, 0): 0x00c0c0,   # M7
    (21, 0): 0xffff60,   # V1
    (25, 0): 0xffff60,   # V2
    (35, 0): 0xffff60,   # V3
    (45, 0): 0xffff60,   # V4
    (55, 0): 0xffff60,   # V5
    (65, 0): 0xffff60,   # V6
}
SOLID = 0                # KLayout's dither pattern 0 is a solid fill


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(gds, False)
    layout = view.cellview(0).layout()
    view.clear_layers()
    shown = 0
    for (layer, datatype), colour in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        lp = lay.LayerPropertiesNode()
        lp.source = "%d/%d@1" % (layer, datatype)
        lp.fill_color = colour
        lp.frame_color = colour
        lp.dither_pattern = SOLID
        lp.transparent = True
        view.insert_layer(view.end_layers(), lp)
        shown += 1
    if shown == 0:
        sys.exit("layout_png: none of the metal layers is in %s" % gds)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 600, 600)


if __name__ == "__main__":
    main()
