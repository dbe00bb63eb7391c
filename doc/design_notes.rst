================================================================================
KITAP design notes
================================================================================

Each note records a failure met while the first cuts were designed, its cause
and its fix. Figures are from schematic runs at typical unless a corner is
named.

1. Bias
================================================================================

1.1 Core current ten times too high
    With rsil at l = 100 um the beta multiplier ran at 45 uA, because rsil has
    only 7 Ohm/sq. The resistor was lengthened to l = 1520 um (about 14 kOhm)
    for 5 uA.

1.2 Wide spread in deep weak inversion
    A core pair at W/L = 20 spread by +34 and -25 % over the corners. At
    W/L = 4, in moderate inversion, the spread is -18 and +22 %.

1.3 Slow start-up under the mirror load
    With the core driving every block's mirror gates, vbp slewed about 3 pF
    with 5 uA and settled in 410 ns. The core was made small, and the outputs
    are driven by 20 uA branches of four unit diodes each. The core now
    settles in 47 ns.

1.4 Wide mirror copies ran high
    A single w = 8 um copy of the 2 um unit diode carried 28 % more current
    than four 2 um fingers (narrow-width effect), and a copy at L = 1 um ran
    50 % high (DIBL). Every mirror is therefore built from unit-width fingers
    at the reference's length, in every block.

1.5 Planted start-up fault escaped at fast_hot
    A start-up device with its gate on the wrong node self-started from
    leakage in 197 ns at fast_hot and passed the 200 ns limit. The planted
    fault is a one-node-off slip instead, which clamps ncore to ground and
    never starts at any corner.

1.6 Pump kicks on the bias lines
    Each pump's source and sink gates sit on vbp and vbn, and their drains
    swing by several hundred mV at every switch. In the pre-run of the
    interpolator bench vbn rippled by 17.2 mV and vbp by 24.8 mV peak to
    peak, and with the array's tail gates on vbn as well vbn rippled by
    6.6 mV. The pumps' balance follows the ripple, so the triangles' means
    depended on what else hangs on vbn. 2.4 pF of cap_cmim on each line
    brings the ripple to 5.5 and 11.6 mV in the pre-run and 3.7 mV on vbn
    with the array (bench runs at typical).

2. Charge pumps
================================================================================

2.1 Triangle mean 168 mV above vcm
    While its switch is off, the L = 2 um source drifts into triode, stores
    charge on its drain and dumps it into the triangle at the next turn-on.
    A balancing capacitor helped only 1.5 mV/fF. The sink fingers were
    trimmed to 2.3 um instead, which leaves 19 mV or less at every corner.

3. Slicer
================================================================================

3.1 Hysteresis from the SR latch
    With the NAND latch straight on the StrongARM outputs, its state-dependent
    load favoured the previous decision, and the flip point moved by 1.9 LSB
    between runs of ones and of zeros. Each StrongARM output now drives an
    equal inverter, and only the inverters drive the latch.

3.2 Tail mirror at twice its current
    One 40 um finger mirrored from the 2 um reference carried 188 uA instead
    of 100 uA. Twenty 2 um fingers carry 100 uA (note 1.4).

3.3 Input path lagged by 5 LSB
    The 1 kOhm source into the preamp gates and the preamp's output pole put
    the flip 5 to 6 LSB late. The coupling corner was raised to about 8 MHz
    (31 kOhm, 0.5 pF), so its phase advance cancels the lag, and the flip now lies
    within 0.5 LSB of the crossing at every corner.

4. Benches
================================================================================

4.1 Reset release disturbed the triangles
    With clk200 low at the reset release, the master latch opened at once and
    ``ph3`` rose up to 2.5 ns early, which left a charge error on ``tri3``
    decaying with the 100 ns leak. The benches now start with clk200 high and
    release reset before its falling edge, the state that the running divider
    passes through at every multiple of 10 ns, so the pre-run's values are a
    true periodic steady state for the main run.

4.2 Pre-run started from the rails
    In the reset state the pumps drive the triangles to the rails, so the
    pre-run's operating point put 0.6 V across the coupling capacitors. The
    pre-run now starts the triangles at vdd/2 and the gate lines near vgate.

4.3 ngspice control vectors lost at reset
    A vector first made after an analysis belongs to that analysis's plot and
    is gone after ``reset``. Vectors that a bench carries from run to run are
    made before the first analysis. In the control language ``>`` redirects
    output, so comparisons use ``gt`` and ``lt``.

