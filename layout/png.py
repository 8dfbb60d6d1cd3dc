import klayout.db as db
import klayout.lay as lay

# PATHS
# klayout -zz -rd gds=... -rd png=... sets them
GDS = globals().get("gds", "build/gds/mixer_core.gds")
PNG = globals().get("png", "doc/mixer_core_layout.png")

# LAYERS SHOWN
# layer, datatype, colour, stipple
STYLE = [
    (64, 20, 0xc8e6c8, 1),
    (65, 20, 0x2e9e2e, 2),
    (65, 44, 0x1f6f1f, 2),
    (66, 20, 0xd02020, 3),
    (67, 20, 0x8080ff, 4),
    (68, 20, 0x2050c0, 5),
    (69, 20, 0xc040c0, 6),
    (70, 20, 0xe08000, 7),
    (71, 20, 0x806040, 8),
    (89, 44, 0xe0c060, 9),
]

view = lay.LayoutView()
view.load_layout(GDS, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.clear_layers()
for layer, datatype, colour, stipple in STYLE:
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
for layer in (67, 68, 69, 70, 71):
    node = lay.LayerProperties()
    node.source = f"{layer}/5@1"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 800, 800, 0, 0, 0, db.DBox(), False)
