================================================================================
KITAP design
================================================================================

1. Operation
================================================================================

KITAP is a bang-bang delay-locked loop that aligns the rising edge of its
recovered clock ``pi_clk`` with the rising zero crossing of a 100 MHz tone and
reports the phase as an 8-bit code. One LSB is 1.40625 degrees, or 39.0625 ps
at 100 MHz. The architecture follows the published loop in *Multimodal
Portable Functional Brain Imaging Chip* (section II.C, Fig. 8 to 10), which was
built in 0.18 um at 1.8 V. KITAP moves it to sg13_lv devices on IHP SG13G2 at
1.2 V.

A static divide-by-two turns the 200 MHz reference into four square waves
``ph0`` to ``ph3`` in quadrature. Four charge pumps integrate them into
triangles on cap_cmim. The interpolator weights the in-phase pair (``tri0``
against ``tri2``) and the quadrature pair (``tri1`` against ``tri3``) with a
64-cell current-steering array, steered in 15 segments, and sums the result
into a resistive load. A
squarer turns the sum into ``pi_clk``. On each rising edge of ``pi_clk`` the
slicer samples the tone, so a high decision means that the clock is late. Two
latches retime the decision on the falling edge, and the integrator, which
runs on ``pi_clk`` itself, steps the code down when late and up when early.

.. code-block:: text

    clk200 -> divider -> 4 pumps -> tri0..3 -> pi_input -> pi_array -> squarer -> pi_clk
    rst_n  ->  ph0..3                          (signs,     (64 cells,               |
                                                coupling)   15 segments)             |
    sig_p, sig_n -> slicer <---------------------------------------------------------+
                      | dec
                    retime -> late -> kitap_ctrl -> coarse_select[6:0], fine_select[7:0],
                                                    neg_a, neg_b
    kitap_bias -> vbn, vbp, vcm, vgate

1.1 Linear interpolation
------------------------------------------------------------------------------

Within a quadrant both selected triangles run on straight segments of equal
slope. The zero crossing of ``n_I f(tri_I) + n_Q f(tri_Q)`` then moves by
``n_Q/64`` of 90 degrees, provided that every conducting pair has the same
transfer ``f``. Each of the 64 cells therefore owns two small pairs, one on
each channel, and its unit current flows into one of them. A pair is never
shared between cells, so a phase is weighted by its cell count and not by the
transconductance of a shared tail, which would grow with the square root of
the count and leave about 3 LSB of INL.

1.2 Code and sign chain
------------------------------------------------------------------------------

For a code ``c`` the quadrant is ``q = c[7:6]`` and the position is
``k = c[5:0]``. The following table gives the decoding.

=================  ==========================  ==========================
Signal             Even quadrant               Odd quadrant
=================  ==========================  ==========================
cells on tri1/3    ``n_Q = k``                 ``n_Q = 64 - k``
``neg_a``          ``q[1] xor q[0]``           ``q[1] xor q[0]``
``neg_b``          ``q[1]``                    ``q[1]``
=================  ==========================  ==========================

The array is steered in 7 coarse segments of 8 cells and 8 fine segments of
one cell. ``n_Q`` is split as ``8a + b`` with ``a = min(7, floor(n_Q/8))``
coarse and ``b = n_Q - 8a`` fine segments on the quadrature channel, both
thermometer-coded from bit 0 (``coarse_select``, ``fine_select``), so
``n_Q = 64`` puts every segment there. A channel changes sign only while it
carries no cells, and code 255 wraps to
0 in the same way. The divider gives ``ph0`` from the slave, ``ph1`` from the
master's complement, ``ph2`` from the slave's complement and ``ph3`` from the
master, so ``ph(p+1)`` lags ``ph(p)`` by 90 degrees. A higher code therefore
delays ``pi_clk``, a late decision lowers the code, and the loop settles on
the tone's rising crossing. Reset holds both divider latches low, so the phase
of ``ph0`` against ``clk200`` is fixed by the reset release. ``ph0`` leaves
``kitap_core`` as a port, to serve as the modulation clock of the light
source, so the tone follows the divider's phase whichever reference edge the
reset released.

1.3 Integrator
------------------------------------------------------------------------------

``kitap_ctrl`` holds an accumulator of 8 integer and 3 fractional bits that
wraps around the circle. After reset or load it steps 2 LSB a cycle. With the
two-cycle latency these coarse steps settle into a limit cycle about 6 codes
wide. At the third reversal of ``late`` the accumulator is set to the centre
of the last two turning points, which lies within about 1 LSB of the lock,
and the integrator steps 1/4 LSB from there. Without that restart the fine
steps had to walk up to 6 codes at 4 cycles a code. After 64 fine cycles it
raises ``locked``. A run of 32 equal decisions in fine steps means that the
tone has moved away, so it clears ``locked`` and restores 2 LSB steps. The
decoder drives ``coarse_select``, ``fine_select``, ``neg_a`` and ``neg_b``
from flip-flops loaded with the decoded next code, so no decoding glitch
reaches the array. A decision taken
at edge ``n`` is retimed by the falling edge, taken by the integrator at edge
``n+1``, and reaches the array 2 ns later, well before edge ``n+2``.

2. Blocks at 1.2 V
================================================================================

The published loop ran from 1.8 V. At 1.08 V, the low end of the supply, the
stacks of the 0.18 um blocks do not fit, and every block changed as the
following sections state. Long channels help, because the sg13_lv NMOS
threshold falls from about 0.50 V at L = 0.13 um to about 0.20 V at
L = 10 um (SG13G2 process specification, section 2.1).

2.1 Bias
------------------------------------------------------------------------------

