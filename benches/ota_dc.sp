* OTA DC transfer in the modulator, membrane node forced at VRST and at VTH
.include ../cells/ota.spice
.include ../cells/cmem.spice
.include ../cells/comparator.spice
.include ../cells/srlatch.spice
.include ../cells/dff.spice
.include ../cells/tgate.spice
.include ../cells/modulator.spice

.param vdd=1.2
.param vrst=0.6 vth=0.665 ibias=25n

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VTH vth 0 {vth}
VCM vcm 0 {vrst}
VD vd 0 0
EP vinp vcm vd 0 0.5
EN vinn vcm vd 0 -0.5
VMEM vmem 0 {vrst}
* the reset switch's far end follows the forced membrane node, so that the switch
* carries no current in whatever state the flip-flop settles with the clock held low
VSWITCH vswitch 0 {vrst}
VCLK clk 0 0
VRSTN rstn 0 {vdd}
XDUT vdda vddd 0 vinp vinn vswitch vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
foreach vo 0.6 0.665
  alter VMEM dc = $vo
  alter VSWITCH dc = $vo
  dc VD -0.15 0.15 0.005

  * output current into the forced node, and its slope
  let iout = i(vmem)
  let gm = deriv(iout)
  let gm0 = gm[30]
  let gm_dev = 100 * (gm / gm0 - 1)
  let gm_dev_pct = vecmax(gm_dev)
  print gm_dev_pct
  let gm_dev_pct = vecmin(gm_dev)
  print gm_dev_pct
  let gm0_ns = gm0 * 1e9
  print gm0_ns
  * the OTA alone draws on VDDA, and the reference is fed from it
  let supply_na = vecmax(-i(vdda)) * 1e9
  print supply_na
  let zero_current_pa = abs(iout[30]) * 1e12
  print zero_current_pa
  let zero_current_signed_pa = iout[30] * 1e12
  print zero_current_signed_pa
end
.endc

.end
