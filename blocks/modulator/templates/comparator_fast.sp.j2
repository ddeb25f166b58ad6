* kokif comparator at 100 MHz
{{ header }}
{{ cells }}
.param vrst={{ conditions.vrst }} vref={{ conditions.vref }} ibias={{ sizing.ota.ibias_na }}n
.param vth={vrst + vref}

Vsupply vddd 0 {vdd}
Vanalog vdda 0 {vdd}
Iref vdda ibias {ibias}
Vcommon common 0 {vrst}
* RSTN low at the operating point clears the flip-flop, and rises before the first clock edge
Vrelease rstn 0 pwl(0 0 2n 0 2.1n {vdd})
Vthreshold vth 0 {vth}
Vmembrane vmem 0 pulse({vth + 1m} {vth - 1m} 10n 50p 50p 9.95n 20n)
Vclock clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
* the reset switch's far end is the forced node itself, so a firing draws nothing through it
Xmodulator vdda vddd 0 common common vmem vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
tran 5p 125n 0 1n
let spike_at_op = v(spike)[0]
print spike_at_op
let level = 0.5 * v(vddd)[0]
let worst = 0
let misses = 0
let cycle = 2
* step through the edges at 25 ns to 115 ns; even cycles carry a positive overdrive
while cycle < 12
  let edge_time = 5n + 10n * cycle
  let judged = edge_time + 4n
  let winner = v(xmodulator.decn)
  let split = v(xmodulator.decp) - v(xmodulator.decn)
  if cycle % 2 = 1
    let winner = v(xmodulator.decp)
    let split = v(xmodulator.decn) - v(xmodulator.decp)
  end
  meas tran clock_edge when v(clk)=$&level rise=1 td=$&edge_time
  meas tran parted when winner=$&level fall=1 td=$&edge_time
  meas tran settled find split at=$&judged
  let taken = parted - clock_edge
  if settled < level
    let misses = misses + 1
  end
  if taken > worst
    let worst = taken
  end
  let cycle = cycle + 1
end
let resolve_ns = 1e9 * worst
if misses > 0
  let resolve_ns = 10
end
print resolve_ns
.endc
.end
