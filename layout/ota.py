# OTA layout

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13
from sg13 import PAD_HALF_WIDTH, gate_contact, snap, um

SIZING = globals().get("sizing", "blocks/modulator/sizing.toml")
OUT = globals().get("out", "build/gds/ota.gds")

TAP = 1.0
GAP = 1.5
TRUNK_PITCH = 0.6
PITCH = sg13.Router.PITCH
# Input pair: rows of M1 and M2 chains, each row holding two chains of each device
PAIR_ROWS = 4
ROW_CHAINS = 2
PAIR_GAP = 0.6
# Rows that face each other across a gate channel of two tracks, with their gate bars 0.24 um apart (Gat.b)
GATE_GAP = 1.2
# Chains within one PMOS mirror
GROUP_GAP = 1.0
# Fold switches above MN2, their gates 0.24 um from its gate (Gat.b)
SWITCH_LIFT = 0.6

# Narrowest devices for the wiring around them, found with the kit's DRC
AREA = "the smallest width whose strip and via pad meet the Metal1 area (M1.d)"
BARE = "the smallest width whose strips without a via meet the Metal1 area (M1.d)"
NARROWEST = {
    "tail": [("w/ng", 0.57, BARE)],
    "pcas_sink": [("w/ng", 0.57, BARE)],
    "input": [("w/ng", 1.59, "the narrowest finger whose rows hold the four source and drain tracks")],
    "pmirror": [("w/ng", 0.4, AREA)],
    "pcascode": [("w/ng", 0.4, AREA)],
    "ncascode": [("w/ng", 0.4, AREA)],
    "tail_cascode": [("w/ng", 0.395, AREA)],
    "nswitch": [("w/ng", 0.4, AREA)],
    "pswitch": [("w/ng", 0.4, AREA)],
}


def grid_up(value, pitch=sg13.TAP_PITCH):
    return snap(math.ceil(value / pitch - 1e-6) * pitch)


def size(role, kind, stacked=False, fingers=False):
    width, length, count, series = sg13.device_size(roles, "ota", role, kind, fingers=fingers, stack=stacked,
                                                    limits=NARROWEST.get(role, ()))
    return width, length, count if fingers else series


def middle(span):
    return snap(sum(span) / 2)


def shield(channel, slot, right):
    """A VSS track from the guard ring's left side in one slot of a channel, out to x = right."""
    name, y = f"{channel}_shield", router.slots[channel][slot]
    router.channel(name, y, y)
    router.pin("VSS", name, snap(ring.left + TAP / 2), y)
    router.extend(name, "VSS", right)


def switches(kind, device, x, y, side):
    """Four switches in one chain, strips X1 Y1 X3 Y3 X1 and gates a b a b, each gate contacted on its own."""
    chain = sg13.Chain(drawing, kind, device[0], [device[1]] * 4, x, y)
    contacts = [gate_contact(drawing, chain, index, index, side) for index in range(4)]
    return chain, contacts


# Read the sizing
roles = sg13.read_devices(SIZING, "ota")
tail = size("tail", "nmos")
inputs = size("input", "nmos", fingers=True)
rdeg = size("rdeg", "rhigh", stacked=True)
pmirror = size("pmirror", "pmos")
pcascode = size("pcascode", "pmos")
nmirror = size("nmirror", "nmos", stacked=True)
ncascode = size("ncascode", "nmos")
tail_cascode = size("tail_cascode", "nmos")
nswitch = size("nswitch", "nmos")
pswitch = size("pswitch", "pmos")
sink = size("pcas_sink", "nmos", stacked=True)
pdiode = size("pcas_diode", "pmos", stacked=True)
ndiode = size("ncas_diode", "nmos", stacked=True)

# Check what the floorplan assumes
if tail[0] != sink[0]:
    sg13.fail(f"ota.py: MB and MBP share diffusion and need one width, not {tail[0]} and {sink[0]}")
if rdeg[2] % 2:
    sg13.fail("ota.py: RDEG needs an even number of segments, so that S1 and S2 end on the same side")
