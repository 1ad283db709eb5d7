"""Routed controller plot"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LAYER_PROPERTIES = FLOW_HOME / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

# Layers drawn and their colours
# The kit's own colours are pale hatches that merge into one tone at this scale, so each routing layer
# gets a solid colour, with the cells' M1 in light grey below the signal routing.
COLOURS = {"M1": 0xd0d0d0, "M2": 0x1f77b4, "M3": 0x2ca02c, "M4": 0xd62728, "M5": 0xff7f0e,
           "M6": 0x9467bd, "M7": 0x8c564b}
SOLID = 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="the flow's final GDS")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    parser.add_argument("--size", type=int, default=900, help="width and height in pixels")
    arguments = parser.parse_args()

    for path in (arguments.gds, LAYER_PROPERTIES):
        if not path.is_file():
            sys.exit(f"layout plot: {path} does not exist")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Hide every layer outside the routing stack
    shown = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        words = node.name.split()
        visible = len(words) == 5 and words[3] in COLOURS and words[4] == "drawing"
        node.visible = visible
        if visible:
            node.fill_color = COLOURS[words[3]]
            node.frame_color = COLOURS[words[3]]
            node.dither_pattern = SOLID
            node.transparent = False
        shown += visible
        iterator.next()
    if shown == 0:
        sys.exit(f"layout plot: no layer of {sorted(COLOURS)} in {LAYER_PROPERTIES}")

    # Draw the whole top cell on white
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), arguments.size, arguments.size)
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    print(f"layout plot: {top.name}, {box.width():.2f} x {box.height():.2f} um, {shown} layers shown, "
          f"written to {arguments.out}")


if __name__ == "__main__":
    main()
