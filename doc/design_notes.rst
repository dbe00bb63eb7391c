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
    (31 kOhm, 0.5 pF), so its lead cancels the lag, and the flip now lies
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

5.2 Slow drift after the start of a whole-loop run (open)
    In the tracking runs at slow_cold the code rises by about 3 codes over
    the 52 cycles of the runs in quadrants 0 to 2, while the run at 8.1 ns
    (quadrant 3) holds still. The acquisition at typical drifts by about
    1 code between cycles 70 and 112. A common drift largely cancels in the
    tracking error, which subtracts the zero-delay run, but it moves each
    run's average with the cycle at which its window starts. The time
    constant, several hundred ns, matches the gate-line coupling (230 ns)
    more than any bias node (35 ns or less). The interpolator alone shows
    the same drift at a constant code. ``interp_settle`` holds code 0 for
    1.5 us and its phase falls by 82 ps (2.1 LSB) after 0.1 us, with a time
    constant of about 250 ns (bench run at typical). The pre-run that sets
    the gate lines' starting values loads them with a fixed capacitor in
    place of the array, whose gate and neutralisation capacitance it leaves
    out, which is the first suspect. The interpolator bench reads this drift
    too, because it steps its codes in time.

6. Interpolator
================================================================================

6.1 INL at slow_cold over the limit with the loop's code timing (open)
    With codes and signs applied 2 ns after a ``pi_clk`` edge through
    ``kitap_ctrl``, as the loop applies them, the interpolator bench reads
    4.83 LSB at slow_cold, against 2.46 LSB for the earlier bench that
    changed its codes 1 ns after the clk200 grid. The unsegmented array in
    the new fixture reads 4.80 LSB, so the segments are not the cause. Each
    sign swap leaves 15 to 20 mV on the pump triangles and the gate lines,
    decaying over 100 to 200 ns, and its size and sign depend on the
    instant of the swap. A relative tolerance of 1e-4 lowers the figure to
    4.30 LSB, so integration accuracy accounts for about 0.5 LSB of it. The
    fix to try is the fallback of review finding R8, a swap at the crossing
    of the channel's triangles, retimed by ``ph0`` and ``ph1``. The steady
    state drift of note 5.2 adds to the error, because the bench steps its
    codes in time.

