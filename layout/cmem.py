# Membrane capacitor layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13
from sg13 import snap, um

SIZING = globals().get("sizing", "blocks/modulator/sizing.toml")
OUT = globals().get("out", "build/gds/cmem.gds")

TAP = 1.0
# Metal5 of the bottom plate reaches this far past the MIM (MIM.c)
PLATE_MARGIN = 0.6
# Half the TopMetal1 pad of a via stack, which sets where a corner stack sits in the ring
TOP_PAD = 0.82
# Reach of a corner's TopMetal1 into the plate's, far enough that the joint keeps TM1.a
TOP_OVERLAP = 2.5
# Half a corner's Metal3 and Metal4 pad, large enough for their area rules
LOW_PAD = 0.3
# MIM edge from the ring's outer edge, so that a corner stack's Metal5 keeps 0.3 um from the bottom plate
INSET = 2.03
# Bottom plate ties: one every TIE_PITCH along each side, none within CORNER_CLEAR of a corner
TIE_PITCH = 8.0
CORNER_CLEAR = 4.0
# Smaller plates bring the TopMetal1 reaches of neighbouring corners too close, found with the kit's DRC
CORNER_REACH = "the smallest plate side whose corner reaches keep their TopMetal1 spacing (TM1.b)"
NARROWEST = [("w", 6.65, CORNER_REACH), ("l", 6.65, CORNER_REACH)]


def fail(message):
    sg13.fail(f"cmem.py: {message}")


# Read the sizing
roles = sg13.read_devices(SIZING, "cmem")
width, length, plates, _ = sg13.device_size(roles, "cmem", "cap", "cmim", fingers=True, limits=NARROWEST)
print(f"cmem.py: drawing {plates} plate(s) of {width:g} x {length:g} um from {SIZING}")

drawing = sg13.Drawing("cmem")

# Size the ring around the plates, side by side with their Metal5 margins touching
pitch = snap(width + 2 * PLATE_MARGIN)
extent_x = snap(plates * width + (plates - 1) * 2 * PLATE_MARGIN)
ring = drawing.ring("ptap1", 0, 0, extent_x + 2 * INSET, length + 2 * INSET, TAP)
origin_x = snap((ring.width() - extent_x) / 2)
origin_y = snap((ring.height() - length) / 2)

# Place the plates
mims = []
for index in range(plates):
    x = snap(origin_x + index * pitch)
    drawing.place("cmim", {"w": um(width), "l": um(length)}, x, origin_y)
    mims.append((x, origin_y, snap(x + width), snap(origin_y + length)))

# Join neighbouring top plates over the gap between them
for left, right in zip(mims, mims[1:]):
    drawing.box("TopMetal1", left[2] - 1.0, left[1] + 0.125, right[0] + 1.0, left[3] - 0.125)

# Join the bottom plates into one Metal5 plate
plate = (mims[0][0] - PLATE_MARGIN, origin_y - PLATE_MARGIN, mims[-1][2] + PLATE_MARGIN, origin_y + length + PLATE_MARGIN)
drawing.box("Metal5", *plate)

# Bring the top plate down to Metal3 at each corner of the ring
corners = []
for right in (False, True):
    for top in (False, True):
        x = snap(ring.right - TOP_PAD) if right else snap(ring.left + TOP_PAD)
        y = snap(ring.top - TOP_PAD) if top else snap(ring.bottom + TOP_PAD)
        mim = mims[-1] if right else mims[0]
        reach_x = mim[2] - TOP_OVERLAP if right else mim[0] + TOP_OVERLAP
        reach_y = mim[3] - TOP_OVERLAP if top else mim[1] + TOP_OVERLAP
        drawing.via(x, y, "Metal3", "TopMetal1")
        for layer in ("Metal3", "Metal4"):
            drawing.box(layer, x - LOW_PAD, y - LOW_PAD, x + LOW_PAD, y + LOW_PAD)
        drawing.box("TopMetal1", x + TOP_PAD if right else x - TOP_PAD, y + TOP_PAD if top else y - TOP_PAD, reach_x, reach_y)
        corners.append((x, y))

# Tie the bottom plate to the ring along every side
ties = 0
middle = TAP / 2
sides = [("x", ring.bottom + middle, plate[1]), ("x", ring.top - middle, plate[3]),
         ("y", ring.left + middle, plate[0]), ("y", ring.right - middle, plate[2])]
for axis, line, edge in sides:
    span = ring.width() if axis == "x" else ring.height()
    count = max(1, int((span - 2 * CORNER_CLEAR) / TIE_PITCH) + 1)
    step = (span - 2 * CORNER_CLEAR) / max(count - 1, 1)
    for index in range(count):
        along = snap(CORNER_CLEAR + index * step)
        x, y = (along, snap(line)) if axis == "x" else (snap(line), along)
        drawing.via(x, y, "Metal1", "Metal5", columns=2, rows=2)
        if axis == "x":
            drawing.box("Metal5", x - 0.35, y, x + 0.35, edge)
        else:
            drawing.box("Metal5", x, y - 0.35, edge, y + 0.35)
        ties += 1
print(f"cmem.py: tied the bottom plate to the ring at {ties} places")

# Label the ports
drawing.label("VSS", ring.left + middle, snap(ring.center().y + TIE_PITCH / 2))
for x, y in corners:
    drawing.label("VMEM", x, y, "Metal3")

# Write the cell
drawing.box("prBoundary", ring.left, ring.bottom, ring.right, ring.top)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
drawing.save(OUT)
print(f"cmem.py: wrote {OUT}, {ring.width():.2f} x {ring.height():.2f} um")
