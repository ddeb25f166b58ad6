# Modulator layout

import itertools
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import sg13
from sg13 import PAD_HALF_WIDTH, snap

OUT = globals().get("out", "build/gds/modulator.gds")
FOLDER = os.path.dirname(OUT) or "."

# Channel tracks and columns: pitch, and distance of the first one from a cell
PITCH = 0.6
EDGE = 0.6
# Gap under row 1, which holds the VTH track
LOW_GAP = 1.6
# Tap via stacks (2 x 2): half sizes of their pads, and clearance to other wiring
STACK = (0.35, 0.31)
CLEARANCE = 0.3
# A label further than this from every side of its cell is an inner pin
EDGE_REACH = 2.0
# VSS bridges across the gaps between guard rings
BRIDGE = 1.0
BRIDGE_PITCH = 10.0
RAIL = 0.8
# Flip about the y axis, and a quarter turn clockwise
FLIP = (180, True)
QUARTER = (270, False)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# Rotation lines from the rotator to the OTA's left edge
SWITCHES = ["SWT", "SWTN", "SWP", "SWPN", "SWF", "SWFN"]
# IBIAS rises this far inside the OTA and the comparator
BIAS_INSET = 3.0


def fail(message):
    sg13.fail(f"modulator.py: {message}")


def dbu(value):
    return int(round(value / 0.001))


class Cell:
    """A drawn cell copied from its GDS, with its boundary and top-cell labels in its own coordinates."""

    def __init__(self, layout, name):
        path = os.path.join(FOLDER, f"{name}.gds")
        if not os.path.isfile(path):
            fail(f"{path} is missing, so {name} must be drawn first")
        source = pya.Layout()
        source.read(path)
        top = source.cell(name)
        if top is None:
            fail(f"{path} has no cell {name}")
        self.name = name
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(top)
        self.box = pya.DBox()
        self.labels = {}
        texts = {number: metal for metal, number in sg13.TEXT_LAYERS.items()}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if (info.layer, info.datatype) == sg13.LAYERS["prBoundary"]:
                for shape in top.shapes(index).each():
                    self.box += shape.dbbox()
            metal = texts.get((info.layer, info.datatype))
            if metal is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    text = shape.dtext
                    self.labels.setdefault(text.string, []).append((metal, pya.DPoint(text.x, text.y)))
        if self.box.empty():
            self.box = top.dbbox()

    def side(self, net):
        """The side of the cell nearest to a single label, or None for an inner pin."""
        points = [point for _, point in self.labels.get(net, [])]
        if len(points) != 1:
            fail(f"{self.name} has {len(points)} labels {net}, not one")
        return nearest_side(self.box, points[0])


def nearest_side(box, point):
    distances = {"left": point.x - box.left, "right": box.right - point.x,
                 "bottom": point.y - box.bottom, "top": box.top - point.y}
    side = min(distances, key=distances.get)
    return side if distances[side] <= EDGE_REACH else None


class Pin:
    def __init__(self, net, metal, point, side):
        self.net, self.metal, self.point, self.side = net, metal, point, side

    @property
    def x(self):
        return snap(self.point.x)

    @property
    def y(self):
        return snap(self.point.y)


class Block:
    """A placed cell: its lower left corner at x, y after the rotation and mirror."""

    def __init__(self, drawing, cell, x, y, orientation=(0, False)):
        turn = pya.DCplxTrans(1, orientation[0], orientation[1], 0, 0)
        moved = turn * cell.box
        self.trans = pya.DCplxTrans(snap(x - moved.left), snap(y - moved.bottom)) * turn
        self.cell = cell
        self.box = self.trans * cell.box
        drawing.top.insert(pya.DCellInstArray(cell.cell.cell_index(), self.trans))

    @property
    def left(self):
        return snap(self.box.left)

    @property
    def right(self):
        return snap(self.box.right)

    @property
    def bottom(self):
        return snap(self.box.bottom)

    @property
    def top(self):
        return snap(self.box.top)

    def pins(self, net):
        if net not in self.cell.labels:
            fail(f"{self.cell.name} has no label {net}")
        found = []
        for metal, local in self.cell.labels[net]:
            point = self.trans * local
            found.append(Pin(net, metal, point, nearest_side(self.box, point)))
        return found

    def pin(self, net, sides=None):
        found = self.pins(net)
        if len(found) != 1:
            fail(f"{self.cell.name} has {len(found)} labels {net}, not one")
        pin = found[0]
        if sides is not None and pin.side not in sides:
            where = pin.side or "inside the cell"
            fail(f"{self.cell.name} {net} is {where}, but only {sides} is routed")
        return pin

    def nearest(self, net, x, y):
        return min(self.pins(net), key=lambda pin: math.hypot(pin.point.x - x, pin.point.y - y))


