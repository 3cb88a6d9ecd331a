"""Hand predictions of the front-end's figures from the sizing and the device table.

The operating point follows the bias chain from the reference resistor to each branch, with
every device looked up in the device table at its own bias. The transimpedance, bandwidth and
noise come from the input stage solved on its nodes (in, the M2 gate and n1), cascaded with the
degenerated post-amplifier and the follower, each loading the stage before it. Resistors and
capacitors follow the kit's model cards. The power is summed from operating-point runs of
each branch apart at its own drain voltage, and the power-down current from single off devices.
"""

import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..blocks import tia
from ..tech import technology
from . import simulate
from .devices import CORNERS, DEVICES, GEOMETRY, VDS, SizingError, read_table, sweeps
from .tia import CLOAD, CPD, SIZING, VDD, Device

TABLE = Path(__file__).resolve().parents[2] / "doc" / "device_table.csv"
BOLTZMANN = 1.380649e-23
# nominal temperature of the model cards
TNOM = 27.0
# noise integral and sweep ends
NOISE_START = 1e6
LOW = 100e6
HIGH = 100e9
POINTS = 4000
# bisection steps per solve
STEPS = 60


# kit passives

def _number(text):
    """A model-card value such as 1.5E-15 or 0.9*1.5E-15."""
    value = 1.0
    for factor in text.split("*"):
        value *= float(factor)
    return value


def _block(text, start, end, what):
    match = re.search(start + r"(.*?)" + end, text, re.S | re.I)
    if not match:
        raise SizingError(f"the kit's model cards have no {what}")
    return match.group(1)


def _parameter(text, name, what):
    match = re.search(rf"(?<![\w.]){name}\s*=\s*([-+0-9.eE*]+)", text)
    if not match:
        raise SizingError(f"the kit's {what} has no parameter {name}")
    try:
        return _number(match.group(1))
    except ValueError:
        raise SizingError(f"the kit's {what} gives {name} as {match.group(1)}, not a number") from None


@dataclass(frozen=True)
class Passives:
    """rppd and cap_cmim at one corner, as the kit's model cards give them.

    An rppd unit is rsh L / (W + dW) with its temperature coefficients, plus a head
    of rzspec / W at each end with the head's own coefficient. Its parasitic is an
    area and a perimeter capacitance over the body and both heads, half at each end.
    """

    sheet: float
    widening_um: float
    head_ohm_um: float
    head_length_um: float
    tc1: float
    tc2: float
    tc1_head: float
    area_f_per_um2: float
    perimeter_f_per_um: float
    cmim_f_per_um2: float
    cmim_f_per_um: float
    temperature: float

    def unit(self, resistor):
        width, length = resistor.width / 1000, resistor.length / 1000
        rise = self.temperature - TNOM
        body = self.sheet * length / (width + self.widening_um) * (1 + self.tc1 * rise + self.tc2 * rise ** 2)
        heads = 2 * self.head_ohm_um / width * (1 + self.tc1_head * rise)
        return body + heads

    def resistance(self, resistor):
        each = self.unit(resistor)
        return each * resistor.count if resistor.connection == "series" else each / resistor.count

    def parasitic(self, resistor):
        """Total capacitance of the array to the substrate, half of it at each end."""
        width, length = resistor.width / 1000, resistor.length / 1000
        drawn = length + self.head_length_um
        each = self.area_f_per_um2 * drawn * width + self.perimeter_f_per_um * 2 * (drawn + width)
        return each * resistor.count

    def capacitance(self, capacitor):
        width, length = capacitor.width / 1000, capacitor.length / 1000
        each = self.cmim_f_per_um2 * width * length + self.cmim_f_per_um * 2 * (width + length)
        return each * capacitor.rows * capacitor.columns


