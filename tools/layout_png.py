"""Plot of a drawn block for the datasheet, from its GDS, with KLayout in batch.

    $PYTHON_EXE tools/layout_png.py build/layout/rescap.gds rescap doc/rescap_layout.png

Draws the device layers (NWell, Activ, GatPoly, Metal1-Metal3) under those of the capacitor
arrays and the trunks (Metal4, Metal5, MIM, TopMetal1, TopMetal2) in fixed colours, 800 pixels
wide, and prints the cell's size in um.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 GDS layer/datatype, fill colour, frame colour
LAYERS = [
    ((31, 0), 0xe8e0a0, "NWell"),
    ((1, 0), 0x60c060, "Activ"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((8, 0), 0x3070d0, "Metal1"),
    ((10, 0), 0xc060c0, "Metal2"),
    ((30, 0), 0x30b0b0, "Metal3"),
    ((50, 0), 0x4060c0, "Metal4"),
    ((67, 0), 0x40a040, "Metal5"),
    ((36, 0), 0xc08020, "MIM"),
    ((126, 0), 0xd04040, "TopMetal1"),
    ((134, 0), 0x8040c0, "TopMetal2"),
    ((66, 0), 0x000000, "Via4"),
    ((133, 0), 0x000000, "TopVia2"),
]


def main(gds, cell, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(gds, True)
    layout = view.cellview(idx).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"layout_png: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), idx)
    view.clear_layers()
    for (lnum, dtype), colour, name in LAYERS:
        p = lay.LayerPropertiesNode()
        p.source = f"{lnum}/{dtype}@{idx + 1}"
        p.name = name
        p.fill_color = colour
        p.frame_color = colour
        p.dither_pattern = 1
        p.transparent = False
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    view.zoom_fit()
    box = top.bbox()
    w_um = box.width() * layout.dbu
    h_um = box.height() * layout.dbu
    width = 800
    height = int(width * h_um / w_um)
    view.save_image(png, width, height)
    print(f"{cell}: {w_um:.2f} um x {h_um:.2f} um -> {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
