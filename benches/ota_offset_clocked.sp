* Input-referred OTA offset with the rotation clocked, averaged over whole rotations
.include ../cells/ota.spice
.include ../cells/dff.spice
.include ../cells/rotator.spice

* vdd comes from the corner: signoff and the tests put the corner's header here
.param vrst=0.6 vref=65m ibias=25n
.param period=100n

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VCM vcm 0 {vrst}
VD vd 0 0
EP vinp vcm vd 0 0.5
EN vinn vcm vd 0 -0.5
* output held halfway between VRST and VTH; the OTA and its divider are placed alone, so that the
* comparator's kickback onto the membrane node does not enter the average
VOUT vout 0 {vrst + vref / 2}
VCLK clk 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
* clear released after 150 ns, so that the divider starts from state 0
VRSTN rstn 0 pwl(0 0 150n 0 150.1n {vdd})
XOTA vdda 0 vinp vinn ibias vout swt swtn swp swpn swf swfn ota
XROT vddd 0 clk rstn swt swtn swp swpn swf swfn rotator

.control
set num_threads=1
* one whole rotation of 12.8 us to settle and one to average over, in two halves that must agree;
* the 1 mV step repeats them for Gm
let start = 12.8u + 150n
let middle = 19.2u + 150n
let stop = 2 * 12.8u + 150n
let average = vector(3)
tran 1n $&stop 0 1n
meas tran average_zero avg i(VOUT) from=$&start to=$&stop
meas tran first_half avg i(VOUT) from=$&start to=$&middle
meas tran second_half avg i(VOUT) from=$&middle to=$&stop
let average[0] = average_zero
let average[1] = first_half
let average[2] = second_half
alter VD dc = 1m
tran 1n $&stop 0 1n
meas tran average_step avg i(VOUT) from=$&start to=$&stop
let gm_ns = (average_step - average[0]) / 1m * 1e9
print gm_ns
let average_pa = average[0] * 1e12
print average_pa
let halves_pa = (average[1] - average[2]) * 1e12
print halves_pa
let vos_mv = -average[0] / (gm_ns * 1e-9) * 1e3
print vos_mv
.endc

.end
