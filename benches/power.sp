* Modulator supply current over one firing period at 150 mV and 10 MHz
.include ../cells/ota.spice
.include ../cells/cmem.spice
.include ../cells/comparator.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice
.include ../cells/tgate.spice
.include ../cells/modulator.spice

.param vdd=1.2
.param vin=150m vrst=0.6 vref=65m ibias=25n
.param release=250n

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VRST vrst 0 {vrst}
VTH vth 0 {vrst + vref}

* input: the run's vin while APPLY is 1, plus TRIM
VAPPLY apply 0 1
VTRIM trim 0 0
BINP vinp 0 V = {vrst} + 0.5 * ({vin} * v(apply) + v(trim))
BINN vinn 0 V = {vrst} - 0.5 * ({vin} * v(apply) + v(trim))

* 10 MHz clock rising at 0; RSTN follows its wave, or stays high while HOLD is 1
VCLK clk 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
VWAVE wave 0 pwl(0 0 {release} 0 {release + 100p} 1)
VHOLD hold 0 1
BRSTN rstn 0 V = {vdd} * max(v(wave), v(hold))

* membrane node forced through RFORCE while Gm and its capacitance are measured, then left
* free behind 1 TOhm (at most 33 fA); a larger value stalled the transient on VMEM
VFORCE force 0 {vrst + vref / 2} ac 1
RFORCE force vmem 1

XDUT vdda vddd 0 vinp vinn vrst vth ibias clk rstn spike vmem modulator
.nodeset v(spike)=0

.control
set num_threads=1
* keep results in the constant plot, which every later analysis can see
let below = 0
let gm = 0
let capacitance = 0
let applied = 0
let reference = 0
let expected = 0
let finish = 0

* zero-input transconductance with the membrane node held at mid-range
alter VAPPLY dc = 0
alter VTRIM dc = -0.5m
op
let below = i(VFORCE)
alter VTRIM dc = 0.5m
op
let gm = (i(VFORCE) - below) / 1m
alter VTRIM dc = 0
let gm_ns = 1e9 * gm
print gm_ns

* membrane-node capacitance from its admittance at 1 MHz, with CLK low
ac lin 1 1meg 1meg
let capacitance = imag(-i(VFORCE)) / (2 * pi * 1meg)
let cmem_pf = 1e12 * capacitance
print cmem_pf

* applied input and reference, and a stop time of 1.5 expected periods
alter VAPPLY dc = 1
op
let applied = v(vinp) - v(vinn)
let reference = v(vth) - v(vrst)
let expected = capacitance * reference / (gm * applied)
let finish = 250n + 1.5 * expected + 1u

* one firing period from the release of RSTN with the membrane node free
alter RFORCE = 1e12
alter VHOLD dc = 0
tran 0.1n $&finish 0 1n
let half = 0.5 * v(vddd)[0]
meas tran released when v(rstn)=$&half rise=1
meas tran spike_up when v(spike)=$&half rise=1
meas tran spike_down when v(spike)=$&half fall=1
let released_at = released
let down_at = spike_down
* every supply, the reference current included, averaged over the firing period
meas tran analog avg i(VDDA) from=$&released_at to=$&down_at
meas tran digital avg i(VDDD) from=$&released_at to=$&down_at
let total_ua = -1e6 * (analog + digital)
print total_ua
let analog_ua = -1e6 * analog
print analog_ua
let digital_ua = -1e6 * digital
print digital_ua
.endc

.end
