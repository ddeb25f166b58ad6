* kokif comparator offset
{{ header }}
{{ cells }}
.param vth=0.665 ibias={{ sizing.ota.ibias_na }}n

Vsupply vddd 0 {vdd}
Iref vddd nbias {ibias}
Xreference nbias nbias 0 0 sg13_lv_nmos w=1u l=10u
Vthreshold vth 0 {vth}
Vmembrane vmem 0 {vth}
Vclock clk 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Xcomparator vddd 0 vmem vth clk outp outn nbias comparator
Cplus outp 0 5f
Cminus outn 0 5f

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
  let split = v(outp) - v(outn)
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
