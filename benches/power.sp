* Modulator supply current over one firing period at 150 mV and 10 MHz
.include ../cells/ota.spice
.include ../cells/cmem.spice
.include ../cells/comparator.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice
.include ../cells/tgate.spice
.include ../cells/rotator.spice
.include ../cells/modulator.spice

* vdd comes from the corner: signoff and the tests put the corner's header here
.param vin=150m vrst=0.6 vref=65m ibias=25n
.param release=250n

* Truncation-error tolerance 20 (ngspice's default is 7) and a 10 ns largest step in the firing
* period. With the 1 ns step and the default, one clock period of the extracted modulator cost about
* 2 s of a core. Against those runs on one extracted netlist at ff and 150 mV, the error, the reset
* residual and the period were unchanged and the threshold shift moved by 0.011 mV, under a tenth of
* its margin (page Integrate-and-fire modulator, section Simulation cost). reltol=1e-3 and chgtol=1e-13
* were also tried and rejected: each let the latch settle against its input in one clock period.
.options trtol=20

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VRST vrst 0 {vrst}
VTH vth 0 {vrst + vref}

* input: the run's vin while APPLY is 1, plus TRIM
VAPPLY apply 0 1
VTRIM trim 0 0
BINP vinp 0 V = {vrst} + 0.5 * ({vin} * v(apply) + v(trim))
BINN vinn 0 V = {vrst} - 0.5 * ({vin} * v(apply) + v(trim))

* 10 MHz clock rising at 0 while CLOCKING is 1; RSTN follows its wave, or stays high while HOLD is 1
VTICK tick 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
VCLOCKING clocking 0 1
BCLK clk 0 V = v(tick) * v(clocking)
VWAVE wave 0 pwl(0 0 {release} 0 {release + 100p} 1)
VHOLD hold 0 1
BRSTN rstn 0 V = {vdd} * max(v(wave), v(hold))

* membrane node forced through RFORCE, with a 1 mV, 1 MHz wobble from 300 ns, while Gm and its
* capacitance are measured, then left free behind 1 TOhm (at most 33 fA); a larger value stalled
* the transient on VMEM
VFORCE force wobble {vrst + vref / 2}
VWOBBLE wobble 0 sin(0 1m 1meg 300n)
RFORCE force vmem 1

XDUT vdda vddd 0 vinp vinn vrst vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
* keep results in the constant plot, which every later analysis can see
let below = 0
let gm = 0
let capacitance = 0
let applied = 0
let reference = 0
let expected = 0
let finish = 0
let half = 0

* Zero-input transconductance with the membrane node held at mid-range. RSTN rises from low in
* ten steps at each trim, and the last step is kept: a lone operating point with RSTN high leaves
* the flip-flop to chance (SPIKE high and the switch closed at ss), and RSTN rising in one step
* loses the cleared state as well.
alter VAPPLY dc = 0
dc VHOLD 0 1 0.1 VTRIM -0.5m 0.5m 1m
let below = i(VFORCE)[10]
let gm = (i(VFORCE)[21] - below) / 1m
let spike_at_op = max(v(spike)[10], v(spike)[21])
print spike_at_op
let gm_ns = 1e9 * gm
print gm_ns

* Membrane-node capacitance with CLK low and RSTN released at 250 ns, from the current of the
* wobble where it crosses its mean falling (0.8 us) and rising (1.3 us). An ac analysis would take
* an operating point with RSTN high, which leaves the flip-flop to chance.
alter VCLOCKING dc = 0
alter VHOLD dc = 0
tran 1n 1.35u 0 1n
let spike_at_op = v(spike)[0]
print spike_at_op
meas tran falling find i(VFORCE) at=0.8u
meas tran rising find i(VFORCE) at=1.3u
let capacitance = (falling - rising) / (2 * 1m * 2 * pi * 1meg)
let cmem_pf = 1e12 * capacitance
print cmem_pf

* applied input and reference with RSTN raised as above, and a stop time of 1.2 expected periods;
* a period that runs past it is 17 % long and misses the row, and the measurements then fail
alter VAPPLY dc = 1
dc VHOLD 0 1 0.1
let applied = v(vinp)[10] - v(vinn)[10]
let reference = v(vth)[10] - v(vrst)[10]
let expected = capacitance * reference / (gm * applied)
let finish = 250n + 1.2 * expected + 1u
let half = 0.5 * v(vddd)[10]

* one firing period from the release of RSTN with the membrane node free and the wobble off
alter RFORCE = 1e12
alter VHOLD dc = 0
alter VCLOCKING dc = 1
alter VWOBBLE sin = [ 0 0 1meg 300n ]

* Pause where SPIKE rises and go on for 200 ns, which covers its fall one clock period later.
* Without the pause every run went on to the stop time, about a fifth of its transient. A run
* whose SPIKE never rises still ends at the stop time.
stop when v(spike) > $&half
tran 0.1n $&finish 0 10n
let fired = time[length(time) - 1]
if fired < finish - 1n
  let until = fired + 200n
  delete all
  stop when time > $&until
  resume
end
let spike_at_op = v(spike)[0]
print spike_at_op
meas tran released when v(rstn)=$&half rise=1
meas tran spike_up when v(spike)=$&half rise=1
meas tran spike_down when v(spike)=$&half fall=1
let released_at = released
let down_at = spike_down
* every supply, the reference current included, averaged over the firing period
meas tran analog avg i(VDDA) from=$&released_at to=$&down_at
meas tran digital avg i(VDDD) from=$&released_at to=$&down_at
let total_ua = -1e6 * (analog + digital)
print total_ua
let analog_ua = -1e6 * analog
print analog_ua
let digital_ua = -1e6 * digital
print digital_ua
.endc

.end
