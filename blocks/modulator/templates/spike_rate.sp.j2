* kokif spike rate over one firing period
{{ header }}
{{ cells }}
.param vin={{ point.vin }} vrst=0.6 vref=65m ibias={{ sizing.ota.ibias_na }}n

Vanalog vdda 0 {vdd}
Vdigital vddd 0 {vdd}
Iref vdda ibias {ibias}
Vreset vrst 0 {vrst}
Vthreshold vth 0 {vrst + vref}
Vcommon common 0 {vrst}
Vdifference difference 0 {vin} ac 1
Eplus vinp common difference 0 0.5
Eminus vinn common difference 0 -0.5
Vclock clk 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
Vrelease rstn 0 pwl(0 0 250n 0 250.1n {vdd})
* the membrane node is held through Rhold for the small-signal runs only
Vhold held 0 {vrst + vref / 2}
Rhold held vmem 1
Xmodulator vdda vddd 0 vinp vinn vrst vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
let transconductance = 0
let membrane = 0
let stop_time = 0
let ideal_period = 0

* both small-signal figures at the reset-held operating point, input at zero
alter Vdifference dc = 0
alter Vrelease pwl = [ 0 1.2 1 1.2 ]
ac lin 1 1k 1k
let transconductance = real(i(Vhold))
alter Vdifference ac = 0
alter Vhold ac = 1
ac lin 1 1meg 1meg
let membrane = imag(-i(Vhold)) / (2 * pi * 1meg)
alter Vhold ac = 0

* one firing period from the release of RSTN, with the membrane node left free
alter Vdifference dc = {{ point.vin }}
alter Vrelease pwl = [ 0 0 250n 0 250.1n {{ corner.vdd }} ]
alter Rhold = 1e12
let ideal_period = membrane * 65m / (transconductance * {{ point.vin }})
let stop_time = 250n + 1.5 * ideal_period + 1u
tran 0.1n $&stop_time 0 1n
let level = {{ corner.vdd }} / 2
meas tran start when v(rstn)=$&level rise=1
meas tran fire when v(spike)=$&level rise=1
meas tran done when v(spike)=$&level fall=1
let error_pct = 100 * (ideal_period / (done - start) - 1)
let gm_ns = 1e9 * transconductance
print gm_ns
let cmem_pf = 1e12 * membrane
print cmem_pf
print error_pct
let edge_time = fire - 50n
meas tran at_edge find v(vmem) at=$&edge_time
let threshold_shift_mv = 1000 * (at_edge - 0.665)
print threshold_shift_mv
let after = done + 5n
meas tran after_reset find v(vmem) at=$&after
let reset_residual_mv = 1000 * abs(after_reset - 0.6)
print reset_residual_mv
.endc
.end
