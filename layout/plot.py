import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers shown; implants, markers and the labels' own layers only clutter a small picture
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (89, 44), (75, 20), (86, 20)}


def main():
    parser = argparse.ArgumentParser(description="picture of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--layers", help="layer/datatype pairs to show, comma separated (68/20,69/20)")
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"{args.gds}: missing; build it first")

    shown = SHOWN
    if args.layers:
        shown = {tuple(int(part) for part in pair.split("/")) for pair in args.layers.split(",")}

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYERS))
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        view.set_layer_properties(properties, node)
        properties.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.output, args.width, height)


if __name__ == "__main__":
    main()
