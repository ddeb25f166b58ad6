* Comparator preamplifier gain around the threshold
.include ../cells/comparator.spice

* vdd comes from the corner: signoff and the tests put the corner's header here
.param vrst=0.6 vref=65m ibias=25n
.param vth={vrst + vref}

VDD vddd 0 {vdd}
IBIAS vddd nbias {ibias}
XMB nbias nbias 0 0 sg13_lv_nmos w=1u l=10u
VTH vth 0 {vth}
* VMEM sits on VTH, offset by this source
VMEM vmem vth 0
VCLK clk 0 0
XDUT vddd 0 vmem vth clk outp outn nbias comparator

.control
set num_threads=1
dc VMEM -2m 2m 0.5m
let difference = v(xdut.pp) - v(xdut.pn)
let slope = deriv(difference)
let pre_gain = slope[4]
print pre_gain
let pre_cm_v = 0.5 * (v(xdut.pp)[4] + v(xdut.pn)[4])
print pre_cm_v
let pre_ua = -1e6 * i(VDD)[4]
print pre_ua
.endc

.end
