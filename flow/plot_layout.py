#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "lyspod_top"
# The routing layers, filled, on black: the cells' own layers would cover the picture.
SHOWN = {"M2", "M3", "M4", "M5", "M6", "M7"}


def plot(gds, png, layer_properties, width):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if not layer_properties.is_file():
        raise FileNotFoundError(f"no layer properties at {layer_properties}")
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        words = node.name.split()
        node.visible = len(words) == 5 and words[3] in SHOWN and words[4] == "drawing"
        node.dither_pattern = 0
        view.set_layer_properties(layers, node)
        layers.next()
    view.set_config("background-color", "#000000")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Draw the routed lyspod_top from the flow's GDS.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="flow work folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "logic_layout.png")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    args = parser.parse_args()

    gds = args.work / "results" / "asap7" / DESIGN / "base" / "6_final.gds"
    if not gds.is_file():
        print(f"error: no routed GDS at {gds}", file=sys.stderr)
        return 1
    layer_properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

    args.out.parent.mkdir(parents=True, exist_ok=True)
    plot(gds, args.out, layer_properties, args.width)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
