Integrate-and-fire modulator
============================

The modulator integrates the OTA output current on the membrane capacitor
and fires when the membrane voltage VMEM passes the threshold VTH at a rising
clock edge. The decision is held by a NAND SR latch, captured on the falling
edge by a D flip-flop that drives SPIKE for one clock period, and SPIKE
closes the reset switch that returns VMEM to VRST. For a DC input the rate is

.. code-block:: text

   f = Gm * Vin / (Cmem * Vref),   Vref = VTH - VRST = 65 mV

after the integrator of the reference thesis (Design of a Low Power
Transmitter for UWB Applications, Section 4.1.3). The schematic is
``cells/modulator.spice``, rendered from ``blocks/modulator/templates``, and
its parts are described in the pages OTA of the modulator, Comparator and Reset
logic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - VDDA
     - 1.2 V for the OTA and its reference
   * - VDDD
     - 1.2 V for the comparator and the logic
   * - VSS
     - ground and substrate
   * - VINP, VINN
     - differential input around VRST
   * - VRST
     - reset level and input common mode, 0.6 V
   * - VTH
     - threshold, VRST + 65 mV
   * - IBIAS
     - 25 nA reference current sunk into the pin, shared by the OTA and the comparator
   * - CLK
     - 10 MHz sampling clock
   * - RSTN
     - low holds VMEM at VRST and clears the flip-flop
   * - SPIKE
     - high for one clock period per firing
   * - VMEM
     - membrane node, for observation and forcing

Membrane capacitor
------------------

Cmem is one cap_cmim plate of 63.25 um by 63.25 um, 6.0 pF nominal by hand
at the kit's 1.5 fF/um2, with the top plate on VMEM. It is sized at ff,
where Gm is highest and the bcs capacitors are 10 % low, so that 150 mV
integrates over at least 150 clock periods. On the extracted modulator the spike-rate bench measures the whole
membrane node at 6.27 pF at tt, 6.80 pF at ss and 5.57 pF at ff, and one
firing period at 150 mV and ff takes 166 clock periods (``cmem_pf`` and the
firing period in the logs of the sign-off run below).

Layout
------

``layout/modulator.py`` places the drawn cells and routes them. The OTA sits
in its own guard ring at the bottom, the comparator and Cmem above it, and the
logic in a row at the top. The OTA's rotation divider (``layout/rotator.py``,
seven of the block's flip-flops stacked in one column) sits at the left of the
OTA, with six routing columns between them. Its CLK comes down from the
comparator's clock track and its RSTN from the track over the logic row. The
six switch lines cross IBIAS at right angles and do not run beside VMEM,
VINP, VINN or VTH. VDDA and VDDD have separate Metal5 rails.

The block measures 136.4 um by 181.8 um, 24822 um2 in the DRC and LVS run
of the layout (``signoff run signoff/modulator.toml --only drc,lvs`` at
commit 1a394ff), against the specification's 20000 um2 stretch row, which
it misses. The OTA alone grew from 104.7 um by 54.0 um to 104.7 um by
92.1 um, mostly for the input pair's 2560 um2 of gate, and the divider's
column adds 31.7 um of width. With the OTA's new height the block would
need about 19000 um2 without the divider, and the divider's own 2786 um2
then passes the row, so the row cannot be met with this input pair however
the cells are placed.

Offset budget
-------------

The OTA's input offset is one term of the rate error, equal to the
specification's ``ota_input_offset`` row: mean plus and minus 3 sigma of
1 mV. At 30 mV it moves the rate by up to 3.3 %, and at 150 mV by 0.7 %, so
the 5 % spike-rate row at 30 mV leaves 1.7 % for everything else at a die
at the edge of that row. The OTA page (section Offset cancellation) splits
the row between the input pair, the rest of the mismatch, the static
zero-input current (the 25 pA goal, 0.24 mV at ss) and the charge carried by
the rotation.

The rotation makes the membrane charge run up to about 8 fC ahead of or
behind its average within a rotation of 12.8 us, about 2 % of one firing for
the worst of 40 samples. The long-run rate does not carry it, but a single
firing interval does. ``spike_rate`` measures one interval and has no
mismatch, so it is not affected. The spike-rate study over mismatch
measures one interval of each sample, so each of its figures can carry this
term as well as the offset.

The study is the row ``spike_rate_mismatch`` of
``signoff/modulator-study.toml``: ``spike_rate`` at 30 mV on 8 fixed seeds
at tt and ss on the extracted modulator, run with ``signoff sim
signoff/modulator-study.toml spike_rate --corner tt,ss --at vin=30m``. It has
not been recorded. One extracted run at 30 mV took more than 20 minutes of a
core on the shared machine, and the 18 runs did not fit in the session, so the
row ``unbuilt:study:ota_mismatch`` stays in ``signoff/pending``.

Sign-off
--------

The table below is from before the OTA's rotation, and from before a fault
of every hand bench was found: a ``.param vdd=1.2`` after sign-off's header
held the supply at 1.2 V at every corner, so its ss and ff figures were taken
at the wrong supply. The benches now take the corner's supply. The figures of
the present design come from the sign-off run of CI and have not been entered
here yet.

In an interrupted sign-off run at commit 654d870 (``signoff run
signoff/modulator.toml -j 5``, stopped during ``spike_rate``), the
extracted ``ota_input_offset`` was 0.033 mV mean and 0.143 mV sigma at tt,
0.206 and 0.141 mV at ss (0.63 mV worst on mean plus 3 sigma) and -0.047 and
0.145 mV at ff. ``spike_rate`` then missed the 5 % row at tt (-6.2 % at
60 mV) and ss (-6.1 % at 90 mV). That design exchanged the PMOS mirrors every
400 ns, and the cause was the SWP line's unequal coupling into the mirror
nodes (OTA page, section Rotation rate). The mirrors are now exchanged every
6.4 us.

