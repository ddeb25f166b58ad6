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
     - 2 / 4
     - 1
   * - RDEG
     - 40 rhigh segments
     - 0.5 / 100
     - 40
   * - PMOS mirrors
     - MPA1, MPA3, MPB1, MPB3
     - 2 / 10
     - 1
   * - PMOS cascodes
     - MPA2, MPA4, MPB2, MPB4
     - 2 / 5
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

The degeneration drop RDEG*I0 is about 0.33 V at tt (by hand, the fitted
12.0 MOhm below times 27.7 nA), which is six times 2*UT and sets the linear
range. With the slope factor n on the degeneration term,

.. code-block:: text

   Vin = n * (2*UT*atanh(x) + RDEG*I0*x),    x = (I1 - I2) / (2*I0)
   Gm0 = 2*I0 / (n * (2*UT + RDEG*I0))

The input pair is not in deep weak inversion, so ``kokif/equations.py``
takes its inputs from a DC fit of the kit model at the pair's operating
point: n as gms/gm, the thermal term as I0/gms, the tail current I0 (about
27.7 nA, because each tail sits at a higher VDS than MB), and RDEG shunted by
twice the tail's output resistance. The table gives the fitted inputs and
what the equation makes of them (run "equation" below).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - n
     - 1.14
     - 1.15
     - 1.13
   * - I0 (nA)
     - 27.7
     - 27.9
     - 27.8
   * - RDEG, shunted (MOhm)
     - 12.0
     - 13.1
     - 10.2
   * - Gm0 by the equation (nS)
     - 124.3
     - 111.7
     - 148.6
   * - Gm compression at 150 mV by the equation (%)
     - -1.82
     - -1.51
     - -2.71

The equation's Gm0 is within 0.8 % of the bench's, and its compression
within 0.14 percentage points. By hand, the supply current is 4*I0 in the
signal branches and 50 nA in the bias branches, about 161 nA at tt against
the specification's 250 nA.

Results
-------

The ``ota_dc`` bench (``benches/ota_dc.sp``) holds the OTA inside the
whole modulator with the flip-flop cleared and the reset switch open. It
forces VMEM at VRST (0.600 V) and at VTH (0.665 V) and sweeps the
differential input from -150 mV to +150 mV. A positive zero-input current
flows into the membrane node. The table gives the schematic figures of run
"DC". On sign-off's extraction of the drawn modulator (run "sign-off"),
Gm0, ``gm_dev_pct`` and ``supply_na`` agree with the schematic within 0.01
of their units, and only the zero-input current moves, as the last row
shows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``gm0_ns`` at VRST
     - 123.9
     - 110.8
     - 148.7
   * - ``gm_dev_pct``, smallest
     - -1.86
     - -1.51
     - -2.85
   * - ``supply_na``, largest
     - 162.9
     - 163.5
     - 163.5
   * - ``zero_current_signed_pa`` at VRST / VTH
     - 5.10 / -1.91
     - -10.5 / -16.3
     - 16.0 / 1.51
   * - the same after extraction
     - 3.75 / -2.50
     - -11.0 / -16.6
     - 11.6 / -0.39

The stretch row ``zero_input_current`` takes the magnitude, and its worst is
16.3 pA on the schematic and 16.6 pA after extraction, both at ss and VTH,
against the budget of 95 pA.

The operating point at zero input with VMEM at VRST is listed below (run
"nodes"). With VMEM at VTH no node moves by as much as 1 mV.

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

Layout
------

``layout/ota.py`` draws the cell from SG13_dev PCells inside a substrate
guard ring, with the PMOS devices in an n-well tied to VDDA. The matched
pairs (M1 and M2, each mirror pair, MT1 and MT2) sit side by side in the same
orientation. RDEG is a serpentine of the 40 segments joined in Metal1. The
cell measures 104.8 um by 54.1 um, and sign-off reports 5668 um2 (run
"sign-off"). The ports are labelled on metal in the top cell.

Known limits
------------

At the fast and hot crossing (ff, 85 C, 1.14 V) the NCAS bias leaves the fold
cascode only 43 mV of drain voltage (FOLD at 0.267 V, NF1 at 0.225 V), and
the zero-input current rises to -54.8 pA at VRST and -77.2 pA at VTH (run
"hot DC"). That is still inside the 95 pA budget, but it is the crossing
that the crossing study must watch. The crossings after extraction are not
run yet and come in step 8 of the order of work.

Mismatch, not these figures, sets the zero-input current of a real die. Its
sigma of 1.33 nA at tt on the schematic (Design review, finding 13) is far
above the budget, and the ``ota_input_offset`` row is not measured yet. The
dynamic element matching of step 6 will change this cell, and the figures on
this page will have to be made again on the new cell.

Runs
----

Every run below was made at commit 8b2fb16. The table gives the command, from
the project's root, and the view.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - View
   * - DC
     - ``signoff sim signoff/modulator.toml ota_dc --schematic``
     - schematic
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
