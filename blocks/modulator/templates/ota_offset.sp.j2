* kokif OTA offset over the eight rotation states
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
* Hold the membrane node halfway between VRST and VTH. The reset switch's far end follows it on a
* source of its own, so that the switch's leakage is not read as OTA current.
Vforce vmem 0 {vrst + vref / 2}
Vswitch switch 0 {vrst + vref / 2}
* keep the clock low and the clear released, so that every flip-flop keeps the state it is given
Vclock clk 0 0
Vrelease rstn 0 {vdd}
Xmodulator vdda vddd 0 vinp vinn switch vth ibias clk rstn spike vmem modulator

* Set the rotation bits b2, b3 and b4 (SWP, SWT and SWF, from divider stages 5, 3 and 6) on the
* master and slave nodes of each stage. With its clock low a stage's master holds Q, and with its
* clock high it follows D = QN. Each stage is clocked by the Q of the one before, and stages 0, 1,
* 2 and 4 hold 0.
.param b2=0 b3=0 b4=0
.ic v(xmodulator.xrot.xdiv0.ma)=0 v(xmodulator.xrot.xdiv0.sa)={vdd} v(xmodulator.xrot.xdiv1.ma)=0 v(xmodulator.xrot.xdiv1.sa)={vdd}
.ic v(xmodulator.xrot.xdiv2.ma)=0 v(xmodulator.xrot.xdiv2.sa)={vdd}
.ic v(xmodulator.xrot.xdiv3.ma)={vdd * b3} v(xmodulator.xrot.xdiv3.sa)={vdd * (1 - b3)}
.ic v(xmodulator.xrot.xdiv4.ma)={vdd * b3} v(xmodulator.xrot.xdiv4.sa)={vdd}
.ic v(xmodulator.xrot.xdiv5.ma)={vdd * b2} v(xmodulator.xrot.xdiv5.sa)={vdd * (1 - b2)}
.ic v(xmodulator.xrot.xdiv6.ma)={vdd * (b2 ? 1 - b4 : b4)} v(xmodulator.xrot.xdiv6.sa)={vdd * (1 - b4)}
* hold the spike flip-flop at 0, as between firings
.ic v(xmodulator.xff.ma)=0 v(xmodulator.xff.sa)={vdd}

.control
set num_threads=1
let current = vector(8)
let wrong = 0
let spike_at_op = 0
let state = 0
while state < 8
  let bit2 = state % 2
  let bit3 = floor(state / 2) % 2
  let bit4 = floor(state / 4)
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset

  * read the current at the first point, and check over 20 ns that the bits hold
  tran 1n 20n
  let last = length(time) - 1
  let current[state] = i(Vforce)[0]
  let half = 0.5 * v(vddd)[0]
  let read = (v(xmodulator.swp)[last] gt half) + 2 * (v(xmodulator.swt)[last] gt half) + 4 * (v(xmodulator.swf)[last] gt half)
  let wrong = wrong + abs(read - state)
  let spike_at_op = max(spike_at_op, vecmax(v(spike)))
  let state_pa = current[state] * 1e12
  echo "state_pa_$&state = $&state_pa"
  let state = state + 1
end
print spike_at_op
let rotation_errors = wrong
print rotation_errors

* take Gm from a 1 mV input step in the last state
alter Vdifference dc = 1m
tran 1n 20n
let gm_ns = (i(Vforce)[0] - current[7]) / 1m * 1e9
print gm_ns
let spread_pa = 1e12 * (vecmax(current) - vecmin(current))
print spread_pa

* print the offset only when every state held its bits, so that a lost state fails the run
let average = mean(current)
if wrong eq 0
  let vos_mv = -average / (gm_ns * 1e-9) * 1e3
  print vos_mv
end
.endc
.end
