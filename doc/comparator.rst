Comparator
==========

The comparator decides at every rising clock edge whether the membrane
voltage VMEM has passed the threshold VTH. It is a continuously biased
preamplifier followed by a StrongARM latch, after the track-and-latch
comparator of the reference thesis (Design of a Low Power Transmitter for
UWB Applications, Section 4.1.2). The preamplifier keeps the latch's channel
charge off the membrane node and divides the latch's mismatch by its gain.
The schematic is rendered from ``blocks/modulator/sizing.toml`` into
``cells/comparator.spice``.

Circuit
-------

The preamplifier is an NMOS pair (M1, M2) on a tail MT. Each load is a PMOS
diode (ML1, ML2) with a cross-coupled PMOS (MX1, MX2) of 0.6 times its width
beside it. The cross-coupled pair cancels part of the diode conductance,
which raises the gain to between 6.5 and 8.7 while the output common mode
stays between 0.58 V and 0.80 V over the corners and the two crossings
below. These figures are from ``benches/preamp_gain.sp`` on the schematic,
run at each condition by ``pytest -s -m sim tests/test_comparator.py`` on
the sizing of this page. That common mode keeps the latch's NMOS inputs
well on.

The tail has a bias branch of its own. MBR copies the OTA's 25 nA reference
from NBIAS into the PMOS diode MBP1, MBP2 mirrors it eight times into the
NMOS diode MBN, and MT copies MBN. NBIAS drives only MBR's gate and MBC, a
24 um by 24 um MIM capacitor over the bias branch that decouples the
reference to VSS. While MT's gate sat on NBIAS, every clock edge kicked the
OTA's tails through MT's gate-drain capacitance (section Reference node). An
NMOS or a PMOS gate in MBC's place made transients of the extracted
modulator stop more often with "timestep too small" on node ibias, but the
MIM did not end those stops (page Integrate-and-fire modulator, section Long
runs). Four
NMOS dummies on VSS fill the rows beside MBN. The comparator still needs no
bias pin of its own.

The StrongARM latch has a clocked tail MS0, an input pair MS1 and MS2 driven
by the preamplifier outputs, cross-coupled inverters MS3 to MS6, and four
reset devices that precharge OUTP, OUTN and the internal nodes LN and LP to
VDDD while CLK is low. After the rising edge OUTN falls when INP is above
INN, and OUTP falls otherwise.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Function
   * - VDDD, VSS
     - digital supply and ground
   * - INP
     - VMEM
   * - INN
     - VTH
   * - CLK
     - sampling clock, latch resets while low
   * - OUTP, OUTN
     - latch outputs, both high during reset
   * - NBIAS
     - gate voltage of the OTA reference (IBIAS node), which drives only MBR and MBC

.. list-table:: Sizing
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Fingers
   * - MBC (MIM)
     - 24 / 24
     - 1
   * - MBR
     - 1 / 10
     - 1
   * - MBP1
     - 1 / 4
     - 1
   * - MBP2
     - 8 / 4
     - 2
   * - MBN
     - 5 / 10
     - 1
   * - MT
     - 80 / 10
     - 16
   * - M1, M2
     - 24 / 0.75
     - 2
   * - ML1, ML2
     - 2 / 2
     - 1
   * - MX1, MX2
     - 1.2 / 2
     - 1
   * - MS0
     - 3 / 0.13
     - 1
   * - MS1, MS2
     - 2 / 0.25
     - 1
   * - MS3, MS4, MS5, MS6
     - 2 / 0.13
     - 1
   * - MR1 to MR4
     - 0.5 / 0.13
     - 1

MT has sixteen fingers of MBN's size, but its drain sits higher than MBN's,
so it carries about 4 uA for MBN's 0.25 uA. The gain bench draws 4.32 uA at
tt and 4.01 uA to 4.52 uA over the conditions, the bias branch included. A
tail near 1 uA met every binding row but lost decisions at 100 MHz, where
the preamplifier output did not settle between alternating inputs (runs
recorded in commit 8deb9be).

