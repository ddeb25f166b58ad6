# SR latch layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13

SIZING = globals().get("sizing", "blocks/modulator/sizing.toml")
OUT = globals().get("out", "build/gds/srlatch.gds")

GAP = 0.6


def size(role, kind):
    return sg13.single_size(roles, "srlatch", role, kind, sg13.Rows.NARROWEST)


# Read the sizing
roles = sg13.read_devices(SIZING, "srlatch")
nand_n = size("nand_n", "nmos")
nand_p = size("nand_p", "pmos")
print(f"srlatch.py: drawing from {SIZING}")

# Place the two NAND gates as mirror images, external inputs outside
cell = sg13.Rows("srlatch")
pitch = 2 * (nand_n[1] + 2 * sg13.GATE_OFFSET - sg13.DIFFUSION_END) + sg13.DIFFUSION_END + GAP
cell.nmos(0, nand_n[0], ["Q", None, "VSS"], ["SN", "QN"], lengths=[nand_n[1]] * 2)
cell.pmos(0, nand_p[0], ["Q", "VDDD", "Q"], ["SN", "QN"], lengths=[nand_p[1]] * 2)
cell.nmos(pitch, nand_n[0], ["VSS", None, "QN"], ["Q", "RN"], lengths=[nand_n[1]] * 2)
cell.pmos(pitch, nand_p[0], ["QN", "VDDD", "QN"], ["Q", "RN"], lengths=[nand_p[1]] * 2)

# Keep SN and RN on one track between Q and QN, so that both inputs see the same coupling
cell.fix("B", "Q", 0)
cell.fix("B", "SN", 1)
cell.fix("B", "RN", 1)
cell.fix("B", "QN", 2)

# Route and label
ports = ["VDDD", "VSS", "SN", "RN", "Q", "QN"]
ring, tracks = cell.build(ports, {"RN": "right", "QN": "right"}, left_trunks=["Q"], inside=False)
print(f"srlatch.py: routed {len(tracks)} tracks")

# Write the cell
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
cell.drawing.save(OUT)
print(f"srlatch.py: wrote {OUT}, {ring.width():.2f} x {ring.height():.2f} um")
