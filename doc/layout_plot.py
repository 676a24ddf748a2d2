"""Generated file doc/pre12_layout.png comes from this script: a picture of the drawn pre12 cell."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, dither (0 solid, 1 hollow, 5 sparse)
SHOWN = [
    (31, 0, 0xd8e8d0, 0, "NWell"),
    (1, 0, 0x40a040, 0, "Activ"),
    (14, 0, 0xc08040, 5, "pSD"),
    (5, 0, 0xd03030, 0, "GatPoly"),
    (128, 0, 0xe07070, 0, "PolyRes"),
    (8, 0, 0x3050d0, 5, "Metal1"),
    (10, 0, 0xd0a020, 0, "Metal2"),
    (30, 0, 0x9040c0, 0, "Metal3"),
]

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, False)
view.clear_layers()
for number, datatype, colour, dither, name in SHOWN:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{name} {number}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(target, 700, 700, 0, 0, 0, db.DBox(), False)

box = view.active_cellview().layout().top_cell().dbbox()
print(f"pre12: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2; picture in {target}")
