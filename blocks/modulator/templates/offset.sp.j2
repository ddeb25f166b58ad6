* kokif comparator offset
{{ header }}
{{ cells }}
{% set period = 1 / conditions.clock_hz -%}
.param vrst={{ conditions.vrst }} vref={{ conditions.vref }} ibias={{ sizing.ota.ibias_na }}n
.param vth={vrst + vref} period={{ '%g' % period }}

Vsupply vddd 0 {vdd}
Vanalog vdda 0 {vdd}
Iref vdda ibias {ibias}
Vcommon common 0 {vrst}
* RSTN low at the operating point clears the flip-flop, and rises before the first clock edge
Vrelease rstn 0 pwl(0 0 {period / 5} 0 {period / 5 + 100p} {vdd})
Vthreshold vth 0 {vth}
Vmembrane vmem 0 {vth}
Vclock clk 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
* the reset switch's far end is the forced node itself, so a firing draws nothing through it
Xmodulator vdda vddd 0 common common vmem vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
* hold the search state in the constant plot so that each transient sees it
let bottom = 0
let top = {{ corner.vdd }}
let centre = 0
let count = 0
* halve a bracket that starts at the rails, 16 times
while count < 16
  let centre = (bottom + top) / 2
  alter Vmembrane dc = $&centre
  * Keep the step under 0.5 ns: with 1 ns, gear stalled on IBIAS at a clock edge for some mismatch samples
  tran 50p {{ '%g' % (1.7 * period) }} 0 0.5n
  let spike_at_op = v(spike)[0]
  print spike_at_op
  * the sign of the output difference over the second evaluation phase is the decision
  let split = v(xmodulator.decp) - v(xmodulator.decn)
  meas tran leaning avg split from={{ '%g' % (1.55 * period) }} to={{ '%g' % (1.95 * period) }}
  if leaning > 0
    let top = centre
  else
    let bottom = centre
  end
  let count = count + 1
end
let offset_mv = 1000 * ((bottom + top) / 2 - {{ '%g' % (conditions.vrst + conditions.vref) }})
print offset_mv
.endc
.end