# Wiring helpers

def wire(layer, a, b, width=None):
    half = (width or sg13.METAL_WIDTH[layer]) / 2
    drawing.box(layer, snap(min(a[0], b[0]) - half), snap(min(a[1], b[1]) - half),
                snap(max(a[0], b[0]) + half), snap(max(a[1], b[1]) + half))


def via(point, first, second):
    low, high = sorted((first, second), key=METALS.index)
    drawing.via(snap(point[0]), snap(point[1]), low, high)


def route(points, layers=None, start=None, end=None):
    """Wires through the points, horizontal runs in Metal3 and vertical runs in Metal4 unless layers
    says otherwise, with a via wherever the layer changes, and at the ends from start and to end."""
    points = [(snap(x), snap(y)) for x, y in points]
    segments = list(zip(points, points[1:]))
    if layers is None:
        layers = ["Metal3" if a[1] == b[1] else "Metal4" for a, b in segments]
    for (a, b), layer in zip(segments, layers):
        wire(layer, a, b)
    for index in range(1, len(segments)):
        if layers[index] != layers[index - 1]:
            via(points[index], layers[index - 1], layers[index])
    if start is not None and start != layers[0]:
        via(points[0], start, layers[0])
    if end is not None and end != layers[-1]:
        via(points[-1], layers[-1], end)


def layer_region(layer):
    return pya.Region(drawing.top.begin_shapes_rec(drawing.layout.layer(*sg13.LAYERS[layer])))


def net_shape(pin):
    """The merged Metal1 of the net under a label."""
    probe = pya.Region(pya.Box(dbu(pin.point.x) - 1, dbu(pin.point.y) - 1, dbu(pin.point.x) + 1, dbu(pin.point.y) + 1))
    shape = layer_region(pin.metal).merged().interacting(probe)
    if shape.is_empty():
        fail(f"no {pin.metal} under the label {pin.net}")
    return shape


def closest(region, x, y):
    """The point of the region nearest to (x, y), in um."""
    target = pya.Point(dbu(x), dbu(y))
    best, distance = None, math.inf
    for polygon in region.each():
        if polygon.inside(target):
            return x, y
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            length = dx * dx + dy * dy
            t = 0 if length == 0 else max(0.0, min(1.0, ((target.x - edge.p1.x) * dx + (target.y - edge.p1.y) * dy) / length))
            px, py = edge.p1.x + t * dx, edge.p1.y + t * dy
            gap = math.hypot(px - target.x, py - target.y)
            if gap < distance:
                best, distance = (px * 0.001, py * 0.001), gap
    return best


def tap_stack(pin, x, y, top, riser=None):
    """A 2 x 2 via stack from the tap under a label up to top, where it clears the other wiring, nearest to (x, y).

    With riser, the stack must also see a clear Metal4 run up or down to that y.
    """
    margin = 0.01
    allowed = net_shape(pin).sized(-dbu(STACK[0] + margin), -dbu(STACK[1] + margin))
    layers = METALS[1:METALS.index(top) + 1]
    for layer in layers:
        allowed -= layer_region(layer).sized(dbu(STACK[0] + CLEARANCE), dbu(STACK[1] + CLEARANCE))
    if riser is None:
        point = closest(allowed, x, y)
    else:
        # Take the nearest candidate whose run to the riser's end clears the other Metal4
        obstacles = layer_region("Metal4").sized(dbu(CLEARANCE + 0.1))
        point = None
        for candidate in sorted(spots(allowed), key=lambda spot: math.hypot(spot[0] - x, spot[1] - y)):
            line = pya.Region(pya.Box(dbu(candidate[0]) - 100, dbu(min(candidate[1], riser)),
                                      dbu(candidate[0]) + 100, dbu(max(candidate[1], riser))))
            if (line & obstacles).is_empty():
                point = candidate
                break
    if point is None:
        fail(f"no room for a via stack on the {pin.net} tap near ({x:.2f}, {y:.2f})")
    point = (snap(point[0]), snap(point[1]))
    drawing.via(*point, "Metal1", top, columns=2, rows=2)
    return point


