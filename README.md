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

pi_array is drawn and signed off in its own configuration, `signoff/kitap_pi_array.toml`, but the loop's benches still simulate its schematic, because the extracted array misses row 2 in the interpolator bench (6.51 LSB at typical, see below and `signoff/pending`). The schematic array has lost its estimated wire loads, which LVS cannot match. Unless a row says otherwise, the figures come from the CI run, which is `.ci/run` on a clean clone of commit e4a14dd (8 cores, an empty HOME). That run ended SIGNOFF PASS for `kitap_pi_array` and SIGNOFF OPEN (exit 0) for `kitap`, with only the rows of the model, the finished logic and the flow open. It took 40 min 52 s of wall time and 191.9 CPU minutes (191 min 20.8 s of user and 30.1 s of system time), with all 39 Tcl tests passing. The CI run of fc9d827, whose circuits and array netlist are the same, gave the same figures in 38 min 8 s and 170.9 CPU minutes.

The loop's rows are given in the following table, all from the schematic.

| Row | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| 1. Lock from 96 or more codes away | 120 cycles | 72 (from 126.5) | 66 (from 115.5) | 67 (from 117.5) | CI run, acquire |
| Whole loop locks (function rows) | 1 | 1 | 1 | 1 | CI run, acquire |
| 2. Interpolator INL, 32 codes | 3 LSB | 0.89 | 0.73 | 1.57 | CI run, interpolator |
| 2. INL with mismatch, 5 samples | 3 LSB | 1.69 worst (1.26 to 1.69) | | | CI run, interpolator |
| 3. Locked-phase error | 4 LSB | 1.24 | 1.42 | 2.72 | CI run, tracking |
| 3. Start of a tracking run from its lock | 8 LSB | 3.50 | 4.53 | 2.53 | CI run, tracking |
| 4. Phase-offset sigma, 30 samples | 2 LSB | 1.16 | | | CI run, slicer_offset |
| 5. Code wander at 20 dB SNR | 2 LSB | not built (model) | | | |
| 6. Analog supply current in lock | 1.2 mA | 0.634 | | | CI run, tracking |
| 7. Model against transistors | 2 LSB | not built (model) | | | |
| Bias start-up | 200 ns | 46.5 | 61.8 | 37.0 | CI run, startup |

In that run the slow nodes were settled: the two cycles of each interpolator code differ in their cycle means by at most 2.38 mV on the triangles, 0.24 mV on the gate lines and 0.37 mV on the bias lines, and over the 32 averaged cycles of each tracking corner they move by at most 1.33, 0.26 and 0.37 mV. Without the wire estimates the schematic reads 0.89 and 1.57 LSB of INL at typical and fast_hot, against 0.75 and 1.23 LSB with them in the CI run of ba17dcc, and 1.24 and 2.72 LSB of phase error, against 0.36 and 1.75 LSB.

The drawn array's own figures are given in the next table (CI run of e4a14dd, `signoff run signoff/kitap_pi_array.toml`, on the extracted array unless a row says otherwise).

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| DRC errors (kit's KLayout deck) | 0 | 0 | | |
| LVS | match | match | | |
| Static-weight INL (array_weights) | 3 LSB | 0.042 | 0.043 | 0.047 |
| Static-weight INL, schematic (bench run) | | 0.047 | | |
| Output pole | plan 0.35 ns | 0.818 ns | 0.918 ns | 0.731 ns |
| Interpolator INL with the extracted array (bench runs) | 3 LSB | 6.51 | | 7.36 |
| Area | | 65,385 um^2 | | |

The layout is described in `doc/design.rst`, section 4, and plotted in `doc/pi_array_layout.png` (`make layout-png`). The planted layout slip, one coarse segment's degeneration resistors at half length, is caught by LVS, which compares each resistor's length. The same five mismatch samples at slow_cold, a bench run outside CI, are given in `doc/design_review.rst` (R15). Every row not met and every part not built yet is listed in `signoff/pending` with its reason. The acquisition at typical is plotted below (`doc/acquire_typical.png`, made by `scripts/demo.tcl` from the record of the CI run of 6a105ab, with the former wire estimates, which locked in 72 cycles from 127.5 codes).

![Code against cycle, acquire bench at typical](doc/acquire_typical.png)

In the CI run of e4a14dd the three acquisitions took 38.5 CPU minutes, the eight interpolator runs 63.1 and the three tracking corners 77.3 (each run's own elapsed time, one thread, on the loaded machine), and the array's configuration, with its layout, DRC, LVS, extraction, three array_weights runs and its planted slip, about 4 CPU minutes (4 min 15 s of user time in a run of the same files outside CI). The whole run stays inside the budget of 200 CPU minutes and 45 minutes of wall time on 8 cores, so that it fits CI's 120 minutes on a 2-core machine; what a 2-core machine takes has not been measured (`doc/design.rst`, section 3.1). With the extracted array an interpolator run's main part took 16 % longer at typical (bench run). `make test` took the 40 min 52 s of that CI run. `make demo` runs one acquisition on one core, about 13 minutes by the acquire bench's 38.5 CPU minutes for three corners; it was not timed on its own.

## Use

Two commands do all the set-up and checking. The others draw the array and run the corner crossings.

| Command | What it does |
|---|---|
| `make demo` | Runs the whole loop at typical (acquire bench), prints the code in every cycle and writes `doc/acquire_typical.png` |
| `make test` | Builds the integrator for d_cosim from source, runs the Tcl tests (`tests/all.tcl`), draws and extracts pi_array, then `signoff run signoff/kitap_pi_array.toml` and `signoff run signoff/kitap.toml` whole. This is what CI runs (`.ci/run`) |
| `make layout`, `make netlist`, `make layout-png` | Draws pi_array into `build/gds/` (Magic, `layout/kitap_pi_array.tcl`), writes the netlist that the array's configuration simulates into `build/netlist/`, and plots `doc/pi_array_layout.png` |
| `make crossings` | Runs each block's shortest bench once at the corner crossings of `crossings/kitap_crossings.toml`, outside CI (about 28 CPU minutes, results in `doc/design.rst`, section 5) |

`make demo CORNER=slow_cold` runs another corner. One bench at one corner runs with `signoff sim signoff/kitap.toml BENCH --corner typical`.

## Tools

The project needs these tools on the machine: ngspice 45 with d_cosim and its interface headers (`share/ngspice/scripts/src`), Verilator with g++, Icarus Verilog, tclsh with tcltest, gnuplot, GNU make, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`, or `python3`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification's limits. `signoff run` prints one verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints, with its reason.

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
| `layout/` | The Magic script that draws pi_array, the KLayout script that adds the resistor implant layers to its GDS, and the plot of the layout |
