* kokif OTA DC bench in the modulator
{{ header }}
{{ cells }}
.param vrst={{ conditions.vrst }} vref={{ conditions.vref }} ibias={{ sizing.ota.ibias_na }}n

Vsupply vdda 0 {vdd}
Vdigital vddd 0 {vdd}
Iref vdda ibias {ibias}
Vthreshold vth 0 {vrst + vref}
Vcommon common 0 {vrst}
Vdifference difference 0 0
Eplus vinp common difference 0 0.5
Eminus vinn common difference 0 -0.5
Vforce vmem 0 {vrst}
* the reset switch's far end follows the forced membrane node on a source of its own, so that its
* leakage to VRST is not read as membrane current
Vswitch switch 0 {vrst}
Vclock clk 0 0
* RSTN rises from low while the input runs from -200 mV to -150 mV, ahead of the measured sweep
Brelease rstn 0 V = {vdd} * min(max((v(difference) + 0.2) / 0.05, 0), 1)
Xmodulator vdda vddd 0 vinp vinn switch vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
foreach level {{ '%g' % conditions.vrst }} {{ '%g' % (conditions.vrst + conditions.vref) }}
  alter Vforce dc = $level
  alter Vswitch dc = $level

  * Sweep on from the cleared flip-flop and keep the last 61 points. A lone operating point with
  * RSTN high leaves the flip-flop to chance, and RSTN rising in one step loses the cleared state.
  dc Vdifference -0.2 0.15 5m
  let first = 10
  let final = length(v(difference)) - 1
  let spike_at_op = vecmax(v(spike)[first,final])
  print spike_at_op
  let current = i(Vforce)[first,final]
  let drawn = -i(Vsupply)[first,final]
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
