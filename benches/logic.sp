* Reset logic: SR latch, falling-edge flip-flop and membrane reset switch
.include ../cells/srlatch.spice
.include ../cells/dff.spice
.include ../cells/tgate.spice

* vdd comes from the corner: signoff and the tests put the corner's header here
.param vrst=0.6 vref=65m cmem=6.6p
.param vmem0={vrst + vref}
.csparam vdd={vdd}
.csparam cmem={cmem}

* supplies, clock and reset
VDD vddd 0 {vdd}
VRST vrst 0 {vrst}
VCLK clk 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
VRSTN rstn 0 PWL(0 0 220n 0 220.2n {vdd})

* comparator outputs: after each rising edge OUTN (on SN) falls for a firing, else OUTP (on RN)
VWIN window 0 PULSE(0 1 51n 0.2n 0.2n 48.8n 100n)
VFIRE fire 0 PWL(0 1 120n 1 120.1n 0 420n 0 420.1n 1 520n 1 520.1n 0 720n 0 720.1n 1 820n 1 820.1n 0)
BSN sn 0 V = {vdd} * (1 - v(window) * v(fire))
BRN rn 0 V = {vdd} * (1 - v(window) * (1 - v(fire)))

* cells as placed in the modulator
XLATCH vddd 0 sn rn decision decisionn srlatch
XDFF vddd 0 decision clk rstn spike spiken dff
XGATE vddd 0 vmem vrst spiken rstn tgate
CMEM vmem membrane {cmem}
VCMEM membrane 0 0

* Start the latch reset. With both inputs high it otherwise settles at its metastable point at
* some corners and draws tens of microamperes until the first firing sets it. RSTN low clears
* the flip-flop.
.ic v(decision)=0 v(decisionn)={vdd}

* preset VMEM above the threshold once RSTN is released, and let it go before the firing edge
VPRESET preset 0 {vmem0}
VHOLD hold 0 PWL(0 0 240n 0 240.2n 1 490n 1 490.2n 0)
SPRESET vmem preset hold 0 presetswitch
.model presetswitch sw vt=0.5 vh=0.1 ron=10 roff=1e15

* open switch held at the threshold, for its leakage
VLEAK leak 0 {vmem0}
VDDO vddo 0 {vdd}
XOPEN vddo 0 leak vrst vddo vddo tgate

* expected SPIKE: the firings decided at 450 ns and 750 ns, none while RSTN is low
VEXPECT expect 0 PWL(0 0 500n 0 500.1n 1 600n 1 600.1n 0 800n 0 800.1n 1 900n 1 900.1n 0)

.control
set num_threads=1

tran 0.1n 1000n 0 1n
let spike_at_op = v(spike)[0]
print spike_at_op

* current that the open switch draws from VMEM at the threshold, at the operating point
let leak_pa = -i(vleak)[0] * 1e12
print leak_pa

* firing decided at 450 ns
meas tran t_clock when v(clk)={vdd/2} fall=5
meas tran t_rise when v(spike)={vdd/2} rise=1
meas tran t_fall when v(spike)={vdd/2} fall=1
let clock_to_spike_ns = (t_rise - t_clock) * 1e9
let spike_width_ns = (t_fall - t_rise) * 1e9
print clock_to_spike_ns
print spike_width_ns

* Take the time constant from the membrane current 10 mV above VRST. Two crossing times
* of VMEM read up to 20 % low at the fast corners, where they lie one 1 ns step apart.
let vreset = v(vmem) - v(vrst)
meas tran i_10mv find i(vcmem) when vreset=0.01 fall=1 td=495n
let reset_tau_ns = cmem * 0.01 / -i_10mv * 1e9
print reset_tau_ns

* VMEM at the end of the reset period and after the switch has opened
meas tran settled find vreset at=599n
meas tran opened find vreset at=650n
let reset_residual_mv = settled * 1e3
let injection_mv = (opened - settled) * 1e3
print reset_residual_mv
print injection_mv

* supply current of the three cells over the seven clock periods after RSTN has risen
meas tran current avg i(vdd) from=300n to=1000n
let supply_ua = -current * 1e6
print supply_ua

* sample SPIKE 25 ns and 75 ns after every falling clock edge
linearize v(spike) v(expect)
let logic_errors = 0
let sample = 0
while sample < 20
  let index = (25n + sample * 50n) / 0.1n
  let high = v(spike)[index] gt vdd / 2
  let wanted = v(expect)[index] gt 0.5
  if high ne wanted
    let logic_errors = logic_errors + 1
  end
  let sample = sample + 1
end
print logic_errors
.endc

.end
