"""Shapes, laygo2 templates and the GDS writer shared by every primitive.

A primitive draws into a `Drawing`: rectangles and, where laygo2 has no
shape for it, klayout.db polygons, all in nm on named kit layers, plus its
pins.  `as_template` wraps a primitive class as a laygo2 UserDefinedTemplate,
whose instances carry the rectangles as laygo2 Rects and the polygons in
their parameters.  `write_gds` flattens a laygo2 Design of such instances
and its own wires into one GDS cell through klayout.db, because laygo2's own
writer needs gdspy.
"""

from pathlib import Path

import numpy as np
import klayout.db as db
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate
from laygo2.util import transform as tf

from .tech import MANUFACTURING_GRID


class LayoutError(ValueError):
    pass


def box(x0, y0, x1, y1):
    """A klayout box from two corners in any order, checked against the grid."""
    for value in (x0, y0, x1, y1):
        if value != int(value):
            raise LayoutError(f"coordinate {value} nm is not a whole nanometre")
    x0, x1 = sorted((int(round(x0)), int(round(x1))))
    y0, y1 = sorted((int(round(y0)), int(round(y1))))
    for value in (x0, y0, x1, y1):
        if value % MANUFACTURING_GRID:
            raise LayoutError(f"coordinate {value} nm is off the {MANUFACTURING_GRID} nm grid")
    return db.Box(x0, y0, x1, y1)


def check_size(what, value):
    """A drawn size must be a whole number of nm on the manufacturing grid."""
    if not isinstance(value, int) or isinstance(value, bool):
        raise LayoutError(f"{what} must be a whole number of nm, not {value!r}")
    if value % MANUFACTURING_GRID:
        raise LayoutError(f"{what} {value} nm is off the {MANUFACTURING_GRID} nm grid")


def check_count(what, value, minimum, reason):
    """A count must be a whole number of at least `minimum`, for the `reason` given."""
    if not isinstance(value, int) or isinstance(value, bool):
        raise LayoutError(f"{what} must be a whole number, not {value!r}")
    if value < minimum:
        raise LayoutError(f"{what} {value} is under {minimum}, because {reason}")


def check_name(what, value, optional=False):
    """A cell or net name of letters, digits and underscores, which SPICE and GDS both take."""
    if value is None and optional:
        return
    if not isinstance(value, str) or not value or not all(c.isascii() and (c.isalnum() or c == "_") for c in value):
        raise LayoutError(f"{what} must be a name of letters, digits and underscores, not {value!r}")


class Drawing:
    """Shapes on kit layers, in nm, with pins."""

    def __init__(self):
        self.rects = []      # (layer name, db.Box)
        self.polygons = []   # (layer name, db.Polygon)
        self.pins = {}       # port name -> (layer name, db.Box)

    def rect(self, layer, x0, y0, x1, y1):
        shape = box(x0, y0, x1, y1)
        if shape.empty() or shape.width() == 0 or shape.height() == 0:
            raise LayoutError(f"empty rectangle on {layer}")
        self.rects.append((layer, shape))
        return shape

    def polygon(self, layer, polygon):
        self.polygons.append((layer, polygon))

    def pin(self, name, layer, shape):
        """Mark a port on metal; the writer adds the pin shape and its label."""
        self.pins[name] = (layer, shape)

    def extend(self, other, dx=0, dy=0, mirror_y=False, prefix=None):
        """Copy another drawing into this one, optionally mirrored about y = 0."""
        trans = db.Trans(db.Trans.M0 if mirror_y else db.Trans.R0, db.Vector(dx, dy))
        for layer, shape in other.rects:
            self.rects.append((layer, shape.transformed(trans)))
        for layer, shape in other.polygons:
            self.polygons.append((layer, shape.transformed(trans)))
        if prefix is not None:
            for name, (layer, shape) in other.pins.items():
                self.pins[prefix + name] = (layer, shape.transformed(trans))

    def region(self, layer):
        region = db.Region()
        for name, shape in self.rects:
            if name == layer:
                region.insert(shape)
        for name, shape in self.polygons:
            if name == layer:
                region.insert(shape)
        return region.merged()

    def bbox(self):
        total = db.Box()
        for _, shape in self.rects:
            total += shape
        for _, shape in self.polygons:
            total += shape.bbox()
        return total


