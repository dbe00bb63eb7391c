================================================================================
KITAP design review
================================================================================

1. Findings on the plan
================================================================================

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below is a failing case that they
worked through, with its severity, the fix taken into the plan, and the test
or run that covers it now. Figures are from schematic runs and name the run
that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Pairs sharing a steered tail weight each phase by its transconductance,
       about 3 LSB of INL at k = 16 and 48
     - Blocks rows 2 and 3
     - Every unit owns two pairs and steers one unit current into one of them
     - ``interp_quadrant`` (codes 0 to 64 in steps of 4, crossing error
       against k, aim 0.9 LSB): 0.87 LSB at typical on the segmented array
       (bench run). Not run at slow_cold
   * - R2
     - Without a stated phase order, ph1 could lead ph0 and the loop locks on
       the falling crossing
     - Blocks row 3
     - ph0 slave, ph1 master complement, ph2 slave complement, ph3 master;
       the sign chain is written once (design, section 1.2)
     - ``interpolator`` prints ``step8_ps`` (aim 312 +- 40 ps): 335.9 ps at
       typical, 310.3 ps at slow_cold and 357.3 ps at fast_hot (CI runs of
       21f149f and 3b6628f, segmented array).
       ``slicer_offset`` prints ``dec_late_100ps``: 1 at the three corners without mismatch, and 0 in 1 of the 30 mismatch samples at typical (bench run)
   * - R3
     - Divider latches start in any state, so lock is at c0 or c0 + 128
     - Rows 1 and 3 cannot be judged
     - Reset holds both latches low, and every whole-loop deck starts from it
     - ``acquire`` prints ``first_ph0_edge_ns`` and ``final_code`` at each
       corner: first ph0 edge at 5.18, 5.27 and 5.13 ns and lock at codes
       40.5, 26.5 and 46.5 at typical, slow_cold and fast_hot (CI run of
       21f149f, segmented array; 40.53, 26.56 and 46.5 in the CI run of
       3b6628f). slow_cold lies 14 codes from typical, a
       listed miss of the 8-code aim
   * - R4
     - 48-cycle tracking runs averaged while the 2 LSB gear still settled
     - Degrades row 3
     - Each run averages 32 cycles that begin 8 cycles after its fine steps
       began, and the fine steps restart from the centre of the coarse limit
       cycle
     - ``tracking`` prints the cycle at which each run's fine steps began
       and fails a run too short for its window (tcltest tracking-5 and
       tracking-7). The Icarus bench of ``kitap_ctrl`` runs a tone model at
       8 lock positions with presets of -8 to +8: fine steps begin by cycle
       12 within 1 LSB of the tone, and the 32-cycle mean lies within
       0.45 LSB (passes). Each whole-loop tracking run now ends 40 cycles
       after its fine steps began, which was at cycles 9 to 12 at all three
       corners (CI run of 3b6628f). The real-number model runs wait for the
       model
   * - R5
     - The cosim wrapper had no clock input, so the integrator never stepped
     - Blocks rows 1, 3 and 7
     - pi_clk enters the input vector through its own adc_bridge with
       explicit delays
     - ``acquire`` prints ``coarse_steps_per_edge`` (2 LSB on every pi_clk
       edge reads 1) and its record moves in the first cycle after release:
       one 2 LSB step on every edge at each corner, so the figure reads 1
       at all three (CI run of 21f149f)
   * - R6
     - Code arithmetic was not circular (255/0 dither, 8.1 ns run, starts
       across the wrap, a frozen loop read as locked)
     - Rows 1 and 3 misjudged
     - Unwrap before averaging, wrap differences into -128 to +127, start
       distance from the code after release, locked only after 90 % of the
       start distance was travelled
     - tcltest cases mean-1, acquire-3, tracking-1, acquire-4 and acquire-5
       in ``tests/measure.test``: all pass
   * - R7
     - Triangles started at their mean left the coupled gates one amplitude
       off, 2 to 5 LSB at 0.3 us
     - Rows 2 and 3 cannot be judged
     - Every whole-loop and interpolator bench first runs bias, quadgen and
       pi_input into periodic steady state and starts from those values
     - ``interp_settle`` (code 0 for 1.5 us, drift after 0.1 us, aim 0.1
       LSB): 2.13 LSB at typical on the segmented array (bench run), a listed
       miss. The phase drifts by 82 ps with a time constant near that of the
       gate-line coupling (design note 5.2)
   * - R8
     - Selectors behind the coupling capacitors shared gate charge between
       phases, 0.9 to 1.6 LSB in a sweep
     - Degrades rows 2 and 3
     - Two polarity swaps ahead of the coupling capacitors
     - ``interp_sweep`` (56 to 120 and back, aim 0.2 LSB): 1.17 LSB at
       typical on the segmented array (bench run), a listed miss
   * - R9
     - CI time underestimated at 1.5 to 7 CPU seconds a cycle
     - CI time
     - Steady-state start, 2 cycles a code, coarse then fine slicer slide;
       the rate is measured
     - First array: about 15 CPU seconds a cycle of the whole loop, and 105
       minutes of wall time and 446 CPU minutes for its CI run on 8 cores.
       Segmented array with gear: about 12 (CI run of 21f149f), and 76 min
       and 348 CPU minutes for the CI run of ffa5659. With runs sized to
       their windows and damped trapezoidal integration: 3.7 to 4.3 CPU
       seconds a cycle, and 24 min 15 s and 119.5 CPU minutes for the CI
       run of 3b6628f (design, section 3.1, with each bench's share). That
       is inside the budget of 200 CPU and 45 wall minutes but misses the
       30-minute aim; the tracking bench, 17 minutes a corner, is the
       longest path
   * - R10
     - The INL split added to 1.8 LSB, and duty error moves ph1 and ph3 by
       its whole size
     - Degrades row 3
     - Shares restated at fast_hot, divider skew within 20 ps, clk200 duty
       within 0.4 %
     - ``quadgen`` and ``interpolator`` print ``divider_skew_ps``: 4.4 ps at
       typical and 7.0 ps at slow_cold (bench runs of the interpolator on the
       segmented array), 3.9 ps at fast_hot (earlier CI run). The run at 49 %
       and 51 % clk200 duty has not been made

2. Second review of the plan
================================================================================

A second reading of the plan and the specification gave four more cases. The
following table gives each, with its state in this design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - State
   * - S1
     - Reset released one clk200 cycle later starts ph0 5 ns later, so the
       same tone locks 128 codes away
     - ``ph0`` leaves ``kitap_core`` as a port, to be the light source's
       modulation clock, so the tone moves with the divider's phase
     - Port in place; the whole-loop run with a later reset release is not
       made yet and stands in the pending list (``reset_phase_repeat``)
   * - S2
     - Fine steps were never left, so a tone arriving after the third reversal
       took 384 cycles with the lock flag high
     - In fine steps, 32 equal decisions in a row clear ``locked`` and restore
       2 LSB steps; ``locked`` rises after 64 fine cycles
     - Fixed in ``kitap_ctrl``; ``tests/kitap_ctrl_tb.sv`` (run by
       ``tests/ctrl.test``) checks the flag, the 32-decision run and the
       return to coarse steps: passes
   * - S3
     - Unregistered decoder outputs could pass through code 0 on a 31 to 32
       change and give pi_clk an extra edge
     - ``coarse_select``, ``fine_select``, ``neg_a`` and ``neg_b`` come from
       flip-flops loaded with the decoded next code; the co-simulation gives
       them 2 ns after pi_clk
     - Fixed in ``kitap_ctrl`` and ``benches/kitap_loop.inc``; the 2 ns
       constraint in the logic's flow waits for the flow
   * - S4
     - Row 2 was never measured with the extracted array among the real
       triangle path, so layout coupling could hide
     - The interpolator bench will run with the extracted pi_array among the
       schematic bias, quadgen, pi_input and squarer, at every corner and
       with mismatch
     - Not built yet: pi_array is not drawn, so rows 2 stand in the pending
       list

3. Review of the segmented array
================================================================================

The plan was reviewed again when the array was split into 15 segments. The
following table gives the three findings, each with its fix and the run that
covers it. The extracted array does not exist yet, so the comparisons with it
are not made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R11
     - Only a segment's sources merge, so the loop keeps about 650 MOS and
       runs near 10 s a cycle, not the 4-fold cut first expected
     - CI time
     - The estimate is restated, runs are cut to what each row needs, and
       CI is held to a CPU budget
     - Whole loop on the schematic array: 3.7 to 4.3 CPU seconds a cycle
       with damped trapezoidal integration, and per-bench CPU minutes of
       50.9 (tracking), 22.7 (acquire) and 40.3 (interpolator, 10 over its
       share) in a CI run of 119.5 CPU minutes (CI run of 3b6628f). With the
       extracted array: not run
   * - R12
     - A segment merged by summed width simulates a different rhigh, about
       0.8 LSB of DNL at each coarse step
     - Degrades rows 2 and 3
     - Pairs and resistors are never merged, and sources merge only by m = 8
       on the kit's device
     - ``array_weights`` on the schematic: 0.005 LSB at typical (bench run).
       The comparison with the extracted array waits for the layout
   * - R13
     - The new bus was named ``fine``, which the integrator already uses
     - Blocks the build
     - The buses are ``coarse_select[6:0]`` and ``fine_select[7:0]``
     - ``tests/kitap_ctrl_tb.sv`` checks the decoding at every coarse
       transition up and back and at the four quadrant swaps, and the cosim
       build compares its ports with ``tests/cases/cosim_ports.txt``: both
       pass

