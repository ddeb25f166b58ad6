* Modulator over 10000 clock periods
.include ../cells/ota.spice
.include ../cells/cmem.spice
.include ../cells/comparator.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice
.include ../cells/tgate.spice
.include ../cells/rotator.spice
.include ../cells/modulator.spice

* vdd comes from the corner: signoff puts the corner's header here
.param vrst=0.6 vref=65m ibias=25n
.param release=250n

* the spike-rate bench's step control: truncation-error tolerance 20 and a 10 ns largest step
.options trtol=20

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VRST vrst 0 {vrst}
VTH vth 0 {vrst + vref}

* 1 kHz sine of 80 mV plus and minus 60 mV, split about VRST
VINP vinp 0 sin({vrst + 40m} 30m 1k {release})
VINN vinn 0 sin({vrst - 40m} -30m 1k {release})

* 10 MHz clock; RSTN low at the operating point clears the flip-flop and rises before the first edge
VCLK clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
VRSTN rstn 0 pwl(0 0 {release - 100n} 0 {release - 99.9n} {vdd})

XDUT vdda vddd 0 vinp vinn vrst vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
tran 0.1n 1.00025m 0 10n
let spike_at_op = v(spike)[0]
print spike_at_op

* the time reached, and the firings counted as rising SPIKE edges
let last = length(time) - 1
let reached_us = 1e6 * time[last]
print reached_us
let half = 0.5 * v(vddd)[0]
let high = v(spike) gt half
let rises = high[1,last] - high[0,last - 1]
let spikes = mean(rises gt 0) * last
print spikes
let periods = (time[last] - 250n) / 100n
print periods
.endc

.end
