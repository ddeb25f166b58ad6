* OTA DC transfer in the modulator, membrane node forced at VRST and at VTH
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
.csparam vrst={vrst}
.csparam vth={vrst + vref}

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VTH vth 0 {vrst + vref}
VCM vcm 0 {vrst}
VD vd 0 0
EP vinp vcm vd 0 0.5
EN vinn vcm vd 0 -0.5
VMEM vmem 0 {vrst}
* the reset switch's far end follows the forced membrane node, so that the open switch has no voltage across it
VSWITCH vswitch 0 {vrst}
VCLK clk 0 0
* RSTN rises from low while VD runs from -200 mV to -150 mV, ahead of the measured sweep
BRSTN rstn 0 V = {vdd} * min(max((v(vd) + 0.2) / 0.05, 0), 1)
XDUT vdda vddd 0 vinp vinn vswitch vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
foreach vo $&vrst $&vth
  alter VMEM dc = $vo
  alter VSWITCH dc = $vo

  * Sweep on from the cleared flip-flop and keep the last 61 points. A lone operating point with
  * RSTN high leaves the flip-flop to chance (SPIKE high and the switch closed at ss), and RSTN
  * rising in one step loses the cleared state as well.
  dc VD -0.2 0.15 0.005
  let first = 10
  let final = length(v(vd)) - 1
  let spike_at_op = vecmax(v(spike)[first,final])
  print spike_at_op
  let iout = i(vmem)[first,final]
  let drawn = -i(vdda)[first,final]
  let count = length(iout)

  * output current into the forced node, and its slope by central differences, second order at the ends
  let step = 0.005
  let gm = vector(count)
  let index = 1
  while index < count - 1
    let gm[index] = (iout[index + 1] - iout[index - 1]) / (2 * step)
    let index = index + 1
  end
  let last = count - 1
  let gm[0] = (-3 * iout[0] + 4 * iout[1] - iout[2]) / (2 * step)
  let gm[last] = (3 * iout[last] - 4 * iout[last - 1] + iout[last - 2]) / (2 * step)
  let gm0 = gm[30]
  let gm_dev = 100 * (gm / gm0 - 1)
  let gm_dev_pct = vecmax(gm_dev)
  print gm_dev_pct
  let gm_dev_pct = vecmin(gm_dev)
  print gm_dev_pct
  let gm0_ns = gm0 * 1e9
  print gm0_ns
  * the OTA alone draws on VDDA, and the reference is fed from it
  let supply_na = vecmax(drawn) * 1e9
  print supply_na
  let zero_current_pa = abs(iout[30]) * 1e12
  print zero_current_pa
  let zero_current_signed_pa = iout[30] * 1e12
  print zero_current_signed_pa
end
.endc

.end
