* Reference-node ripple at the clock edges
.include ../cells/ota.spice
.include ../cells/cmem.spice
.include ../cells/comparator.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice
.include ../cells/tgate.spice
.include ../cells/rotator.spice
.include ../cells/modulator.spice

* vdd comes from the corner: signoff and the tests put the corner's header here
.param vin=150m vrst=0.6 vref=65m

* the control script steps the bias by 1 % from this value
.param ibias=25n

* supplies, references and input
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VRST vrst 0 {vrst}
VTH vth 0 {vrst + vref}
VINP vinp 0 {vrst + vin / 2}
VINN vinn 0 {vrst - vin / 2}
VCLK clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
* RSTN low at the operating point clears the flip-flop, and rises before the first clock edge
VRSTN rstn 0 pwl(0 0 20n 0 20.1n {vdd})

XDUT vdda vddd 0 vinp vinn vrst vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
* keep results in the constant plot, which every later analysis can see
let slope = 0
let diode = 0
let peak = 0
let highest = 0
let lowest = 0

* slope of the reference's diode, which turns a swing into a share of the tail current
op
let diode = v(ibias)
alter IBIAS dc = 25.25n
op
let slope = ln(1.01) / (v(ibias) - diode)
alter IBIAS dc = 25n

tran 0.1n 7.1u 0 1n
let spike_at_op = v(spike)[0]
print spike_at_op

* Reference level averaged over each half clock period, the part of a kick that moves tail
* charge, and the peak swing within a period, which adds the sub-nanosecond glitches. Both are
* taken from the level less the operating point, because meas keeps seven digits.
let swing = v(ibias) - diode
let half = 0
while half < 120
  let edge = 1.05u + half * 50n
  let stop = edge + 50n
  meas tran level avg swing from=$&edge to=$&stop
  if half = 0
    let highest = level
    let lowest = level
  end
  if level > highest
    let highest = level
  end
  if level < lowest
    let lowest = level
  end
  if half % 2 = 0
    let stop = edge + 100n
    meas tran high max swing from=$&edge to=$&stop
    meas tran low min swing from=$&edge to=$&stop
    if high - low > peak
      let peak = high - low
    end
  end
  let half = half + 1
end
let ripple_uv = 1e6 * (highest - lowest)
print ripple_uv
let peak_uv = 1e6 * peak
print peak_uv
let tail_ripple_pct = 100 * (exp(slope * (highest - lowest)) - 1)
print tail_ripple_pct
let tail_peak_pct = 100 * (exp(slope * peak) - 1)
print tail_peak_pct
.endc

.end
