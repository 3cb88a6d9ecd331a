"""Sizing of the receiver front-end, before any netlist exists.

The signal path (input inverter, Rf, the degenerated post-amplifier and the
follower) started from the shunt-feedback relations of `predict` and was
settled by a search on the schematic at the slow, fast and crossing cases.
The bias and wake paths follow from it by the reasons written beside each
number.
`instances()` turns the sizing into the parameter set that the netlist writer
and the layout generator both read: every instance as a primitive, its
arguments and its nets.
"""

import json
import math
from dataclasses import asdict, dataclass, replace

VDD = 1.2
# photodiode and load of every bench
CPD = 100e-15
CLOAD = 50e-15
# the M2 gate high-pass must stay below this, so long runs in a burst see the same gain
HIGH_PASS_HZ = 10e6
# rppd sheet resistance at bcs, its lowest corner (kit model, ohm per square)
RPPD_SHEET_BCS = 234.0
# the most of Ct's area that Ct_boost may have
BOOST_SHARE = 0.5
# cap_cmim per area at bcs, its lowest corner, in F/um2
CMIM_BCS = 1.5e-15 * 0.9


@dataclass(frozen=True)
class Resistor:
    """rppd units of width by length nm, joined in series or parallel."""

    width: int
    length: int
    count: int = 1
    connection: str = "series"

    def squares(self):
        each = self.length / self.width
        return each * self.count if self.connection == "series" else each / self.count


@dataclass(frozen=True)
class Capacitor:
    """cap_cmim units of width by length nm, rows by columns."""

    width: int
    length: int
    rows: int = 1
    columns: int = 1

    def area_um2(self):
        return self.width * self.length * self.rows * self.columns / 1e6


@dataclass(frozen=True)
class Device:
    """One MOS device: fingers of `width` nm at `length` nm."""

    kind: str
    width: int
    fingers: int
    length: int = 130

    def width_um(self):
        return self.width * self.fingers / 1000