The input pair is sized by area for the offset rows. The earlier 16/0.5 um
pair gave an offset sigma of 2.21 mV on the schematic at commit 8b2fb16, and
after extraction 3.54 mV there and 2.50 mV in the clean-clone CI run at
commit 9240249, with the default seeds each time. The 24/0.75 um
pair has 2.25 times the area at the same W/L. Its larger gate-drain
capacitance on PN and PP slowed the 100 MHz decisions by up to 12 % at the
old tail current, so the tail current was raised by about a quarter and MS0
widened from 2 um to 3 um. The table compares both sizings on the schematic,
from ``signoff sim signoff/modulator.toml comparator comparator_fast
--schematic`` at the three corners on commit 0d6dcf1 and on commit def9d75.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt
     - ss
     - ff
   * - 10 MHz decision, 16/0.5 um pair, MS0 2 um
     - 0.304
     - 0.519
     - 0.198
   * - 10 MHz decision, 24/0.75 um pair, MS0 3 um
     - 0.292
     - 0.512
     - 0.186
   * - 100 MHz decision, 16/0.5 um pair, MS0 2 um
     - 0.373
     - 0.616
     - 0.253
   * - 100 MHz decision, 24/0.75 um pair, MS0 3 um
     - 0.362
     - 0.616
     - 0.240

Results
-------

The benches hold the whole modulator. The table gives their figures on the
schematic at commit def9d75, from ``signoff sim signoff/modulator.toml
comparator comparator_fast kickback --schematic`` at the three corners and
at the two crossings, ss at -20 C (``--corner ss --at temp=-20``, which keeps
1.14 V and wcs passives) and ff at 85 C and 1.14 V (``--corner ff --at
vdd=1.14 --at temp=85``). ``comparator.supply_ua`` is the VDDD current of
the modulator over one clock period, so it includes the reset logic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -20 C
     - ff, 85 C, 1.14 V
   * - ``comparator.resolve_ns``, 10 MHz
     - 0.29
     - 0.51
     - 0.19
     - 0.68
     - 0.25
   * - ``comparator_fast.resolve_ns``, 100 MHz
     - 0.36
     - 0.62
     - 0.24
     - 0.80
     - 0.32
   * - ``comparator.supply_ua``, average at 10 MHz
     - 5.55
     - 5.56
     - 5.45
     - 5.09
     - 6.04
   * - ``kickback.threshold_shift_mv``
     - 0.049
     - 0.053
     - 0.043
     - 0.051
     - 0.044

Offset
------

The offset rows are judged at tt over 40 fixed-seed samples. The table gives
the standard deviation and the mean of the 40 ``offset_mv`` values of
``signoff sim signoff/modulator.toml offset --samples 40 --corner tt`` at
commit def9d75, on the schematic (``--schematic``) and on sign-off's Magic
extraction, with the default seeds and with ``--seed 2``. The extracted
netlist orders its devices differently, so the same seed draws other values
for each device there.

.. list-table::
   :header-rows: 1

   * - Run
     - Sigma (mV)
     - Mean (mV)
     - Mean plus and minus 3 sigma (mV)
   * - schematic, default seeds
     - 1.53
     - -0.01
     - -4.61 to 4.59
   * - schematic, ``--seed 2``
     - 1.47
     - 0.34
     - -4.08 to 4.75
   * - extracted, default seeds
     - 2.24
     - -0.18
     - -6.88 to 6.53
   * - extracted, ``--seed 2``
     - 1.96
     - 0.00
     - -5.88 to 5.88

The comparator's offset moves the firing level, so it scales the spike rate
like a change of Vref. The rate is proportional to 1 / (Vref + offset), and
each millivolt of offset moves it by 1.5 % at every input. With the
extracted sigma of 2.24 mV that is a gain error of 3.4 % at one sigma, and
10.6 % at the 6.9 mV of mean plus 3 sigma. The specification's spike-rate
row is judged without mismatch, and over mismatch the comparator and not the
OTA sets the spread of the rate (page Integrate-and-fire modulator, section
Offset budget).

Reference node
--------------

``benches/bias_ripple.sp`` runs the whole modulator at 150 mV with the clock
and the OTA's rotation running, and watches the reference node IBIAS over
the 60 clock periods from 1.05 us. It averages IBIAS over each half clock
period, because that average, and not a glitch of a few hundred picoseconds,
sets the charge that the tails carry. ``ripple_uv`` is the largest distance
of a half period's average from the mean of its two neighbours, which is the
full swing of a square wave at the clock rate and nothing of a slow drift.
The halves beside the tail rotation's exchanges, at the falling clock edges
at multiples of 0.8 us, are left out of it and give ``rotation_step_uv``,
the change of the period average across each exchange. ``peak_uv`` is the
largest swing within one clock period, glitches included. The row
``reference_ripple`` of ``signoff/modulator.toml`` holds ``ripple_uv`` to
5 uV at every corner, and ``tests/test_bias_ripple.py`` holds it on the
schematic. ``reference_rotation_step`` holds ``rotation_step_uv`` to 50 uV
after extraction.

