{#- Rotation divider schematic template -#}
* Rotation divider of the OTA: a ripple counter of seven falling-edge flip-flops, cleared by RSTN.
* Stage k toggles every 2^k clock periods. Stage 3 drives the tail exchange, stage 5 the fold and
* stage 6 the PMOS mirrors. The mirrors are exchanged least often, because the drawn SWP line
* couples unequally into the mirror nodes, and the fold next, because every fold exchange moves
* charge across the few millivolts between the two fold cascode sources.
* {{ generated }}
.subckt rotator VDDD VSS CLK RSTN SWT SWTN SWP SWPN SWF SWFN
XDIV0 VDDD VSS C0N CLK RSTN C0 C0N dff
XDIV1 VDDD VSS C1N C0 RSTN C1 C1N dff
XDIV2 VDDD VSS C2N C1 RSTN C2 C2N dff
XDIV3 VDDD VSS SWTN C2 RSTN SWT SWTN dff
XDIV4 VDDD VSS C4N SWT RSTN C4 C4N dff
XDIV5 VDDD VSS SWFN C4 RSTN SWF SWFN dff
XDIV6 VDDD VSS SWPN SWF RSTN SWP SWPN dff
.ends rotator
