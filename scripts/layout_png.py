#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 900
LIMIT = 150_000

# GDS layer, datatype, fill colour, stipple (0 solid, 1 hollow, 2 dotted)
LAYERS = [
    (64, 20, 0xc8c8a0, 2),   # nwell
    (65, 20, 0x40b040, 0),   # diff
    (65, 44, 0x308030, 0),   # tap
    (66, 20, 0xd04040, 0),   # poly
    (66, 44, 0x202020, 0),   # licon
    (67, 20, 0xa060d0, 2),   # li1
    (68, 20, 0x4060e0, 2),   # met1
    (69, 20, 0xe08030, 2),   # met2
    (70, 20, 0x30b0b0, 2),   # met3
    (89, 44, 0xe0e040, 2),   # capm
    (71, 20, 0xc04090, 2),   # met4
    (68, 16, 0x000000, 1),   # met1 label
]


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.max_hier()
    view.clear_layers()
    layout = view.active_cellview().layout()
    for layer, datatype, colour, stipple in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), WIDTH, min(height, 1400))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render build/layout/CELL.gds of each cell to doc/layout_CELL.png.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds-dir", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--out-dir", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    failed = False
    for cell in args.cells:
        gds = Path(args.gds_dir) / f"{cell}.gds"
        png = Path(args.out_dir) / f"layout_{cell}.png"
        if not gds.is_file():
            print(f"layout_png: {gds}: no such file", file=sys.stderr)
            failed = True
            continue
        render(gds, png)
        size = png.stat().st_size if png.is_file() else 0
        if not size:
            print(f"layout_png: {png}: nothing was written", file=sys.stderr)
            failed = True
        elif size > LIMIT:
            print(f"layout_png: {png}: {size} bytes, more than {LIMIT}", file=sys.stderr)
            failed = True
        else:
            print(f"{png}: {size} bytes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
