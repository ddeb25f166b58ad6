* kokif OTA DC bench in the modulator
{{ header }}
{{ cells }}
.param vcm=0.6 ibias={{ sizing.ota.ibias_na }}n

Vsupply vdda 0 {vdd}
Vdigital vddd 0 {vdd}
Iref vdda ibias {ibias}
Vthreshold vth 0 0.665
Vplus vinp 0 {vcm}
* mirror the positive input about the common mode
Bminus vinn 0 V = 2 * {vcm} - v(vinp)
Vforce vmem 0 {vcm}
Vclock clk 0 0
Vrelease rstn 0 {vdd}
* the reset switch's far end is the forced node itself, so it carries no current in any state
Xmodulator vdda vddd 0 vinp vinn vmem vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
foreach level 0.600 0.665
  alter Vforce dc = $level
  dc Vplus 0.525 0.675 2.5m
  let current = i(Vforce)
  let drawn = -i(Vsupply)
  let count = length(current)
  let step = 5m

  * central differences inside the sweep, second order at its ends
  let slope = vector(count)
  let index = 1
  while index < count - 1
    let slope[index] = (current[index + 1] - current[index - 1]) / (2 * step)
    let index = index + 1
  end
  let slope[0] = (-3 * current[0] + 4 * current[1] - current[2]) / (2 * step)
  let last = count - 1
  let slope[last] = (3 * current[last] - 4 * current[last - 1] + current[last - 2]) / (2 * step)
  let middle = slope[30]
  let deviation = 100 * (slope / middle - 1)

  let gm_dev_pct = vecmax(deviation)
  print gm_dev_pct
  let gm_dev_pct = vecmin(deviation)
  print gm_dev_pct
  let gm0_ns = middle * 1e9
  print gm0_ns
  let supply_na = vecmax(drawn) * 1e9
  print supply_na
  let zero_current_pa = abs(current[30]) * 1e12
  print zero_current_pa
end
.endc
.end