4.4 Interpolator bench missed an edge on the clk200 grid
    The bench timed each code's rising edge in the 10 ns window of its second
    cycle. At typical the edge of code 40 lies within a few ps of the grid,
    and while the phase still settled after the code change it fell just
    outside the window, so the run stopped with no edge for that code. A
    window opening 9.5 ns after the change was tried and withdrawn, because
    it took the first cycle's edge for codes near the grid, which had not
    settled (178 ps early for code 40 at fast_hot, 5.1 LSB of INL). The
    interpolator decks now drive the array through ``kitap_ctrl`` with load
    held high, so every code reaches the array 2 ns after a ``pi_clk`` edge,
    and the bench counts edges instead of opening time windows. Each code's
    edge is the last one before the next code, about 18 ns after the array
    changed.

4.5 Slicer bench took a low decision for a missing one
    The bench marks a decision it cannot read with -1 V and stopped on any
    level below 0 V. With a relative tolerance of 1e-3 a low ``late`` settles
    at a few microvolts below ground, so half of the 30 mismatch samples
    stopped. The bench now stops only on levels below -0.5 V.

4.6 Whole-loop rate
    The whole loop holds about 900 PSP transistors and 300 r3_cmc resistors,
    and ngspice spends nearly all its time loading device equations, about
    300 time points a 10 ns cycle. With gear integration and a relative
    tolerance of 1e-4 a cycle cost about 20 CPU seconds. A tolerance of 1e-3
    halved the cost on quadgen with edge times within 5 ps, and trapezoidal
    integration took another quarter off the whole loop, which converged
    with it at all three corners.

4.7 Tracking runs preset from another array's lock
    The zero-delay tracking run started at code 49, the lock of an earlier
    array, while this design locked at 39.7 at typical and 25.8 at
    slow_cold. The runs therefore started 9.3 and 23.2 LSB from lock. The
    bench now finds each corner's lock in a 32-cycle search run from code 40
    and presets every scored run 3 codes above its expected lock. At
    slow_cold the search found 23.75 and the four runs started 1.9 to 6.1 LSB
    from their locks (bench run of the tracking bench at slow_cold).

4.8 First recorded cycle could still hold the preset
    A search run read a change of 0 between its first two cycles and took it
    for the start of the fine steps. The first ``pi_clk`` edge came within a
    few ps of the release of ``load`` and loaded the preset once more. Every
    whole-loop record now starts with the first edge more than 0.1 ns after
    the release.

4.9 Whole-loop run stopped with a time step too small
    With trapezoidal integration a tracking run at typical stopped 0.3 ns
    after a rising ``pi_clk`` edge with a time step of 1e-22 s and no
    trouble node named. The stop repeated exactly in a rerun of that run
    alone. Gear integration passed the same point, as did small changes of
    the bridge delays or edges, which only move the event times. The
    whole-loop benches then used gear, the configuration's method, which
    costs about a third more time a cycle (399 s against 292 s for the
    34-cycle rerun). Trapezoidal integration damped with ``xmu=0.45`` passed
    the rerun in 319 s, and a whole tracking bench at typical with it ran
    its search, zero-delay and 1.3 ns runs past the point of the stop, at
    588 s for a 58-cycle run against 670 to 706 s with gear. Its codes
    after the fine steps began followed the gear run's within a code. The
    whole-loop benches now use it, at a relative tolerance of 1e-3
    (note 4.13).

4.10 A one-element slice cannot be indexed
    ``interp_settle`` holds a single code, so the trimmed vector of edge
    counts became a scalar and ngspice stopped with "indexing a scalar". The
    counts are now checked before the vectors are trimmed.

4.11 Step size lost at reset in array_weights
    The array_weights deck made its step size after the first operating
    point, and ``reset`` cleared it (note 4.3). It is now made before the
    first analysis.

4.12 Tracking run one cycle short at slow_cold
    The scored tracking runs were 52 cycles long, enough for fine steps
    from cycle 12. At slow_cold the coarse limit cycle swings 5 codes below
    the lock, and the zero-delay run began its fine steps at cycle 13, so
    its averaging window did not fit and the figures script failed (CI run
    of 21f149f). The scored runs are now 60 cycles long, enough for fine
    steps from cycle 20. The first 52 cycles and the presets are unchanged.