A beta multiplier with an rsil source resistor sets a 5 uA reference. Its
core stacks one PMOS and one NMOS gate-source drop at W/L = 4, in moderate
inversion, so it needs about 0.8 V and works at 1.08 V and 0 C. Deep weak
inversion was tried and spread the current by +34 and -25 % over the
corners, against -18 and +22 % now. A start-up device lifts the NMOS gate
while a copy of the core current is absent. The outputs ``vbn`` and ``vbp``
come from branches of four unit diodes at 20 uA, so the large mirror load of
the other blocks does not slow the start-up. ``vcm`` is half of ``vdd`` and
``vgate`` is 5/7 of ``vdd``, both from rppd dividers decoupled by cap_cmim.
``vbn`` and ``vbp`` carry 2.4 pF of cap_cmim each, because the pumps'
switching kicks them through their sources' gate overlap and the pumps'
balance follows the ripple (design note 1.6).
Every mirror in the design copies the 2 um unit at the same length, because a
single wide device carried 28 % more current than unit-width fingers of the
same total width.

2.2 Divider and charge pumps
------------------------------------------------------------------------------

The divider is a static master-slave toggle of differential
transmission-gate latches with clocked keepers, driven by a phase splitter
and reset asynchronously with both latches low. The four outputs are buffered
by equal inverters, so the rising-edge skew is 7 ps or less at every corner.
Each pump switches a 40 uA PMOS source and NMOS sink into 0.84 pF of
cap_cmim. The triangles are centred on ``vcm`` by an rppd leak with a time
constant of about 130 ns, because at 1.08 V the source and switch need about
0.35 V at each rail. The sink is trimmed against the charge that the source
stores while it is off, which would otherwise lift the triangle's mean.

2.3 Interpolator
------------------------------------------------------------------------------

Each gate line is fed through its own cap_cmim from its own triangle and
biased at ``vgate`` through 25 kOhm of rppd, because no single common mode
keeps both the pumps and the array stack saturated at 1.08 V. A cell is a
unit source and two unit pairs with no cascode, because source, switch,
pair and load fit 1.08 V only without a cascode or a second switch in
series.

The channel signs are set at the array's drains. The in-phase pairs of all
cells share two drain lines, as do the quadrature pairs, and each channel's
lines reach the summing lines through a commutator of four PMOS switches,
straight at ``neg = 0`` and crossed at ``neg = 1``, with its own inverter
pair on ``neg``. The gate lines are never switched, so a sign change moves
no charge between triangles. Before this change the signs were swapped
ahead of the coupling capacitors, and each swap stepped the gate lines'
differential cycle mean by -15.3 mV (code 56 to 64), +5.8 mV (128 to 136),
+7.5 mV (184 to 192) and -4.9 mV (248 to 0) at slow_cold, decaying over
100 to 200 ns (``interp_signs`` bench run at slow_cold on the earlier
netlist). The neutralisation capacitors run from each gate line to the
opposite drain line of its channel, so they commutate with it. In the loop
a sign change carries at most one unit, because the code moves by 2 LSB a
cycle at most, so about 1.6 fC moves during the break. The interpolator
bench's 8-code steps carry up to 8 units through a change.

The switches carry one side's share of the summing current, up to about
190 uA. They are 10 um wide. At 6 um the smallest margin of a conducting
pair above its saturation voltage was 50.8 mV at fast_hot, against the
0.1 V that R14 asks, at 9 um 98.5 mV and at 10 um 103.8 mV
(``interp_headroom`` with device probes, ``--schematic`` bench runs). The
output pole with 10 um switches was 0.455 ns at typical and 0.499 ns at
slow_cold, and ``array_weights`` read 0.047 and 0.043 LSB there (schematic
bench runs with the estimated wire loads that the schematic then carried).
The drawn array's figures are in section 4.4.

Every code step turns pairs on or off, and their sources' jump puts charge
on the gate lines. The gate bias must clear it before the next codes. The
following table gives the interpolator bench at slow_cold with each code
held for 20 ns and for 40 ns, and at fast_hot, for four values of the bias
resistor (schematic bench runs with the squarer behind an RC on its
bias). A code that moves with the hold time reads the residue of the
codes before it, and the high-pass of a small resistor bends the
triangles, which the fast_hot INL shows.

=============  ==============  ==============  ================  ============
Gate bias      INL slow_cold,  INL slow_cold,  Largest move      INL fast_hot
               20 ns a code    40 ns a code    of a code, LSB
=============  ==============  ==============  ================  ============
200 kOhm       1.87            1.46            0.60
100 kOhm       1.23            1.00            0.49
50 kOhm        0.83            0.70            0.26              0.72
33 kOhm        0.55            0.43            0.23              1.01
25 kOhm        0.52            0.52            0.14              1.29
=============  ==============  ==============  ================  ============

25 kOhm is taken, the only value whose codes move by less than 0.2 LSB.

The squarer amplifies the sum in three differential stages ahead of a
differential-to-CMOS stage, so no single-ended threshold sets the edge
under mismatch. The input pair is 16u/0.5u with rppd loads (gain 4.7,
0.3 V of drop at every corner), the second stage is small so the first
stays fast, and the third carries a phase advance of 12 fF across its split
sources, which cancels the lag of the first two. The last stage drives
minimum PMOS diodes, mirrored to a rail-to-rail output, then three
inverters drive ``pi_clk``. It draws about 59 uA at typical and 75 uA at
fast_hot. Its tails sit behind 100 kOhm and 1 pF from ``vbn``, because
their kicks on ``vbn`` reached the pumps at the crossing's phase and moved
the triangles' means with the code (design note 6.4). Its input offset
sigma is 3.86 mV (30 fixed-seed samples of ``squarer_offset`` at
typical). Its delay from the sum's rising zero crossing to ``pi_clk`` is
about 1.3 ns at typical and varies over the 32 codes by more than the
20 ps that the INL split gives it in some corners and samples (design
note 7.3).

2.4 Slicer and retiming
------------------------------------------------------------------------------

