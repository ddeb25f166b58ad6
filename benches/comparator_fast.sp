* Comparator at 100 MHz, 1 mV overdrive alternating in sign every cycle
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
.param vth={vrst + vref}

* the input steps at each falling clock edge, halfway through the reset phase
VMEM vmem 0 pulse({vth + 1m} {vth - 1m} 10n 50p 50p 9.95n 20n)
VCLK clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VTH vth 0 {vth}
VINP vinp 0 {vrst}
VINN vinn 0 {vrst}
* RSTN low at the operating point clears the flip-flop, and rises before the first clock edge
VRSTN rstn 0 pwl(0 0 2n 0 2.1n {vdd})
* the reset switch's far end follows the forced membrane node, so that a firing draws nothing through it
XDUT vdda vddd 0 vinp vinn vmem vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
let later = 0
let wrong = 0
let cycle = 2
tran 5p 125n 0 1n
let spike_at_op = v(spike)[0]
print spike_at_op
let half = 0.5 * v(vddd)[0]
* judge edges 3 to 12, at 25 ns to 115 ns, after two cycles of settling
while cycle < 12
  let start = 5n + cycle * 10n
  meas tran edge when v(clk)=$&half rise=1 td=$&start
  let finish = start + 4.5n
  let positive = cycle % 2
  if positive = 0
    meas tran decided when v(xdut.decn)=$&half fall=1 td=$&start
    meas tran other min v(xdut.decp) from=$&start to=$&finish
  else
    meas tran decided when v(xdut.decp)=$&half fall=1 td=$&start
    meas tran other min v(xdut.decn) from=$&start to=$&finish
  end
  let delay = decided - edge
  if delay > later
    let later = delay
  end
  if other < half
    let wrong = wrong + 1
  end
  let cycle = cycle + 1
end
let resolve_ns = later * 1e9
if wrong > 0
  let resolve_ns = 10
end
print resolve_ns
let wrong_decisions = wrong
print wrong_decisions
.endc

.end