4.13 A looser tolerance moved the slow_cold tracking error
    The first cut of the run time took the whole loop to damped
    trapezoidal integration (``xmu=0.45``) with a relative tolerance of
    2e-3, which costs about 40 % less a cycle than gear at 1e-3. The
    tracking figures at typical and fast_hot moved by 0 and 0.16 LSB, and
    the acquisitions by at most one cycle, but the tracking error at
    slow_cold fell from 3.42 to 2.67 LSB, because the zero-delay lock moved
    by 1.1 codes. Bench runs of the search, zero-delay and 4.6 ns runs at
    slow_cold (schematic, the 60-cycle deck's replacement that stops 40
    cycles after the fine steps began) gave the following worst errors:

    ================================  ==========  =============
    Integration                       zero code   error, LSB
    ================================  ==========  =============
    gear, reltol 5e-4                 25.78       3.39
    gear, reltol 1e-3                 25.50       3.42
    gear, reltol 2e-3                 25.50       3.10
    trap, reltol 1e-3                 25.06       2.82
    trap, xmu 0.45, reltol 1e-3       25.69       3.29
    trap, xmu 0.45, reltol 2e-3       24.38       2.67
    ================================  ==========  =============

    The two gear rows at 1e-3 and 2e-3 are whole tracking benches, with
    four scored runs. At slow_cold the lock of the loop therefore moves by
    up to a code with the integration error, about 40 ps of the slicer's
    decision against ``pi_clk``. The whole loop now runs damped
    trapezoids at 1e-3, within 0.1 LSB of gear at 5e-4 there. The
    interpolator bench shows the same sensitivity (note 6.1): its INL read
    1.79 and 4.83 LSB at typical and slow_cold with plain trapezoids at
    1e-3, 1.57 and 4.60 with ``xmu=0.45``, 1.97 and 4.61 with ``xmu=0.45``
    at 2e-3, and 1.79 and 4.39 with plain trapezoids at 5e-4. It keeps
    plain trapezoids at 1e-3, the setting of its earlier figures. Holding
    each code for one cycle in place of two moved its INL from 1.97 to
    2.20 LSB at typical and from 4.61 to 6.27 LSB at slow_cold (``xmu=0.45``
    at 2e-3), so the codes stay at two cycles each.

4.14 A shared control script lost the paused run
    The acquire and tracking decks each hold the loop that records the code
    at each ``pi_clk`` edge, stops the transient and resumes it. A control
    file called by name from ngspice's ``sourcepath`` would have held it
    once, but ngspice reads such a file as a new circuit ("losing old state
    for circuit"), so the paused transient cannot resume after it
    (check deck, ngspice 45), and ``codeblock`` is not built into this
    ngspice. The loop therefore stays in each deck: once in the tracking
    deck, whose search run is the first pass of its loop over delays, and
    once in the acquire deck.

4.15 Main run began in the middle of a clk200 edge
    The pre-run's values were read at 1.5 us, in the middle of a rising
    clk200 edge, and the main run then held the divider in reset, whose
    state is the one after that edge. ``ph0`` and ``ph2`` switched 0.3 ns
    early, and 1 ns into the main run ``tri0`` and ``tri2`` stood 10 and
    21 mV from the pre-run's course (note 4.1 had assumed the reset state
    to be the running state there). clk200 now rises 0.1 ns after each
    multiple of 5 ns, so the divider is quiet at the restart, and the main
    run never resets it. The divider's latches, both drains of each pump's
    switches, vbn, vbp, vcm and vgate are carried over with the triangles
    and gate lines. The shift moves every lock by about 2.5 codes (acquire
    at typical: final code 35.3 in place of 37.5).

4.16 meas avg reads past the end of its window
    ngspice's ``meas avg`` ends its window on the next time point, not at
    ``to``: over a 10 ns window of a triangle it read 0.5058 instead of
    0.5004 (check deck). With 0.2 ns steps a gate line's cycle mean moves by
    up to 2 mV, which was the size of every step that ``interp_signs`` had
    read (0.7 to 2.4 mV). Cycle means now come from ``integ`` and two
    ``find`` measures.

4.17 Pre-run started half a triangle from its course
    The triangles and gate lines started at their mean levels, 0.1 V from
    where the running loop has them, and with 200 kOhm of gate bias their
    means settle through the coupling with a time constant of about
    0.34 us. At 1.5 us the pre-run's ``tri0 - tri2`` was still moving by
    0.6 mV a half microsecond. Each triangle and gate line now starts where
    the running loop has it at the reset's release. With 25 kOhm of gate
    bias (note 6.3) the slowest mode is the pumps' leak, about 0.21 us, and
    the 1.5 us pre-run leaves well under 0.1 mV of a 20 mV start error.

4.18 A loop variable overwrote the code vector
    ``let code = ...`` in a measurement loop replaced the simulated
    ``v(code)`` vector, and the later reads of the code in force returned
    the loop's value. Loop variables in the interpolator decks are named
    ``held``.

