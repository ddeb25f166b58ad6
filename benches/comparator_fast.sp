* Comparator at 100 MHz, 1 mV overdrive alternating in sign every cycle
.include ../cells/comparator.spice

.param vdd=1.2
.param vth=0.665 ibias=25n

VDD vddd 0 {vdd}
IBIAS vddd nbias {ibias}
XMB nbias nbias 0 0 sg13_lv_nmos w=1u l=10u
VTH vth 0 {vth}
* the input steps at each falling clock edge, halfway through the reset phase
VMEM vmem 0 pulse({vth + 1m} {vth - 1m} 10n 50p 50p 9.95n 20n)
VCLK clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
XDUT vddd 0 vmem vth clk outp outn nbias comparator
COP outp 0 5f
CON outn 0 5f

.control
set num_threads=1
let later = 0
let wrong = 0
let cycle = 2
tran 5p 125n 0 1n
let half = 0.5 * v(vddd)[0]
* judge edges 3 to 12, at 25 ns to 115 ns, after two cycles of settling
while cycle < 12
  let start = 5n + cycle * 10n
  meas tran edge when v(clk)=$&half rise=1 td=$&start
  let finish = start + 4.5n
  let positive = cycle % 2
  if positive = 0
    meas tran decided when v(outn)=$&half fall=1 td=$&start
    meas tran other min v(outp) from=$&start to=$&finish
  else
    meas tran decided when v(outp)=$&half fall=1 td=$&start
    meas tran other min v(outn) from=$&start to=$&finish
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
