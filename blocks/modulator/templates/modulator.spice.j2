{#- Modulator schematic template -#}
* Integrate-and-fire modulator
* {{ generated }}
.subckt modulator VDDA VDDD VSS VINP VINN VRST VTH IBIAS CLK RSTN SPIKE VMEM
* integrator
XOTA VDDA VSS VINP VINN IBIAS VMEM SWT SWTN SWP SWPN SWF SWFN ota
XCMEM VMEM VSS cmem
* comparator, biased from the OTA reference
XCOMP VDDD VSS VMEM VTH CLK DECP DECN IBIAS comparator
* decision hold, spike and reset
XHOLD VDDD VSS DECN DECP FIRE FIREN srlatch
XFF VDDD VSS FIRE CLK RSTN SPIKE SPIKEN dff
XRESET VDDD VSS VMEM VRST SPIKEN RSTN tgate
* OTA rotation, clocked from CLK and cleared with the flip-flop
XROT VDDD VSS CLK RSTN SWT SWTN SWP SWPN SWF SWFN rotator
.ends modulator
