"""The supply mesh of a tiered block: rail straps before the channels are routed, the
straps, spines, jogs and taps after.

Every channel carries a vss strap on Metal5 over its Metal3 vss track and a
vdd strap on TopMetal1 over its vdd track, each joined to its track by via
arrays, and two spines at the block's sides join the straps of each net.
Every supply rail of a strapped device carries Metal3 to Metal5 over its
whole length on via arrays (a rail strap), and each rail strap reaches the
strap of its net in the nearer channel: on Metal5 for vss, on TopMetal1
through TopVia1 cuts for vdd. Because the two nets live on different top
layers, a rail reaches its strap without crossing the other net.
"""

from ..layout import box
from ..primitives.mesh import SPINE_WIDTH, STRAP_HEIGHT, top_vias  # noqa: F401
from ..primitives.via import fit_cuts
from ..tech import METALS
from .floor import SPACES, SUPPLIES, FloorError

# the layer that carries each net's straps, jogs and spines
STRAP_LAYER = {"vss": "Metal5", "vdd": "TopMetal1"}
# a rail strap shorter than this leaves no room for cuts and is not drawn
SHORTEST = 1000
# via arrays between a channel strap and its track, this long and this far apart
TAP_LENGTH, TAP_PITCH = 2000, 4000
# jogs from a rail strap to its channel strap, at most this wide, one at each end of a long rail
JOG_WIDTH = 3000


def stacked(floor, item, port):
    """Whether a pin of a placed instance is a supply rail that the mesh reaches on via arrays."""
    layer, shape = item.drawing.pins[port]
    if item.nets[port] not in SUPPLIES or layer not in ("Metal1", "Metal2", "Metal3"):
        return False
    via = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}[layer]
    columns, rows = fit_cuts(floor.tech, via, shape.width(), shape.height())
    return columns >= 1 and rows >= 2


def rails(floor):
    """(item, port, layer, box) of every supply pin of a placed instance that holds two rows of
    cuts: the wide rails of strapped devices, drain bars on a supply and the grown ends of
    resistors. Rings and narrow rails carry almost no current and leave by their exits."""
    return [(item, port, layer, shape) for item in floor.placed
            for port, (layer, shape) in item.drawing.pins.items() if stacked(floor, item, port)]


def clear_runs(floor, net, layers, x0, x1, y0, y1, step=100):
    """Maximal x runs inside [x0, x1] where a box from y0 to y1 is clear on every layer.

    The whole box is tried first, because a same-net wire that it would swallow
    stands too close to a narrow probe."""
    if all(floor.clear(layer, box(x0, y0, x1, y1), net, SPACES[layer]) for layer in layers):
        return [(x0, x1)]
    runs, start = [], None
    x = x0
    while x + step <= x1:
        ok = all(floor.clear(layer, box(x, y0, x + step, y1), net, SPACES[layer]) for layer in layers)
        if ok and start is None:
            start = x
        if not ok and start is not None:
            runs.append((start, x))
            start = None
        x += step
    if start is not None:
        runs.append((start, x))
    return runs


def rail_straps(floor):
    """Metal3 to Metal5 over every supply rail on via arrays, in runs clear of other nets.
    Returns [(item, net, Metal5 box)]."""
    straps = []
    for item, port, layer, rail in rails(floor):
        net, cuts = item.nets[port], floor.supply_cuts(item, port)
        above = METALS[METALS.index(layer) + 1:METALS.index("Metal5") + 1]
        runs = clear_runs(floor, net, above, rail.left, rail.right, rail.bottom, rail.top)
        for x0, x1 in runs:
            # keep clear of the neighbours the run stopped at
            x0, x1 = (x0 + 250 if x0 > rail.left else x0), (x1 - 250 if x1 < rail.right else x1)
            x0, x1 = x0 - x0 % 10, x1 - x1 % 10
            if x1 - x0 < SHORTEST:
                continue
            shape = box(x0, rail.bottom, x1, rail.top)
            floor.array(layer, "Metal5", shape, net, cuts=cuts)
            straps.append((item, net, shape))
    return straps


