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
* master and slave nodes of each stage, through 1 Ohm switches that open at 0.5 ns: the operating
* point that starts each transient holds the nodes there, and the 20 ns after show that the stages
* hold on their own. With its clock low a stage's master holds Q, and with its clock high it
* follows D = QN. Each stage is clocked by the Q of the one before, and stages 0, 1, 2 and 4 hold
* 0. The control section sets the bit sources for each state with alter, which needs no new parse
* of the netlist.
.model forcing sw vt=0.5 vh=0.1 ron=1 roff=1e15
Vopening release 0 pwl(0 1 0.5n 1 0.6n 0)
Vbit2 b2 0 0
Vbit3 b3 0 0
Vbit4 b4 0 0
Bstage3ma f3ma 0 V = v(vddd) * v(b3)
Bstage3sa f3sa 0 V = v(vddd) * (1 - v(b3))
Bstage5ma f5ma 0 V = v(vddd) * v(b2)
Bstage5sa f5sa 0 V = v(vddd) * (1 - v(b2))
Bstage6ma f6ma 0 V = v(vddd) * (v(b2) * (1 - v(b4)) + (1 - v(b2)) * v(b4))
Bstage6sa f6sa 0 V = v(vddd) * (1 - v(b4))
Sstage0ma xmodulator.xrot.xdiv0.ma 0 release 0 forcing
Sstage0sa xmodulator.xrot.xdiv0.sa vddd release 0 forcing
Sstage1ma xmodulator.xrot.xdiv1.ma 0 release 0 forcing
Sstage1sa xmodulator.xrot.xdiv1.sa vddd release 0 forcing
Sstage2ma xmodulator.xrot.xdiv2.ma 0 release 0 forcing
Sstage2sa xmodulator.xrot.xdiv2.sa vddd release 0 forcing
Sstage3ma xmodulator.xrot.xdiv3.ma f3ma release 0 forcing
Sstage3sa xmodulator.xrot.xdiv3.sa f3sa release 0 forcing
Sstage4ma xmodulator.xrot.xdiv4.ma f3ma release 0 forcing
Sstage4sa xmodulator.xrot.xdiv4.sa vddd release 0 forcing
Sstage5ma xmodulator.xrot.xdiv5.ma f5ma release 0 forcing
Sstage5sa xmodulator.xrot.xdiv5.sa f5sa release 0 forcing
Sstage6ma xmodulator.xrot.xdiv6.ma f6ma release 0 forcing
Sstage6sa xmodulator.xrot.xdiv6.sa f6sa release 0 forcing
* hold the spike flip-flop at 0, as between firings
Sspikema xmodulator.xff.ma 0 release 0 forcing
Sspikesa xmodulator.xff.sa vddd release 0 forcing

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
  alter Vbit2 dc = $&bit2
  alter Vbit3 dc = $&bit3
  alter Vbit4 dc = $&bit4

  * read the current at the first point, and check over 20 ns that the bits hold
  tran 1n 20n
  let last = length(time) - 1
  let current[state] = i(Vforce)[0]
  let half = 0.5 * v(vddd)[0]
  let read = (v(xmodulator.swp)[last] gt half) + 2 * (v(xmodulator.swt)[last] gt half) + 4 * (v(xmodulator.swf)[last] gt half)
  let wrong = wrong + abs(read - state)
  * A forced node that no cell has floats, and falls to 0 once its switch opens, so each flip-flop
  * that the read above does not see must still hold its slave node at QN = 1
  let held = (v(xmodulator.xrot.xdiv0.sa)[last] gt half) + (v(xmodulator.xrot.xdiv1.sa)[last] gt half) + (v(xmodulator.xrot.xdiv2.sa)[last] gt half)
  let held = held + (v(xmodulator.xrot.xdiv4.sa)[last] gt half) + (v(xmodulator.xff.sa)[last] gt half)
  let wrong = wrong + 5 - held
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
