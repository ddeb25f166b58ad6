# Comparator layout

import math
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import matched
import sg13
from matched import gate_bar
from sg13 import PAD_HALF_HEIGHT, PAD_HALF_WIDTH, snap, um

SIZING = globals().get("sizing", "blocks/modulator/sizing.toml")
OUT = globals().get("out", "build/gds/comparator.gds")

TAP = 1.0
# An ntap's nBuLay reaches 0.24 um past it, and unrelated N+ diffusion keeps 1 um from that (NBL.e)
NBL_CLEARANCE = 1.3
PAIR_GAP = 0.6
TAIL_ROW_GAP = 0.6
# MT rows of three fingers span the cell above the column, rows of two fill the side
TOP_FINGERS, TOP_ROWS = 3, 2
# Gate bar distances from the diffusion: past the ends of other gates, past a bar at the usual distance
LEVEL_1 = 0.36
LEVEL_2 = 0.66
# Buffer PMOS stop this far below the well ring, so that their pSD keeps 0.03 um from its ntap (pSD.d1)
BUFFER_TOP_CLEARANCE = 0.35
# Buffer NMOS to PMOS spacing, 0.31 um on each side of the NWell edge (NW.c, NW.d), which also holds a gate contact
BUFFER_GAP = 0.62

# Narrowest devices for the wiring around them, found with the kit's DRC. pre_tail and pre_input are per finger.
AREA = "the smallest width whose strip and via pad meet the Metal1 area (M1.d)"
NARROWEST = {
    "pre_tail": [("w/ng", 1.1, "the narrowest finger whose four-row strap vias keep their Metal1 spacing to the "
                               "next row (M1.b)")],
    "pre_input": [("w/ng", 6.3, "the narrowest finger whose strips reach the PN track (M1.b, M1.d)")],
    "pre_diode": [("w/ng", 0.4, AREA)],
    "pre_cross": [("w/ng", 0.4, AREA)],
    "latch_input": [("w/ng", 0.8, "the narrowest whose strip vias keep their Metal1 spacing (M1.b)")],
    "latch_nmos": [("w/ng", 0.8, "the narrowest whose strip vias keep their Metal1 spacing (M1.b)")],
    "buffer_pmos": [("w/ng", 0.35, "the narrowest that keeps the buffer NMOS 1 um from the well ring's nBuLay (NBL.e)")],
}


def grid_up(value, pitch=sg13.TAP_PITCH):
    return snap(math.ceil(value / pitch - 1e-6) * pitch)


def size(role, kind):
    width, length, count, _ = sg13.device_size(roles, "comparator", role, kind, fingers=True,
                                               limits=NARROWEST.get(role, ()))
    return width, length, count


def single(role, kind):
    return sg13.single_size(roles, "comparator", role, kind, NARROWEST.get(role, ()))


def middle(span):
    return snap(sum(span) / 2)


def pitch(length):
    return snap(length + 2 * sg13.GATE_OFFSET - sg13.DIFFUSION_END)


# Read the sizing
roles = sg13.read_devices(SIZING, "comparator")
tail_w, tail_l, tail_ng = size("pre_tail", "nmos")
input_w, input_l, input_ng = size("pre_input", "nmos")
diode = single("pre_diode", "pmos")
cross = single("pre_cross", "pmos")
clocked = single("latch_tail", "nmos")
latch_in = single("latch_input", "nmos")
latch_n = single("latch_nmos", "nmos")
latch_p = single("latch_pmos", "pmos")
reset = single("latch_reset", "pmos")
buffer_n = single("buffer_nmos", "nmos")
buffer_p = single("buffer_pmos", "pmos")

# Check what the floorplan assumes
side_fingers = tail_ng - TOP_FINGERS * TOP_ROWS
if side_fingers < 2 or side_fingers % 2:
    sg13.fail(f"comparator.py: MT needs an even ng of at least 8 for its rows of two and three, not {tail_ng}")
if input_ng != 2:
    sg13.fail(f"comparator.py: M1 and M2 are drawn as two fingers each, not {input_ng}")
if latch_in[0] != latch_n[0]:
    sg13.fail("comparator.py: MS1 to MS4 share diffusion and need one width")
