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
c68a142 with an empty HOME, which runs `signoff run` on every configuration in
`signoff/`. The three block configurations ended in `SIGNOFF PASS` and the
macro's in `SIGNOFF OPEN`, with only the rows of `signoff/pending` open. In
the macro's configuration the balun and quad are simulated from Magic's
extracted netlists with their parallel fingers of equal width merged and the
outer gate fringe that the merge removes added back as capacitors, the IF
load from Magic's netlist, and the other blocks from their schematics with
estimated wire loads between cells ("extracted core" below). Corners are tt
(1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C).
"spec" marks a limit of the specification, "project" a project row. The
datasheet keeps the same figures for an integrator.

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| conversion gain, RF pin to differential baseband | spec, at least 6 dB | 14.76 dB | 15.35 dB | 14.02 dB | `conv`, extracted core |
| S11 at 2.405 GHz | spec, at most -7 dB | -10.59 dB | -10.58 dB | -10.56 dB | `conv`, extracted core |
| input 1 dB compression, interpolated between the -14 and -8 dBm levels | spec, at least -22 dBm | -11.2 dBm | -12.3 dBm | -10.9 dBm | `p1db`, extracted core |
| gain change at -22 dBm | project, at most 0.5 dB | 0.067 dB | 0.079 dB | 0.057 dB | `p1db`, extracted core |
| supply current, iref included | spec, at most 7 mA | 5.68 mA | tt only (spec) | tt only (spec) | `idd`, extracted core |
| offset after trim, worst of 20 samples | spec, at most 5 mV | 1.40 mV | samples at tt only | samples at tt only | `trim`, extracted core |
| offset after trim, worst of 10 samples | project, at most 2 mV | held by the spec row | 1.23 mV | 1.33 mV | `trim`, extracted core |
| offset before trim, same samples as at tt | spec, reported | 0.22 to 3.03 mV | samples at tt only | samples at tt only | `trim`, extracted core |
| trim of +15 mV then -15 mV put on the IF pins, worse residual | project, at most 2 mV | 0.47 mV | 0.92 mV | 0.88 mV | `trim_range`, extracted core |
| whole macro after its own trim | spec, at least 6 dB | 14.76 dB | 15.24 dB | 14.05 dB | `top`, extracted core |
| model gain minus transistor gain, magnitude | spec, at most 1 dB | 0.73 dB | 0.29 dB | 0.79 dB | `model`, model and extracted core |
| model's own conversion gain | project, at least 6 dB | 15.13 dB | 15.18 dB | 14.54 dB | `model`, model |
| DSB noise figure, estimate from `.noise` | spec, stretch, at most 15 dB | 8.46 dB | 8.45 dB | 8.51 dB | `nf`, extracted core |
| same with flicker, IF side at 100 kHz | printed | 9.20 dB | 9.18 dB | 9.26 dB | `nf`, extracted core |
| pulse overlap at the switch threshold, worst of four LO cases (exact, each phase 5 ps late and early against its complement, quadrature error), 10 samples at 1.08 and 1.32 V | project, at least 3 ps | **1.66 ps, missed** | samples at tt only | samples at tt only | `lo_pulse`, extracted core |
| CG margin at the hand-off dip, own Vdsat at its own current, -22 dBm tone, 1.08 and 1.32 V | project, at least 5 mV | 38.6 mV | 10.4 mV | 62.5 mV | `headroom`, extracted core |
| sink margin, same form | project, at least 10 mV | **-6.9 mV, missed** | **-2.3 mV, missed** | **2.4 mV, missed** | `headroom`, extracted core |
| switch current of each drain, mean over each LO cycle, -22 dBm tone, 1.08 and 1.32 V | project, at least 0.4 mA | 0.82 mA | 0.70 mA | 0.99 mA | `headroom`, extracted core |
| trim DAC worst DNL | project, at most 0.5 LSB | 0.156 LSB (10 samples) | 0.008 LSB | 0.003 LSB | `dac`, extracted core |
| comparator offset sigma, 20 samples | project, at most 0.83 mV | 0.62 mV | samples at tt only | samples at tt only | `comparator`, schematic |
| start-up settling error | project, at most 1 mV | 0.006 mV | 0.104 mV | 0.002 mV | `startup`, extracted core |
| SAR testbench failures around the model | spec, 0 | 0 | no corner | no corner | `sar_bench`, RTL and model in Icarus |
| SAR reset test, unknown or wrong values | spec, 0 | 0 | no corner | no corner | `sar_reset`, RTL in Icarus |
| SAR route violations | spec, 0 | 0 | no corner | no corner | `sar_flow`, OpenROAD |
| SAR worst slack, slow and fast Liberty, 5% derate | spec, at least 0 ns | 0.32 ns (slow), 0.11 ns (fast) | no corner | no corner | `sar_flow`, OpenROAD |
| wrong reset or synchroniser nets in the SAR's netlists | project, 0 | 0 | no corner | no corner | `sar_flow`, OpenROAD |

Two project rows are missed and stay in `signoff/pending` for the second cut
of the analog core:

