"""The receiver front-end's subcircuit and layout, both from the sizing's parameter set.

Each instance is one of the library's primitives. The netlist holds every
primitive's own subcircuit once, followed by the `tia` subcircuit that
instantiates them by name. The layout places the same instances in tiers,
draws in, n1, g2, n2 and out on fixed paths in and around the signal tier,
and routes the rest through the channels between the tiers (see floor.py).
"""

from ..layout import box as db_box
from ..primitives.cmim import CmimBank
from ..primitives.composite import Inverter, InverterPair, RingedDevice, Transistor
from ..primitives.mirror import CurrentMirror
from ..primitives.rppd import RppdArray
from ..sizing.tia import SIZING
from ..tech import METALS, snap
from . import floor as floor_module
from . import mesh
from ..primitives.mesh import top_vias
from .floor import GAP, RISER_WIDTH, STRAP_SPACE, SUPPLIES, TOP_WIDTH, Floor, Placed

PORTS = ("in", "out", "pd", "vdd", "vss")

PRIMITIVES = {
    "mos": RingedDevice,
    "transistor": Transistor,
    "mirror": CurrentMirror,
    "inverter": Inverter,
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


# layout

# tiers bottom up, each instance with its mirror about the x axis; the signal tier is aligned on n1 and n2.
# The block is as wide as the bottom tier, so the switches and logic of the one-shots and the boost
# fill the upper tiers out to that width, beyond the devices of each tier's own path
TIERS = (
    (("rb", True), ("wake_n", False), ("wake_p", True), ("cs", False), ("rs", True), ("ct", False),
     ("ct_boost", False)),
    (("cc", False), ("rf", True), ("input", False), ("m3", False), ("rl", False), ("m4", True), ("gd_off", False),
     ("precharge", False), ("timer_boost", False), ("precharge_boost", False)),
    (("nb_off", False), ("rref", False), ("enable", False), ("sink", True), ("inv_pd", False), ("inv_wk", False),
     ("inv_bk", False)),
    (("pb_sink", False), ("diode", False), ("pb_off", False), ("boost_sink", False), ("boost_diode", False),
     ("timer", False), ("gb_on", False), ("gb_off", False), ("gd_on_n", False), ("gd_on_p", False)),
)
SIGNAL_TIER = 1
# every pin of the bottom tier leaves upward, so the block has no channel below it
UPWARD_TIER = 0
# Rs sits under M3's source rail, its s3 end at the top of its tier, and the
# sink's output bar over M4's source, each overlapping by at least
# ANCHOR_OVERLAP, so the DC paths of s3 and out are straight straps across the
# channel between them
ANCHORS = {"rs": ("m3", "s", "a"), "sink": ("m4", "s", "out")}
ANCHOR_OVERLAP = 2000
# Cs's top plate reaches this far right of M1's gate pad, where in ends, so the
# s3 sheet lands on the plate without crossing in
PLATE_PAST_IN = ("cs", "top", "input", "gn", 1000)
# Rb and the wake switches sit at the top of their tier too, so that their g2 pins
# reach Cc's bottom plate on short taps
TOP_ALIGNED = {"rs", "rb", "wake_n", "wake_p"}
# pins on fixed paths: the signal nets stay short, and in and n1 on Metal1 and Metal2
FIXED_PATHS = {("cc", "top"), ("cc", "bot"), ("input", "gn"), ("input", "gp"), ("input", "y"), ("rf", "a"),
               ("rf", "b"), ("m3", "g"), ("m3", "d"), ("rl", "b"), ("m4", "g"), ("m4", "s"), ("m3", "s"), ("rs", "a"),
               ("cs", "top"), ("sink", "out"), ("rb", "b"), ("wake_n", "s"), ("wake_p", "s")}
# g2's pins in the tier below Cc, each joined straight up to Cc's bottom plate on the layer
# given. The wake switches face down, so that their gates and drains leave upward. Their
# taps cross them on Metal4 from the left end of the source bar, away from those exits,
# because a tap over an exit couples g2 to wk or wkb along the whole switch. On Metal5
# they would split the vss strap of the channel above
G2_TAPS = (("rb", "b", "Metal2"), ("wake_n", "s", "Metal4"), ("wake_p", "s", "Metal4"))
# the bias nets, whose channel tracks keep a row away from the one-shots' ramps and
# the switches' gate nets; the falling edge of wk beside nb dipped the sink's gate by
# 7 mV and lifted the output out of its band for a nanosecond
QUIET = {"nb", "pb", "r1"}
# the width of the Metal4 strap that joins M4's source to the sink's output bar, over
# twice the sink's current at the kit's limits and narrow for the supply straps it crosses
OUT_WIDTH = 1000
# from the tracks of the channel below M3 to its grown source rail
RAIL_DROP_SPACE = 300
# half the height of n2's piece from M3's drain bar to RL, which carries M3's current
N2_HALF = 300
# half the height of the Via2 array on M4's gate pad, whose own Metal2 holds no Via2
GATE_ARRAY_HALF = 200
# half the height of g2's Metal5 strap from Cc's bottom plate to M2's gate pad, and of
# the via array under it on the pad, which grows past the pad on Metal2 where nothing
# else runs, for more cuts at each level
G2_HALF = 400
G2_ARRAY_HALF = 600
# in's stack from TopMetal1 to its Metal2 sheet, this wide and this far right of Cc's
# bottom plate (g2)
IN_STACK_WIDTH = 3000
IN_STACK_CLEAR = 500


def _pin_after(cell, port, mirror):
    layer, shape = cell.drawing.pins[port]
    if mirror:
        shape = db_box(shape.left, -shape.top, shape.right, -shape.bottom)
    return layer, shape


def _signal_offsets(built):
    """y of each signal-tier instance's origin, so that n1 and n2 each run on one straight line."""
    def centre(name, port):
        mirror = dict(TIERS[SIGNAL_TIER])[name]
        return _pin_after(built[name][0], port, mirror)[1].center().y

    n1 = centre("input", "y")
    offsets = {"input": 0, "rf": n1 - centre("rf", "a"), "m3": n1 - centre("m3", "g")}
    n2 = offsets["m3"] + centre("m3", "d")
    offsets["rl"] = n2 - centre("rl", "b")
    offsets["m4"] = n2 - centre("m4", "g")
    input_bottom = built["input"][0].drawing.bbox().bottom
    for name, mirror in TIERS[SIGNAL_TIER]:
        if name not in offsets:
            offsets[name] = input_bottom - Placed(name, built[name][0], {}, SIGNAL_TIER, mirror).moved_bbox().bottom
    return offsets


def layout(tech, sizing=SIZING):
    """The front-end's Drawing and its Floor, from the same parameter set as its netlist."""
    built = {name: (cell, nets) for name, cell, nets in build(tech, sizing)}
    placed = {name for tier in TIERS for name, _ in tier}
    if placed != set(built):
        raise BlockError(f"the floorplan places {', '.join(sorted(placed ^ set(built)))} wrongly")
    heights = [0] + [2 * floor_module.STACK_MARGIN + 4000] * len(TIERS)
    # channel heights follow the tracks they hold, which depend a little on where the tiers end up
    for attempt in range(8):
        floor, needed = _draw(tech, built, heights)
        if needed == heights or (attempt >= 4 and all(need <= have for need, have in zip(needed, heights))):
            return floor.drawing, floor
        heights = needed if attempt < 4 else [max(need, have) for need, have in zip(needed, heights)]
    raise BlockError("the channels did not settle")


def _tier_x(built, tier, least=None):
    """x of each instance's origin in a tier, packed left to right, none left of its
    least origin in `least`."""
    found, x = {}, 0
    for name, mirror in tier:
        cell, _ = built[name]
        outline = Placed(name, cell, {}, 0, mirror).moved_bbox()
        found[name] = max(x - outline.left, (least or {}).get(name, x - outline.left))
        x = found[name] + outline.right + GAP
    return found


def _anchored_x(built):
    """x of every instance's origin, with each anchored instance's pin over its target's pin
    by ANCHOR_OVERLAP: the anchored instance moves right to reach the target, or the target
    moves right where the anchored one cannot move left."""
    mirrors = {name: flag for tier in TIERS for name, flag in tier}
    tier_of = {name: index for index, tier in enumerate(TIERS) for name, _ in tier}
    least = {}

    def pack():
        return {name: x for tier in TIERS for name, x in _tier_x(built, tier, least).items()}

    xs = pack()
    name, own, target, port, margin = PLATE_PAST_IN
    plate = _pin_after(built[name][0], own, mirrors[name])[1]
    end = _pin_after(built[target][0], port, mirrors[target])[1]
    short = xs[target] + end.center().x + margin - (xs[name] + plate.right)
    if short > 0:
        least[name] = xs[name] + short
        xs = pack()
    for name, (target, port, own) in ANCHORS.items():
        if tier_of[name] == tier_of[target]:
            raise BlockError(f"{name} is anchored to {target} in its own tier")
        span = _pin_after(built[target][0], port, mirrors[target])[1]
        pin = _pin_after(built[name][0], own, mirrors[name])[1]
        if span.width() < ANCHOR_OVERLAP or pin.width() < ANCHOR_OVERLAP:
            raise BlockError(f"the pins that anchor {name} to {target} are narrower than {ANCHOR_OVERLAP} nm")
        too_far = xs[name] + pin.left - (xs[target] + span.right - ANCHOR_OVERLAP)
        if too_far > 0:
            least[target] = xs[target] + too_far
            xs = pack()
        least[name] = max(xs[name], xs[target] + span.left + ANCHOR_OVERLAP - pin.right)
        xs = pack()
    return xs


def _draw(tech, built, heights):
    floor = Floor(tech)
    floor.quiet = QUIET
    offsets = _signal_offsets(built)
    origins = _anchored_x(built)
    items, tiers, y = {}, [], 0
    channels = {}
    for index, tier in enumerate(TIERS):
        channel_bottom = y
        y += heights[index]
        channels[index] = (channel_bottom, y)
        row = []
        for name, mirror in tier:
            cell, nets = built[name]
            item = Placed(name, cell, nets, index, mirror)
            outline = item.moved_bbox()
            dy = offsets.get(name, 0) if index == SIGNAL_TIER else 0
            item.x, item.y = origins[name], dy - outline.bottom if index != SIGNAL_TIER else dy
            row.append(item)
        bottom = min(item.y + item.moved_bbox().bottom for item in row)
        for item in row:
            item.y += y - bottom
        top = max(item.y + item.moved_bbox().top for item in row if item.name not in TOP_ALIGNED)
        for item in row:
            if item.name in TOP_ALIGNED:
                item.y = top - item.moved_bbox().top
            floor.place(item)
            items[item.name] = item
        y = max(item.bbox().top for item in row)
        tiers.append(row)
    channels[len(TIERS)] = (y, y + heights[-1])
    right = max(item.bbox().right for item in items.values())
    # the supply tracks end under the spines at the right edge
    spine = right + STRAP_SPACE + mesh.SPINE_WIDTH // 2
    track_end = {"vss": spine, "vdd": spine}
    channels["width"] = right
    floor.channels = channels
    margins = floor.margins(items.values(), len(TIERS), FIXED_PATHS)
    for channel in range(len(TIERS) + 1):
        bottom, top = channels[channel]
        floor.zones[channel] = (bottom + margins[channel][0], top - margins[channel][1])

    _fixed_paths(floor, items)
    for row in tiers:
        for left, right_item in zip(row, row[1:]):
            floor.bridge(left, right_item)
    # the rails' straps go in before the exits and risers, which then keep out of their way
    floor.rail_straps = mesh.rail_straps(floor)

    # signals, then supplies; a ring bridged to its neighbours needs no exit of its own
    for supply in (False, True):
        for row in tiers:
            for item in row:
                for port, net in item.nets.items():
                    if (item.name, port) in FIXED_PATHS or (net in SUPPLIES) != supply or port == "vss":
                        continue
                    if mesh.stacked(floor, item, port):
                        # a rail that reaches the mesh on via arrays needs no channel exit
                        continue
                    floor.exit(item, port, up=True if item.tier == UPWARD_TIER else None)
    for row in tiers:
        for item in row:
            if not mesh.stacked(floor, item, "vss"):
                floor.exit(item, "vss", up=True if item.tier == UPWARD_TIER else None, optional=True)

    risers = floor.risers(channels)
    needed = []
    for channel in range(len(TIERS) + 1):
        rows, height = floor.pack(channel, risers, track_end)
        if channel == UPWARD_TIER:
            if rows:
                raise BlockError(f"channel {channel} below the bottom tier holds tracks")
            needed.append(0)
            continue
        needed.append(height + sum(margins[channel]))
        low = floor.zones[channel][0]
        for centre, width, members in rows:
            for net, x0, x1 in members:
                floor.tracks[(channel, net)] = (low + centre, width, x0, x1)
    _draw_tracks(floor, risers)
    left = -mesh.SPINE_WIDTH - STRAP_SPACE
    right = spine + mesh.SPINE_WIDTH // 2
    straps = mesh.draw(floor, floor.rail_straps, left, right, channels[0][0], channels[len(TIERS)][1])
    _returns(floor, items, straps)
    _draw_pins(floor, items, track_end, channels)
    return floor, needed


def _fixed_paths(floor, items):
    cc, inv, rf, m3, rl, m4 = (items[name] for name in ("cc", "input", "rf", "m3", "rl", "m4"))

    # in: Cc's top plate over to a via array beside the bank, down to one Metal2 sheet that
    # runs under Rf's in end into M1's gate pad
    plate = cc.pin("top")[1]
    gate = inv.pin("gn")[1]
    end = rf.pin("b")[1]
    head = rf.pin("a")[1]
    metal5 = _extent(cc, "Metal5")
    x_stack = snap(metal5.right + IN_STACK_CLEAR)
    bottom = min(end.bottom, gate.bottom)
    # the sheet keeps Metal2's space below the array on Rf's n1 end
    top = head.bottom - floor_module.SPACES["Metal2"]
    if not bottom < gate.bottom < top:
        raise BlockError(f"in's sheet from {bottom} to {top} nm misses M1's gate pad at {gate}")
    stack = db_box(x_stack, bottom, x_stack + IN_STACK_WIDTH, top)
    floor.add("TopMetal1", plate.right - 200, stack.bottom, stack.right, stack.top, "in")
    floor.array("Metal2", "TopMetal1", stack, "in")
    floor.add("Metal2", stack.left, bottom, gate.right, top, "in")
    floor.array("Metal1", "Metal2", end, "in")

    # g2: Cc's bottom plate on Metal5 straight over Rf to M2's gate pad
    gate_p = inv.pin("gp")[1]
    y_g2 = gate_p.center().y
    floor.add("Metal5", metal5.right - 200, y_g2 - G2_HALF, gate_p.right, y_g2 + G2_HALF, "g2")
    floor.array("Metal2", "Metal5", db_box(gate_p.left, y_g2 - G2_ARRAY_HALF, gate_p.right, y_g2 + G2_ARRAY_HALF),
                "g2")

    # n1: Rf's other end between the gate pads to the pair's output bar, and from the
    # bar as tall as the bar over M3's whole gate pad
    output = inv.pin("y")[1]
    y_n1 = output.center().y
    pad = m3.pin("g")[1]
    floor.array("Metal1", "Metal2", head, "n1")
    floor.add("Metal2", head.left, y_n1 - 100, output.left, y_n1 + 100, "n1")
    floor.add("Metal2", output.left, output.bottom, pad.right, output.top, "n1")

    # n2: M3's drain bar on Metal3 over RL's end to M4's gate, as wide as the piece
    # that carries M3's current to RL
    drain = m3.pin("d")[1]
    y_n2 = drain.center().y
    pad4 = m4.pin("g")[1]
    end = rl.pin("b")[1]
    floor.add("Metal3", drain.left, y_n2 - N2_HALF, pad4.right, y_n2 + N2_HALF, "n2")
    floor.array("Metal1", "Metal3", end, "n2")
    floor.array("Metal2", "Metal3", db_box(pad4.left, y_n2 - GATE_ARRAY_HALF, pad4.right, y_n2 + GATE_ARRAY_HALF), "n2")

    _dc_paths(floor, items)
    _g2_taps(floor, items)

    floor.forbidden.append((x_stack - 1000, pad.right + 500))
    y_pin = stack.center().y
    floor.pin("in", "TopMetal1", db_box(plate.left, y_pin - TOP_WIDTH // 2, plate.left + TOP_WIDTH, y_pin + TOP_WIDTH // 2))


def _g2_taps(floor, items):
    """Rb's end and the wake switches' sources joined to Cc's bottom plate, each by a wire
    straight up across the channel and a via stack onto the plate's strip below the top
    plate, so that g2 takes no channel track."""
    strip = items["cc"].pin("bot")[1]
    y = snap(strip.center().y)
    for name, port, wire in G2_TAPS:
        layer, pin = items[name].pin(port)
        crossing = wire != "Metal2"
        x = snap(pin.left + 150) if crossing else snap(pin.center().x)
        if not strip.left + 500 <= x <= strip.right - 500:
            raise BlockError(f"{name}'s g2 pin at {pin} does not lie under Cc's bottom plate {strip}")
        if layer != wire:
            floor.via(layer, wire, x, pin.center().y, "g2", fit=_between(layer, wire))
        floor.add(wire, x - 100, pin.center().y, x + 100, y, "g2")
        if wire != "Metal5":
            floor.via(wire, "Metal5", x, y, "g2", fit=_between(wire, "Metal5"))


def _between(bottom, top):
    return METALS[METALS.index(bottom) + 1:METALS.index(top)]


def _dc_paths(floor, items):
    """The wiring that carries the post-amplifier's and the follower's DC current between
    instances: M3's source to Rs and Cs (s3), and M4's source to the sink (out)."""
    m3, rs, cs, m4, sink = (items[name] for name in ("m3", "rs", "cs", "m4", "sink"))

    # s3: M3's source rail up to TopMetal1 and across to Cs's top plate, and down on Metal4 to Rs
    rail = m3.pin("s")[1]
    # the rail grows down on Metal2 over M3's ring to the channel's tracks, so its via
    # arrays hold more than twice the cuts of the rail alone
    low = floor.zones[m3.tier][1] + RAIL_DROP_SPACE
    if low >= rail.bottom:
        raise BlockError(f"M3's source rail at {rail} has no room to grow down to {low} nm")
    rail = db_box(rail.left, low, rail.right, rail.top)
    floor.array("Metal2", "Metal5", rail, "s3")
    cap = top_vias(floor, rail, "s3")
    plate = cs.pin("top")[1]
    # the sheet reaches into the plate by TM1.a, so no part of it is narrower, and stays
    # right of in, which only the supply straps may cross
    overlap = floor.tech.metal_width("TopMetal1") + 100
    clear_of_in = max(shape.right for layer, shape, net in floor.drawn if net == "in" and layer == "Metal2") + 300
    left = max(min(cap.left, plate.right - overlap), clear_of_in)
    if left > plate.right - 200:
        raise BlockError(f"the s3 sheet cannot reach Cs's plate clear of in ({left} against {plate.right} nm)")
    floor.add("TopMetal1", left, plate.top - overlap, cap.right, cap.top, "s3")
    end = rs.pin("a")[1]
    floor.array("Metal1", "Metal4", end, "s3")
    x0, x1 = max(end.left, rail.left), min(end.right, rail.right)
    if x1 - x0 < ANCHOR_OVERLAP:
        raise BlockError(f"Rs's s3 end and M3's source rail overlap by {x1 - x0} nm, under {ANCHOR_OVERLAP} nm")
    # a plate over the whole of Rs's end up to the middle of the channel, so the current
    # spreads to every head's cuts, and the whole rail's width from there to M3
    middle = snap((floor.channels[rs.tier + 1][0] + floor.channels[rs.tier + 1][1]) // 2)
    floor.add("Metal4", end.left, end.bottom, end.right, middle, "s3")
    floor.add("Metal4", rail.left, min(middle, rail.bottom) - 1000, rail.right, rail.top, "s3")
    floor.forbidden.append((min(rail.left, end.left), max(rail.right, end.right)))

    # out: M4's source rail and the sink's output bar, joined on Metal4
    rail, bar = m4.pin("s")[1], sink.pin("out")[1]
    x0, x1 = max(rail.left, bar.left), min(rail.right, bar.right)
    if x1 - x0 < OUT_WIDTH:
        raise BlockError(f"M4's source and the sink's output overlap by {x1 - x0} nm, under {OUT_WIDTH} nm")
    middle = (x0 + x1) // 2
    x0 = snap(middle - OUT_WIDTH // 2, up=False)
    x1 = x0 + OUT_WIDTH
    floor.array("Metal2", "Metal4", db_box(x0, rail.bottom, x1, rail.top), "out")
    floor.array("Metal3", "Metal4", db_box(x0, bar.bottom, x1, bar.top), "out")
    floor.add("Metal4", x0, min(rail.bottom, bar.bottom), x1, max(rail.top, bar.top), "out")
    floor.forbidden.append((x0, x1))
    # the pin sits over M4's source, so the load hangs on no wiring of its own
    floor.pin("out", "Metal3", db_box(x0, rail.bottom, x1, rail.top))


def _returns(floor, items, straps):
    """Cs's lower plate and Rs's vss end joined on one Metal5 sheet to the vss strap of the
    channel above them, from which the vss pin's rail strap is one short jog away."""
    cs, rs = items["cs"], items["rs"]
    plate = _extent(cs, "Metal5")
    end = rs.pin("b")[1]
    if not any(shape == end for item, net, shape in floor.rail_straps if item is rs and net == "vss"):
        raise BlockError("Rs's vss end has no rail strap on Metal5 for its return")
    channel = cs.tier + 1
    left, right = min(plate.left, end.left), max(plate.right, end.right)
    above = [piece for piece in straps.get((channel, "vss"), []) if piece.left <= left and piece.right >= right]
    if not above:
        raise BlockError(f"no vss strap in channel {channel} spans Cs and Rs for their return")
    sheet = db_box(left, min(end.bottom, plate.top), right, above[0].bottom)
    own = (cs.pin("bot")[1], "Metal5")
    if not floor.clear("Metal5", sheet, "vss", floor_module.SPACES["Metal5"], cs.bbox(), own):
        raise BlockError(f"the return sheet of Cs and Rs at {sheet} is not clear on Metal5")
    floor.add("Metal5", sheet.left, sheet.bottom, sheet.right, sheet.top, "vss")


def _extent(item, layer):
    shapes = [shape for name, shape in item.drawing.rects if name == layer]
    if not shapes:
        raise BlockError(f"{item.name} draws nothing on {layer}")
    return db_box(min(s.left for s in shapes), min(s.bottom for s in shapes),
                  max(s.right for s in shapes), max(s.top for s in shapes))


def _draw_tracks(floor, risers):
    for (channel, net), (y, width, x0, x1) in floor.tracks.items():
        x0, x1 = min(x0, x1) - 145, max(x0, x1) + 145
        floor.add("Metal3", x0, y - width // 2, x1, y + width // 2, net)
    for found in floor.exits:
        y, width, _, _ = floor.tracks[(found.channel, found.net)]
        low, high = sorted((found.y, y))
        floor.add("Metal2", found.x - 100, low, found.x + 100, high, found.net)
        floor.via("Metal2", "Metal3", found.x, y, found.net)
    for net, x in risers.items():
        ys = [y for (channel, name), (y, *_rest) in floor.tracks.items() if name == net]
        floor.add("Metal4", x - RISER_WIDTH // 2, min(ys) - 150, x + RISER_WIDTH // 2, max(ys) + 150, net)
        for y in ys:
            floor.via("Metal3", "Metal4", x, y, net)


def _draw_pins(floor, items, track_end, channels):
    # the supply pins sit on the rail straps of the input stage, which draws most current
    for net in SUPPLIES:
        found = [shape for item, name, shape in floor.rail_straps if item.name == "input" and name == net]
        if not found:
            raise BlockError(f"the input stage has no {net} rail strap for the pin")
        floor.pin(net, "Metal5", max(found, key=lambda shape: shape.width()))
    found = [(key, value) for key, value in floor.tracks.items() if key[1] == "pd"]
    if not found:
        raise BlockError("the port pd has no track")
    (channel, _), (y, width, x0, x1) = found[0]
    x0 = min(x0, x1)
    floor.pin("pd", "Metal3", db_box(x0 - 145, y - width // 2, x0 + 145, y + width // 2))


def wires(floor):
    """Shapes of each net as plain data (layer and box in nm): those the block drew, under
    "routed", and the instances' pin shapes, under "pins"."""
    record = {}
    for layer, shape, net in floor.drawn:
        record.setdefault(net, {"routed": [], "pins": []})["routed"].append(
            [layer, shape.left, shape.bottom, shape.right, shape.top])
    for item in floor.placed:
        for port, (layer, shape) in item.drawing.pins.items():
            record.setdefault(item.nets[port], {"routed": [], "pins": []})["pins"].append(
                [layer, shape.left, shape.bottom, shape.right, shape.top, f"{item.name}.{port}"])
    return {net: {kind: sorted(items) for kind, items in value.items()} for net, value in sorted(record.items())}


def terminals(floor):
    """Where the DC current of every device enters the block's wiring, as plain data (nm):
    each MOS column beside a real finger, with the device's name in the netlist
    (instance.device), its terminal and net and the share of the device's fingers
    that the column serves, and each resistor's two pins."""
    found = []
    for item in floor.placed:
        cell = item.cell
        if hasattr(cell, "row_places"):
            for row, prefix, dx, dy in cell.row_places():
                for entry in row.terminals(prefix):
                    x0, y0, x1, y1 = entry["box"]
                    shape = db_box(x0 + dx, y0 + dy, x1 + dx, y1 + dy)
                    if item.mirror:
                        shape = db_box(shape.left, -shape.top, shape.right, -shape.bottom)
                    shape = shape.moved(item.x, item.y)
                    found.append({**entry, "device": f"{item.name}.{entry['device']}", "net": item.nets[entry["net"]],
                                  "box": [shape.left, shape.bottom, shape.right, shape.top]})
        elif isinstance(cell, RppdArray):
            for port in ("a", "b"):
                layer, shape = item.pin(port)
                found.append({"device": item.name, "terminal": port, "net": item.nets[port], "fingers": 1, "of": 1,
                              "layer": layer, "box": [shape.left, shape.bottom, shape.right, shape.top]})
    return found


def places(floor):
    """Where the block placed each instance, as plain data (nm): its cell, mirror and outline."""
    return {item.name: {"cell": item.cell.cell, "mirror": item.mirror, "tier": item.tier,
                        "box": [item.bbox().left, item.bbox().bottom, item.bbox().right, item.bbox().top]}
            for item in floor.placed}
