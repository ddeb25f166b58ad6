* Input-referred OTA offset in the modulator, averaged over the eight rotation states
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

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdda ibias {ibias}
VTH vth 0 {vrst + vref}
VCM vcm 0 {vrst}
VD vd 0 0
EP vinp vcm vd 0 0.5
EN vinn vcm vd 0 -0.5
* membrane node held halfway between VRST and VTH; the reset switch's far end follows it, so that
* its leakage is not read as OTA current
VMEM vmem 0 {vrst + vref / 2}
VSWITCH vswitch 0 {vrst + vref / 2}
* clock low and clear released: every flip-flop holds what it was given
VCLK clk 0 0
VRSTN rstn 0 {vdd}
XDUT vdda vddd 0 vinp vinn vswitch vth ibias clk rstn spike vmem modulator

* The rotation state: bits b2, b3 and b4 drive SWP, SWT and SWF from flip-flops 5, 3 and 6 of
* the divider. Each flip-flop's state is forced on its master node MA and slave node SA through a
* 1 Ohm switch that opens at 0.5 ns, so the operating point that starts each transient holds them
* there and solves the rest, and the 20 ns after show that the flip-flops hold on their own. With
* its clock low a flip-flop's master holds Q and its slave follows, so MA = Q; with its clock high
* the master follows D = QN, so MA = QN. SA is QN in both cases. Each flip-flop is clocked by the Q
* of the one before, and flip-flops 0, 1, 2 and 4 hold 0. The control section sets the forcing
* sources for each state with alter, which needs no new parse of the netlist.
.model forcing sw vt=0.6 vh=0.1 ron=1 roff=1e15
VRELEASE release 0 pwl(0 1.2 0.5n 1.2 0.6n 0)
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
BF3MA f3ma 0 V = v(vddd) * v(b3)
BF3SA f3sa 0 V = v(vddd) * (1 - v(b3))
BF5MA f5ma 0 V = v(vddd) * v(b2)
BF5SA f5sa 0 V = v(vddd) * (1 - v(b2))
BF6MA f6ma 0 V = v(vddd) * (v(b2) * (1 - v(b4)) + (1 - v(b2)) * v(b4))
BF6SA f6sa 0 V = v(vddd) * (1 - v(b4))
SF0MA xdut.xrot.xdiv0.ma 0 release 0 forcing
SF0SA xdut.xrot.xdiv0.sa vddd release 0 forcing
SF1MA xdut.xrot.xdiv1.ma 0 release 0 forcing
SF1SA xdut.xrot.xdiv1.sa vddd release 0 forcing
SF2MA xdut.xrot.xdiv2.ma 0 release 0 forcing
SF2SA xdut.xrot.xdiv2.sa vddd release 0 forcing
SF3MA xdut.xrot.xdiv3.ma f3ma release 0 forcing
SF3SA xdut.xrot.xdiv3.sa f3sa release 0 forcing
SF4MA xdut.xrot.xdiv4.ma f3ma release 0 forcing
SF4SA xdut.xrot.xdiv4.sa vddd release 0 forcing
SF5MA xdut.xrot.xdiv5.ma f5ma release 0 forcing
SF5SA xdut.xrot.xdiv5.sa f5sa release 0 forcing
SF6MA xdut.xrot.xdiv6.ma f6ma release 0 forcing
SF6SA xdut.xrot.xdiv6.sa f6sa release 0 forcing
* the spike flip-flop holds 0, as it does between firings
SFFMA xdut.xff.ma 0 release 0 forcing
SFFSA xdut.xff.sa vddd release 0 forcing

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
  alter VB2 dc = $&bit2
  alter VB3 dc = $&bit3
  alter VB4 dc = $&bit4
  * the operating point is the transient's first point; 20 ns on show that the flip-flops hold
  tran 1n 20n
  let last = length(time) - 1
  let current[state] = i(VMEM)[0]
  let half = 0.5 * v(vddd)[0]
  let read = (v(xdut.swp)[last] gt half) + 2 * (v(xdut.swt)[last] gt half) + 4 * (v(xdut.swf)[last] gt half)
  let wrong = wrong + abs(read - state)
  * A forced node that no cell has floats, and falls to 0 once its switch opens, so each flip-flop
  * that the read above does not see must still hold its slave node at QN = 1
  let held = (v(xdut.xrot.xdiv0.sa)[last] gt half) + (v(xdut.xrot.xdiv1.sa)[last] gt half) + (v(xdut.xrot.xdiv2.sa)[last] gt half)
  let held = held + (v(xdut.xrot.xdiv4.sa)[last] gt half) + (v(xdut.xff.sa)[last] gt half)
  let wrong = wrong + 5 - held
  let spike_at_op = max(spike_at_op, vecmax(v(spike)))
  let state_pa = current[state] * 1e12
  echo "state_pa_$&state = $&state_pa"
  let state = state + 1
end
print spike_at_op
* a state that did not hold its bits voids the run: no offset is printed
let rotation_errors = wrong
print rotation_errors

* transconductance in the last state, from a 1 mV step of the input
alter VD dc = 1m
tran 1n 20n
let gm_ns = (i(VMEM)[0] - current[7]) / 1m * 1e9
print gm_ns
let spread_pa = 1e12 * (vecmax(current) - vecmin(current))
print spread_pa
* the input at which the current averaged over the eight states is zero
let average = mean(current)
if wrong eq 0
  let vos_mv = -average / (gm_ns * 1e-9) * 1e3
  print vos_mv
end
.endc

.end
