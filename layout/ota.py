# OTA layout

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13
from sg13 import PAD_HALF_WIDTH, snap, um

SIZING = globals().get("sizing", "blocks/modulator/sizing.toml")
OUT = globals().get("out", "build/gds/ota.gds")

TAP = 1.0
GAP = 1.5
TRUNK_PITCH = 0.6

# Narrowest devices for the wiring around them, found with the kit's DRC
AREA = "the smallest width whose strip and via pad meet the Metal1 area (M1.d)"
BARE = "the smallest width whose strips without a via meet the Metal1 area (M1.d)"
# Channel C4 is 0.6 um taller than the PMOS mirrors are wide and holds five nets at a 0.46 um pitch
CHANNEL = "the narrowest whose rows leave channel C4 room for its five tracks"
NARROWEST = {
    "tail": [("w/ng", 0.57, BARE)],
    "pcas_sink": [("w/ng", 0.57, BARE)],
    "input": [("w/ng", 0.4, AREA)],
    "pmirror": [("w/ng", 1.24, CHANNEL)],
    "pcascode": [("w/ng", 1.24, CHANNEL)],
    "ncascode": [("w/ng", 0.42, "the smallest width whose drain and source stubs keep their Metal2 spacing (M2.b)")],
}


def grid_up(value, pitch=sg13.TAP_PITCH):
    return snap(math.ceil(value / pitch - 1e-6) * pitch)


def size(role, kind, stacked=False):
    width, length, _, count = sg13.device_size(roles, "ota", role, kind, stack=stacked, limits=NARROWEST.get(role, ()))
    return width, length, count


def middle(span):
    return snap(sum(span) / 2)


# Read the sizing
roles = sg13.read_devices(SIZING, "ota")
tail = size("tail", "nmos")
inputs = size("input", "nmos")
rdeg = size("rdeg", "rhigh", stacked=True)
pmirror = size("pmirror", "pmos")
pcascode = size("pcascode", "pmos")
nmirror = size("nmirror", "nmos", stacked=True)
ncascode = size("ncascode", "nmos")
sink = size("pcas_sink", "nmos", stacked=True)
pdiode = size("pcas_diode", "pmos", stacked=True)
ndiode = size("ncas_diode", "nmos", stacked=True)

# Check what the floorplan assumes
for first, second, devices in ((tail, sink, "MB and MBP"), (pmirror, pcascode, "the PMOS mirrors and cascodes")):
    if first[0] != second[0]:
        sg13.fail(f"ota.py: {devices} share diffusion and need one width, not {first[0]} and {second[0]}")
if rdeg[2] % 2:
    sg13.fail("ota.py: RDEG needs an even number of segments, so that S1 and S2 end on the same side")
print(f"ota.py: drawing from {SIZING}")

drawing = sg13.Drawing("ota")
router = sg13.Router(drawing)

# Place the resistor segments along x, S1 at the top
bank_x, bank_y = 2.5, 2.0
res_w, res_l, segments = rdeg
res_pitch = snap(res_w + 0.2)
rows = [snap(bank_y + (segments - 1 - index) * res_pitch) for index in range(segments)]
for y in rows:
    drawing.place("rhigh", {"w": um(res_w), "l": um(res_l), "Calculate": "R"}, bank_x + res_l, y, rotation=90)

# Join the heads into a serpentine
left_head = (snap(bank_x - 0.41), snap(bank_x - 0.15))
right_head = (snap(bank_x + res_l + 0.15), snap(bank_x + res_l + 0.41))
for index in range(segments - 1):
    head = right_head if index % 2 == 0 else left_head
    drawing.box("Metal1", head[0], rows[index + 1] + 0.02, head[1], rows[index] + res_w - 0.02)

# Move the S2 via sideways, since its riser passes the S1 via
s1 = (snap(bank_x - 0.28), snap(rows[0] + res_w / 2))
s2 = (snap(bank_x - 1.1), snap(rows[-1] + res_w / 2))
drawing.hwire("Metal1", s2[0], s1[0], s2[1], 0.26)

# Keep the substrate strip 0.31 um from the resistor's EXTBlock (EXTB.c)
strip0 = grid_up(rows[0] + res_w + 0.2 + 0.34)

# Place row A: bias, tails and input pair
y_a = snap(strip0 + TAP + 0.26 + 4 * router.PITCH + 0.75)
bias = sg13.Chain(drawing, "nmos", tail[0], [tail[1]] + [sink[1]] * sink[2], 3.0, y_a)
tails = sg13.Chain(drawing, "nmos", tail[0], [tail[1]] * 2, bias.right + GAP, y_a)
m1 = sg13.Chain(drawing, "nmos", inputs[0], [inputs[1]], tails.right + GAP, y_a)
m2 = sg13.Chain(drawing, "nmos", inputs[0], [inputs[1]], m1.right + 1.0, y_a)
row_a_top = max(chain.top for chain in (bias, tails, m1, m2))

