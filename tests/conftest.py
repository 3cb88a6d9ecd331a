"""Fixtures shared by the suite: the kit and readers for GDS and SPICE."""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from horizon_rx.tech import technology

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture(scope="session")
def tech():
    return technology()


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def fixtures():
    return FIXTURES


class Gds:
    """The one top cell of a GDS file, read with klayout.db."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no GDS file at {path}")
        self.layout = db.Layout()
        self.layout.read(str(path))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path.name} has {len(tops)} top cells, not one")
        self.cell = tops[0]
        if self.cell.bbox().empty():
            raise ValueError(f"{path.name} holds no shapes")

    def region(self, number, datatype=0):
        index = self.layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            # a copy, so the region outlives this reader
            region.insert(self.cell.begin_shapes_rec(index))
        return region

    def texts(self, number, datatype):
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return {}
        return {shape.text_string: shape.text_pos for shape in self.cell.shapes(index).each() if shape.is_text()}

    def layers(self):
        """(layer, datatype) of every layer that holds a shape."""
        found = set()
        for index in self.layout.layer_indexes():
            if not self.cell.shapes(index).is_empty():
                info = self.layout.get_info(index)
                found.add((info.layer, info.datatype))
        return found


@pytest.fixture(scope="session")
def read_gds():
    return Gds


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


def si(value):
    """A SPICE number such as 0.13u as a float in SI units."""
    match = NUMBER.match(value)
    if not match:
        raise ValueError(f"'{value}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict

    def um(self, key):
        return round(si(self.params[key]) * 1e6, 6)

    @property
    def shorted(self):
        return len({self.drain, self.gate, self.source}) == 1


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list


def parse_spice(text):
    """The ports and four-terminal X devices of the one subcircuit in a netlist."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise ValueError(f"expected one .subckt and one .ends, found {len(heads)} and {len(ends)}")
    head = heads[0].split()
    devices = []
    for line in lines:
        if line[0] not in "Xx":
            continue
        fields = line.split()
        positional = [field for field in fields if "=" not in field]
        if len(positional) != 6:
            raise ValueError(f"device line with {len(positional) - 1} nodes and model: {line}")
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        devices.append(Device(*positional, params=params))
    if not devices:
        raise ValueError(f"subcircuit {head[1]} has no devices")
    return Netlist(name=head[1], ports=head[2:], devices=devices)


@pytest.fixture(scope="session")
def spice():
    return parse_spice
