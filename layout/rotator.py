# Rotation divider layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

import sg13
from sg13 import PAD_HALF_WIDTH, PAD_HALF_HEIGHT, snap

OUT = globals().get("out", "build/gds/rotator.gds")
FOLDER = os.path.dirname(OUT) or "."

STAGES = 7
# Stages whose outputs leave the cell, with the names of their Q and QN
OUTPUTS = {3: ("SWT", "SWTN"), 5: ("SWP", "SWPN"), 6: ("SWF", "SWFN")}
# Metal4 columns over a stage, and the Metal3 tracks between stages, measured down from the shared ring
PITCH = 0.7
FEEDBACK_DROP = 0.8
CARRY_DROP = 0.3
# Half sizes of a 2 x 2 via stack's pads
STACK = (0.35, 0.31)


def fail(message):
    sg13.fail(f"rotator.py: {message}")


def read_flop(layout):
    """The flip-flop copied into layout, its boundary, its labels and the Metal3 track under each label."""
    path = os.path.join(FOLDER, "dff.gds")
    if not os.path.isfile(path):
        fail(f"{path} is missing, so dff must be drawn first")
    source = pya.Layout()
    source.read(path)
    top = source.cell("dff")
    if top is None:
        fail(f"{path} has no cell dff")
    cell = layout.create_cell("dff")
    cell.copy_tree(top)

    boundary = pya.Region(top.begin_shapes_rec(source.layer(*sg13.LAYERS["prBoundary"]))).bbox().to_dtype(source.dbu)
    metal3 = pya.Region(top.begin_shapes_rec(source.layer(*sg13.LAYERS["Metal3"]))).merged()
    labels, tracks = {}, {}
    for metal, number in sg13.TEXT_LAYERS.items():
        for shape in top.shapes(source.layer(*number)).each():
            if shape.is_text():
                labels[shape.text_string] = pya.DPoint(shape.dtext.x, shape.dtext.y)
                if metal == "Metal3":
                    point = shape.text.trans.disp
                    probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                    tracks[shape.text_string] = metal3.interacting(probe).bbox().to_dtype(source.dbu)
    for net in ("VDDD", "VSS", "D", "CLK", "CLRN", "Q", "QN"):
        if net not in labels:
            fail(f"{path} has no label {net}")
    return cell, boundary, labels, tracks, metal3.bbox().to_dtype(source.dbu).top


def on_track(net, x):
    box = tracks[net]
    if not box.left + PAD_HALF_WIDTH <= x <= box.right - PAD_HALF_WIDTH:
        fail(f"the dff {net} track ({box.left:.3f} to {box.right:.3f} um) has no room for a Via3 at {x:.3f} um")
    return x


def via(x, y, bottom="Metal3", top="Metal4"):
    drawing.via(snap(x), snap(y), bottom, top)


drawing = sg13.Drawing("rotator")
flop, box, labels, tracks, metal3_top = read_flop(drawing.layout)
print(f"rotator.py: read dff, {box.width():.2f} x {box.height():.2f} um")

# Stack the stages with stage 0 on top, each sharing a guard ring strip with the next.
# The step is a whole number of tap contact pitches, so the contacts of the shared strips coincide.
ring = sg13.tap_length(sg13.Rows.TAP)
step = snap(box.height() - ring)
if abs(step / sg13.TAP_PITCH - round(step / sg13.TAP_PITCH)) > 1e-6:
    fail(f"the dff height {box.height():.2f} um does not stack on the {sg13.TAP_PITCH} um tap pitch")
origins = [snap((STAGES - 1 - stage) * step) for stage in range(STAGES)]
for y in origins:
    drawing.top.insert(pya.DCellInstArray(flop.cell_index(), pya.DTrans(-box.left, y - box.bottom)))
width, height = box.width(), snap(origins[0] + box.height())

# Choose the Metal4 columns over the pins
clock_x = on_track("CLK", snap(labels["CLK"].x + 0.2))
reset_x = on_track("CLRN", snap(clock_x + PITCH))
data_x = on_track("D", snap(reset_x + PITCH))
carry_x = on_track("Q", snap(labels["Q"].x - 0.2))
feedback_x = on_track("QN", snap(carry_x - PITCH))
supply_x = snap(data_x + 1.0)
supply = labels["VDDD"]

# Check that the tracks between stages clear the flip-flop's Metal3 and the supply stacks
lowest = step - FEEDBACK_DROP - PAD_HALF_HEIGHT - sg13.METAL_SPACE
if lowest < max(metal3_top, supply.y + STACK[1]) - 1e-6:
    fail(f"the dff reaches {max(metal3_top, supply.y + STACK[1]):.2f} um, above the tracks between stages")

# Route each stage's QN back to its D over the stage
for y in origins:
    track = snap(y + step - FEEDBACK_DROP)
    via(feedback_x, y + labels["QN"].y)
    via(data_x, y + labels["D"].y)
    drawing.vwire("Metal4", feedback_x, snap(y + labels["QN"].y), track)
    drawing.vwire("Metal4", data_x, snap(y + labels["D"].y), track)
    drawing.hwire("Metal3", data_x - PAD_HALF_WIDTH, feedback_x + PAD_HALF_WIDTH, track)
    via(feedback_x, track)
    via(data_x, track)

# Clock each stage from the Q of the one above
for stage in range(1, STAGES):
    above, y = origins[stage - 1], origins[stage]
    track = snap(y + step - CARRY_DROP)
    via(carry_x, above + labels["Q"].y)
    via(clock_x, y + labels["CLK"].y)
    drawing.vwire("Metal4", carry_x, track, snap(above + labels["Q"].y))
    drawing.vwire("Metal4", clock_x, snap(y + labels["CLK"].y), track)
    drawing.hwire("Metal3", clock_x - PAD_HALF_WIDTH, carry_x + PAD_HALF_WIDTH, track)
    via(carry_x, track)
    via(clock_x, track)
print(f"rotator.py: chained {STAGES} stages")

# Bring CLK from the top edge to the first stage
via(clock_x, origins[0] + labels["CLK"].y)
drawing.vwire("Metal4", clock_x, snap(origins[0] + labels["CLK"].y), height)
drawing.label("CLK", clock_x, snap(height - 0.2), "Metal4")

# Join the clears to RSTN at the top edge
for y in origins:
    via(reset_x, y + labels["CLRN"].y)
drawing.vwire("Metal4", reset_x, snap(origins[-1] + labels["CLRN"].y), height)
drawing.label("RSTN", reset_x, snap(height - 0.2), "Metal4")

# Join the well taps to VDDD at the top edge
for y in origins:
    drawing.via(supply_x, snap(y + supply.y), "Metal1", "Metal4", columns=2, rows=2)
drawing.vwire("Metal4", supply_x, snap(origins[-1] + supply.y), height)
drawing.label("VDDD", supply_x, snap(height - 0.2), "Metal4")

# Label the outputs where the flip-flops have them, and the ring
for stage, names in OUTPUTS.items():
    for net, name in zip(("Q", "QN"), names):
        drawing.label(name, snap(labels[net].x), snap(origins[stage] + labels[net].y), "Metal3")
drawing.label("VSS", snap(labels["VSS"].x), snap(origins[0] + labels["VSS"].y))

# Write the cell
drawing.box("prBoundary", 0, 0, width, height)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
drawing.save(OUT)
print(f"rotator.py: wrote {OUT}, {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