# Place row B: MN1 and MN3 about their common VSS
y_b = snap(row_a_top + 0.4 + 5 * router.PITCH + 0.75)
fold = sg13.Chain(drawing, "nmos", nmirror[0], [nmirror[1]] * (2 * nmirror[2]), 3.6, y_b)
fold.lengthen(drawing, "up")

# Place row C: MNC, shifted so that its strips miss row B's
ndio = sg13.Chain(drawing, "nmos", ndiode[0], [ndiode[1]] * ndiode[2], 4.2, snap(fold.top + 1.3))
ndio.lengthen(drawing, "up")

# Keep the next substrate strip 0.3 um from NMOS gates (pSD.j)
strip1 = grid_up(ndio.top + 0.55)

# Place row D: MPC and MPN about their common VDDA
well_x, well_y = 2.0, snap(strip1 + TAP + 0.9)
y_d = snap(well_y + TAP + 0.8)
pdio = sg13.Chain(drawing, "pmos", pdiode[0], [pdiode[1]] * (2 * pdiode[2]), well_x + TAP + 1.0, y_d)
pdio.lengthen(drawing, "up")

# Place row E: the two PMOS mirrors with their cascodes
y_e = snap(pdio.top + 1.4)
mirror_lengths = [pcascode[1], pmirror[1], pmirror[1], pcascode[1]]
pa = sg13.Chain(drawing, "pmos", pmirror[0], mirror_lengths, well_x + TAP + 1.0, y_e)
pb = sg13.Chain(drawing, "pmos", pmirror[0], mirror_lengths, pa.right + GAP, y_e)

# Draw the well and its ntap ring
well_top = snap(max(pa.top, pb.top) + 0.5 + TAP)
well_right = max(pdio.right, pb.right) + 0.5 + TAP
well = drawing.ring("ntap1", well_x, well_y, well_right, well_top)
drawing.box("NWell", well.left - 0.3, well.bottom - 0.3, well.right + 0.3, well.top + 0.3)

# Place MN2 and MN4 beside the well, 1 um from the nBuLay of its ntap (NBL.e)
y_m = snap(strip1 + TAP + 0.55)
mn2 = sg13.Chain(drawing, "nmos", ncascode[0], [ncascode[1]], snap(well.right + 1.5), y_m)
mn4 = sg13.Chain(drawing, "nmos", ncascode[0], [ncascode[1]], snap(mn2.right + 1.0), y_m)

# Draw the guard ring and the substrate strips across it
trunks = ("D1", "D2", "FOLD", "PCAS", "NCAS", "NF1", "NF3")
trunk_x = snap(max(fold.right, ndio.right, mn4.right) + 1.2)
width = max(bank_x + res_l + 0.61 + 0.34 + TAP, trunk_x + len(trunks) * TRUNK_PITCH + 1.0)
height = max(well.top + 0.8, mn4.top + 0.48 + 0.33) + TAP
ring = drawing.ring("ptap1", 0, 0, width, height)
for y in (strip0, strip1):
    drawing.place("ptap1", {"w": um(ring.width()), "l": um(TAP)}, 0, y)
print(f"ota.py: placed {segments} resistor segments and the MOS rows")

# Contact the gates
ibias_bias = bias.bar(drawing, 0, len(bias.gates) - 1, "below", middle(bias.gates[0]))
ibias_tails = tails.bar(drawing, 0, 1, "below", middle(tails.gates[0]))
vinp = m1.bar(drawing, 0, 0, "below")
vinn = m2.bar(drawing, 0, 0, "below")
ncas_mn2 = mn2.bar(drawing, 0, 0, "above")
ncas_mn4 = mn4.bar(drawing, 0, 0, "above")
fold_gate = fold.bar(drawing, 0, len(fold.gates) - 1, "below", middle(fold.gates[1]))
ncas_gate = ndio.bar(drawing, 0, len(ndio.gates) - 1, "below", middle(ndio.gates[-1]))
pcas_gate = pdio.bar(drawing, 0, len(pdio.gates) - 1, "below", middle(pdio.gates[0]))
d1_gate = pa.bar(drawing, 1, 2, "below", middle(pa.gates[1]))
d2_gate = pb.bar(drawing, 1, 2, "below", middle(pb.gates[1]))
pcas_cascodes = [chain.bar(drawing, index, index, "below") for chain in (pa, pb) for index in (0, 3)]

# Define the channels
router.channel("C0", strip0 + TAP + 0.26, y_a - 0.75)
router.channel("C1", row_a_top + 0.4, y_b - 0.75)
router.channel("C2", y_b + 0.75, y_b + 0.75)
router.channel("C3", well.bottom - 0.6, y_d - 0.75)
router.channel("C4", pdio.top + 0.5, pa.top - 0.3)

