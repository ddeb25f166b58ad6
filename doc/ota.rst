OTA of the modulator
====================

The OTA is the source-degenerated current-mirror OTA of the reference thesis
(Design of a Low Power Transmitter for UWB Applications, Section 4.1.1), run
in weak inversion from a 25 nA reference. Its schematic is rendered from
``blocks/modulator/sizing.toml`` by ``kokif render modulator ota`` into
``cells/ota.spice``, and the layout generator ``layout/ota.py`` reads the same
sizing file.

Circuit
-------

An NMOS input pair (M1, M2) has one tail current sink per side (MT1, MT2),
and the degeneration resistor RDEG joins the two sources. RDEG is a chain of
40 straight rhigh segments of 0.5 um by 100 um. Each drain current is copied
by a cascoded PMOS mirror. The copy of I1 drives the output directly, and the
copy of I2 is folded by a cascoded NMOS mirror, so the output current is
I1 - I2.

Every mirror is a wide-swing cascode. The copying devices see their diode's
drain voltage, so that the output current at zero input stays in the
picoamperes when VOUT sits at VRST or VTH. The cascode gates are biased from
the reference. IBIAS feeds the diode MB, which sets the tails. A half-current
sink (MBP, two tail devices in series) feeds the PMOS diode stack MPC that
gives PCAS, and its copy MPN feeds the NMOS diode stack MNC that gives NCAS.
The NMOS fold devices are four 0.3 um by 10 um devices in series. Their low
W/L raises the fold voltage to about 0.34 V, which leaves the fold cascode
in saturation and the fold devices about 0.2 V of drain voltage at tt (FOLD
and NF1 under Results).

Twelve switches exchange the tails, the devices of both PMOS mirrors and the
fold devices between the two sides, so that their mismatch averages out
(section Offset cancellation). The tail switches sit between the tail drains
(T1, T2) and the sources of two tail cascodes (TC1, TC2), whose drains are the
pair sources S1 and S2. The mirror and fold switches sit
between each mirror device's drain (PA1, PA3, PB1, PB3, NF1, NF3) and the
source of the cascode above it (CA1, CA3, CB1, CB3, CN1, CN3), so the
cascodes stay where they are. The divider cell ``rotator`` of the modulator
drives them from CLK.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Function
   * - VDDA
     - supply, 1.2 V
   * - VSS
     - ground and substrate
   * - VINP, VINN
     - differential input around 0.6 V
   * - IBIAS
     - reference current, 25 nA sunk into the pin
   * - VOUT
     - output current, to the membrane node
   * - SWT, SWTN
     - tail exchange, crossed while SWT is high
   * - SWP, SWPN
     - PMOS mirror exchange, crossed while SWP is high
   * - SWF, SWFN
     - fold exchange, crossed while SWF is high

Sizing
------

The sizing is a hand sizing from the design equations. Kokif has not yet
sized the modulator at every corner, so no search result is given here. The
sizing that kokif finds in step 9 of the order of work (Kokif architecture,
section Order of work) will replace this one. No drawn L exceeds 10 um, the
range to which the kit's lv model is fitted. Longer devices are stacks of
equal devices in series.

.. list-table::
   :header-rows: 1

   * - Role
     - Devices
     - W / L (um)
     - Stack
   * - tail, MB
     - MT1, MT2, MB
     - 1 / 10
     - 1
   * - input pair
     - M1, M2
     - 128 / 10, 16 fingers
     - 1
   * - RDEG
     - 40 rhigh segments
     - 0.5 / 100
     - 40
   * - PMOS mirrors
     - MPA1, MPA3, MPB1, MPB3
     - 4 / 10
     - 1
   * - PMOS cascodes
     - MPA2, MPA4, MPB2, MPB4
     - 4 / 5
     - 1
   * - NMOS fold
     - MN1, MN3
     - 0.3 / 10
     - 4
   * - NMOS cascodes
     - MN2, MN4
     - 8 / 5
     - 1
   * - PCAS sink
     - MBP
     - 1 / 10
     - 2
   * - PCAS and NCAS sources
     - MPC, MPN
     - 0.3 / 10
     - 3
   * - NCAS diode
     - MNC
     - 0.3 / 10
     - 8
   * - tail cascodes
     - MTC1, MTC2
     - 8 / 5
     - 1
   * - tail and fold switches
     - MST1 to MST4, MSF1 to MSF4
     - 0.5 / 0.13
     - 1
   * - PMOS mirror switches
     - MSPA1 to MSPA4, MSPB1 to MSPB4
     - 0.5 / 0.13
     - 1

