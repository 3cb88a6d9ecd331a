"""A LEF abstract checked against the GDS it was written from.

The macro must carry the top cell's name, its origin and size must equal the
cell's bounding box, and every label on metal must be a pin of that name
with a port rectangle on the label's layer, over the label and on the metal
piece that holds it. All metal of the cell must lie under a pin or an
obstruction on its own layer. Shapes keep the cell's own coordinates, as
ORIGIN only moves the macro when it is placed, and are compared in whole
nanometres.

    python -m horizon_rx.measure.lef LEF GDS
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..layout import read_gds
from ..tech import METALS, TechnologyError, technology

# every metal the kit can draw, bottom up
LEF_METALS = METALS + ["TopMetal2"]


class LefError(ValueError):
    pass


@dataclass
class Macro:
    """One MACRO of a LEF file in nm. Pins map each name to {layer: db.Region}, and
    obstructions map a layer to a db.Region."""

    name: str
    origin: tuple = None
    size: tuple = None
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


# reading

TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')


def nanometres(text, where):
    """A LEF length in um as whole nm. A finer value is refused rather than rounded."""
    try:
        value = float(text) * 1000
    except ValueError:
        raise LefError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LefError(f"{where}: '{text}' is not a finite number")
    whole = round(value)
    if abs(value - whole) > 1e-6:
        raise LefError(f"{where}: {text} um is off the 1 nm grid")
    return whole


class Tokens:
    def __init__(self, text, source):
        lines = [line.split("#", 1)[0] for line in text.splitlines()]
        self.items = TOKEN.findall("\n".join(lines))
        self.position = 0
        self.source = source

    def next(self, inside):
        if self.position >= len(self.items):
            raise LefError(f"{self.source} ends inside {inside}")
        token = self.items[self.position]
        self.position += 1
        return token

    def statement(self, inside):
        """The words up to the next ';', which is consumed."""
        words = []
        while (token := self.next(inside)) != ";":
            words.append(token)
        return words

    def done(self):
        return self.position >= len(self.items)


def read_geometry(tokens, inside, shapes):
    """LAYER, RECT and POLYGON statements up to END, added to `shapes` by layer."""
    layer = None
    while True:
        keyword = tokens.next(inside)
        if keyword == "END":
            return
        words = tokens.statement(inside)
        if keyword == "LAYER":
            if not words:
                raise LefError(f"{tokens.source}: LAYER without a name in {inside}")
            layer = words[0]
            shapes.setdefault(layer, db.Region())
        elif keyword in ("RECT", "POLYGON"):
            if layer is None:
                raise LefError(f"{tokens.source}: {keyword} before any LAYER in {inside}")
            if words[:1] == ["MASK"]:
                words = words[2:]
            numbers = [nanometres(word, f"{tokens.source} {inside}") for word in words]
            if keyword == "RECT":
                if len(numbers) != 4:
                    raise LefError(f"{tokens.source}: RECT with {len(numbers)} numbers in {inside}")
                shapes[layer].insert(db.Box(*numbers))
            else:
                if len(numbers) < 6 or len(numbers) % 2:
                    raise LefError(f"{tokens.source}: POLYGON with {len(numbers)} numbers in {inside}")
                points = [db.Point(numbers[i], numbers[i + 1]) for i in range(0, len(numbers), 2)]
                shapes[layer].insert(db.Polygon(points))
        elif keyword not in ("WIDTH", "SPACING", "DESIGNRULEWIDTH", "EXCEPTPGNET", "CLASS"):
            # a VIA or an iterated shape would be left out of the comparison
            raise LefError(f"{tokens.source}: {keyword} in {inside} is not read here")


def read_pin(tokens, name, macro):
    inside = f"PIN {name}"
    shapes = macro.pins.setdefault(name, {})
    while True:
        keyword = tokens.next(inside)
        if keyword == "END":
            closing = tokens.next(inside)
            if closing != name:
                raise LefError(f"{tokens.source}: {inside} closed by END {closing}")
            return
        if keyword == "PORT":
            read_geometry(tokens, inside, shapes)
        else:
            tokens.statement(inside)


def read_macro(tokens, name):
    macro = Macro(name)
    inside = f"MACRO {name}"
    while True:
        keyword = tokens.next(inside)
        if keyword == "END":
            closing = tokens.next(inside)
            if closing != name:
                raise LefError(f"{tokens.source}: {inside} closed by END {closing}")
            return macro
        if keyword == "PIN":
            read_pin(tokens, tokens.next(inside), macro)
        elif keyword == "OBS":
            read_geometry(tokens, f"{inside} OBS", macro.obstructions)
        else:
            words = tokens.statement(inside)
            where = f"{tokens.source} {inside} {keyword}"
            if keyword == "ORIGIN":
                if len(words) != 2:
                    raise LefError(f"{where} has {len(words)} values, not 2")
                macro.origin = tuple(nanometres(word, where) for word in words)
            elif keyword == "SIZE":
                if len(words) != 3 or words[1] != "BY":
                    raise LefError(f"{where} is not 'SIZE width BY height'")
                macro.size = (nanometres(words[0], where), nanometres(words[2], where))


def read_lef(path):
    """The macros of a LEF file by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read the LEF {path}: {error}") from None
    tokens = Tokens(text, path.name)
    macros = {}
    while not tokens.done():
        keyword = tokens.next("the library")
        if keyword == "END":
            if tokens.next("the library") == "LIBRARY":
                break
            raise LefError(f"{path.name}: END outside a MACRO")
        if keyword == "MACRO":
            macro = read_macro(tokens, tokens.next("MACRO"))
            if macro.name in macros:
                raise LefError(f"{path.name} defines MACRO {macro.name} twice")
            macros[macro.name] = macro
        else:
            tokens.statement("the library")
    if not macros:
        raise LefError(f"{path.name} holds no MACRO")
    return macros