# Route C0: resistor ends, tails, input gates and bias
router.pin("S1", "C0", *s1)
router.pin("S2", "C0", *s2)
router.pin("S1", "C0", tails.terminals[0], *tails.span())
router.pin("S2", "C0", tails.terminals[2], *tails.span())
router.pin("S1", "C0", m1.terminals[0], *m1.span())
router.pin("S2", "C0", m2.terminals[0], *m2.span())
router.pin("IBIAS", "C0", bias.terminals[0], *bias.span())
router.pin("IBIAS", "C0", *ibias_bias, via=False)
router.pin("IBIAS", "C0", *ibias_tails, via=False)
router.pin("VINP", "C0", *vinp, via=False)
router.pin("VINN", "C0", *vinn, via=False)
router.extend("C0", "IBIAS", ring.left + PAD_HALF_WIDTH)
router.extend("C0", "VINP", ring.right - PAD_HALF_WIDTH)
router.extend("C0", "VINN", ring.right - PAD_HALF_WIDTH)
router.tie("C0", "VSS", strip0 + TAP / 2)
router.pin("VSS", "C0", bias.terminals[1], *bias.span())
router.pin("VSS", "C0", tails.terminals[1], *tails.span())

# Route C1: drains of row A, ends and gates of row B
router.pin("PCAS", "C1", bias.terminals[-1], *bias.span())
router.pin("D1", "C1", m1.terminals[1], *m1.span())
router.pin("D2", "C1", m2.terminals[1], *m2.span())
router.pin("NF1", "C1", fold.terminals[0], *fold.span())
router.pin("NF3", "C1", fold.terminals[-1], *fold.span())
router.pin("FOLD", "C1", *fold_gate, via=False)

# Route C2: NCAS diode
router.pin("NCAS", "C2", ndio.terminals[-1], *ndio.span())
router.pin("NCAS", "C2", *ncas_gate, via=False)

# Tie rows B and C to the upper substrate strip
router.tie("strip1", "VSS", strip1 + TAP / 2)
router.pin("VSS", "strip1", fold.terminals[nmirror[2]], *fold.span())
router.pin("VSS", "strip1", ndio.terminals[0], *ndio.span())

# Route C3: row D, and sources and gates of MN2 and MN4
router.pin("PCAS", "C3", pdio.terminals[0], *pdio.span())
router.pin("PCAS", "C3", *pcas_gate, via=False)
router.pin("NCAS", "C3", pdio.terminals[-1], *pdio.span())
router.pin("NCAS", "C3", *ncas_mn2, via=False)
router.pin("NCAS", "C3", *ncas_mn4, via=False)
router.pin("NF1", "C3", mn2.terminals[1], *mn2.span())
router.pin("NF3", "C3", mn4.terminals[0], *mn4.span())

# Route C4: row E, and drains of MN2 and MN4
router.pin("D1", "C4", pa.terminals[0], *pa.span())
router.pin("D1", "C4", *d1_gate, via=False)
router.pin("VOUT", "C4", pa.terminals[-1], *pa.span())
router.pin("D2", "C4", pb.terminals[0], *pb.span())
router.pin("D2", "C4", *d2_gate, via=False)
router.pin("FOLD", "C4", pb.terminals[-1], *pb.span())
for gate in pcas_cascodes:
    router.pin("PCAS", "C4", *gate, via=False)
router.pin("FOLD", "C4", mn2.terminals[0], *mn2.span())
router.pin("VOUT", "C4", mn4.terminals[1], *mn4.span())
router.extend("C4", "VOUT", ring.right - PAD_HALF_WIDTH)

# Join the channels
for index, net in enumerate(trunks):
    router.trunk(net, snap(trunk_x + index * TRUNK_PITCH))
tracks = router.route()
print(f"ota.py: routed {len(tracks)} tracks, {len(router.trunks)} trunks")

# Tie the PMOS sources to the well ring in Metal1
drawing.vwire("Metal1", pdio.terminals[pdiode[2]], well.bottom + TAP - 0.1, pdio.y + 0.1)
for chain in (pa, pb):
    drawing.vwire("Metal1", chain.terminals[2], chain.top - 0.1, well.top - TAP + 0.1)

# Label the ports
drawing.label("VSS", ring.left + TAP / 2, ring.center().y)
drawing.label("VDDA", well.left + TAP / 2, well.center().y)
drawing.label("IBIAS", ring.left + 0.3, tracks[("C0", "IBIAS")], "Metal3")
for channel, net in (("C0", "VINP"), ("C0", "VINN"), ("C4", "VOUT")):
    drawing.label(net, ring.right - 0.3, tracks[(channel, net)], "Metal3")

# Write the cell
drawing.box("prBoundary", ring.left, ring.bottom, ring.right, ring.top)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
drawing.save(OUT)
print(f"ota.py: wrote {OUT}, {ring.width():.2f} x {ring.height():.2f} um")