CUTS = {"Metal1": (19, 0), "Metal2": (29, 0), "Metal3": (49, 0)}


def net_metal(pin, layer):
    """The shapes of layer that the net under a label reaches upwards through vias."""
    shapes, metal = net_shape(pin), pin.metal
    while metal != layer:
        cuts = pya.Region(drawing.top.begin_shapes_rec(drawing.layout.layer(*CUTS[metal]))) & shapes
        metal = METALS[METALS.index(metal) + 1]
        shapes = layer_region(metal).merged().interacting(cuts)
    return shapes


def track_via(pin, x, y):
    """A Via3 on the net's Metal3 where its pad clears the other Metal3 and Metal4, nearest to (x, y)."""
    own = net_metal(pin, "Metal3")
    others = (layer_region("Metal3") - own).merged()
    blocked = layer_region("Metal4")
    best = None
    for polygon in own.each():
        box = polygon.bbox().to_dtype(0.001)
        vertical = box.height() > box.width()
        count = int((box.height() if vertical else box.width()) / 0.05)
        for index in range(count + 1):
            along = (box.bottom if vertical else box.left) + index * 0.05
            point = (snap(box.center().x), snap(along)) if vertical else (snap(along), snap(box.center().y))
            pad = pya.Box(dbu(point[0] - PAD_HALF_WIDTH), dbu(point[1] - sg13.PAD_HALF_HEIGHT),
                          dbu(point[0] + PAD_HALF_WIDTH), dbu(point[1] + sg13.PAD_HALF_HEIGHT))
            if not polygon.inside(pya.Point(dbu(point[0]), dbu(point[1]))):
                continue
            if not (others & pya.Region(pad).sized(dbu(sg13.METAL_SPACE))).is_empty():
                continue
            if not (blocked & pya.Region(pad).sized(dbu(CLEARANCE))).is_empty():
                continue
            distance = math.hypot(point[0] - x, point[1] - y)
            if best is None or distance < best[0]:
                best = (distance, point)
    if best is None:
        fail(f"no room for a Via3 on the {pin.net} track")
    via(best[1], "Metal3", "Metal4")
    return best[1]


def spots(region):
    """Candidate centres in a region: vertices and box centres of its polygons."""
    found = []
    for polygon in region.each():
        box = polygon.bbox()
        centre = box.center()
        if polygon.inside(centre):
            found.append((centre.x * 0.001, centre.y * 0.001))
        found += [(point.x * 0.001, point.y * 0.001) for point in polygon.each_point_hull()]
    return found


def rise(pin, net):
    """Brings a comparator pin up to its channel track, beside the cell or straight over it.

    Returns the x at which the track starts.
    """
    if pin.side in ("left", "right"):
        route([(pin.x, pin.y), (columns[pin.net], pin.y), (columns[pin.net], tracks[net])])
        return columns[pin.net]
    route([(pin.x, pin.y), (pin.x, tracks[net])], start="Metal3")
    return pin.x


