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
     - reset level and input common mode, 0.6 V, from a source of at most 1 kOhm
   * - VTH
     - threshold, VRST + 65 mV, from a source of at most 1 kOhm
   * - IBIAS
     - 25 nA reference current sunk into the pin, shared by the OTA and the comparator
   * - CLK
     - 10 MHz sampling clock
   * - RSTN
     - low holds VMEM at VRST and clears the flip-flop. Hold it low after power-up until IBIAS has settled.
   * - SPIKE
     - high for one clock period per firing
   * - VMEM
     - membrane node, for observation and forcing

Each firing returns the membrane charge through VRST within one clock
period, so a larger source resistance leaves VMEM above VRST when the switch
opens and shortens the next interval.

After power-up only the 25 nA reference charges the bias node, so the
modulator does not integrate until IBIAS has settled. The start-up time has
not been characterised.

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

The block measures 136.4 um by 182.2 um, 24868 um2 in the DRC and LVS run
of the layout (``signoff run signoff/modulator.toml --only drc,lvs,pex`` at
commit 9240249), against the specification's 20000 um2 stretch row, which
it misses. Sign-off prints the miss as a note of every run. The OTA alone
grew from 104.7 um by 54.0 um to 104.7 um by 92.5 um, mostly for the input
pair's 2560 um2 of gate, and the divider's column adds 31.7 um of width. With the OTA's new height the block would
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
the rotation. ``ota_offset`` reads operating points and cannot see that
charge, so the OTA page adds the clocked differences of its run "clocked,
final" to sign-off's 40 extracted samples. The time-averaged offset is then
-0.57 to 0.45 mV at tt, -0.18 to 0.83 mV at ss and -0.71 to 0.33 mV at ff,
inside the row.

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
signoff/modulator-study.toml spike_rate --corner tt,ss --at vin=30m``. It was
run once at commit 17881be, with ``--samples 8 -j 9 --out
build/study-mismatch`` (run "mismatch study"), in about 70 minutes on eight
cores. Fifteen of its 16 runs gave a figure:

.. list-table:: Spike rate at 30 mV over mismatch (run "mismatch study")
   :header-rows: 1

   * - Corner
     - Error, 8 seeds (%)
     - Threshold shift (mV)
     - Error at the run's firing level (%)
   * - tt
     - -2.11 to 6.11
     - -3.71 to 1.58
     - 0.06 to 3.87
   * - ss, 7 seeds
     - -5.03 to 3.21
     - -4.04 to 1.77
     - -3.21 to -0.12

Without mismatch the same runs gave 1.33 % at tt and -1.60 % at ss. Three
of the 15 figures are outside 5 % (6.11 % and 5.42 % at tt, -5.03 % at ss),
and in each of them the seed's comparator offset moved the firing level by
1.8 to 3.7 mV, 2.7 to 5.7 % of Vref. Referred to each run's own firing
level, every figure is within 3.9 %, which the OTA's offset and the single
interval's share of the rotation ripple account for. The comparator's
offset rows allow 4 mV of sigma, and every millivolt of it moves the rate by
1.5 % at any input, so over mismatch the comparator and not the OTA sets
the spread of the rate. The specification's spike-rate row is judged
without mismatch and is met. The run of seed 6 at ss stopped at 18.5 us
with ngspice's "timestep too small" on node IBIAS, the stall that the
options of ``signoff/modulator.toml`` were chosen against. It has not been
run again, and whether the firing period's trtol of 20 has a part in it is
not known. Without mismatch on the committed schematics, at tt and 150 mV,
``benches/spike_rate.sp`` and kokif's ``spike_rate`` template both stop the
same way at the rising clock edge at 16.0 us, before the first firing, with
IBIAS within 0.2 mV of 0.1914 V since 1 us. With the clock delayed by 1 ns
the hand bench stops at 15.701 us, again at a rising edge. Sign-off's runs on
the extracted block do not stop there. These are the runs "schematic stop",
``ngspice -b`` of the two decks on the cells of commit a23d919.
The cross-check of ``tests/test_offset_cross_check.py`` (one seed, the
rotation held in one state, on the schematic) runs outside CI as ``make
test-slow``. In its run on the design of commit 91a9301, state 5
of seed 8 held 643.6 pA, -5.65 mV at the input, so the rate at 30 mV should
move by 18.84 %. It moved by 21.00 %, because the same seed's comparator
offset fired that run 1.07 mV below VTH. That comparison fails and stays in
as a listed miss. Referred to each run's own firing level, the rate moved by
18.91 %.

