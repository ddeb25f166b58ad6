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

The preamplifier is an NMOS pair (M1, M2) on a tail MT whose gate is the
OTA's reference node NBIAS, so that the comparator needs no bias pin of its
own. Each load is a PMOS diode (ML1, ML2) with a cross-coupled PMOS (MX1,
MX2) of 0.6 times its width beside it. The cross-coupled pair cancels part of
the diode conductance, which raises the gain to between 6.0 and 7.9 while the
output common mode stays between 0.58 V and 0.82 V over the corners and the
two crossings below. These figures are from ``benches/preamp_gain.sp`` on
the schematic, run at each condition by ``pytest -s -m sim
tests/test_comparator.py`` at commit 8b2fb16. That common mode keeps the
latch's NMOS inputs well on.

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
     - gate voltage of the OTA reference (IBIAS node)

.. list-table:: Sizing
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Fingers
   * - MT
     - 80 / 10
     - 16
   * - M1, M2
     - 16 / 0.5
     - 2
   * - ML1, ML2
     - 2 / 2
     - 1
   * - MX1, MX2
     - 1.2 / 2
     - 1
   * - MS0
     - 2 / 0.13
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

The tail is 80 times as wide as the 25 nA reference device but carries about
3.3 uA, not 2 uA, because its 5 um fingers and its higher drain voltage do
not mirror the 1 um reference exactly. In the same test run the gain bench
draws 3.37 uA at tt and 3.01 uA to 3.96 uA over the conditions, nearly all
of it in the tail. A tail near 1 uA met every binding row but lost
decisions at 100 MHz, where the preamplifier output did not settle between
alternating inputs (runs recorded in commit 8deb9be). The preamplifier
current was raised so that the 100 MHz stretch row is met as well on the
schematic.

Results
-------

The benches hold the whole modulator. The table gives their figures on the
schematic at commit 8b2fb16, from ``signoff sim signoff/modulator.toml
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
     - 0.30
     - 0.50
     - 0.19
     - 0.72
     - 0.25
   * - ``comparator_fast.resolve_ns``, 100 MHz
     - 0.36
     - 0.59
     - 0.24
     - 0.79
     - 0.32
   * - ``comparator.supply_ua``, average at 10 MHz
     - 3.95
     - 4.04
     - 3.77
     - 4.45
     - 3.71
   * - ``kickback.threshold_shift_mv``
     - 0.011
     - 0.012
     - 0.006
     - 0.011
     - 0.008

At tt the 40 ``offset_mv`` values that ``signoff sim signoff/modulator.toml
offset --schematic --samples 40`` printed at commit 8b2fb16 have a standard
deviation of 2.21 mV and a mean of 0.62 mV, computed from its run logs.
After extraction the same seeds give 3.54 mV and 0.68 mV, which the
Integrate-and-fire modulator page explains in its section Sign-off. The
specification's rows are a sigma of at most 4 mV and mean plus and minus
three sigma within 12 mV. The design aims at 3.0 mV and a mean within 1 mV,
so that 40 samples pass with margin.

The offset at the other conditions has not been rerun on the current
benches. The table gives it on the schematic from commit 8deb9be, when the
benches held the comparator alone and the comparator had no output
inverters.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -20 C
     - ff, 85 C, 1.14 V
   * - offset sigma, 40 samples (mV)
     - 2.17
     - 2.22
     - 2.14
     - 2.04
     - 2.44
   * - offset mean, 40 samples (mV)
     - -0.54
     - -0.56
     - -0.52
     - -0.46
     - -0.64

Benches
-------

``benches/comparator.sp`` forces VMEM to VTH plus and minus 1 mV with a
10 MHz clock, and prints the later of the two delays from the rising clock
edge to the winning output falling through half the supply. A decision the
wrong way prints 100 ns, which fails the row.

``benches/offset.sp`` bisects VMEM over a 60 mV window around VTH, 11
times, reading the decision 8 ns after the first rising edge, which comes
50 ns after an operating point with VMEM applied. Reading the second edge
instead gave the same offsets over twelve seeds but one, which moved by one
step of the search (page Integrate-and-fire modulator, run "first edge"). A
trip point at either end of the window is printed as plus or minus 30 mV, so
that a grossly unbalanced comparator gives a clipped offset and not a failed
run.
One such sample among 40 fails the 3-sigma row whatever the others give.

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
