# D flip-flop layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13

SIZING = globals().get("sizing", "blocks/modulator/sizing.toml")
OUT = globals().get("out", "build/gds/dff.gds")

GAP = 0.8
# A transmission gate's NMOS and PMOS take opposite clocks, so the PMOS is set off
# by more than a stub clearance to keep the two gate contacts out of one column
SHIFT = 1.0


def size(role, kind):
    return sg13.single_size(roles, "dff", role, kind, sg13.Rows.NARROWEST)


def extent(lengths):
    return sum(lengths) + len(lengths) * (2 * sg13.GATE_OFFSET - sg13.DIFFUSION_END) + sg13.DIFFUSION_END


def column(x, n, p, shift=0.0):
    """Places an NMOS and a PMOS part (width, length, strip nets, gate nets) at x. Returns the next x."""
    cell.nmos(x, n[0], n[2], n[3], lengths=[n[1]] * len(n[3]))
    cell.pmos(x + shift, p[0], p[2], p[3], lengths=[p[1]] * len(p[3]))
    return x + max(extent([n[1]] * len(n[3])), shift + extent([p[1]] * len(p[3]))) + GAP


# Read the sizing
roles = sg13.read_devices(SIZING, "dff")
clock_n, clock_p = size("clock_n", "nmos"), size("clock_p", "pmos")
pass_n, pass_p = size("pass_n", "nmos"), size("pass_p", "pmos")
nand_n, nand_p = size("nand_n", "nmos"), size("nand_p", "pmos")
hold_n, hold_p = size("hold_n", "nmos"), size("hold_p", "pmos")
out_n, out_p = size("out_n", "nmos"), size("out_p", "pmos")
print(f"dff.py: drawing from {SIZING}")

cell = sg13.Rows("dff")

# Place the clock inverters about their shared rail
x = column(0.0, (*clock_n, ["CKN", "VSS", "CKP"], ["CLK", "CKN"]),
           (*clock_p, ["CKN", "VDDD", "CKP"], ["CLK", "CKN"]))

# Place the master: input gate, NAND with clear, feedback inverter and gate
x = column(x, (*pass_n, ["D", "MA"], ["CKP"]), (*pass_p, ["D", "MA"], ["CKN"]), SHIFT)
x = column(x, (*nand_n, ["MB", None, "VSS"], ["MA", "CLRN"]), (*nand_p, ["MB", "VDDD", "MB"], ["MA", "CLRN"]))
x = column(x, (*hold_n, ["VSS", "MF"], ["MB"]), (*hold_p, ["VDDD", "MF"], ["MB"]))
x = column(x, (*pass_n, ["MF", "MA"], ["CKN"]), (*pass_p, ["MF", "MA"], ["CKP"]), SHIFT)

# Place the slave: transfer gate, inverter, NAND with clear and feedback gate
x = column(x, (*pass_n, ["MB", "SA"], ["CKN"]), (*pass_p, ["MB", "SA"], ["CKP"]), SHIFT)
x = column(x, (*hold_n, ["VSS", "SB"], ["SA"]), (*hold_p, ["VDDD", "SB"], ["SA"]))
x = column(x, (*nand_n, ["SF", None, "VSS"], ["SB", "CLRN"]), (*nand_p, ["SF", "VDDD", "SF"], ["SB", "CLRN"]))
x = column(x, (*pass_n, ["SF", "SA"], ["CKP"]), (*pass_p, ["SF", "SA"], ["CKN"]), SHIFT)

# Place the output buffers about their shared rail
column(x, (*out_n, ["Q", "VSS", "QN"], ["SF", "SB"]), (*out_p, ["Q", "VDDD", "QN"], ["SF", "SB"]))

# Route and label
ports = ["VDDD", "VSS", "D", "CLK", "CLRN", "Q", "QN"]
ring, tracks = cell.build(ports, {"Q": "right", "QN": "right"})
print(f"dff.py: routed {len(tracks)} tracks")

# Write the cell
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
cell.drawing.save(OUT)
print(f"dff.py: wrote {OUT}, {ring.width():.2f} x {ring.height():.2f} um")
