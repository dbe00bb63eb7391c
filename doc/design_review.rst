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
       with the signs ahead of the coupling (bench run). With the signs at
       the drains: 0.60 LSB at typical and 0.62 LSB at slow_cold (bench runs of 6a105ab's netlist)
   * - R2
     - Without a stated phase order, ph1 could run ahead of ph0 and the loop locks on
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
       LSB): 2.13 LSB at typical on the segmented array (bench run). The
       restart lost the divider's phase and every node but the triangles and
       gate lines (design notes 4.15 to 4.17), and the squarer's tails and
       the array moved the pumps' bias (notes 1.6 and 6.4). With the whole
       pre-run state carried over: 0.133 LSB at typical and 0.049 LSB at
       slow_cold at the fixture's tolerance of 1e-3 (bench runs of 6a105ab's
       and ba17dcc's netlists), the typical figure set by the integration's
       bumps of single edges (design note 4.20). With the bench at a
       tolerance of 1e-4: 0.059 LSB at typical and 0.074 LSB at slow_cold,
       within the aim (``signoff sim ... interp_settle --corner
       typical,slow_cold``, bench runs of ba17dcc's netlist). With the 3 us
       pre-run of an earlier cut the typical run read 0.064 LSB
   * - R8
     - Selectors behind the coupling capacitors shared gate charge between
       phases, 0.9 to 1.6 LSB in a sweep
     - Degrades rows 2 and 3
     - Each gate line stays on its own triangle, and a commutator of four
       PMOS switches on each channel's drain lines sets its sign, so no
       sign change moves gate charge
     - ``interp_sweep`` (56 to 120 and back, aim 0.2 LSB): 1.17 LSB at
       typical with the swaps ahead of the coupling (bench run). With the
       drain commutators: 0.067 LSB at typical (bench runs of 6a105ab and
       of ba17dcc)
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
     - Port in place. ``reset_phase`` runs the whole loop twice from a
       preset of code 40, the second time with the reset, the tone and
       load released 5 ns later, and compares the two codes averaged over
       32 cycles (aim 0.5 LSB): both runs lock at 21.469, a difference of 0 LSB, with the triangles' and gate lines' differential means moving by at most 0.14 mV over the window (bench run at typical, outside CI, so the pending entry is removed)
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
     - Fixed in ``kitap_ctrl`` and ``benches/kitap_loop.inc``. With the
       sign at the drains a change must also land late enough that the
       summing lines have left their crossing: the lines change between
       1 ns and 2 ns after ``pi_clk``'s rising edge at every corner, a
       minimum and a maximum output delay in the logic's flow, which waits
       for the flow (R16). The co-simulation gives them at 2 ns
   * - S4
     - Row 2 was never measured with the extracted array among the real
       triangle path, so layout coupling could hide
     - The interpolator bench will run with the extracted pi_array among the
       schematic bias, quadgen, pi_input and squarer, at every corner and
       with mismatch
     - Done: every bench of ``signoff/kitap.toml`` that holds the array
       simulates its extraction. The interpolator reads 1.60, 1.79 and
       1.38 LSB of INL at typical, slow_cold and fast_hot and 1.74 to
       2.49 LSB in the five typical samples (CI run of 6744638). The first
       floorplan's extraction read 6.51 LSB at typical (design note 8.10)

3. Review of the segmented array
================================================================================

The plan was reviewed again when the array was split into 15 segments. The
following table gives the three findings, each with its fix and the run that
covers it. The extracted array now exists, and the comparisons made with it
are given in the table.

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
       extracted array in every bench (CI run of 6744638): about 7.6 CPU s
       a cycle in the acquisitions and 7.9 in the tracking runs' scored
       part, and 45.0 (acquire), 73.4 (interpolator) and 93.1 (tracking)
       CPU minutes in a CI run of 220.8 CPU minutes and 47 min 27 s; two
       earlier CI runs of the same circuits, whose commits are not on
       main, took 228.1 CPU minutes and 46 min 24 s (benches 50.3, 83.5
       and 85.3) and 201.7 and 42 min 40 s (40.3, 66.9 and 85.1), against
       the budget of 200 and 45. The miss, its shares and the next cuts are
       in the design, section 3.1, and in ``signoff/pending``
   * - R12
     - A segment merged by summed width simulates a different rhigh, about
       0.8 LSB of DNL at each coarse step
     - Degrades rows 2 and 3
     - Pairs and resistors are never merged. Sources first merged only by
       m = 8 on the kit's device; each cell now has its own source and
       switches (design note 8.11)
     - ``array_weights`` at typical: 0.043 LSB on the schematic and 0.044 LSB
       on the extracted array, which agree within 0.002 LSB (``signoff run
       signoff/kitap_pi_array.toml`` and a ``--schematic`` bench run of the
       array that steers in each cell). The first floorplan read 0.047 and
       0.042 LSB
   * - R13
     - The new bus was named ``fine``, which the integrator already uses
     - Blocks the build
     - The buses are ``coarse_select[6:0]`` and ``fine_select[7:0]``
     - ``tests/kitap_ctrl_tb.sv`` checks the decoding at every coarse
       transition up and back and at the four quadrant swaps, and the cosim
       build compares its ports with ``tests/cases/cosim_ports.txt``: both
       pass

4. Review of the sign at the drains
================================================================================

A third review found that the interpolator remembered its past codes. With
the signs swapped ahead of the coupling capacitors, each sign change stepped
the gate lines' differential cycle mean by 5 to 16 mV, and the benches'
restart left the triangles unsettled. The plan therefore fixes each gate
line to its own triangle, sets the sign with a drain commutator and carries
the pre-run's charge-holding nodes across the restart. The following table
gives the five findings, each with its fix and the run that covers it
(schematic runs).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R14
     - A commutator sized for 30 mV of drop needs switches about 40 um
       wide, which take the output pole from 0.35 to about 0.82 ns
     - Degrades rows 2 and 3
     - Each switch carries one side's share and is sized for the least
       added delay that keeps every conducting pair 0.1 V above its
       saturation voltage
     - ``interp_headroom`` (``--schematic`` bench runs): smallest margin
       368.2 mV at slow_cold and 117.2 mV at fast_hot over the codes of the run, with the commutator dropping 47.4 and 125.5 mV. The switches are 10 um (6 um left 50.8 mV at
       fast_hot). ``array_weights``: output pole 0.455 ns at typical and
       0.499 ns at slow_cold on the schematic with its former wire
       estimates (bench runs), and 0.814 ns at typical and 0.913 ns at
       slow_cold on the extracted array (``signoff run
       signoff/kitap_pi_array.toml``), a miss listed in ``signoff/pending``.
       Its share of the INL on the extraction, from the interpolator deck
       run with and without every capacitor on the four drain lines
       (direct runs of the bench's deck): 1.60 against 1.54 LSB at typical,
       about 0.06 LSB, and 1.79 against 1.46 LSB at slow_cold, about 0.33 LSB
   * - R15
     - A unit pair's offset flips with its channel's sign, about 0.4 LSB
       sigma a code
     - Degrades rows 2 and 3 with mismatch
     - Each mismatch sample prints its two channels' offsets, referred to
       the gate lines
     - ``interpolator`` prints ``channel_a_offset_mv`` and
       ``channel_b_offset_mv``: without mismatch 0.09 and 0.05 mV at typical, in the five typical samples -1.94 to 1.77 mV (channel a) and -1.11 to 2.92 mV (channel b), with INL of 1.00 to 1.60 LSB (CI runs of 6a105ab and ba17dcc, equal figures). The same five samples at slow_cold read -2.00 to 1.69 mV and -1.49 to 2.75 mV, with INL of 0.97 to 1.71 LSB and squarer delay spreads of 27.8 to 36.7 ps (``signoff sim ... interpolator --corner slow_cold --samples 5``, a bench run of ba17dcc outside CI)
   * - R16
     - A sign change moves each drain line to the other summing line, and
       logic that delivers the lines early leaves the output near zero,
       where the squarer may give a second edge
     - Degrades rows 1 and 3 in some parts
     - The control lines change between 1 and 2 ns after ``pi_clk``'s
       rising edge, constrained by the flow at both ends. The drain lines
       are shorted during the change only if what is left at 1 ns lies
       within three sigma of the squarer's offset
     - ``interp_signs`` with the bridges at 1 ns (``--at
       control_delay=1n``, bench runs on the schematic): 65 rising crossings
       of ``pi_clk`` for 65 cycles at each corner, so no added edge, and the
       summing lines no nearer zero within 1 ns of a sign change than
       21.6 mV at typical, 13.9 mV at slow_cold and 27.7 mV at fast_hot,
       each above three sigma of the squarer's input offset (11.6 mV). By
       the plan's rule the drain lines are not shorted during a sign
       change. Five fixed-seed mismatch samples at slow_cold (seeds 1 to 5,
       runs outside CI) read 8.7 to 16.2 mV at 1 ns and -3.9 to 7.5 mV with
       the bridges at 2 ns, the late end of the window: in two samples the
       summing lines pass through zero after the change, and no sample gave
       an added edge at either delay (the dips' length was not measured).
       Logic that delivers the control lines late at slow_cold therefore
       has no added edge in these samples but not the margin that the rule
       asks for at 1 ns
   * - R17
     - A 2-LSB step across a boundary carries one unit through the flip
     - Wording
     - The plan states that a sign change carries at most one unit in the
       loop
     - None needed; the rule is restated in the design (section 2.3)
   * - R18
     - Carrying every node across the restart would put the whole loop
       into the pre-run
     - CI time
     - Only the pre-run's own circuit is carried over, and every node of
       the main run alone must settle within 20 ns
     - ``interp_settle`` (code 0 for 1.5 us, drift after 0.1 us, aim 0.1
       LSB): 0.059 LSB at typical and 0.074 LSB at slow_cold with the
       bench at a tolerance of 1e-4 (bench runs of ba17dcc's netlist); at
       1e-3 the typical run read 0.133 LSB from the integration's bumps of
       single edges (design note 4.20), see R7. In the CI run of ba17dcc the
       interpolator bench's slow nodes moved between the two cycles of a
       code by at most 2.09, 1.80 and 2.29 mV (triangles' cycle means),
       0.23, 0.21 and 0.22 mV (gate-line differences) and 0.29, 0.27 and
       0.35 mV (vbn, vbp, vcm, vgate) at typical, slow_cold and fast_hot
       (``settle_*_mv``); the triangles still follow their channels' load,
       and the gate-line differences pass 0.2 mV of it
