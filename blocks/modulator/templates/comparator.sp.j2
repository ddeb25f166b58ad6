* kokif comparator decision time
{{ header }}
{{ cells }}
.param vth=0.665 ibias={{ sizing.ota.ibias_na }}n

Vsupply vddd 0 {vdd}
Vanalog vdda 0 {vdd}
Iref vdda ibias {ibias}
Vcommon common 0 0.6
Vrelease rstn 0 {vdd}
Vthreshold vth 0 {vth}
Vmembrane vmem 0 {vth}
Vclock clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
* the reset switch's far end is the forced node itself, so a firing draws nothing through it
Xmodulator vdda vddd 0 common common vmem vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
let worst = 0
let misses = 0
foreach overdrive 1m -1m
  alter Vmembrane dc = 0.665 + $overdrive
  tran 10p 200n 0 1n
  let level = 0.5 * v(vddd)[0]
  * the decision is the winning output falling through half the supply, judged at the 150 ns edge
  let winner = v(xmodulator.decn)
  let split = v(xmodulator.decp) - v(xmodulator.decn)
  if $overdrive < 0
    let winner = v(xmodulator.decp)
    let split = v(xmodulator.decn) - v(xmodulator.decp)
  end
  meas tran clock_edge when v(clk)=$&level rise=1 td=140n
  meas tran parted when winner=$&level fall=1 td=150n
  meas tran wrong_way min split from=150n to=199n
  let taken = parted - clock_edge
  if taken > worst
    let worst = taken
  end
  if wrong_way < -1 * level
    let misses = misses + 1
  end
  meas tran average_current avg i(Vsupply) from=100n to=200n
end
let resolve_ns = 1e9 * worst
if misses > 0
  let resolve_ns = 100
end
print resolve_ns
let supply_ua = -1e6 * average_current
print supply_ua
.endc
.end
