* Comparator input offset by a trim search on VMEM over the whole supply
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
let supply = 0
let threshold = 0
let low = 0
let high = 0
let middle = 0
let step = 0
tran 1n 2n
let spike_at_op = v(spike)[0]
print spike_at_op
let supply = v(vddd)[0]
let threshold = v(vth)[0]
let high = supply
* bisect until the bracket is under 50 uV, which takes 15 steps over the supply
while step < 15
  let middle = 0.5 * (low + high)
  alter VMEM dc = $&middle
  tran 50p 160n 0 1n
  meas tran outn_late find v(xdut.decn) at=158n
  meas tran outp_late find v(xdut.decp) at=158n
  if outn_late < outp_late
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
* a trip point against either rail means the offset is at least that large, so it is clipped there
let offset_mv = 1000 * (0.5 * (low + high) - threshold)
print offset_mv
.endc

.end
