Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it (headroom, range, stability and start-up at
the worst corner, the logic's sequences, the budgets and the CPU time of the longest run) and reported only
faults that they could show. A second review of the plan added DR-12 and DR-13, and a review of the first
lane, with the landed netlists, benches and measurement code in hand, added DR-14 to DR-18. The table keeps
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
