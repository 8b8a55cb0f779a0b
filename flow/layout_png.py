"""A small PNG of the routed logic: the flow's final GDS drawn by KLayout.

    $PYTHON_EXE flow/layout_png.py 6_final.gds out.png [--size 700]

Only the routing metals M2 to M7 of asap7 (GDS layers 20, 30, 40, 50, 60, 70, datatype 0) are
drawn, each in a colour of its own on black, so that the wiring shows over the rows of cells.
Runs under $PYTHON_EXE, whose Python has the klayout module. Exit 1 when the GDS is missing, has
no top cell or holds none of those layers.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

# (GDS layer, datatype): name and colour; the lower metals first, so the upper ones draw over them.
ROUTING = {(20, 0): ("M2", 0x3060ff), (30, 0): ("M3", 0xff4040), (40, 0): ("M4", 0x30d030),
           (50, 0): ("M5", 0xffd020), (60, 0): ("M6", 0xff40ff), (70, 0): ("M7", 0x40e0e0)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("png", type=Path)
    ap.add_argument("--size", type=int, default=700, help="width and height in pixels")
    args = ap.parse_args(argv)
    if not args.gds.is_file():
        print(f"layout_png: {args.gds} is missing", file=sys.stderr)
        return 1
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    layout = view.active_cellview().layout()
    if layout.top_cell() is None:
        print(f"layout_png: {args.gds} has no top cell", file=sys.stderr)
        return 1
    present = {(info.layer, info.datatype) for info in layout.layer_infos()}
    view.clear_layers()
    shown = 0
    for (layer, datatype), (name, colour) in ROUTING.items():
        if (layer, datatype) not in present:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1          # hollow: the frames only, so each layer shows through
        node.width = 1
        view.insert_layer(view.end_layers(), node)
        shown += 1
    if not shown:
        print(f"layout_png: {args.gds} holds none of the routing layers", file=sys.stderr)
        return 1
    view.max_hier()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.size, args.size)
    print(f"layout_png: {args.png} ({args.png.stat().st_size} bytes, {shown} layers)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
