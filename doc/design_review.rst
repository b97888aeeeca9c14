Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it (headroom, range, stability and start-up at
the worst corner, the logic's sequences, the budgets and the CPU time of the longest run) and reported only
faults that they could show. A second review of the plan added DR-12 and DR-13, and a review of the first
lane, with the landed netlists, benches and measurement code in hand, added DR-14 to DR-18. DR-19 came
from the crossed corners, with the findings of a review of its fix, and a review of the corners landing
added DR-20 to DR-28. A review of the logic landing, with the logic, its bench, the model's core and the
repaired delay line in hand, added DR-29 to DR-34. The table keeps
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
     - A hand-off at 0 ppm that starts as the transistor lane starts. The lane bench measures the blocks
       at its own corner, runs the real logic on the model from reset release to READY for each channel
       (``benches/training.py``), and holds the most frequent rotator code in READY, the delay-line code
       and the mode that the logic chose. It prints its own edge-vote balance.
     - Rows ``prbs_typical``, ``prbs``, ``model_height_agreement``, ``model_width_agreement`` and
       ``crossing_gap``, the printed ``vote_balance_*``.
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
     - The ``logic`` bench measures from the model's sampling instants to the first clk_rot edge on the
       new controls (14.4 ns from the newest edge sample, against 16 ns) and holds the peak tracking
       error of every tracking case within 80 ps over 2400 words of READY (row ``logic_bench``, L-1
       below). Timing at the slow corner is not yet covered (flow not built).
   * - DR-5
     - A sampler that just meets a 1 ns resolve row can be reset by a 0.9 ns clock high phase.
     - serious
     - 0.6 ns resolve target at ss, resolve bench clocked through a tap buffer. The plan's tap duty of
       50 ± 2 % became a window of 23 to 67 % from what the clocked cells need (DR-26).
     - Row ``sampler_resolve``; the duty rows of DR-26.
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
     - The ``logic`` bench's bring-up cases at +300 and −300 ppm with 0.3 UIpp of sinusoidal jitter at
       1 MHz, on the model's core with typical figures (row ``logic_bench``). The same at every
       corner's figures is not yet covered (model bench not built).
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
       figure is now taken). The model's core draws each tap's time from the delayline bench's
       spacing sigmas, typed in from a tt run; the same at every corner is not yet covered.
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
     - Row ``clock_spacing`` at every corner; the crossed-corner table. The two limits are taken by the
       logic's calibration (DR-20). Still open from the review: the keeper and the seeded near-tie
       check.
   * - DR-20
     - The plan's calibration took pd_coarse to read long whenever the eight stages exceed one period.
       As built it reads long only from about T plus twice the capture delay (T + 107 to 139 ps at tt
       27 °C in the model's detector, 170 to 270 ps of capture delay at the corners). At ss −40 °C
       code 128 gives about 2.21 ns, pd_coarse reads short, and the planned search ends at code 127
       with 276 ps spacings and no cal_fail.
     - fatal
     - ``dl_cal`` searches by successive approximation on pd_fine alone from code 128, with a
       majority of 16 samples a step. At the result pd_coarse must read short (a guard), and a
       bracket check must read long at the code and short one or two codes above it, each on at least
       12 of 16 samples, else cal_fail with its code (``doc/notes/logic-calibration-bracket.md``).
     - The ``logic`` bench's calibration cases on the delayline bench's delay curves at six conditions
       and at the crossed fast corner, and on stuck and out-of-range detectors (row ``logic_bench``).
       Row ``dl_code_gap`` holds the logic's code within one code of the transistor detectors' flip
       (missed at ss 125 °C, listed), and ``delayline_coarse_short`` the guard at the logic's code
       (H-1 below).
   * - DR-21
     - The logic runs on clk250, which comes from tap 8 of the line that it calibrates, and some codes
       stopped the line: at ff, 1.89 V, high resistors and capacitors and 125 °C one mismatch seed
       passed no edge to t9 at code 38, and at ss 125 °C code 0 let the pulse narrow stage by stage
       until it died before t8. A dead line reads pd_fine long and pd_coarse short, so a search could
       settle on the cliff, and a stopped clk250 stops every time-out.
     - fatal
     - In the logic, a t9_div toggle flag marks the line alive, the search never goes below
       the lowest code at which t9 toggled, and a watchdog counted on the die phase ph0 divided down
       forces code 128, the middle of the live range, when clk250 stops; it re-arms when its
       acknowledge falls (L-2 below).
       In the line, each starved inverter has a sense inverter and finish devices that take its
       output to the rail once past the sense threshold, and t9 divided by 16 gives t9_div.
     - The logic's part: the ``logic`` bench's cases with a dead region below a cliff and with a line
       that stops (the watchdog must fire), and the directed watchdog testbench of L-2. The line's
       part: rows ``delayline_dead_codes_fast`` and ``delayline_dead_codes_slow`` (at ff −40 °C and ss
       125 °C both starve currents rise at every code, and code 0, the least, passes edges), ``delayline_code_zero_live`` (every sample held at code 0 at
       every condition) and ``delayline_divider``. At the crossed fast corner the repaired line
       passed edges at every code at both temperatures, and every crossed condition passed every
       sample at code 0 but one (``doc/crossed-corners.md``). Still open: at ss −40 °C, locked and
       with high resistors and capacitors, mismatch seed 105 passes no edge to t9 at code 0, because the line at its slowest
       needs its input high for about 800 ps and that seed's clk_rot is high for about 40 % of the
       period; three attempts on the stage are recorded in ``doc/notes/delayline-dead-codes.md``,
       and the row is listed in ``signoff/pending``.
   * - DR-22
     - A carry of the DAC's upper bits threw the line short: at tt −40 °C, seed 104, code 96 to 95
       the eight-stage delay dipped to 1967 ps and settled near 2003 ps only after about 25 ns, and
       the same seed settled about 11 ps slower at 96 than at 95, a step the wrong way. An off
       weight's source node sat at vss and pulled the starve bias when it turned on.
     - serious
     - A DAC that steers an off weight into a dummy load, with the upper bits as a thermometer of equal
       segments made of unit devices, so that mismatch cannot reverse a carry.
     - Rows ``delayline_step_transient`` (at most 15 ps), ``delayline_step_max`` (at most 8 ps) and
       ``delayline_step_min`` (at least 0) at every condition, from each sample's holds at the logic's
       code: one code up, back and one code down. The carries of the upper bits away from the
       logic's codes are stepped only by ``make delayline-sweep``, on the nominal line. On the logic's
       codes ``delayline_step_max`` read 9.23 ps at ff −40 °C, where one code moves the line 6.6 to
       7.3 ps and a carry of 15 units in w=1 l=2 µm sources stepped 37 % long with mismatch. The unit
       sources are now w=0.5 l=8 µm, a third of the spread, and the row reads 7.81 ps there (run
       f2-ff-40, schematic).
   * - DR-23
     - The CDR's tracking budget of ±46 ps was the noise-free figure; with two words of loop delay, the
       select-only word at each octant end and the board trace's crossing spread at ss 125 °C a loop
       model gave 76 to 79 ps.
     - serious
     - The budget is ±80 ps. The logic bench prints the peak tracking error over its READY words
       (``track_error_ps``), and the model bench will hold it with a project row.
     - The ``logic`` bench's ``track_error_ps`` on the model's core with typical figures, 78.3 ps worst
       over 21 cases of 2400 READY words (``signoff sim`` of the bench at tt, run lf2-5).
       The project row and ``model_errors`` at every corner are not yet covered (model bench not
       built).
   * - DR-24
     - An off-centre hand-off passed every row: the transistor lane's edge votes read −1.0 on the
       package route at every corner and −0.68 and −0.46 on the board trace at ss and ff, so the code
       sat 30 to 50 ps late of the crossings, while the agreement rows compare only the eye's size.
     - serious
     - Rows holding the logic's delay-line code within one code of the transistor detectors' choice
       and the transistor lane's median data crossing within 20 ps of the model's, each from the same
       sampler clock.
     - Rows ``dl_code_gap`` (delayline bench, six conditions) and ``crossing_gap`` (lane bench, three
       corners), on the logic's codes.
   * - DR-25
     - The model as planned could not fit CI on a 2-core machine: its block figures cost about 21
       CPU-minutes a corner, and cocotb awaiting every edge of 10\ :sup:`7` bits in twelve cases adds 13 to
       63 CPU-minutes.
     - serious
     - The model's core (``model/core.py``) steps every case in lock-step in one process, with one
       await a clk125 word and numpy over each word's samples. Icarus runs the logic bench, because
       it took 92 to 111 CPU-seconds against 146 to 155 for Verilator on the same 43 cases, most of
       Verilator's in compiling one C++ model per lane. The starve bias now settles with a time
       constant of 3.8 to 5.7 ns (``settle_tau_ns``, worst of seven samples, delayline runs dl2-1,
       dl2-2, dl2-3 and dl2-5, schematic) against 6 to 7.5 ns, so a
       hold is 5 ns for one code and 3 ns more for each doubling of the step
       (``doc/notes/delayline-bias-speed.md``). The repaired line has about twice the devices, and
       the delayline bench now walks each sample's codes and holds code 0, so the bench takes more
       CPU, not less (the CPU table in the README).
     - The CPU table in the README, from the clean-clone CI run.
   * - DR-26
     - The tap duty was blamed on the run's history in the pending list and the datasheet. The cause
       is mismatch drawn in netlist order: one grounded dummy device ahead of the rotator moved seed
       104's t1 duty from 54.6 to 46.2 % at tt −40 °C, and the squarer's two edges take different
       paths, so its duty follows the seed.
     - moderate
     - The squarer is kept, and the limit is what the clocked cells need. The ``duty`` bench finds the
       least and greatest tap duty at 2 ns at which the sampler and the demux flops still work with
       100 ps of margin on each phase (22.4 to 67.9 % at ss −40 °C, the worst condition), and the
       rows hold every tap and clk_rot inside 23 to 67 %. The rotator bench prints clk_rot's duty over
       six seeds at code 0, and seeds are compared only within one netlist
       (``doc/notes/clock-duty-need.md``).
     - Rows ``clk_rot_duty_low``, ``clk_rot_duty_high``, ``tap_duty_low``, ``tap_duty_high``,
       ``duty_need_floor`` and ``duty_need_ceiling``.
   * - DR-27
     - The delayline bench's search fitted its first jump through a phantom read at code −1000 and
       0 ps, so the jump was not the documented 1/(160 + code) (ff 125 °C: 128 to 57, not 72), and at
       the crossed fast corner its second fit jumped from 88 to the dead code 38.
     - serious
     - The search fits only settled reads that saw t9 edges and caps a jump at 16 codes.
     - No transistor bench searches any more: the logic's dl_cal runs on the model of each sample's
       curve, and its floor keeps it above a dead region (DR-31). The search and its tests left with
       it (``doc/notes/delayline-short-holds.md``).
   * - DR-28
     - The planned regulated rail assumed that the line is as sensitive at the rail's voltage as at
       the supply's. The ripple on the edges is in phase with vdd and ranks with headroom (ss −40 °C
       136 ps, ff 125 °C 19 ps), so a rail near 1.5 V puts the line where it is more sensitive, and
       ss −40 °C has 17 codes of range left.
     - serious
     - Before the rail is chosen, the ripple and range benches run at the rail's voltage; the rail is
       budgeted for 26 dB of rejection at 20 MHz, about 100 pF, and a reference filtered near 1 MHz.
     - Not yet covered: the rail is not built, and ``supply_ripple_edges`` stays in
       ``signoff/pending`` with its best figure.
   * - DR-29
     - The sequencer calibrated two words after reset release, while the start-up bench puts the
       starve bias in its band 424 to 800 ns after the supply reaches 95 %. At tt 125 °C the first
       trial read long on a bias still 5 % low, bit 7 was kept and the bracket check failed.
     - serious
     - The sequencer holds RESET for 125 words (1 µs) after reset release, with dl_cal at its reset
       code, before the first DL_CAL. A restart by the host waits the usual two words.
     - The ``logic`` bench case ``cal_starve_ramp``, whose line is slow by 1/(1 − exp(−t/151 ns))
       after reset (0.5 % at 800 ns). On a copy of the RTL without the hold it ends in FAIL with
       calibration fail code 6 at word 188 (``doc/notes/logic-bias-hold.md``).
   * - DR-30
     - The model's delay line was the line from before its repair. The logic calibrated it to code 88,
       where the repaired line's detectors choose 95 and 98 at tt, a wrap 33 ps short.
     - serious
     - The lane and delayline benches measure the blocks at their own corner (``benches/blocks.py``,
       ``benches/line_curve.py``), the logic trains on those figures (``benches/training.py``), and the
       transistor benches hold its codes. The logic bench, at no corner, runs on typical figures typed
       in beside it from a named run, with a hash of ``circuits/`` that a test checks.
     - Row ``dl_code_gap`` at six conditions, ``clock_spacing`` on the logic's codes, and
       ``tests/test_delay_curves.py``, which fails when ``circuits/`` changes under the typed-in figures.
       ``dl_code_gap`` read 2 codes at ss 125 °C, where the curve's first fine hold, 44 codes from the
       coarse hold below it, was read before the bias had settled. A held code now bounds the
       detectors' offset by the margins its reads saw, and the hold passes ten edges; 0 or 1 code at
       six conditions (runs f1, schematic).
   * - DR-31
     - The bench's dead-line case could not fail. Its t9 was dead below the crossing, where a dead
       trial reads long as a live one does, so with the logic's t9 check removed it still passed.
     - serious
     - Two cases set from the curve's crossing C, t9 dead at 0 to C − 2 (must calibrate above the dead
       codes) and at 0 to C + 2 (must end in FAIL with the floor fail code), and every case with a
       dead region checks the floor it reports.
     - The ``logic`` bench cases ``cal_t9_dead_below_crossing`` and ``cal_t9_dead_past_crossing``. With
       the t9 check removed on a copy of the RTL both fail (``doc/notes/logic-dead-cliff-case.md``).
   * - DR-32
     - The bench's 80 ps tracking figure took the model's sampling phase, which carries the
       transmitter's random jitter, the neighbours' supply shift and the tap mismatch that the eye
       budget already counts, and it read 78.3 ps at typical.
     - serious
     - The model gives the CDR's own error for each data sample (the nominal tap instant against the
       centre of the bit received without random jitter), and the bench holds it at 80 ps as
       ``track_error_ps`` with the combined error beside it as ``phase_error_ps``.
     - Project row ``track_error`` on the ``model`` bench at tt, ss and ff, 10^7 bits a case: 82.2 ps
       at tt, 74.95 ps at ss and 76.2 ps at ff (runs B-model-tt, -ss and -ff, model), missed at tt
       and listed in ``signoff/pending`` with the loop-gain attempts
       (``doc/notes/model-tracking-loop-gain.md``).
   * - DR-33
     - The model's pd_fine read right at any delay, while the circuit's is right only for 8d between
       about T/2 + c and 3T/2 + c, and its pd_coarse threshold was T + 123 ps against T + 2c. At ff
       −40 °C a stuck pd_fine failed with another code on the model than on the circuit.
     - minor
     - The model's detectors follow the circuit's window, with the capture delay c among the delay
       line's figures (``doc/notes/model-detector-window.md``). The datasheet splits the delay line's
       power by part.
     - ``tests/test_model_clock.py``; the ff −40 °C code-0 case ends in fail code 3 as on the circuit.
   * - DR-34
     - The logic cannot close timing as built. A trial of the stock flow left −4.21 ns of setup slack
       at ss −40 °C 1.60 V on clk125, and hold missed at every corner because clk125 comes from a
       divider flop and arrives 4.8 to 5.3 ns after clk250.
     - serious
     - One clock tree (the 125 MHz logic on clk250 with an enable), the vote spread over the word's
       two clk250 cycles, the other paths retimed, within the loop delay that holds the tracking
       budget.
     - ``make timing-estimate`` (Yosys to sky130_fd_sc_hd, OpenROAD placement and repair, OpenSTA
       with ideal clocks and a 5 % derate) on commit 5619c6d: worst setup slack +0.139 ns and worst
       hold +0.011 ns, both at ss −40 °C 1.60 V, +0.339 ns setup at ss 100 °C 1.60 V and +1.481 ns at
       ff −40 °C 1.95 V, with the loop delay unchanged at 14.43 and 21.95 ns (logic bench, model,
       typical figures). The flow's rows are not yet covered (``signoff/pending``), and see T-1 to
       T-7 below.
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