The degeneration drop RDEG*I0 is about 0.33 V at tt (by hand, the fitted
12.0 MOhm below times 27.7 nA), which is six times 2*UT and sets the linear
range. With the slope factor n on the degeneration term,

.. code-block:: text

   Vin = n * (2*UT*atanh(x) + RDEG*I0*x),    x = (I1 - I2) / (2*I0)
   Gm0 = 2*I0 / (n * (2*UT + RDEG*I0))

The input pair is not in deep weak inversion, so ``kokif/equations.py``
takes its inputs from a DC fit of the kit model at the pair's operating
point: n as gms/gm, the thermal term as I0/gms, the tail current I0 through
the tail's cascode and a closed rotation switch, and RDEG shunted by twice
the cascoded tail's output resistance. The table gives what the equation
makes of them beside the bench (run "equation").

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - I0 (nA)
     - 25.4
     - 26.2
     - 24.8
   * - Gm0 by the equation (nS)
     - 117.6
     - 105.9
     - 141.0
   * - Gm0 from ``ota_dc`` (nS)
     - 117.4
     - 105.3
     - 141.2
   * - smallest Gm deviation, equation / bench (%)
     - -1.86 / -1.97
     - -1.43 / -1.51
     - -3.07 / -3.32

The equation's Gm0 is within 0.5 % of the bench's, and its compression
within 0.26 percentage points. By hand, the supply current is 4*I0 in the
signal branches and 50 nA in the bias branches, about 152 nA at tt (153.8 nA in run DC) against
the specification's 250 nA.

Results
-------

The ``ota_dc`` bench (``benches/ota_dc.sp``) holds the OTA inside the
whole modulator with the flip-flop cleared and the reset switch open. It
forces VMEM at VRST (0.600 V) and at VTH (0.665 V) and sweeps the
differential input from -150 mV to +150 mV. A positive zero-input current
flows into the membrane node. The table gives the schematic figures of run
"DC". The figures after extraction are in the report of the sign-off run and
are not repeated here.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``gm0_ns`` at VRST
     - 117.4
     - 105.3
     - 141.2
   * - ``gm_dev_pct``, smallest
     - -1.97
     - -1.51
     - -3.32
   * - ``supply_na``, largest
     - 153.8
     - 156.8
     - 151.7
   * - ``zero_current_signed_pa`` at VRST / VTH
     - 7.34 / 1.30
     - -12.3 / -18.2
     - 24.3 / 12.1

The stretch row ``zero_input_current`` takes the magnitude, and its worst on
the schematic is 24.3 pA at ff and VRST, against the budget of 25 pA that
is its share of the offset row (section Offset cancellation). The tail
cascodes lowered Gm0 by about 7 %, because the tails no longer shunt RDEG
and each tail now works at the lower drain voltage of its cascode source.

The operating point at zero input with VMEM at VRST is listed below (run
"nodes"). It was taken on the OTA before the rotation and the tail cascodes
were added, and it has not been taken again. With VMEM at VTH no node moved
by as much as 1 mV.

