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
let ripple = 0
let rotation = 0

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

* Reference level, less the operating point because meas keeps seven digits, averaged over each
* half clock period from 1.05 us. The clock's ripple is each half's distance from the mean of its
* neighbours, which a square wave at the clock rate shows in full and a slow drift not at all. The
* tail rotation exchanges at the falling edges at multiples of 0.8 us (the halves 11 + 16 k), so the
* halves beside those edges are left to the rotation step, the change of the period average across
* the edge.
let swing = v(ibias) - diode
let before_1 = 0
let before_2 = 0
let before_3 = 0
let half = 0
while half < 120
  let edge = 1.05u + half * 50n
  let stop = edge + 50n
  meas tran level avg swing from=$&edge to=$&stop
  let middle = half - 1
  let phase = middle % 16
  let counted = 1
  if middle < 1
    let counted = 0
  end
  if phase = 10
    let counted = 0
  end
  if phase = 11
    let counted = 0
  end
  if counted = 1
    let distance = abs(before_1 - 0.5 * (before_2 + level))
    if distance > ripple
      let ripple = distance
    end
  end
  if half % 16 = 12
    let step = abs(level + before_1 - before_2 - before_3) / 2
    if step > rotation
      let rotation = step
    end
  end
  if half % 2 = 0
    let stop = edge + 100n
    meas tran high max swing from=$&edge to=$&stop
    meas tran low min swing from=$&edge to=$&stop
    if high - low > peak
      let peak = high - low
    end
  end
  let before_3 = before_2
  let before_2 = before_1
  let before_1 = level
  let half = half + 1
end
let ripple_uv = 1e6 * ripple
print ripple_uv
let rotation_step_uv = 1e6 * rotation
print rotation_step_uv
let peak_uv = 1e6 * peak
print peak_uv
let tail_ripple_pct = 100 * (exp(slope * ripple) - 1)
print tail_ripple_pct
let tail_step_pct = 100 * (exp(slope * rotation) - 1)
print tail_step_pct
let tail_peak_pct = 100 * (exp(slope * peak) - 1)
print tail_peak_pct
.endc

.end