def bridges(first, second):
    """Metal1 straps between the facing guard rings of two blocks."""
    if first.top <= second.bottom or second.top <= first.bottom:
        low, high = sorted((first, second), key=lambda block: block.bottom)
        span = (max(first.left, second.left) + 2, min(first.right, second.right) - 2)
        y1, y2 = low.top - 0.5, high.bottom + 0.5
        horizontal = False
    else:
        left, right = sorted((first, second), key=lambda block: block.left)
        span = (max(first.bottom, second.bottom) + 2, min(first.top, second.top) - 2)
        x1, x2 = left.right - 0.5, right.left + 0.5
        horizontal = True
    if span[1] < span[0]:
        return 0
    count = int((span[1] - span[0]) / BRIDGE_PITCH) + 1
    step = (span[1] - span[0]) / max(count - 1, 1)
    for index in range(count):
        along = snap(span[0] + index * step if count > 1 else (span[0] + span[1]) / 2)
        if horizontal:
            drawing.box("Metal1", x1, along - BRIDGE / 2, x2, along + BRIDGE / 2)
        else:
            drawing.box("Metal1", along - BRIDGE / 2, y1, along + BRIDGE / 2, y2)
    return count


def runs(net, x):
    """The Metal3 runs (y, left, right) of a rotation line that jogs at column x."""
    source, target = sources[net], targets[net]
    if source.y == target.y:
        return [(source.y, source.x, target.x)]
    return [(source.y, source.x, x), (target.y, x, target.x)]


def apart(first, second):
    (y1, left1, right1), (y2, left2, right2) = first, second
    reach = 2 * PAD_HALF_WIDTH + sg13.METAL_SPACE
    return (abs(y1 - y2) >= sg13.METAL_WIDTH["Metal3"] + sg13.METAL_SPACE - 1e-6
            or left1 >= right2 + reach or left2 >= right1 + reach)


def closeness(order):
    """Jog lengths weighted by nearness to the OTA, so that the longest jogs take the columns furthest from IBIAS."""
    return sum(abs(sources[net].y - targets[net].y) * (x - switch_columns[0]) for net, x in zip(SWITCHES, order))


drawing = sg13.Drawing("modulator")
names = ("ota", "comparator", "cmem", "srlatch", "dff", "tgate", "rotator")
cells = {name: Cell(drawing.layout, name) for name in names}
for name, cell in cells.items():
    print(f"modulator.py: read {name}, {cell.box.width():.2f} x {cell.box.height():.2f} um")

# Give each comparator output on a side a column there, and the inputs and the clock theirs beside the capacitor
comparator_cell = cells["comparator"]
sides = {net: comparator_cell.side(net) for net in ("OUTP", "OUTN")}
for net, side in sides.items():
    if side == "bottom":
        fail(f"comparator {net} is on the bottom side, where no channel is drawn")
beside = ["INN", "CLK"] + [net for net in ("OUTN", "OUTP") if sides[net] == "right"]
outside = [net for net in ("OUTN", "OUTP") if sides[net] == "left"]
print(f"modulator.py: comparator columns for {', '.join(beside + outside)}")

# Leave the left side to the rotator, and place the OTA past a column for each rotation line
rotator_cell = cells["rotator"]
switch_columns = [snap(rotator_cell.box.width() + EDGE + index * PITCH) for index in range(len(SWITCHES))]
ota = Block(drawing, cells["ota"], snap(switch_columns[-1] + EDGE), 0)

# Place the comparator above the OTA, moved right for columns on its left
row_y = snap(ota.top + LOW_GAP)
edge_x = snap(ota.left + PAD_HALF_WIDTH)
columns = {net: snap(edge_x + (index + 1) * PITCH) for index, net in enumerate(outside)}
comparator_x = snap(max(columns.values()) + EDGE) if outside else ota.left
comparator = Block(drawing, comparator_cell, comparator_x, row_y)
columns.update({net: snap(comparator.right + EDGE + index * PITCH) for index, net in enumerate(beside)})
outputs = {net: comparator.pin(net) for net in ("OUTP", "OUTN")}

# Place the capacitor beside the comparator, flush with the OTA's right edge where it fits
beside_gap = snap(2 * EDGE + (len(beside) - 1) * PITCH)
cmem = Block(drawing, cells["cmem"], max(ota.right - cells["cmem"].box.width(), comparator.right + beside_gap), row_y)

# Stack the channel above row 1: VMEM lowest, then the comparator's nets
channel = ["VMEM", "CLK", "DECN", "DECP"]
channel_y = snap(max(comparator.top, cmem.top) + EDGE)
tracks = {net: snap(channel_y + index * PITCH) for index, net in enumerate(channel)}
logic_y = snap(tracks[channel[-1]] + EDGE)

