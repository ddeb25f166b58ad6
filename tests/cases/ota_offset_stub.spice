* Stand-in modulator for the OTA offset bench
.subckt modulator VDDA VDDD VSS VINP VINN VRST VTH IBIAS CLK RSTN SPIKE VMEM
* real rotation divider and spike flip-flop, so that the bench's .ic states decode
XROT VDDD VSS CLK RSTN SWT SWTN SWP SWPN SWF SWFN rotator
XFF VDDD VSS VSS CLK RSTN SPIKE SPIKEN dff
* bias load, since nothing else takes the reference current
RBIAS IBIAS VSS 10k
* Ideal OTA: stub_gm times the input, plus stub_state0 to stub_state7 chosen by the rotation bits
* SWP, SWT and SWF. The deck gives the parameters.
BSTATE STATE VSS V = u(v(SWP) - v(VDDD) / 2) + 2 * u(v(SWT) - v(VDDD) / 2) + 4 * u(v(SWF) - v(VDDD) / 2)
BOTA VSS VMEM I = stub_gm * v(VINP, VINN)
+ + stub_state0 * (abs(v(STATE) - 0) < 0.5) + stub_state1 * (abs(v(STATE) - 1) < 0.5)
+ + stub_state2 * (abs(v(STATE) - 2) < 0.5) + stub_state3 * (abs(v(STATE) - 3) < 0.5)
+ + stub_state4 * (abs(v(STATE) - 4) < 0.5) + stub_state5 * (abs(v(STATE) - 5) < 0.5)
+ + stub_state6 * (abs(v(STATE) - 6) < 0.5) + stub_state7 * (abs(v(STATE) - 7) < 0.5)
.ends modulator
