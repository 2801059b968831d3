# Spire-Mix

Spire-Mix is a 2.4 GHz receive mixer macro for the body-area radio of a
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
bf8013f with an empty HOME, which runs `signoff run` on every configuration in
`signoff/`. The three block configurations ended in `SIGNOFF PASS` and the
macro's in `SIGNOFF OPEN`, with only the rows of `signoff/pending` open. In
the macro's configuration the balun and quad are simulated from Magic's
extracted netlists with their parallel fingers merged, the IF load from
Magic's netlist, and the other blocks from their schematics with estimated
wire loads between cells ("extracted core" below). Corners are tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C). "spec"
marks a limit of the specification, "project" a project row. The datasheet
keeps the same figures for an integrator.

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| conversion gain, RF pin to differential baseband | spec, at least 6 dB | 15.38 dB | 15.97 dB | 14.68 dB | `conv`, extracted core |
| S11 at 2.405 GHz | spec, at most -7 dB | -11.92 dB | -11.94 dB | -11.90 dB | `conv`, extracted core |
| input 1 dB compression, interpolated between the -14 and -8 dBm levels | spec, at least -22 dBm | -12.0 dBm | -12.9 dBm | -11.6 dBm | `p1db`, extracted core |
| gain change at -22 dBm | project, at most 0.5 dB | 0.060 dB | 0.089 dB | 0.060 dB | `p1db`, extracted core |
| supply current, iref included | spec, at most 7 mA | 5.52 mA | tt only (spec) | tt only (spec) | `idd`, extracted core |
| offset after trim, worst of 20 samples | spec, at most 5 mV | 1.70 mV | samples at tt only | samples at tt only | `trim`, extracted core |
| offset after trim, worst of 10 samples | project, at most 2 mV | held by the spec row | 1.20 mV | 1.47 mV | `trim`, extracted core |
| offset before trim, same samples as at tt | spec, reported | 0.13 to 3.14 mV | samples at tt only | samples at tt only | `trim`, extracted core |
| trim of +15 mV then -15 mV put on the IF pins, worse residual | project, at most 2 mV | 0.47 mV | 0.93 mV | 0.88 mV | `trim_range`, extracted core |
| whole macro after its own trim | spec, at least 6 dB | 15.38 dB | 15.83 dB | 14.71 dB | `top`, extracted core |
| model gain minus transistor gain, magnitude | spec, at most 1 dB | 0.62 dB | 0.15 dB | 0.67 dB | `model`, model and extracted core |
| model's own conversion gain | project, at least 6 dB | 15.64 dB | 15.67 dB | 15.07 dB | `model`, model |
| DSB noise figure, estimate from `.noise` | spec, stretch, at most 15 dB | 8.23 dB | 8.19 dB | 8.30 dB | `nf`, extracted core |
| same with flicker, IF side at 100 kHz | printed | 8.91 dB | 8.87 dB | 8.99 dB | `nf`, extracted core |
| pulse overlap at the switch threshold, nominal and skewed LO, worst of 10 samples at 1.08 and 1.32 V | project, at least 3 ps | 13.0 ps | samples at tt only | samples at tt only | `lo_pulse`, extracted core |
| CG margin at the hand-off dip, -22 dBm tone, 1.08 and 1.32 V | project, at least 5 mV | 56.1 mV | 32.6 mV | 74.3 mV | `headroom`, extracted core |
| sink margin, -22 dBm tone, 1.08 and 1.32 V | project, at least 10 mV | **-7.0 mV, missed** | **-2.5 mV, missed** | **2.2 mV, missed** | `headroom`, extracted core |
| switch current of each drain, -22 dBm tone, 1.08 and 1.32 V | project, at least 0.4 mA | 0.83 mA | 0.71 mA | 0.99 mA | `headroom`, extracted core |
| trim DAC worst DNL | project, at most 0.5 LSB | 0.001 LSB | 0.008 LSB | 0.003 LSB | `dac`, extracted core |
| comparator offset sigma, 20 samples | project, at most 0.83 mV | 0.62 mV | samples at tt only | samples at tt only | `comparator`, schematic |
| start-up settling error | project, at most 1 mV | 0.003 mV | 0.070 mV | 0.002 mV | `startup`, extracted core |
| SAR testbench failures around the model | spec, 0 | 0 | no corner | no corner | `sar_bench`, RTL and model in Icarus |
| SAR reset test, unknown or wrong values | spec, 0 | 0 | no corner | no corner | `sar_reset`, RTL in Icarus |
| SAR route violations | spec, 0 | 0 | no corner | no corner | `sar_flow`, OpenROAD |
| SAR worst slack, slow and fast Liberty, 5% derate | spec, at least 0 ns | 0.34 ns (slow), 0.11 ns (fast) | no corner | no corner | `sar_flow`, OpenROAD |

