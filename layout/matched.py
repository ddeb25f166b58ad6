# Matched-pair drawing helpers

from collections import Counter, defaultdict

from sg13 import BAR_WIDTH, GATE_EXTENSION, METAL_WIDTH, PAD_HALF_WIDTH, snap

# Gate contact pad in Metal1, large enough for the Metal1 area rule
CONTACT_HALF_WIDTH = 0.16
# Metal2 patches, large enough for the Metal2 area rule: upright under a via stack, flat beside a gate contact
PATCH_HALF_HEIGHT = 0.25
PATCH_HALF_WIDTH = 0.4


class Wiring:
    """Wires and vias drawn for one net at a time, so that the wiring of paired nets can be compared."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.area = defaultdict(Counter)
        self.vias = defaultdict(Counter)

    def box(self, net, layer, x1, y1, x2, y2):
        box = self.drawing.box(layer, snap(x1), snap(y1), snap(x2), snap(y2))
        self.area[net][layer] += box.width() * box.height()
        return box

    # Wires run half their width past both ends, so that two of them meet in a full corner
    def hwire(self, net, layer, x1, x2, y, width=None):
        half = (width or METAL_WIDTH[layer]) / 2
        return self.box(net, layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def vwire(self, net, layer, x, y1, y2, width=None):
        half = (width or METAL_WIDTH[layer]) / 2
        return self.box(net, layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)

    def via(self, net, x, y, bottom, top):
        """A via stack; one that passes Metal2 without a wire there gets a patch for the area rule."""
        x, y = snap(x), snap(y)
        self.drawing.via(x, y, bottom, top)
        levels = ["GatPoly", "Metal1", "Metal2", "Metal3"]
        for lower, upper in zip(levels, levels[1:]):
            if levels.index(bottom) <= levels.index(lower) and levels.index(upper) <= levels.index(top):
                self.vias[net][f"{lower}-{upper}"] += 1
        if levels.index(bottom) < 2 < levels.index(top):
            self.box(net, "Metal2", x - PAD_HALF_WIDTH, y - PATCH_HALF_HEIGHT, x + PAD_HALF_WIDTH, y + PATCH_HALF_HEIGHT)
        return x, y

    def summary(self, net):
        layers = ", ".join(f"{layer} {area:.3f} um2" for layer, area in sorted(self.area[net].items()))
        vias = ", ".join(f"{count} {kind}" for kind, count in sorted(self.vias[net].items()))
        return f"{layers}; vias {vias}"

    def matches(self, first, second, tolerance=1e-6):
        layers = set(self.area[first]) | set(self.area[second])
        same_area = all(abs(self.area[first][layer] - self.area[second][layer]) < tolerance for layer in layers)
        return same_area and self.vias[first] == self.vias[second]


def gate_bar(drawing, chain, gates, side, contacts, distance=GATE_EXTENSION, reach=(), patch=False):
    """Joins gates of a chain with a GatPoly bar, distance beyond the diffusion, and contacts it up to Metal2 at each x.

    Gates that end short of the bar are extended to it, and reach widens the bar to further x.
    A contact that no Metal2 wire meets needs a patch for the Metal2 area rule.
    Returns the y of the contacts.
    """
    if side == "below":
        end = chain.y - GATE_EXTENSION
        high = snap(chain.y - distance)
        low = snap(high - BAR_WIDTH)
    else:
        end = chain.top + GATE_EXTENSION
        low = snap(chain.top + distance)
        high = snap(low + BAR_WIDTH)
    edges = [edge for index in gates for edge in chain.gates[index]]
    edges += [x + sign * 0.15 for x in contacts for sign in (-1, 1)] + list(reach)
    drawing.box("GatPoly", snap(min(edges)), low, snap(max(edges)), high)

    # Extend the gates to a bar that lies past their ends
    if distance > GATE_EXTENSION + 1e-6:
        for index in gates:
            left, right = chain.gates[index]
            drawing.box("GatPoly", left, end, right, low if side == "above" else high)

    y = snap((low + high) / 2)
    for x in contacts:
        drawing.via(snap(x), y, "GatPoly", "Metal2")
        drawing.box("Metal1", snap(x - CONTACT_HALF_WIDTH), low, snap(x + CONTACT_HALF_WIDTH), high)
        if patch:
            drawing.box("Metal2", snap(x - PATCH_HALF_WIDTH), snap(y - 0.1), snap(x + PATCH_HALF_WIDTH), snap(y + 0.1))
    return y
