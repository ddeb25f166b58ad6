# Reset switch layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sg13

SIZING = globals().get("sizing", "blocks/modulator/sizing.toml")
OUT = globals().get("out", "build/gds/tgate.gds")

GAP = 0.8
# The VRST well keeps 3.2 um between its buried layer and the VDDD well's (NBL.c)
WELL_GAP = 4.2


def size(role, kind, fingers=False):
    width, length, count, _ = sg13.device_size(roles, "tgate", role, kind, fingers, limits=sg13.Rows.NARROWEST)
    return width, length, count


def extent(lengths):
    return sum(lengths) + len(lengths) * (2 * sg13.GATE_OFFSET - sg13.DIFFUSION_END) + sg13.DIFFUSION_END


def strips(fingers):
    return ["VMEM" if index % 2 == 0 else "VRST" for index in range(fingers + 1)]


# Read the sizing
roles = sg13.read_devices(SIZING, "tgate")
enable_n, enable_p = size("enable_n", "nmos"), size("enable_p", "pmos")
driver_n, driver_p = size("driver_n", "nmos"), size("driver_p", "pmos")
switch_n, switch_p = size("switch_n", "nmos", True), size("switch_p", "pmos", True)
print(f"tgate.py: drawing from {SIZING}")

cell = sg13.Rows("tgate")

# Place the enable NAND and its inverter
cell.nmos(0, enable_n[0], ["EN", None, "VSS"], ["SPIKEN", "RSTN"], lengths=[enable_n[1]] * 2)
cell.pmos(0, enable_p[0], ["EN", "VDDD", "EN"], ["SPIKEN", "RSTN"], lengths=[enable_p[1]] * 2)
x = extent([enable_n[1]] * 2) + GAP
cell.nmos(x, driver_n[0], ["VSS", "ENB"], ["EN"], length=driver_n[1])
cell.pmos(x, driver_p[0], ["VDDD", "ENB"], ["EN"], length=driver_p[1])
logic_right = x + extent([max(driver_n[1], driver_p[1])])


# Place the switch, its PMOS in a well of its own at VRST
x = logic_right + GAP
cell.nmos(x, switch_n[0], strips(switch_n[2]), ["EN"] * switch_n[2], length=switch_n[1], fingers=switch_n[2])
x = logic_right + WELL_GAP
cell.pmos(x, switch_p[0], strips(switch_p[2]), ["ENB"] * switch_p[2], length=switch_p[1], fingers=switch_p[2],
          well="VRST")

# Route VMEM's trunk outermost, with VRST's between it and the EN and ENB trunks, since any coupling
# from the switch gates to VMEM adds to the charge step at turn-off
ports = ["VDDD", "VSS", "VMEM", "VRST", "SPIKEN", "RSTN"]
ring, tracks = cell.build(ports, {"VMEM": "right"}, right_trunks=["VRST", "VMEM"])
print(f"tgate.py: routed {len(tracks)} tracks")

# Write the cell
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
cell.drawing.save(OUT)
print(f"tgate.py: wrote {OUT}, {ring.width():.2f} x {ring.height():.2f} um")