Sign-off
--------

The figures below are from the clean-clone CI run at commit 53e9aa9
(``.ci/run``, which runs ``signoff run signoff/modulator.toml`` whole), on
sign-off's Magic extraction of the modulator, because sign-off refuses the
klayout-pex netlist (see ``signoff/pending``). That run ended with SIGNOFF
PASS in 2359 s on eight cores. Every binding row is met, and the fault
``short_degeneration`` failed ``ota_gm_linearity`` as it must. The ENOB row
has no bench yet, and the 100 MHz and area stretch rows are missed.
The benches drive VRST, VTH and IBIAS from ideal sources.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - OTA Gm linearity
     - within 10 %
     - -3.36 %
     - ff
   * - OTA supply current
     - 250 nA
     - 156.8 nA
     - ss
   * - OTA input offset, mean plus and minus 3 sigma
     - within 1 mV
     - -0.64 mV
     - ff, 40 samples
   * - Spike-rate error
     - within 5 %
     - -2.42 %
     - ff, 150 mV
   * - Modulator current
     - 12 uA
     - 6.89 uA
     - tt
   * - Comparator decision time
     - 2 ns
     - 0.55 ns
     - ss
   * - Comparator offset sigma
     - 4 mV
     - 2.51 mV
     - tt, 40 samples
   * - Offset mean plus and minus 3 sigma
     - within 12 mV
     - -7.61 mV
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
     - 24868 um2
     -
   * - Zero-input current (own budget)
     - 25 pA
     - 20.2 pA
     - ff
   * - Threshold shift (own budget)
     - -0.33 to 0.75 mV
     - 0.36 mV
     - tt, 150 mV
   * - Reset residual (own budget)
     - 0.2 mV
     - 0.18 mV
     - ff, 30 mV

The spike-rate error lies between -2.42 % and 1.33 % over the 15 runs, and
the input offset between -0.38 and 0.64 mV at ss and -0.56 and 0.47 mV at
tt. The comparator's offset sigma moves between netlists for the same seeds,
because the flat extracted netlist orders its devices differently and the
seeds draw other values for each device. In runs recorded in commit 6b9273c,
applying one netlist's draws to the other moved each offset by only 0.23 mV
(standard deviation over the 40 seeds), and a linear fit of the offsets to
the device draws put the true sigma near 2.5 mV, led by the preamplifier
pair (1.9 mV) and the latch input pair divided by the preamplifier gain
(1.2 mV).

At the fast and hot crossing (ff, 85 C) the spike-rate row fails at 120 mV
and 150 mV with VRST and VTH each driven through 1 kOhm. The other crossings
have not been run.

Simulation cost
---------------

Before the OTA's rotation, one clock period of the extracted modulator cost
0.16 s of one core in ``spike_rate``, measured over the 15 runs of the
clean-clone CI run recorded in commit 84ac871. The rotation divider adds
196 transistors to the 176 of the rest of the extracted block, and ngspice
evaluates every PSP device at every Newton iteration, whether it switches
or not. With the 1 ns largest step of the earlier benches, a clock period
then cost 1.7 to 1.9 s of a core with four to eight runs at a time on this
machine (run "cost windows"), and the CI run of commit 61e17db stopped at
60 minutes in ``spike_rate``. On the schematic the same window cost 1.21 s
per period with the divider, 0.85 s with four of its seven stages and
0.34 s with its six outputs tied to fixed levels. The cost grows with the
transistor count, at 4.6 to 4.8 us per transistor and Newton iteration.

The firing-period transients of ``spike_rate`` and ``power`` therefore run
with a truncation-error tolerance (trtol) of 20 instead of ngspice's 7 and a
largest step of 10 ns. The options were held against the 1 ns runs on one
extracted netlist at ff and 150 mV (run "options"):