The tone is AC-coupled by 0.5 pF of cap_cmim into a preamp whose input is
biased at 0.675 of ``vdd`` by its own divider, so the tone's common mode no
longer has to suit the input pair. The preamp is a resistively loaded NMOS
pair with a gain of 4.7 and a 100 uA tail. It divides the StrongARM's offset
and keeps the latch's kickback out of the 1 kOhm source. The coupling corner
sits at about 8 MHz, where its phase advance cancels the lag of the source
resistance and of the preamp's output pole. The decision flips 0.14, 0.01
and -0.58 LSB from the tone's crossing at typical, slow_cold and fast_hot,
and up to 2.2 LSB from it where the passives run against the transistors
(section 5). Each StrongARM output drives
an inverter ahead of the NAND SR latch, because the latch's own input load
depends on its state and gave 1.9 LSB of hysteresis. Two static latches
retime the decision on the falling edge of ``pi_clk``.

3. Verification
================================================================================

Every bench is a plain ngspice deck in ``benches/`` that ``signoff`` runs at
the three corners of the following table, with the kit's corner models and
the supply as ``{vdd}``. The integrator runs inside the deck through d_cosim,
Verilated into a library with the benches' own shim,
``benches/kitap_ctrl_cosim.cpp``. Each instance of the integrator owns its
Verilator context and model, and every step of the logic reports all 26
outputs, so d_cosim posts each output that differs from what XSPICE holds
(design note 4.19).

==========  =======  ======  =====  ==============
Corner      Process  Supply  Temp   Passives
==========  =======  ======  =====  ==============
typical     tt       1.20 V  27 C   typical
slow_cold   ss       1.08 V  0 C    wcs
fast_hot    ff       1.32 V  85 C   bcs
==========  =======  ======  =====  ==============

The benches and their figures are listed in the next table. Figures from the
records (lock, tracking error, INL, flip point) are computed by
``scripts/figures.tcl`` after each run, with the circular arithmetic of
``scripts/measure.tcl``.

=============  ============================  ==================================
Bench          Circuit                       Figures
=============  ============================  ==================================
acquire        whole loop                    lock_cycles, start_distance_lsb,
                                             locked, fine_start_cycle,
                                             first_ph0_edge_ns
tracking       whole loop, a search run and  phase_error_lsb,
               four scored runs              start_distance_lsb, idd_ma
interpolator   bias, quadgen, kitap_interp,  inl_lsb, step8_ps,
               kitap_ctrl                    divider_skew_ps, idd_ua,
                                             squarer_delay_spread_ps,
                                             channel_a_offset_mv,
                                             channel_b_offset_mv
slicer_offset  bias, slicer, retime          phase_offset_lsb, dec_late_100ps
startup        bias with its mirror loads    settle_ns
quadgen        bias and quadgen              triangle levels, divider_skew_ps
array_weights  pi_array alone                inl_lsb, output_pole_ns
=============  ============================  ==================================

The design benches below answer the review's findings and are run outside
CI, one corner at a time, with ``signoff sim``.

===============  ===================================================
Bench            What it shows
===============  ===================================================
interp_settle    phase drift at code 0 after the restart (R7, R18)
interp_sweep     codes 56 to 120 and back (R8)
interp_quadrant  codes 0 to 64 in steps of 4 (R1)
interp_signs     gate-line and triangle cycle means across every sign
                 change, and every rising crossing of ``pi_clk`` (R16)
interp_headroom  smallest saturation margin of a conducting pair and
                 the commutator's drop (R14, ``--schematic``)
squarer_offset   squarer input offset at the ``pi_clk`` edge
squarer_delay    squarer delay over the array's crossing slopes
reset_phase      locked code with the reset one clk200 cycle later (S1)
===============  ===================================================

The whole-loop and interpolator benches first run bias, quadgen and pi_input
alone for 1.5 us into periodic steady state, with each gate line loaded by
0.18 pF in place of the array and each triangle and gate line started where
the running loop has it at the reset's release. The main run then starts
from the state that the pre-run reached: the triangles, the gate lines,
both switch drains of every pump, the divider's latches, vbn, vbp, vcm and
vgate are carried over, and the divider runs on without a reset. clk200
rises 0.1 ns after every multiple of 5 ns, so the divider is quiet at the
restart. Only the array, the squarer, the slicer and the logic start in
the main run. ``interp_settle`` holds code 0 for 1.5 us and reads the
phase's drift after 0.1 us (R7 and R18 of the design review). A figure
read in time is only as good as the state it starts from, so the
interpolator bench prints the largest change of a slow node's cycle mean
between the two cycles that each code holds, and the tracking bench the
change between the first and the last of each scored run's 32 averaged
cycles, for the triangles (``settle_triangle_mv``), the gate-line
differences (``settle_gate_mv``) and vbn, vbp, vcm and vgate
(``settle_bias_mv``). The tone
enters through 1 kOhm a side and starts at a rising zero crossing, clk200
enters through 50 Ohm with 50 ps edges, and the logic's line drivers are
d_cosim bridges on ``vddd`` with 100 ps edges, 2 ns after ``pi_clk``, the
late end of the window of 1 to 2 ns in which the flow must deliver them.

The acquire and tracking runs are sized to their windows. A run stops at
set times, finds in its code record the cycle whose change is first not a
2 LSB step (the start of the fine steps, as ``scripts/measure.tcl`` defines
it) and resumes only as far as its figures need (ngspice's ``stop when``
and ``resume``). The acquire bench starts 110 codes above the lock at
typical, looks at its record every 10 cycles from cycle 40, and runs to 40
cycles after its fine steps began, 132 cycles at most: a lock within 8
cycles of that start and the 32 cycles that define the final code. The
tracking bench first runs a search from code 40 at zero delay, which ends
12 cycles after its fine steps began, 33 cycles at most, and whose last 8
cycles give the corner's lock. Each scored run is then preset 3 codes
above its expected lock and ends 40 cycles after its fine steps began, 65
cycles at most. Its 32-cycle average begins 8 cycles after that start, and
the zero-delay run's average places the presets of the delayed runs and
gives the supply current. The interpolator benches share
``benches/kitap_interp.inc``, which drives the array through ``kitap_ctrl``
with load held high, so every code reaches the array 2 ns after a ``pi_clk``
edge as in the loop. Each code is held 2 cycles, and its edge is the last
one before the next code.