# Place the logic row over the OTA: SR latch flipped so that SN and Q face the flip-flop, reset switch turned
column_p = snap(ota.left + EDGE)
srlatch = Block(drawing, cells["srlatch"], column_p + EDGE, logic_y, FLIP)
logic_columns = {net: snap(srlatch.right + EDGE + index * PITCH) for index, net in enumerate(["DECN", "FIRE", "CLK", "RSTN"])}
dff = Block(drawing, cells["dff"], logic_columns["RSTN"] + EDGE, logic_y)
logic_columns.update({net: snap(dff.right + EDGE + index * PITCH) for index, net in enumerate(["SPIKE", "SPIKEN"])})
tgate = Block(drawing, cells["tgate"], logic_columns["SPIKEN"] + EDGE, logic_y, QUARTER)
logic_top = max(srlatch.top, dff.top, tgate.top)
upper = {"SPIKEN": snap(logic_top + EDGE), "RSTN": snap(logic_top + EDGE + PITCH)}
top = snap(upper["RSTN"] + EDGE + 0.4)
right = max(ota.right, cmem.right, tgate.right)

# Raise the rotator to where its outputs line up best with the OTA's inputs, but keep it under the channel
offsets = sorted(ota.pin(net, ["left"]).y - (point.y - rotator_cell.box.bottom)
                 for net in SWITCHES for _, point in rotator_cell.labels[net])
ceiling = snap(channel_y - EDGE - rotator_cell.box.height())
if ceiling < 0:
    fail(f"the rotator, {rotator_cell.box.height():.2f} um tall, does not fit under the channel at {channel_y:.2f} um")