class Primitive:
    """Base of every primitive: parameters in, drawing, pins and subcircuit out."""

    cell = "primitive"
    ports = ()

    def __init__(self, tech):
        self.tech = tech
        self._drawing = None

    @property
    def drawing(self):
        if self._drawing is None:
            self._drawing = self.draw()
        return self._drawing

    def draw(self):
        raise NotImplementedError

    def subckt(self):
        raise NotImplementedError

    def bbox(self):
        box_ = self.drawing.bbox()
        return np.array([[box_.left, box_.bottom], [box_.right, box_.top]])

    def pins(self):
        return {name: Pin(xy=np.array([[shape.left, shape.bottom], [shape.right, shape.top]]),
                          layer=[layer, "pin"], netname=name)
                for name, (layer, shape) in self.drawing.pins.items()}

    def instance(self, name=None, xy=(0, 0), transform="R0"):
        elements = {f"r{i}": Rect(xy=np.array([[shape.left, shape.bottom], [shape.right, shape.top]]), layer=[layer, "drawing"])
                    for i, (layer, shape) in enumerate(self.drawing.rects)}
        bbox = self.bbox()
        return VirtualInstance(name=name or self.cell, libname="horizon_rx", cellname=self.cell, xy=np.asarray(xy),
                               native_elements=elements, transform=transform, pins=self.pins(),
                               unit_size=bbox[1] - bbox[0],
                               params={"polygons": list(self.drawing.polygons)})


def as_template(factory, tech, name):
    """A laygo2 UserDefinedTemplate whose parameters are the primitive's keyword arguments."""

    def bbox_func(params):
        return factory(tech, **params).bbox()

    def pins_func(params):
        return factory(tech, **params).pins()

    def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
        return factory(tech, **(params or {})).instance(name=name, transform=transform)

    return UserDefinedTemplate(bbox_func=bbox_func, pins_func=pins_func, generate_func=generate_func, name=name)


def new_design(name):
    return Design(name=name, libname="horizon_rx")


def _transform_xy(xy, origin, transform):
    points = np.dot(np.asarray(xy), tf.Mt(transform).T) + np.asarray(origin)
    return points


def flatten(design):
    """A Drawing of every rectangle, polygon and pin in a laygo2 Design."""
    out = Drawing()
    for element in design.elements.values():
        _flatten_into(out, element, np.array([0, 0]), "R0", top=True)
    return out


def _flatten_into(out, element, origin, transform, top):
    if isinstance(element, VirtualInstance):
        inner = element.transform
        xy = _transform_xy(element.xy, origin, transform)
        matrix = np.dot(tf.Mt(transform), tf.Mt(inner))
        for child in element.native_elements.values():
            points = np.dot(np.asarray(child.xy), matrix.T) + xy
            out.rect(child.layer[0], *points[0], *points[1])
        trans = _db_trans(matrix, xy)
        for layer, polygon in element.params.get("polygons", []):
            out.polygon(layer, polygon.transformed(trans))
        return
    if isinstance(element, Pin):
        if top:
            points = _transform_xy(element.xy, origin, transform)
            out.pin(element.netname, element.layer[0], box(*points[0], *points[1]))
        return
    if isinstance(element, Rect):
        # a laygo2 wire is its centre line, grown by its extensions
        grow = np.array([[-element.hextension, -element.vextension], [element.hextension, element.vextension]])
        points = _transform_xy(np.asarray(element.xy) + grow, origin, transform)
        out.rect(element.layer[0], *points[0], *points[1])
        return
    raise LayoutError(f"cannot write a {type(element).__name__} to GDS")


def _db_trans(matrix, xy):
    matrix = np.asarray(matrix).astype(int)
    codes = {
        (1, 0, 0, 1): db.Trans.R0, (0, -1, 1, 0): db.Trans.R90, (-1, 0, 0, -1): db.Trans.R180,
        (0, 1, -1, 0): db.Trans.R270, (1, 0, 0, -1): db.Trans.M0, (-1, 0, 0, 1): db.Trans.M90,
    }
    key = (matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1])
    if key not in codes:
        raise LayoutError(f"unsupported transform {matrix.tolist()}")
    return db.Trans(codes[key], db.Vector(int(xy[0]), int(xy[1])))


def read_gds(path, error=LayoutError):
    """A GDS file's layout and its one top cell; `error` is raised for a missing or
    unreadable file or any other count of top cells."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path} cannot be read: {problem}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise error(f"{path.name} has {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def write_gds(drawing, tech, cell_name, path, boundary=True):
    """Write a flat GDS cell with pins on datatype 'pin' and labels on 'text'."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)

    def layer_index(name, purpose):
        number, datatype = tech.layer(name, purpose)
        return layout.layer(number, datatype)

    for name, shape in drawing.rects:
        cell.shapes(layer_index(name, "drawing")).insert(shape)
    for name, shape in drawing.polygons:
        cell.shapes(layer_index(name, "drawing")).insert(shape)
    for port, (name, shape) in drawing.pins.items():
        cell.shapes(layer_index(name, "pin")).insert(shape)
        cell.shapes(layer_index(name, "text")).insert(db.Text(port, db.Trans(shape.center())))
    if boundary:
        cell.shapes(layer_index("prBoundary", "drawing")).insert(drawing.bbox())
    for layer in list(layout.layer_indexes()):
        region = db.Region(cell.shapes(layer))
        if not region.is_empty() and layout.get_info(layer).datatype in (0,):
            cell.shapes(layer).clear()
            cell.shapes(layer).insert(region.merged())
    layout.write(str(path))
    return layout