@dataclass(frozen=True)
class Sizing:
    # "ac_coupled": M2's gate on Cc and Rb from the bias diode, the chosen
    # stage; "self_biased": M2's gate on the input, the stage it was chosen
    # over, kept for the study's comparison
    input_stage: str = "ac_coupled"

    # input inverter
    # M1 runs near 56 uA/um, so its gate adds about 45 fF to the photodiode's
    # 100 fF; its gate-source voltage sets n1 and M3's gate
    m1: Device = Device("nmos", 4000, 8)
    # M2 is a current source at DC and a second transconductor at signal
    # frequencies; it copies the bias diode at 11.25 times its width, in
    # eight fingers of 3.375 um (six of 4.5 um before), so each inner column
    # carries a quarter of the stage's current, 0.56 mA at ff_hot, within the
    # kit's limits for its Metal1 and Metal2
    m2: Device = Device("pmos", 3375, 8)
    # about 350 ohm at tt; 1.2 um (380 ohm) met the bandwidth on the schematic,
    # and 0.1 um was given back for the bandwidth that the layout takes
    rf: Resistor = Resistor(1000, 1100, 1, "parallel")

    # post-amplifier with RC source degeneration; the back end alone reaches
    # 12 GHz or more, so it carries the gain that lets Rf stay small
    m3: Device = Device("nmos", 4000, 8)
    # RL was 2.3 um on the schematic and 2.1 um against the first extracted
    # wiring; 1.95 um moves the pole at n2 up again for 0.15 GHz at ss_hot and
    # 0.48 dB of gain, predicted on run T's netlist, which leaves 1.07 dB over
    # the row at ff_hot against a mismatch sigma of 0.2 dB
    rl: Resistor = Resistor(2000, 1950, 1, "parallel")
    # Rs as six units in parallel, because each head's contact adds about
    # 3 ohm in the extracted netlist, where the model leaves its own contacts
    # out, and six heads keep gm3 times the wiring under 0.02; 4.65 um units
    # gave the 106 ohm at tt of the single 0.55 um unit that the sizing chose.
    # On run S's extracted netlist 4.9 um units trade 0.25 dB for 0.05 GHz at
    # ss_hot and take 25 uW off ff_hot. A longer Rs takes ss MOS with bcs
    # passives under 47 dBohm once in's wiring is gone
    rs: Resistor = Resistor(2000, 4900, 6, "parallel")
    # the degeneration zero near 4 GHz lifts the follower's roll-off; 20 um
    # squares (17 um on the schematic) lift it under the extracted load, here
    # as two units of the same area in one column, so that the bank is narrow
    # enough for Rs to sit under M3's source beside it. 13.77 um squares keep
    # Rs times Cs, and with it the zero and the group-delay ripple, where the
    # 4.65 um units and 14.14 um squares had them. The side stays on a 10 nm
    # grid, because Rs sits beside the bank and the mesh snaps the rail strap
    # over Rs's vss end to 10 nm, which must cover that end exactly
    cs: Capacitor = Capacitor(13770, 13770, 2, 1)

    # follower and its sink; the sink's 22 units at L 0.5 um keep 82 mV over
    # saturation at ss_cold and 1.14 V, more than 50 mV plus 3 sigma of the
    # output level
    m4: Device = Device("nmos", 4000, 8)
    sink_units: int = 22

    # mirror unit: two fingers at L 0.5 um, for ratios that hold over corners
    unit: Device = Device("nmos", 1500, 2, 500)
    # reference: rppd from vdd through the enable switch into ref_units
    # diode units; two units and half the resistance of one settle the
    # reference node twice as fast at wake-up, at the same bias voltage
    ref_units: int = 2
    rref: Resistor = Resistor(500, 8000, 2, "series")
    # in series with about 8 kohm; two 2 um fingers add a few percent
    # there, which the reference's own corner spread dwarfs
    enable: Device = Device("pmos", 2000, 2)
    # M2's bias: pb_units of the mirror unit sink the PMOS diode, whose
    # fingers have M2's length, so M2 copies it at the width ratio
    pb_units: int = 5
    diode: Device = Device("pmos", 1200, 2)
    # high-pass of the M2 gate: Rb from the diode, Cc from the input; Rb Cc
    # is 18 ns at bcs, over the 15.9 ns of a 10 MHz corner
    cc: Capacitor = Capacitor(9100, 9100, 2, 2)
    rb: Resistor = Resistor(500, 11000, 8, "series")

    # wake path
    # boost: this many copies of the pb sink and of the diode, switched at
    # their gates, so the diode voltage is unchanged while Cc charges and
    # Cc's 1.1 V swing is slewed in 0.4 ns to 4 ns
    boost: int = 2
    # The boost has a one-shot of its own, Ct_boost discharged by a mirror unit
    # like Ct, so it ends at 0.52 to 0.54 of the window at every corner. Over the
    # rest of the window pb settles with the diode alone, and g2 follows it
    # through the closed wake switch, so what the switch leaves on g2 does not
    # hang on how the boost copies match pb_sink and the diode. Ended with the
    # window, the boost moved pb by up to 17 mV under mismatch, which Rb and Cc
    # then held on g2 for some 40 ns
    ct_boost: Capacitor = Capacitor(10550, 10550, 2, 1)
    # half the precharge device's width for less than half of Ct, so Ct_boost
    # recharges at least as fast as Ct
    precharge_boost: Device = Device("pmos", 2000, 2)
    # wake switch across Rb, a transmission gate of four 1 um fingers. In runs
    # of an earlier sizing, twice the width took 1.2 % off the bandwidth at
    # ss_hot through its capacitance on the M2 gate, and half of it left sf
    # unsettled when the window ended
    wake_n: Device = Device("nmos", 1000, 4)
    wake_p: Device = Device("pmos", 1000, 4)
    # one-shot: a full mirror unit discharges Ct from vdd, so the window
    # scales as the reference does, 14.9 ns at tt, 19.3 ns at ss_cold and
    # 11.6 ns at ff_hot. After the boost, g2 settles with a time constant of
    # about 2 ns at tt, and 12 um squares leave it three of them before the
    # switch opens; 10.55 um squares left sf's output out of its band until
    # 20.2 ns after pd fell
    ct: Capacitor = Capacitor(12000, 12000, 2, 2)
    # the gate selectors and the rail switches on gate nodes carry no DC
    # current, so they are small
    pulldown: Device = Device("nmos", 1000, 2)
    pullup: Device = Device("pmos", 1000, 2)
    selector_n: Device = Device("nmos", 1000, 2)
    selector_p: Device = Device("pmos", 1000, 2)
    # recharges Ct to within 35 mV of vdd in a 2 ns pd pulse at ss_cold, so
    # even that pulse gets nearly the whole window; two 1 um fingers left the
    # window at 7 ns at ss_cold in an earlier sizing
    precharge: Device = Device("pmos", 4000, 2)
    # inverters for pdb, the one-shots, wkb and bkb
    logic_n: int = 1000
    logic_p: int = 2000

    # wiring: every device's columns carry Metal1 and Metal2 with a Via1 cut at
    # every column, and the devices that carry the signal path's or the bias's
    # DC current get a rail that holds three rows of Via1 to Via4 cuts along
    # its length, so the rail reaches the supply mesh through tens of cuts
    straps: bool = True
    rail_width: int = 1110
    # the gate pads of the input stage, M3 and M4 hold this many Via1 cuts in a
    # row, because a single cut is 9 ohm in series with the photodiode and Rf
    # on in, and with the gates of M3 on n1 and M4 on n2
    gate_cuts: int = 4
    # the drain columns of M3, M4 and the sink carry Metal2 only over this much
    # of their gate-side end, where the drain wire lands, because Metal2 along
    # the whole column couples the drain to the source columns beside it; their
    # Metal1 alone carries a column's 0.27 mA at ff_hot, under the kit's 0.36 mA
    drain_strap: int = 720
    # the input stage's drain columns carry 0.56 mA at ff_hot, so their Metal2
    # runs further down the column; 2 um leaves about 0.26 mA on the Metal1
    # below it, where 1.6 um left 0.33 mA with little room for a sizing change
    input_drain_strap: int = 2000

    # checks of the sizing's own relations
    def rb_cc_ns(self, sheet=RPPD_SHEET_BCS, capacitance=CMIM_BCS):
        """Rb times Cc in ns at the lowest passive corner, heads left out."""
        return self.rb.squares() * sheet * self.cc.area_um2() * capacitance * 1e9

    def check(self):
        """Relations that every sizing must keep, as a list of broken ones."""
        broken = []
        if self.input_stage not in ("ac_coupled", "self_biased"):
            broken.append(f"input stage '{self.input_stage}' is neither ac_coupled nor self_biased")
        least = 1e9 / (2 * math.pi * HIGH_PASS_HZ)
        if self.rb_cc_ns() < least:
            broken.append(f"Rb Cc is {self.rb_cc_ns():.1f} ns at bcs, under {least:.1f} ns for a corner below 10 MHz")
        # Ct_boost has 0.39 of Ct's area and ends the boost at 0.53 of the window, because tk's own
        # parasitics weigh more on the smaller capacitor; over half of Ct's area would leave g2 too
        # little of the window to settle
        if self.ct_boost.area_um2() > BOOST_SHARE * self.ct.area_um2():
            broken.append(f"Ct_boost is {self.ct_boost.area_um2():.1f} um2, over {BOOST_SHARE:g} of Ct's "
                          f"{self.ct.area_um2():.1f} um2, so the boost would end too late for g2 to settle")
        if self.sink_units % self.ref_units:
            broken.append(f"{self.sink_units} sink units are no whole multiple of {self.ref_units} reference units")
        if self.m1.length != self.m2.length:
            broken.append(f"M1 and M2 are one inverter, so their gate lengths {self.m1.length} and {self.m2.length} nm must agree")
        for name in ("m1", "m2", "m3", "m4", "diode", "enable", "wake_n", "wake_p"):
            device = getattr(self, name)
            if device.fingers % 2:
                broken.append(f"{name} has {device.fingers} fingers; a row with end dummies needs an even count")
        return broken

    # the parameter set
    def instances(self):
        """(name, primitive, arguments, nets) of every instance of the front-end."""
        unit, diode = self.unit, self.diode
        rows = []

        wide = {"input", "m3", "m4", "sink", "pb_sink", "diode", "boost_sink", "boost_diode"}

        def wiring(name):
            found = {"straps": True} if self.straps else {}
            if self.straps and name in wide:
                found["rail_width"] = self.rail_width
            if self.straps and name in ("m3", "m4", "sink") and self.drain_strap is not None:
                found["drain_strap"] = self.drain_strap
            if self.straps and name == "input" and self.input_drain_strap is not None:
                found["drain_strap"] = self.input_drain_strap
            return found

        def mos(name, device, d, g, s=None, gate_pin="track"):
            rail = "vss" if device.kind == "nmos" else "vdd"
            nets = {"d": d, "g": g}
            if s is None or s == rail:
                kind = "mos"
            else:
                kind, nets["s"] = "transistor", s
            if device.kind == "pmos":
                nets["vdd"] = "vdd"
            nets["vss"] = "vss"
            arguments = {"kind": device.kind, "width": device.width, "fingers": device.fingers, "length": device.length}
            if gate_pin != "track":
                arguments["gate_pin"] = gate_pin
                arguments["gate_cuts"] = self.gate_cuts
            rows.append((name, kind, {**arguments, **wiring(name)}, nets))

        def resistor(name, value, a, b):
            arguments = asdict(value)
            if self.straps and name in ("rf", "rl", "rs"):
                # RL and Rs carry M3's current and Rf lies on in and n1, so their ends take
                # via arrays; Rs's ends are twice as long, because both lie in the AC loop of
                # M3's source
                arguments["pad_length"] = self.rail_width * (2 if name == "rs" else 1)
            rows.append((name, "rppd", arguments, {"a": a, "b": b, "vss": "vss"}))

        def capacitor(name, value, top, bottom):
            rows.append((name, "cmim", asdict(value), {"top": top, "bot": bottom, "vss": "vss"}))

        def units(count):
            return replace(unit, fingers=unit.fingers * count)

        # signal path
        self_biased = self.input_stage == "self_biased"
        rows.append(("input", "inverter", {"width_n": self.m1.width, "fingers_n": self.m1.fingers,
                                           "width_p": self.m2.width, "fingers_p": self.m2.fingers,
                                           "length": self.m1.length, "gate_cuts": self.gate_cuts,
                                           **wiring("input")},
                     {"gn": "in", "gp": "in" if self_biased else "g2", "y": "n1", "vdd": "vdd", "vss": "vss"}))
        resistor("rf", self.rf, "n1", "in")
        # the gates of M3 and M4 are reached from the side, so n1 and n2 cross no drain wiring
        mos("m3", self.m3, "n2", "n1", "s3", gate_pin="left")
        resistor("rl", self.rl, "vdd", "n2")
        resistor("rs", self.rs, "s3", "vss")
        capacitor("cs", self.cs, "s3", "vss")
        mos("m4", self.m4, "vdd", "n2", "out", gate_pin="left")

        # reference and mirrors
        mos("enable", self.enable, "r1", "pd")
        resistor("rref", self.rref, "r1", "nb")
        rows.append(("sink", "mirror", {"kind": "nmos", "width": unit.width, "length": unit.length,
                                        "units": self.ref_units, "ratio": self.sink_units // self.ref_units,
                                        **wiring("sink")},
                     {"ref": "nb", "out": "out", "vss": "vss"}))
        mos("nb_off", self.pulldown, "nb", "pd")
        if self_biased:
            # the stage's own trip point sets its current, and only the follower needs a bias
            return rows
        capacitor("cc", self.cc, "in", "g2")
        mos("pb_sink", units(self.pb_units), "pb", "nb")
        mos("diode", diode, "pb", "pb")
        mos("pb_off", self.pullup, "pb", "pdb")
        resistor("rb", self.rb, "pb", "g2")

        # boost, switched at the gates while bk is high
        mos("boost_sink", units(self.pb_units * self.boost), "pb", "gb")
        mos("boost_diode", replace(diode, fingers=diode.fingers * self.boost), "pb", "gd")
        mos("gb_on", self.selector_n, "nb", "bk", "gb")
        mos("gb_off", self.pulldown, "gb", "bkb")
        mos("gd_on_n", self.selector_n, "pb", "bk", "gd")
        mos("gd_on_p", self.selector_p, "pb", "bkb", "gd")
        mos("gd_off", self.pullup, "gd", "bk")

        # wake switch across Rb
        mos("wake_n", self.wake_n, "pb", "wk", "g2")
        mos("wake_p", self.wake_p, "pb", "wkb", "g2")

        # one-shot: Ct shorted in power-down, discharged by one unit after;
        # its plate on vdd makes t rise with the supply, so it fires at power-up too
        mos("timer", unit, "t", "nb")
        mos("precharge", self.precharge, "t", "pdb")
        capacitor("ct", self.ct, "t", "vdd")
        logic = {"fingers_a": 2, "fingers_b": 2, "width_n": self.logic_n, "width_p": self.logic_p, "length": 130,
                 "gates": "common", **wiring("logic")}
        rows.append(("inv_pd", "inverters", logic, {"a": "pd", "b": "t", "ya": "pdb", "yb": "tb",
                                                     "vdd": "vdd", "vss": "vss"}))
        rows.append(("inv_wk", "inverters", logic, {"a": "tb", "b": "wk", "ya": "wk", "yb": "wkb",
                                                     "vdd": "vdd", "vss": "vss"}))

        # the boost's one-shot, built as the window's
        mos("timer_boost", unit, "tk", "nb")
        mos("precharge_boost", self.precharge_boost, "tk", "pdb")
        capacitor("ct_boost", self.ct_boost, "tk", "vdd")
        rows.append(("inv_bk", "inverters", logic, {"a": "tk", "b": "bkb", "ya": "bkb", "yb": "bk",
                                                     "vdd": "vdd", "vss": "vss"}))
        return rows

    def parameters(self):
        """The parameter set as plain data."""
        return {"sizing": asdict(self),
                "instances": [{"name": name, "primitive": kind, "arguments": arguments, "nets": nets}
                              for name, kind, arguments, nets in self.instances()]}


SIZING = Sizing()


def write(path, sizing=SIZING):
    broken = sizing.check()
    if broken:
        raise ValueError("the sizing breaks its own relations:\n" + "\n".join(broken))
    text = json.dumps(sizing.parameters(), indent=1, sort_keys=True)
    with open(path, "w") as handle:
        handle.write(text + "\n")
