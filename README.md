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
1afa24c with an empty HOME, which runs `signoff run` on every configuration in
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
| conversion gain, RF pin to differential baseband | spec, at least 6 dB | 13.24 dB | 14.17 dB | 12.70 dB | `conv`, extracted core |
| same, second-cut goal | project, at least 16 dB | **13.24 dB, missed** | **14.17 dB, missed** | **12.70 dB, missed** | `conv`, extracted core |
| S11 at 2.405 GHz | spec, at most -7 dB | -10.31 dB | -10.49 dB | -10.10 dB | `conv`, extracted core |
| same, second-cut goal | project, at most -12 dB | **missed** | **missed** | **missed** | `conv`, extracted core |
| input 1 dB compression, interpolated between the -14 and -8 dBm levels | spec, at least -22 dBm | -13.15 dBm | -13.86 dBm | -12.70 dBm | `p1db`, extracted core |
| gain change at -22 dBm | project, at most 0.5 dB | 0.213 dB | 0.190 dB | 0.236 dB | `p1db`, extracted core |
| supply current, iref included | spec, at most 7 mA | 4.99 mA | tt only (spec) | tt only (spec) | `idd`, extracted core |
| same, no higher than the first release | project, at most 5.68 mA | 4.99 mA | tt only | tt only | `idd`, extracted core |
| offset after trim, worst of 20 samples | spec, at most 5 mV | 0.79 mV | samples at tt only | samples at tt only | `trim`, extracted core |
| same, second-cut budget | project, at most 1.3 mV | 0.79 mV | held by the row below | held by the row below | `trim`, extracted core |
| offset after trim, worst of 10 samples | project, at most 1.3 mV | held by the rows above | 0.56 mV | 0.42 mV | `trim`, extracted core |
| offset before trim, same samples as at tt | spec, reported | 0.08 to 4.64 mV | samples at tt only | samples at tt only | `trim`, extracted core |
| trim of +15 mV then -15 mV put on the IF pins, worse residual | project, at most 1.3 mV | 0.20 mV | 0.36 mV | 0.52 mV | `trim_range`, extracted core |
| LO ripple at the latch input at each decision, 10 samples | project, at most 0.1 mV | 0.064 mV | samples at tt only | samples at tt only | `trim`, extracted core |
| trim DAC LSB, differential | project, at most 0.7 mV | 0.647 mV | 0.642 mV | 0.668 mV | `dac`, extracted core |
| trim DAC half range | project, at least 20 mV | 20.4 mV | 20.2 mV | 21.0 mV | `dac`, extracted core |
| trim DAC worst DNL | project, at most 0.5 LSB | 0.098 LSB (10 samples) | 0.0009 LSB | 0.0026 LSB | `dac`, extracted core |
| comparator offset sigma, 20 samples | project, at most 0.25 mV | 0.193 mV | 0.191 mV | 0.208 mV | `comparator`, schematic |
| whole macro after its own trim | spec, at least 6 dB | 13.27 dB | 14.18 dB | 12.64 dB | `top`, extracted core |
| model gain minus transistor gain, 2.405 GHz tone, 5 MHz IF, magnitude | spec, at most 1 dB | 0.11 dB | 0.23 dB | 0.04 dB | `model`, model and extracted core |
| same, goal | project, at most 0.3 dB | 0.11 dB | 0.23 dB | 0.04 dB | `model`, model and extracted core |
| model's own conversion gain, 2.425 GHz tone, 25 MHz IF | project, at least 6 dB | 11.15 dB | 12.27 dB | 10.70 dB | `model`, model |
| DSB noise figure, estimate from `.noise` | spec, stretch, at most 15 dB | 7.87 dB | 7.69 dB | 7.90 dB | `nf`, extracted core |
| pulse overlap at the switch threshold, worst of four LO cases, 10 samples at 1.08 and 1.32 V | project, at least 3 ps | 8.9 ps | samples at tt only | samples at tt only | `lo_pulse`, extracted core |
| same, no mismatch | project, at least 3 ps | held by the row above | 44.8 ps | 10.8 ps | `lo_pulse`, extracted core |
| 4LO leak at the RF pin, no mismatch | project, at most -52 dBm | **-42.5 dBm, missed** | **-43.9 dBm, missed** | **-43.9 dBm, missed** | `lo_leak_4lo`, extracted core |
| CG margin at the hand-off dip, -22 dBm tone, worse of 1.08 and 1.32 V | project, at least 30 mV | 69.4 mV | 39.7 mV | 91.8 mV | `headroom`, extracted core |
| sink margin, same form | project, at least 20 mV | 24.7 mV | 27.9 mV | 35.5 mV | `headroom`, extracted core |
| switch current of each drain, mean over each LO cycle, -22 dBm tone | project, at least 0.4 mA | 0.53 mA | 0.51 mA | 0.56 mA | `headroom`, extracted core |
| start-up settling error | project, at most 1 mV | 0.004 mV | 0.043 mV | 0.001 mV | `startup`, extracted core |
| SAR testbench failures around the model | spec, 0 | 0 | no corner | no corner | `sar_bench`, RTL and model in Icarus |
| SAR reset test, unknown or wrong values | spec, 0 | 0 | no corner | no corner | `sar_reset`, RTL in Icarus |
| SAR route violations | spec, 0 | 0 | no corner | no corner | `sar_flow`, OpenROAD |
| SAR worst slack, slow and fast Liberty, 5% derate | spec, at least 0 ns | 0.32 ns (slow), 0.11 ns (fast) | no corner | no corner | `sar_flow`, OpenROAD |
| wrong reset or synchroniser nets in the SAR's netlists | project, 0 | 0 | no corner | no corner | `sar_flow`, OpenROAD |