4.19 A tracking run started from its preset less a high bit
    In the CI run of 6a105ab the typical tracking run at 8.1 ns recorded
    code 168 in its first cycle where its preset was 232 (bit 6 clear) and
    locked 64 codes off. The same deck and netlist read correctly in bench
    runs in other run folders. With the sample shim that ngspice installs
    (``verilator_shim.cpp``, which vlnggen builds), a bench run of
    1c72f99's netlist in the CI's own run folder
    (``build/signoff/kitap``) recorded 14 for the preset 142 of its 4.6 ns
    run (bit 7 clear), while a bench run of the same deck in another folder
    read every preset. The fault moves with the heap's layout, and that
    shim frees its Verilator context at the end of ``Cosim_setup`` while
    the model still points at it, and reports only the bits that differ
    from its own static record of the outputs, which every instance shares
    and which outlives an ngspice reset (the library's unique symbols keep
    it loaded). The integrator is now linked with the benches' own shim,
    ``benches/kitap_ctrl_cosim.cpp``: each instance owns its context and
    model, and every step reports all 26 outputs, of which d_cosim posts
    those that differ from the values XSPICE holds. Built from this shim,
    the same deck in the same run folder read every preset (142 for the
    4.6 ns run). Note 7.5 is likely the same fault.

4.20 Single edges moved by 5 ps with the code held
    ``interp_settle`` read 0.133 LSB of drift at typical, over its 0.1 LSB
    aim, while its edges had settled within 2 ps by 0.4 us: the figure came
    from three bumps of 4 to 5 ps that lasted one to three cycles each
    (near 620, 720 and 820 ns). neg_a, coarse_select0, fine_select0 and
    the lock flag did not move in the run. With the fixture's trapezoidal integration at a relative tolerance
    of 1e-4 the bumps are gone and the bench reads 0.059 LSB, in 21 to
    23 minutes of wall time a corner against 14 to 15 (runs on a shared
    machine); gear at 1e-3 read 0.067 LSB and put every edge 20 ps
    later (bench runs of ba17dcc's netlist at typical). The bumps are the
    integration's, so ``interp_settle`` now runs at 1e-4 and reads 0.059
    LSB at typical and 0.074 LSB at slow_cold. The other interpolator
    benches keep 1e-3 (note 4.13), where a single edge can carry such a
    bump, 0.13 LSB in this run.

4.21 The extracted array took CI over its budget
    With the extracted array in every bench the first CI run, of a commit
    that is not on main, took 228.1 CPU minutes and 46 min 24 s, against
    200 and 45. Alone, an
    interpolator run costs about 10 % more on the extraction (432 against
    391 s at typical), but under CI's eight simultaneous runs the runs took
    498 to 716 s, and the acquire, interpolator and tracking benches grew
    by 11.8, 20.4 and 8.0 CPU minutes over the schematic's CI run. The
    second, with the same circuits, took 201.7 CPU minutes and 42 min 40 s,
    and the CI run of 6744638, with the same circuits, 220.8 CPU minutes
    and 47 min 27 s, so the cost moves by over 10 % from run to run. The
    netlist reduction of note 8.12 is the cut made; the miss and the next
    cuts stand in section 3.1 of the design and in ``signoff/pending``.

5. Loop
================================================================================

5.1 Fine steps walked from the end of the coarse steps
    The coarse steps' limit cycle spans about 6 codes with the two-cycle
    latency, and the fine steps started wherever the third reversal left the
    code, up to 6 codes from lock, which 1/4 LSB steps walk at 4 cycles a
    code. A tracking run at slow_cold was still rising at cycles 60 to 63,
    and its 32-cycle average read a drift. The integrator now restarts its
    fine steps from the centre of the last two turning points. The Icarus
    bench shows the fine steps beginning by cycle 12 within 1 LSB of the
    tone, from presets 8 codes either side at 8 lock positions.

5.2 Slow drift after the start of a whole-loop run
    In the tracking runs at slow_cold the code rose by about 3 codes over
    the 52 cycles of the runs, and ``interp_settle`` read 2.1 LSB of drift
    at typical with a time constant of about 250 ns. The pre-run's fixed
    0.18 pF gate load, the first suspect, is close to the array's: the
    triangles and gate lines keep their swing across the restart, and the
    pre-run's triangle means move by 0.55 mV from 0.14 to 0.22 pF. The
    drift had four measured causes instead: the restart inside a clk200
    edge with the divider reset (note 4.15), the pre-run's own start
    (note 4.17), the squarer's kick on the pumps' bias (note 6.4) and the
    gate bias that kept each code's charge for several hundred ns
    (note 6.3). With all four fixed ``interp_settle`` reads 0.059 LSB at
    typical and 0.074 LSB at slow_cold (aim 0.1; bench runs of ba17dcc's
    netlist at a tolerance of 1e-4, note 4.20), and
    the tracking error 1.45 LSB at slow_cold (3.29 before) and 1.75 LSB at
    fast_hot (CI run of 6a105ab). At typical one tracking run of that CI
    run started from code 168 for its preset 232 (bit 6 clear) and locked
    64 LSB away, a fault of the d_cosim shim (note 4.19). With the benches'
    own shim the CI run of ba17dcc reads 0.36 LSB at typical, 1.45 LSB at
    slow_cold and 1.75 LSB at fast_hot. Over the 32 averaged cycles of its
    scored runs the triangles' cycle means moved by at most 0.71, 1.24 and
    0.60 mV, the gate-line differences by at most 0.08, 0.23 and 0.09 mV
    and vbn, vbp, vcm and vgate by at most 0.34, 0.31 and 0.16 mV (typical,
    slow_cold, fast_hot; ``settle_*_mv`` of the same run).

6. Interpolator
================================================================================

6.1 INL at slow_cold over the limit with the loop's code timing
    With the signs swapped ahead of the coupling capacitors and applied
    2 ns after a ``pi_clk`` edge, the interpolator bench read 4.83 LSB at
    slow_cold. Each swap left 5 to 16 mV on the gate lines, decaying over
    100 to 200 ns. The signs are now set at the array's drains (design,
    section 2.3), and the gate lines' cycle means move by at most 0.06 mV
    at typical and 0.10 mV at slow_cold across a sign change
    (``interp_signs``, schematic bench runs). The INL at slow_cold is now
    0.70 LSB (CI run of 6a105ab, schematic).

