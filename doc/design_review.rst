Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it (headroom, range, stability and start-up at
the worst corner, the logic's sequences, the budgets and the CPU time of the longest run) and reported only
faults that they could show. A second review of the plan added DR-12 and DR-13, and a review of the first
lane, with the landed netlists, benches and measurement code in hand, added DR-14 to DR-18. DR-19 came
from the crossed corners, with the findings of a review of its fix. The table keeps
each finding, the fix taken and what covers it now. "Not yet covered" means that the part it guards is not
built, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The rotator code handed to the transistor lane came from cases at ±300 ppm, where the code never
       settles, so each transistor run sampled at a random phase.
     - fatal
     - A hand-off at 0 ppm that starts as the transistor lane starts. Until the model exists, the lane
       bench derives the code from the channel's pulse response and the rotator's phase table at its
       own corner, and prints its own edge-vote balance.
     - Rows ``prbs_typical`` and ``prbs``, the printed ``vote_balance_*``. The model's hand-off is not yet
       covered (model not built).
   * - DR-2
     - The eye budget spent the same corner of the eye twice; at the old 150 mV, 300 ps target a
       36 mV offset left a negative vertical margin.
     - fatal
     - Budgets on the joint contour. Targets at ss of 200 mV and 0.7 UI at the sampler inputs, 20 mV
       3σ offset, 0.6 ns resolve.
     - Rows ``eye_*``, ``sampler_offset``, ``sampler_resolve``. ``model_errors`` is not yet covered.
   * - DR-3
     - A constant-gm starve current lets the delay line spread 3× over temperature, so the single
       detector flop locks at 2 T at the cold slow end.
     - fatal
     - Starve current from vdd/R, a second detector on tap 5 for direction, successive approximation,
       and every clock and eye row at both temperature ends.
     - Row ``clock_spacing`` at six conditions (its ``code`` is printed).
   * - DR-4
     - Four to six words of loop delay double the CDR tracking error.
     - serious
     - Votes at 250 MHz, vote and accumulator into one register, mux select prepared a word ahead, a
       frequency accumulator.
     - Not yet covered (logic and model not built).
   * - DR-5
     - A sampler that just meets a 1 ns resolve row can be reset by a 0.9 ns clock high phase.
     - serious
     - 0.6 ns resolve target at ss, tap duty 50 ± 2 %, resolve bench clocked through a tap buffer.
     - Row ``sampler_resolve``; tap duty printed by the ``delayline`` bench.
   * - DR-6
     - Calibration error lands on the t8 to t1 spacing.
     - serious
     - Symmetric phase detector, 8-bit code, dead band in the background loop.
     - Row ``clock_spacing``, which includes the wrap spacing at the code the transistor detector chose.
   * - DR-7
     - Mode choice and calibration time fail under ±300 ppm.
     - serious
     - Frequency path keeps rotating during the scan, locked words between points, 10 µs calibration
       time-out.
     - Not yet covered (logic and model not built).
   * - DR-8
     - Supply ripple alone nearly fills the 70 ps edge row.
     - serious
     - Starve current from vdd/R and a differential squarer in the rotator.
     - Row ``supply_ripple_edges`` and its stretch row.
   * - DR-9
     - The CTLE boost rows would stand on a schematic.
     - serious
     - Draw the CTLE and its route after the rotator.
     - Not yet covered (no layout yet); the rows stand on the schematic with ``cw_`` loads.
   * - DR-10
     - 2 × 300 simulated bits leave too few compared bits for ``prbs_bits``.
     - minor
     - Simulate at least 2 × 330 bits.
     - Row ``prbs_bits``.
   * - DR-11
     - The lane bench repeats block runs and the model, so CI time needs a budget.
     - minor
     - Budget of about 25 CPU-minutes a corner, tightened by DR-17.
     - The CPU table in the README.
   * - DR-12
     - The demux launched d0..d15 on the rising edge of clk250, the same edge on which the logic
       captures them after its clock tree, and no row measured the timing.
     - serious
     - Launch on the falling edge of clk250. The ``demux`` bench measures the launch delay from that edge
       at each corner (0.076 to 0.148 ns over tt, ss and ff on the schematic, in the CI run quoted in the README), and the flow takes those figures as its input
       delays with a propagated clock.
     - Rows ``demux_launch_margin``, ``demux_internal_margin``, ``demux_window`` and ``demux_errors``.
       The flow's input delays are not yet covered (flow not built).
   * - DR-13
     - Spacing error was judged without mismatch, its main source. Calibration corrects only the sum of
       the eight stage delays.
     - serious
     - Calibrate and measure the delay line and tap buffers over fixed mismatch seeds, each with its own
       transistor detector, and report the worst of |mean − 250 ps| + 3σ per spacing as
       ``spacing_error_ps``. The model must take the same spread.
     - Row ``clock_spacing`` (the second delay-line design meets it with mismatch, see DR-16 for how the
       figure is now taken). The model's spread is not yet covered (model not built).
   * - DR-14
     - The lane's bit check took the lowest error share over any overlap of 32 bits or more. PRBS7
       repeats every 127 bits, so 360 bits sent and ``sent[80:360]`` received with bit 10 flipped
       aligned at lag −47 with 0 errors over 233 bits.
     - serious
     - ``model/prbs.py`` ``check`` compares every received bit at the one lag where the whole record
       lies inside the sent bits, and the lane bench fails unless the count compared equals the count
       received. The review's case now gives lag 80, one error and 280 bits.
     - Rows ``prbs_typical``, ``prbs`` and ``prbs_bits``; ``tests/test_prbs.py`` with errors in the
       first and last bits; ``tests/slips/prbs_best_overlap.patch``, which brings the old alignment
       back and fails that test.
   * - DR-15
     - The delay line's reference is VGS/R of an NMOS with a PMOS sense load, not vdd/R as planned
       (vdd/R left ss at −40 °C outside the code range). The sense load's current follows vdd
       (+1.65 % per 100 mV) and the bias nodes follow 20 MHz ripple through their capacitance, so the
       line moves −1.8 % per % of vdd and ``supply_ripple_edges`` misses.
     - serious
     - The change of architecture is kept, because range and spacing hold at six conditions. The
       netlist comments now say that the reference follows vdd. The ripple fix is a regulated rail
       for the clock path, once the rest of the lane is built.
     - Row ``supply_ripple_edges`` at six conditions, now at rotator code 0 and at the mid-octant
       code 6 (worst of both), listed in ``signoff/pending`` with its best figure.
   * - DR-16
     - Clock spacing was judged on stand-ins. The mismatch seeds ran with gate loads and a pulse
       source in place of the rotator, and the figure was max(nominal, spread), so the real-load
       offset (17 ps on the wrap at ss 125 °C) never added to 3σ.
     - serious
     - Every sample, the nominal one and six seeds, is driven by the rotator with its bias. It
       calibrates with its own detectors in one stepped run (gate stand-ins on the taps during the
       search) and is then measured from that run's end state with the eight samplers and the demux on
       the taps, with a check that both runs give the same eight-stage delay. Each spacing is judged as
       max(|nominal − 250 ps|, |mean − 250 ps|) + 3σ. With the clock stand-in in place of the rotator
       the wrap's σ read 1.3 ps against 4.7 ps (tt −40 °C), so the seeds keep the rotator. The lane
       bench prints its own eight spacings from its PRBS runs.
     - Row ``clock_spacing``; ``spacing_*`` figures of the ``lane`` bench; ``tests/test_spacing.py``
       and ``tests/slips/spread_error_sum.patch``.
   * - DR-17
     - CI had no room left: 24.5 to 29.4 minutes on 8 cores before the model, the logic, the flow and
       two extractions, and a loaded clean-clone run took 74.8 minutes and 442 CPU-minutes, with the
       lane bench past its limit at ff. The delay-line bench was the critical path.
     - serious
     - KLU for every bench, calibration in one stepped run, the delay-line samples and the lane's block
       runs as parallel processes, and cuts of steps and windows, each with its measured cost beside it.
       Then a delay-line search on the line's own delay reads ahead of the bracket, the seeds'
       measurements started from the cells' state, the lane's pulse decks without the demux and its
       power by block from the long PRBS run, and stand-ins and shorter runs in the sampler, offset,
       demux and eye benches. The clean-clone run of 14a8a40 still took 31.6 minutes and 203
       CPU-minutes: the benches' side-by-side decks held 12 to 20 simulations on 8 cores, and sixteen
       copies of one deck on 8 cores take 1.4 times the CPU of eight. So every ngspice run now takes
       one of the machine's slots, one run a core, queued in order with the lane's and the demux's runs
       first, and signoff starts 16 bench runs at once (``-j 16``) to keep the slots full; the die
       phases are the same trapezoids written as functions of time, which set no breakpoints (a fifth
       fewer Newton iterations, and a delay read at 20 ps nearer the 5 ps one); the delay-line
       measurement runs at 20 ps (figure moved by −2.5 to +0.6 ps). ``doc/notes/ci-budget.md`` has
       each step with its run. Not met on every run: four clean-clone CI runs with the same
       simulations and figures took 17.0 and 127.5 (4673d28), 21.6 and 162.2 (06b1a01), 18.5 and
       137.6 (2f4cd92) and 25.0 and 186.5 (53308d4) minutes and CPU-minutes; the same decks took up to
       half as much CPU again on the busier runs. The lane bench took 9.2 to 13.0 minutes a corner in
       the last, within half of its 40-minute limit. Listed in ``signoff/pending`` (``ci_budget``).
     - The CPU table in the README, from the clean-clone CI run.
   * - DR-18
     - Start-up was checked nowhere, since every bench starts from an operating point, and the lane
       never ran at ss −40 °C or ff 125 °C.
     - serious
     - The ``startup`` bench ramps the supply from 0 V in 10 ns and in 1 µs at six conditions. It
       found the delay line's reference loop oscillating at ff −40 °C (62.5 MHz, 7 % peak to peak);
       four times the compensation fixed it. The blocks' shortest benches and the lane ran at crossed
       corners outside CI (``doc/crossed-corners.md``): they found DR-19, and at ff with high resistors
       and capacitors and 125 °C the delayline bench stops on one seed that the line cannot slow to
       2 ns near the nominal's code (listed in ``signoff/pending``).
     - Rows ``startup_bias``, ``startup_reference`` and ``startup_settle``; ``make crossed`` and
       ``make lane-crossed``.
   * - DR-19
     - Found at the crossed corners, outside CI: at ss with low resistors and capacitors and 125 °C
       the fine detector read long ten codes past the delay at which the line crosses 2 ns, and the
       nominal's wrap spacing read 266.9 ps; in CI the wrap read 266.0 ps at ss 125 °C and the
       clock-spacing figure 29.71 ps against 30. The detectors' capture flops took a near tie as long
       until t9 led t1 by 24 to 28 ps at ss 125 °C (8 to 12 ps at tt −40 °C).
     - serious
     - Two more small inverters in the capture chain: the flops now decide within 4 ps of the crossing
       at tt, ss and ff, −40 and 125 °C, and the figure at ss 125 °C read 16.88 ps in the CI run of
       14a8a40 (13.68 ps in that of 4673d28)
       (``doc/notes/delayline-detector-capture.md``). A review of the change found the flop's
       long-gate keeper, not the arbiter, behind the late decision (setup near a tie about 100 ps at
       ss 125 °C) and proposed a keeper of normal speed; not done yet. It also found that the later
       capture moves pd_coarse's threshold to about T plus twice the capture delay and pd_fine's
       lower limit to about 1.2 ns, which the logic's calibration must take, and that the near-tie
       decision has not been checked over mismatch seeds in 1 ps steps.
     - Row ``clock_spacing`` at every corner; the crossed-corner table. Still open from the review:
       the keeper, the two limits in the logic's calibration, and the seeded near-tie check.
   * - Minor
     - Seven measurement slips passed every test: words read on the falling clk250 edge, the spacing
       figure as max(offset, 3σ) or with ddof=0, the ``abs`` dropped from the demux's launch glitch,
       ngspice measures read doubled, the delay line's code range reversed, the rotator sweep's
       windows shifted, and the demux's tap delays taken from the wrong edge or period.
     - minor
     - A test with a known answer for each, and each slip kept as a patch in ``tests/slips/`` that
       ``tests/test_slips.py`` applies to a copy, where the named test file must fail while it passes
       unpatched.
     - ``tests/test_slips.py`` in every CI run.
   * - Minor
     - Energy left out the die phases' drive of the rotator, clk_rot had no wire load in the lane,
       and the ripple bench ran at rotator code 0 only, where nothing is interpolated.
     - minor
     - The lane bench measures the phase drive into the lane and counts it, and the datasheet states
       what energy leaves out; ``cw_clk_rot`` in the lane top; the ripple bench runs code 0 and the
       mid-octant code 6 and takes the worse.
     - Rows ``energy`` and ``supply_ripple_edges``; ``tests/test_lane.py`` checks the phase-drive
       measure on known capacitors.
