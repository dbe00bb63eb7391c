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

pi_array is drawn, signed off in its own configuration (`signoff/kitap_pi_array.toml`), and simulated as extracted in every bench of the loop's configuration, among the other blocks' schematics. Unless a row says otherwise, the figures come from the CI run, which is `.ci/run` on a clean clone of commit 6744638 (8 cores, an empty HOME). That run ended SIGNOFF PASS for `kitap_pi_array` and SIGNOFF OPEN (exit 0) for `kitap`, with only the rows of the model, the finished logic and the flow open, and all 39 Tcl tests passed. It took 47 min 27 s of wall time and 220.8 CPU minutes (220 min 16.8 s of user and 29.7 s of system time), 20.8 CPU minutes and 2 min 27 s over the budget of 200 CPU and 45 wall minutes: see the cost paragraph below. Two earlier CI runs of the same circuits and netlist, whose commits are not on main, gave every figure to the last digit.

The loop's rows are given in the following table. Extracted means the drawn array's extraction in the bench; the schematic figures are from the CI run of e4a14dd, whose array steered each segment from the lower edge.

| Row | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| 1. Lock from 96 or more codes away | 120 cycles | 69 (from 120.5) | 60 (from 102.5) | 72 (from 126.5) | CI run, acquire, extracted |
| Whole loop locks (function rows) | 1 | 1 | 1 | 1 | CI run, acquire, extracted |
| 2. Interpolator INL, 32 codes | 3 LSB | 1.60 | 1.79 | 1.38 | CI run, interpolator, extracted |
| 2. Interpolator INL, schematic | 3 LSB | 0.89 | 0.73 | 1.57 | CI run of e4a14dd, schematic |
| 2. INL with mismatch, 5 samples | 3 LSB | 2.49 worst (1.74 to 2.49) | | | CI run, interpolator, extracted |
| 2. Stretch: INL at typical | 2 LSB | 1.60 | | | CI run, interpolator, extracted |
| 3. Locked-phase error | 4 LSB | 0.73 | 3.61 | 0.36 | CI run, tracking, extracted |
| 3. Locked-phase error, schematic | 4 LSB | 1.24 | 1.42 | 2.72 | CI run of e4a14dd, schematic |
| 3. Start of a tracking run from its lock | 8 LSB | 3.5 | 3.5 | 3.5 | CI run, tracking, extracted |
| 4. Phase-offset sigma, 30 samples | 2 LSB | 1.16 | | | CI run, slicer_offset (no array) |
| 5. Code wander at 20 dB SNR | 2 LSB | not built (model) | | | |
| 6. Analog supply current in lock | 1.2 mA | 0.636 | | | CI run, tracking, extracted |
| 7. Model against transistors | 2 LSB | not built (model) | | | |
| Bias start-up | 200 ns | 46.5 | 61.8 | 37.0 | CI run, startup (no array) |

In that run the slow nodes were settled: the two cycles of each interpolator code differ in their cycle means by at most 2.64 mV on the triangles, 0.63 mV on the gate lines and 1.02 mV on the bias lines, and over the 32 averaged cycles of each tracking corner they move by at most 1.84, 0.23 and 0.66 mV. The phase error at slow_cold keeps 0.39 LSB of margin.

