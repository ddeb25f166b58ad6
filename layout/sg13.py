# SG13G2 drawing helpers

import math

import pya

LIBRARY = "SG13_dev"
GRID = 0.005

LAYERS = {
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 0),
}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2}
METAL_SPACE = 0.21

# MOS PCell outline for ng = 1, from its origin at the diffusion's lower left
DIFFUSION_END = 0.3
GATE_OFFSET = 0.34
TERMINAL_OFFSET = 0.15
GATE_EXTENSION = 0.18
BAR_WIDTH = 0.3

# via_stack pads around a single via
PAD_HALF_WIDTH = 0.145
PAD_HALF_HEIGHT = 0.1

# Tap contact array
TAP_PITCH = 0.34
TAP_MARGIN = 0.08
CONTACT = 0.16


def um(value):
    return f"{round(value, 4):g}u"


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 4)


def tap_length(length):
    """The next tap length at least this long whose contacts lie TAP_MARGIN from both ends.

    Tap strips of such lengths, placed on the same 0.34 um grid, can overlap at
    corners and crossings, because their contacts then coincide.
    """
    count = math.ceil((length - 2 * TAP_MARGIN - CONTACT) / TAP_PITCH - 1e-6) + 1
    return round((count - 1) * TAP_PITCH + CONTACT + 2 * TAP_MARGIN, 4)


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def variant(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(kind, LIBRARY, params)
            if cell is None:
                raise ValueError(f"{LIBRARY} has no PCell {kind}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, kind, params, x, y, rotation=0, mirror=False):
        cell = self.variant(kind, params)
        trans = pya.DCplxTrans(1, rotation, mirror, x, y)
        return self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def hwire(self, layer, x1, x2, y, width=None):
        half = (width or METAL_WIDTH[layer]) / 2
        return self.box(layer, x1, y - half, x2, y + half)

    def vwire(self, layer, x, y1, y2, width=None):
        half = (width or METAL_WIDTH[layer]) / 2
        return self.box(layer, x - half, y1, x + half, y2)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        return self.place("via_stack", params, x, y)

    def label(self, text, x, y, metal="Metal1"):
        # Put a pad of the metal under the text, so that the label has a top-cell shape of its net
        half = METAL_WIDTH[metal] / 2
        self.box(metal, x - half, y - half, x + half, y + half)
        self.top.shapes(self.layout.layer(*TEXT_LAYERS[metal])).insert(pya.DText(text, pya.DTrans(x, y)))

    def ring(self, kind, x1, y1, x2, y2, width=1.0):
        """A ring of four ptap1 or ntap1 strips inside the box, which grows to tap lengths. Returns the outer box."""
        width = tap_length(width)
        x2 = x1 + tap_length(x2 - x1)
        y2 = y1 + tap_length(y2 - y1)
        self.place(kind, {"w": um(x2 - x1), "l": um(width)}, x1, y1)
        self.place(kind, {"w": um(x2 - x1), "l": um(width)}, x1, y2 - width)
        self.place(kind, {"w": um(width), "l": um(y2 - y1)}, x1, y1)
        self.place(kind, {"w": um(width), "l": um(y2 - y1)}, x2 - width, y1)
        return pya.DBox(x1, y1, x2, y2)

    def save(self, path):
        self.layout.write(path)


class Pin:
    def __init__(self, net, channel, x, low, high, via):
        self.net, self.channel, self.x, self.low, self.high, self.via = net, channel, x, low, high, via

    @property
    def is_trunk(self):
        return self.low is None

    def via_y(self, track):
        return min(max(track, self.low), self.high)


class Router:
    """Metal2 stubs from pins up or down to Metal3 tracks, one track for each net in a channel.

    A pin is a point, or the span of a tall Metal1 strip, where a Via1 can land
    (via=False: there is Metal2 already). Tracks are chosen from the channel's
    slots so that no two nets' stubs or tracks in one channel come too close.
    A trunk joins a net's tracks in several channels with a vertical Metal2 wire,
    and a tie ends a net's stubs with a Via1 on a Metal1 strip instead of a track.
    """

    PITCH = 0.46
    STUB_CLEARANCE = 0.5
    TRACK_GAP = 0.6
    # Shorter stubs are drawn as wide pads, since Metal2 needs 0.144 um2
    MIN_STUB = 0.56

    def __init__(self, drawing):
        self.drawing = drawing
        self.slots = {}
        self.pins = []
        self.reach = {}
        self.ties = {}
        self.trunks = {}
        self.tracks = {}

    def channel(self, name, bottom, top):
        count = int((top - bottom) / self.PITCH + 1e-6) + 1
        self.slots[name] = [snap(bottom + index * self.PITCH) for index in range(count)]

    def pin(self, net, channel, x, y, top=None, via=True):
        self.pins.append(Pin(net, channel, x, y, y if top is None else top, via))
        self.reach.setdefault((channel, net), []).append(x)

    def extend(self, channel, net, x):
        self.reach.setdefault((channel, net), []).append(x)

    def tie(self, channel, net, y):
        self.ties[(channel, net)] = y
        self.reach.setdefault((channel, net), [])

    def trunk(self, net, x):
        self.trunks[net] = x

    def span(self, key):
        return min(self.reach[key]), max(self.reach[key])

    def stub(self, pin, track):
        """The y range of a pin's Metal2 with its pads. A trunk takes its whole column."""
        if pin.is_trunk:
            return -math.inf, math.inf
        via = pin.via_y(track)
        low, high = min(via, track) - PAD_HALF_HEIGHT, max(via, track) + PAD_HALF_HEIGHT
        if high - low < self.MIN_STUB:
            middle = (low + high) / 2
            low, high = middle - self.MIN_STUB / 2, middle + self.MIN_STUB / 2
        return low, high

    def clash(self, first, second, tracks):
        (channel, net_a), (_, net_b) = first, second
        if tracks[first] == tracks[second]:
            (left_a, right_a), (left_b, right_b) = self.span(first), self.span(second)
            reach = 2 * PAD_HALF_WIDTH + self.TRACK_GAP
            if left_a < right_b + reach and left_b < right_a + reach:
                return True
        for pin_a in self.channel_pins(channel, net_a):
            for pin_b in self.channel_pins(channel, net_b):
                if abs(pin_a.x - pin_b.x) >= self.STUB_CLEARANCE:
                    continue
                low_a, high_a = self.stub(pin_a, tracks[first])
                low_b, high_b = self.stub(pin_b, tracks[second])
                if low_a < high_b + METAL_SPACE and low_b < high_a + METAL_SPACE:
                    return True
        return False

    def channel_pins(self, channel, net):
        return [pin for pin in self.pins if pin.channel == channel and pin.net == net]

    def assign(self, channel):
        keys = sorted((key for key in self.reach if key[0] == channel), key=lambda key: self.span(key)[0])
        tracks = {key: self.ties[key] for key in keys if key in self.ties}
        free = [key for key in keys if key not in self.ties]

        def place(index):
            if index == len(free):
                return True
            key = free[index]
            for slot in self.slots.get(channel, []):
                tracks[key] = slot
                if not any(self.clash(key, other, tracks) for other in tracks if other != key):
                    if place(index + 1):
                        return True
                del tracks[key]
            return False

        if not place(0):
            raise RuntimeError(f"channel {channel}: no tracks for {[net for _, net in free]}")
        return tracks

    def route(self):
        # Drop trunks of nets that stay in one channel
        for net in list(self.trunks):
            channels = [channel for channel, other in self.reach if other == net]
            if len(channels) < 2:
                del self.trunks[net]
                continue
            for channel in channels:
                self.pin(net, channel, self.trunks[net], None, via=False)

        for channel in dict.fromkeys(channel for channel, _ in self.reach):
            self.tracks.update(self.assign(channel))
        self.draw()
        return self.tracks

    def draw(self):
        drawing = self.drawing

        # Stubs and their vias
        for pin in self.pins:
            key = (pin.channel, pin.net)
            track = self.tracks[key]
            if pin.is_trunk:
                drawing.via(pin.x, track, "Metal2", "Metal3")
                continue
            via = pin.via_y(track)
            if pin.via:
                drawing.via(pin.x, via, "Metal1", "Metal2")
            low, high = self.stub(pin, track)
            if high - low > self.MIN_STUB + 1e-6:
                drawing.vwire("Metal2", pin.x, min(via, track), max(via, track))
            else:
                drawing.vwire("Metal2", pin.x, snap(low), snap(high), 2 * PAD_HALF_WIDTH)
            if key in self.ties:
                drawing.via(pin.x, track, "Metal1", "Metal2")
            else:
                drawing.via(pin.x, track, "Metal2", "Metal3")

        # Tracks and trunks
        for key, track in self.tracks.items():
            if key not in self.ties:
                left, right = self.span(key)
                drawing.hwire("Metal3", left - PAD_HALF_WIDTH, right + PAD_HALF_WIDTH, track)
        for net, x in self.trunks.items():
            ys = [track for (_, other), track in self.tracks.items() if other == net]
            drawing.vwire("Metal2", x, min(ys), max(ys))


class Chain:
    """MOS devices in a row, each sharing its diffusion ends with its neighbours.

    terminals[i] is the x of the source/drain strip left of device i, and
    gates[i] the x range of its gate.
    """

    def __init__(self, drawing, kind, width, lengths, x, y):
        self.kind, self.width, self.x, self.y = kind, width, x, y
        self.terminals, self.gates = [], []
        origin = x
        for length in lengths:
            drawing.place(kind, {"w": um(width), "l": um(length), "ng": "1"}, origin, y)
            self.terminals.append(snap(origin + TERMINAL_OFFSET))
            self.gates.append((snap(origin + GATE_OFFSET), snap(origin + GATE_OFFSET + length)))
            origin += length + 2 * GATE_OFFSET - DIFFUSION_END
        self.terminals.append(snap(origin + TERMINAL_OFFSET))
        self.right = snap(origin + DIFFUSION_END)

    @property
    def top(self):
        return snap(self.y + self.width)

    def span(self):
        """The y range in which a Via1 fits on a source/drain strip."""
        return snap(self.y + PAD_HALF_HEIGHT + 0.005), snap(self.top - PAD_HALF_HEIGHT - 0.005)

    def bar(self, drawing, first, last, side, x=None):
        """Joins gates first to last with a GatPoly bar above or below the diffusion. Returns its Metal2 contact."""
        if side == "below":
            low = self.y - GATE_EXTENSION - BAR_WIDTH
        else:
            low = self.top + GATE_EXTENSION
        high = low + BAR_WIDTH
        left, right = self.gates[first][0], self.gates[last][1]
        drawing.box("GatPoly", left, low, right, high)
        x = snap((left + right) / 2) if x is None else x
        y = snap((low + high) / 2)
        drawing.via(x, y, "GatPoly", "Metal2")
        drawing.box("Metal1", x - 0.2, low, x + 0.2, high)
        return x, y

    def lengthen(self, drawing, side):
        # Extend narrow source/drain strips by 0.3 um away from the gate bar, since Metal1 needs 0.09 um2
        for x in self.terminals:
            if side == "up":
                drawing.vwire("Metal1", x, self.y, self.top + 0.3)
            else:
                drawing.vwire("Metal1", x, self.y - 0.3, self.top)
