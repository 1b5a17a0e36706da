"""Renders a GDS to a PNG for the documentation: python flow/render.py GDS PNG [WIDTH HEIGHT].

Activ, GatPoly, Metal1 to Metal5, TopMetal1 and the cell outlines are drawn in fixed colours on white;
the other layers are hidden, so the picture shows the rows, the cells and the routing.
"""
import sys
from pathlib import Path

import klayout.lay as lay

COLOURS = {
    (1, 0): 0x2ca02c,    # Activ
    (5, 0): 0xd62728,    # GatPoly
    (8, 0): 0x1f77b4,    # Metal1
    (10, 0): 0xe377c2,   # Metal2
    (30, 0): 0x17becf,   # Metal3
    (50, 0): 0xff7f0e,   # Metal4
    (67, 0): 0x9467bd,   # Metal5
    (126, 0): 0x8c564b,  # TopMetal1
    (189, 4): 0x000000,  # prBoundary
}


def main(argv):
    if len(argv) not in (2, 4):
        sys.exit("usage: render.py GDS PNG [WIDTH HEIGHT]")
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        sys.exit(f"render: no file {gds}")
    width, height = (int(argv[2]), int(argv[3])) if len(argv) == 4 else (1600, 1600)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if key in COLOURS:
            props.fill_color = props.frame_color = COLOURS[key]
            props.dither_pattern = 1 if key == (189, 4) else 5
        view.set_layer_properties(layers, props)
        layers.next()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"render: {png} from {gds}")


if __name__ == "__main__":
    main(sys.argv[1:])
