"""Layout plot of the amplifier core."""

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    # GDS layer, colour, stipple index
    ((67, 0), 0xc0c0c0, 0),   # Metal5
    ((36, 0), 0xffd080, 3),   # MIM
    ((126, 0), 0xa08000, 9),  # TopMetal1
    ((31, 0), 0x40ff40, 1),   # NWell
    ((1, 0), 0x00a000, 0),    # Activ
    ((5, 0), 0xff0000, 0),    # GatPoly
    ((128, 0), 0xff8000, 2),  # PolyRes
    ((6, 0), 0x000000, 0),    # Cont
    ((8, 0), 0x0000ff, 5),    # Metal1
    ((10, 0), 0xc000c0, 6),   # Metal2
    ((30, 0), 0x00c0c0, 7),   # Metal3
    ((8, 25), 0x000000, 0),   # Metal1 text
    ((10, 25), 0x000000, 0),  # Metal2 text
    ((30, 25), 0x000000, 0),  # Metal3 text
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/tia_layout.png"
    print(f"plotting {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("text-color", "#000000")
    layout = db.Layout(True)
    layout.read(gds)

    # Enlarge the port names, which Magic writes at a tiny size
    for layer_index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(layer_index).each():
            if shape.is_text():
                shape.text_size = int(1.2 / layout.dbu)
    view.show_layout(layout, True)

    # Draw the main layers only, in fixed colours
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # Leave room for the port names at the edges
    box = layout.top_cell().dbbox().enlarged(2.0, 1.0)
    view.zoom_box(box)
    width = 1400
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height} pixels")


if __name__ == "__main__":
    main()