# comparison

def metal(layout, cell, tech, name):
    """The cell's shapes of one metal, drawn and pin purposes merged, as Magic reads them."""
    region = db.Region()
    for purpose in ("drawing", "pin"):
        index = layout.find_layer(*tech.layer(name, purpose))
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def labels(layout, cell, tech):
    """(text, metal, position) of each label on a metal's text purpose."""
    found = []
    for name in LEF_METALS:
        index = layout.find_layer(*tech.layer(name, "text"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, name, shape.text_pos))
    return found


def box_text(box):
    return f"({box.left / 1000:.3f} {box.bottom / 1000:.3f} {box.right / 1000:.3f} {box.top / 1000:.3f})"


def compare(lef_path, gds_path, tech):
    """Every way in which the LEF's macro for the GDS's top cell is not true of that cell,
    and one line per pin that is."""
    layout, cell = read_gds(gds_path, LefError)
    if layout.dbu != 0.001:
        raise LefError(f"{Path(gds_path).name} has a database unit of {layout.dbu} um, not 0.001")
    macros = read_lef(lef_path)
    if cell.name not in macros:
        raise LefError(f"{Path(lef_path).name} has no MACRO {cell.name}, only {', '.join(sorted(macros))}")
    macro = macros[cell.name]
    problems, pins = [], []

    # outline
    bbox = cell.bbox()
    if macro.size is None or macro.origin is None:
        problems.append(f"MACRO {macro.name} lacks an ORIGIN or a SIZE")
    else:
        if macro.origin != (-bbox.left, -bbox.bottom):
            problems.append(f"ORIGIN {macro.origin[0] / 1000:.3f} {macro.origin[1] / 1000:.3f} is not "
                            f"{-bbox.left / 1000:.3f} {-bbox.bottom / 1000:.3f}")
        if macro.size != (bbox.width(), bbox.height()):
            problems.append(f"SIZE {macro.size[0] / 1000:.3f} BY {macro.size[1] / 1000:.3f} is not the "
                            f"cell's {bbox.width() / 1000:.3f} BY {bbox.height() / 1000:.3f}")

    # pins on their labels
    metals = {name: metal(layout, cell, tech, name) for name in LEF_METALS}
    found = labels(layout, cell, tech)
    if not found:
        problems.append(f"{cell.name} has no label on metal")
    for text, layer, point in found:
        shapes = macro.pins.get(text, {}).get(layer)
        port = [polygon for polygon in (shapes or db.Region()).each() if polygon.inside(point)]
        if text not in macro.pins:
            problems.append(f"label {text} on {layer} has no PIN")
        elif not port:
            problems.append(f"PIN {text} has no {layer} port over its label at "
                            f"{point.x / 1000:.3f} {point.y / 1000:.3f}")
        else:
            piece = metals[layer].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            off = db.Region(port[0]) - piece
            if not off.is_empty():
                problems.append(f"PIN {text} reaches off the {layer} that holds its label, "
                                f"at {box_text(off.bbox())}")
            pins.append(f"{text} on {layer} at {box_text(port[0].bbox())}")
    unlabelled = sorted(set(macro.pins) - {text for text, _, _ in found})
    if unlabelled:
        problems.append(f"PIN {', '.join(unlabelled)} has no label in {cell.name}")

    # all metal covered
    for layer in LEF_METALS:
        cover = macro.obstructions.get(layer, db.Region()).dup()
        for shapes in macro.pins.values():
            cover += shapes.get(layer, db.Region())
        bare = metals[layer] - cover
        if not bare.is_empty():
            problems.append(f"{bare.area() / 1e6:.6f} um2 of {layer} is under no PIN or OBS, "
                            f"within {box_text(bare.bbox())}")
    return problems, pins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.measure.lef",
                                     description="A LEF abstract checked against the GDS it was written from.")
    parser.add_argument("lef", help="LEF file with a MACRO named as the GDS's top cell")
    parser.add_argument("gds", help="GDS of the cell, with pins labelled on metal")
    arguments = parser.parse_args(argv)
    try:
        problems, pins = compare(arguments.lef, arguments.gds, technology())
    except (LefError, TechnologyError) as error:
        print(f"LEF check failed: {error}", file=sys.stderr)
        return 1
    for line in pins:
        print(f"pin {line}")
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