The drawn array's own figures are given in the next table (CI run, `signoff run signoff/kitap_pi_array.toml`, on the extracted array unless a row says otherwise).

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| DRC errors (kit's KLayout deck) | 0 | 0 | | |
| LVS | match | match | | |
| Static-weight INL (array_weights) | 3 LSB | 0.044 | 0.043 | 0.048 |
| Static-weight INL, schematic (bench run) | | 0.043 | | |
| Output pole | plan 0.35 ns | 0.814 ns | 0.913 ns | 0.727 ns |
| Output pole's share of the interpolator INL (direct runs) | | 0.06 LSB | 0.33 LSB | |
| Area | | 67,630 um^2 | | |

Each cell steers its own unit current: its source, switches and pull-ups sit beyond its resistors, and only the select lines run down the columns. The first floorplan, which steered each segment from the lower edge over long tracks, read 6.51 LSB of interpolator INL on its extraction (`doc/design_notes.rst`, 8.10 and 8.11). The layout is described in `doc/design.rst`, section 4, and plotted in `doc/pi_array_layout.png` (`make layout-png`). The planted layout slip, one coarse segment's degeneration resistors at half length, is caught by LVS, which compares each resistor's length. At the four corner crossings (`make crossings`, extracted, outside CI) the interpolator INL is 1.34 to 2.49 LSB (`doc/design.rst`, section 5). Every row not met and every part not built yet is listed in `signoff/pending` with its reason. The acquisition at typical is plotted below (`doc/acquire_typical.png`, made by `scripts/demo.tcl` from the record of the CI run of 6a105ab, on the schematic array with the former wire estimates, which locked in 72 cycles from 127.5 codes).

![Code against cycle, acquire bench at typical](doc/acquire_typical.png)

Cost: in the CI run of 6744638 the three acquisitions took 45.0 CPU minutes, the eight interpolator runs 73.4 and the three tracking corners 93.1 (each run's own elapsed time, one thread, on the loaded machine), against 38.5, 63.1 and 77.3 on the schematic array (CI run of e4a14dd); the array's configuration took about 2.7. The whole run is 20.8 CPU minutes over the budget of 200 CPU minutes and 2 min 27 s over its 45 minutes on 8 cores, which is meant to keep CI inside 120 minutes on a 2-core machine; what a 2-core machine takes has not been measured. The two earlier CI runs of the same circuits took 228.1 CPU minutes and 46 min 24 s (acquire 50.3, interpolator 83.5, tracking 85.3) and 201.7 CPU minutes and 42 min 40 s (40.3, 66.9, 85.1), and the CI run of 5b2e27e, whose netlist is the same, 235.8 CPU minutes and 49 min 30 s (47.8, 80.1, 98.0), with every figure the same, so the cost moves by over 10 % from run to run on this machine. The shares, the cuts made and the next ones are in `doc/design.rst`, section 3.1, and the miss is listed in `signoff/pending` (`ci_cost`). `make test` took the 47 min 27 s of that CI run. `make demo` runs one acquisition on one core, about 13 to 17 minutes by the acquire bench's 40.3 to 50.3 CPU minutes for three corners in the three CI runs; it was not timed on its own.

## Use

Two commands do all the set-up and checking. The others draw the array and run the corner crossings.

| Command | What it does |
|---|---|
| `make demo` | Runs the whole loop at typical (acquire bench), prints the code in every cycle and writes `doc/acquire_typical.png` |
| `make test` | Builds the integrator for d_cosim from source, runs the Tcl tests (`tests/all.tcl`), draws and extracts pi_array, then `signoff run signoff/kitap_pi_array.toml` and `signoff run signoff/kitap.toml` whole. This is what CI runs (`.ci/run`) |
| `make layout`, `make netlist`, `make layout-png` | Draws pi_array into `build/gds/` (Magic, `layout/kitap_pi_array.tcl`), writes the reduced extracted netlist that both configurations simulate into `build/netlist/` (`scripts/reduce_netlist.tcl`), and plots `doc/pi_array_layout.png` |
| `make crossings` | Runs each block's shortest bench once at the corner crossings of `crossings/kitap_crossings.toml`, outside CI (about 39 CPU minutes, results in `doc/design.rst`, section 5) |

`make demo CORNER=slow_cold` runs another corner. One bench at one corner runs with `signoff sim signoff/kitap.toml BENCH --corner typical`.

## Tools

The project needs these tools on the machine: ngspice 45 with d_cosim and its interface headers (`share/ngspice/scripts/src`), Verilator with g++, Icarus Verilog, tclsh with tcltest, gnuplot, GNU make, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`, or `python3`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification's limits. `signoff run` prints one verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | Leaf cells (kitap_bias, kitap_divider, kitap_chargepump, kitap_pi_input, kitap_pi_array, kitap_squarer, kitap_slicer, kitap_retime) and the parents kitap_quadgen, kitap_interp and kitap_core |
| `rtl/` | kitap_ctrl and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench, the whole-loop fixture `kitap_loop.inc`, the interpolator fixture `kitap_interp.inc` and the integrator's d_cosim shim `kitap_ctrl_cosim.cpp` |
| `scripts/` | Tcl measurements (circular code arithmetic, lock, tracking error, INL, flip point), the demo plot and the reduction of the extracted netlist |
| `tests/` | tcltest cases, the integrator's Icarus bench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the copy of the locked limits and the pending list |
| `crossings/` | Configuration of the corner crossings, which CI does not run |
| `layout/` | The Magic script that draws pi_array, the KLayout script that adds the resistor implant layers to its GDS, and the plot of the layout |