The table gives the three figures in microvolts at tt, ss and ff, from
``signoff sim signoff/modulator.toml bias_ripple`` with the bench of commit
0245a04 on the schematic (``--schematic``) and on sign-off's Magic
extraction. "Shared" is the design of commit 0d6dcf1, where MT hung on
IBIAS, and "own branch with an NMOS as MBC" is that of commit def9d75. The
MIM and the shielded IBIAS riser of the modulator's top level are the
present design, whose schematic figures come from the committed cells and
whose extracted figures come from ``signoff sim signoff/modulator.toml bias_ripple`` at commit 5ad0af5. At tt 1 uV is 0.0026 % of
the tail current (0.0022 % at ss, 0.0030 % at ff).

.. list-table::
   :header-rows: 1

   * - Design and view
     - ``ripple_uv``
     - ``rotation_step_uv``
     - ``peak_uv``
   * - shared, schematic
     - 5.0, 7.7, 4.2
     - 0.47, 0.44, 0.49
     - 125, 87, 181
   * - own branch with an NMOS as MBC, schematic
     - 0.11, 0.12, 0.09
     - 0.06, 0.08, 0.04
     - 281, 198, 351
   * - own branch with the MIM, schematic
     - 0.14, 0.13, 0.12
     - 0.07, 0.10, 0.06
     - 359, 216, 491
   * - shared, extracted
     - 64, 64, 66
     - 134, 126, 142
     - 274, 255, 296
   * - own branch with an NMOS as MBC, extracted
     - 6.0, 7.6, 4.8
     - 197, 189, 205
     - 276, 264, 288
   * - own branch with the MIM and the shielded riser, extracted
     - 26, 23, 29
     - 26, 22, 29
     - 155, 135, 177

On the schematic the comparator's own branch removes the clock-rate ripple
almost wholly. The peak grows, because IBIAS lost MT's gate capacitance and
each exchange of the tails now moves it by a few hundred microvolts for
about 100 ps. The tail switches break before they make on one of the two
edges, so the tail drains fall for that moment and kick IBIAS through the
tails' gate-drain capacitance. MBC holds that glitch to 359 uV at tt,
against 2.3 mV without any decoupling, in runs of the bench on the
schematic. After extraction the rotation lines coupled to
IBIAS where its riser to the comparator crossed them and ran beside their
jog columns, about 0.7 fF in all, and each exchange stepped IBIAS by about
200 uV. The riser now crosses them in Metal5 over VSS Metal4 shields, with
a VSS Metal4 guard along its side, which leaves 0.04 fF to SWT, 0.034 fF of
it inside the OTA. With an NMOS as MBC and the shielded riser, the extracted
``ripple_uv`` was 2.2 to 2.5 uV in the sign-off run at commit d779278. With
the MIM it is 23 to 29 uV, a square wave at the clock rate. The extraction
now couples IBIAS to CLK by 0.036 fF and to TAIL by 0.046 fF, where it had no
such coupling before, most likely along the TopMetal1 strip and the via
stack that take the MIM's top plate to the NBIAS track. That has not been
traced or mended, so the row ``reference_ripple`` is a stretch row, missed
after extraction and met on the schematic, and ``tests/test_bias_ripple.py``
holds the schematic to it.

Benches
-------

``benches/comparator.sp`` forces VMEM to VTH plus and minus 1 mV with a
10 MHz clock, and prints the later of the two delays from the rising clock
edge to the winning output falling through half the supply. A decision the
wrong way prints 100 ns, which fails the row.

``benches/offset.sp`` bisects VMEM over the whole supply, 15 times, reading
the decision 8 ns after the second rising edge. A trip point against a rail
is printed as the rail minus VTH, so that a grossly unbalanced comparator
gives a large offset and not a failed run.

``benches/comparator_fast.sp`` runs a 100 MHz clock with VMEM alternating
between VTH plus and minus 1 mV at every falling edge, and judges ten
decisions.

``benches/kickback.sp`` leaves VMEM free on 6 pF and charges it by about
0.05 mV per clock period from 2 mV below VTH. It prints VMEM at the rising
edge that fired, minus VTH. The ramp step limits its resolution to about
0.05 mV.

All transients in these benches run with gear integration and a relative
tolerance of 1e-4, set in ``signoff/modulator.toml``, because the default
trapezoidal rule stalled at a clock edge on the 25 nA bias node in a few
offset samples.
