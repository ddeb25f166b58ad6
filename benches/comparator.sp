* Comparator decision time in the modulator at 1 mV overdrive, 10 MHz clock
.include ../cells/ota.spice
.include ../cells/cmem.spice
.include ../cells/comparator.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice
.include ../cells/tgate.spice
.include ../cells/rotator.spice
.include ../cells/modulator.spice

* vdd comes from the corner: signoff and the tests put the corner's header here
.param vrst=0.6 vref=65m overdrive=1m ibias=25n
.param vth={vrst + vref}
.csparam vth={vth}
.csparam overdrive={overdrive}

VMEM vmem 0 {vth + overdrive}
VCLK clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VTH vth 0 {vth}
VINP vinp 0 {vrst}
VINN vinn 0 {vrst}
* RSTN low at the operating point clears the flip-flop, and rises before the first clock edge
VRSTN rstn 0 pwl(0 0 20n 0 20.1n {vdd})
* the reset switch's far end follows the forced membrane node, so that a firing draws nothing through it
XDUT vdda vddd 0 vinp vinn vmem vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
let later = 0
let wrong = 0
foreach sign 1 -1
  let level = vth + $sign * overdrive
  alter VMEM dc = $&level
  tran 10p 200n 0 1n
  let spike_at_op = v(spike)[0]
  print spike_at_op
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
