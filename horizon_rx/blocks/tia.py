"""The receiver front-end's subcircuit, written from the sizing's parameter set.

Each instance is one of the library's primitives, and the front-end's
netlist holds every primitive's own subcircuit once, followed by the `tia`
subcircuit that instantiates them by name.
"""

from ..primitives.cmim import CmimBank
from ..primitives.composite import InverterPair, RingedDevice, Transistor
from ..primitives.mirror import CurrentMirror
from ..primitives.rppd import RppdArray
from ..sizing.tia import SIZING

PORTS = ("in", "out", "pd", "vdd", "vss")

PRIMITIVES = {
    "mos": RingedDevice,
    "transistor": Transistor,
    "mirror": CurrentMirror,
    "inverters": InverterPair,
    "rppd": RppdArray,
    "cmim": CmimBank,
}


class BlockError(ValueError):
    pass


def primitive(tech, kind, arguments):
    if kind not in PRIMITIVES:
        raise BlockError(f"unknown primitive '{kind}', known: {', '.join(PRIMITIVES)}")
    return PRIMITIVES[kind](tech, **arguments)


def build(tech, sizing=SIZING):
    """(name, primitive object, nets) of every instance."""
    built = []
    for name, kind, arguments, nets in sizing.instances():
        cell = primitive(tech, kind, arguments)
        missing = [port for port in cell.ports if port not in nets]
        extra = [port for port in nets if port not in cell.ports]
        if missing or extra:
            raise BlockError(f"instance {name} of {cell.cell}: ports {', '.join(cell.ports)}, "
                             f"nets given for {', '.join(nets)}")
        built.append((name, cell, nets))
    return built


def subckt(tech, sizing=SIZING, name="tia", ports=PORTS, keep=None):
    """The primitives' subcircuits, then the front-end's, or a part of it named `name`
    with the instances that keep(instance, nets) accepts."""
    built = [(instance, cell, nets) for instance, cell, nets in build(tech, sizing)
             if keep is None or keep(instance, nets)]
    cells, lines = {}, []
    for _, cell, _ in built:
        text = cell.subckt()
        if cells.setdefault(cell.cell, text) != text:
            raise BlockError(f"two different subcircuits are named {cell.cell}")
    lines += [text.rstrip("\n") for text in cells.values()]
    lines.append(f".subckt {name} {' '.join(ports)}")
    for instance, cell, nets in built:
        lines.append(f"X{instance} {' '.join(nets[port] for port in cell.ports)} {cell.cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
