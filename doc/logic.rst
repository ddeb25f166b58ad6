Reset logic
===========

The reset logic turns the comparator's decision into one clock period of
SPIKE and returns the membrane node VMEM to VRST during that period. It
consists of three cells. A NAND SR latch (``srlatch``) holds the decision
through the comparator's reset phase. A D flip-flop (``dff``) captures it on
the falling clock edge and drives SPIKE and its complement SPIKEN. The reset
switch (``tgate``) is a CMOS transmission gate from VMEM to VRST with its own
enable logic. Every device is an SG13_dev PCell transistor (sg13_lv_nmos or
sg13_lv_pmos), and no kit standard cell is used.

The schematics are rendered from ``blocks/modulator/sizing.toml`` by
``kokif render modulator srlatch dff tgate`` into ``cells/``. The layout
generators ``layout/srlatch.py``, ``layout/dff.py`` and ``layout/tgate.py``
read the same sizing file.

Operation
---------

The comparator's outputs are both high while CLK is low. After a rising edge
OUTN falls when VMEM is above VTH, and OUTP falls otherwise. OUTN drives SN
and OUTP drives RN, so the latch output Q is high after a firing decision and
low after any other, and it keeps that value while both inputs are high
again. Q drives D of the flip-flop, which takes it on the next falling edge,
half a period after the decision. SPIKE is therefore high for exactly one
clock period per firing, from one falling edge to the next.

While SPIKE is high the reset switch conducts and discharges VMEM to VRST.
At the rising edge in the middle of that period the comparator sees VMEM
below VTH and resets the latch, so the flip-flop takes a 0 at the end of the
period and SPIKE falls.

RSTN low clears the flip-flop (Q low, QN high) whatever the clock does, and
holds the reset switch on.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Pin
     - Function
   * - all
     - VDDD, VSS
     - digital supply and ground
   * - srlatch
     - SN, RN
     - set and reset, active low, from OUTN and OUTP of the comparator
   * - srlatch
     - Q, QN
     - Q = NAND(SN, QN), QN = NAND(RN, Q)
   * - dff
     - D, CLK
     - data, taken on the falling edge of CLK
   * - dff
     - CLRN
     - asynchronous clear, active low
   * - dff
     - Q, QN
     - SPIKE and SPIKEN
   * - tgate
     - VMEM, VRST
     - the two terminals of the switch
   * - tgate
     - SPIKEN, RSTN
     - the switch conducts when either is low

Circuits
--------

SR latch
~~~~~~~~

The latch is two cross-coupled NAND gates of equal size. In both gates the
external input drives the NMOS next to the output and the cross-coupled
input drives the NMOS next to ground, so SN and RN each see one NMOS and one
PMOS gate in the same position. The StrongARM outputs therefore carry equal
loads, which keeps the latch out of the comparator's offset. The layout
keeps SN and RN on one routing track between Q and QN, and sign-off's Magic
extraction gives 1.58 fF of wiring on SN and 1.60 fF on RN (the sum of the
wiring capacitors on each net in the extracted netlist of ``signoff run
signoff/modulator.toml`` at commit 8b2fb16).

D flip-flop
~~~~~~~~~~~

The flip-flop is a static master-slave flip-flop with transmission gates.
Two inverters make CKN and CKP from CLK inside the cell. The master is open
while CLK is high and the slave while CLK is low, so D is taken on the
falling edge.

.. list-table:: Flip-flop nodes
   :header-rows: 1

   * - Node
     - Driven by
     - Value
   * - MA
     - gate MT1 from D (CLK high), gate MT3 from MF (CLK low)
     - D
   * - MB
     - NAND(MA, CLRN)
     - not D
   * - MF
     - inverter MM2 from MB
     - D
   * - SA
     - gate MT2 from MB (CLK low), gate MT4 from SF (CLK high)
     - not D
   * - SB
     - inverter MS1 from SA
     - D
   * - SF
     - NAND(SB, CLRN)
     - not D
   * - Q, QN
     - inverters MO1 from SF and MO2 from SB
     - D, not D

Each stage holds its value through a feedback loop while it is closed, so
the flip-flop keeps its state at 10 MHz and with the clock stopped. Both
NAND gates take CLRN. With CLRN low, MB and SF go high at once, which sets Q
low through MO1 in either clock phase. While CLK is high the slave loop
stores SA high. While CLK is low MB reaches SA through MT2, and the master
loop stores MA low. Q therefore stays low after CLRN rises, until the next
falling edge takes D.

Reset switch
~~~~~~~~~~~~

EN = NAND(SPIKEN, RSTN) drives the switch NMOS MSN, and an inverter makes
ENB for the switch PMOS MSP. The switch NMOS has two 8 um fingers and the
PMOS two 9 um fingers, both at the minimum length.

The PMOS sits in an n-well of its own that is tied to VRST, not to VDDD. Its
body is then at its source, which removes the body effect at mid-rail and
halves the time constant at ss and -20 C. It also removes the 0.5 V to 0.6 V
of reverse bias from the PMOS junction on VMEM. With the same devices and
the body at VDDD, ``benches/logic.sp`` gave 11.6 ns at ss and -20 C, and the open
switch pushed 44 pA (ss) and 55 pA (ff, 85 C, 1.14 V) into VMEM, against the
15 pA and 16 pA that it draws now (``leak_pa`` under Results). Those runs of
the variant are recorded in commit 531b0e6 and are not rerun, because the
variant is not drawn.