6.2 Commutator switches left 51 mV of margin at fast_hot
    With 6 um switches the in-phase pair of the first coarse cell, carrying
    the whole channel at the triangle's peak, stood 50.8 mV above its
    saturation voltage at fast_hot (``interp_headroom``), half the 0.1 V
    that the plan asks. The switches are 10 um, which gives 103.8 mV there
    and moves the output pole from 0.441 to 0.455 ns at typical.

6.3 Every code step left charge on the gate lines
    Turning a segment's pairs on or off moves their sources by several
    hundred mV, and their gate capacitance puts a few fC on the gate lines.
    Through 200 kOhm of gate bias the residue lasted several hundred ns.
    At slow_cold the gate lines' common mode swung by 20 mV with the
    channel's weight, their differential means moved by up to 3 mV over a
    sweep, and holding each code 40 ns instead of 20 ns moved codes by up
    to 0.6 LSB. The gate bias is now 25 kOhm, where the codes move by
    0.14 LSB. At 50 and 33 kOhm they still moved by 0.26 and 0.23 LSB
    (design, section 2.3).

6.4 The squarer's tails kicked the pumps' bias
    The squarer's tails switch with ``pi_clk``, and their gate kicks on
    vbn reached the pumps' sinks at the crossing's phase. With the array
    and the squarer attached to the pre-run at code 0, ``tri0 - tri2``
    moved from 5.66 to 3.44 mV and ``tri1 - tri3`` from -0.87 to 1.75 mV.
    An ideal copy of vbn for the squarer removed the shift (5.96 and
    -0.90 mV), and a buffered squarer input did not (3.47 and 1.74 mV).
    The squarer's tails now sit behind 100 kOhm and 1 pF, which gives 5.93
    and -0.93 mV (bench runs at typical with the earlier squarer).

7. Squarer
================================================================================

7.1 A ratioed stage set the squarer's delay under mismatch
    The earlier squarer's second stage compared a 0.5 um PMOS against a
    fixed NMOS sink. Its delay spread over the 32 codes was 23 to 98 ps in
    mismatch samples and reached 296 ps in one slow_cold sample, which read
    6.51 LSB of INL. The new squarer has three differential stages and a
    double-mirror stage whose output swings rail to rail, so no single-ended
    threshold sets the edge (design, section 2.3).

7.2 Lag ahead of the decision turned into code-dependent delay
    The sum's slope bends within 0.3 ns of the crossing near a quadrant
    edge, so any linear lag ahead of the decision moves the edge with the
    code (about 8, 17 and 45 ps at 0.2, 0.3 and 0.5 ns of lag on the
    squarer_delay bench). A symmetric-mirror output stage after a gain of
    4 to 10 made the slow code-0 slope late by 15 to 27 ps. The third stage
    carries a phase advance, 12 fF across its split sources, which cancels the lag
    of the first two stages at all three corners.