lift = min(max(offsets[len(offsets) // 2], 0), ceiling)
rotator = Block(drawing, rotator_cell, 0, snap(lift))
for name, block in (("rotator", rotator), ("ota", ota), ("comparator", comparator), ("cmem", cmem),
                    ("srlatch", srlatch), ("dff", dff), ("tgate", tgate)):
    print(f"modulator.py: {name} at ({block.left:.2f}, {block.bottom:.2f}) to ({block.right:.2f}, {block.top:.2f})")
print(f"modulator.py: placed the cells in {right:.2f} x {top:.2f} um")

# Route IBIAS up inside the OTA's and the comparator's left sides to keep it away from the rotation lines
ibias = ota.pin("IBIAS", ["left"])
nbias = comparator.pin("NBIAS", ["left"])
bias_x = snap(ota.left + BIAS_INSET)
for pin in (ibias, nbias):
    pad = pya.Box(dbu(bias_x - PAD_HALF_WIDTH), dbu(pin.y - sg13.PAD_HALF_HEIGHT),
                  dbu(bias_x + PAD_HALF_WIDTH), dbu(pin.y + sg13.PAD_HALF_HEIGHT))
    if not (pya.Region(pad) - net_shape(pin)).is_empty():
        fail(f"the {pin.net} track ends before {BIAS_INSET} um into its cell, where IBIAS rises")
route([(bias_x, ibias.y), (bias_x, nbias.y)], ["Metal4"], start="Metal3", end="Metal3")

# Route VMEM from the OTA output to the capacitor's lower right corner
vout = ota.pin("VOUT", ["right"])
corner = cmem.nearest("VMEM", cmem.right, cmem.bottom)
riser = max(snap(ota.right - PAD_HALF_WIDTH), corner.x)
points = [(riser, vout.y)] if riser == snap(ota.right - PAD_HALF_WIDTH) else [(vout.x, vout.y), (riser, vout.y)]
route(points + [(riser, corner.y), (corner.x, corner.y)], start="Metal3")

# Route VMEM from the lower left corner to the comparator input
inp = comparator.pin("INP", ["right"])
corner = cmem.nearest("VMEM", cmem.left, cmem.bottom)
route([(inp.x, inp.y), (corner.x, inp.y), (corner.x, corner.y)], ["Metal3", "Metal3"])

# Route VMEM from the upper left corner to the reset switch
switch = tgate.pin("VMEM", ["bottom"])
corner = cmem.nearest("VMEM", cmem.left, cmem.top)
route([(switch.x, switch.y), (switch.x, tracks["VMEM"]), (corner.x, tracks["VMEM"]), (corner.x, corner.y)],
      ["Metal3", "Metal3", "Metal3"])

# Route VTH under the capacitor to the right edge
inn = comparator.pin("INN", ["right"])
low_track = snap(ota.top + LOW_GAP / 2)
route([(inn.x, inn.y), (columns["INN"], inn.y), (columns["INN"], low_track), (right - 0.1, low_track)])
drawing.label("VTH", snap(right - 0.3), low_track, "Metal3")

# Route the clock and the comparator's outputs up to the channel and on to the logic
clock = comparator.pin("CLK", ["right"])
start = rise(clock, "CLK")
route([(start, tracks["CLK"]), (logic_columns["CLK"], tracks["CLK"]), (logic_columns["CLK"], top - 0.1)], start="Metal4")
dff_clock = dff.pin("CLK", ["left"])
route([(logic_columns["CLK"], dff_clock.y), (dff_clock.x, dff_clock.y)], start="Metal4")
drawing.label("CLK", logic_columns["CLK"], snap(top - 0.1), "Metal4")

sn = srlatch.pin("SN", ["right"])
start = rise(outputs["OUTN"], "DECN")
route([(start, tracks["DECN"]), (logic_columns["DECN"], tracks["DECN"]), (logic_columns["DECN"], sn.y), (sn.x, sn.y)], start="Metal4")

rn = srlatch.pin("RN", ["left"])
start = rise(outputs["OUTP"], "DECP")
route([(start, tracks["DECP"]), (column_p, tracks["DECP"]), (column_p, rn.y), (rn.x, rn.y)], start="Metal4")
print("modulator.py: routed VMEM, IBIAS, VTH, CLK and the decisions")

# Route the latch output to the flip-flop
q = srlatch.pin("Q", ["right"])
d = dff.pin("D", ["left"])
route([(q.x, q.y), (logic_columns["FIRE"], q.y), (logic_columns["FIRE"], d.y), (d.x, d.y)])

# Route RSTN from the top edge to the flip-flop's clear and the switch
clear = dff.pin("CLRN", ["left"])
route([(clear.x, clear.y), (logic_columns["RSTN"], clear.y), (logic_columns["RSTN"], top - 0.1)])
reset = tgate.pin("RSTN", ["top"])
route([(logic_columns["RSTN"], upper["RSTN"]), (reset.x, upper["RSTN"]), (reset.x, reset.y)],
      ["Metal3", "Metal3"], start="Metal4")
drawing.label("RSTN", logic_columns["RSTN"], snap(top - 0.1), "Metal4")

# Route SPIKE to the top edge and SPIKEN to the switch
spike = dff.pin("Q", ["right"])
route([(spike.x, spike.y), (logic_columns["SPIKE"], spike.y), (logic_columns["SPIKE"], top - 0.1)])
drawing.label("SPIKE", logic_columns["SPIKE"], snap(top - 0.1), "Metal4")
spiken = dff.pin("QN", ["right"])
enable = tgate.pin("SPIKEN", ["top"])
route([(spiken.x, spiken.y), (logic_columns["SPIKEN"], spiken.y), (logic_columns["SPIKEN"], upper["SPIKEN"]),
       (enable.x, upper["SPIKEN"]), (enable.x, enable.y)], ["Metal3", "Metal4", "Metal3", "Metal3"])
print("modulator.py: routed the reset logic")

# Take CLK along its channel track and RSTN along its track over the logic row, then down to the rotator
rotator_clock = rotator.pin("CLK", ["top"])
rotator_clear = rotator.pin("RSTN", ["top"])
route([(logic_columns["CLK"], tracks["CLK"]), (rotator_clock.x, tracks["CLK"]), (rotator_clock.x, rotator_clock.y)])
route([(logic_columns["RSTN"], upper["RSTN"]), (rotator_clear.x, upper["RSTN"]), (rotator_clear.x, rotator_clear.y)])

# Route the rotation lines to the OTA, each jog in its own column, in a column order that keeps the Metal3 runs apart
sources = {net: rotator.pin(net, ["right"]) for net in SWITCHES}
targets = {net: ota.pin(net, ["left"]) for net in SWITCHES}


orders = []
for order in itertools.permutations(switch_columns):
    planned = {net: runs(net, x) for net, x in zip(SWITCHES, order)}
    if all(apart(first, second) for one, other in itertools.combinations(SWITCHES, 2)
           for first in planned[one] for second in planned[other]):
        orders.append(order)
if not orders:
    fail("no order of the rotation line columns keeps their Metal3 runs apart")
order = min(orders, key=closeness)
for net, x in zip(SWITCHES, order):
    source, target = sources[net], targets[net]
    if source.y == target.y:
        route([(source.x, source.y), (target.x, target.y)])
    else:
        route([(source.x, source.y), (x, source.y), (x, target.y), (target.x, target.y)])
jogs = ", ".join(f"{net} {abs(sources[net].y - targets[net].y):.2f}" for net in SWITCHES)
print(f"modulator.py: routed CLK, RSTN and the rotation lines to the rotator, with jogs of {jogs} um")

# Take VRST from the switch's well net to the right edge, at its Metal3 track since its tap is too small for a stack
well = tgate.pin("VRST")
x, y = track_via(well, tgate.right, well.y)
route([(x, y), (right - 0.1, y)], ["Metal4"])
drawing.label("VRST", snap(right - 0.3), y, "Metal4")

# Join the VDDD taps to a rail along the top edge, the rotator's first so that the other stacks keep clear of it
rail_y = snap(top - RAIL / 2 - 0.1)
supply = rotator.pin("VDDD", ["top"])
route([(supply.x, supply.y), (supply.x, rail_y)], ["Metal4"], end="Metal5")
ends = [supply.x]
for block in (comparator, srlatch, dff, tgate):
    tap = block.pin("VDDD")
    box = net_shape(tap).bbox().to_dtype(0.001)
    x, y = tap_stack(tap, box.center().x, box.top, "Metal4", riser=rail_y)
    route([(x, y), (x, rail_y)], ["Metal4"], end="Metal5")
    ends.append(x)
drawing.box("Metal5", 0, rail_y - RAIL / 2, max(ends) + 0.5, rail_y + RAIL / 2)
drawing.label("VDDD", 0.3, rail_y, "Metal5")

# Join the OTA's well ring to a VDDA rail over its upper side, out to the left edge
tap = ota.pin("VDDA")
ring = net_shape(tap).bbox().to_dtype(0.001)
supply_y = snap(ring.top - 0.5)
ends = []
for index in range(int(ring.width() / BRIDGE_PITCH) + 1):
    x, y = tap_stack(tap, ring.left + 1 + index * BRIDGE_PITCH, supply_y, "Metal5")
    ends.append(x)
drawing.box("Metal5", 0, supply_y - RAIL / 2, max(ends) + 0.5, supply_y + RAIL / 2)
drawing.label("VDDA", 0.3, supply_y, "Metal5")
print("modulator.py: tied the VDDA and VDDD taps")

# Strap the guard rings together
straps = 0
for first, second in ((rotator, ota), (rotator, comparator), (ota, comparator), (ota, cmem), (comparator, cmem),
                      (comparator, srlatch), (comparator, dff), (cmem, dff), (cmem, tgate), (srlatch, dff), (dff, tgate)):
    straps += bridges(first, second)
print(f"modulator.py: strapped the guard rings at {straps} places")

# Label the ports that end on the OTA
for net, name in (("IBIAS", "IBIAS"), ("VINP", "VINP"), ("VINN", "VINN"), ("VOUT", "VMEM"), ("VSS", "VSS")):
    pin = ota.pin(net)
    drawing.label(name, pin.x, pin.y, pin.metal)

# Write the cell
drawing.box("prBoundary", 0, 0, right, top)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
drawing.save(OUT)
print(f"modulator.py: wrote {OUT}, {right:.2f} x {top:.2f} um, {right * top:.0f} um2")
