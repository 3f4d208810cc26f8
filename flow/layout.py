"""Routed layout plot"""
import argparse
import os
import pathlib
import re
import sys

import klayout.db as db
import klayout.lay as lay

PLATFORM = pathlib.Path(os.environ.get("FLOW_HOME", "FLOW_HOME is not set")) / "platforms" / "asap7"
LAYER_PROPERTIES = PLATFORM / "KLayout" / "asap7.lyp"
TITLE_LAYER = (1000, 0)
SHOWN = re.compile(r"(M[1-7] drawing|Die Area)$")
SIZE = 900


def draw(gds, png, title):
    for path in (gds, LAYER_PROPERTIES):
        if not path.is_file():
            sys.exit(f"layout: {path} is missing")

    # read the routed cell
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"layout: {gds} holds no drawn cell")
    die = top.dbbox()

    # Put the title above the die on a layer of its own, in the vector font so that it scales with the view.
    height = die.width() / (0.85 * len(title))
    text = db.DText(title, db.DTrans(db.DVector(die.left, die.top + 0.4 * height)))
    text.size = height
    top.shapes(layout.layer(*TITLE_LAYER)).insert(text)

    # show it with the kit's layer colours
    view = lay.LayoutView()
    view.show_layout(layout, True)
    view.load_layer_props(str(LAYER_PROPERTIES))

    # Show the routing layers and the die alone, since the cells' base layers cover the whole core.
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        properties.visible = bool(SHOWN.search(properties.name.strip()))
        properties.dither_pattern = 0
        node.next()
    title_layer = lay.LayerPropertiesNode()
    title_layer.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}"
    title_layer.frame_color = 0xffffff
    view.insert_layer(view.end_layers(), title_layer)

    # Cell pin labels carry no size, so the default size keeps them out of sight.
    for key, value in {"background-color": "#000000", "grid-visible": "false", "text-visible": "true",
                       "text-font": "2", "apply-text-trans": "true", "default-text-size": "0.001",
                       "text-color": "#ffffff"}.items():
        view.set_config(key, value)
    view.max_hier()
    margin = 0.03 * die.width()
    view.zoom_box(db.DBox(die.left - margin, die.bottom - margin, die.right + margin, die.top + 2 * height))

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), SIZE, SIZE)
    print(f"layout: {png} from {gds}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path, help="routed GDS of the flow (6_final.gds)")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--title", default="pll_ctrl routed layout (asap7, flow bench)")
    args = parser.parse_args()
    draw(args.gds, args.png, args.title)


if __name__ == "__main__":
    main()