if inputs[2] % (2 * PAIR_ROWS * ROW_CHAINS):
    sg13.fail(f"ota.py: M1 and M2 are drawn as {PAIR_ROWS} rows of {ROW_CHAINS} chains each, with sources at both "
              f"ends of a chain, so their ng must be a multiple of {2 * PAIR_ROWS * ROW_CHAINS}, not {inputs[2]}")
print(f"ota.py: drawing from {SIZING}")

drawing = sg13.Drawing("ota")
router = sg13.FixedRouter(drawing)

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

# Leave two columns between the S1 trunk and the pair for the TC1 and TC2 trunks
tail_trunks = {"TC1": snap(s1[0] + TRUNK_PITCH), "TC2": snap(s1[0] + 2 * TRUNK_PITCH)}
pair_x = snap(3.0 + 2 * TRUNK_PITCH)

# Place the input pair in rows ABAB, BABA, ABAB, BABA about a common centroid
finger = snap(inputs[0] / inputs[2])
per_chain = inputs[2] // (PAIR_ROWS * ROW_CHAINS)
pair_pitch = snap(per_chain * (inputs[1] + 2 * sg13.GATE_OFFSET - sg13.DIFFUSION_END) + sg13.DIFFUSION_END + PAIR_GAP)
pair_rows, pair_strips = [], []
y = snap(strip0 + TAP + 0.55)
for index in range(PAIR_ROWS):
    order = ("M1", "M2") if index % 2 == 0 else ("M2", "M1")
    row = [(order[column % 2], sg13.Chain(drawing, "nmos", finger, [inputs[1]] * per_chain,
                                          snap(pair_x + column * pair_pitch), y))
           for column in range(2 * ROW_CHAINS)]
    pair_rows.append(row)
    top = row[0][1].top
    if index % 2 == 0:
        y = snap(top + GATE_GAP)
    elif index < PAIR_ROWS - 1:
        pair_strips.append(grid_up(top + 0.55))
        y = snap(pair_strips[-1] + TAP + 0.55)
pair_right = max(chain.right for row in pair_rows for _, chain in row)

# Place MTC2 and MTC1 beside the M2 and M1 chains that end the top two rows, with their gate bars in the rows'
# gate channel. A cascode taller than a pair row moves the strip above the pair up.
lower, upper = pair_rows[-2][0][1], pair_rows[-1][0][1]
mtc2 = sg13.Chain(drawing, "nmos", tail_cascode[0], [tail_cascode[1]], snap(pair_right + PAIR_GAP),
                  snap(max(lower.y, lower.top - tail_cascode[0])))
mtc1 = sg13.Chain(drawing, "nmos", tail_cascode[0], [tail_cascode[1]], mtc2.x, snap(mtc2.top + GATE_GAP))

# Keep the strip above the pair 0.3 um from its gates (pSD.j)
strip_a = grid_up(max(upper.top, mtc1.top) + 0.55)

# Place row A: tail switches, tails, bias
y_a = snap(strip_a + TAP + 0.26 + 2 * PITCH + 0.8)
tail_switches, tail_gates = switches("nmos", nswitch, pair_x, y_a, "below")
tails = sg13.Chain(drawing, "nmos", tail[0], [tail[1]] * 2, tail_switches.right + GAP, y_a)
bias = sg13.Chain(drawing, "nmos", tail[0], [tail[1]] + [sink[1]] * sink[2], tails.right + GAP, y_a)
row_a_top = max(chain.top for chain in (tail_switches, tails, bias))

# Place row B: MN1 and MN3 about their common VSS
y_b = snap(row_a_top + 0.4 + 3 * PITCH + 0.75)
fold = sg13.Chain(drawing, "nmos", nmirror[0], [nmirror[1]] * (2 * nmirror[2]), 6.6, y_b)
fold.lengthen(drawing, "up")