Review of the logic
-------------------

The logic, its bench and the model's core were reviewed, once built, by a reviewer who had no part in
them and who ran directed Icarus testbenches and longer bench runs of its own. The findings and their
fixes are below; the notes under ``doc/notes/logic-*.md`` give each one's runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - The word vote was registered a period before the loop filter used it, so the newest edge sample
       reached the rotator controls 20 ns after it was taken and the oldest about 28 ns, against two
       words in the plan. The peak tracking error reached 86.2 ps over 2400 READY words against 80 ps,
       and the bench's loop check used the implementation's own rule, so it could not fail.
     - serious
     - Both words' votes are taken on the pair edge and compared through two sorting networks in the
       next period, with the filter and map choosing among prepared next states, so the controls move
       one clk125 cycle after the pair.
     - The bench's loop check from the model's sampling instants (14.4 ns from the newest sample,
       against 16 ns), and 80 ps of tracking error judged in 21 cases over 2400 READY words (78.3 ps).
       Not yet covered: timing at the slow corner. A pre-layout estimate outside the flow gave
       −0.66 ns of slack at ss 100 °C and 1.60 V (+0.01 ns for the registered vote), and the flow
       decides.
   * - L-2
     - When the next search trial after a watchdog event was also dead, the watchdog never re-armed
       and the lane stopped for good (472 of 2400 directed runs hung).
     - serious
     - The watchdog re-arms, with its count cleared, when its acknowledge falls.
     - A directed testbench over four lines, four death lags and eight reset phases (128 runs, none
       hung; the old watchdog hangs there), and the bench case ``cal_t8_dead_below_100``.
   * - L-3
     - A retry after a calibration fail failed again in its first word, and a one-word start = 0
       skipped DL_CAL, because stale done and fail flags survived the restart.
     - serious
     - dl_cal clears done and fail whenever its run signal is low, and RESET holds it low for at least
       two words.
     - Bench cases ``retry_after_cal_fail_1``, ``retry_after_cal_fail_20`` and
       ``restart_from_ready_1``.
   * - L-4
     - At one seed offset the package route came up in long mode, and over 48 package bring-ups the
       long mode's score reached 4 steps above the short mode's.
     - moderate
     - Visits of one offset at least 42 words apart, an offset passed after two unclean visits, and a
       short-mode bonus of 4.
     - ``make logic-seeds`` (outside CI): 32 offsets, 192 bring-ups, no wrong mode. The failing offset
       is a bench case (``ppm_plus300_package_seed46``).
   * - L-5
     - The background trim alternated between R and R + 1 every 66 words during data, a DAC step
       each time.
     - minor
     - The calibrated pair is a dead band: the code steps down when it reads short and tries the code
       above once every 32 windows.
     - Every READY case counts trim moves (none); the case ``trim_drift`` follows a drifting curve.
   * - L-6
     - At SCAN_MAX = 13 with the dither centre at −3 the walk target of 16 wrapped to −16.
     - minor
     - A 6-bit offset target and step count.
     - A directed testbench at SCAN_MAX = 13.
   * - L-7
     - The bench had no case for loss of PRBS lock, loopback and inject, no eye from modes that lock,
       or the other clk125 pairing, and the design note said READY followed at once.
     - minor
     - Those cases, and the sentence mended.
     - The four cases in the ``logic`` bench.

