# KITAP

KITAP is the phase-measuring delay-locked loop of a frequency-domain near-infrared spectroscopy receiver, as hard IP on IHP SG13G2 at 1.2 V. It locks a recovered clock to the rising zero crossing of a 100 MHz photon-density tone and reports the tone's phase as an 8-bit code of 1.40625 degrees (39.0625 ps) an LSB.

```
 clk200 --> divider --> 4 charge pumps --> tri0..tri3 --> pi_input --> pi_array --> squarer --> pi_clk
   rst_n -->  (ph0..ph3)                             (coupling,    (64 cells in                |
                                                      gate bias)    15 segments,               |
                                                                    signs at the               |
                                                                    drains)                    |
 sig_p/sig_n --> slicer (coupling, preamp, StrongARM, SR latch) <------------------------------+
                   | dec
                 retime (falling edge) --> late --> kitap_ctrl (integrator, decoder)
                                                      | coarse_select[6:0], fine_select[7:0],
                                                      | neg_a, neg_b
                                                      +--> pi_array
 kitap_bias --> vbn, vbp, vcm, vgate to every block
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, one cell a file. The integrator `rtl/kitap_ctrl.sv` is SystemVerilog, run inside ngspice through d_cosim with Verilator. The design is described in `doc/design.rst`, the review findings and their checks in `doc/design_review.rst`, and the failures met on the way in `doc/design_notes.rst`.

## Results

All figures are from schematic simulations, because no block is drawn yet. Unless a row says otherwise they come from the CI run, which is `.ci/run` on a clean clone of commit ba17dcc (`signoff run signoff/kitap.toml`, 8 cores, an empty HOME). That run ended SIGNOFF OPEN (exit 0), with only the rows of the model, the finished logic and the flow open, in 33 min 49 s of wall time and 163.9 CPU minutes (163 min 30.6 s of user and 20.9 s of system time), with all 39 Tcl tests passing. Later commits change only documents, the project's own rows of `signoff/pending` and the `interp_settle` bench, which CI does not run.

| Row | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| 1. Lock from 96 or more codes away | 120 cycles | 72 (from 127.5) | 67 (from 112.5) | 68 (from 119.5) | CI run, acquire |
| Whole loop locks (function rows) | 1 | 1 | 1 | 1 | CI run, acquire |
| 2. Interpolator INL, 32 codes (schematic) | 3 LSB | 0.75 | 0.70 | 1.23 | CI run, interpolator |
| 2. INL with mismatch, 5 samples (schematic) | 3 LSB | 1.60 worst (1.00 to 1.60) | | | CI run, interpolator |
| 3. Locked-phase error | 4 LSB | 0.36 | 1.45 | 1.75 | CI run, tracking |
| 3. Start of a tracking run from its lock | 8 LSB | 3.50 | 4.53 | 2.53 | CI run, tracking |
| 4. Phase-offset sigma, 30 samples | 2 LSB | 1.16 | | | CI run, slicer_offset |
| 5. Code wander at 20 dB SNR | 2 LSB | not built (model) | | | |
| 6. Analog supply current in lock | 1.2 mA | 0.632 | | | CI run, tracking |
| 7. Model against transistors | 2 LSB | not built (model) | | | |
| Bias start-up | 200 ns | 46.5 | 61.8 | 37.0 | CI run, startup |

Rows 2 are the extracted array's. Until pi_array is drawn they are judged on the schematic array, and both figures above are schematic. The same five mismatch samples at slow_cold, a bench run outside CI, are given in `doc/design_review.rst` (R15). Every row not met and every part not built yet is listed in `signoff/pending` with its reason. The acquisition at typical is plotted below (`doc/acquire_typical.png`, made by `scripts/demo.tcl` from the record of the CI run of 6a105ab, whose acquire figures equal those above).

![Code against cycle, acquire bench at typical](doc/acquire_typical.png)

In the CI run the three acquisitions took 40.4 CPU minutes, the eight interpolator runs 66.1 and the three tracking corners 64.7 (each run's own elapsed time, one thread, on the loaded machine). The interpolator runs are 36.1 minutes over their 30-minute share; the tracking and acquire benches leave 34.9 minutes of theirs unused, so the three benches together are 1.2 minutes over their shares, and the whole run stays inside the budget of 200 CPU minutes and 45 minutes of wall time on 8 cores, so that it fits CI's 120 minutes on a 2-core machine; what a 2-core machine takes has not been measured (`doc/design.rst`, section 3.1).

## Use

Two commands do all the set-up and checking, and a third runs the corner crossings.

| Command | What it does |
|---|---|
| `make demo` | Runs the whole loop at typical (acquire bench), prints the code in every cycle and writes `doc/acquire_typical.png` |
| `make test` | Builds the integrator for d_cosim from source, runs the Tcl tests (`tests/all.tcl`) and then `signoff run signoff/kitap.toml` whole. This is what CI runs (`.ci/run`) |
| `make crossings` | Runs each block's shortest bench once at the corner crossings of `crossings/kitap_crossings.toml`, outside CI (about 28 CPU minutes, results in `doc/design.rst`, section 5) |

`make demo CORNER=slow_cold` runs another corner. One bench at one corner runs with `signoff sim signoff/kitap.toml BENCH --corner typical`.

## Tools

The project needs these tools on the machine: ngspice 45 with d_cosim and its interface headers (`share/ngspice/scripts/src`), Verilator with g++, Icarus Verilog, tclsh with tcltest, gnuplot, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification's limits. `signoff run` prints one verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | Leaf cells (kitap_bias, kitap_divider, kitap_chargepump, kitap_pi_input, kitap_pi_array, kitap_squarer, kitap_slicer, kitap_retime) and the parents kitap_quadgen, kitap_interp and kitap_core |
| `rtl/` | kitap_ctrl and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench, the whole-loop fixture `kitap_loop.inc`, the interpolator fixture `kitap_interp.inc` and the integrator's d_cosim shim `kitap_ctrl_cosim.cpp` |
| `scripts/` | Tcl measurements (circular code arithmetic, lock, tracking error, INL, flip point) and the demo plot |
| `tests/` | tcltest cases, the integrator's Icarus bench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the copy of the locked limits and the pending list |
| `crossings/` | Configuration of the corner crossings, which CI does not run |