The switch is sized at ss, 1.14 V and -20 C with wcs capacitors, where both
devices are weakest with both terminals near 0.6 V. Its time constant with
6.6 pF must not exceed 7.7 ns, half of what settles 65 mV to 0.1 mV in one
period. At turn-off the channel charge of the NMOS pulls VMEM down and that
of the PMOS pushes it up. The PMOS is one ninth wider than the NMOS, which
makes the two steps cancel at ff. With both devices 16 um wide, the same
bench gave -0.22 mV at ff (recorded in commit 531b0e6, not rerun).

Sizing
------

The sizing is a hand sizing checked with ``benches/logic.sp``. All lengths
are 0.13 um. Switch fingers are kept below 10 um, because single PMOS
fingers much wider than that lose most of their current in the kit's model.

.. list-table::
   :header-rows: 1

   * - Cell
     - Role
     - Devices
     - W (um)
     - Fingers
   * - srlatch
     - nand_n, nand_p
     - all eight
     - 1 / 1
     - 1
   * - dff
     - clock_n, clock_p
     - MC1, MC2
     - 0.5 / 1
     - 1
   * - dff
     - pass_n, pass_p
     - MT1 to MT4
     - 0.5 / 0.5
     - 1
   * - dff
     - nand_n, nand_p
     - MM1, MS2
     - 1 / 1
     - 1
   * - dff
     - hold_n, hold_p
     - MM2, MS1
     - 0.5 / 1
     - 1
   * - dff
     - out_n, out_p
     - MO1, MO2
     - 1 / 2
     - 1
   * - tgate
     - enable_n, enable_p
     - MEN, MER, MEP, MEQ
     - 2 / 2
     - 1
   * - tgate
     - driver_n, driver_p
     - MDN, MDP
     - 1 / 2
     - 1
   * - tgate
     - switch_n
     - MSN
     - 16
     - 2
   * - tgate
     - switch_p
     - MSP
     - 18
     - 2

Testbench
---------

``benches/logic.sp`` connects the three cells as they sit in the modulator,
with ideal pulse sources in place of the comparator outputs on SN and RN. The
clock runs at 10 MHz with falling edges at multiples of 100 ns. RSTN is low
until 220 ns, and the comparator reports firings at 50 ns and 150 ns, which
the clear must suppress. After RSTN rises, an ideal switch holds a 6.6 pF
VMEM at 0.665 V until 490 ns. Firings decided at 450 ns and 750 ns must give
SPIKE from 500 ns to 600 ns and from 800 ns to 900 ns. A second tgate is held
open with its VMEM at 0.665 V for the leakage figure.

At the operating point RSTN is low, which clears the flip-flop, and initial
conditions on Q and QN start the latch reset. Without them the latch, with
both inputs high, settles at its metastable point at some conditions and
draws tens of microamperes from VDDD until the firing at 50 ns sets it. The
supply figure is therefore averaged over whole clock periods after RSTN has
risen, and ``test_supply_keeps_to_settled_state`` checks that it is the same
whether the latch starts reset, set or free.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``logic_errors``
     - SPIKE samples, 25 ns and 75 ns after each falling edge, that differ from the expected waveform (20 samples)
   * - ``clock_to_spike_ns``
     - falling CLK edge at 500 ns to the rise of SPIKE
   * - ``spike_width_ns``
     - width of the first SPIKE
   * - ``reset_tau_ns``
     - time constant of VMEM's return, as 6.6 pF times 10 mV over the membrane current when VMEM is 10 mV above VRST
   * - ``reset_residual_mv``
     - VMEM minus VRST at 599 ns, at the end of the reset period
   * - ``injection_mv``
     - change of VMEM minus VRST from 599 ns to 650 ns, the step when the switch opens
   * - ``leak_pa``
     - current that the open switch draws from VMEM at 0.665 V at the operating point, positive out of VMEM
   * - ``supply_ua``
     - average VDDD current of the three cells over the seven clock periods from 300 ns to 1000 ns, with the two firings

Results
-------

The figures below are from ``pytest -s -m sim tests/test_logic.py`` at commit
8b2fb16, on the schematic, and you can rerun them with the same command. The
test runs ``benches/logic.sp`` on the committed cells through kokif with each
condition's model sections, temperature, supply and the simulator options of
sign-off. The last two columns are the crossings ss at -20 C (1.14 V, wcs
capacitors) and ff at 85 C and 1.14 V. The test requires ``logic_errors`` to
be 0 and ``reset_tau_ns`` to be at most 7.7 at each of them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -20 C
     - ff, 85 C, 1.14 V
   * - ``logic_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``clock_to_spike_ns``
     - 0.24
     - 0.32
     - 0.18
     - 0.32
     - 0.22
   * - ``spike_width_ns``
     - 100.06
     - 100.09
     - 100.04
     - 100.09
     - 100.05
   * - ``reset_tau_ns``
     - 1.50
     - 2.97
     - 0.80
     - 5.46
     - 1.08
   * - ``reset_residual_mv``
     - -2.4e-6
     - -2.5e-6
     - -1.5e-6
     - -1.5e-6
     - -9.8e-6
   * - ``injection_mv``
     - 0.020
     - 0.045
     - -0.029
     - 0.019
     - 0.108
   * - ``leak_pa``
     - -1.5
     - 14.7
     - -5.6
     - -0.2
     - 16.3
   * - ``supply_ua``
     - 0.58
     - 0.53
     - 0.64
     - 0.53
     - 0.62

