* kokif comparator offset
{{ header }}
{{ cells }}
.param vth=0.665 ibias={{ sizing.ota.ibias_na }}n

Vsupply vddd 0 {vdd}
Vanalog vdda 0 {vdd}
Iref vdda ibias {ibias}
Vcommon common 0 0.6
Vrelease rstn 0 {vdd}
Vthreshold vth 0 {vth}
Vmembrane vmem 0 {vth}
Vclock clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
* the reset switch's far end is the forced node itself, so a firing draws nothing through it
Xmodulator vdda vddd 0 common common vmem vth ibias clk rstn spike vmem modulator

.control
set num_threads=1
* hold the search state in the constant plot so that each transient sees it
let bottom = 0
let top = {{ corner.vdd }}
let centre = 0
let count = 0
* halve a bracket that starts at the rails, 16 times
while count < 16
  let centre = (bottom + top) / 2
  alter Vmembrane dc = $&centre
  tran 50p 170n 0 1n
  * the sign of the output difference over the second evaluation phase is the decision
  let split = v(xmodulator.decp) - v(xmodulator.decn)
  meas tran leaning avg split from=155n to=195n
  if leaning > 0
    let top = centre
  else
    let bottom = centre
  end
  let count = count + 1
end
let offset_mv = 1000 * ((bottom + top) / 2 - 0.665)
print offset_mv
.endc
.end
