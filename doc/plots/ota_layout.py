# doc/ota_layout.png from build/layout/ota.gds: $PYTHON_EXE doc/plots/ota_layout.py
import sys
import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_layout.png"

# activ, gatpoly, nwell, metal1 to topmetal1, mim
colours = {(1, 0): 0x20a020, (5, 0): 0xd02020, (31, 0): 0xc0c0c0, (8, 0): 0x2040ff,
           (10, 0): 0xa020a0, (30, 0): 0x00a0a0, (50, 0): 0xe08000, (67, 0): 0x806000,
           (126, 0): 0x604020, (36, 0): 0xff00ff}

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in colours.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (31, 126) else 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 500, 1150)
