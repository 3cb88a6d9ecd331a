"""Render a GDS cell to PNG with the kit's layer colours, for the layout documents.

    python -m horizon_rx.views.picture GDS PNG [--width PIXELS] [--layers Activ,GatPoly,...]
"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from ..layout import read_gds
from ..tech import technology

# drawn layers shown by default; implants, markers and the boundary are left out to keep the picture readable
SHOWN = ("NWell", "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "MIM", "TopVia1", "TopMetal1")


class PictureError(RuntimeError):
    pass


def render(gds, png, width=1600, layers=SHOWN):
    gds, png = Path(gds), Path(png)
    layout, top = read_gds(gds, PictureError)
    tech = technology()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(tech.layer_file))
    wanted = {tech.layer(name) for name in layers}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in wanted or node.source_datatype == 25
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), width, height)
    del index
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.views.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--layers", default=",".join(SHOWN))
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.png, args.width, tuple(args.layers.split(",")))
    except PictureError as error:
        sys.exit(f"picture: {error}")


if __name__ == "__main__":
    main()