# Place row C: MNC, shifted so that its strips miss row B's
ndio = sg13.Chain(drawing, "nmos", ndiode[0], [ndiode[1]] * ndiode[2], 7.2, snap(fold.top + 1.3))
ndio.lengthen(drawing, "up")

# Keep the next substrate strip 0.3 um from NMOS gates (pSD.j)
strip1 = grid_up(ndio.top + 0.55)

# Place row D: MPC and MPN about their common VDDA
well_x, well_y = 2.0, snap(strip1 + TAP + 0.9)
y_d = snap(well_y + TAP + 0.8)
pdio = sg13.Chain(drawing, "pmos", pdiode[0], [pdiode[1]] * (2 * pdiode[2]), well_x + TAP + 1.0, y_d)
pdio.lengthen(drawing, "up")

# Place row E: each PMOS mirror as cascode, switches, mirror pair and cascode, the switches level with the top.
# Raise narrow rows, so that channel C4 keeps room for eleven tracks.
y_e = snap(max(pdio.top + 1.4, pdio.top + 0.5 + 10 * PITCH + 0.3 - max(pmirror[0], pcascode[0])))
row_e_top = snap(y_e + max(pmirror[0], pcascode[0]))
mirrors = []
x = well_x + TAP + 1.0
for diode, out, letter in (("D1", "VOUT", "A"), ("D2", "FOLD", "B")):
    inner = sg13.Chain(drawing, "pmos", pcascode[0], [pcascode[1]], x, y_e)
    chain, contacts = switches("pmos", pswitch, snap(inner.right + GROUP_GAP), max(y_e, snap(row_e_top - pswitch[0])),
                               "above")
    pair = sg13.Chain(drawing, "pmos", pmirror[0], [pmirror[1]] * 2, snap(chain.right + GROUP_GAP), y_e)
    outer = sg13.Chain(drawing, "pmos", pcascode[0], [pcascode[1]], snap(pair.right + GROUP_GAP), y_e)
    mirrors.append((diode, out, letter, inner, pair, outer, chain, contacts))
    x = snap(outer.right + GAP)

# Draw the well and its ntap ring
well_top = snap(max(chain.top for *_, chain, _ in mirrors) + sg13.GATE_EXTENSION + sg13.CONTACT_BAR + 0.4 + TAP)
well_right = max(pdio.right, max(outer.right for *_, outer, _, _ in mirrors)) + 0.5 + TAP
well = drawing.ring("ntap1", well_x, well_y, well_right, well_top)
drawing.box("NWell", well.left - 0.3, well.bottom - 0.3, well.right + 0.3, well.top + 0.3)

# Place MN2 and MN4 beside the well, 1 um from the nBuLay of its ntap (NBL.e), with their gate bars below
y_m = snap(strip1 + TAP + 0.85)
mn2 = sg13.Chain(drawing, "nmos", ncascode[0], [ncascode[1]], snap(well.right + 1.5), y_m)
mn4 = sg13.Chain(drawing, "nmos", ncascode[0], [ncascode[1]], snap(mn2.right + 1.0), y_m)

# Place the fold switches above MN2
switch_width = snap(4 * (nswitch[1] + 2 * sg13.GATE_OFFSET - sg13.DIFFUSION_END) + sg13.DIFFUSION_END)
fold_switches, fold_gates = switches("nmos", nswitch, snap(middle(mn2.gates[0]) - switch_width / 2),
                                     snap(max(mn2.top, row_e_top) + SWITCH_LIFT), "above")

# Draw the guard ring and the substrate strips across it
trunks = ("VINP", "VINN", "D1", "D2", "FOLD", "PCAS", "NCAS", "NF1", "NF3")
trunk_x = snap(max(pair_right, mtc1.right, fold.right, ndio.right, mn4.right) + 1.2)
gate_top = max(chain.top for chain in [fold_switches] + [chain for *_, chain, _ in mirrors]) + sg13.CONTACT_OFFSET
width = max(bank_x + res_l + 0.61 + 0.34 + TAP, trunk_x + len(trunks) * TRUNK_PITCH + 1.0)
height = max(well.top + 0.8 + TAP, fold_switches.top + sg13.GATE_EXTENSION + sg13.CONTACT_BAR + 0.4 + TAP,
             gate_top + 5 * PITCH + 0.3)