- The sink margin with the tone is missed at 1.08 V at every corner. Node x
  swings about 25 mV at -22 dBm and the sink enters triode at the tone's
  peaks.
- The pulse overlap is missed with a phase skewed 5 ps against its own
  complement: 1.66 ps in the worst sample at tt and 1.32 V, where exact
  quadrature gives 6.89 ps. The merged quad without its fringe read 7.88 ps
  with the same skew, so the restored gate capacitance on the pulse lines
  takes about 6 ps off.

The headroom rows read the device's own Vdsat at its own current through
sensed copies. In the earlier form, against the bias replica's Vdsat at
rest, the same run reads 26.6 mV for the CG at slow_cold and 1.08 V (10.4 mV
now). The smallest instantaneous switch current is 0.19 mA (db, slow_cold,
1.08 V); `switch_current_min` judges the mean over each LO cycle.

The planted faults are each caught by their row: `sar_trial_not_reset` and
`sar_step_not_reset` (`sar_reset`), `sar_raw_reset` (`sar_reset_tree`; the
search registers cleared by raw `rst_n`), `dac_bits_exchanged` and
`dac_msb_driver_tied` (`dac_dnl_corners`; a hand run of the second on a copy
read 14.3 mV in `trim_range_residual`, which `offset_after_trim` did not
catch), `lo_pulse_driver_copied` (`cg_margin_at_dip`; it also moves the
model's gain by 0.3 dB), `if_load_wrong_resistor` (the IF load drawn from
rsil, so `model_conversion_gain` fails), and, in the quad's own
configuration, `quad_gate_wrong_pulse` (LVS).

The drawn blocks each pass their own configuration (`signoff/balun.toml`,
`quad.toml`, `if_load.toml`) with zero DRC errors, an LVS match and one row at
every corner on the extracted block, the other leaves as schematics:

| block | row | limit | tt | slow_cold | fast_hot | area | wiring |
|---|---|---|---|---|---|---|---|
| balun | `balun_s11` (`balun_match`) | at most -7 dB | -10.83 dB | -10.78 dB | -10.82 dB | 16,740 um2 | 278 fF |
| quad | `quad_gain` (`mix_short`) | at least 6 dB | 14.68 dB | 15.18 dB | 14.06 dB | 1,040 um2 | 115 fF |
| if_load | `if_load_gain` (`mix_short`) | at least 6 dB | 14.86 dB | 15.36 dB | 14.24 dB | 6,473 um2 | 113 fF |

The blocks' own configurations simulate Magic's netlists with one device a
finger, which model the drawn devices as the macro's merged netlists do
(`make fringe-check` reads `conv` at tt 14.762 dB and -10.591 dB merged
against 14.772 dB and -10.598 dB per finger). Their benches differ from the
macro's, so their figures differ slightly from the macro's `conv` figures.

The times come from a second fresh-clone run of `.ci/run`, on commit
f2e7b3e, which changes only documents and one line of the flow script after
c68a142 and read the same figures in every row quoted above. It took 20.6
minutes of wall time on 8 cores, within the aim of 25. `signoff run` on the
four configurations took 19.9 minutes and 141.8 CPU-minutes (user and
system time of its children, printed by `make signoff`): 137.6 in the
macro's configuration, whose `spec` check took 16.5 minutes, and 4.2 in the
three block configurations. The run of c68a142 read 152.5 CPU-minutes, but
bench runs outside it shared the machine. The CPU figure
is within the 150 of the single channel's budget but misses the 140
CPU-minutes asked for the second cut by 1.8, and stays in `signoff/pending`
(design notes, CI time). A 2-core machine would need at least 71 minutes for the simulations
alone; that run was not made.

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
| `make fringe-check` | `conv` at tt on the merged extraction against Magic's per-finger netlist, within 0.05 dB and 0.1 dB | design notes |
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
| `layout/` | `draw_core.py`, the klayout.db script that draws balun, quad and if_load from the kit's PCells (`make layout`, GDS in `build/layout/`), `extract.py`, which merges the exactly parallel fingers of equal width of Magic's netlists and adds back the outer gate fringe that the merge removes, read from the kit's model cards, for the macro's configuration (`make extracted`), `fringe.mk` (`make fringe-check`, `conv` at tt on the merged against the per-finger netlists), and `render_core.py` for their pictures |
| `benches/` | ngspice decks (`conv`, `p1db`, `idd`, `trim`, `trim_range`, `top`, `nf`, and the short `headroom`, `lo_pulse`, `dac`, `comparator`, `startup`, `mix_short`, `balun_match`), the model bench `model.sh` with its block decks, the records' decks `band`, `lo_leak`, `two_tone` and `pins`, the shared bench fixture, `measure.py` (direct DFT and P1dB extraction), the SAR commands, and the crossed-corner and datasheet configurations |
| `signoff/` | the macro's configuration, one configuration a drawn block, the locked limits copies and the pending list |
| `tests/` | tests of the measurement and model code, the SAR's testbenches, and planted faults |
| `doc/` | datasheet with its plots, design review table, design notes, design failures, crossed corners and pictures of the drawn cells |