.. list-table::
   :header-rows: 1

   * - Node (V)
     - tt
     - ss
     - ff
   * - S1 (pair source)
     - 0.404
     - 0.416
     - 0.402
   * - D1 (pair drain)
     - 0.841
     - 0.772
     - 0.924
   * - PA1 (PMOS mirror drain)
     - 1.066
     - 0.979
     - 1.153
   * - FOLD
     - 0.335
     - 0.367
     - 0.299
   * - NF1 (fold device drain)
     - 0.217
     - 0.267
     - 0.173
   * - PCAS
     - 0.711
     - 0.614
     - 0.824
   * - NCAS
     - 0.333
     - 0.363
     - 0.298

Offset cancellation
-------------------

Without correction, mismatch of the tails and mirrors dominates the OTA's
offset. On the OTA without rotation (run "offset before", 40 samples), the
input-referred offset had a sigma of 10.9 mV at tt, 10.3 mV at ss and
10.7 mV at ff, against the specification's 1 mV on mean plus and minus
3 sigma. The tails gave about 57 % of the variance and the NMOS fold and the
PMOS mirrors about 20 % each (Design review, finding 13). A chopper that
reverses the input cannot remove it without moving Gm (Design review,
finding 16), so the OTA exchanges its current sources instead and leaves the
signal path alone.

Three groups of four switches are driven from the divider ``rotator`` of the
modulator, a ripple counter of seven flip-flops clocked by CLK and cleared by
RSTN. Every combination of the three bits lasts the same time within one
rotation of 12.8 us (128 clock periods), so the average over a rotation holds
each device on each side for exactly half the time.

.. list-table:: Rotation
   :header-rows: 1

   * - Group
     - Switches
     - Control
     - Exchanged every
   * - tails, between the sides
     - MST1 to MST4
     - SWT, divider stage 3
     - 800 ns
   * - PMOS mirrors, diode and copy devices
     - MSPA1 to MSPA4, MSPB1 to MSPB4
     - SWP, divider stage 5
     - 3.2 us
   * - NMOS fold, diode and copy devices
     - MSF1 to MSF4
     - SWF, divider stage 6
     - 6.4 us

The switches are minimum-length devices of 0.5 um by 0.13 um. At the
operating point their drops are 0.34 mV (tails), 0.14 mV (PMOS mirrors) and
0.07 mV (fold) at tt, far below the drain voltages of the devices they
connect, so their own mismatch does not reach the output.

Rotation rate
~~~~~~~~~~~~~

The exchanges may not be much faster. The mirror gate nodes settle with time
constants of about 270 ns (D1, D2) and 490 ns (FOLD) at tt (Design review,
finding 13), so an 800 ns state settles only partly. Incomplete settling does not
bias the average, because each exchange moves the nodes by a mismatch-sized
step and the OTA is linear over such steps. The time average of a linear
network's response to a periodic input is its DC gain times the input's
average, whatever the time constants are. The clocked bench confirms it. Its
two half-rotation averages differ by 0.4 pA or less at every corner.

Every exchange also carries charge between the two nodes that a switched
node meets. This charge acts as a DC current proportional to the exchange
rate. Two such effects were measured with ``benches/ota_offset_clocked.sp``,
which clocks the OTA and its divider alone with the output held halfway
between VRST and VTH:

- With the tails switched straight between S1 and S2, the tail drains
  carried charge across RDEG at every exchange. This acted as a
  switched-capacitor resistor in parallel with RDEG, and it raised the Gm
  seen with the rotation running 3.9 % above the DC Gm at tt (an earlier form
  of the bench that clocked the whole modulator). Tail cascodes
  (MTC1, MTC2, with their gates on NCAS) now sit between the tail switches
  and the pair, so the switched drains see two nodes within a few millivolts
  of each other. The clocked Gm is now within 0.2 % of the DC Gm at every
  corner (run "clocked").