ring = drawing.ring("ptap1", 0, 0, width, height)
for y in [strip0] + pair_strips + [strip_a, strip1]:
    drawing.place("ptap1", {"w": um(ring.width()), "l": um(TAP)}, 0, y)
print(f"ota.py: placed {segments} resistor segments, M1 and M2 as {PAIR_ROWS} rows of {finger:g} um fingers, "
      "and the MOS rows")

# Contact the gates
ibias_bias = bias.bar(drawing, 0, len(bias.gates) - 1, "below", middle(bias.gates[0]))
ibias_tails = tails.bar(drawing, 0, 1, "below", middle(tails.gates[0]))
ncas_mn2 = mn2.bar(drawing, 0, 0, "below")
ncas_mn4 = mn4.bar(drawing, 0, 0, "below")
ncas_tails = [mtc2.bar(drawing, 0, 0, "above"), mtc1.bar(drawing, 0, 0, "below")]
fold_gate = fold.bar(drawing, 0, len(fold.gates) - 1, "below", middle(fold.gates[1]))
ncas_gate = ndio.bar(drawing, 0, len(ndio.gates) - 1, "below", middle(ndio.gates[-1]))
pcas_gate = pdio.bar(drawing, 0, len(pdio.gates) - 1, "below", middle(pdio.gates[0]))

# Route the input pair: sources and drains over each row, gates between facing rows
for index, row in enumerate(pair_rows):
    channel, gates = f"R{index}", f"G{index // 2}"
    router.channel(channel, *row[0][1].span())
    if index % 2 == 0:
        router.channel(gates, snap(row[0][1].top + 0.33), snap(row[0][1].top + GATE_GAP - 0.33))
    side, gate = ("above", 0) if index % 2 == 0 else ("below", per_chain - 1)
    for device, chain in row:
        source, drain, vin = ("S1", "D1", "VINP") if device == "M1" else ("S2", "D2", "VINN")
        for strip, x in enumerate(chain.terminals):
            router.pin(drain if strip % 2 else source, channel, x, *chain.span())
        contact = chain.bar(drawing, 0, per_chain - 1, side, middle(chain.gates[gate]))
        router.pin(vin, gates, *contact, via=False)

# Route the tail cascodes, with both gates on one NCAS track over row 3. TC1 and TC2 run over the substrate strips
# above and below them, because the narrowest pair rows hold only their own four tracks.
router.channel("strip_pair", pair_strips[-1] + TAP / 2, pair_strips[-1] + TAP / 2)
router.channel("strip_a", strip_a + TAP / 2, strip_a + TAP / 2)
for chain, drain, node, channel, strip in ((mtc2, "S2", "TC2", "R2", "strip_pair"),
                                           (mtc1, "S1", "TC1", "R3", "strip_a")):
    router.pin(drain, channel, chain.terminals[0], *chain.span())
    router.pin(node, strip, chain.terminals[1], *chain.span())
for contact in ncas_tails:
    router.pin("NCAS", "R3", *contact, via=False)

# Route the resistor ends up the left side
router.pin("S1", "R0", *s1)
router.pin("S2", "R0", *s2)
router.trunk("S1", s1[0])
router.trunk("S2", s2[0])

# Give paired nets of the input pair tracks of one length
drains = max(snap(trunk_x + trunks.index(net) * TRUNK_PITCH) for net in ("D1", "D2"))
for index in range(PAIR_ROWS):
    for net, x in (("S1", s2[0]), ("S2", s2[0]), ("D1", drains), ("D2", drains)):
        router.extend(f"R{index}", net, x)