.. list-table:: Simulator options at ff, 150 mV (run "options")
   :header-rows: 1

   * - Options
     - Error (%)
     - Threshold shift (mV)
     - Reset residual (mV)
     - Run time (s)
   * - 1 ns step, as before
     - -4.607
     - 0.156
     - 0.155
     - 413
   * - 10 ns step
     - -4.607
     - 0.156
     - 0.156
     - 400
   * - trtol 20
     - -4.607
     - 0.166
     - 0.155
     - 378
   * - trtol 20, 10 ns step (taken)
     - -4.607
     - 0.167
     - 0.155
     - 252
   * - trtol 20, 5 ns step
     - -4.607
     - 0.165
     - 0.155
     - 269
   * - trtol 20, 20 ns step
     - -2.981
     - -0.907
     - 0.162
     - 242
   * - trtol 40
     - -4.607
     - 0.181
     - 0.155
     - 274
   * - reltol 1e-3, 10 ns step
     - 676
     - -57.6
     - 0.164
     - 209
   * - chgtol 1e-13, trtol 20, 10 ns step
     - 642
     - -57.6
     - 0.151
     - 153

The run times were taken with five to ten runs at a time on eight cores, so
they compare only roughly. The options taken move the threshold shift by
0.011 mV, a fiftieth of its margin, and leave the error and the reset
residual as they were. With a 20 ns step the preamplifier's settling is
lost and the comparator fires 0.9 mV below VTH. A reltol of 1e-3 or a
chgtol of 1e-13 lets the latch settle against its input in one clock period
(at 2.30 us in the first of those runs, with VMEM 58 mV below VTH), which no
design change explains. At tt and 30 mV on the same netlist the options
taken gave -13.376 % against -13.376 %, 0.124 mV of threshold shift against
0.093 mV and 0.096 mV of reset residual against 0.096 mV, in 1517 s against
2647 s. The large error is that netlist's own: it is the layout in which the
SWP line coupled into the mirror nodes (OTA page, section Rotation rate).

.. list-table:: Runs of this section
   :header-rows: 1

   * - Run
     - What was run
   * - cost windows
     - 5 us and 10 us clocked windows of the ss, 30 mV ``spike_rate`` deck, extracted and on the schematic, with ``rusage all``; the cost per period is the difference of the two lengths
   * - options
     - the ff, 150 mV and the tt, 30 mV ``spike_rate`` decks of a local ``signoff run signoff/modulator.toml`` on the layout of commit 48ca469, each run whole in ``ngspice -b`` with the options of the table in place of the bench's
   * - windows
     - the tt, 150 mV ``spike_rate`` deck of a clean-clone CI build of the design of commit a23d919, made on 2026-12-24 from a commit that is not in the history, with its firing period cut to 3 us and to 6 us, one run at a time with ``rusage all``; the cost per period is the difference of the two lengths
   * - pause
     - the tt, 150 mV ``spike_rate`` and ``power`` decks of the same build, each run whole in ``ngspice -b`` before and after the change; the ``spike_rate`` figures before the change are that build's CI run's own
   * - window
     - the ``offset`` deck before and after the change, on the extracted block of another such build at tt with seeds 3 and 7, each run whole in ``ngspice -b`` beside a sign-off run
   * - forcing
     - the ``ota_offset`` deck of a third such build at tt, seed 1, run whole in ``ngspice -b`` with the states set by initial conditions and by switches; and ``tests/test_ota_offset.py::test_template_matches_the_hand_bench`` (ss, seed 1, schematic) before and after the change
   * - first edge
     - the ``offset`` decks of the same build at tt, seeds 1 to 12, run whole in ``ngspice -b`` with the decision read at the first rising edge; the figures at the second edge are that build's CI run's own

.. list-table:: CI budget (clean-clone CI run at commit 53e9aa9, eight cores)
   :header-rows: 1

   * - Step
     - Minutes, summed over runs
     - Longest run (min)
   * - pytest, two processes beside the sign-off
     - 26.8
     - 14.7
   * - klayout-pex extraction beside the sign-off, one cell at a time
     - 12.5
     - 6.0
   * - DRC, LVS and extraction in sign-off
     - 0.5
     - 0.4
   * - ``spike_rate``, 15 runs of one firing period
     - 174.4
     - 30.5 (ss, 30 mV)
   * - ``ota_offset``, 120 runs of eight states
     - 57.1
     - 0.9
   * - ``offset``, 40 trim searches
     - 18.7
     - 0.6
   * - ``power``, 3 runs of one firing period at 150 mV
     - 14.5
     - 5.7
   * - ``ota_dc``, ``comparator``, ``comparator_fast``
     - 2.7
     - 0.5
   * - Faults
     - 0.9
     - 0.9

