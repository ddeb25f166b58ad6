* Comparator input offset by a trim search on VMEM around VTH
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

VMEM vmem 0 {vth}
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
* keep the search state in the constant plot, which every later analysis can see
let threshold = 0
let low = 0
let high = 0
let middle = 0
let step = 0
tran 1n 2n
let spike_at_op = v(spike)[0]
print spike_at_op
let threshold = v(vth)[0]
let low = threshold - 30m
let high = threshold + 30m

* Bisect a 60 mV window around VTH until the bracket is under 50 uV, which takes 11 steps. An
* offset beyond 30 mV in any of the 40 samples fails the 3-sigma row whatever the others give, so
* a clipped sample never passes sign-off. Each step reads the decision 8 ns after the first rising
* clock edge, at 50 ns, which follows an operating point with VMEM already applied, so the
* preamplifier has settled (page Comparator, section Benches)
while step < 11
  let middle = 0.5 * (low + high)
  alter VMEM dc = $&middle
  tran 50p 60n 0 1n
  meas tran outn_late find v(xdut.decn) at=58n
  meas tran outp_late find v(xdut.decp) at=58n
  if outn_late < outp_late
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
* a trip point at either end of the window means the offset is at least 30 mV, and it is clipped there
let offset_mv = 1000 * (0.5 * (low + high) - threshold)
print offset_mv
.endc

.end