for index in range(PAIR_ROWS // 2):
    for net in ("VINP", "VINN"):
        router.extend(f"G{index}", net, pair_x)
for net in ("VINP", "VINN"):
    router.extend("G0", net, ring.right - PAD_HALF_WIDTH)

# Route C0: bias, tail and switch gates
router.channel("C0", strip_a + TAP + 0.26, y_a - 0.34)
router.pin("IBIAS", "C0", bias.terminals[0], *bias.span())
router.pin("IBIAS", "C0", *ibias_bias, via=False)
router.pin("IBIAS", "C0", *ibias_tails, via=False)
for net, contact in zip(("SWTN", "SWT", "SWTN", "SWT"), tail_gates):
    router.pin(net, "C0", *contact, via=False)
for net in ("IBIAS", "SWT", "SWTN"):
    router.extend("C0", net, ring.left + PAD_HALF_WIDTH)
router.tie("C0", "VSS", strip_a + TAP / 2)
router.pin("VSS", "C0", bias.terminals[1], *bias.span())
router.pin("VSS", "C0", tails.terminals[1], *tails.span())

# Shield IBIAS from the switch lines
# IBIAS takes the lowest C0 track and the switch lines the top two, with a VSS track from the ring between, because
# every edge of SWT and SWTN would otherwise kick the tail gates through the sidewall capacitance.
router.fix("C0", "IBIAS", 0)
router.fix("C0", "SWT", 2)
router.fix("C0", "SWTN", 3)
shield("C0", 1, snap(tail_switches.right + 0.5))

# Route C1: drains of row A, ends and gates of row B
router.channel("C1", row_a_top + 0.4, y_b - 0.75)
for net, x in zip(("TC1", "T1", "TC2", "T2", "TC1"), tail_switches.terminals):
    router.pin(net, "C1", x, *tail_switches.span())
router.pin("T1", "C1", tails.terminals[0], *tails.span())
router.pin("T2", "C1", tails.terminals[2], *tails.span())
router.pin("PCAS", "C1", bias.terminals[-1], *bias.span())
router.pin("NF1", "C1", fold.terminals[0], *fold.span())
router.pin("NF3", "C1", fold.terminals[-1], *fold.span())
router.pin("FOLD", "C1", *fold_gate, via=False)

# Route C2: NCAS diode
router.channel("C2", y_b + 0.75, y_b + 0.75)
router.pin("NCAS", "C2", ndio.terminals[-1], *ndio.span())
router.pin("NCAS", "C2", *ncas_gate, via=False)

# Tie rows B and C to the upper substrate strip
router.tie("strip1", "VSS", strip1 + TAP / 2)
router.pin("VSS", "strip1", fold.terminals[nmirror[2]], *fold.span())
router.pin("VSS", "strip1", ndio.terminals[0], *ndio.span())

# Route C3: row D, and gates of MN2 and MN4
router.channel("C3", well.bottom - 0.6, y_d - 0.75)
router.pin("PCAS", "C3", pdio.terminals[0], *pdio.span())
router.pin("PCAS", "C3", *pcas_gate, via=False)
router.pin("NCAS", "C3", pdio.terminals[-1], *pdio.span())
router.pin("NCAS", "C3", *ncas_mn2, via=False)
router.pin("NCAS", "C3", *ncas_mn4, via=False)

# Route C4: row E, its switches, MN2, MN4 and the fold switches
router.channel("C4", pdio.top + 0.5, row_e_top - 0.3)
for diode, out, letter, inner, pair, outer, chain, _ in mirrors:
    cascode_1, mirror_1, cascode_3, mirror_3 = f"C{letter}1", f"P{letter}1", f"C{letter}3", f"P{letter}3"
    router.pin(diode, "C4", inner.terminals[0], *inner.span())
    router.pin(cascode_1, "C4", inner.terminals[1], *inner.span())
    router.pin(mirror_1, "C4", pair.terminals[0], *pair.span())
    router.pin(mirror_3, "C4", pair.terminals[2], *pair.span())
    router.pin(cascode_3, "C4", outer.terminals[0], *outer.span())
    router.pin(out, "C4", outer.terminals[1], *outer.span())
    router.pin(diode, "C4", *pair.bar(drawing, 0, 1, "below", middle(pair.gates[1])), via=False)
    for cascode in (inner, outer):
        router.pin("PCAS", "C4", *cascode.bar(drawing, 0, 0, "below"), via=False)
    for net, x in zip((cascode_1, mirror_1, cascode_3, mirror_3, cascode_1), chain.terminals):
        router.pin(net, "C4", x, *chain.span())
router.pin("FOLD", "C4", mn2.terminals[0], *mn2.span())
router.pin("CN1", "C4", mn2.terminals[1], *mn2.span())
router.pin("CN3", "C4", mn4.terminals[0], *mn4.span())
router.pin("VOUT", "C4", mn4.terminals[1], *mn4.span())
for net, x in zip(("CN1", "NF1", "CN3", "NF3", "CN1"), fold_switches.terminals):
    router.pin(net, "C4", x, *fold_switches.span())
router.extend("C4", "VOUT", ring.right - PAD_HALF_WIDTH)

# Route the switch gates over the top of the cell, away from the high-impedance nets
router.channel("CT", snap(gate_top + PITCH), snap(gate_top + 5 * PITCH))
for *_, contacts in mirrors:
    for net, contact in zip(("SWP", "SWPN", "SWP", "SWPN"), contacts):
        router.pin(net, "CT", *contact, via=False)
for net, contact in zip(("SWFN", "SWF", "SWFN", "SWF"), fold_gates):
    router.pin(net, "CT", *contact, via=False)
for net in ("SWP", "SWPN", "SWF", "SWFN"):
    router.extend("CT", net, ring.left + PAD_HALF_WIDTH)

# Shield the mirror nodes from the switch lines
# The lowest CT track was SWP's, and the extracted OTA coupled it with about 0.2 fF each to D1, PA3 and another mirror
# node while SWPN coupled about 0.01 fF: at each exchange that unequal charge moved the mirror gates and left an
# offset in the clocked average. A VSS track from the ring now takes the lowest slot, under all four switch lines.
for slot, net in enumerate(("SWP", "SWPN", "SWFN", "SWF"), start=1):
    router.fix("CT", net, slot)
shield("CT", 0, max(contact[0] for contact in fold_gates) + 0.5)

# Join the channels
for index, net in enumerate(trunks):
    router.trunk(net, snap(trunk_x + index * TRUNK_PITCH))
for net, x in tail_trunks.items():
    router.trunk(net, x)
tracks = router.route()
print(f"ota.py: routed {len(tracks)} tracks, {len(router.trunks)} trunks")

# Tie the PMOS sources to the well ring in Metal1
drawing.vwire("Metal1", pdio.terminals[pdiode[2]], well.bottom + TAP - 0.1, pdio.y + 0.1)
for _, _, _, _, pair, *_ in mirrors:
    drawing.vwire("Metal1", pair.terminals[1], pair.top - 0.1, well.top - TAP + 0.1)

# Label the ports
drawing.label("VSS", ring.left + TAP / 2, ring.center().y)
drawing.label("VDDA", well.left + TAP / 2, well.center().y)
for channel, net in (("C0", "IBIAS"), ("C0", "SWT"), ("C0", "SWTN"), ("CT", "SWP"), ("CT", "SWPN"), ("CT", "SWF"),
                     ("CT", "SWFN")):
    drawing.label(net, ring.left + 0.3, tracks[(channel, net)], "Metal3")
for channel, net in (("G0", "VINP"), ("G0", "VINN"), ("C4", "VOUT")):
    drawing.label(net, ring.right - 0.3, tracks[(channel, net)], "Metal3")

# Write the cell
drawing.box("prBoundary", ring.left, ring.bottom, ring.right, ring.top)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
drawing.save(OUT)
print(f"ota.py: wrote {OUT}, {ring.width():.2f} x {ring.height():.2f} um")
