"""Render a GDS cell to PNG.

klayout -zz -r scripts/render_layout.py -rd gds=build/gds/bitcell_6t.gds -rd cell=bitcell_6t -rd png=doc/bitcell_6t.png
"""

import os
import sys
from pathlib import Path

import pya

WIDTH = 800
# a tall cell is drawn narrower so that its picture stays this tall
MAX_HEIGHT = 3200
MARGIN = 0.06
BACKGROUND = "#000000"
TEXT_COLOR = "#ffffff"

# Implant and NPC outlines crowd a small picture, so they are hidden.
HIDDEN_LAYERS = {(93, 44), (94, 20), (95, 20)}

# Fallback colours, used only when the PDK has no layer properties file.
FALLBACK_LAYERS = [
    ("nwell", 64, 20, 0x00cc66, 1),
    ("diff", 65, 20, 0x00ff00, 5),
    ("tap", 65, 44, 0xd9cc00, 5),
    ("poly", 66, 20, 0xff0000, 9),
    ("licon", 66, 44, 0xffffcc, 0),
    ("li1", 67, 20, 0xffe6bf, 13),
    ("mcon", 67, 44, 0xccccd9, 0),
    ("met1", 68, 20, 0x3399ff, 3),
    ("via", 68, 44, 0x9966ff, 0),
    ("met2", 69, 20, 0xff00ff, 4),
    ("li1.label", 67, 5, 0xffffff, 1),
    ("met1.label", 68, 5, 0xffffff, 1),
    ("met2.label", 69, 5, 0xffffff, 1),
]


def fail(message):
    print(f"render_layout: error: {message}", file=sys.stderr)
    sys.exit(1)


def argument(name):
    value = globals().get(name)
    if not value:
        fail(f"missing -rd {name}=...")
    return value


def find_layer_properties():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        return None
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "klayout"
    matches = sorted(kit.glob("**/sky130A.lyp")) or sorted(kit.glob("**/*.lyp"))
    return matches[0] if matches else None


def add_fallback_layers(view):
    for name, layer, datatype, color, pattern in FALLBACK_LAYERS:
        properties = pya.LayerPropertiesNode()
        properties.name = f"{name} - {layer}/{datatype}"
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)


def hide_layers(view):
    entry = view.begin_layers()
    while not entry.at_end():
        node = entry.current()
        if (node.source_layer, node.source_datatype) in HIDDEN_LAYERS:
            view.set_layer_properties(entry, hidden_copy(node))
        entry.next()


def hidden_copy(node):
    properties = node.dup()
    properties.visible = False
    return properties


def main():
    gds = Path(argument("gds"))
    cell_name = argument("cell")
    png = Path(argument("png"))

    # Check inputs
    if not gds.is_file():
        fail(f"GDS file not found: {gds}")
    layout = pya.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(top.name for top in layout.top_cells())
        fail(f"cell '{cell_name}' not found in {gds} (top cells: {names})")
    print(f"render_layout: read {gds}, cell {cell_name}")

    # Set up the view
    view = pya.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", TEXT_COLOR)
    view.set_config("text-font", "2")
    view.set_config("default-text-size", "0.2")
    view.set_config("apply-text-trans", "false")
    index = view.load_layout(str(gds), False)
    view.cellview(index).cell_name = cell_name

    # Load layer colours
    layer_properties = find_layer_properties()
    if layer_properties:
        print(f"render_layout: layer properties from {layer_properties}")
        view.load_layer_props(str(layer_properties), False)
    else:
        print("render_layout: no PDK layer properties, using built-in colours")
        view.clear_layers()
        add_fallback_layers(view)
    hide_layers(view)
    view.max_hier()

    # Fit the cell with a margin
    box = cell.dbbox()
    frame = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    width = min(WIDTH, round(MAX_HEIGHT * frame.width() / frame.height()))
    height = round(width * frame.height() / frame.width())
    view.zoom_box(frame)

    # Write the image
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, frame, False)
    print(f"render_layout: wrote {png} ({png.stat().st_size} bytes)")


main()