7.3 The delay spread stays above 20 ps in some samples
    An offset of V mV moves the code-0 edge by about 4.7 V ps against the
    others, and the squarer's input offset sigma is 3.86 mV (mean 1.43 mV,
    30 fixed-seed samples of ``squarer_offset`` at typical). The spread
    was 15.9 to 30.2 ps over the corners and 17.9 to 38.7 ps over the five
    typical samples (interpolator bench runs with 50 kOhm of gate bias).
    Two or three resistive stages without a phase advance read 20 to 30 ps at
    typical within the current budget. A cascoded input stage has no
    headroom at 1.08 V, where its gain falls to 1.8. The present stages,
    with a phase advance, read the figures above; in the CI run of ba17dcc
    (schematic) the spread was 29.9, 25.6 and 16.6 ps at typical,
    slow_cold and fast_hot and 25.0 to 37.4 ps in the five typical
    samples. Under 20 ps in every sample would need an offset sigma near
    1 mV, about 30 um^2 of input pair (some 200 fF on each summing line) or
    more current than the 400 uA budget leaves. The miss stands in
    ``signoff/pending`` as ``squarer_delay_spread``.

7.4 Bench faults met on the squarer
    Junction areas written as ``{w*0.29}`` gave square millimetres and
    froze the circuit, so areas are written in pF units. ``.param`` lines in
    ``.if`` branches all took effect, the last one winning, so the
    squarer_delay bench picks its corner values with one function of
    ``vdd``. ``signoff sim --samples`` starts every sample at once, so
    sample runs on a shared machine take ``-j 2``.

7.5 Interpolator run that read a code's edge one code late
    In one whole sign-off run on a loaded machine the interpolator's
    slow_cold run and two typical samples read the same edge for two
    successive codes at a few points and then jumped ahead, and read 8.6
    to 9.5 LSB. The same deck and netlist read 0.51 LSB in a separate run
    at slow_cold with no such repeat. The runs used the earlier squarer,
    and no run of the new squarer has shown a repeat. The cause is not
    shown; a control line lost as in note 4.19 would hold the array at
    its earlier weight and give such a repeat, and the shim that note
    describes removes that loss. The interpolator's
    ``edges.txt`` holds every edge and its code, and a repeat shows there
    as two codes with one phase.

8. Interpolator array layout
================================================================================

8.1 The schematic's wire loads failed LVS
    The estimated loads ``Cw_*`` on the gate, drain and summing lines are
    ideal capacitors, which no layout can match. They were removed from
    ``spice/kitap_pi_array.spice``, and the extraction now supplies the
    wiring.

8.2 Generator pads too small or too close
    The kit's Magic MOS generator gives a 0.3 um device a gate contact whose
    Metal1 and Metal2 pads stand closer than 0.18 and 0.21 um to its
    source and drain pads, and the rhigh generator gives each head a
    Metal2 pad of 0.133 um^2, under the 0.144 um^2 minimum (M1.b, M2.b,
    V1.b, M2.d). The logic devices and the pair transistors are generated
    without the vias that the script does not use (``viasrc``, ``viadrn``
    and ``viagate`` at 0), the resistors with ``vias 0``, and the script
    wires them in Metal1.

8.3 Pair transistors far from a substrate tie
    With ties only in the far channels, every pair transistor lay about
    37 um from one (LU.b, 20 um at most). Short ties now sit under the two
    ``vss`` shields of each near channel, between the gate drops, with a
    narrow via stack up to the shield.

8.4 Straps that ran past a terminal
    A wire drawn from a terminal's centre with square ends reached 0.13 um
    beyond it, past the edge of a small device's source or drain pad and
    within 0.18 um of its gate pad, and the source's full-width gate contact
    lay 0.06 um from the strap of its source terminal. Straps now end at the
    terminal, and the source strap steps 0.55 um aside before it turns.

8.5 Via pads on a tight pitch
    Square 0.38 um via pads on 0.26 um buses at a 0.5 um pitch came within
    0.18 um of the next bus (M3.b), and pads centred on a terminal's
    half-grid label were 0.375 um wide, 0.1425 um^2 (M2.d). Vias onto
    tracks and buses use pads elongated along the wire, terminal positions
    are snapped to the 5 nm grid, and square pads are 0.4 um.

