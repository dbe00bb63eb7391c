# KITAP

KITAP is the phase-measuring delay-locked loop of a frequency-domain near-infrared spectroscopy receiver, as hard IP on IHP SG13G2 at 1.2 V. It locks a recovered clock to the rising zero crossing of a 100 MHz photon-density tone and reports the tone's phase as an 8-bit code of 1.40625 degrees (39.0625 ps) an LSB.

```
 clk200 --> divider --> 4 charge pumps --> tri0..tri3 --> pi_input --> pi_array --> squarer --> pi_clk
   rst_n -->  (ph0..ph3)                             (signs,       (64 units,                  |
                                                      coupling)     own pairs)                 |
 sig_p/sig_n --> slicer (coupling, preamp, StrongARM, SR latch) <------------------------------+
                   | dec
                 retime (falling edge) --> late --> kitap_ctrl (integrator, decoder)
                                                      | therm[63:0], neg_a, neg_b
                                                      +--> pi_array, pi_input
 kitap_bias --> vbn, vbp, vcm, vgate to every block
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, one cell a file. The integrator `rtl/kitap_ctrl.sv` is SystemVerilog, run inside ngspice through d_cosim with Verilator. The design is described in `doc/design.rst`, the review findings and their checks in `doc/design_review.rst`, and the failures met on the way in `doc/design_notes.rst`.

## Results

All figures are from schematic simulations (no block is drawn yet) and come from two kinds of run. The CI run is `.ci/run` on a clean clone of the first complete landing, which runs `signoff run signoff/kitap.toml`. A bench run is `signoff sim signoff/kitap.toml BENCH` on the landed benches, made after the CI run where a bench was mended (the slicer's level check, `doc/design_notes.rst` 4.5).

| Row | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| 1. Lock from 96 or more codes away | 120 cycles | 68 (from 118.5) | 70 (from 123.5) | 65 (from 112.5) | CI run, acquire |
| Whole loop locks (function rows) | 1 | 1 | 1 | 1 | CI run, acquire |
| 2. Interpolator INL, 32 codes | 3 LSB | no value (an edge on the clock grid left the window, note 4.4) | 2.47 | 1.71 | CI run |
| 2. INL with mismatch, 5 samples | 3 LSB | 11.4 worst (3.0 to 11.4) | | | CI run |
| 3. Locked-phase error | 4 LSB | 0.53 | 2.48 | 1.28 | CI run, tracking |
| 3. Start of a tracking run from its lock | 8 LSB | 9.3 (unmet) | 23.2 (unmet) | 5.5 | CI run, tracking |
| 4. Phase-offset sigma, 30 samples | 2 LSB | 1.52 | | | bench run, slicer_offset |
| 5. Code wander at 20 dB SNR | 2 LSB | not built (model) | | | |
| 6. Analog supply current in lock | 1.2 mA | 0.651 | 0.504 | 0.832 | CI run, tracking |
| 7. Model against transistors | 2 LSB | not built (model) | | | |
| Bias start-up | 200 ns | 47.3 | 63.2 | 37.5 | CI run, startup |

Row 2 is held to the schematic array until pi_array is drawn and extracted. The rows that are not met, and every part not built yet, are listed in `signoff/pending` with their reasons. The acquisition at typical from the CI run is plotted below (`doc/acquire_typical.png`, made by `scripts/demo.tcl` from that run's record).

![Code against cycle, acquire bench at typical](doc/acquire_typical.png)

The whole loop costs about 15 CPU seconds a 10 ns cycle with trapezoidal integration (CI run, acquire at typical: 43 CPU minutes for the pre-run and 157 cycles). The CI run took 105 minutes of wall time on 8 cores, shared with other simulations, and 446 CPU minutes, most of them in the tracking bench, whose four runs in a row at each corner are the longest path. That run ended with `SIGNOFF FAIL` on two rows, which have since been dealt with: tracking_start_distance is listed in `signoff/pending`, and phase_offset_sigma had 15 samples stopped by a slicer bench bug, since mended (design note 4.5). A whole CI run has not been repeated since.

## Use

Two commands do all the set-up and checking.

| Command | What it does |
|---|---|
| `make demo` | Runs the whole loop at typical (acquire bench), prints the code in every cycle and writes `doc/acquire_typical.png` |
| `make test` | Builds the integrator for d_cosim from source, runs the Tcl tests (`tests/all.tcl`) and then `signoff run signoff/kitap.toml` whole. This is what CI runs (`.ci/run`) |

`make demo CORNER=slow_cold` runs another corner. One bench at one corner runs with `signoff sim signoff/kitap.toml BENCH --corner typical`.

## Tools

The project needs these tools on the machine: ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, tclsh with tcltest, gnuplot, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification's limits. `signoff run` prints one verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | Leaf cells (kitap_bias, kitap_divider, kitap_chargepump, kitap_pi_input, kitap_pi_array, kitap_squarer, kitap_slicer, kitap_retime) and the parents kitap_quadgen, kitap_interp and kitap_core |
| `rtl/` | kitap_ctrl and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench, and the whole-loop fixture `kitap_loop.inc` |
| `scripts/` | Tcl measurements (circular code arithmetic, lock, tracking error, INL, flip point) and the demo plot |
| `tests/` | tcltest cases, the integrator's Icarus bench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the copy of the locked limits and the pending list |
