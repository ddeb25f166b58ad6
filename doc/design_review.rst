Design review
=============

The plan for kokif and the modulator was examined once, before any design
work began, by reading it and working its numbers by hand against the
requirements. Every finding is backed by a case in which the plan as written
would fail, and each fix went into the plan. No limit of the specification
was changed. A step number in the last column refers to the order of work in
Kokif architecture, section Order of work.

The failing cases are worked by hand from the plan's numbers, and the few
simulated figures among them say where they come from. The figures in the
last column are from the runs below at commit 8b2fb16, except where a cell
names another commit.

.. list-table:: Runs
   :header-rows: 1

   * - Run
     - Command
     - View
   * - DC
     - ``signoff sim signoff/modulator.toml ota_dc --schematic``
     - schematic
   * - sign-off
     - ``signoff run signoff/modulator.toml -j 3``
     - sign-off's Magic extraction of the modulator
   * - test
     - ``.venv/bin/pytest -s -m sim`` on the test file that the cell names
     - schematic
   * - offset before
     - ``signoff sim signoff/modulator.toml ota_offset --schematic --samples 40`` on commit 017ee8e, with the bench reduced to one state
     - schematic
   * - clocked
     - ``signoff sim signoff/modulator-study.toml ota_offset_clocked --schematic --samples 0`` at commit 99a8761 with the tail cascodes added; the figure without them came from an earlier form of the bench that clocked the whole modulator with its membrane node held
     - schematic

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 7 22 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OTA output leaks at zero input
     - With simple mirrors the output devices sit at VMEM (0.6 to 0.665 V)
       and their diodes near 0.35 V, which at 1 GOhm per device leaks 0.4 to
       0.6 nA against about 4 nA of signal at 30 mV and puts the rate 12 to
       16 % low at tt and ss. On the schematic at tt, 10 um simple mirrors
       leaked 5.4 nA and plain low-voltage cascodes 110 pA (160 pA at ss).
       These are from a schematic check after the review (Design review of
       the plan, finding 1), entered here in commit ef7680f, and are not
       rerun because those mirrors are not in the design.
     - high
     - Cascoded mirrors. The zero-input current must stay under 95 pA (2.5 %
       of the signal at 30 mV) at VRST and at VTH at every corner, and the
       aim is 40 pA.
     - ``zero_current_pa`` from ``benches/ota_dc.sp`` at VRST (0.600 V) and
       VTH (0.665 V), with the cascoded mirrors now in ``cells/ota.spice``.
       Since finding 17 the budget is 25 pA, the share of the offset row
       left to the systematic current. On the extracted modulator with the
       rotation and the tail cascodes, sign-off's ``ota_dc`` runs at commit
       654d870 gave 6.16 / 0.75 pA at tt, -12.8 / -18.5 pA at ss and
       20.2 / 10.5 pA at ff (signed, at VRST / VTH), held by the stretch row
       ``zero_input_current`` and its ``[[goal]]`` at 25 pA.
   * - 2
     - Comparator kickback moves the threshold
     - The StrongARM input device takes 7 to 20 fC from VMEM (about 5 pF) at
       every rising edge, and VMEM dips 1 to 3.5 mV while the decision forms.
       Vref grows to 67 to 68.5 mV, and together with the other terms the
       rate at ff and 150 mV misses by -6.8 to -9.7 %, which no bench with
       VMEM forced can show.
     - high
     - A continuously biased preamplifier ahead of the latch (3.3 uA, raised
       from the planned 1 uA for the 100 MHz stretch row).
     - ``benches/kickback.sp`` leaves VMEM free on 6 pF in front of the
       comparator alone. Its runs on the schematic at every corner and
       crossing (Comparator, section Results) gave shifts of 0.006 to 0.012
       mV. ``spike_rate.threshold_shift_mv`` on the whole modulator is held
       by a ``[[goal]]``, with 0.38 mV worst (tt, 150 mV) in the sign-off
       run, where ``spike_rate`` at 150 mV at ff gave -2.35 %.
   * - 3
     - CI cannot finish in 60 minutes
     - At an estimated 0.1 s of one core per clock period, 15 spike-rate runs
       of two intervals take 22 minutes and ENOB at three corners takes 50 to
       100 minutes. CI would need 62 to 90 minutes on 2 cores, and the
       planned pytest search could not score a single transient candidate.
     - high
     - ENOB at tt only. One firing period per spike-rate run (RSTN released
       on a falling clock edge, run ended at the fall of the first SPIKE), a
       1 ns maximum time step, a CI search over the DC and comparator stages
       with recorded transient figures, and a hard 60-minute limit on the CI
       run.
     - Integrate-and-fire modulator, section Simulation cost, gives 0.16 s
       of one core per clock period of the extracted modulator, measured
       over the ``spike_rate`` runs of the clean-clone CI run recorded in
       commit 84ac871, and the CI budget rebuilt from it (about 35 core
       minutes). ``.ci/run`` stops itself after 60 minutes, and took 416 s
       on eight cores in that run.
   * - 4
     - Gm equation lacks the slope factor
     - The input pair's bulk is the substrate, so the source term is
       n*RDEG*I0*x. Without n the plan gave a Gm0 of 136 nS instead of 107
       nS at tt, and a degeneration patch to 0.6 times RDEG would be
       predicted at -18.5 % at ff but read about -9.6 %, which passes the row
       and lets the fault through (figures of the review, entered in commit
       ef7680f and not rerun).
     - medium
     - The slope factor n on the degeneration term, taken from a DC fit of
       the kit model. The fault patch cuts RDEG to a half or less and is
       confirmed at every corner.
     - ``tests/test_equations.py`` holds ``kokif/equations.py``, with n and
       the other inputs from a DC fit at the pair's operating point, to
       ``ota_dc.gm0_ns`` within 1 % and to ``gm_dev_pct`` at tt, ss and ff.
       In its test run the equation's Gm0 was within 0.8 % of the bench. The
       short-degeneration ``[[fault]]``, with ``signoff sim`` of ``ota_dc``
       at ff on the patch, is not built yet and comes in step 6.
   * - 5
     - Clock excess sized at the wrong corner
     - Cmem was sized for 200 periods with the typical Gm. At ff, where Gm
       is about 30 % higher and Cmem 10 % lower, 150 mV integrates in about
       150 periods and the clock excess of 1.5 to 2.5 periods costs -1.3 %,
       which adds to the other rate terms because all share its sign.
     - medium
     - Cmem sized at ff. The rate error is kept as a signed budget at ff and
       150 mV, at ss and 30 mV, and at the ss crossing with bcs passives.
     - Cmem is 6.0 pF, and in the sign-off run one firing period at 150 mV
       at ff took 166 clock periods on the extracted modulator, with a rate
       error of -2.35 %, the worst of the row. The ss crossing with bcs
       passives after extraction is not run yet and comes in the crossing
       study of step 8.
   * - 6
     - Reset switch weakest when cold
     - With both terminals of the transmission gate at 0.6 V and 1.14 V of
       supply, both devices sit near threshold and weaken as temperature
       falls. A gate sized at ss and 85 C has a time constant of 21 to 120 ns
       at ss and -20 C, the reset ends 0.6 to 28 mV above VRST, and the rate
       rises by 1 % to far past the limit.
     - medium
     - The gate sized at ss, 1.14 V and -20 C with wcs capacitors and a
       factor of two on its time constant, and its charge injection checked
       at ff. The shortest benches are run at the crossings on the schematic
       before layout.
     - ``tests/test_logic.py`` runs ``benches/logic.sp`` at tt, ss, ff and
       both crossings and holds the switch time constant to 7.7 ns. Its test
       run gave 5.46 ns at ss, 1.14 V, -20 C. ``spike_rate.reset_residual_mv``
       is held by a ``[[goal]]`` on the extracted modulator, with 0.18 mV
       worst (ff, 30 mV) in the sign-off run. The run after extraction at
       the crossing is not made yet and comes in step 8.
   * - 7
     - Offset budget does not close
     - A StrongARM has a gain of only about 2 before it latches, so a 1 um /
       0.13 um latch pair adds 7.6 mV at the input and the total sigma is 7.9
       mV. With 40 fixed samples the 3-sigma row fails in 43 % of runs at a
       true sigma of 3.8 mV and in 18 % at 3.5 mV, and a 10-sample search is
       consistent with a true sigma of 6.6 mV.
     - medium
     - The preamplifier of finding 2 with a gain of 5 or more. The target is
       a sigma of 3.0 mV or less and a mean within 1 mV, and both offset rows
       are scored on the 40 fixed seeds for every candidate that reaches the
       transient stage.
     - ``benches/offset.sp`` with 40 samples at tt gave a sigma of 2.21 mV
       and a mean of 0.62 mV on the schematic (``signoff sim
       signoff/modulator.toml offset --schematic --samples 40``), and
       3.54 mV and 0.68 mV after extraction in the sign-off run,
       whose 3-sigma row reached 11.29 mV. ``tests/test_scoring.py`` scores
       as infeasible recorded offsets whose first 10 give a sigma under 4 mV
       but whose 40 fail the 3-sigma row. ``tests/test_comparator.py`` holds
       the preamplifier gain at 5 or more at every corner and crossing, and
       its test run gave 6.01 at the least (ff, 85 C, 1.14 V).
   * - 8
     - Unbalanced-pair fault crashes instead of failing
     - A quarter-width input device needs four times the current density,
       which moves its gate voltage by about 0.2 V. A trim search over a
       window of tens of millivolts finds no trip point, and sign-off counts
       the crashed run as no catch.
     - medium
     - The trim search spans the supply and prints a clipped offset instead
       of failing.
     - ``benches/offset.sp`` bisects a 60 mV window around VTH and
       prints an offset beyond it as plus or minus 30 mV, which fails the
       3-sigma row. The unbalanced-pair ``[[fault]]`` is not built yet, and
       its run in CI comes with the input-pair fault of step 7.
   * - 9
     - Scoring cannot run the detector
     - Every detector row is a stretch row, so no row is binding,
       ``single_pulse_silent`` has a zero limit that the margin divides by,
       and the 0/1 flags give the search no slope. Scoring would either raise
       or call a detector that never fires feasible.
     - medium
     - ``block.toml`` names the search rows and gives a scale for each zero
       limit. The detector benches print continuous margins beside the
       flags.
     - ``tests/test_scoring.py`` scores a detector block from recorded
       figures, with the flags in both orders, a value exactly at the zero
       limit and one just past it, and requires a block with no search row
       or with a zero limit and no scale to fail with a clear message.
   * - 10
     - Parallel search repeats trials and loses them on a kill
     - Eight workers seeded alike propose the same start-up sizings, and ten
       start-up slots hold about two distinct ones. A killed worker leaves
       its trial running in the journal, the report never names it, and a
       resume replays the start-up sequence.
     - medium
     - A sampler seed per worker from the study seed and the worker number,
       constant_liar with more than one worker, stale running trials marked
       failed and queued again, and a budget counted in finished trials.
     - ``tests/test_search.py`` runs an analytic objective with two
       workers. It requires no repeated parameters in the first ten trials,
       and after a worker is killed and the study resumed, no running trial
       and a total equal to the budget.
   * - 11
     - Mirror lengths beyond the model's range
     - The plan asked for mirrors of 10 um or longer, but the kit's lv model
       is fitted for L from 0.13 to 10 um. The output resistance that
       findings 1 and 5 rely on would be extrapolated.
     - medium
     - L at most 10 um. Longer devices are series stacks, drawn alike in the
       schematic and the layout.
     - ``tests/test_lengths.py`` holds every MOS L in
       ``blocks/modulator/sizing.toml`` and in ``cells/*.spice`` to 10 um or
       less, with a case just past the limit and a garbled file that must
       fail.
   * - 12
     - Latch load depends on the held decision
     - Found while the modulator was first simulated, not by the review of
       the plan. The NAND SR latch loads the two StrongARM outputs unequally
       while it holds FIRE low, so the latch needs about 12 mV of
       preamplifier output to fire. In ``benches/spike_rate.sp`` at tt and
       150 mV on the schematic, the comparator fired 1.9 mV above VTH and
       the rate was 2.7 % low. The run is recorded in commit ee32f01, from
       a draft of the bench before it was committed, and cannot be rerun
       because the comparator now has its output inverters.
     - high
     - Two equal inverters on each latch output inside the comparator, so
       that the latch sees the same load whatever the SR latch holds. The
       same run then fired 0.07 mV above VTH with a rate error of +0.04 %,
       recorded in the same commit.
     - ``spike_rate.threshold_shift_mv`` held by a ``[[goal]]`` on the whole
       modulator, with 0.38 mV worst (tt, 150 mV) in the sign-off run.
   * - 13
     - OTA mismatch swamps the signal at 30 mV
     - Found by a later reading of the plan and confirmed on the schematic,
       and raised again as case 1 of the second review's cases. Mismatch of
       the OTA's tails and mirrors left a zero-input output current whose
       sigma over 40 samples at tt was 1.33 nA at VRST and at VTH, against
       3.7 nA of signal at 30 mV. With a Gm0 of 123 nS that is 10.9 mV at the
       input, and mean plus and minus 3 sigma reached about 33 mV against the
       1 mV of the specification's ``ota_input_offset`` row. Every row still
       passed, because no figure of the OTA was simulated with mismatch.
     - high
     - Dynamic element matching of the tails, the PMOS mirrors and the NMOS
       fold, clocked by a divider in the block, with the input pair sized by
       area (128 um by 10 um) for its share. The rate budget counts the OTA
       offset as one term equal to the row.
     - ``benches/ota_offset.sp`` over 40 samples at tt, ss and ff in every
       sign-off run (row ``ota_input_offset``). Run "offset before" gave a
       sigma of 10.9, 10.3 and 10.7 mV at tt, ss and ff on the OTA without
       rotation, and the OTA page lists the figures after it.
   * - 14
     - The 150-period floor of Cmem is missed hot with bcs passives
     - Found by a later reading of the plan, which sizes Cmem at ff as the
       corner of highest Gm. The degeneration resistor sets most of Gm, and
       rhigh falls by about 0.23 % per kelvin, so Gm is highest hot with bcs
       passives. At 150 mV on the schematic, one firing took 160 clock
       periods at ff (Gm 148.8 nS, rate error -2.21 %), 147 at ss, 1.14 V,
       85 C with bcs passives (162.6 nS, -2.58 %) and 144 at ff, 1.14 V,
       85 C with bcs passives (166.6 nS, -2.57 %).
     - low
     - None, because the worst error stays inside the plan's -3.4 % at
       150 mV and the specification's 5 %. At 30 mV the ss crossing gave
       -0.33 %. The threshold shift (0.19 and 0.37 mV) and the reset
       residual (0.11 and 0.17 mV) at the two crossings stay within their
       goals.
     - One firing period of ``benches/spike_rate.sp`` at commit 576fb26 for
       each point, with ``kokif.pdk.header`` of the crossing in place of the
       bench's ``.param vdd=1.2`` line and the committed cells, run by
       ``kokif.ngspice.run`` as in ``tests/test_logic.py``. The crossings
       after extraction come in step 8.
   * - 15
     - The detector's clocked comparator can miss the burst
     - Found by a later reading of the plan and not simulated, because the
       detector is not built. Both detector rows are judged by the low-pass
       filter's peak, but a clocked comparator sees the filter only at its
       sampling edges. Where the peak lasts less than a clock period, the
       burst can fall between edges and be missed, and a single pulse can
       fall on an edge and be flagged.
     - medium
     - The detector's description states the comparator's clock. Its
       benches and the search sweep the burst's arrival over one clock
       period and hold ``burst_flagged`` and ``single_pulse_silent`` at the
       worst phase, unless the detector uses a continuous-time comparator
       that sets a latch.
     - The detector benches of step 13. Until then the rule stands in the
       reason of ``stretch:detector:burst_flagged`` in ``signoff/pending``.
   * - 16
     - A chopper across the degeneration resistor makes Gm depend on the
       chop rate
     - Raised by the second review (finding 12). Reversing the input every
       chop period flips about 115 mV across RDEG at 150 mV, and its 40
       segments hold about 0.38 pF of body capacitance. Each reversal moves
       about 22 fC through the pair, and the 25 nA mirror nodes lag each swap
       by 0.2 to 0.5 us, so the rate would move with the chop frequency. The
       same effect, smaller, was measured on this design: with the tails
       exchanged straight between S1 and S2, the tail drains carried charge
       across RDEG at every exchange, and the Gm seen with the rotation
       running was 3.9 % above the DC Gm at tt (run "clocked").
     - high
     - No signal reversal. The rotation moves nodes only by mismatch-sized
       steps, and the tails are exchanged below a pair of cascodes, so the
       switched tail drains see two nodes within a few millivolts of each
       other rather than S1 and S2.
     - ``benches/ota_offset_clocked.sp`` (run "clocked") gives the Gm with
       the rotation running beside the DC Gm of ``ota_dc``, and
       ``spike_rate`` and ``ota_dc`` run with the divider in the block at
       every corner in the sign-off run.
   * - 17
     - The NMOS fold and the output devices sit outside the choppers
     - Raised by the second review (finding 13). With the inputs swapped and
       the PMOS copies exchanged, the fold's ratio error keeps its sign in
       both phases. The fold held about 20 % of the variance, about 4.8 mV
       of sigma, so mean plus 3 sigma would be about 14 mV against the 1 mV
       row. The 95 pA zero-current goal alone allowed 0.8 mV of mean offset.
     - high
     - The fold is exchanged as well, so every source and mirror that carries
       signal to VMEM is rotated. The zero-input current's goal is tightened
       to 25 pA, about 0.24 mV at ss, as its share of the row.
     - Row ``ota_input_offset`` in every sign-off run, and the
       ``zero_input_current`` row and its ``[[goal]]`` at 25 pA.
   * - 18
     - VRST and VTH had no stated source impedance, RSTN no power-up hold
     - Raised after sign-off: a resistive divider as source shortens intervals
     - medium
     - The modulator's Ports table states both
     - Not covered by any bench

Later changes
-------------

When you change the architecture, the change goes through the same review
before design work on it starts. Its findings are added to this table with
their failing case, fix and covering test.
