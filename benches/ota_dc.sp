* OTA DC transfer, output forced at VRST and at VTH
.include ../cells/ota.spice

.param vdd=1.2
.param vrst=0.6 vth=0.665 ibias=25n

VDD vdda 0 {vdd}
IBIAS vdda ibias {ibias}
VCM vcm 0 {vrst}
VD vd 0 0
EP vinp vcm vd 0 0.5
EN vinn vcm vd 0 -0.5
VOUT vout 0 {vrst}
XDUT vdda 0 vinp vinn ibias vout ota

.control
set num_threads=1
let vnodes = 2
foreach vo 0.6 0.665
  alter VOUT dc = $vo
  dc VD -0.15 0.15 0.005

  * output current into the forced node, and its slope
  let iout = i(vout)
  let gm = deriv(iout)
  let gm0 = gm[30]
  let gm_dev = 100 * (gm / gm0 - 1)
  let gm_dev_pct = vecmax(gm_dev)
  print gm_dev_pct
  let gm_dev_pct = vecmin(gm_dev)
  print gm_dev_pct
  let gm0_ns = gm0 * 1e9
  print gm0_ns
  let supply_na = vecmax(-i(vdd)) * 1e9
  print supply_na
  let zero_current_pa = abs(iout[30]) * 1e12
  print zero_current_pa
  let zero_current_signed_pa = iout[30] * 1e12
  print zero_current_signed_pa
end
.endc

.end
