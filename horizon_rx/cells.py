"""The cells that signoff judges, each a primitive at one size."""

from .primitives.cmim import CmimBank
from .primitives.composite import Inverter, InverterPair, RingedDevice, Transistor, ViaArrayTest, ViaTest
from .primitives.mesh import SupplyMesh
from .primitives.mirror import CurrentMirror
from .primitives.rppd import RppdArray
from .tech import technology


def catalogue(tech=None):
    """Cell name -> primitive, in the order signoff lists them."""
    tech = tech or technology()
    cells = [
        ViaTest(tech, "Metal1", "Metal2", 1, 1),
        ViaTest(tech, "Metal1", "Metal2", 3, 3),
        ViaTest(tech, "Metal2", "Metal3", 1, 2),
        ViaTest(tech, "Metal3", "Metal4", 2, 1),
        ViaTest(tech, "Metal4", "Metal5", 2, 2),
        ViaTest(tech, "Metal5", "TopMetal1", 1, 1),
        ViaTest(tech, "Metal1", "TopMetal1", 2, 2),
        RingedDevice(tech, "nmos", 1000, 2, 130),
        RingedDevice(tech, "nmos", 5000, 8, 130),
        RingedDevice(tech, "nmos", 2000, 4, 500, ring_width=500),
        RingedDevice(tech, "pmos", 1000, 2, 130),
        RingedDevice(tech, "pmos", 5000, 8, 130, ring_width=500),
        # the narrowest finger, one contact, whose drain landing alone meets M1.d
        RingedDevice(tech, "nmos", 300, 2, 130),
        # devices with their own source: the front-end's follower and switches
        Transistor(tech, "nmos", 2000, 4, 130),
        Transistor(tech, "pmos", 1000, 2, 130),
        # the front-end's post-amplifier and follower, whose gates are reached from the side
        Transistor(tech, "nmos", 4000, 8, 130, gate_pin="left"),
        # the front-end's wake switch at the narrowest finger, as its planted fault draws it
        Transistor(tech, "pmos", 300, 2, 130),
        InverterPair(tech, 2, 2, 1000, 2000, 130, gates="common"),
        InverterPair(tech, 8, 8, 5000, 5000, 130, gates="split"),
        InverterPair(tech, 2, 2, 300, 300, 130, gates="common"),
        # a long gate with unequal inverters, whose drains need the Metal2 grid on the row's own pitch
        InverterPair(tech, 10, 4, 9160, 1240, 580, pattern="AABBAAA", gates="split"),
        # the front-end's input stage, and the smallest inverter of its kind
        Inverter(tech, 4000, 8, 4500, 6, 130),
        Inverter(tech, 300, 2, 300, 2, 130),
        CurrentMirror(tech, "nmos", 1000, 500, units=1, ratio=1),
        CurrentMirror(tech, "nmos", 2000, 500, units=2, ratio=4),
        CurrentMirror(tech, "pmos", 2000, 500, units=2, ratio=2),
        # the front-end's feedback resistor, about 200 ohm
        RppdArray(tech, 1000, 2800, 4, "parallel"),
        # a load or bias resistor of about 4.7 kohm at the minimum width
        RppdArray(tech, 500, 2000, 4, "series"),
        # the front-end's coupling capacitor Cc, about 0.5 pF
        CmimBank(tech, 9100, rows=2, columns=2),
        # a bias filter bank, and one unit just over the minimum area
        CmimBank(tech, 6000, 8000, rows=1, columns=2),
        CmimBank(tech, 1145),
        # via arrays over a rectangle: filled, by current at the kit's limit per cut, by count
        ViaArrayTest(tech, "Metal1", "Metal5", 2000, 1110),
        ViaArrayTest(tech, "Metal4", "TopMetal1", 3000, 3000),
        ViaArrayTest(tech, "Metal1", "Metal3", 1200, 1200, current=1.0),
        ViaArrayTest(tech, "Metal2", "Metal3", 2000, 2000, cuts=5),
        # strapped columns with Metal1 and Metal2 and a cut at every column, as the front-end
        # draws them: its input stage, M3 and M4, the sink, a bias device and the switches
        RingedDevice(tech, "nmos", 4000, 8, 130, straps=True, rail_width=1110),
        RingedDevice(tech, "pmos", 1000, 2, 130, straps=True),
        RingedDevice(tech, "nmos", 300, 2, 130, straps=True),
        Transistor(tech, "nmos", 4000, 8, 130, gate_pin="left", straps=True, rail_width=1110),
        Transistor(tech, "pmos", 1000, 4, 130, straps=True),
        Inverter(tech, 4000, 8, 3375, 8, 130, straps=True, rail_width=1110),
        # the input stage, M3 and M4 with gate pads of four cuts
        Inverter(tech, 4000, 8, 3375, 8, 130, straps=True, rail_width=1110, gate_cuts=4),
        Transistor(tech, "nmos", 4000, 8, 130, gate_pin="left", straps=True, rail_width=1110, gate_cuts=4),
        # strapped inverters at fingers under 1 um, whose drain columns are shorter than the wide drain wire's
        # reach: a 0.3 um PMOS, the random draw of 0.645 um, an 0.82 um PMOS at 8 fingers, a 0.3 um NMOS
        Inverter(tech, 1000, 2, 300, 2, 130, straps=True),
        Inverter(tech, 4370, 8, 645, 8, 130, straps=True),
        Inverter(tech, 4370, 8, 820, 8, 130, straps=True),
        Inverter(tech, 300, 2, 2000, 2, 130, straps=True),
        InverterPair(tech, 2, 2, 1000, 2000, 130, gates="common", straps=True),
        CurrentMirror(tech, "nmos", 1500, 500, units=2, ratio=11, straps=True, rail_width=1110),
        CurrentMirror(tech, "pmos", 2000, 500, units=2, ratio=2, straps=True),
        # drain columns with Metal2 only at their gate-side end, where the drain wire lands:
        # M3 and M4, the sink, and the input stage over a longer end for its larger current
        Transistor(tech, "nmos", 4000, 8, 130, gate_pin="left", straps=True, rail_width=1110, gate_cuts=4,
                   drain_strap=720),
        CurrentMirror(tech, "nmos", 1500, 500, units=2, ratio=11, straps=True, rail_width=1110, drain_strap=720),
        Inverter(tech, 4000, 8, 3375, 8, 130, straps=True, rail_width=1110, gate_cuts=4, drain_strap=2000),
        # Rf, RL and Rs with their ends grown for via arrays
        RppdArray(tech, 1000, 1100, 1, "parallel", pad_length=1110),
        RppdArray(tech, 2000, 1950, 1, "parallel", pad_length=1110),
        RppdArray(tech, 2000, 4900, 6, "parallel", pad_length=2220),
        # the supply mesh over one small inverter and over two of the front-end's input stage
        SupplyMesh(tech, 1000, 2, 2000, 2, count=1),
        SupplyMesh(tech, 4000, 8, 3375, 8, count=2),
        # and over two inverters with fingers under 1 um in both rows
        SupplyMesh(tech, 500, 2, 600, 2, count=2),
    ]
    table = {}
    for cell in cells:
        if cell.cell in table:
            raise ValueError(f"two cells are named {cell.cell}")
        table[cell.cell] = cell
    return table
