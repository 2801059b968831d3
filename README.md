# Spire-Mix

Spire-Mix is a hard-macro 2.4 GHz receive mixer for the body-area radio of a
wearable chip, on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V,
0 to 70 C). A coil-less CG-CS noise-cancelling balun turns the 50 ohm RF input
into two antiphase drain currents. A subharmonic switching quad, driven by 25%
LO pulses made from a 1.2 GHz quadrature LO, commutates them at 2.4 GHz into
rppd loads, so the baseband comes out at DC and LO leakage at 1.2 GHz does not
mix down. A 6-bit current DAC, a preamplifier with a StrongARM latch and a
SystemVerilog SAR trim the baseband offset at enable.

The integrator's view (pins, operating conditions, performance with its
curves, the trim sequence and the override pins) is in the datasheet,
[`doc/datasheet.rst`](doc/datasheet.rst).

```
            iref                      lo_0 lo_90 lo_180 lo_270 (50%, 1.2 GHz)
             |                                   |
          [bias] --- ncg nsink ncs pbleed pdac npre
             |                              [lo_pulse]  NAND2 + driver x4 -> p0 p90 p180 p270 (25%)
 rf_in -||-[balun]*- da (CG drain) --+           |
  DC block  bleed    db (CS drain) --+------[quad]*  (p0||p180 and p90||p270 pairs)
                                             |    |
                            [trim_dac] ---> if_p  if_n <--- [if_load]* rppd || cap_cmim
                              ^ code[5:0], settle |
                              |           [preamp] -> [strongarm] -> comp
                          [trim_sar] (SystemVerilog) <- comp, trim_clk, enable, rst_n, override

 * drawn by layout/draw_core.py and simulated from its extraction (capacitance only)
```

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit
7e6db5c, which runs `signoff run` on every configuration in `signoff/`. All
four configurations ended in `SIGNOFF PASS`. In the macro's configuration the
balun, quad and IF load are simulated from their extracted layouts and the
other blocks from their schematics with estimated wire loads between cells
("extracted core" below). Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V,
0 C) and fast_hot (ff, 1.32 V, 70 C). The datasheet keeps the same figures for
an integrator.

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| conversion gain, RF pin to differential baseband | at least 6 dB | 14.77 dB | 15.35 dB | 14.02 dB | `conv`, extracted core |
| S11 at 2.405 GHz | at most -7 dB | -10.60 dB | -10.59 dB | -10.56 dB | `conv`, extracted core |
| input 1 dB compression | at least -22 dBm | -11.26 dBm | -12.25 dBm | -10.92 dBm | `p1db`, extracted core |
| gain change at -22 dBm (project row) | at most 0.5 dB | 0.063 dB | 0.078 dB | 0.055 dB | `p1db`, extracted core |
| supply current | at most 7 mA | 5.68 mA | | | `idd`, extracted core, iref included |
| offset after trim, worst sample | at most 5 mV | 1.51 mV (20 samples) | | | `trim`, extracted core |
| offset after trim, worst sample (project row) | at most 2 mV | | 1.14 mV (10 samples) | 1.99 mV (10 samples) | `trim`, extracted core |
| offset before trim, same samples as at tt | reported | 0.10 to 3.23 mV | | | `trim`, extracted core |
| whole macro after its own trim (whole_circuit_tt, whole_circuit) | at least 6 dB | 14.75 dB | 15.24 dB | 14.03 dB | `top`, extracted core |
| model gain minus transistor gain, magnitude (model_agreement) | at most 1 dB | 0.73 dB | 0.30 dB | 0.80 dB | `model`, model and extracted core |
| model's own conversion gain (project row) | at least 6 dB | 15.14 dB | 15.20 dB | 14.55 dB | `model`, model |
| DSB noise figure, estimate from `.noise` (stretch) | at most 15 dB | 10.97 dB | 10.46 dB | 10.75 dB | `nf`, extracted core |
| pulse overlap at the switch threshold, worst of 10 samples at 1.08 and 1.32 V (project row) | at least 3 ps | 7.4 ps | | | `lo_pulse`, extracted core |
| CG margin at the hand-off dip, 1.08 and 1.32 V (project row) | at least 5 mV | 58.0 mV | 28.6 mV | 85.3 mV | `headroom`, extracted core |
| sink margin, 1.08 and 1.32 V (project row) | at least 10 mV | 21.3 mV | 31.3 mV | 21.4 mV | `headroom`, extracted core |
| trim DAC worst DNL (project row) | at most 0.5 LSB | 0.001 LSB | 0.008 LSB | 0.003 LSB | `dac`, extracted core |
| comparator offset sigma (project row) | at most 0.83 mV | 0.56 mV (20 samples) | | | `comparator`, schematic |
| start-up settling error (project row) | at most 1 mV | 0.006 mV | 0.105 mV | 0.002 mV | `startup`, extracted core |
| SAR testbench failures around the model | 0 | 0 | | | `sar_bench`, RTL and model in Icarus |
| unknown SAR outputs after reset | 0 | 0 | | | `sar_reset`, RTL in Icarus |
| SAR route violations | 0 | 0 | | | `sar_flow`, OpenROAD |
| SAR worst slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.28 ns (slow), 0.12 ns (fast) | | | `sar_flow`, OpenROAD |

