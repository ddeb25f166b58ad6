* Stand-in modulator for the bias ripple bench
.subckt modulator VDDA VDDD VSS VINP VINN VRST VTH IBIAS CLK RSTN SPIKE VMEM
* Reference load, so that the bench's 25 nA makes 0.4 V across 16 MOhm
RBIAS IBIAS STEPS 16meg

* Known steps on the reference. Each step holds for one half clock period from stub_first or
* stub_second, with 1 ps edges, the shift from stub_shift holds to the end, and the spike at
* stub_spike rises and falls in 5 ps each. The deck gives the parameters, times in increasing order.
VSTEPS STEPS VSS pwl(0 0
+ {stub_first} 0 {stub_first + 1e-12} {stub_first_v} {stub_first + 50e-9} {stub_first_v} {stub_first + 50e-9 + 1e-12} 0
+ {stub_second} 0 {stub_second + 1e-12} {stub_second_v} {stub_second + 50e-9} {stub_second_v} {stub_second + 50e-9 + 1e-12} 0
+ {stub_shift} 0 {stub_shift + 1e-12} {stub_shift_v}
+ {stub_spike} {stub_shift_v} {stub_spike + 5e-12} {stub_spike_v + stub_shift_v} {stub_spike + 10e-12} {stub_shift_v})

* Outputs held low
RSPIKE SPIKE VSS 1meg
RVMEM VMEM VSS 1meg
.ends modulator
