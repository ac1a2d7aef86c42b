# ============================================================================
# plot.py    Picture of the routed logic from the flow's GDS
# ============================================================================

# Generates doc/logic_layout.png: $PYTHON_EXE flow/plot.py after `make flow`.

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "pll_logic" / "base" / "6_final.gds"
IMAGE = ROOT / "doc" / "logic_layout.png"
PIXELS = 700

# Routing metals of ASAP7 (GDS layer, colour), bottom first
METALS = [("M1", 19, 0x808080), ("M2", 20, 0x3070ff), ("M3", 30, 0x30c040),
          ("M4", 40, 0xff9020), ("M5", 50, 0xe03030), ("M6", 60, 0xb050e0)]
BOUNDARY = 235


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the routed logic from the flow's GDS.")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=IMAGE)
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        print(f"no GDS at {arguments.gds}; run `make flow` first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds))
    view.clear_layers()
    for name, layer, colour in METALS:
        metal = lay.LayerProperties()
        metal.name = name
        metal.source = f"{layer}/0@1"
        metal.fill_color = metal.frame_color = colour
        metal.dither_pattern = 0
        view.insert_layer(view.end_layers(), metal)
    edge = lay.LayerProperties()
    edge.source = f"{BOUNDARY}/0@1"
    edge.frame_color = 0xffffff
    edge.dither_pattern = 1
    view.insert_layer(view.end_layers(), edge)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.out), PIXELS, PIXELS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
