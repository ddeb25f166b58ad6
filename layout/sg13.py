# SG13G2 drawing helpers

import math
import os
import sys
import tomllib

import pya

LIBRARY = "SG13_dev"
GRID = 0.005

LAYERS = {
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
    "prBoundary": (189, 0),
}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
               "TopMetal1": (126, 25)}
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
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


# Smallest sizes that the SG13_dev PCells draw whole and the kit's deck accepts, by device type.
# A MOS finger under 0.3 um gets a dog-bone diffusion, which the chains here cannot abut.
LIMITS = {
    "nmos": [("w/ng", 0.3, "the smallest width whose contacts fit (CntB.a1, Gat.d)"),
             ("l", 0.13, "the shortest gate (Gat.a)")],
    "pmos": [("w/ng", 0.3, "the smallest width whose contacts fit (CntB.a1, Gat.d)"),
             ("l", 0.13, "the shortest gate (Gat.a)")],
    "rhigh": [("w", 0.5, "the narrowest rhigh body (Rhi.a)"),
              ("l", 0.5, "the shortest rhigh body (Rhi.a, Rhi.f)")],
    "cmim": [("w", 1.14, "the narrowest MIM (MIM.a)"),
             ("l", 1.14, "the narrowest MIM (MIM.a)")],
}
MIM_AREA = (1.3, 5625.0)


def fail(message):
    # Exit with a status of 1, because KLayout ends a script quietly and with status 0 on SystemExit("text")
    sys.stderr.write(message + "\n")
    sys.exit(1)


