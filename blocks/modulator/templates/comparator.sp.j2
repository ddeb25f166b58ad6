* kokif comparator decision time
{{ header }}
{{ cells }}
{% set period = 1 / conditions.clock_hz -%}
.param vrst={{ conditions.vrst }} vref={{ conditions.vref }} ibias={{ sizing.ota.ibias_na }}n
.param period={{ '%g' % period }}

Vsupply vddd 0 {vdd}
Vanalog vdda 0 {vdd}
Iref vdda ibias {ibias}
Vcommon common 0 {vrst}
* RSTN low at the operating point clears the flip-flop, and rises before the first clock edge
Vrelease rstn 0 pwl(0 0 {period / 5} 0 {period / 5 + 100p} {vdd})
Vthreshold vth 0 {vrst + vref}
Vmembrane vmem 0 {vrst + vref}
Vclock clk 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
* the reset switch's far end is the forced node itself, so a firing draws nothing through it
Xmodulator vdda vddd 0 common common vmem vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
let worst = 0
let misses = 0
foreach overdrive 1m -1m
  alter Vmembrane dc = {{ '%g' % (conditions.vrst + conditions.vref) }} + $overdrive
  tran 10p {{ '%g' % (2 * period) }} 0 1n
  let spike_at_op = v(spike)[0]
  print spike_at_op
  let level = 0.5 * v(vddd)[0]
  * the decision is the winning output falling through half the supply, judged at the second rising edge
  let winner = v(xmodulator.decn)
  let split = v(xmodulator.decp) - v(xmodulator.decn)
  if $overdrive < 0
    let winner = v(xmodulator.decp)
    let split = v(xmodulator.decn) - v(xmodulator.decp)
  end
  meas tran clock_edge when v(clk)=$&level rise=1 td={{ '%g' % (1.4 * period) }}
  meas tran parted when winner=$&level fall=1 td={{ '%g' % (1.5 * period) }}
  meas tran wrong_way min split from={{ '%g' % (1.5 * period) }} to={{ '%g' % (1.99 * period) }}
  let taken = parted - clock_edge
  if taken > worst
    let worst = taken
  end
  if wrong_way < -1 * level
    let misses = misses + 1
  end
  meas tran average_current avg i(Vsupply) from={{ '%g' % period }} to={{ '%g' % (2 * period) }}
end
let resolve_ns = 1e9 * worst
if misses > 0
  let resolve_ns = {{ '%g' % (1e9 * period) }}
end
print resolve_ns
let supply_ua = -1e6 * average_current
print supply_ua
.endc
.end
