#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layoutpng.py      PNG of the routed tx_logic layout (KLayout)
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

WIDTH = 720
LIMIT_BYTES = 200_000

# ASAP7 GDS layers drawn, lowest first, with their colours
LAYERS = [
    ("M1", "19/0", 0x9a9a9a),
    ("M2", "20/0", 0x3c78d8),
    ("M3", "30/0", 0x38a169),
    ("M4", "40/0", 0xe69138),
    ("M5", "50/0", 0xcc3333),
    ("M6", "60/0", 0x8e44ad),
]


def main():
    parser = argparse.ArgumentParser(description="PNG of a routed GDS, drawn by KLayout")
    parser.add_argument("--gds", required=True, help="the flow's 6_final.gds")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--width", type=int, default=WIDTH, help="width in pixels")
    args = parser.parse_args()

    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        print("layoutpng: this Python has no klayout module (use $PYTHON_EXE)", file=sys.stderr)
        return 2
    gds = Path(args.gds)
    if not gds.is_file():
        print(f"layoutpng: missing layout {gds}", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, source, colour in LAYERS:
        layer = lay.LayerPropertiesNode()
        layer.name = name
        layer.source = source
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.out, args.width, height, 0, 0, 0, db.DBox(), False)

    size = Path(args.out).stat().st_size
    print(f"{args.out}: {args.width} x {height} pixels, {size} bytes, from {gds}")
    if size > LIMIT_BYTES:
        print(f"layoutpng: {args.out} is over {LIMIT_BYTES} bytes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