def channel_straps(floor, left, right):
    """The vss strap on Metal5 and the vdd strap on TopMetal1 of every channel, from spine to
    spine, split where something else holds the layer. Returns {(channel, net): [box]}."""
    found = {}
    for channel, (bottom, top) in sorted((key, value) for key, value in floor.channels.items() if key != "width"):
        if top <= bottom:
            continue
        low, high = floor.zones[channel]
        for net in SUPPLIES:
            layer = STRAP_LAYER[net]
            track = floor.tracks.get((channel, net))
            if track is not None:
                y = track[0]
            else:
                y = low + STRAP_HEIGHT // 2 if net == "vss" else high - STRAP_HEIGHT // 2
            # the vss strap grows away from the vdd track, so vdd's stacks pass it on Metal5
            y0, y1 = (y - STRAP_HEIGHT + 500, y + 500) if net == "vss" else (y - STRAP_HEIGHT // 2, y + STRAP_HEIGHT // 2)
            y0, y1 = y0 - y0 % 10, y1 - y1 % 10
            pieces = []
            for x0, x1 in clear_runs(floor, net, (layer,), left, right, y0, y1, step=200):
                x0, x1 = (x0 + 400 if x0 > left else x0), (x1 - 400 if x1 < right else x1)
                if x1 - x0 >= 2 * STRAP_HEIGHT:
                    pieces.append(floor.add(layer, x0, y0, x1, y1, net))
            found[(channel, net)] = pieces
    return found


def taps(floor, straps):
    """Via arrays from each channel strap down to its Metal3 track, wherever the layers
    between are clear, and none past the last instance, where the track ends under the spine."""
    count = 0
    last = floor.channels["width"]
    for (channel, net), pieces in straps.items():
        track = floor.tracks.get((channel, net))
        if track is None:
            continue
        y, width, x0, x1 = track
        x0, x1 = min(x0, x1) - 145, max(x0, x1) + 145
        between = ("Via3", "Metal4", "Via4") if net == "vss" else ("Via3", "Metal4", "Via4", "Metal5", "TopVia1")
        for piece in pieces:
            lo, hi = max(x0, piece.left), min(x1, piece.right, last)
            x = lo
            while x + TAP_LENGTH <= hi:
                shape = box(x, y - width // 2, x + TAP_LENGTH, y + width // 2)
                if all(floor.clear(layer, shape, net, SPACES[layer]) for layer in between):
                    floor.array("Metal3", "Metal5", shape, net)
                    if net == "vdd":
                        top_vias(floor, shape, net)
                    count += 1
                    x += TAP_PITCH
                else:
                    x += 200
    return count


def jogs(floor, rail_straps_, channel_straps_):
    """Each rail strap joined to its net's strap in the nearer channel: a Metal5 jog for vss,
    TopVia1 cuts and a TopMetal1 jog for vdd; one jog at each end of a long rail strap."""
    missing = []
    for item, net, shape in rail_straps_:
        outline = item.bbox()
        up = shape.center().y > outline.center().y
        if not channel_straps_.get((item.tier + 1 if up else item.tier, net)):
            # no strap on the nearer side, as below a bottom tier without a channel
            up = not up
        channel = item.tier + 1 if up else item.tier
        targets = channel_straps_.get((channel, net), [])
        layer = STRAP_LAYER[net]
        width = min(shape.width(), JOG_WIDTH)
        if net == "vdd":
            width = max(width, floor.tech.metal_width("TopMetal1"))
        if shape.width() >= 2 * JOG_WIDTH + 2000:
            spots = [shape.left, shape.right - width]
        else:
            spots = [shape.left + (shape.width() - width) // 2]
        done = 0
        for x in spots:
            x -= x % 10
            if x + width > shape.right:
                x = max(shape.left, shape.right - width) if width <= shape.width() else shape.center().x - width // 2
                x -= x % 10
            for target in targets:
                if target.left > x or target.right < x + width:
                    continue
                cuts = box(max(x, shape.left), shape.bottom, min(x + width, shape.right), shape.top)
                if net == "vdd":
                    reach = top_vias(floor, cuts, net, dry=True)
                    y_from = reach.bottom if up else reach.top
                else:
                    y_from = shape.bottom if up else shape.top
                y_to = target.top if not up else target.bottom
                jog = box(x, min(y_from, y_to), x + width, max(y_from, y_to))
                if floor.clear(layer, jog, net, SPACES[layer]):
                    if net == "vdd":
                        top_vias(floor, cuts, net)
                    floor.add(layer, jog.left, jog.bottom, jog.right, jog.top, net)
                    done += 1
                    break
        if not done:
            missing.append(f"{item.name} {net} rail at {shape}")
    return missing


def spines(floor, left, right, bottom, top):
    """Both nets' spines at the block's two sides, over the full height."""
    for x in (left, right - SPINE_WIDTH):
        for net in SUPPLIES:
            floor.add(STRAP_LAYER[net], x, bottom, x + SPINE_WIDTH, top, net)


def draw(floor, straps, left, right, bottom, top):
    """The mesh over the rail straps drawn before the channels were routed; raises
    FloorError where a rail strap cannot reach its channel strap. Returns the channel
    straps, {(channel, net): [box]}."""
    channel = channel_straps(floor, left, right)
    spines(floor, left, right, bottom, top)
    # jogs first, so the vdd taps' Metal5 pads keep out of the vss jogs' way
    missing = jogs(floor, straps, channel)
    if missing:
        raise FloorError("no clear jog to the mesh for: " + "; ".join(missing))
    taps(floor, channel)
    return channel