Over settled clock periods the three cells draw 0.53 uA to 0.64 uA from
VDDD, about 5 % of the 12 uA modulator budget. This page gave 3.10 uA at the
fast and hot crossing before, and called it leakage. That figure was
averaged from the start of the run, while the latch still sat at its
metastable point.

State at the operating point
----------------------------

RSTN low clears the flip-flop and also closes the reset switch. With RSTN
high, an operating point leaves the flip-flop to chance, and a ``.nodeset``
on SPIKE or on the flip-flop's nodes did not hold it. Every bench that takes
an operating point with the logic powered therefore sets the state as the
table shows, in ``benches/`` and in kokif's templates alike.

.. list-table::
   :header-rows: 1

   * - Analysis
     - How the state is set
     - State where the bench measures
   * - transient
     - RSTN is low at the operating point and rises before the first clock edge, or at 250 ns
     - SPIKE low, switch closed at the operating point and open after RSTN rises
   * - DC sweep, for Gm and the zero-input current
     - RSTN rises from low in steps ahead of the measured points, and each point starts from the one before
     - SPIKE low, switch open
   * - membrane capacitance
     - a 1 mV, 1 MHz wobble on the held membrane node in a transient after RSTN has risen, in place of an ac analysis
     - SPIKE low, switch open

``tests/test_operating_state.py`` checks SPIKE and the switch enable at each
of these operating points at tt, ss and ff. A closed switch moves the OTA's
zero-input current. The table gives ``zero_current_signed_pa`` of
``benches/ota_dc.sp`` in pA at VRST and at VTH, with the flip-flop's master
node held through 1 kOhm to either state, from ``pytest -s -m sim
tests/test_operating_state.py -k zero_current`` at commit 8b2fb16, on the
schematic. The open row agrees within 0.05 pA with the bench as committed,
whose figures the OTA page gives (OTA of the modulator, section Results).

.. list-table::
   :header-rows: 1

   * - Switch
     - tt
     - ss
     - ff
   * - open
     - 5.10 / -1.91
     - -10.5 / -16.3
     - 16.0 / 1.52
   * - closed
     - -8.41 / -22.6
     - -16.3 / -24.4
     - -5.28 / -44.0

Layout
------

Each cell is drawn by the ``Rows`` helper of ``layout/sg13.py`` inside its
own substrate guard ring. NMOS devices hang from one line and PMOS devices
stand on one line, with their gates contacted into a routing channel between
the rows. Source and drain strips are routed in a channel below the NMOS and
one above the PMOS, in Metal2 stubs to Metal3 tracks, and vertical Metal2
trunks join a net's tracks in different channels. Ground strips drop to the
guard ring and supply strips rise to the n-well tap in Metal1. The switch
PMOS of ``tgate`` has its own n-well and tap at VRST, 4.2 um from the VDDD
well so that the buried layers of the two taps keep their 3.2 um (NBL.c).
The VMEM trunk of ``tgate`` runs outermost on the right, with the VRST trunk
between it and the EN and ENB trunks, because coupling from the switch gates
to VMEM adds to the step at turn-off. Every port is labelled on metal in the
top cell. The SR latch is drawn as two mirrored NAND gates with the Q trunk
on the left and the QN trunk on the right.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area reported by sign-off (um2)
   * - srlatch
     - 10.6 x 10.6
     - 112
   * - dff
     - 27.6 x 15.3
     - 423
   * - tgate
     - 14.7 x 26.6
     - 389

The sizes are the bounding boxes of the layouts that ``make all`` drew at
commit 8b2fb16, and the areas and the DRC and LVS results are from
``signoff run signoff/modulator.toml`` at the same commit, which passes DRC
and LVS for all three cells. The same bench, run at each condition above on
the netlists of sign-off's Magic extraction, gave no logic error,
``reset_tau_ns`` within 0.5 % of the schematic figure, and ``injection_mv``
between -0.11 mV (ff) and -0.02 mV (ff, 85 C, 1.14 V). Those runs are
recorded in commit 531b0e6, with the bench of that commit, and have not been
repeated since.

Known limits
------------

The open switch draws up to 16 pA from VMEM at 85 C. That current subtracts
from the OTA current that charges VMEM, so it lowers the spike rate like an
OTA zero-input current of the same size. The rate budget of the architecture
does not hold a term for it yet.

The bench drives SN and RN with ideal rail-to-rail pulses, so it does not
cover the StrongARM's outputs, which both start to fall after a rising edge
before one of them recovers.
