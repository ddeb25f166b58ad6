* Comparator decision time in the modulator at 1 mV overdrive, 10 MHz clock
.include ../cells/ota.spice
.include ../cells/cmem.spice
.include ../cells/comparator.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice
.include ../cells/tgate.spice
.include ../cells/modulator.spice

.param vdd=1.2
.param vrst=0.6 vth=0.665 overdrive=1m ibias=25n

VMEM vmem 0 {vth + overdrive}
VCLK clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VTH vth 0 {vth}
VINP vinp 0 {vrst}
VINN vinn 0 {vrst}
VRSTN rstn 0 {vdd}
* the reset switch's far end follows the forced membrane node, so that a firing draws nothing through it
XDUT vdda vddd 0 vinp vinn vmem vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
let later = 0
let wrong = 0
foreach sign 1 -1
  alter VMEM dc = 0.665 + $sign * 1m
  tran 10p 200n 0 1n
  let half = 0.5 * v(vddd)[0]
  * judge the second rising edge, at 150 ns, after the preamplifier has settled
  meas tran edge when v(clk)=$&half rise=1 td=140n
  if $sign > 0
    meas tran decided when v(xdut.decn)=$&half fall=1 td=150n
    meas tran other min v(xdut.decp) from=150n to=199n
  else
    meas tran decided when v(xdut.decp)=$&half fall=1 td=150n
    meas tran other min v(xdut.decn) from=150n to=199n
  end
  meas tran drawn avg i(VDDD) from=100n to=200n
  let delay = decided - edge
  if delay > later
    let later = delay
  end
  if other < half
    let wrong = wrong + 1
  end
end
let resolve_ns = later * 1e9
if wrong > 0
  let resolve_ns = 100
end
print resolve_ns
let wrong_decisions = wrong
print wrong_decisions
* average supply current over one clock period, bias reference included
let supply_ua = -1e6 * drawn
print supply_ua
.endc

.end
