* kokif spike rate over one firing period
{{ header }}
{{ cells }}
{% set period = 1 / conditions.clock_hz -%}
{% set release = 2.5 * period -%}
.param vin={{ point.vin }} vrst={{ conditions.vrst }} vref={{ conditions.vref }} ibias={{ sizing.ota.ibias_na }}n
.param period={{ '%g' % period }} release={{ '%g' % release }}

* the firing period's tolerances, as in the hand bench of the same name
.options trtol=20

Vanalog vdda 0 {vdd}
Vdigital vddd 0 {vdd}
Iref vdda ibias {ibias}
Vreset vrst 0 {vrst}
Vthreshold vth 0 {vrst + vref}
Vcommon common 0 {vrst}
Vdifference difference 0 {vin}
Eplus vinp common difference 0 0.5
Eminus vinn common difference 0 -0.5
* the clock runs while Vclocking is 1; RSTN follows its wave, or stays high while Vkeep is 1
Vtick tick 0 pulse(0 {vdd} 0 100p 100p {period / 2 - 100p} {period})
Vclocking clocking 0 1
Bclock clk 0 V = v(tick) * v(clocking)
Vwave wave 0 pwl(0 0 {release} 0 {release + 100p} 1)
Vkeep keep 0 1
Brelease rstn 0 V = {vdd} * max(v(wave), v(keep))
* the membrane node is held through Rhold, with a 1 mV, 1 MHz wobble from 300 ns, for Gm and Cmem only
Vhold held wobble {vrst + vref / 2}
Vwobble wobble 0 sin(0 1m 1meg 300n)
Rhold held vmem 1
Xmodulator vdda vddd 0 vinp vinn vrst vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
let transconductance = 0
let membrane = 0
let stop_time = 0
let ideal_period = 0

* Zero-input Gm with the membrane node held. RSTN rises from low in ten steps at each input, and
* the last step is kept, since an operating point with RSTN high leaves the flip-flop to chance.
dc Vkeep 0 1 0.1 Vdifference -0.5m 0.5m 1m
let spike_at_op = max(v(spike)[10], v(spike)[21])
print spike_at_op
let transconductance = (i(Vhold)[21] - i(Vhold)[10]) / 1m

* Cmem from the wobble's current at its falling (0.8 us) and rising (1.3 us) mean crossings, with
* the clock stopped and RSTN released, for the same reason
alter Vclocking dc = 0
alter Vkeep dc = 0
alter Vdifference dc = 0
tran 1n 1.35u 0 1n
let spike_at_op = v(spike)[0]
print spike_at_op
meas tran falling find i(Vhold) at=0.8u
meas tran rising find i(Vhold) at=1.3u
let membrane = (falling - rising) / (2 * 1m * 2 * pi * 1meg)

* one firing period from the release of RSTN, with the membrane node left free and the wobble off
alter Vdifference dc = {{ point.vin }}
alter Vclocking dc = 1
alter Vwobble sin = [ 0 0 1meg 300n ]
alter Rhold = 1e12
let ideal_period = membrane * {{ '%g' % conditions.vref }} / (transconductance * {{ point.vin }})
let stop_time = {{ '%g' % release }} + 1.5 * ideal_period + 1u
let level = {{ corner.vdd }} / 2

* pause where SPIKE rises and go on for 200 ns, which covers its fall one clock period later and
* the 5 ns after it
stop when v(spike) > $&level
tran 0.1n $&stop_time 0 10n
let fired = time[length(time) - 1]
if fired < stop_time - 1n
  let until = fired + 200n
  delete all
  stop when time > $&until
  resume
end
let spike_at_op = v(spike)[0]
print spike_at_op
meas tran start when v(rstn)=$&level rise=1
meas tran fire when v(spike)=$&level rise=1
meas tran done when v(spike)=$&level fall=1
let error_pct = 100 * (ideal_period / (done - start) - 1)
let gm_ns = 1e9 * transconductance
print gm_ns
let cmem_pf = 1e12 * membrane
print cmem_pf
print error_pct
let edge_time = fire - {{ '%g' % (period / 2) }}
meas tran at_edge find v(vmem) at=$&edge_time
let threshold_shift_mv = 1000 * (at_edge - {{ '%g' % (conditions.vrst + conditions.vref) }})
print threshold_shift_mv
let after = done + 5n
meas tran after_reset find v(vmem) at=$&after
let reset_residual_mv = 1000 * abs(after_reset - {{ '%g' % conditions.vrst }})
print reset_residual_mv
.endc
.end
