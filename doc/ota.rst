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
in saturation and the fold devices about 0.2 V of drain voltage.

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

The sizing is a hand sizing from the design equations. Kokif does not size
this block yet, and ``kokif size`` will overwrite the file when it does. No
drawn L exceeds 10 um, the range to which the kit's lv model is fitted.
Longer devices are stacks of equal devices in series.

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

The degeneration drop RDEG*I0 is about 0.3 V, which is six times 2*UT and
sets the linear range. With the slope factor n on the degeneration term,

.. code-block:: text

   Vin = n * (2*UT*atanh(x) + RDEG*I0*x),    x = (I1 - I2) / (2*I0)
   Gm0 = 2*I0 / (n * (2*UT + RDEG*I0))

The input pair is not in deep weak inversion, so ``kokif/equations.py``
takes its inputs from a DC fit of the kit model at the pair's operating
point: n as gms/gm, the thermal term as I0/gms, the tail current I0 (about
27.7 nA, because each tail sits at a higher VDS than MB), and RDEG shunted by
twice the tail's output resistance. With these inputs the equation gives a
Gm0 of 124.3, 111.7 and 148.6 nS at tt, ss and ff, within 1 % of the bench,
and n of 1.14, 1.15 and 1.13 (``tests/test_equations.py``). At 150 mV it
gives between -1.5 % and -2.7 % of Gm compression, against the
specification's 10 %. The supply current is 4*I0 in the signal
branches and 50 nA in the bias branches, about 160 nA against the
specification's 250 nA.

Results
-------

The figures below are from ``signoff sim signoff/modulator.toml ota_dc
--schematic --corner C``. The same command without ``--schematic`` simulates
sign-off's extraction of the drawn cell, and gave the same figures within
0.4 pA and 0.01 percentage points.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - gm0_ns
     - 124.0
     - 110.8
     - 148.8
   * - gm_dev_pct, smallest
     - -1.85
     - -1.52
     - -2.83
   * - supply_na
     - 163.1
     - 163.5
     - 163.8
   * - zero_current_pa at 0.600 / 0.665 V
     - 1.2 / 3.4
     - 11.2 / 16.2
     - 2.9 / 3.9

The operating point at zero input with VOUT at 0.600 V, from ngspice on
``cells/ota.spice`` with the corner's model sections, is listed below.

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
cell measures about 105 um by 54 um, and sign-off reports 5668 um2. The ports
are labelled on metal in the top cell.

Known limits
------------

At the fast and hot crossing (ff, 85 C, 1.14 V) the NCAS bias leaves the fold
cascode only about 40 mV of drain voltage, and the zero-input current rises
to 70 to 80 pA (ngspice on ``cells/ota.spice`` with the ff sections at 85 C
and 1.14 V, through the ``ota_dc`` deck). That is still inside the 95 pA budget, but it is the corner
that the crossing study must watch.
