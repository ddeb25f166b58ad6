{#- Rotation divider schematic template -#}
* Rotation divider of the OTA: a ripple counter of seven falling-edge flip-flops, cleared by RSTN.
* Stage k toggles every 2^k clock periods. Stage 2 drives the PMOS mirror rotation and stage 3 the
* tails. Stage 6 drives the fold, which is exchanged eight times less often, because every exchange
* moves the fold nodes' charge across the few millivolts between the two cascode sources.
* {{ generated }}
.subckt rotator VDDD VSS CLK RSTN SWT SWTN SWP SWPN SWF SWFN
XDIV0 VDDD VSS C0N CLK RSTN C0 C0N dff
XDIV1 VDDD VSS C1N C0 RSTN C1 C1N dff
XDIV2 VDDD VSS SWPN C1 RSTN SWP SWPN dff
XDIV3 VDDD VSS SWTN SWP RSTN SWT SWTN dff
XDIV4 VDDD VSS C4N SWT RSTN C4 C4N dff
XDIV5 VDDD VSS C5N C4 RSTN C5 C5N dff
XDIV6 VDDD VSS SWFN C5 RSTN SWF SWFN dff
.ends rotator
