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
two crossings below (``benches/preamp_gain.sp``, run at each of them by
``tests/test_comparator.py``). That common mode keeps the latch's NMOS inputs
well on.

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
not mirror the 1 um reference exactly. A tail near 1 uA met every binding
row but lost decisions at 100 MHz, where the preamplifier output did not
settle between alternating inputs. The preamplifier current was raised so
that the 100 MHz stretch row is met as well.

Results
-------

The figures are from ``signoff sim signoff/modulator.toml BENCH --schematic``
at each corner, from the revision in which the benches held the comparator
alone and the comparator had no output inverters. The benches now hold the
whole modulator, and ``doc/modulator.rst`` gives their figures after
extraction. The crossings are ss at -20 C (``--corner ss --at
temp=-20``, which keeps 1.14 V and wcs passives) and ff at 85 C and 1.14 V
(``--corner ff --at vdd=1.14 --at temp=85``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -20 C
     - ff, 85 C, 1.14 V
   * - ``comparator.resolve_ns``, 10 MHz
     - 0.19
     - 0.35
     - 0.12
     - 0.54
     - 0.17
   * - ``comparator_fast.resolve_ns``, 100 MHz
     - 0.22
     - 0.37
     - 0.16
     - 0.57
     - 0.24
   * - ``comparator.supply_ua``, average at 10 MHz
     - 3.76
     - 3.87
     - 3.54
     - 4.28
     - 3.44
   * - ``kickback.threshold_shift_mv``
     - 0.011
     - 0.013
     - 0.007
     - 0.011
     - 0.008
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

The offset figures are the standard deviation and mean of the 40
``offset_mv`` values that ``signoff sim ... offset --samples 40`` printed,
computed from its run logs. The specification's rows are a sigma of at most
4 mV and mean plus and minus three sigma within 12 mV. The design aims at
3.0 mV and a mean within 1 mV, so that 40 samples pass with margin.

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