The bench rows are the run times of each ngspice run, one core each,
summed by bench from the times of its run folders; the pytest and
extraction rows are the wall times of their logs and files. Over the 15
spike-rate runs, 7797 clock periods from the release of RSTN to the rise of
SPIKE, a period cost 1.34 s of a core (1.09 to 1.94 s by run), with up to
ten processes on the eight cores. The sign-off's 267 core minutes would take
more than two hours on two cores, so CI needs eight. The run at ss and 30 mV
alone took 30.5 minutes of the spec step's 38, which is why ``spike_rate``
gives a run 50 minutes (``minutes = 50`` in ``signoff/modulator.toml``)
where sign-off gives 30 by default. Sign-off starts its runs in the order of
the specification's rows, so the spike-rate runs start after those of
``ota_dc`` and ``ota_offset`` whatever the order of the benches in the
configuration. The ENOB bench is not written yet and comes in step 10 of the
order of work (Kokif architecture, section Order of work). At 1.34 s per
period its 20000 periods would cost about 7.4 core hours.

Three bench changes shorten CI without changing what is simulated:

- ``spike_rate`` and ``power`` pause their firing-period transient where
  SPIKE rises and end it 200 ns later, where they went on to 1.2 expected
  periods and 1 us more. At tt and 150 mV on the extracted block the
  figures were the same to the last printed digit, and the ``power`` run
  took 374 s against 456 s (run "pause").
- ``offset`` bisects a 60 mV window around VTH in 11 steps, where it
  bisected the whole supply in 15, and reads each decision at the first
  rising clock edge, where it read the second edge 100 ns later
  (Comparator page, section Benches). The operating point that starts each
  step has VMEM applied, so the preamplifier has settled at the first edge.
  On the extracted block at tt the window moved the offsets of seeds 3 and
  7 by 21 and 13 uV, inside the two searches' resolution, and the runs took
  99 and 111 s against 151 and 143 s (run "window"). Over seeds 1 to 12 the
  first edge left eleven offsets the same to the last digit and moved one by
  29 uV, one step of the search, and a run took about 50 s against about
  72 s (run "first edge").
- ``ota_offset`` forces each flip-flop of the divider through a switch that
  opens 0.5 ns into the transient, and sets the states with ``alter``, where
  it gave initial conditions from parameters that each state had to parse
  again with ``reset``. At tt, seed 1, on the extracted block the eight
  state currents moved by at most 0.03 pA, the offset by 0.00003 mV and Gm
  by 0.01 %, and the run took 23 s against 33 s. At ss, seed 1, on the
  schematic the offset moved from 0.25741 mV to 0.25753 mV and Gm by
  0.03 % (run "forcing").

``.ci/run`` starts the sign-off once the netlists and layouts exist, and
runs the tests and the klayout-pex extraction beside it, since sign-off
reads only the netlists and layouts and extracts the layouts itself.

In the clean-clone CI run at commit 53e9aa9 the sign-off ended with
SIGNOFF PASS, and ``.ci/run`` took 2359 s. It failed only on
``tests/test_docs.py::test_every_cited_commit_exists``, because this page
then named commits that are not in the history, which the commit after it
mends. Its spec step took 2277 s. The 120 ``ota_offset`` runs had ended 7.4
minutes into that step, and the run at ss and 30 mV, 1419 clock periods,
started 7.1 minutes into it (7.8 minutes into CI) and took 30.5 minutes,
1.29 s a period. That run sets the length of CI. In the CI runs of the same
design earlier on 2026-12-24, on this machine and on the CI host, whose
commits are not in the history, the same run had not ended after 45 to 50
minutes, at 1.9 s (run "windows") to more than 2.1 s a period, and each CI run stopped at
60 minutes. The cost of a period thus changes from one day to the next on
the same kind of machine, and CI holds that run only while a period at ss
costs under about 2.1 s, which fills the 50 minutes that ``spike_rate``
gives a run. A cheaper rotation divider is the lever left; it is a design
change and is not made here.