if reset[1] != latch_p[1]:
    sg13.fail("comparator.py: MR1 and MR2 sit over MS5 and MS6 and need their length")
if buffer_n[1] != buffer_p[1]:
    sg13.fail("comparator.py: each buffer inverter runs one gate through both devices and needs one length")
print(f"comparator.py: drawing from {SIZING}")

drawing = sg13.Drawing("comparator")
wiring = matched.Wiring(drawing)

finger = snap(tail_w / tail_ng)
tail_x = 1.5
tail_rows, tail_bars = [], []


def place_tail(fingers, count, y):
    """Rows of MT from y, in pairs that share a gate bar; an odd last row has a bar of its own above it."""
    for index in range(count):
        row = sg13.Chain(drawing, "nmos", finger, [tail_l] * fingers, tail_x, y)
        tail_rows.append(row)
        if index % 2 == 0:
            tail_bars.append(gate_bar(drawing, row, list(range(fingers)), "above", [middle(row.gates[0])]))
            y = snap(row.top + 2 * sg13.GATE_EXTENSION + sg13.BAR_WIDTH)
        else:
            y = snap(row.top + TAIL_ROW_GAP)
    return tail_rows[-1]


# Place the side rows of MT
place_tail(2, side_fingers // 2, 1.6)
nbias_x = middle(tail_rows[0].gates[0])

# Size the well ring around the widest PMOS row
load_half = pitch(diode[1]) + sg13.DIFFUSION_END / 2
well_width = sg13.tap_length(2 * (load_half + 0.7 + TAP))
xc = snap(tail_rows[0].right + NBL_CLEARANCE + well_width / 2)


def mirror(x):
    return snap(2 * xc - x)


# Place the input pair as two mirrored islands, PN M1 TAIL M2 PP and PP M2 TAIL M1 PN
pair_y = snap(TAP + 0.44 + LEVEL_2 + sg13.BAR_WIDTH)
island_width = snap(2 * pitch(input_l) + sg13.DIFFUSION_END)
left_island = sg13.Chain(drawing, "nmos", input_w / 2, [input_l] * 2, snap(xc - PAIR_GAP / 2 - island_width), pair_y)
right_island = sg13.Chain(drawing, "nmos", input_w / 2, [input_l] * 2, snap(xc + PAIR_GAP / 2), pair_y)

# Keep the middle substrate strip 0.3 um from the NMOS gates (pSD.j)
strip_y = grid_up(left_island.top + sg13.GATE_EXTENSION + 0.32)

# Place MS0 across the axis, turned so that its source faces the strip and its drain the latch
clock_y = snap(strip_y + TAP + 0.38)
drawing.place("nmos", {"w": um(clocked[0]), "l": um(clocked[1]), "ng": "1"}, snap(xc + clocked[0] / 2), clock_y, rotation=90)
clock_gate = (snap(clock_y + sg13.GATE_OFFSET), snap(clock_y + sg13.GATE_OFFSET + clocked[1]))
clock_source = snap(clock_y + sg13.TERMINAL_OFFSET)
clock_drain = snap(clock_gate[1] + sg13.GATE_OFFSET - sg13.TERMINAL_OFFSET)
clock_top = snap(clock_gate[1] + sg13.GATE_OFFSET)

# Place the latch NMOS chain SN MS3 LN MS1 LT MS2 LP MS4 SP, centred on LT
latch_y = snap(clock_top + 0.23 + LEVEL_2)
chain_width = snap(2 * pitch(latch_n[1]) + 2 * pitch(latch_in[1]) + sg13.DIFFUSION_END)
nchain = sg13.Chain(drawing, "nmos", latch_n[0], [latch_n[1], latch_in[1], latch_in[1], latch_n[1]],
                    snap(xc - chain_width / 2), latch_y)
sn_x, ln_x = nchain.terminals[0], nchain.terminals[1]
gate_x = snap(sn_x - pitch(latch_p[1]))

# Draw the well ring above the latch
well_y = snap(nchain.top + NBL_CLEARANCE)
row_a_y = snap(well_y + TAP + 0.85)
row_b_y = snap(row_a_y + latch_p[0] + 0.6)

# Place row A: MS5 and MS6, each under its reset device
ms5 = sg13.Chain(drawing, "pmos", latch_p[0], [latch_p[1]], snap(gate_x - sg13.TERMINAL_OFFSET), row_a_y)
ms6 = sg13.Chain(drawing, "pmos", latch_p[0], [latch_p[1]], snap(mirror(sn_x) - sg13.TERMINAL_OFFSET), row_a_y)

# Place row B: MR1, MR3 and MR4 about their common VDDD, MR2
mr1 = sg13.Chain(drawing, "pmos", reset[0], [reset[1]], snap(gate_x - sg13.TERMINAL_OFFSET), row_b_y)
mr2 = sg13.Chain(drawing, "pmos", reset[0], [reset[1]], snap(mirror(sn_x) - sg13.TERMINAL_OFFSET), row_b_y)
center_width = snap(2 * pitch(reset[1]) + sg13.DIFFUSION_END)
mr34 = sg13.Chain(drawing, "pmos", reset[0], [reset[1]] * 2, snap(xc - center_width / 2), row_b_y)
if mr34.x - mr1.right < 0.21:
    sg13.fail("comparator.py: the reset devices of row B overlap")

# Keep the VDDD rail clear of the clock bar above row B
clock_bar_top = snap(mr34.top + sg13.GATE_EXTENSION + sg13.BAR_WIDTH)
rail = (snap(clock_bar_top + 0.22), snap(clock_bar_top + 0.67))

# Place the loads: ML2 VDDD ML1, then MX2 VDDD MX1, with PP on the left
load_width = snap(2 * pitch(diode[1]) + sg13.DIFFUSION_END)
ml = sg13.Chain(drawing, "pmos", diode[0], [diode[1]] * 2, snap(xc - load_width / 2), snap(rail[1] + 0.2))
cross_width = snap(2 * pitch(cross[1]) + sg13.DIFFUSION_END)
mx = sg13.Chain(drawing, "pmos", cross[0], [cross[1]] * 2, snap(xc - cross_width / 2), snap(ml.top + 1.15))
well = drawing.ring("ntap1", snap(xc - well_width / 2), well_y, snap(xc + well_width / 2), snap(mx.top + sg13.GATE_EXTENSION + 0.6 + TAP))
drawing.box("NWell", well.left - 0.3, well.bottom - 0.3, well.right + 0.3, well.top + 0.3)
print("comparator.py: placed the input pair, the latch and the loads")

# Place the top rows of MT clear of the side rows and of the well
top_y = snap(max(tail_bars[-1] + 0.15 + 2 * sg13.GATE_EXTENSION, well.top + NBL_CLEARANCE))
tail_top = place_tail(TOP_FINGERS, TOP_ROWS, top_y).top
print(f"comparator.py: placed MT as {len(tail_rows)} rows of {finger:g} um fingers")

# Draw the guard ring and the substrate strip beside the input pair
width = snap(well.right + 0.3 + 1.1 + TAP)
height = snap(tail_top + 0.55 + TAP)
ring = drawing.ring("ptap1", 0, 0, width, height)
strip_length = sg13.tap_length(ring.right - (tail_rows[0].right + 0.65))
drawing.place("ptap1", {"w": um(strip_length), "l": um(TAP)}, snap(ring.right - strip_length), strip_y)

# Contact the gates
inn_y = gate_bar(drawing, left_island, [1], "below", [xc], reach=[right_island.gates[0][1]], patch=True)
inp_y = gate_bar(drawing, left_island, [0], "below", [xc], distance=LEVEL_2, reach=[right_island.gates[1][1]], patch=True)
gate_bar(drawing, right_island, [1], "below", [], distance=LEVEL_2)
sp_gate_y = gate_bar(drawing, nchain, [0], "above", [gate_x])
gate_bar(drawing, nchain, [3], "above", [mirror(gate_x)])
pp_gate_y = gate_bar(drawing, nchain, [1], "below", [ln_x], distance=LEVEL_1, patch=True)
gate_bar(drawing, nchain, [2], "below", [mirror(ln_x)], distance=LEVEL_1, patch=True)
ms5_gate_y = gate_bar(drawing, ms5, [0], "below", [gate_x])
gate_bar(drawing, ms6, [0], "below", [mirror(gate_x)])
clock_contact = snap((mr1.right + mr34.x) / 2)
clk_y = gate_bar(drawing, mr34, [0, 1], "above", [clock_contact, mirror(clock_contact)],
                 reach=[mr1.gates[0][0], mr2.gates[0][1]])
ml2_x, ml1_x = snap(ml.gates[0][0] + 0.6), snap(ml.gates[1][1] - 0.6)
mx2_x, mx1_x = snap(mx.gates[0][1] - 0.6), snap(mx.gates[1][0] + 0.6)
ml_gate_y = gate_bar(drawing, ml, [0], "above", [ml2_x], patch=True)
gate_bar(drawing, ml, [1], "above", [ml1_x])
mx_gate_y = gate_bar(drawing, mx, [0], "below", [mx2_x], patch=True)
gate_bar(drawing, mx, [1], "below", [mx1_x])

# Run the MS0 gate out to both clock risers
clock_x = snap(gate_x - 0.75)
clock_gate_y = middle(clock_gate)
drawing.box("GatPoly", clock_x - 0.15, clock_gate[0], mirror(clock_x) + 0.15, clock_gate[1])
for x in (clock_x, mirror(clock_x)):
    drawing.via(x, clock_gate_y, "GatPoly", "Metal2")
    drawing.box("Metal1", x - matched.CONTACT_HALF_WIDTH, clock_gate_y - 0.15, x + matched.CONTACT_HALF_WIDTH, clock_gate_y + 0.15)

# Route the latch nodes: a riser for each drain and each gate pair, and one crossing track each
track_low = snap(well.bottom + TAP / 2 - 0.23)
track_high = snap(well.bottom + TAP / 2 + 0.23)
for net, drain_x, gate_column, track in (("SN", sn_x, mirror(gate_x), track_low),
                                        ("SP", mirror(sn_x), gate_x, track_high)):
    low = wiring.via(net, drain_x, snap(nchain.top - PAD_HALF_HEIGHT - 0.005), "Metal1", "Metal2")[1]
    high = wiring.via(net, drain_x, snap(row_a_y + PAD_HALF_HEIGHT + 0.005), "Metal1", "Metal2")[1]
    wiring.vwire(net, "Metal2", drain_x, low, high)
    wiring.vwire(net, "Metal2", gate_column, sp_gate_y, ms5_gate_y)
    wiring.via(net, drain_x, track, "Metal2", "Metal3")
    wiring.via(net, gate_column, track, "Metal2", "Metal3")
    wiring.hwire(net, "Metal3", drain_x, gate_column, track)
    wiring.vwire(net, "Metal1", drain_x, ms5.top, mr1.y)

# Route LN and LP straight up to their reset devices
for net, x, strip in (("LN", ln_x, mr34.terminals[0]), ("LP", mirror(ln_x), mr34.terminals[2])):
    low = wiring.via(net, x, snap(nchain.top - PAD_HALF_HEIGHT - 0.005), "Metal1", "Metal2")[1]
    high = wiring.via(net, x, middle((mr34.y, mr34.top)), "Metal1", "Metal2")[1]
    wiring.vwire(net, "Metal2", x, low, high)
    wiring.hwire(net, "Metal1", x, strip, high, 0.21)

# Join LT to MS0 and MS0 to the substrate strip
wiring.vwire("LT", "Metal1", xc, clock_drain, nchain.y)
wiring.box("VSS", "Metal1", xc - 0.5, strip_y + TAP - 0.1, xc + 0.5, clock_source + 0.05)

# Route the clock up both sides to the reset gates, and out to the right
for x in (clock_x, mirror(clock_x)):
    wiring.vwire("CLK", "Metal2", x, clock_gate_y, clk_y)
wiring.hwire("CLK", "Metal2", clock_x, mirror(clock_x), clk_y)
wiring.via("CLK", mirror(clock_x), clk_y, "Metal2", "Metal3")
wiring.hwire("CLK", "Metal3", mirror(clock_x), ring.right - PAD_HALF_WIDTH, clk_y)

# Tie the PMOS sources to the rail, the rail and MX to the ring
for x in (ms5.terminals[0], ms6.terminals[1]):
    wiring.vwire("VDDD", "Metal1", x, ms5.top, rail[0] + 0.1)
wiring.vwire("VDDD", "Metal1", xc, mr34.top, rail[0] + 0.1)
wiring.box("VDDD", "Metal1", well.left + 0.1, rail[0], well.right - 0.1, rail[1])
wiring.vwire("VDDD", "Metal1", xc, rail[1] - 0.1, ml.y)
wiring.vwire("VDDD", "Metal1", xc, mx.top, well.top - TAP + 0.1)

# Route the preamplifier outputs: PP up the left trunk, PN up the right one
trunk = snap(xc + load_half + 0.77)
tail_track, pp_track, pn_track = snap(pair_y + 1.6), snap(pair_y + 4.0), snap(pair_y + 6.4)
for net, trunk_x, strips, track, latch_gate, load_gate, load_cross, track_end in (
        ("PP", mirror(trunk), (left_island.terminals[2], right_island.terminals[0]), pp_track,
         ln_x, ml2_x, mx1_x, ml_gate_y),
        ("PN", trunk, (left_island.terminals[0], right_island.terminals[2]), pn_track,
         mirror(ln_x), ml1_x, mx2_x, mx_gate_y)):
    side = 0 if net == "PP" else 2
    for x in strips:
        wiring.via(net, x, track, "Metal1", "Metal3")
    wiring.hwire(net, "Metal3", min(strips + (trunk_x,)), max(strips + (trunk_x,)), track)
    wiring.via(net, trunk_x, track, "Metal2", "Metal3")
    drain_y = middle((mx.y, mx.top))
    wiring.vwire(net, "Metal2", trunk_x, track, drain_y)

    # Reach the latch input gate
    wiring.via(net, latch_gate, pp_gate_y, "Metal2", "Metal3")
    wiring.hwire(net, "Metal3", latch_gate, trunk_x, pp_gate_y)
    wiring.via(net, trunk_x, pp_gate_y, "Metal2", "Metal3")

    # Reach the load drains
    for chain in (ml, mx):
        y = middle((chain.y, chain.top))
        wiring.via(net, chain.terminals[side], y, "Metal1", "Metal2")
        wiring.hwire(net, "Metal2", chain.terminals[side], trunk_x, y)

    # Reach the load gates over one track between the load rows
    wiring.via(net, trunk_x, track_end, "Metal2", "Metal3")
    wiring.hwire(net, "Metal3", trunk_x, load_cross, track_end)
    for x, y in ((load_gate, ml_gate_y), (load_cross, mx_gate_y)):
        if y != track_end:
            wiring.vwire(net, "Metal2", x, y, track_end)
        wiring.via(net, x, track_end, "Metal2", "Metal3")

# Route TAIL from the MT drains to the pair sources
tail_strap = tail_rows[0].terminals[1]
for x in (left_island.terminals[1], right_island.terminals[1]):
    wiring.via("TAIL", x, tail_track, "Metal1", "Metal3")
wiring.via("TAIL", tail_strap, tail_track, "Metal2", "Metal3")
wiring.hwire("TAIL", "Metal3", tail_strap, right_island.terminals[1], tail_track)

# Strap the MT strips, VSS and TAIL in turn, and join the last TAIL strips of the top rows over their bar
for index, x in enumerate(tail_rows[-1].terminals):
    net = "TAIL" if index % 2 else "VSS"
    rows = [row for row in tail_rows if index < len(row.terminals)]
    for row in rows:
        drawing.via(x, middle((row.y, row.top)), "Metal1", "Metal2", rows=4)
    if net == "VSS":
        for y in (TAP / 2, ring.top - TAP / 2):
            drawing.via(x, y, "Metal1", "Metal2", rows=2)
        wiring.vwire(net, "Metal2", x, TAP / 2 - 0.4, ring.top - TAP / 2 + 0.4, 0.3)
    else:
        wiring.vwire(net, "Metal2", x, rows[0].y, tail_top, 0.3)
tail_ends = (tail_rows[0].terminals[1], tail_rows[-1].terminals[-1])
for x in tail_ends:
    wiring.via("TAIL", x, tail_bars[-1], "Metal2", "Metal3")
wiring.hwire("TAIL", "Metal3", *tail_ends, tail_bars[-1])
wiring.vwire("NBIAS", "Metal2", nbias_x, tail_bars[0], tail_bars[-1])
wiring.via("NBIAS", nbias_x, tail_bars[-1], "Metal2", "Metal3")
wiring.hwire("NBIAS", "Metal3", ring.left + PAD_HALF_WIDTH, nbias_x, tail_bars[-1])

# Take the inputs out to the right
for net, y in (("INN", inn_y), ("INP", inp_y)):
    wiring.via(net, xc, y, "Metal2", "Metal3")
    wiring.hwire(net, "Metal3", xc, ring.right - PAD_HALF_WIDTH, y)
print("comparator.py: routed the latch, the preamplifier and the tail")

# Stack the buffer rows under the well ring, NMOS beside the latch NMOS
device_width = snap(buffer_n[1] + 2 * sg13.GATE_OFFSET)
pmos_y = snap(well_y - BUFFER_TOP_CLEARANCE - buffer_p[0])
nmos_top = snap(pmos_y - BUFFER_GAP)
nmos_y = snap(nmos_top - buffer_n[0])
gap_y = snap((nmos_top + pmos_y) / 2)
# Keep the input contact's Metal1 0.22 um below the drain strips
contact_y = snap(nmos_y - 0.3)
output_y = snap(pmos_y + buffer_p[0] / 2)

# Place MB3 outside MB1, with the output via's Metal2 patch 0.4 um clear of the PP trunk
outer_x = snap(mirror(trunk) - 0.65 - sg13.TERMINAL_OFFSET)
inner_x = snap(outer_x + device_width + 0.21)
outer_gate = (snap(outer_x + sg13.GATE_OFFSET), snap(outer_x + sg13.GATE_OFFSET + buffer_n[1]))
inner_gate = (snap(inner_x + sg13.GATE_OFFSET), snap(inner_x + sg13.GATE_OFFSET + buffer_n[1]))
output_strip = snap(outer_x + sg13.TERMINAL_OFFSET)
middle_strip = snap(inner_x + device_width - sg13.TERMINAL_OFFSET)
supplies = (snap(outer_x + device_width - sg13.TERMINAL_OFFSET), snap(inner_x + sg13.TERMINAL_OFFSET))
middle_contact = snap(outer_gate[1] + 0.13)
input_contact = snap(inner_gate[1] + 0.13)
tongue = (snap(well.left - 0.3), snap(inner_x + device_width + 0.31))

# Check the clearances that the buffer rows assume
if tongue[1] + 0.31 > nchain.x:
    sg13.fail("comparator.py: the buffer PMOS well reaches the latch NMOS")
if supplies[1] + 0.08 + 0.18 > clock_x - matched.CONTACT_HALF_WIDTH:
    sg13.fail("comparator.py: a buffer source strap meets the MS0 gate contact")
if nmos_top > well_y - NBL_CLEARANCE:
    sg13.fail("comparator.py: the buffer NMOS are too near the well ring's nBuLay")
gate_loads = defaultdict(list)


def place_buffer(kind, size, x, y, gate_net, flip):
    left = min(flip(x), flip(x + device_width))
    drawing.place(kind, {"w": um(size[0]), "l": um(size[1]), "ng": "1"}, left, y)
    gate_loads[gate_net].append((kind, *size))


def same(x):
    return x


# Draw MB3 and MB1 on the SN side, and MB2 and MB4 as their mirror image on the SP side
for input_net, middle_net, output_net, drain_x, flip in (("SN", "BN", "OUTN", sn_x, same),
                                                         ("SP", "BP", "OUTP", mirror(sn_x), mirror)):
    for kind, size, y in (("nmos", buffer_n, nmos_y), ("pmos", buffer_p, pmos_y)):
        place_buffer(kind, size, outer_x, y, middle_net, flip)
        place_buffer(kind, size, inner_x, y, input_net, flip)

    # Join the gates and the drains across the gap
    wiring.box(middle_net, "GatPoly", flip(outer_gate[0]), nmos_top, flip(outer_gate[1]), pmos_y)
    wiring.box(input_net, "GatPoly", flip(inner_gate[0]), nmos_top, flip(inner_gate[1]), pmos_y)
    wiring.vwire(middle_net, "Metal1", flip(middle_strip), nmos_top - 0.1, pmos_y + 0.1)
    wiring.vwire(output_net, "Metal1", flip(output_strip), nmos_top - 0.1, pmos_y + 0.1)

    # Contact the second gate in the gap and tie it to the first drains
    wiring.box(middle_net, "GatPoly", flip(outer_gate[0]), gap_y - 0.15, flip(middle_contact + 0.15), gap_y + 0.15)
    wiring.via(middle_net, flip(middle_contact), gap_y, "GatPoly", "Metal1")
    wiring.hwire(middle_net, "Metal1", flip(middle_contact), flip(middle_strip), gap_y)

    # Contact the first gate below the NMOS and run it to the latch drain
    wiring.box(input_net, "GatPoly", flip(inner_gate[0]), contact_y, flip(inner_gate[1]), nmos_y)
    wiring.box(input_net, "GatPoly", flip(inner_gate[0]), contact_y - 0.15, flip(input_contact + 0.15), contact_y + 0.15)
    wiring.via(input_net, flip(input_contact), contact_y, "GatPoly", "Metal1")
    wiring.hwire(input_net, "Metal1", flip(input_contact), drain_x, contact_y)

    # Bring the output up to a Metal3 pad
    x = flip(output_strip)
    wiring.via(output_net, x, output_y, "Metal1", "Metal3")
    wiring.box(output_net, "Metal3", x - PAD_HALF_WIDTH, output_y - matched.PATCH_HALF_HEIGHT,
               x + PAD_HALF_WIDTH, output_y + matched.PATCH_HALF_HEIGHT)

    # Tie the sources to the substrate strip and to the well ring
    for x in supplies:
        wiring.vwire("VSS", "Metal1", flip(x), strip_y + TAP - 0.1, nmos_y + 0.1)
        wiring.vwire("VDDD", "Metal1", flip(x), pmos_y + buffer_p[0] - 0.1, well_y + 0.3)

    # Extend the NWell down over the buffer PMOS
    drawing.box("NWell", flip(tongue[0]), snap(pmos_y - 0.31), flip(tongue[1]), well_y)
print(f"comparator.py: placed the output buffers, {buffer_n[0]:g}/{buffer_n[1]:g} um NMOS under "
      f"{buffer_p[0]:g}/{buffer_p[1]:g} um PMOS")

# Check that the nodes of each pair got the same wiring and gate load
for first, second in (("SN", "SP"), ("BN", "BP"), ("OUTN", "OUTP"), ("LN", "LP")):
    if not wiring.matches(first, second):
        sg13.fail(f"comparator.py: {first} has {wiring.summary(first)}, but {second} has {wiring.summary(second)}")
    if sorted(gate_loads[first]) != sorted(gate_loads[second]):
        sg13.fail(f"comparator.py: {first} drives gates {gate_loads[first]}, but {second} drives {gate_loads[second]}")
    print(f"comparator.py: {first} and {second} each have {wiring.summary(first)}")

# Label the ports
drawing.label("VSS", ring.left + TAP / 2, ring.center().y)
drawing.label("VDDD", well.right - TAP / 2, well.center().y)
drawing.label("NBIAS", ring.left + 0.3, tail_bars[-1], "Metal3")
for net, y in (("INP", inp_y), ("INN", inn_y), ("CLK", clk_y)):
    drawing.label(net, ring.right - 0.3, y, "Metal3")
drawing.label("OUTN", output_strip, output_y, "Metal3")
drawing.label("OUTP", mirror(output_strip), output_y, "Metal3")

# Write the cell
drawing.box("prBoundary", ring.left, ring.bottom, ring.right, ring.top)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
drawing.save(OUT)
print(f"comparator.py: wrote {OUT}, {ring.width():.2f} x {ring.height():.2f} um")