3.1 Simulation cost
------------------------------------------------------------------------------

The CI run of 6744638 (``.ci/run`` on a clean clone, 8 cores, an empty
HOME), with the extracted array in every bench, took 47 min 27 s of wall
time and 220.8 CPU minutes (the ``times`` line: 220 min 16.8 s of user and
29.7 s of system time for the children), over the budget of 200 CPU and 45
wall minutes. Two earlier CI runs of the same circuits and netlist, whose
commits are not on main and whose figures agree to the last digit, took
46 min 24 s and 228.1 CPU minutes (227 min 27.8 s and 36.0 s) and 42 min
40 s and 201.7 CPU minutes (201 min 11.8 s and 32.5 s). The CI run of
5b2e27e, whose netlist is the same, gave the same figures in 49 min 30 s
and 235.8 CPU minutes (235 min 13.8 s and 32.6 s), its benches 47.8
(acquire), 80.1 (interpolator) and 98.0 (tracking). The next table
gives each bench's CPU minutes, each run's own elapsed time with the
machine loaded by the other runs, against the CI run of e4a14dd on the
schematic array.

================  =====  ==========  ==========  ==========  ==========
Bench             Runs   Extracted,  Extracted,  Extracted,  Schematic,
                         6744638     first       second      e4a14dd
                                     earlier     earlier
================  =====  ==========  ==========  ==========  ==========
acquire           3      45.0        50.3        40.3        38.5
interpolator      8      73.4        83.5        66.9        63.1
tracking          3      93.1        85.3        85.1        77.3
================  =====  ==========  ==========  ==========  ==========

The array's configuration (layout, DRC, LVS, extraction, three
array_weights runs and its planted slip) took about 2.7 CPU minutes
(158.8 s of user time in a run of the same files outside CI). The
whole-loop rate is about 7.6 CPU s a 10 ns cycle in the acquisitions
(860 to 921 s a run for the pre-run and 100 to 112 recorded cycles) and
about 7.9 CPU s in the tracking runs' scored part (1576 s at typical for
four runs of about 50 cycles), estimates from the runs' elapsed times in
the CI run of 6744638; the first earlier run gave 8.5 and 7.2 (965 to
1034 s, and 1438 s).
Alone on the machine, an interpolator run at typical took 432 s on the
extracted array against 391 s on the schematic (bench runs), about 10 %
more; in CI the runs took 498 to 716 s, because eight simulations share
the memory of the machine. The tracking corners start only when the first
interpolator runs end, about 12 minutes in, and end last, so they set the
wall time.