The planted faults are each caught by their row: `sar_trial_not_reset`
(`sar_reset` reads 4 unknown outputs), `dac_bits_exchanged` (`dac_dnl` reads
32 LSB), `if_load_wrong_resistor` (the IF load drawn from rsil, so the model's
gain falls to -12.4 to -11.3 dB and `model_conversion_gain` fails), and, in
the quad's own configuration, `quad_gate_wrong_pulse` (LVS).

The drawn blocks each pass their own configuration (`signoff/balun.toml`,
`quad.toml`, `if_load.toml`) with zero DRC errors, an LVS match and one row at
every corner on the extracted block, the other leaves as schematics:

| block | row | limit | tt | slow_cold | fast_hot | area | wiring |
|---|---|---|---|---|---|---|---|
| balun | `balun_s11` (`balun_match`) | at most -7 dB | -10.83 dB | -10.78 dB | -10.82 dB | 16,740 um2 | 278 fF |
| quad | `quad_gain` (`mix_short`) | at least 6 dB | 14.68 dB | 15.18 dB | 14.06 dB | 1,040 um2 | 115 fF |
| if_load | `if_load_gain` (`mix_short`) | at least 6 dB | 14.86 dB | 15.36 dB | 14.24 dB | 6,473 um2 | 113 fF |

The run of `.ci/run` took 59 minutes of wall time on 8 cores, against the
project's aim of 30 (listed in `signoff/pending`). A second fresh-clone run on
commit 656f0b8, which adds only documents and one shared LO module for the
model's testbenches, printed the same figure in every row and took 58 minutes. The macro's `spec` check
took 54 minutes and about 400 CPU-minutes, of which the 40 `trim` runs took
271 (5.5 to 8.5 minutes each), the three `p1db` runs 59, the three `top` runs
39 and the three `conv` runs 21. On a 2-core machine the same run would take
about three and a half hours, over CI's limit.

The crossed corners of the specification's ranges are recorded in
`doc/crossings.rst` (`make crossings`, outside CI). The drawn cells are shown
in `doc/balun.png`, `doc/quad.png` and `doc/if_load.png` (`make layout-png`).


## Running it

Two commands do all the set-up on a fresh machine and run the work:

| what | command |
|---|---|
| the whole macro at typical (reset, trim search, then the conversion gain) | `make setup top` |
| the tests (what CI runs) | `make setup check` |

Records that are too long for CI are make targets. Their results are in the
documents named here.

| target | record | kept in |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossed corners | `doc/crossings.rst` |
| `make comparator` | comparator offset sigma, 20 samples at each corner | design notes |
| `make band`, `make lo-leak` | gain and S11 across the band, LO leakage at the RF pin | datasheet |
| `make model-compression`, `make model-trim`, `make model-histogram` | the real-number model's compression curve, trim over many offsets, and a 200-sample offset histogram | design notes |
| `make datasheet-plots` | the datasheet's pictures from the named run folders | `doc/datasheet_*.png` |
| `make sar-flow`, `make sar-bench` | the SAR's OpenROAD flow and testbench on their own | |

`make check` builds the SAR for d_cosim from `rtl/`, draws the core into
`build/layout/`, runs the measurement tests in `tests/`, runs `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`. `.ci/run`
calls exactly these two targets.

The benches need the machine's EDA image: ngspice 45 with d_cosim and Icarus
Verilog's `ivlng.so`, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`,
KLayout's Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts under
`$FLOW_HOME` with OpenROAD and Yosys, and `signoff`. `make setup` installs the
rest (make, a Python venv with numpy, pytest and matplotlib) and stops if
ngspice, Icarus, `ivlng.so`, `signoff`, the KLayout module or the PDK is
missing. `flow/sar_flow.sh` stops with the flow's log if OpenROAD-flow-scripts
cannot run.

`signoff` is the project's sign-off tool and the project needs it. Only
`SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf subcircuit a file, and `spire_mix.sp`, which only wires the leaves and adds estimated wire loads between cells |
| `rtl/` | `trim_sar.sv` and the d_cosim wrapper with one input and one output vector |
| `model/` | the real-number model `spire_mix_rnm.sv`, its gain and trim testbenches, and the records' script and make targets |
| `flow/` | the one script, configuration and SDC that take `trim_sar` through the kit's OpenROAD flow |
| `tools/` | set-up, and the script that draws the datasheet's plots |
| `layout/` | `draw_core.py`, the klayout.db script that draws balun, quad and if_load from the kit's PCells (`make layout`, GDS in `build/layout/`), and `render_core.py` for their pictures |
| `benches/` | ngspice decks (`conv`, `p1db`, `idd`, `trim`, `top`, `nf`, and the short `headroom`, `lo_pulse`, `dac`, `comparator`, `startup`, `mix_short`, `balun_match`), the model bench `model.sh` with its block decks, the records' decks `band` and `lo_leak`, the shared bench fixture, `measure.py` (direct DFT and P1dB extraction), the SAR commands, and the crossed-corner and datasheet configurations |
| `signoff/` | the macro's configuration, one configuration a drawn block, the locked limits copies and the pending list |
| `tests/` | tests of the measurement and model code, the SAR's testbenches, and planted faults |
| `doc/` | datasheet with its plots, design review table, design notes, design failures, crossed corners and pictures of the drawn cells |
