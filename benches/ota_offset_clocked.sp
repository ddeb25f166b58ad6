* Input-referred OTA offset in the modulator with the rotation clocked, averaged over whole rotations
.include ../cells/ota.spice
.include ../cells/cmem.spice
.include ../cells/comparator.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice
.include ../cells/tgate.spice
.include ../cells/rotator.spice
.include ../cells/modulator.spice

* vdd comes from the corner: signoff and the tests put the corner's header here
.param vrst=0.6 vref=65m ibias=25n
.param period=100n

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VTH vth 0 {vrst + vref}
VCM vcm 0 {vrst}
VD vd 0 0
EP vinp vcm vd 0 0.5
EN vinn vcm vd 0 -0.5
* membrane node held halfway between VRST and VTH, with the reset switch's far end beside it
VMEM vmem 0 {vrst + vref / 2}
VSWITCH vswitch 0 {vrst + vref / 2}
VCLK clk 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
* clear released after 150 ns, so that the divider starts from state 0
VRSTN rstn 0 pwl(0 0 150n 0 150.1n {vdd})
XDUT vdda vddd 0 vinp vinn vswitch vth ibias clk rstn spike vmem modulator
.ic v(xdut.xff.ma)=0 v(xdut.xff.sa)={vdd}

.control
set num_threads=1
* one whole rotation of 12.8 us to settle and one to average over; the 1 mV step repeats them for Gm
let start = 12.8u + 150n
let stop = 2 * 12.8u + 150n
let average = vector(2)
tran 1n $&stop 0 1n
meas tran average_zero avg i(VMEM) from=$&start to=$&stop
let average[0] = average_zero
meas tran spike_high max v(spike) from=$&start to=$&stop
alter VD dc = 1m
tran 1n $&stop 0 1n
meas tran average_step avg i(VMEM) from=$&start to=$&stop
let gm_ns = (average_step - average[0]) / 1m * 1e9
let average_pa = average[0] * 1e12
print average_pa gm_ns spike_high
let vos_mv = -average[0] / (gm_ns * 1e-9) * 1e3
print vos_mv
.endc

.end