- The fold cascode sources CN1 and CN3 differ by about 6.4 mV at tt, because
  MN2 works at about 0.12 V of drain voltage against about 0.4 V for MN4.
  Every fold exchange moves the fold nodes' charge across that difference.
  With the fold exchanged every 1.6 us, the fold alone added -47 pA at tt,
  the PMOS mirrors -6 pA and the tails none. Exchanging the fold every
  6.4 us reduced its share fourfold. This split was measured with
  uncommitted copies of the bench at tt in which the other groups' controls
  were tied to fixed levels.
- On the extracted OTA and divider, with the mirrors exchanged every 400 ns,
  the clocked average was -552 pA at tt, against -15 pA on the schematic.
  Removing the extracted couplings from the switch lines to the OTA's nodes
  brought it to -21 pA, and removing only those of SWP and SWPN brought it
  to -10 pA. The SWP line couples 0.20 fF into PA3, 0.19 fF into D1 and
  0.22 fF into PCAS, and SWPN almost nothing, so its edges kick those nodes
  without the opposite kick that the schematic's paired switches give, and
  the weak-inversion devices rectify the kicks. These runs were made with
  copies of the extracted netlist of run "clocked, extracted" edited by
  hand, and are not committed. With the mirrors exchanged every 6.4 us and
  the fold every 3.2 us, that run gave -109 pA at tt, -158 pA at ss and
  -89 pA at ff, and its two half rotations differed by about 200 pA.
- The lowest track of the switch-line channel above the well was SWP's. A
  VSS track from the guard ring now takes that slot, under all four lines.
  In Magic's extraction of the OTA alone, each of SWP and SWPN then couples
  0.007 to 0.013 fF into each mirror node, within 0.003 fF of each other.
  With the same order, run "clocked, shielded" gave -71, -121 and -51 pA,
  and the halves agreed within 2 pA. Removing every coupling of the switch
  lines to the OTA's own nodes moved the ss figure by -17 pA, so what was
  left came from the exchanges and not from the lines. Holding one group at
  a time at ss gave -186 pA with the tails held, +49 pA with the fold held
  and -121 pA with the mirrors held, so the fold's exchanges carried about
  -170 pA. These runs used copies of the run's deck and netlist, edited by
  hand and not committed.

The fold is now exchanged least often, every 6.4 us, and the mirrors every
3.2 us. Run "clocked, final" gives a clocked average of +5.2 pA at tt,
-36.5 pA at ss and +25.6 pA at ff on the extracted OTA and divider without
mismatch, against static currents of +3.3, -15.7 and +15.5 pA from
``signoff sim signoff/modulator.toml ota_offset --samples 0`` at the same
commit. The differences, +1.9, -20.8 and +10.1 pA, are -0.02, 0.20 and
-0.07 mV at the input at the extracted Gm. The halves agree within 8 pA.

What is left of these effects is a systematic offset that the operating
points of ``ota_offset`` cannot see. It is the difference between the
clocked average and the static current with the same nominal devices. On
the extracted OTA it is given above. The table below was measured on the
schematic with an earlier order (mirrors every 400 ns, tails every 800 ns,
fold every 6.4 us), and the schematic has not been measured again with the
present order:

.. list-table:: Charge carried by the exchanges (run "clocked", schematic, no mismatch)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - clocked average (pA)
     - -15.4
     - -40.6
     - -10.0
   * - static current, ``ota_offset`` (pA)
     - 4.1
     - -15.4
     - 18.5
   * - difference (pA)
     - -19.5
     - -25.2
     - -28.5
   * - difference at the input (mV)
     - 0.17
     - 0.24
     - 0.20

In the whole modulator the clocked average is a further 11.7, 5.6 and 34 pA
lower at tt, ss and ff. That part is the comparator's kickback onto the held
membrane node, which carries no charge over a whole period in a periodic
steady state. Whether the rest of it is the simulator's integration error
was not resolved, and it is not counted as OTA offset.