Every row of the specification is met. The project rows of the second cut
that are missed stay in `signoff/pending` with their figures:

- The CG and sink now run at 1.15 mA and the CS at 1.3 mA, so that both
  margins hold at 1.08 V and the supply current falls to 4.99 mA. That cost
  about 2 dB of gain and 0.75 dB of S11 against the second cut before it
  (15.28, 15.88 and 14.49 dB, about -11.1 dB), so the 16 dB and -12 dB goals
  are further off. A load near 490 ohm, with the DAC's Rref grown alike, is
  the next step and was not run on the benches.
- The 4LO leak and the drain ripple hardly follow the pulses. Five pulse
  generators on a low rail were built and none is adopted: the best meets
  -52 dBm at tt and fast_hot and fails at slow_cold, where it takes the CG
  margin negative (design notes, Low pulse rail).
- The model's compression record and its defaults for the SAR testbench are
  project items (`model_compression_record`, `model_defaults`): the defaults
  are older typical readings, and with the second cut's own the testbench's
  offset sweep failed on the model's decision settling. It has not been run
  since the IF nodes carry the preamp's input branch.

The model's agreement is read with the conversion gain's 2.405 GHz tone
over one whole 5 MHz IF cycle, on the model and on the transistors. Read
at the model bench's earlier 25 MHz IF it was 0.16 to 0.89 dB, but the same
model was 1.06 to 1.38 dB low at 5 MHz, because its IF load was one
resistance and one capacitance a side read at 25 MHz. The IF nodes are now
fitted to the macro's IF impedance from 1 to 50 MHz, with the preamp's input
resistor and gate capacitance as a branch on each node (failure notes,
Model agreement read at the short bench's IF).

The two trim misses of the CI run of c114fa9 (3.34 mV in one sample of 20 at tt,
1.48 mV in one of 10 at slow_cold) were single wrong decisions taken before
the IF had settled behind the preamp's large input pair. Each bit's driver now
puts a pre-emphasis charge on the pin its current moves to, and the preamp's
gate resistors are 750 ohm against the LO ripple (failure notes, Trim
decisions read before the IF had settled).

The planted faults: `sar_trial_not_reset` and `sar_step_not_reset`
(`sar_reset`), `sar_raw_reset` (`sar_reset_tree`), `dac_bits_exchanged` and
`dac_msb_driver_tied` (`dac_dnl_corners`), `if_load_wrong_resistor` (the IF
load drawn from rsil, so `model_conversion_gain` fails),
`lo_pulse_driver_copied` (`pulse_overlap_corners`, a gap at the p0 to p90
hand-off) and, in the quad's own configuration, `quad_gate_wrong_pulse`
(LVS) are caught by their rows.

The drawn blocks each pass their own configuration (`signoff/balun.toml`,
`quad.toml`, `if_load.toml`) with zero DRC errors, an LVS match and one row at
every corner on the extracted block, the other leaves as schematics:

| block | row | limit | tt | slow_cold | fast_hot | area | wiring |
|---|---|---|---|---|---|---|---|
| balun | `balun_s11` (`balun_match`) | at most -7 dB | -10.44 dB | -10.57 dB | -10.31 dB | 18,834 um2 | 285 fF |
| quad | `quad_gain` (`mix_short`) | at least 6 dB | 11.40 dB | 12.36 dB | 10.29 dB | 1,040 um2 | 115 fF |
| if_load | `if_load_gain` (`mix_short`) | at least 6 dB | 11.60 dB | 12.39 dB | 10.52 dB | 6,499 um2 | 114 fF |

The blocks' own configurations simulate Magic's netlists with one device a
finger, which model the drawn devices as the macro's merged netlists do
(`make fringe-check` on the first cut read `conv` at tt 14.762 dB and -10.591 dB merged
against 14.772 dB and -10.598 dB per finger). Their benches differ from the
macro's, so their figures differ slightly from the macro's `conv` figures.

`.ci/run` took 22.9 minutes of wall time on 8 cores in a fresh-clone run
of 85a70e0 (whose changes after 1afa24c are documents and one comment, with
every figure as it was), and `signoff run` on the four configurations
21.8 minutes and 137.4 CPU-minutes (user and system time of its children,
printed by `make signoff`): 134.2 in the macro's configuration and 3.2 in
the three block configurations, within the aim of 25 minutes and the single
channel's budget of 150 CPU-minutes. Fresh-clone runs of 27de6de and
1afa24c on the same otherwise idle machine, with the same figures, took
147.7 and 150.3 CPU-minutes for `signoff run`, the second 0.3 over the
budget, so `ci_time` stays in `signoff/pending`; the spread between the
runs was not traced. The
model bench's 240 ns runs of the transistors and of the model at the 5 MHz
IF, at each corner and again in the IF load fault, add about 12
CPU-minutes: one run of the bench at tt took 179 s of CPU against 62 s
before (`signoff sim`). The benches integrate with the trapezoidal rule
at a charge tolerance of 0.1 pC, which halved the Newton iterations of every
macro bench and moves the figures by a few hundredths of a dB or mV against
a tighter reference (design notes, Simulation settings). A 2-core machine
would need about 70 to 75 minutes for the simulations alone; that run was not
made.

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
