* Comparator threshold with a free membrane node
.include ../cells/comparator.spice

* vdd comes from the corner: signoff and the tests put the corner's header here
.param vrst=0.6 vref=65m ibias=25n cmem=6p charge=3n
.param vth={vrst + vref}

VDD vddd 0 {vdd}
IBIAS vddd nbias {ibias}
XMB nbias nbias 0 0 sg13_lv_nmos w=1u l=10u
VTH vth 0 {vth}
* the membrane node rises by about 0.05 mV per clock period
CMEM vmem 0 {cmem}
ICHARGE vddd vmem {charge}
.ic v(vmem)={vth - 2m}
VCLK clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
XDUT vddd 0 vmem vth clk outp outn nbias comparator
COP outp 0 5f
CON outn 0 5f

.control
set num_threads=1
tran 100p 5u 0 1n
let half = 0.5 * v(vddd)[0]
meas tran decided when v(outn)=$&half fall=1
* the firing edge is the last rising clock edge before the decision
let edge = 50n + 100n * floor((decided - 50n) / 100n) + 50p
meas tran fired find v(vmem) at=$&edge
meas tran threshold find v(vth) at=$&edge
let threshold_shift_mv = 1000 * (fired - threshold)
print threshold_shift_mv
.endc

.end