def read_devices(path, cell):
    """The devices table of a cell in a sizing file."""
    script = f"{cell}.py"
    try:
        with open(path, "rb") as file:
            sizing = tomllib.load(file)
    except OSError as error:
        fail(f"{script}: cannot read the sizing {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        fail(f"{script}: the sizing {path} is not valid TOML: {error}")
    devices = sizing.get(cell, {}).get("devices") if isinstance(sizing.get(cell), dict) else None
    if not isinstance(devices, dict):
        fail(f"{script}: the sizing {path} has no table {cell}.devices")
    return devices


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def device_size(devices, cell, role, kind, fingers=False, stack=False, limits=()):
    """(w, l, ng, stack) of a device, or a failure naming the rule that the drawn device would break.

    fingers and stack allow ng and stack above 1. limits are the generator's own minimums,
    as in LIMITS, under which its wiring around the device breaks the deck.
    """
    script, path = f"{cell}.py", f"{cell}.devices.{role}"
    entry = devices.get(role)
    if not isinstance(entry, dict):
        fail(f"{script}: the sizing has no device {path}")
    if entry.get("type", kind) != kind:
        fail(f"{script}: {path} is a {entry['type']}, but is drawn as a {kind}")

    # Read the numbers
    sizes = {}
    for key, default in (("w", None), ("l", None), ("ng", 1), ("stack", 1)):
        value = entry.get(key, default)
        if value is None:
            fail(f"{script}: {path} has no {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{script}: {path}.{key} is {value!r}, not a number")
        if key in ("ng", "stack") and (value < 1 or value != int(value)):
            fail(f"{script}: {path}.{key} is {value!r}, not a whole number of at least 1")
        sizes[key] = value
    width, length, count, series = float(sizes["w"]), float(sizes["l"]), int(sizes["ng"]), int(sizes["stack"])
    if count != 1 and not fingers:
        fail(f"{script}: {path} has ng = {count}, but {cell} draws it with one finger")
    if series != 1 and not stack:
        fail(f"{script}: {path} has stack = {series}, but {cell} draws it as one device")

    # Check the sizes against the kit and the generator
    finger = "w" if count == 1 else "finger w/ng"
    measures = {"w": width, "l": length}
    if kind in ("nmos", "pmos"):
        measures["w/ng"] = width / count
    for key, value in measures.items():
        if not on_grid(value):
            name = finger if key == "w/ng" else key
            fail(f"{script}: {path} {name} {value:g} um is off the {GRID * 1000:g} nm grid, which the PCell truncates")
    for key, minimum, reason in LIMITS.get(kind, []) + list(limits):
        if measures[key] < minimum - 1e-9:
            name = finger if key == "w/ng" else key
            fail(f"{script}: {path} {name} {measures[key]:g} um is below {minimum:g} um, {reason}")
    if kind == "cmim":
        area = width * length
        if not MIM_AREA[0] <= area <= MIM_AREA[1]:
            fail(f"{script}: {path} area {area:g} um2 is outside {MIM_AREA[0]:g} to {MIM_AREA[1]:g} um2, "
                 "the MIM areas that the deck accepts (MIM.f, MIM.g)")
    return width, length, count, series


def single_size(devices, cell, role, kind, limits=()):
    """(w, l) of a device that must be drawn as one device with one finger."""
    width, length, _, _ = device_size(devices, cell, role, kind, limits=limits)
    return width, length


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
        # Write beside the target and rename, so that a failed write leaves no partial GDS
        stem, suffix = os.path.splitext(path)
        partial = f"{stem}.partial{suffix}"
        try:
            self.layout.write(partial)
            os.replace(partial, path)
        finally:
            if os.path.exists(partial):
                os.remove(partial)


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


class Fingers(Chain):
    """One MOS PCell with several gate fingers, described like a Chain of its fingers."""

    def __init__(self, drawing, kind, width, length, fingers, x, y):
        self.kind, self.width, self.x, self.y = kind, width / fingers, x, y
        drawing.place(kind, {"w": um(width), "l": um(length), "ng": str(fingers)}, x, y)
        pitch = length + 2 * GATE_OFFSET - DIFFUSION_END
        self.terminals = [snap(x + TERMINAL_OFFSET + index * pitch) for index in range(fingers + 1)]
        self.gates = [(snap(x + GATE_OFFSET + index * pitch), snap(x + GATE_OFFSET + index * pitch + length))
                      for index in range(fingers)]
        self.right = snap(x + fingers * pitch + DIFFUSION_END)


# Gate contact for gates at the minimum pitch
CONTACT_BAR = 0.36
CONTACT_OFFSET = 0.37
CONTACT_PAD = 0.32


def gate_contact(drawing, chain, first, last, side):
    """Joins gates first to last with a GatPoly bar and contacts it up to Metal2. Returns the contact.

    The Metal1 pad is only as wide as the via's, so that contacts on neighbouring
    gates 0.51 um apart keep their Metal1 spacing.
    """
    if side == "below":
        low, y = chain.y - GATE_EXTENSION - CONTACT_BAR, snap(chain.y - CONTACT_OFFSET)
    else:
        low, y = chain.top + GATE_EXTENSION, snap(chain.top + CONTACT_OFFSET)
    left, right = chain.gates[first][0], chain.gates[last][1]
    drawing.box("GatPoly", left, low, right, low + CONTACT_BAR)
    x = snap((left + right) / 2)
    drawing.via(x, y, "GatPoly", "Metal2")
    drawing.box("Metal1", x - PAD_HALF_WIDTH, y - CONTACT_PAD / 2, x + PAD_HALF_WIDTH, y + CONTACT_PAD / 2)
    return x, y


class FixedRouter(Router):
    """A Router on which some nets take a chosen slot of their channel."""

    def __init__(self, drawing):
        super().__init__(drawing)
        self.fixed = {}

    def fix(self, channel, net, slot):
        self.fixed[(channel, net)] = slot

    def assign(self, channel):
        # Offer the chosen tracks to the search as taken, but draw them as tracks
        ties = self.ties
        self.ties = dict(ties)
        for (name, net), slot in self.fixed.items():
            if name == channel:
                self.ties[(name, net)] = self.slots[name][slot]
        try:
            return super().assign(channel)
        finally:
            self.ties = ties


class Part:
    def __init__(self, kind, x, width, nets, gates, lengths, fingers, well):
        self.kind, self.x, self.width, self.nets, self.gates = kind, x, width, nets, gates
        self.lengths, self.fingers, self.well = lengths, fingers, well
        self.shape = None

    @property
    def height(self):
        return self.width / self.fingers


class Rows:
    """A logic cell: NMOS and PMOS rows between three routing channels, in a substrate ring.

    NMOS devices hang from one line and PMOS devices stand on one line, with their
    gates contacted into channel B between them. Source/drain strips go to channel A
    below the NMOS and channel C above the PMOS, except ground strips, which drop to
    the ring in Metal1, and strips of a well's own net, which rise to its tap in
    Metal1. Each well net gets an n-well and a tap strip over its PMOS devices.
    Nets in more than one channel are joined by vertical trunks. With inside, a
    trunk runs between the devices where it clears every other net's pin, and
    otherwise right of the devices. The nets in right_trunks always run right of
    the devices, in that order outwards, and those in left_trunks left of them.
    Each channel is drawn first with a slot for every net, then again with only
    the slots that the first routing used.
    """

    MARGIN = 0.8
    TRUNK_GAP = 1.0
    TRUNK_PITCH = 0.6
    TAP = 1.0
    WELL_MARGIN = 0.4
    # A narrower strip with its Via1 pad has less Metal1 than the area rule asks
    NARROWEST = [("w/ng", 0.4, "the smallest width whose strip and via pad meet the Metal1 area (M1.d)")]

    def __init__(self, name, ground="VSS", supply="VDDD"):
        self.name, self.ground, self.supply = name, ground, supply
        self.drawing = self.router = None
        self.parts = []
        self.fixed = {}

    def fix(self, channel, net, slot):
        self.fixed[(channel, net)] = slot

    def nmos(self, x, width, nets, gates, lengths=None, length=None, fingers=1):
        return self.add("nmos", x, width, nets, gates, lengths, length, fingers, None)

    def pmos(self, x, width, nets, gates, lengths=None, length=None, fingers=1, well=None):
        return self.add("pmos", x, width, nets, gates, lengths, length, fingers, well or self.supply)

    def add(self, kind, x, width, nets, gates, lengths, length, fingers, well):
        if lengths is None:
            lengths = [length] * fingers
        elif fingers != 1:
            raise ValueError("a chain has one finger per device")
        if len(nets) != len(lengths) + 1 or len(gates) != len(lengths):
            raise ValueError(f"{kind} at {x}: {len(lengths)} gates need {len(lengths) + 1} strip nets")
        part = Part(kind, x, width, nets, gates, lengths, fingers, well)
        self.parts.append(part)
        return part

    def channel_nets(self):
        """The nets of channels A, B and C, each in order of first use."""
        found = {"A": {}, "B": {}, "C": {}}
        for part in self.parts:
            for net in part.gates:
                found["B"][net] = True
            for net in part.nets:
                if net is None:
                    continue
                if part.kind == "nmos" and net != self.ground:
                    found["A"][net] = True
                if part.kind == "pmos" and net != part.well:
                    found["C"][net] = True
        for well in self.wells():
            if well != self.supply and any(well in nets for nets in found.values()):
                found["C"][well] = True
        return {channel: list(nets) for channel, nets in found.items()}

    def wells(self):
        return list(dict.fromkeys(part.well for part in self.parts if part.kind == "pmos"))

    def build(self, ports, sides=None, left_trunks=(), right_trunks=(), inside=True):
        """Draws the cell and returns its ring and tracks."""
        slots = {channel: max(len(found), 1) for channel, found in self.channel_nets().items()}
        trunks = (left_trunks, right_trunks, inside)
        ring, tracks = self.draw(ports, sides or {}, trunks, slots)

        # Redraw with the slots that the first routing used, if that routes too
        used = {channel: 1 + max([self.router.slots[channel].index(y) for (name, _), y in tracks.items()
                                  if name == channel] or [0]) for channel in slots}
        if used != slots:
            first = self.drawing, self.router, ring, tracks
            try:
                ring, tracks = self.draw(ports, sides or {}, trunks, used)
            except RuntimeError:
                self.drawing, self.router, ring, tracks = first
        return ring, tracks

    def draw(self, ports, sides, trunks, slots):
        left_trunks, right_trunks, inside = trunks
        tap = self.TAP
        drawing = self.drawing = Drawing(self.name)
        router = self.router = FixedRouter(drawing)
        for (channel, net), slot in self.fixed.items():
            router.fix(channel, net, slot)
        nets = self.channel_nets()
        nmos = [part for part in self.parts if part.kind == "nmos"]
        pmos = [part for part in self.parts if part.kind == "pmos"]

        # Stack the channels and rows
        pitch = Router.PITCH
        a_bottom = tap + 0.4
        a_top = snap(a_bottom + (slots["A"] - 1) * pitch)
        n_top = snap(a_top + 0.5 + max(part.height for part in nmos))
        b_bottom = snap(n_top + CONTACT_OFFSET + pitch)
        b_top = snap(b_bottom + (slots["B"] - 1) * pitch)
        p_bottom = snap(b_top + pitch + CONTACT_OFFSET)
        c_bottom = snap(p_bottom + max(part.height for part in pmos) + 0.5)
        c_top = snap(c_bottom + (slots["C"] - 1) * pitch)
        tap_y = snap(c_top + 0.5)
        height = tap_y + 2 * tap + 1.0

        # Place the devices
        x0 = tap + self.MARGIN
        if left_trunks:
            x0 = tap + self.TRUNK_GAP + 0.6 + (len(left_trunks) - 1) * self.TRUNK_PITCH + self.TRUNK_GAP
        for part in self.parts:
            x = snap(x0 + part.x)
            y = snap(n_top - part.height) if part.kind == "nmos" else p_bottom
            if part.fingers > 1:
                part.shape = Fingers(drawing, part.kind, part.width, part.lengths[0], part.fingers, x, y)
            else:
                part.shape = Chain(drawing, part.kind, part.width, part.lengths, x, y)
        right = max(part.shape.right for part in self.parts)

        # Contact the gates, joining neighbours on one net
        for part in self.parts:
            side = "above" if part.kind == "nmos" else "below"
            first = 0
            for index in range(1, len(part.gates) + 1):
                if index == len(part.gates) or part.gates[index] != part.gates[first]:
                    contact = gate_contact(drawing, part.shape, first, index - 1, side)
                    router.pin(part.gates[first], "B", *contact, via=False)
                    first = index

        # Draw the wells and their taps
        well_boxes = {}
        for well in self.wells():
            members = [part for part in pmos if part.well == well]
            left = min(part.shape.x for part in members)
            strip = tap_length(max(part.shape.right for part in members) - left)
            drawing.place("ntap1", {"w": um(strip), "l": um(tap)}, left, tap_y)
            well_boxes[well] = pya.DBox(left, tap_y, left + strip, tap_y + tap)
            margin = self.WELL_MARGIN
            drawing.box("NWell", left - margin, p_bottom - CONTACT_OFFSET - 0.3, left + strip + margin,
                        tap_y + tap + margin)

            # Fill the pSD gaps between neighbouring devices (pSD.b)
            drawing.box("pSD", left - 0.18, p_bottom - 0.3, max(part.shape.right for part in members) + 0.18,
                        max(part.shape.top for part in members) + 0.3)

        # Tie rails and route the other strips
        for part in self.parts:
            shape = part.shape
            for net, x in zip(part.nets, shape.terminals):
                if net is None:
                    # Lengthen a short inner strip away from the gates, since Metal1 needs 0.09 um2
                    if shape.width * METAL_WIDTH["Metal1"] < 0.09:
                        extra = 0.09 / METAL_WIDTH["Metal1"] - shape.width + 0.05
                        if part.kind == "nmos":
                            drawing.vwire("Metal1", x, snap(shape.y - extra), shape.top)
                        else:
                            drawing.vwire("Metal1", x, shape.y, snap(shape.top + extra))
                elif part.kind == "nmos" and net == self.ground:
                    drawing.vwire("Metal1", x, tap - 0.1, shape.y + 0.1)
                elif part.kind == "pmos" and net == part.well:
                    drawing.vwire("Metal1", x, shape.top - 0.1, tap_y + 0.1)
                else:
                    router.pin(net, "A" if part.kind == "nmos" else "C", x, *shape.span())

        # Reach the taps of wells that other nets join
        for well, box in well_boxes.items():
            if well not in nets["C"]:
                continue
            others = [pin.x for pin in router.pins if pin.channel == "C" and pin.net != well]
            candidates = [snap(box.left + 0.3 + index * GRID) for index in range(int((box.width() - 0.6) / GRID) + 1)]
            x = max(candidates, key=lambda value: min([abs(value - other) for other in others] or [math.inf]))
            router.pin(well, "C", x, snap(box.center().y))

        # Plan the trunks, nearest to the middle of each net's pins where they clear the others
        multiple = [net for net in dict.fromkeys(nets["A"] + nets["B"] + nets["C"])
                    if sum(net in nets[channel] for channel in "ABC") > 1 and net not in left_trunks]
        outside = [net for net in right_trunks if net in multiple]
        taken = []
        for net in multiple:
            if net in outside:
                continue

            # Keep clear of the net's own pins as well, so that no track is shorter than Metal3's minimum area
            own = [pin.x for pin in router.pins if pin.net == net]
            middle = sum(own) / len(own)
            candidates = [snap(x0 + index * GRID) for index in range(int((right - x0) / GRID) + 1)]
            clear = [x for x in candidates if all(abs(x - pin.x) >= Router.STUB_CLEARANCE for pin in router.pins)
                     and all(abs(x - other) >= self.TRUNK_PITCH for other in taken)]
            if inside and clear:
                taken.append(min(clear, key=lambda x: abs(x - middle)))
                router.trunk(net, taken[-1])
            else:
                outside.append(net)
        trunk_x = snap(right + self.TRUNK_GAP)
        for index, net in enumerate(outside):
            router.trunk(net, snap(trunk_x + index * self.TRUNK_PITCH))
        for index, net in enumerate(left_trunks):
            router.trunk(net, snap(x0 - self.TRUNK_GAP - (len(left_trunks) - 1 - index) * self.TRUNK_PITCH))
        if outside:
            width = snap(trunk_x + (len(outside) - 1) * self.TRUNK_PITCH + self.TRUNK_GAP + 0.6 + tap)
        else:
            width = snap(right + self.MARGIN + tap)
        ring = drawing.ring("ptap1", 0, 0, width, height)

        # Bring the ports to the sides
        edges = {"left": snap(ring.left + tap + 0.3), "right": snap(ring.right - tap - 0.3)}
        places = {}
        for net in ports:
            if net == self.ground or net in well_boxes:
                continue
            channel = next(channel for channel in "BAC" if net in nets[channel])
            places[net] = (channel, edges[sides.get(net, "left")])
            router.extend(channel, net, places[net][1])

        router.channel("A", a_bottom, a_top)
        router.channel("B", b_bottom, b_top)
        router.channel("C", c_bottom, c_top)
        tracks = router.route()

        # Label the ports
        drawing.label(self.ground, ring.left + tap / 2, ring.center().y)
        for well, box in well_boxes.items():
            if well in ports and well not in places:
                drawing.label(well, snap(box.left + 0.3), snap(box.center().y))
        for net, (channel, x) in places.items():
            drawing.label(net, x, tracks[(channel, net)], "Metal3")

        drawing.box("prBoundary", ring.left, ring.bottom, ring.right, ring.top)
        return ring, tracks