Review of the delay line's repair
---------------------------------

A repair of the delay line for DR-21, DR-22 and the bias settling was proposed from a prototype and
reviewed before it was built, by a reviewer who had no part in it, with scratch decks of the line
alone and one ripple run (schematic). The prototype steered the DAC's off weights into a dummy diode,
made the upper four bits fifteen equal segments of unit devices, tripled the bias current with a
smaller filter resistance, and added a divide-by-16 of t9 for the logic's line-alive flag.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DL-1
     - The prototype did not fix DR-21. At ff with high resistors and capacitors and 125 °C the
       nominal sample passed no edge to t9 at codes 0 to 30, and the high phase shrank at each stage
       (932 ps at t1 to 241 ps at t9 at code 38). The stages were unchanged, so the cliff moved up with
       the larger current.
     - fatal
     - A sense inverter and finish devices on each starved output, so that every edge starts from
       the rail (``doc/notes/delayline-dead-codes.md``).
     - Rows ``delayline_dead_codes_fast``, ``delayline_dead_codes_slow`` and ``delayline_code_zero_live``
       (DR-21 above, with its open case at ss −40 °C).
   * - DL-2
     - The code range was short at both ends: at ss 125 °C code 255 gave 1976.5 ps with seeds locking
       up to 246, and at ff −40 °C code 0 gave 2199 ps with one seed needing about code 12.
     - serious
     - A range that covers the seeds at both ends with codes to spare.
     - The delayline bench's ``code_min`` and ``code_max`` over its seven samples at every
       condition, in the datasheet's delay-line section.
   * - DL-3
     - The proposal's figures came from an earlier netlist than the one proposed, and one run had
       ended with no message.
     - serious
     - Every figure from the netlist that is built.
     - The delayline bench's runs of the built line.
   * - DL-4
     - Skew between the code bits glitches the line: at tt −40 °C, code 127 to 128, the MSB 200 ps
       late gave +23.8 ps of tap error, past 15 ps (the present line with the MSB early gives
       −81.8 ps).
     - moderate
     - The largest skew that holds the error within 15 ps goes to the flow as an output constraint
       on dl_code. No retiming latch on the line's own clock, since the watchdog's force must reach a
       stopped line.
     - The largest skew is 150 ps (``doc/notes/delayline-carry-glitch.md``), written into the
       flow's pending line; not yet covered, since the flow is not built.
   * - DL-5
     - The divider's toggles had about two gate delays of race margin and missed rises on 81 ps runts.
     - moderate
     - The master of each toggle takes q through one more inverter, so its input moves two gate
       delays after the slave opens (``doc/notes/delayline-t9-divider.md``).
     - Row ``delayline_divider``: every span between two changes of t9_div holds exactly eight rises
       of t9, over every run of the bench (each sample's calibration, walk and code 0, and the
       sweep), at every condition.
   * - DL-6
     - The line took 3.44 mW against 2 mW in the plan's budget.
     - moderate
     - Accepted if DL-1 needs it, with the lane's energy row deciding.
     - Row ``energy``: 6.808 pJ/bit at tt on the repaired line against 5.979 before, within the
       specification's 15 and the stretch 10 (lane bench, ``signoff sim signoff/lane.toml lane
       --corner tt``, run lead-lane2, and the clean-clone CI run of 3640e17, schematic). The delayline bench's
       power at tt −40 °C is 3.76 mW for the nominal at its code (run lead-dl1, schematic).
   * - DL-7, DL-8
     - The dummy diode sat 0.12 to 0.24 V above the summing node at the slow conditions, and the bias
       filter's pole moved to about 0.2 ns, so its comment no longer held. No failing case.
     - minor
     - Comments mended.
     - None needed.
   * - DL-9
     - The ripple bench and the lane top could not take the new port.
     - minor
     - t9_div wired wherever the line is placed.
     - ``test_every_instance_of_the_line_has_its_ports``.
   * - DL-10
     - The ripple figure stayed missed: 123.9 ps at ss −40 °C against 135.6 ps today and 70 ps.
     - moderate
     - The regulated rail of DR-28.
     - Row ``supply_ripple_edges``, listed in ``signoff/pending``. On the built line it read 92.1 ps
       at tt −40 °C against 95.7 ps (``signoff sim signoff/lane.toml ripple --corner tt --at temp=-40``,
       run lead-chk1, schematic), and 126.2 ps at ss −40 °C, the worst condition, against 135.6 ps
       (clean-clone CI run of 9c97a50, schematic).