A firing that ends mid rotation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Within a rotation, the membrane charge runs ahead of or behind its average
by the running sum of each state's deviation from the mean current. From the
eight state currents of each of the 40 extracted samples of ``ota_offset`` in
the sign-off run of CI at commit 9240249, taken in the order in which the
divider visits them, the largest peak-to-peak excursion over a rotation is
6.8 fC at tt, 5.6 fC at ss and 8.0 fC at ff, and the mean over the samples
is 2.7 to 3.5 fC. One firing moves Cmem times Vref, about 404 fC, so a
single firing interval can be up to 2.0 % long or short, about 0.8 % for a
typical sample. The long-run rate
carries none of it. ``spike_rate`` has no mismatch, and its state currents
differ by less than 0.04 pA, so its single interval is not misled. A bench
that measures one interval with mismatch carries this term, and
the page Integrate-and-fire modulator says where one does.

Offset results
~~~~~~~~~~~~~~

``benches/ota_offset.sp`` sets each of the eight states by forcing the
divider's flip-flops through switches that open 0.5 ns into a 20 ns
transient, reads the output current into the held membrane node at the
operating point, and checks at the end of the transient that every bit
held and that the flip-flops it does not read back still hold 0, so that a
renamed flip-flop, whose forced nodes would float, fails the run. It takes
Gm from a 1 mV step, and kokif's ``ota_offset`` template sets the states
the same way. ``vos_mv`` is the input at which the average of
the eight currents is zero. The table gives the 40-sample figures on the
schematic (run "offset") and on sign-off's extraction.

.. list-table:: Input-referred offset, 40 samples
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - mean before rotation (mV)
     - 0.28
     - 0.20
     - 0.38
   * - sigma before rotation (mV)
     - 10.87
     - 10.28
     - 10.66
   * - mean (mV)
     - 0.00
     - 0.18
     - -0.10
   * - sigma (mV)
     - 0.167
     - 0.163
     - 0.169
   * - mean plus and minus 3 sigma (mV)
     - -0.50, 0.50
     - -0.31, 0.67
     - -0.61, 0.41
   * - the same with the exchanges' charge added (mV)
     - -0.33, 0.67
     - -0.07, 0.91
     - -0.40, 0.61
   * - mean, extracted (mV)
     - -0.045
     - 0.129
     - -0.121
   * - sigma, extracted (mV)
     - 0.171
     - 0.169
     - 0.172
   * - mean plus and minus 3 sigma, extracted (mV)
     - -0.56, 0.47
     - -0.38, 0.64
     - -0.64, 0.40
   * - the same with the extracted exchanges' charge added (mV)
     - -0.57, 0.45
     - -0.18, 0.83
     - -0.71, 0.33

The first six rows are on the schematic (runs "offset before" and
"offset"), and the sixth adds the clocked difference of the previous table
to every sample,
which is how the specification's time-averaged figure would read on the
schematic with the earlier order. The extracted rows are from the sign-off
run of CI at commit 9240249, and the last adds the differences of run
"clocked, final" (section Rotation rate), -0.02, 0.20 and -0.07 mV. The
worst, 0.83 mV at ss, is inside the 1 mV row.

The share of the row left to each source, at ss:

.. list-table::
   :header-rows: 1

   * - Source
     - Share (mV)
     - How it was found
   * - input pair, 3 sigma
     - 0.46
     - its 1.95 mV sigma at 2 um by 4 um (Design review, finding 13), scaled by the square root of the area to 128 um by 10 um
   * - rest of the mismatch, 3 sigma
     - 0.16
     - the 0.163 mV sigma of run "offset" less the pair's 0.154 mV, in quadrature
   * - static zero-input current
     - 0.15
     - the -15.4 pA of ``ota_offset`` without mismatch
   * - charge carried by the exchanges
     - 0.20
     - run "clocked, final", less the static current at ss

The two 3-sigma terms add in quadrature to the measured 0.49 mV.

Layout
------