The older figures are from ``signoff run signoff/modulator.toml -j 3`` at commit
8b2fb16, after ``make all``, on the extracted modulator (Magic's extraction,
because sign-off refuses the klayout-pex netlist, see ``signoff/pending``).
That run ended with SIGNOFF OPEN. Every binding row that it measured is
met, and the one open item is the OTA input offset row, which has no bench
yet. The 100 MHz stretch row is missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - OTA Gm linearity
     - within 10 %
     - -2.85 %
     - ff
   * - OTA supply current
     - 250 nA
     - 163.5 nA
     - ss
   * - OTA input offset, mean plus and minus 3 sigma
     - within 1 mV
     - not measured yet (step 6)
     - tt, ss, ff, 40 samples
   * - Spike-rate error
     - within 5 %
     - -2.35 %
     - ff, 150 mV
   * - Modulator current
     - 12 uA
     - 4.54 uA
     - ss
   * - Comparator decision time
     - 2 ns
     - 0.56 ns
     - ss
   * - Comparator offset sigma
     - 4 mV
     - 3.54 mV
     - tt, 40 samples
   * - Offset mean plus and minus 3 sigma
     - within 12 mV
     - 11.29 mV
     - tt, 40 samples
   * - ENOB (stretch)
     - at least 6 bit
     - not measured yet (step 10)
     - tt
   * - 100 MHz decision (stretch)
     - 2 ns
     - missed (a wrong decision)
     - ff
   * - Area (stretch)
     - 20000 um2
     - 15063 um2
     -
   * - Zero-input current (own budget)
     - 95 pA
     - 16.6 pA
     - ss
   * - Threshold shift (own budget)
     - -0.33 to 0.75 mV
     - 0.38 mV
     - tt, 150 mV
   * - Reset residual (own budget)
     - 0.2 mV
     - 0.18 mV
     - ff, 30 mV

The offset sigma of 3.54 mV on the extracted modulator against 2.21 mV on
the schematic (``signoff sim signoff/modulator.toml offset --schematic
--samples 40`` at the same commit) is a sampling effect, not a property of
the layout. The flat extracted netlist orders its devices differently, so
the same 40 seeds draw other values for each device. In runs recorded in
commit 6b9273c, applying one netlist's draws to the other moved each offset
by only 0.23 mV (standard deviation over the 40 seeds), and seeds 20001 to
20040 (``--seed 2``) gave 2.07 mV extracted and 2.52 mV on the schematic. A
linear fit of the offsets to the device draws in the same runs put the true
sigma near 2.5 mV, led by the preamplifier pair (1.9 mV) and the latch input
pair divided by the preamplifier gain (1.2 mV). Both offset rows are met,
the 3-sigma row with only 0.7 mV of margin for these 40 seeds.

The 100 MHz stretch row is met on the schematic (0.59 ns worst, at ss, in
the runs of the Comparator page, section Results) and missed after
extraction at ff, where one decision repeats the previous one. In runs
recorded in commit 6b9273c, the preamplifier output settled with a time
constant of about 11 ns, as long as the 100 MHz period, and couplings of
under 1 fF from CLK and from the decision outputs DECP and DECN onto its
outputs PN and PP acted as hysteresis. Moving those couplings to ground in
the extracted netlist removed the wrong decision. At 10 MHz the
preamplifier has about five time constants to settle.

Simulation cost
---------------

One clock period of the extracted modulator costs 0.16 s of one core in
``spike_rate``, measured over the 15 runs of the clean-clone CI run recorded
in commit 84ac871 (7406 clock periods in 1202 s, eight runs at a time on
eight cores). The plan's estimate was 0.1 s. An earlier sign-off run with an
abstol of 1e-14 cost 0.33 s per period. In the sign-off run at commit
8b2fb16, three runs at a time on a shared machine with a load of about
nine on eight logical cores, the same 15 runs took 1.33 s of wall time per
clock period (8761 s for 6592 periods). The cost has not been measured again on an idle machine,
so the budget below still rests on the CI run.

.. list-table:: CI budget
   :header-rows: 1

   * - Step
     - Core minutes
     - Minutes on 2 cores
   * - Install (virtual environments, klayout-pex)
     - 0.3
     - 0.3
   * - pytest
     - 1
     - 1
   * - Render, draw and extract with klayout-pex
     - 3
     - 3
   * - DRC, LVS and extraction in sign-off
     - 0.5
     - 0.3
   * - ``spike_rate``, 15 runs of one firing period
     - 20
     - 10
   * - ``offset``, 40 trim searches
     - 8
     - 4
   * - ``power``, 3 runs of one firing period at 150 mV
     - 1.8
     - 0.9
   * - ``ota_dc``, ``comparator``, ``comparator_fast``
     - 0.3
     - 0.2
   * - Faults
     - 0.3
     - 0.3
   * - Total
     - about 35
     - about 20

The bench rows are the run times of each ngspice run of that CI run, summed
by bench. The whole ``.ci/run`` took 416 s
on eight cores. It has not been timed on two cores, and no bench needed to
be shortened. The ENOB bench is not written yet and comes in step 10 of the
order of work (Kokif architecture, section Order of work). At 0.16 s per
period its 10000 periods at tt would cost about 27 core minutes.