8.6 Drain lines four times the estimate
    In the first cut the drain lines lay 0.8 um apart in the channels and
    the eight spines 0.6 um apart. Each drain line came to 185 to 215 fF,
    from the spines' side coupling (about 40 fF to each neighbour) and
    from 64 drain drops of about 6 um each, and the output pole was
    1.10 ns at typical against 0.334 ns on the schematic without wire
    loads (0.455 ns with the estimates). Spreading the drain lines to
    1.6 um and the drain spines to 2.5 um brought the lines to 136 to
    147 fF and the pole to 0.818 ns (``array_weights`` runs at typical on
    the extracted arrays). Of the 147 fF on ``da_p``, 48 fF go to ``vss``,
    the wire's own capacitance over some 280 um of spine, 350 um of
    channel line and 435 um of drops, 45 fF to
    the other drain lines, 26 fF to the gate lines and 20 fF to the segment
    tracks and cell nodes that cross it. The pole stays open (section 4.4
    of the design).

8.7 The extracted array simulates slowly
    Magic's netlist of the array holds 7,507 coupling capacitors, and each
    of the 404 resistor bodies is a node of its own, joined to the rest
    only by its capacitance to every wire within Magic's 8 um halo. Those
    couplings fill in the circuit matrix. In an operating point and the
    216-point AC sweep of ``array_weights``, 22 of the 25 s of analysis
    went to factoring. With the bodies' couplings to nets other than
    ``vss`` and each other left out, the analysis took 0.86 s and gave the
    same output pole (0.818 ns).
    The bench took 10 minutes at typical and did not finish at slow_cold
    within the default 30 minutes. An interpolator run on the same netlist
    had not reached 60 ns of its main run after 4 minutes, against 26 to
    31 s without the bodies (runs of the bench's deck cut at 60 ns). The
    kit's rhigh and rppd models hold each body's capacitance to the
    substrate, so ``make netlist`` drops every capacitor on a node that no
    device terminal touches (``scripts/drop_bodies.tcl``, now
    ``scripts/reduce_netlist.tcl``), and both
    configurations simulate that netlist. ``array_weights`` then takes
    about 0.8 CPU minutes a corner, and an interpolator run's main part
    394 s at typical against 340 s on the schematic.

8.8 Outer gate lines left open when the channel grew
    Widening the near channels moved ``ga_p`` of the top channel and
    ``ga_n`` of the bottom one beyond the ends of the gate spines, and LVS
    found 16 pair gates on each unconnected. The spines now run 6.5 um past
    the outer channels.

8.9 A short resistor is a wiring fault to LVS
    The slip of one coarse segment's degeneration resistors drawn at half
    their length keeps every device and net, so only the weights were
    expected to show it. The LVS of ``signoff`` compares each rhigh's
    length, and the slip fails there ("L=29.4 in the schematic and
    L=14.7 in the layout"), before any bench runs. The planted fault
    therefore fails ``lvs``. With a capacitance-only extraction, a slip
    that keeps every device within LVS's 1 % leaves the static weights
    alone, so no layout slip is left for ``array_weights_inl`` alone.

8.10 The extracted array missed row 2 in the interpolator
    In the first floorplan each segment's switches sat along the lower
    edge, and its ``srca``, ``srcb`` and ``tail`` nets ran as Metal4
    tracks at a 0.48 um pitch down every column it used. On that extracted
    array the interpolator bench read 6.51 LSB of INL at typical and
    7.36 LSB at fast_hot, against 0.75 and 1.23 LSB on the schematic, while
    ``array_weights`` on both agreed within 0.005 LSB. Runs with 140 fF on
    each schematic drain line and with 155 fF on each gate line read 0.76
    and 0.58 LSB, the extraction with every coupling grounded 5.71 LSB and
    without the pair sources' capacitance 6.62 LSB. Without the capacitance
    of the segment nets it read 1.49 LSB (bench runs at typical of
    fc9d827's circuits). Those nets carried 450 to 680 fF in a coarse
    segment and about 125 fF in a fine one, mostly to the segment's own
    neighbouring tracks. Grounding the couplings left most of the miss, so
    the total capacitance and not the coupling set it. By hand, a segment
    that changes channel swings its newly conducting side from ``vdd``
    down by about 0.8 V, which its 32 uA takes some 15 ns to slew on
    600 fF (and a fine segment's 4 uA some 25 ns on 125 fF), while the
    bench reads each code's edge about 8 ns after the array changes. These
    nets were not saved in those runs, so the slewing is the estimate, not
    a waveform. The fix is note 8.11.

8.11 Steering moved into the cells
    Each cell now holds its own unit source, its two steering switches
    (0.5u/0.13u) and its two pull-ups, beyond its resistors' far ends,
    and only the select lines run down the columns (``sela`` and ``selb``
    of each segment, 0.6 um apart, driven by 4u/4u inverters for a coarse
    segment and 1u/2u for a fine one along the lower edge). A cell's
    ``srca``, ``srcb`` and ``tail`` now carry about 1.4 fF of wiring each,
    and the select lines, which are driven, 320 to 450 fF. The schematic
    array steers cell by cell in the same way and reads 0.92 LSB at
    typical and 1.57 LSB at fast_hot, against 0.89 and 1.57 LSB before
    (``--schematic`` bench runs). The extracted array reads
    1.615 LSB at typical (bench run), against 6.51 LSB with the tracks,
    and the loop's configuration now simulates it (section 4.5 of the
    design). The pull-ups share a well with the next row's, which put a
    well and two tie lines into each far channel and added 4.4 um to each
    pair of rows, 2,245 um^2 in all.

8.12 Small couplings filled in the matrix
    With the steering in the cells the extracted netlist held 5,281
    capacitors for 5.13 pF, and an interpolator run's main part took 559 s
    at typical, 150 s of it factoring, against 347 s on the schematic. The
    3,777 couplings under 0.1 fF between two signal nets hold 93 fF.
    ``scripts/reduce_netlist.tcl`` grounds each at both ends and sums each
    net's capacitors to ``vss``, which leaves 1,504 capacitors. The run's
    main part then took 403 s, 46 s of it factoring, and its INL moved
    from 1.615 to 1.599 LSB (direct runs of the bench's deck, two at a
    time on the 8 cores). The 146 dummy resistors, both ends on one rail,
    added about 730 equations through their models' internal nodes; the
    script drops them as LVS does, and a whole run at typical then took
    432 s against 448 s, at 1.602 LSB (bench run).

8.13 Devices and straps of the new far channel
    The kit's 0.3u PMOS with its gate contact below the channel puts that
    contact's Metal1 within 0.18 um of its drain's (M1.b, in every
    mirrored row), so the pull-ups are 0.5 um wide like the switches, in
    the schematic too. The unit source's full-width gate contact, with
    the generator's via, left no room for a Metal1 or Metal2 strap from
    its source to the tie line (M1.b, M2.b); the source now rises in
    Metal2 over a gate contact drawn without its via. A via pad at a
    strap's end beside a switch's drain strap left a 0.17 um notch
    (M1.b), and the two select stubs under a switch's gate stack stood
    0.17 um apart (M3.b); narrow pads and a 0.6 um stub pitch mend both.

9. Corner crossings
================================================================================

9.1 Pair margin under 0.1 V at ff, 85 C and 1.08 V
    At fast_hot_1v08 every conducting pair stands 84 to 92 mV above its
    saturation voltage and the fine segments' quadrature pair 75.2 mV, against
    the 0.1 V that the plan asks at the extreme corners (``interp_headroom``,
    ``--schematic``). The gate lines sit at 5/7 of ``vdd`` while the summing
    lines sit a fixed load drop below ``vdd``, so from 1.32 to 1.08 V the
    drains fall about 50 mV more than the gates. The ff threshold leaves the
    sources high as well. Two mends were tried in bench runs at
    fast_hot_1v08 and not taken. Commutator switches of 14, 16 and 20 um gave
    86.3, 94.2 and 103.2 mV, but the output pole grew from 0.427 to 0.451,
    0.467 and 0.504 ns (``array_weights``). ``vgate`` at 11/16 of ``vdd``
    gave 106.3 mV, but it lowers the unit sources at slow_cold by the same
    amount. There the 32 uA coarse source already falls to 78.6 mV of
    drain-source voltage at its lowest point in the run, below the 0.15 V of
    the plan's stack, and 69.7 mV with the lower ``vgate`` (the
    ``interp_headroom`` deck with probes added on the sources, bench runs). A ``vgate`` that
    follows the pair's gate-source voltage from a replica, rising at ss and
    cold and falling at ff and hot, would serve both corners. It is not
    built, and the miss stands in section 5.1 of the design.

9.2 Slicer flip point moves with the passives
    The decision flips 2.23 LSB before the tone's crossing at slow_cold_bcs
    and 1.54 LSB after it at fast_hot_wcs, against 0.01 and -0.58 LSB at
    slow_cold and fast_hot. At typical the input path lags by 4.0 LSB
    without the coupling's phase advance (0.5 pF made 50 pF), 2.0 LSB of it
    from the 1 kOhm source (bench runs of the slicer_offset deck). The phase
    advance of the rppd and cap_cmim high-pass falls as the passives' RC rises, while the preamp's
    rppd load lag rises with it, so the two move apart from bcs to wcs by
    about 2 LSB. A slower latch samples later, which moves the flip earlier
    at ss and low supply. The offset is the same for every delay at one
    corner, so row 3's zero-delay subtraction removes it and no row is
    missed. It is not mended.