The sink margin with the tone is missed at 1.08 V at every corner and at tt
at 1.32 V (10.5 mV): node x swings about 25 mV at -22 dBm and the sink enters
triode at the tone's peaks. The row stays in `signoff/pending` for the second
cut of the analog core.

The planted faults are each caught by their row: `sar_trial_not_reset` and
`sar_step_not_reset` (`sar_reset`), `dac_bits_exchanged` (`dac_dnl`),
`dac_msb_driver_tied` (`trim_range_residual`; `offset_after_trim` does not
catch it), `lo_pulse_driver_copied` (`cg_margin_at_dip`; it also moves the
model's gain by 0.3 dB), `if_load_wrong_resistor` (the IF load drawn from
rsil, so `model_conversion_gain` fails), and, in the quad's own configuration,
`quad_gate_wrong_pulse` (LVS).

The drawn blocks each pass their own configuration (`signoff/balun.toml`,
`quad.toml`, `if_load.toml`) with zero DRC errors, an LVS match and one row at
every corner on the extracted block, the other leaves as schematics:

| block | row | limit | tt | slow_cold | fast_hot | area | wiring |
|---|---|---|---|---|---|---|---|
| balun | `balun_s11` (`balun_match`) | at most -7 dB | -10.83 dB | -10.78 dB | -10.82 dB | 16,740 um2 | 278 fF |
| quad | `quad_gain` (`mix_short`) | at least 6 dB | 14.68 dB | 15.18 dB | 14.06 dB | 1,040 um2 | 115 fF |
| if_load | `if_load_gain` (`mix_short`) | at least 6 dB | 14.86 dB | 15.36 dB | 14.24 dB | 6,473 um2 | 113 fF |

The blocks' own configurations simulate Magic's netlists with one device a
finger, which carry about 50% more gate capacitance than the kit's model of a
multi-finger device (design notes, CI time), so their gains and S11 sit 0.6
to 1.3 dB below the macro's figures.

The run of `.ci/run` took 30.6 minutes of wall time on 8 cores. `signoff
run` on the four configurations took 30.1 minutes and 149.9 CPU-minutes
(user and system time of its children, printed by `make signoff`): 146.8 in
the macro's configuration, whose `spec` check took 17.5 minutes and whose
faults check 11.6, and 3.1 in the three block configurations. The CPU figure
meets the budget of 150 CPU-minutes; the wall time misses the aim of 25
minutes and stays in `signoff/pending`. A 2-core machine would need at
least 75 minutes for the simulations alone; that run was not made.

The crossed corners of the specification's ranges are recorded in the
crossed-corner notes (`make crossings`, outside CI). The drawn cells are shown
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
| `make two-tone`, `make pins` | IIP3 and IIP2 at two tone levels, and the pin figures for the integrator | datasheet |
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
| `layout/` | `draw_core.py`, the klayout.db script that draws balun, quad and if_load from the kit's PCells (`make layout`, GDS in `build/layout/`), `extract.py`, which merges the exactly parallel fingers of Magic's netlists for the macro's configuration (`make extracted`), and `render_core.py` for their pictures |
| `benches/` | ngspice decks (`conv`, `p1db`, `idd`, `trim`, `trim_range`, `top`, `nf`, and the short `headroom`, `lo_pulse`, `dac`, `comparator`, `startup`, `mix_short`, `balun_match`), the model bench `model.sh` with its block decks, the records' decks `band`, `lo_leak`, `two_tone` and `pins`, the shared bench fixture, `measure.py` (direct DFT and P1dB extraction), the SAR commands, and the crossed-corner and datasheet configurations |
| `signoff/` | the macro's configuration, one configuration a drawn block, the locked limits copies and the pending list |
| `tests/` | tests of the measurement and model code, the SAR's testbenches, and planted faults |
| `doc/` | datasheet with its plots, design review table, design notes, design failures, crossed corners and pictures of the drawn cells |