``layout/ota.py`` draws the cell from SG13_dev PCells inside a substrate
guard ring, with the PMOS devices in an n-well tied to VDDA. RDEG is a
serpentine of the 40 segments joined in Metal1. The input pair is a
common-centroid array of four rows, each of four two-finger chains in the
order M1 M2 M1 M2 or M2 M1 M2 M1, with its S1, S2, D1 and D2 tracks on Metal3
over its own diffusion and a substrate strip between the first two rows. Each
PMOS mirror is drawn as cascode, switches, mirror pair, cascode, so that the
cascode and the mirror device no longer share diffusion. The four switches
of each group are one chain, drawn alike. SWT and SWTN leave the cell at the
left edge through the bottom channel, and SWP, SWPN, SWF and SWFN through a
channel above the well, so that no switch line runs beside D1, D2, FOLD,
VOUT, PCAS or NCAS. A VSS track lies under SWT and SWTN, between them and
IBIAS, and another under the four lines above the well. The OTA grew from
104.7 um by 54.0 um to 104.7 um by 92.5 um with the rotation and the larger
input pair.

Known limits
------------

The figures of the fast and hot crossing (ff, 85 C, 1.14 V) in run "hot DC"
were taken on the OTA before the rotation. There the NCAS bias left the fold
cascode only 43 mV of drain voltage, and the zero-input current rose to
-54.8 pA at VRST and -77.2 pA at VTH. With the 25 pA budget this crossing
would miss, and it must be run again in the crossing study. The crossings
after extraction come in step 8 of the order of work.

The fold cascode MN2 works at about 0.12 V of drain voltage at tt, which
sets the 6.4 mV between the fold cascode sources and, with it, most of the
charge that the exchanges carry (section Offset cancellation). A level shift
between the fold diode and its cascode would remove it and would let the fold
be exchanged as fast as the tails. It was not built in this step.

Runs
----

Runs "DC", "offset", "offset before" and "clocked" were made on the
schematic at commit 99a8761 with the tail cascodes of the working tree added
(the commit that adds them holds the same netlist). Run "offset before" was
made on the OTA of commit 017ee8e, without rotation, with the ``ota_offset``
method reduced to one state. Run "equation" was made at the commit after
1a394ff. Runs "nodes" and "hot DC" were made at commit 8b2fb16, on the OTA before the rotation,
and have not been made again. The table gives the command, from the
project's root, and the view.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - View
   * - DC
     - ``signoff sim signoff/modulator.toml ota_dc ota_offset --schematic --samples 0``
     - schematic
   * - offset
     - ``signoff sim signoff/modulator.toml ota_offset --schematic --samples 40``
     - schematic
   * - offset before
     - the same, on commit 017ee8e with a one-state ``benches/ota_offset.sp``
     - schematic
   * - clocked
     - ``signoff sim signoff/modulator-study.toml ota_offset_clocked --schematic --samples 0``
     - schematic
   * - clocked, extracted
     - ``signoff sim signoff/modulator-study.toml ota_offset_clocked --samples 0`` at commit 145ccba
     - sign-off's Magic extraction of the OTA and the divider
   * - clocked, shielded
     - the same, on the layout of commit e8ac481
     - sign-off's Magic extraction of the OTA and the divider
   * - clocked, final
     - the same, at commit 9240249
     - sign-off's Magic extraction of the OTA and the divider
   * - sign-off
     - ``signoff run signoff/modulator.toml -j 3``, its ``ota_dc`` runs and area
     - sign-off's Magic extraction of the modulator
   * - hot DC
     - ``signoff sim signoff/modulator.toml ota_dc --schematic --corner ff --at vdd=1.14 --at temp=85``, and its deck with the node voltages printed as in run nodes
     - schematic
   * - equation
     - ``.venv/bin/pytest -s -m sim tests/test_equations.py``
     - schematic
   * - nodes
     - the deck of run DC at each corner, with the node voltages printed at zero input, in ``ngspice -b``
     - schematic