Cuts made for the extraction: grounding its couplings under 0.1 fF and
dropping its shorted dummy resistors (design note 8.12). Grounding every
coupling under 1 fF as well took the factoring of an interpolator run at
typical from 46 to 39 s and moved its INL by 0.05 LSB (direct runs of the
bench's deck); it was not taken for a 2 % gain. ngspice's KLU solver
(``.options klu``) stopped on a singular matrix at the extraction's
floating nodes and lost the schematic bench's first edge, so it was not
taken either. The next cuts, not yet tried: starting the tracking corners
first, which the order of the locked rows sets, by splitting the tracking
deck's search run from its scored runs; and a shorter lead-in than the
interpolator bench's 100 ns before its first code, which R18's 20 ns
settling would allow. How many CPU minutes a 2-core machine needs has not
been measured. The miss stands in ``signoff/pending`` (``ci_cost``).

The CI run of ba17dcc (``.ci/run`` on a clean clone, 8 cores, schematic,
an empty HOME) took 33 min 49 s of wall time and 163.9 CPU minutes (the
``times`` line: 163 min 30.6 s of user and 20.9 s of system time for the
children). Its benches took 40.4 CPU minutes (acquire, 3 runs), 66.1
(interpolator, 8 runs) and 64.7 (tracking, 3 runs), each run's own elapsed
time with the machine loaded by the other runs. The whole-loop rate is
about 7.5 CPU s a 10 ns cycle in the acquisitions (789 to 846 s a run for
the pre-run and 107 to 112 cycles) and about 5.5 CPU s in the tracking
runs (1223 to 1340 s for the pre-run, a search of 30 to 33 cycles and four
runs of 49 to 51), estimates from the runs' elapsed times. The
interpolator runs are 36.1 minutes over their share of the plan; the
tracking and acquire benches leave 34.9 minutes of their shares unused,
which pays for all but 1.2 minutes of it, and the whole run stays inside
the budget of 200 CPU and 45 wall minutes.

The CI run of 6a105ab (``.ci/run`` on a clean clone, 8 cores, schematic)
took 37 min 14 s of wall time and 177.0 CPU minutes (the ``times`` line:
176 min 37 s of user and 26 s of system time for the children), while
lower-priority design runs shared the machine. Its benches took 41.1 CPU
minutes (acquire, 3 runs), 66.0 (interpolator, 8 runs) and 70.4 (tracking,
3 runs), each run's own elapsed time. Against the CI run of 3b6628f below,
the interpolator runs grew from 40.3 to 66.0 minutes and the acquisitions
from 22.7 to 41.1: the squarer holds 25 MOS in place of 14, the bench's
pre-run carries more nodes, and the loop's lock moved, so the acquisitions
and the tracking searches run longer. The whole-loop rate from the
acquisitions is about 6.5 CPU s a 10 ns cycle (13.7 CPU minutes a run for
the pre-run and about 110 cycles), an estimate from the runs' elapsed
times. The interpolator bench is 36 minutes over its share of the plan,
and the tracking bench's spare 19.6 minutes does not pay for it, but the
whole run stays inside the budget of 200 CPU and 45 wall minutes.

The earlier figures follow.

The cost of a run follows its MOS count, because ngspice spends nearly all
its time loading device equations. The segmented array cut the array from
832 to 391 MOS and the interpolator bench from about 986 to 545. The whole
CI run is held to 200 CPU minutes and 45 minutes of wall time on 8 cores, so
that a machine with 2 cores stays inside CI's 120 minutes. The CI run of
3b6628f (``.ci/run`` on a clean clone, 8 cores, schematic) took 24 min 15 s
of wall time and 119.5 CPU minutes (the ``times`` line: 119 min 15.6 s of
user and 16.0 s of system time for the children). Its benches took the
following times, ngspice's own elapsed time of each run, which is one
thread:

================  =====  ================  ============  ==================
Bench             Runs   CPU minutes       Plan budget   Simulated cycles a
                         (all runs)        (CPU min)     run
================  =====  ================  ============  ==================
tracking          3      50.9              90            pre-run, search of
                                                         25 to 34, four of
                                                         53 to 56
acquire           3      22.7              50            pre-run and 104 to
                                                         115
interpolator      8      40.3              30            pre-run and 77
================  =====  ================  ============  ==================

The slicer_offset and startup runs print no time; each slicer_offset sample
took about 10 s from its deck to its log, and the 30 samples ran within
2 min 37 s of wall time on the 8 cores. The tracking bench,
17 minutes a corner, is the longest path. The interpolator bench is 10
CPU minutes over its share of the plan, and the whole run 80 CPU minutes
inside the budget. In the tracking runs at typical the scored runs took
3.7 to 4.3 CPU s a 10 ns cycle of the whole loop, and the pre-run and
search together 161 s.

==========================================  ===============  ================
Run                                         CPU s a cycle    Run
==========================================  ===============  ================
whole loop, first array, trapezoidal        15               earlier CI run
whole loop, segmented array, trapezoidal    8.5              bench run
whole loop, segmented array, gear           about 12         CI run of 21f149f
whole loop, segmented array, trapezoidal    3.7 to 4.3       CI run of 3b6628f
with xmu 0.45
interpolator bench, segmented array, trap   7.3              bench run
==========================================  ===============  ================

The CI run of ffa5659, before the cuts below, took 75 min 52 s and 348 CPU
minutes. Two cuts brought it to the figures above:

* Runs sized to their windows (section 3). A tracking corner now simulates
  243 to 256 whole-loop cycles in place of 302, and an acquisition 104 to
  115 in place of 118.
* Damped trapezoidal integration (``xmu=0.45``) of the whole loop at a
  relative tolerance of 1e-3, in place of gear (design notes 4.9 and 4.13).

The rates of the CI runs also depend on how many simulations share the
machine: in the CI run of 21f149f eight ran for its first 40 minutes, and
CPU time itself grows with the load. How many CPU minutes a machine with
fewer cores needs has not been measured.

Against the CI run of ffa5659 the tracking error moved by -0.08, -0.06 and
-0.13 LSB at typical, slow_cold and fast_hot, the supply current by
0.001 mA, and lock_cycles by none; the interpolator, slicer and start-up
figures are equal. The start distances of the tracking runs moved by
-0.19, -1.10 and -0.13 LSB, because the presets of the delayed runs now
come from the zero-delay run's 32-cycle window rather than its cycles 36
to 51, and the search run's lock from 8 cycles in place of 4.

Cuts tried and not taken
~~~~~~~~~~~~~~~~~~~~~~~~

A relative tolerance of 2e-3 would save another quarter, but it moved the
slow_cold tracking error by 0.75 LSB and the interpolator's INL by 0.4 LSB
at typical (design note 4.13). One cycle a code in the interpolator bench
would save about 40 % of its main run, but it moved the INL at slow_cold
from 4.61 to 6.27 LSB (note 4.13), because the bench then reads the sign
swaps' decaying residue (note 6.1). A shorter pre-run was not taken: the
gate lines of the pre-run settle with a time constant of about 0.27 us
(ga_p 0.9400, 0.9353, 0.9337, 0.9330 and 0.9328 V at 0.3, 0.6, 0.9, 1.2
and 1.5 us), so taking 1.5 us as settled, a pre-run of 0.9 us leaves about
0.9 mV on ga_p and one of 0.6 us about 2.5 mV, or about 26 and 74 ps of
crossing at the gate lines' 34 mV/ns (0.7 and 1.9 LSB).

The options were first compared on the typical tracking deck that
``signoff sim`` wrote, cut to its 1.5 us pre-run and one 0.3 us run from
code 43 at zero delay, six copies side by side on the 8-core machine
(schematic). ngspice's own counts of the 0.3 us run (30 cycles):

==========================================  ==========  ==========  ========
Options                                     analysis s  accepted    rejected
==========================================  ==========  ==========  ========
gear, reltol 1e-3                           160.3       9709        2910
trap, reltol 1e-3                           127.4       7618        1806
trap, xmu 0.45, reltol 1e-3 (the loop now)  121.2       7552        1788
trap, xmu 0.4, reltol 1e-3                  122.8       7500        1816
gear, reltol 2e-3                           126.4       7879        2088
trap, xmu 0.45, reltol 2e-3                 95.3        6181        1148
==========================================  ==========  ==========  ========

The pre-run of bias, quadgen and pi_input cost about 64 s of the 227 s
that each of these gear runs took in all.


4. Interpolator array layout
================================================================================

``kitap_pi_array`` is drawn by ``layout/kitap_pi_array.tcl``, which places
the kit's Magic device generators and draws every wire as a box. ``make
layout`` runs it in Magic and writes ``build/gds/kitap_pi_array.gds``, and
``layout/mend_gds.py`` then adds the EXTBlock layer to each rppd and rhigh
and the nSD layer to each rhigh, which Magic leaves out of its GDS.
``signoff/kitap_pi_array.toml`` signs the drawn array off on its own with
the ``array_weights`` bench, capacitance only.

4.1 Floorplan
------------------------------------------------------------------------------

The block is 138.6 um wide and 488.0 um tall (67,630 um^2). The 64 unit
cells form an 8 by 8 grid at a column pitch of 8.8 um, inside a ring of
dummy cells. Each cell holds its four 1u/0.5u pair transistors in a row,
their four rhigh resistors (0.5 um by 29.4 um, straight, ``bar 0``) above
or below them, and beyond the resistors' far ends its two 0.5u/0.13u
steering switches, its 1.6u/2u source and its two 0.5u/0.13u pull-ups.
Rows are mirrored in pairs, so the two rows of a pair face one near channel
that carries the gate and drain lines, and two neighbouring pairs share a
far channel. From each row outwards the far channel holds the switches,
the source with its ``vbn`` line, a substrate tie line, and a well shared
with the next row that holds a well tie line to ``vdd`` and the pull-ups.
A pair of rows is 93.8 um tall. The dummy cells hold the same four rhigh
resistors with both ends on ``vss`` and no transistors. The following
table lists where the other parts sit.

====================  ==========================================================
Part                  Place
====================  ==========================================================
Gate and drain lines  Metal3 in the four near channels, out to eight Metal4
                      spines on the array's right side
Select tracks         Metal4 over each column at a 0.6 um pitch, ``sela`` and
                      ``selb`` of each segment in the column, down to 30
                      Metal3 buses
Select drivers        15 pairs of inverters, one a segment, along the lower
                      edge under the buses, with the select inputs at the edge
Neutralisation        Four cap_cmim above the commutators, top plate on the
                      gate line
Commutators           Two common-centroid quads right of the spines at the
                      array's mid-height, each with its two inverters on its
                      right
Loads                 Two rppd under the commutators, between two rppd dummy
                      strips tied to ``vdd``
Supplies              ``vdd``, ``vbn`` and ``vss`` spines on the left, ``vss``
                      and ``vdd`` lines on the right, joined to the drivers'
                      rails
====================  ==========================================================

4.2 Matching
------------------------------------------------------------------------------

Each coarse segment takes two quads of cells, one near the grid's centre and
one far from it, placed at (r, c), (7-r, c), (r, 7-c) and (7-r, 7-c). Its
centroid is the grid's centre, so a linear gradient in either direction
leaves its weight exact, and the pairing of a near and a far quad evens out
most of a radial gradient: the mean square distance of a segment's cells
from the centre lies between 10.5 and 13.5 cell pitches squared. The eight
fine cells take the centre, and each next fine cell sits opposite the last,
so every even count of fine cells has its centroid at the centre. The next
table gives the segment of each cell (C for coarse, F for fine), with row 7
at the top and column 0 at the left.

===========  ====  ====  ====  ====  ====  ====  ====  ====
Row, column  0     1     2     3     4     5     6     7
===========  ====  ====  ====  ====  ====  ====  ====  ====
7            C0    C1    C3    C5    C5    C3    C1    C0
6            C2    C6    C4    C2    C2    C4    C6    C2
5            C4    C5    C1    C0    C0    C1    C5    C4
4            C6    C3    F6    F2    F1    F5    C3    C6
3            C6    C3    F4    F0    F3    F7    C3    C6
2            C4    C5    C1    C0    C0    C1    C5    C4
1            C2    C6    C4    C2    C2    C4    C6    C2
0            C0    C1    C3    C5    C5    C3    C1    C0
===========  ====  ====  ====  ====  ====  ====  ====  ====

Every cell keeps its own pairs, degeneration resistors, source, switches
and pull-ups, and steers its own unit current, so a segment's cells share
only their two select lines. The two cells of a coarse segment in one
column share that column's two tracks.

Each near channel is symmetric about its centre. From the top it carries
``ga_p``, ``gb_p``, a ``vss`` shield, ``da_n``, ``db_n``, ``db_p``,
``da_p``, a ``vss`` shield, ``gb_n`` and ``ga_n``, so every p line has an n
line at the same distance from the two rows. The drain lines are 1.6 um
apart and 1.4 um from the shields, centre to centre, and substrate ties under the shields keep
every pair transistor within 3 um of a tie.

4.3 Commutators
------------------------------------------------------------------------------

Each commutator is a 2 by 2 quad of its four 10u/0.13u PMOS switches. The
straight pair (gate ``neg_s``) sits on one diagonal and the crossed pair
(gate ``neg_n``) on the other. The upper row joins ``d_p`` between its two
switches and the lower row ``d_n``, and the left column joins ``out_p`` and
the right column ``out_n``. Each summing line therefore meets one straight
and one crossed switch of each channel, each drain line one switch to each
summing line, and the wiring is the same whichever gate line is low. The
two quads share one column, so ``out_p`` and ``out_n`` run as two Metal4
lines 3.6 um apart from the upper quad down to the loads.

4.4 Extraction
------------------------------------------------------------------------------

Magic extracts capacitance only. The next table gives each line's total
extracted wiring capacitance, which replaces the estimates of 30 fF on each
gate and drain line and 20 fF on each summing line that the schematic
carried before (netlist of ``make netlist`` at 6744638, the commit of the CI
run in README).

============  ======  ============  ======
Line          fF      Line          fF
============  ======  ============  ======
``ga_p``      147.3   ``ga_n``      158.5
``gb_p``      163.8   ``gb_n``      152.1
``da_p``      144.9   ``da_n``      134.4
``db_p``      140.5   ``db_n``      144.0
``out_p``     22.8    ``out_n``     22.7
============  ======  ============  ======

A drain line gathers 64 drops of about 6.8 um on Metal2, about 350 um of
channel line and exit on Metal3 and 280 um of spine on Metal4. Of the
144.9 fF on ``da_p``, 48.7 fF go to ``vss``, 45.6 fF to the other drain
lines, 25.7 fF to the gate lines, 11.0 fF to the select tracks that cross
it and 13.1 fF to the cells' nodes. The p and n lines differ by up to
11 fF, because their spines and exits differ in length. Each coarse
segment's select lines carry 320 to 450 fF and each fine segment's 50 to
95 fF, and a cell's own ``srca``, ``srcb`` and ``tail`` about 1.4 fF each.

The following table gives ``array_weights`` on the extracted array at every
corner and on the schematic at typical (``signoff run
signoff/kitap_pi_array.toml`` and ``signoff sim --schematic``, bench runs
of the circuits of 6744638, the commit of the CI run in README).

===========  ===========  =========  ================  ========
Corner       Netlist      INL, LSB   Output pole, ns   gm, uS
===========  ===========  =========  ================  ========
typical      extracted    0.044      0.814             908.2
slow_cold    extracted    0.043      0.913             706.3
fast_hot     extracted    0.048      0.727             1255.3
typical      schematic    0.043      0.334             908.2
===========  ===========  =========  ================  ========

The static weights hardly move, because capacitance does not enter them.
The output pole does: the drain lines carry four to five times the 30 fF
that the schematic's estimate gave them, and the pole at typical is 0.814 ns
against 0.455 ns with the estimates and 0.334 ns with no wiring. Its share
of the interpolator's INL is given in section 4.5.

Magic leaves each resistor's body as a node of its own, joined to no device
and held only by its capacitance to every wire within 8 um. Those bodies
hold 1.63 pF, of which only some 60 fF couple to nets other than ``vss``,
but those couplings fill in the circuit matrix: an operating point and the
216-point AC sweep of ``array_weights`` took 25 s of analysis, 22 s of them
in factoring. The kit's rhigh and rppd models carry each body's
capacitance to the substrate already, so ``make netlist`` writes Magic's
netlist (``signoff extract``) without every capacitor that touches a node
with no device terminal (``scripts/reduce_netlist.tcl``). The same script
grounds each coupling under 0.1 fF between two nets other than ``vss`` and
``vdd``: its value goes from each of its two nets to ``vss``, and each
net's capacitors to ``vss`` are summed into one. Those 3,777 couplings hold
93 fF, under 2 % of the 5.13 pF kept, yet they took the factoring of an
interpolator run at typical from 46 to 150 s and its main part from 403 to
559 s, while its INL moved by 0.016 LSB (1.599 against 1.615 LSB, direct
runs of the bench's deck). The script also drops the 146 dummy resistors,
both ends on one rail, which carry nothing but added some 730 equations
(design note 8.12). Both configurations simulate the reduced netlist
(``extracted``), which keeps 1,504 capacitors.

.. figure:: pi_array_layout.png
   :width: 40 %

   The drawn array (``make layout-png``): the grid with its dummy ring and
   select tracks, the spines, capacitors, commutators and loads on the
   right, and the select drivers along the lower edge.

4.5 The extracted array in the benches
------------------------------------------------------------------------------

``signoff/kitap.toml`` gives kitap_pi_array its layout and the reduced
netlist as ``extracted``, so every bench that holds the array simulates
the drawn array among the other blocks' schematics. The next table gives
the rows that those benches carry on the extracted array and on the
schematic (the extracted figures from the CI run of 6744638, the schematic
ones from the CI run of e4a14dd, whose schematic array steered a segment
from the lower edge).

========================================  =====  =============  =========  =========
Figure                                    Limit  typical        slow_cold  fast_hot
========================================  =====  =============  =========  =========
Lock, cycles, extracted                   120    69             60         72
Lock, cycles, schematic                   120    72             66         67
Interpolator INL, LSB, extracted          3      1.60           1.79       1.38
Interpolator INL, LSB, schematic          3      0.89           0.73       1.57
INL in 5 samples, LSB, extracted          3      1.74 to 2.49
INL in 5 samples, LSB, schematic          3      1.26 to 1.69
Phase error, LSB, extracted               4      0.73           3.61       0.36
Phase error, LSB, schematic               4      1.24           1.42       2.72
Tracking start, LSB, extracted            8      3.5            3.5        3.5
========================================  =====  =============  =========  =========

Every row stays met, and the stretch row of 2 LSB at typical reads
1.60 LSB. The phase error at slow_cold keeps 0.39 LSB of margin. The
drain lines' share of the INL is modest: the same interpolator deck with
every capacitor on the four drain lines removed reads 1.54 LSB at typical
against 1.60 and 1.46 LSB at slow_cold against 1.79 (direct runs of the
bench's deck), so the output pole gives about 0.06 LSB at typical and
0.33 LSB at slow_cold. The schematic of the array that steers in each cell
reads 0.92 LSB at typical and 1.57 LSB at fast_hot (``--schematic`` bench
runs).

The first floorplan steered each segment from the lower edge, and its
tracks put 450 to 680 fF on a coarse segment's source nodes. On that
extraction the interpolator read 6.51 LSB at typical and 7.36 LSB at
fast_hot (bench runs of fc9d827's circuits), and the runs that located the
cause are in design note 8.10. Steering inside each cell (note 8.11) took
the source nodes to about 1.4 fF each.

5. Corner crossings
================================================================================

Beyond the three corners, each block's shortest bench is run once at the
crossings that the supply and temperature ranges allow. ``make crossings``
runs startup, quadgen, slicer_offset (one nominal run), array_weights and
interpolator at the corners of the following table, which
``crossings/kitap_crossings.toml`` adds to the sign-off configuration. CI
runs only the configurations in ``signoff/``, so it never runs these. KITAP
has no HBT, and the HBT corner follows the resistors and capacitors.

==============  =======  ======  =====  ==============
Corner          Process  Supply  Temp   Passives
==============  =======  ======  =====  ==============
fast_hot_1v08   ff       1.08 V  85 C   bcs
slow_hot_1v08   ss       1.08 V  85 C   wcs
slow_cold_bcs   ss       1.08 V  0 C    bcs
fast_hot_wcs    ff       1.32 V  85 C   wcs
==============  =======  ======  =====  ==============

The two low-supply crossings take the passives of the locked corner of the
same process, so they equal that corner with ``at`` on supply and
temperature. ``vddd`` follows ``vdd`` in every crossing. Run from the locked
configuration instead, array_weights at fast_hot with ``--at vdd=1.08 --at
temp=85 --at vddd=1.08`` read the same figures as fast_hot_1v08 to the last
digit (0.066456 LSB). Such a run needs one ``--at`` a name, because commas
make a sweep, and signoff refuses ``vddd`` for a deck that does not use it,
so startup, quadgen and slicer_offset then run at the corner's own
``vddd``. The crossings are therefore corners of their own, and a case that
must stay in CI is written as a row on the locked corner with ``at``.

The crossings configuration includes ``signoff/kitap.toml`` whole, so the
``layout`` key that kitap_pi_array gets there moves these runs to the
extracted array too. The array_weights and interpolator figures below are
from the extracted array; startup, quadgen and slicer_offset hold no array.

5.1 Results
------------------------------------------------------------------------------

The crossings of startup, quadgen and slicer_offset were run by ``make
crossings`` at commit e4cf36d on 23 December 2026, and their three corners
by one run of the same short benches (``signoff sim
crossings/kitap_crossings.toml startup quadgen slicer_offset
--corner typical,slow_cold,fast_hot --samples 0 -j 4``, the same commit
and day); these blocks have not changed since. The array_weights and
interpolator rows at the crossings come from ``make crossings`` on the
extracted array of the circuits of 6744638, the commit of the CI run in
README, and
at the three corners from that CI run. ``interp_headroom`` probes devices
inside the array, so it runs on the schematic only: its rows come from
``signoff sim crossings/kitap_crossings.toml interp_headroom --corner ...
--schematic -j 4`` at e4cf36d, whose array steered each segment from the
lower edge, and from design review R14.
The next table gives each bench's main figures, with the three corners
first. A blank is a figure that the reference run does not give. The
triangle rows come from quadgen: the largest distance of a triangle's cycle
mean from vcm, and the least distance of a triangle peak from either rail,
which the plan holds at 0.35 V or more for the pumps.

==================================  =======  =========  ========  =============  =============  =============  ============
Figure                              typical  slow_cold  fast_hot  fast_hot_1v08  slow_hot_1v08  slow_cold_bcs  fast_hot_wcs
==================================  =======  =========  ========  =============  =============  =============  ============
startup settle_ns                   46.5     61.8       37.0      48.5           63.4           57.5           33.1
startup icore_ua                    5.11     4.19       6.25      5.85           4.09           5.82           4.51
triangle swing, mV pp               212      150        292       260            152            241            184
largest triangle mean from vcm, mV  7.0      28.2       4.2       8.5            35.8           26.9           35.3
least peak to rail, mV              489      419        510       391            403            370            505
quadgen divider_skew_ps             6        7          5         6              8              7              5
quadgen idd_ua                      145.9    117.6      180.7     155.8          119.1          143.1          150.5
slicer phase_offset_lsb             0.14     0.01       -0.58     -1.17          0.25           -2.23          1.54
slicer idd_ua                       112.7    88.0       142.8     127.0          88.5           117.7          108.2
slicer dec_late_100ps               1        1          1         1              1              1              1
array_weights inl_lsb               0.044    0.043      0.048     0.067          0.062          0.074          0.032
array output_pole_ns                0.814    0.913      0.727     0.760          0.958          0.807          0.870
interpolator inl_lsb                1.60     1.79       1.38      1.34           2.49           1.81           1.60
squarer_delay_spread_ps             28.8     26.0       24.2      29.3           102.1          39.0           32.7
interpolator step8_ps               270.9    256.7      296.7     291.7          273.1          270.7          272.7
interpolator idd_ua                 334.8    256.8      432.6     383.6          265.4          341.3          329.9
settle_triangle_mv                  2.38     2.18       2.64      2.47           2.21           2.77           2.16
settle_gate_mv                      0.52     0.50       0.63      0.57           0.43           0.75           0.58
pair_margin_mv                               368.2      117.2     75.2           279.7          258.7          211.9
commutator_drop_mv                           47.4       125.5     105.8          52.7           98.8           63.3
==================================  =======  =========  ========  =============  =============  =============  ============

Every block starts and works at every crossing, and every row of the
specification that these benches carry holds there: bias start-up within
200 ns and interpolator INL within 3 LSB, 2.49 LSB at most (at
slow_hot_1v08; the stretch row of 2 LSB is judged at typical only). Three
figures of the plan are missed:

* At fast_hot_1v08 the smallest saturation margin of a conducting pair is
  75.2 mV, against the 0.1 V that the plan asks at the extreme corners
  (design note 9.1). It is not mended yet.
* The squarer's delay spread exceeds 20 ps at every crossing, and reaches
  102.1 ps at slow_hot_1v08, where the squarer's delay is about 1.9 ns and
  the sum crosses zero at 18 to 22 mV a 100 ps. It is the miss that
  ``signoff/pending`` already lists (design note 7.3); the INL that
  ``pi_clk`` carries there, 2.49 LSB, holds it.
* The slicer's decision flips up to 2.23 LSB before the tone's crossing at
  slow_cold_bcs and 1.54 LSB after it at fast_hot_wcs (design note 9.2).
  The offset is the same for every delay at one corner, so the zero-delay
  subtraction of row 3 removes it, and row 4 judges only its spread under
  mismatch.

No case is a row yet. The pair margin has no row of its own, and the
interpolator's INL meets its limit at every crossing.

5.2 Cost
------------------------------------------------------------------------------

``make crossings`` on the extracted array took 9 min 56 s of wall time and
38.8 CPU minutes on 4 cores (38 min 44.5 s of user and 6.5 s of system
time), while three other simulations shared the machine. On the schematic
array at e4cf36d it took 7 min 59 s and 27.9 CPU minutes. The next table
gives each run's CPU time on the schematic array, from ngspice's own count
for the interpolator (to the start of its measurements) and from the same
decks run again one at a time for the others.

=================  =================================  ===============
Bench              CPU minutes a run                  Runs
=================  =================================  ===============
startup            0.05                               4
quadgen            0.87 to 1.00                       4
slicer_offset      0.16 to 0.19                       4
array_weights      0.23 to 0.28, 1.50 at              4
                   slow_cold_bcs
interpolator       5.0 to 5.5                         4
interp_headroom    3.1 (12.4 for four runs)           4
=================  =================================  ===============
