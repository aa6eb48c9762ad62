"""Render an OTA's GDS (ota1, ota2) to a small PNG for the datasheet: python layout/plot.py IN.gds OUT.png"""
import sys
import klayout.db as db
import klayout.lay as lay

LAYERS = [  # (layer, datatype, colour, dither pattern index, name)
    (31, 0, 0xd0d0a0, 0, "NWell"), (1, 0, 0x20a020, 0, "Activ"), (5, 0, 0xd02020, 0, "GatPoly"),
    (128, 0, 0x804000, 0, "PolyRes"), (8, 0, 0x2040ff, 5, "Metal1"), (10, 0, 0xe0a000, 9, "Metal2"),
    (30, 0, 0x00c0c0, 9, "Metal3"), (50, 0, 0xc000c0, 9, "Metal4"), (67, 0, 0x808080, 1, "Metal5"),
    (36, 0, 0x404040, 1, "MIM"), (126, 0, 0xff8080, 1, "TopMetal1"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
idx = view.load_layout(sys.argv[1], True)
view.max_hier()
view.clear_layers()
for ln, dt, col, dither, name in LAYERS:
    p = lay.LayerProperties()
    p.source = f"{ln}/{dt}@1"
    p.fill_color = col
    p.frame_color = col
    p.dither_pattern = dither
    p.name = name
    view.insert_layer(view.end_layers(), p)
view.zoom_fit()
view.save_image(sys.argv[2], 640, 900)
