* Comparator decision time at 1 mV overdrive, 10 MHz clock
.include ../cells/comparator.spice

.param vdd=1.2
.param vth=0.665 overdrive=1m ibias=25n

VDD vddd 0 {vdd}
IBIAS vddd nbias {ibias}
XMB nbias nbias 0 0 sg13_lv_nmos w=1u l=10u
VTH vth 0 {vth}
VMEM vmem 0 {vth + overdrive}
VCLK clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
XDUT vddd 0 vmem vth clk outp outn nbias comparator
* equal loads in place of the SR latch inputs
COP outp 0 5f
CON outn 0 5f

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
    meas tran decided when v(outn)=$&half fall=1 td=150n
    meas tran other min v(outp) from=150n to=199n
  else
    meas tran decided when v(outp)=$&half fall=1 td=150n
    meas tran other min v(outn) from=150n to=199n
  end
  meas tran drawn avg i(VDD) from=100n to=200n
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
