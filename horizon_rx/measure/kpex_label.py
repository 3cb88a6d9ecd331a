"""A copy of the built layout with every routed net named by a text label.

KLayout-PEX names a net only from a label on it, and the built layout labels
its five pins alone.  Each other net of the wires record gets its name as a
text on the first Metal1 or Metal2 box of its routing, at the box centre, so
the extracted netlist carries the names of the schematic.

    python -m horizon_rx.measure.kpex_label GDS WIRES OUTPUT
"""

import json
import sys
from pathlib import Path

import klayout.db as db

from ..layout import read_gds
from ..tech import TechnologyError, technology

LABELLED = ("Metal1", "Metal2")


class LabelError(ValueError):
    pass


def label_points(wires):
    """{net: (layer, x, y)} in nm, the centre of each net's first Metal1 or Metal2 box."""
    points = {}
    for net, entry in wires.items():
        boxes = entry.get("routed") if isinstance(entry, dict) else None
        if not isinstance(boxes, list):
            raise LabelError(f"net {net} does not hold a 'routed' list")
        for box in boxes:
            if isinstance(box, list) and len(box) == 5 and box[0] in LABELLED:
                layer, x0, y0, x1, y1 = box
                points[net] = (layer, (x0 + x1) // 2, (y0 + y1) // 2)
                break
        else:
            raise LabelError(f"net {net} has no Metal1 or Metal2 box to carry its label")
    return points


def label(gds_path, wires_path, output):
    try:
        wires = json.loads(Path(wires_path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LabelError(f"cannot read the wires {wires_path}: {error}") from None
    if not isinstance(wires, dict):
        raise LabelError(f"{wires_path} is not an object of nets")
    layout, top = read_gds(Path(gds_path), LabelError)
    try:
        tech = technology()
        text_layers = {name: tech.layer(name, "text") for name in LABELLED}
    except TechnologyError as error:
        raise LabelError(str(error)) from None

    # the pins keep the labels they have
    named = {shape.text_string for index in layout.layer_indexes()
             for shape in top.shapes(index).each() if shape.is_text()}
    for net, (layer, x, y) in sorted(label_points(wires).items()):
        if net in named:
            continue
        index = layout.layer(*text_layers[layer])
        top.shapes(index).insert(db.Text(net, db.Trans(x, y)))
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        raise SystemExit(__doc__)
    try:
        label(*argv)
    except LabelError as error:
        print(f"labelling failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
