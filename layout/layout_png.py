"""Render a drawn block (build/layout/CELL.gds) to docs/img/CELL_layout.png.

Run from the project root with the Python that carries the klayout module:
    $PYTHON_EXE layout/layout_png.py GDS PNG [HEIGHT]
(`make layout-png` for the pump, `make layout-vco-png` for the oscillator).
Shows the n-well, diffusion, poly, local interconnect, metal1 to metal5 and
the MIM top plates of the top cell with its subcells, fitted to a fixed
height (`make layout-vco-png`).
"""
import os
import sys

import klayout.db as db  # noqa: F401  (loads the layout classes for klayout.lay)
import klayout.lay as lay

# (layer, datatype, fill colour, frame colour, dither pattern, name), bottom up
LAYERS = [
    (64, 20, 0xC8C8FF, 0x8080C0, 1, "nwell"),
    (65, 20, 0x40C040, 0x208020, 0, "diff"),
    (65, 44, 0x60A060, 0x306030, 0, "tap"),
    (66, 20, 0xE03030, 0xA01010, 0, "poly"),
    (67, 20, 0x9060C0, 0x603090, 2, "li1"),
    (68, 20, 0x3060FF, 0x1030C0, 2, "met1"),
    (69, 20, 0xE08020, 0xA05000, 2, "met2"),
    (70, 20, 0x20B0B0, 0x108080, 2, "met3"),
    (89, 44, 0xFFD000, 0xB09000, 3, "capm"),
    (71, 20, 0x808080, 0x404040, 3, "met4"),
    (72, 20, 0xD040D0, 0x902090, 5, "met5"),
]


def render(gds, png, height=900):
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout: {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise SystemExit(f"no top cell in {gds}")
    for layer, datatype, fill, frame, dither, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width = max(200, int(height * box.width() / box.height()))
    view.save_image(png, width, height)
    return width, height


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py GDS PNG [HEIGHT]")
    gds, png = sys.argv[1], sys.argv[2]
    w, h = render(gds, png, int(sys.argv[3]) if len(sys.argv) == 4 else 900)
    print(f"wrote {png} ({w} x {h} px, {os.path.getsize(png)} bytes)")
