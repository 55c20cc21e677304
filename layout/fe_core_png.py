# fe_core layout picture

import os
import sys

import pya


def fail(message):
    # KLayout ends with status 0 on sys.exit("text"), so print and exit with 1.
    print(f"fe_core_png.py: {message}", file=sys.stderr)
    sys.exit(1)

SOURCE = "build/layout/fe_core.gds"
OUTPUT = "doc/fe_core_layout.png"
LAYERS = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

if not os.path.isfile(SOURCE):
    fail(f"{SOURCE} is missing; run 'make -f layout/layout.mk layout' first")
if not os.path.isfile(LAYERS):
    fail(f"no layer properties at {LAYERS}; is KLAYOUT_PATH set?")

# open the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(SOURCE)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# hide marker layers that cover the devices
hidden = {"TEXT", "HeatTrans", "Substrate", "TRANS", "Activ.mask", "nSD.block", "EmWind"}
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    if any(properties.name.startswith(name) for name in hidden):
        properties.visible = False
        view.set_layer_properties(iterator, properties)
    iterator.next()

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
view.save_image(OUTPUT, 720, 900)
print(f"fe_core_png.py: wrote {OUTPUT}, {os.path.getsize(OUTPUT)} bytes")