Found by the trained hand-off
-----------------------------

Holding the logic's codes on transistors showed one fault that the line's own search had hidden,
since a search that reads its own detectors never asks pd_coarse at a code the model chose.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H-1
     - Mismatch seed 102's pd_coarse reads long at its lock codes, from 19 ps below one period at ss
       −40 °C and from below one period at tt −40 °C, while the nominal's reads long only from about
       2110 ps. pd_coarse samples t5, whose high time mismatch moves a long way, and the logic's result
       check needs it short at the code, so on transistors that sample would end in cal_fail. The
       model's detector takes only a coarse threshold above one period, so the logic passes there.
     - serious
     - The capture flops' keepers had long gates and lagged the master node, so at the capture they
       put back the value held over the half period before, and the flop's setup took about 250 of the
       270 ps capture delay at ss −40 °C. The keepers now run at normal speed (their hold gates are off
       while the latch is open). Seed 102's threshold now lies 28.5 to 155.3 ps over one period.
     - Row ``delayline_coarse_short`` at six conditions (delayline bench, runs f1, schematic).

Review of the one-clock timing plan
-----------------------------------

The plan for DR-34 (every flop of the logic on clk250 with a word enable, the word vote spread over
the word's two clk250 cycles, the other late paths retimed) was reviewed before it was built by a
reviewer who had no part in it, with the requirements, the plan and the present RTL in hand. Its
figures come from its own small synthesis, placement and repair runs to the ss −40 °C 1.60 V library
with ideal clocks, a 5 % late derate and almost no wire RC, so they are optimistic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-1
     - The newer word's count and its comparison do not fit one 4 ns clk250 cycle at ss −40 °C
       1.60 V: the vote arrived at 5.38 ns against 3.61 ns. Registering the older word's count
       shortens nothing, since both sorts ran side by side, and an added clk250 stage gives 18.4 and
       26.0 ns of loop delay, which spends the tracking budget (DR-32).
     - fatal
     - No vote register. The older word's two halves are sorted in the cycle after it is taken, so
       only their merge is left for the pair's cycles, and the newer word's count, the comparison
       and the choice among prepared next states form one path of two clk250 cycles from the edge
       that takes the pair. The rotator controls load on the same edge as before.
     - ``make timing-estimate`` by path group (vote, word), and the logic bench's loop delay
       (``loop_newest_ns``, ``loop_oldest_ns``).
   * - T-2
     - From a registered vote, the choice of the rotator map's next state took 4.89 ns against
       3.59 ns over seven levels, so the "selection" was not a multiplexer.
     - serious
     - The map's, the filter's and the lock detector's next states for each of the three votes are
       prepared from registers, so the vote drives a choice of one level a bit.
     - ``make timing-estimate``, group vote.
   * - T-3
     - A rule giving every path between enabled registers two cycles hides real one-cycle paths:
       the scan's edge counts took 6.41 ns from a register loaded one clk250 cycle before theirs.
     - serious
     - The multicycle exception names its registers by pattern, and a Yosys proof checks that
       every register it names holds while its enable is false. Registers that load every cycle
       (the word phase, the older demux word, the strobe, the incoming edge votes) keep one cycle.
     - ``tests/test_timing_estimate.py`` (the proof), ``make timing-estimate``.
   * - T-4
     - The word output and a 125 MHz clock output leaving flops on the same clk250 edge race each
       other, so a consumer capturing the word on the rising clock has no hold margin.
     - moderate
     - The lane gives a strobe from a flop of its own that rises midway between the edges where the
       word changes.
     - Design note Lane logic (Ports and timing). Output delays wait for the flow.
   * - T-5
     - With ideal clocks the estimate cannot show the hold failure of DR-34: a trial clock tree had
       1.42 to 1.64 ns of latency at ss −40 °C, leaving about 0.7 ns of d250 hold, which ideal
       clocks overstate by 1.6 ns.
     - minor
     - One clock tree removes the divided clock's late edge. The estimate stays pre-layout, and the
       flow's clock tree will give the real figure.
     - Not yet covered: the flow (``signoff/pending``).
   * - T-6
     - The plan said the slow libraries exist only at 1.60 V. ss −40 °C libraries also exist at 1.76,
       1.44, 1.40, 1.35 and 1.28 V. The 1.60 V one still binds and is conservative against 1.71 V.
     - minor
     - The design note states the libraries as they are.
     - None needed.
   * - T-7
     - The bench reads the lane's outputs in its falling-clk125 callback, and the vote and step bits
       it traces could load on that same clk250 edge, so what it reads would depend on update order.
     - minor
     - No vote register remains, and every bit the bench reads loads on the word edges, away from
       its reads.
     - The logic bench's trace.

Found by the model bench
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M-1
     - Half-period scan visits read the board trace's short-mode eye clean: 6 of 288 model starts chose
       short mode, one timed out.
     - serious
     - Whole-period visits, and a later time-out keeps the scored first mode.
     - Row ``mode_choice``, case ``timeout_mode_second_scan``.
   * - M-2
     - Width alone missed the board trace's low short-mode eye: 3 of 384 tt starts chose it.
     - serious
     - Settle-word PRBS errors decide first, margin 2 (review: margin, unbroken lock).
     - Row ``mode_choice``, case ``board_choice_seed189``.