def passives(corner, pdk_root=None):
    """Read rppd and cap_cmim of one corner from the kit's model cards."""
    case = simulate.case(corner)
    folder = simulate.models(pdk_root) / "models"
    texts = {}
    for name in ("cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib", "capacitors_mod.lib"):
        path = folder / name
        if not path.is_file():
            raise SizingError(f"the kit has no {name}")
        texts[name] = path.read_text()
    res = _block(texts["cornerRES.lib"], rf"\.LIB\s+res_{case.res}\s", rf"\.ENDL\s+res_{case.res}\s",
                 f"library res_{case.res}")
    cap = _block(texts["cornerCAP.lib"], rf"\.LIB\s+cap_{case.cap}\s", rf"\.ENDL\s+cap_{case.cap}\s",
                 f"library cap_{case.cap}")
    rppd = _block(texts["resistors_mod.lib"], r"\.subckt\s+rppd\s", r"\.ends\s+rppd", "rppd subcircuit")
    cmim = _block(texts["capacitors_mod.lib"], r"\.model\s+cmim_core\s", r"\)", "cmim_core model")
    widening = re.search(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", rppd)
    if not widening:
        raise SizingError("the kit's rppd subcircuit has no effective width weff = w + dW")
    what = "rppd subcircuit"
    return Passives(
        sheet=_parameter(res, "rsh_rppd", f"library res_{case.res}"),
        # The subcircuit widens the drawn width, and the model widens it again by xw.
        widening_um=float(widening.group(1)) * 1e6 + _parameter(rppd, "xw", what),
        head_ohm_um=_parameter(rppd, "rzspec", what) * 1e6,
        head_length_um=_parameter(rppd, "lhead", what) * 1e6,
        tc1=_parameter(rppd, "tc1", what),
        tc2=_parameter(rppd, "tc2", what),
        tc1_head=_parameter(rppd, "tc1rc", what),
        # Both cards give their capacitances per um2 and per um, whatever the model's own units.
        area_f_per_um2=_parameter(rppd, "cax", what),
        perimeter_f_per_um=_parameter(rppd, "cpx", what),
        cmim_f_per_um2=_parameter(cap, "cap_carea", f"library cap_{case.cap}"),
        cmim_f_per_um=_parameter(cmim, "CJSW", "cmim_core model"),
        temperature=case.temp,
    )


def diffusion_ends(pdk_root=None):
    """End and shared source lengths in um of the kit's MOS subcircuit (z1, z2)."""
    path = simulate.models(pdk_root) / "models" / "sg13g2_moslv_mod.lib"
    if not path.is_file():
        raise SizingError("the kit has no sg13g2_moslv_mod.lib")
    head = _block(path.read_text(), r"\.subckt\s+sg13_lv_nmos\s", r"\.include", "sg13_lv_nmos subcircuit")
    return (_parameter(head, "z1", "sg13_lv_nmos subcircuit") * 1e6,
            _parameter(head, "z2", "sg13_lv_nmos subcircuit") * 1e6)


# devices at their bias

def _solve(function, low, high):
    """Root of a function that changes sign once between low and high, by bisection."""
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise SizingError(f"no operating point between {low:.4g} and {high:.4g}")
    for _ in range(STEPS):
        middle = (low + high) / 2
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return (low + high) / 2


@dataclass(frozen=True)
class Bias:
    """One device at its operating point, small-signal values in SI units."""

    current: float
    gm: float
    gds: float
    gmb: float
    cgs: float
    cgd: float
    cdb: float
    csb: float
    gamma: float
    gon: float


class Devices:
    """Device table lookups of one corner for the sizing's devices."""

    def __init__(self, corner, table, ends):
        self.corner = corner
        self.table = table
        self.ends = ends

    def sweep(self, device):
        key = (device.kind, device.length / 1000, self.corner)
        if key not in self.table:
            raise SizingError(f"the device table has no {device.kind} at L {device.length / 1000:g} um at "
                              f"{self.corner}")
        return self.table[key]

    def source_area(self, fingers):
        """Source diffusion per um of width for an even finger count, as the kit's subcircuit draws it."""
        if fingers % 2:
            raise SizingError(f"a device of {fingers} fingers has an odd count, and the front-end keeps even counts")
        end, shared = self.ends
        return (2 * end + (fingers - 2) / 2 * shared) / fingers

    def bias(self, device, vgs, vds, vsb=0.0):
        """The device at |VGS|, |VDS| and |VSB|, read from the table at |VDS| 0.6 V and no body bias.

        The drain and the body move the threshold by gds/gm and gmb/gm per volt, so every
        quantity is read at the gate voltage shifted by both.
        """
        sweep = self.sweep(device)

        def clamped(value):
            return min(max(value, sweep.vgs[0]), sweep.vgs[-1])
        at = sweep.at_vgs(vgs)
        # A solve's far ends may shift past the table, where the clamped current keeps its sign.
        at = sweep.at_vgs(clamped(vgs + (at["gds"] * (vds - VDS) - at["gmb"] * vsb) / at["gm"]))
        # The overlap follows the gate-drain voltage, and is flat past the table's ends.
        overlap = sweep.at_vgs(clamped(vgs - vds + VDS))["cgd"]
        width = device.width_um()
        scale = width * 1e-6
        return Bias(
            current=scale * at["id"], gm=scale * at["gm"], gds=scale * at["gds"], gmb=scale * at["gmb"],
            cgs=width * (at["cgg"] - at["cgd"]) * 1e-15, cgd=width * overlap * 1e-15,
            cdb=width * at["cdb"] * 1e-15,
            csb=width * at["csb"] * 1e-15 * self.source_area(device.fingers) / self.source_area(sweep.fingers),
            gamma=at["gamma"], gon=scale * at["gon"])

    def vgs_for(self, device, current, low):
        """|VGS| at which a diode-connected device carries the current."""
        sweep = self.sweep(device)

        def excess(vgs):
            return self.bias(device, vgs, vgs).current - current
        return _solve(excess, low, sweep.vgs[-1])


def _scaled(device, count):
    return replace(device, fingers=device.fingers * count)


# operating point

@dataclass(frozen=True)
class OperatingPoint:
    """Branch currents in A and node voltages in V, from the device table's equations."""

    reference: float
    bias: float
    stage: float
    post: float
    follower: float
    nb: float
    pb: float
    n1: float
    s3: float
    n2: float
    out: float
    devices: dict = field(compare=False, repr=False)

    def supply(self):
        return self.reference + self.bias + self.stage + self.post + self.follower


def _reference_resistance(sizing, devices, kit):
    """Rref and the enable switch in series."""
    return kit.resistance(sizing.rref) + 1 / devices.bias(sizing.enable, VDD, 0.0).gon


def _reference_capacitance(sizing, point):
    """Gate capacitance on nb of the diode units, every copy, the timer and the boost sink."""
    reference = point.devices["reference"]
    units = sizing.ref_units + sizing.sink_units + sizing.pb_units * (1 + sizing.boost) + 1
    return units / sizing.ref_units * (reference.cgs + reference.cgd)


def operating_point(sizing, devices, kit):
    """Follow the bias chain from the reference through the mirror copies to each branch."""
    if sizing.input_stage != "ac_coupled":
        raise SizingError(f"predictions cover the ac_coupled input stage, not {sizing.input_stage}")
    unit = sizing.unit
    diode = _scaled(unit, sizing.ref_units)
    rref = _reference_resistance(sizing, devices, kit)

    def reference(nb):
        return devices.bias(diode, nb, nb).current - (VDD - nb) / rref
    nb = _solve(reference, 0.25, VDD - 0.05)
    iref = (VDD - nb) / rref

    def copy(units, vds):
        return devices.bias(_scaled(unit, units), nb, vds)

    def bias_branch(pb):
        return devices.bias(sizing.diode, VDD - pb, VDD - pb).current - copy(sizing.pb_units, pb).current
    pb = _solve(bias_branch, 0.05, VDD - 0.25)
    ibias = copy(sizing.pb_units, pb).current

    def stage(n1):
        return devices.bias(sizing.m1, n1, n1).current - devices.bias(sizing.m2, VDD - pb, VDD - n1).current
    n1 = _solve(stage, 0.25, VDD - 0.05)
    istage = devices.bias(sizing.m2, VDD - pb, VDD - n1).current

    rs, rl = kit.resistance(sizing.rs), kit.resistance(sizing.rl)

    def post(s3):
        current = s3 / rs
        return devices.bias(sizing.m3, n1 - s3, VDD - current * rl - s3, s3).current - current
    s3 = _solve(post, 0.0, n1 - 0.25)
    ipost = s3 / rs
    n2 = VDD - ipost * rl

    def follower(out):
        return (devices.bias(sizing.m4, n2 - out, VDD - out, out).current
                - copy(sizing.sink_units, out).current)
    out = _solve(follower, 0.0, n2 - 0.25)
    ifollower = copy(sizing.sink_units, out).current

    biased = {
        "m1": devices.bias(sizing.m1, n1, n1),
        "m2": devices.bias(sizing.m2, VDD - pb, VDD - n1),
        "m3": devices.bias(sizing.m3, n1 - s3, n2 - s3, s3),
        "m4": devices.bias(sizing.m4, n2 - out, VDD - out, out),
        "sink": copy(sizing.sink_units, out),
        "diode": devices.bias(sizing.diode, VDD - pb, VDD - pb),
        "reference": devices.bias(diode, nb, nb),
        # open wake switch on g2
        "wake_n": devices.bias(sizing.wake_n, 0.0, 0.0),
        "wake_p": devices.bias(sizing.wake_p, 0.0, 0.0),
    }
    return OperatingPoint(reference=iref, bias=ibias, stage=istage, post=ipost, follower=ifollower,
                          nb=nb, pb=pb, n1=n1, s3=s3, n2=n2, out=out, devices=biased)


# small-signal chain

@dataclass(frozen=True)
class Response:
    """The predicted chain over frequency, with its noise referred to the input."""

    frequency: np.ndarray
    zt: np.ndarray
    input_noise: np.ndarray

    def bandwidth(self):
        """First -3 dB point above 100 MHz, relative to the value there."""
        magnitude = np.abs(self.zt) / float(np.interp(LOW, self.frequency, np.abs(self.zt)))
        below = np.nonzero((magnitude < 1 / math.sqrt(2)) & (self.frequency > LOW))[0]
        if not below.size:
            raise SizingError("the predicted response has no -3 dB point between 100 MHz and 100 GHz")
        i = below[0]
        level = math.log(1 / math.sqrt(2))
        a, b = math.log(magnitude[i - 1]), math.log(magnitude[i])
        return float(self.frequency[i - 1] * (self.frequency[i] / self.frequency[i - 1]) ** ((a - level) / (a - b)))

    def noise(self, stop):
        """Input-referred rms current from 1 MHz to stop."""
        inside = (self.frequency >= NOISE_START) & (self.frequency <= stop)
        return float(math.sqrt(np.trapezoid(self.input_noise[inside], self.frequency[inside])))


def _gate_two(sizing, point, kit):
    """Capacitance of the M2 gate to ac ground, its gate-drain capacitance left out."""
    d = point.devices
    return (d["m2"].cgs + kit.parasitic(sizing.rb) / 2
            + sum(d[name].csb + d[name].cgd for name in ("wake_n", "wake_p")))


def response(sizing, point, devices, kit, temperature):
    """Transimpedance and input-referred noise density of the chain at every frequency.

    Each noise source is carried to the output and divided by the transimpedance, as
    ngspice does. The input stage's channel noise comes back through the stage's own
    input admittance over its gm, which tends to (2 pi f Cin / gm)^2. Gamma is the kit
    model's own channel noise over 4kT gm from the device table, about 0.8 for the NMOS
    and 1.5 for the PMOS at these biases, instead of a flat 1.
    """
    d = point.devices
    m1, m2, m3, m4, sink = d["m1"], d["m2"], d["m3"], d["m4"], d["sink"]
    frequency = np.geomspace(NOISE_START, HIGH, POINTS)
    s = 2j * math.pi * frequency
    four_kt = 4 * BOLTZMANN * (temperature + 273.15)
    rf, rb = kit.resistance(sizing.rf), kit.resistance(sizing.rb)
    rl, rs = kit.resistance(sizing.rl), kit.resistance(sizing.rs)
    cc, cs = kit.capacitance(sizing.cc), kit.capacitance(sizing.cs)
    crf = kit.parasitic(sizing.rf) / 2
    crl, crs = kit.parasitic(sizing.rl) / 2, kit.parasitic(sizing.rs) / 2

    # follower
    out_load = m4.gmb + m4.gds + sink.gds + s * (CLOAD + sink.cdb + sink.cgd + m4.csb)
    follower = (m4.gm + s * m4.cgs) / (m4.gm + s * m4.cgs + out_load)
    follower_input = s * m4.cgs * (1 - follower)

    # degenerated post-amplifier
    source = 1 / rs + s * (cs + m3.csb + crs) + m3.gmb
    gate_share = source / (source + m3.gm + s * m3.cgs)
    drain = m3.gm * gate_share - m3.gmb * (1 - gate_share)
    output = m3.gds * (source - m3.gmb) / (source + m3.gm)
    n2_load = 1 / rl + output + s * (m3.cdb + m4.cgd + crl) + follower_input
    post = (-drain + s * m3.cgd) / (n2_load + s * m3.cgd)
    post_input = s * m3.cgs * gate_share + s * m3.cgd * (1 - post)

    # input stage on in, g2 and n1
    c_in = CPD + m1.cgs + crf
    c_g2 = _gate_two(sizing, point, kit)
    c_n1 = m1.cdb + m2.cdb + crf
    admittance = np.zeros((frequency.size, 3, 3), complex)
    admittance[:, 0, 0] = 1 / rf + s * (c_in + cc + m1.cgd)
    admittance[:, 0, 1] = -s * cc
    admittance[:, 0, 2] = -(1 / rf + s * m1.cgd)
    admittance[:, 1, 0] = -s * cc
    admittance[:, 1, 1] = 1 / rb + s * (cc + c_g2 + m2.cgd)
    admittance[:, 1, 2] = -s * m2.cgd
    admittance[:, 2, 0] = m1.gm - 1 / rf - s * m1.cgd
    admittance[:, 2, 1] = m2.gm - s * m2.cgd
    admittance[:, 2, 2] = 1 / rf + m1.gds + m2.gds + s * (c_n1 + m1.cgd + m2.cgd) + post_input
    impedance = np.linalg.inv(admittance)
    # n1 per current into each node
    to_n1 = impedance[:, 2, :]
    zt = to_n1[:, 0] * post * follower

    # input stage noise
    def referred(n1_per_amp):
        return np.abs(n1_per_amp / to_n1[:, 0]) ** 2

    channel = four_kt * (m1.gamma * m1.gm + m2.gamma * m2.gm)
    density = (four_kt / rf * referred(to_n1[:, 0] - to_n1[:, 2])
               + four_kt / rb * referred(to_n1[:, 1])
               + channel * referred(to_n1[:, 2]))
    # back-end noise
    m3_out = (source - m3.gmb + s * m3.cgs) / (source + m3.gm + s * m3.cgs)
    rs_out = (m3.gm + m3.gmb) / (source + m3.gm + s * m3.cgs)
    n2_per_amp = 1 / (n2_load + s * m3.cgd)
    at_n2 = (four_kt * m3.gamma * m3.gm * np.abs(m3_out) ** 2 + four_kt / rs * np.abs(rs_out) ** 2
             + four_kt / rl) * np.abs(n2_per_amp * follower) ** 2
    # The sink copies the noise of its reference diode and Rref at the mirror ratio, up to nb's pole.
    reference, rref = d["reference"], _reference_resistance(sizing, devices, kit)
    at_nb = four_kt * (reference.gamma * reference.gm + 1 / rref) * np.abs(
        sink.gm / (reference.gm + reference.gds + 1 / rref + s * _reference_capacitance(sizing, point))) ** 2
    at_out = (four_kt * (m4.gamma * m4.gm + sink.gamma * sink.gm) + at_nb) * np.abs(
        1 / (m4.gm + s * m4.cgs + out_load)) ** 2
    density = density + (at_n2 + at_out) / np.abs(zt) ** 2
    return Response(frequency=frequency, zt=zt, input_noise=density)


@dataclass(frozen=True)
class Gain:
    """The low-frequency transimpedance as the product of the three stages."""

    loop_gain: float
    input_resistance: float
    stage: float
    post: float
    follower: float

    def zt_ohm(self):
        return self.stage * self.post * self.follower


def gain(sizing, point, kit):
    """Rf A / (1 + A) less the stage's output resistance, then gm3 RL / (1 + gm3 Rs) and the follower."""
    d = point.devices
    m1, m2, m3, m4, sink = d["m1"], d["m2"], d["m3"], d["m4"], d["sink"]
    rf, rl, rs = kit.resistance(sizing.rf), kit.resistance(sizing.rl), kit.resistance(sizing.rs)
    # M2 gate behind Cc
    cc = kit.capacitance(sizing.cc)
    share = cc / (cc + _gate_two(sizing, point, kit) + m2.cgd)
    ro = 1 / (m1.gds + m2.gds)
    loop_gain = (m1.gm + share * m2.gm) * ro
    stage = (loop_gain * rf - ro) / (1 + loop_gain)
    degenerated = 1 + (m3.gm + m3.gmb) * rs
    load = 1 / (1 / rl + m3.gds / degenerated)
    post = m3.gm * load / degenerated
    follower = m4.gm / (m4.gm + m4.gmb + m4.gds + sink.gds)
    return Gain(loop_gain=loop_gain, input_resistance=rf / (1 + loop_gain), stage=stage, post=post,
                follower=follower)


# power from the branches apart

# Instances of each branch, and the nets it is given instead of the block's. Each branch
# runs apart on its own supply. The reference is as drawn, the copies sit on its real nb,
# and n1 and n2 are held at their values from the equations. The timer, boost and logic
# carry only leakage when powered up and are left out.
BRANCHES = {
    "reference": (("enable", "rref", "sink"), {"pd": "0"}),
    "bias": (("pb_sink", "diode"), {}),
    "stage": (("input",), {"g2": "pb", "in": "n1_held", "n1": "n1_held"}),
    "post": (("rl", "m3", "rs"), {"n1": "n1_held"}),
    "follower": (("m4",), {"n2": "n2_held"}),
}


def netlist(sizing=SIZING):
    """The front-end's netlist as the netlist writer makes it from the sizing."""
    return tia.subckt(technology(), sizing)


def instances(text, name="tia"):
    """Nets and cell of every instance of one subcircuit in a netlist, by instance name."""
    body = re.search(rf"^\.subckt\s+{name}\s[^\n]*\n(.*?)^\.ends\s+{name}\b", text, re.S | re.M | re.I)
    if not body:
        raise SizingError(f"the netlist has no subcircuit {name}")
    found = {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 3:
            raise SizingError(f"subcircuit {name} holds a line that is no instance: {line}")
        found[fields[0][1:].lower()] = (fields[1:-1], fields[-1])
    return found


def branch_deck(text, corner, point):
    """Operating-point deck of every supply branch apart, each on its own vdd source."""
    found = instances(text)
    lines = [simulate.header(corner), text,
             f"Vn1_held n1_held 0 {point.n1:.6f}", f"Vn2_held n2_held 0 {point.n2:.6f}"]
    for branch, (names, nets) in BRANCHES.items():
        supply = f"vdd_{branch}"
        lines.append(f"V{supply} {supply} 0 {{vdd}}")
        for name in names:
            if name not in found:
                raise SizingError(f"the netlist has no instance {name} of the {branch} branch")
            ports, cell = found[name]
            renamed = [{"vdd": supply, "vss": "0"}.get(net, nets.get(net, net)) for net in ports]
            lines.append(f"X{name}_{branch} {' '.join(renamed)} {cell}")
    lines += [".control", "op"]
    lines += [f"let {branch} = -i(vvdd_{branch})\nprint {branch}" for branch in BRANCHES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def branch_currents(text, corner, point, folder):
    """Supply current of each branch in A, from ngspice."""
    return simulate.run(branch_deck(text, corner, point), folder, expect=tuple(BRANCHES))


# power-down current and wake-up, from the equations

def off_currents(corner, folder):
    """Leakage per um of width at VGS 0 and |VDS| VDD of each swept device type and length, in A."""
    lines = [simulate.header(corner)]
    names = []
    for index, (kind, length) in enumerate(sweeps()):
        finger, fingers = GEOMETRY[length]
        sign = 1 if kind == "nmos" else -1
        lines.append(f"Vd{index} d{index} 0 {sign * VDD}")
        lines.append(f"X{index} d{index} 0 0 0 {DEVICES[kind]} w={finger * fingers:g}u l={length:g}u "
                     f"ng={fingers} m=1")
        names.append(f"off{index}")
    lines += [".control", "op"]
    lines += [f"let off{index} = abs(i(vd{index}))\nprint off{index}" for index in range(len(names))]
    lines += [".endc", ".end", ""]
    figures = simulate.run("\n".join(lines), folder, expect=names)
    return {(kind, length): figures[f"off{index}"] / (GEOMETRY[length][0] * GEOMETRY[length][1])
            for index, (kind, length) in enumerate(sweeps())}


def input_down(sizing, devices, leakage):
    """The input with pd high, where M1 as a diode through Rf carries the leakage of M2."""
    leak = leakage[("pmos", sizing.m2.length / 1000)] * sizing.m2.width_um()
    if leak <= devices.bias(sizing.m1, 0.0, 0.0).current:
        return 0.0
    return devices.vgs_for(sizing.m1, leak, low=0.0)


def power_down(sizing, devices, leakage):
    """Supply current with pd high, from every device held off across vdd and from M3."""
    def off(device, count=1):
        return leakage[(device.kind, device.length / 1000)] * device.width_um() * count

    logic_n = Device("nmos", sizing.logic_n, 2)
    logic_p = Device("pmos", sizing.logic_p, 2)
    units = sizing.pb_units * (1 + sizing.boost) + 1 + sizing.sink_units
    # M3 sits at the input's level with its drain at vdd, so it leaks far more than M1.
    sweep = devices.sweep(sizing.m3)
    above = sweep.at_vgs(input_down(sizing, devices, leakage))["id"] / sweep.at_vgs(0.0)["id"]
    return (off(sizing.enable) + off(sizing.m2) + off(sizing.m3) * above + off(sizing.unit, units)
            + 3 * off(logic_p) + off(logic_n))


@dataclass(frozen=True)
class Wake:
    """Hand estimates of the wake-up in s."""

    start: float
    reference: float
    slew: float
    settle: float
    window: float
    boost_window: float
    settle_after: float

    def wake(self):
        # The boost slews Cc and settles it with three diodes. When it ends, pb and the M2 gate
        # settle again through the closed wake switch with one diode, and the output is settled
        # three of those time constants later, before the window ends; the switch's opening then
        # leaves a step that stays inside the band.
        return self.start + max(self.slew + 5 * self.settle, self.boost_window + 3 * self.settle_after)


def wake(sizing, point, devices, kit, leakage):
    """Start-up of the reference node and its time constant, slew of Cc on the boost, its time
    constant, the boost's window, the time constant after it, and the one-shot window."""
    unit = sizing.unit
    rref = _reference_resistance(sizing, devices, kit)
    c_nb = _reference_capacitance(sizing, point)
    # charge, then small-signal settling
    start = rref * c_nb * math.log(VDD / (VDD - point.nb))
    diode_nb = point.devices["reference"]
    reference = c_nb / (diode_nb.gm + diode_nb.gds + 1 / rref)

    # Cc swing from power-down
    swing = (VDD - input_down(sizing, devices, leakage)) - (point.pb - point.n1)
    cc = kit.capacitance(sizing.cc)
    boost = devices.bias(_scaled(unit, sizing.pb_units * (1 + sizing.boost)), point.nb, point.pb).current
    slew = cc * swing / boost

    # switch halves with body effect
    switch = (devices.bias(sizing.wake_n, VDD - point.pb, 0.0, point.pb).gon
              + devices.bias(sizing.wake_p, point.pb, 0.0, VDD - point.pb).gon)
    diode = point.devices["diode"].gm
    # M1 is a diode at these rates, so the input follows the M2 gate back and Cc swings further.
    m1, m2 = point.devices["m1"], point.devices["m2"]
    follow = 1 + m2.gm / (m1.gm + m1.gds + m2.gds)
    gate = cc * follow + _gate_two(sizing, point, kit)
    settle = gate * (1 / switch + 1 / (diode * (1 + sizing.boost)))
    settle_after = gate * (1 / switch + 1 / diode)

    # one-shot discharge to the trip point
    logic_n = Device("nmos", sizing.logic_n, 2)
    logic_p = Device("pmos", sizing.logic_p, 2)

    def trip(volts):
        return devices.bias(logic_n, volts, VDD / 2).current - devices.bias(logic_p, VDD - volts, VDD / 2).current
    threshold = _solve(trip, 0.2, VDD - 0.2)
    timer = devices.bias(unit, point.nb, (VDD + threshold) / 2).current
    window = kit.capacitance(sizing.ct) * (VDD - threshold) / timer
    boost_window = kit.capacitance(sizing.ct_boost) * (VDD - threshold) / timer
    return Wake(start=start, reference=reference, slew=slew, settle=settle, window=window,
                boost_window=boost_window, settle_after=settle_after)


# the whole prediction

def agreement(predicted, measured, tolerance):
    """Relative error of a prediction, or SizingError when it is past the tolerance either way."""
    if not math.isfinite(predicted) or not math.isfinite(measured) or measured == 0:
        raise SizingError(f"cannot compare {predicted!r} with {measured!r}")
    error = (predicted - measured) / abs(measured)
    if abs(error) > tolerance:
        raise SizingError(f"prediction {predicted:.5g} is {error:+.1%} from {measured:.5g}, "
                          f"past {tolerance:.0%}")
    return error


@dataclass(frozen=True)
class Prediction:
    corner: str
    point: OperatingPoint
    gain: Gain
    bandwidth: float
    noise: float
    branches: dict
    power_down: float
    wake: Wake

    def zt_dbohm(self):
        return 20 * math.log10(self.gain.zt_ohm())

    def supply(self):
        return sum(self.branches.values())

    def power(self):
        return VDD * self.supply()


def predict(corner, folder, sizing=SIZING, table=TABLE, text=None, pdk_root=None):
    """Every predicted figure at one corner, with the runs in folder."""
    if corner not in CORNERS:
        raise SizingError(f"unknown corner '{corner}', known corners: {', '.join(CORNERS)}")
    swept = read_table(table) if isinstance(table, (str, Path)) else table
    kit = passives(corner, pdk_root)
    devices = Devices(corner, swept, diffusion_ends(pdk_root))
    point = operating_point(sizing, devices, kit)
    chain = response(sizing, point, devices, kit, CORNERS[corner][1])
    bandwidth = chain.bandwidth()
    folder = Path(folder)
    text = netlist(sizing) if text is None else text
    branches = branch_currents(text, corner, point, folder / f"{corner}_branches")
    leakage = off_currents(corner, folder / f"{corner}_off")
    return Prediction(corner=corner, point=point, gain=gain(sizing, point, kit), bandwidth=bandwidth,
                      noise=chain.noise(bandwidth), branches=branches,
                      power_down=power_down(sizing, devices, leakage),
                      wake=wake(sizing, point, devices, kit, leakage))


ROWS = (
    ("reference current", "uA", lambda p: p.point.reference * 1e6),
    ("bias branch", "uA", lambda p: p.point.bias * 1e6),
    ("input stage", "mA", lambda p: p.point.stage * 1e3),
    ("post-amplifier", "mA", lambda p: p.point.post * 1e3),
    ("follower", "mA", lambda p: p.point.follower * 1e3),
    ("supply, from the equations", "mA", lambda p: p.point.supply() * 1e3),
    ("supply, branches", "mA", lambda p: p.supply() * 1e3),
    ("n1", "V", lambda p: p.point.n1),
    ("n2", "V", lambda p: p.point.n2),
    ("out", "V", lambda p: p.point.out),
    ("loop gain A", "", lambda p: p.gain.loop_gain),
    ("input resistance", "ohm", lambda p: p.gain.input_resistance),
    ("transimpedance", "dBohm", Prediction.zt_dbohm),
    ("bandwidth", "GHz", lambda p: p.bandwidth / 1e9),
    ("noise", "uA", lambda p: p.noise * 1e6),
    ("power", "mW", lambda p: p.power() * 1e3),
    ("power-down current", "uA", lambda p: p.power_down * 1e6),
    ("start-up", "ns", lambda p: p.wake.start * 1e9),
    ("reference time constant", "ns", lambda p: p.wake.reference * 1e9),
    ("slew", "ns", lambda p: p.wake.slew * 1e9),
    ("wake time constant", "ns", lambda p: p.wake.settle * 1e9),
    ("boost window", "ns", lambda p: p.wake.boost_window * 1e9),
    ("time constant after the boost", "ns", lambda p: p.wake.settle_after * 1e9),
    ("one-shot window", "ns", lambda p: p.wake.window * 1e9),
    ("wake-up", "ns", lambda p: p.wake.wake() * 1e9),
)


def report(predictions):
    """A table of every row at every corner."""
    corners = [p.corner for p in predictions]
    lines = [f"{'':28}" + "".join(f"{corner:>10}" for corner in corners)]
    for label, unit, value in ROWS:
        name = f"{label} ({unit})" if unit else label
        lines.append(f"{name:28}" + "".join(f"{value(p):10.4g}" for p in predictions))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horizon_rx.sizing.predict",
                                     description="Print the sizing's predictions at every corner.")
    parser.add_argument("--folder", help="keep the ngspice runs in this folder")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="one corner; all when left out")
    arguments = parser.parse_args(argv)
    table = read_table(TABLE)
    text = netlist()
    with tempfile.TemporaryDirectory() as scratch:
        predictions = [predict(corner, arguments.folder or scratch, table=table, text=text)
                       for corner in arguments.corner or CORNERS]
    sys.stdout.write(report(predictions))
    return 0


if __name__ == "__main__":
    sys.exit(main())
