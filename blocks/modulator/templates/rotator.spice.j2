{#- Rotation divider schematic template -#}
* Rotation divider of the OTA: a ripple counter of seven falling-edge flip-flops, cleared by RSTN.
* Stage k toggles every 2^k clock periods. Stage 3 drives the tail exchange, stage 5 the PMOS
* mirrors and stage 6 the fold. The fold is exchanged least often, because every fold exchange
* moves charge across the few millivolts between the two fold cascode sources.
* {{ generated }}
.subckt rotator VDDD VSS CLK RSTN SWT SWTN SWP SWPN SWF SWFN
XDIV0 VDDD VSS C0N CLK RSTN C0 C0N dff
XDIV1 VDDD VSS C1N C0 RSTN C1 C1N dff
XDIV2 VDDD VSS C2N C1 RSTN C2 C2N dff
XDIV3 VDDD VSS SWTN C2 RSTN SWT SWTN dff
XDIV4 VDDD VSS C4N SWT RSTN C4 C4N dff
XDIV5 VDDD VSS SWPN C4 RSTN SWP SWPN dff
XDIV6 VDDD VSS SWFN SWP RSTN SWF SWFN dff
.ends rotator
