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
c114fa9 with an empty HOME, which runs `signoff run` on every configuration in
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
| conversion gain, RF pin to differential baseband | spec, at least 6 dB | 15.24 dB | 16.04 dB | 14.41 dB | `conv`, extracted core |
| same, second-cut goal | project, at least 16 dB | **15.24 dB, missed** | 16.04 dB | **14.41 dB, missed** | `conv`, extracted core |
| S11 at 2.405 GHz | spec, at most -7 dB | -10.99 dB | -11.05 dB | -10.87 dB | `conv`, extracted core |
| same, second-cut goal | project, at most -12 dB | **missed** | **missed** | **missed** | `conv`, extracted core |
| input 1 dB compression, interpolated between the -14 and -8 dBm levels | spec, at least -22 dBm | -12.69 dBm | -12.95 dBm | -12.65 dBm | `p1db`, extracted core |
| gain change at -22 dBm | project, at most 0.5 dB | 0.092 dB | 0.062 dB | 0.113 dB | `p1db`, extracted core |
| supply current, iref included | spec, at most 7 mA | 5.81 mA | tt only (spec) | tt only (spec) | `idd`, extracted core |
| same, no higher than the first release | project, at most 5.68 mA | **5.81 mA, missed** | tt only | tt only | `idd`, extracted core |
| offset after trim, worst of 20 samples | spec, at most 5 mV | 3.34 mV | samples at tt only | samples at tt only | `trim`, extracted core |
| same, second-cut budget | project, at most 1.3 mV | **3.34 mV, missed** (19 of 20 under 1.3) | held by the row below | held by the row below | `trim`, extracted core |
| offset after trim, worst of 10 samples | project, at most 1.3 mV | held by the rows above | **1.48 mV, missed** (9 of 10 under 1.3) | 0.78 mV | `trim`, extracted core |
| offset before trim, same samples as at tt | spec, reported | 0.29 to 6.85 mV | samples at tt only | samples at tt only | `trim`, extracted core |
| trim of +15 mV then -15 mV put on the IF pins, worse residual | project, at most 1.3 mV | 0.61 mV | 0.25 mV | 1.02 mV | `trim_range`, extracted core |
| LO ripple at the latch input at each decision, 10 samples | project, at most 0.1 mV | **0.21 mV, missed** | see the pending list | see the pending list | `trim`, extracted core |
| trim DAC LSB, differential | project, at most 0.7 mV | 0.658 mV | 0.652 mV | 0.676 mV | `dac`, extracted core |
| trim DAC half range | project, at least 20 mV | 20.7 mV | 20.5 mV | 21.3 mV | `dac`, extracted core |
| trim DAC worst DNL | project, at most 0.5 LSB | 0.099 LSB (10 samples) | 0.0001 LSB | 0.0007 LSB | `dac`, extracted core |
| comparator offset sigma, 20 samples | project, at most 0.25 mV | 0.193 mV | 0.191 mV | 0.208 mV | `comparator`, schematic |
| whole macro after its own trim | spec, at least 6 dB | 15.20 dB | 15.85 dB | 14.43 dB | `top`, extracted core |
| model gain minus transistor gain, magnitude | spec, at most 1 dB | 0.37 dB | 0.24 dB | 0.54 dB | `model`, model and extracted core |
| same, goal | project, at most 0.3 dB | **0.37 dB, missed** | 0.24 dB | **0.54 dB, missed** | `model`, model and extracted core |
| model's own conversion gain | project, at least 6 dB | 14.01 dB | 14.57 dB | 13.49 dB | `model`, model |
| DSB noise figure, estimate from `.noise` | spec, stretch, at most 15 dB | 7.68 dB | 7.58 dB | 7.76 dB | `nf`, extracted core |
| pulse overlap at the switch threshold, worst of four LO cases, 10 samples at 1.08 and 1.32 V | project, at least 3 ps | 21.5 ps | samples at tt only | samples at tt only | `lo_pulse`, extracted core |
| 4LO leak at the RF pin, no mismatch | project, at most -52 dBm | **-42.9 dBm, missed** | **-43.4 dBm, missed** | **-44.5 dBm, missed** | `lo_leak_4lo`, extracted core |
| CG margin at the hand-off dip, -22 dBm tone, worse of 1.08 and 1.32 V | project, at least 30 mV | **19.5 mV, missed** | **-4.0 mV, missed** | 34.1 mV | `headroom`, schematic |
| sink margin, same form | project, at least 20 mV | **5.3 mV, missed** | **3.8 mV, missed** | 22.4 mV | `headroom`, schematic |
| switch current of each drain, mean over each LO cycle, -22 dBm tone | project, at least 0.4 mA | 0.92 mA | 0.91 mA | 0.98 mA | `headroom`, schematic |
| start-up settling error | project, at most 1 mV | 0.004 mV | 0.066 mV | 0.0004 mV | `startup`, extracted core |
| SAR testbench failures around the model | spec, 0 | 0 | no corner | no corner | `sar_bench`, RTL and model in Icarus |
| SAR reset test, unknown or wrong values | spec, 0 | 0 | no corner | no corner | `sar_reset`, RTL in Icarus |
| SAR route violations | spec, 0 | 0 | no corner | no corner | `sar_flow`, OpenROAD |
| SAR worst slack, slow and fast Liberty, 5% derate | spec, at least 0 ns | 0.32 ns (slow), 0.11 ns (fast) | no corner | no corner | `sar_flow`, OpenROAD |
| wrong reset or synchroniser nets in the SAR's netlists | project, 0 | 0 | no corner | no corner | `sar_flow`, OpenROAD |

Every row of the specification is met. The project rows of the second cut
that are missed stay in `signoff/pending` with their figures:

- The 4LO leak and the drain ripple hardly follow the pulses. Ideal pulse
  sources with full swing reach only -46 to -53 dBm, and sources swinging
  from 0.45 V to vdd -57 to -59 dBm, so a lower pulse rail is the next step.
- The CG and sink margins at 1.08 V share one stack below da, whose level
  is one switch Vgs below vdd. Their sum is about 25 mV at tt and about 0 at
  slow_cold against the 50 mV the two rows need. Wider switches would raise
  da but their gate load would cost supply current.
- Gain and S11 goals: the load is held at 350 ohm by the IF common mode at
  slow_cold, and the CS at 1.6 mA by the supply current.
- The supply current is 0.13 mA over the first release's, the cost of the
  two-stage preamp that brings the comparator sigma under 0.25 mV.
- One trim sample of 20 at tt ends 3.34 mV off (five LSB) and one of 10 at
  slow_cold 1.48 mV, and the LO ripple on the preamp's input gates reaches
  0.21 mV at a decision. The specification's 5 mV holds.
- The model's gain error is 0.37 and 0.54 dB at tt and fast_hot against the
  0.3 dB goal, after the three attempts in the design notes.

The planted faults: `sar_trial_not_reset` and `sar_step_not_reset`
(`sar_reset`), `sar_raw_reset` (`sar_reset_tree`), `dac_bits_exchanged` and
`dac_msb_driver_tied` (`dac_dnl_corners`), `if_load_wrong_resistor` (the IF
load drawn from rsil, so `model_conversion_gain` fails) and, in the quad's
own configuration, `quad_gate_wrong_pulse` (LVS) are caught by their rows.
`lo_pulse_driver_copied` is aimed at `cg_margin_at_dip`, which fails on the
product at 1.08 V, so signoff cannot show it caught, and it is listed as
pending. A hand run of the patched copy read -108.8 mV at slow_cold against
the product's -3.3 mV.

The drawn blocks each pass their own configuration (`signoff/balun.toml`,
`quad.toml`, `if_load.toml`) with zero DRC errors, an LVS match and one row at
every corner on the extracted block, the other leaves as schematics:

| block | row | limit | tt | slow_cold | fast_hot | area | wiring |
|---|---|---|---|---|---|---|---|
| balun | `balun_s11` (`balun_match`) | at most -7 dB | -11.22 dB | -11.22 dB | -11.15 dB | 18,834 um2 | 285 fF |
| quad | `quad_gain` (`mix_short`) | at least 6 dB | 13.98 dB | 14.61 dB | 13.27 dB | 1,040 um2 | 115 fF |
| if_load | `if_load_gain` (`mix_short`) | at least 6 dB | 14.06 dB | 14.61 dB | 13.43 dB | 6,499 um2 | 114 fF |

The blocks' own configurations simulate Magic's netlists with one device a
finger, which model the drawn devices as the macro's merged netlists do
(`make fringe-check` on the first cut read `conv` at tt 14.762 dB and -10.591 dB merged
against 14.772 dB and -10.598 dB per finger). Their benches differ from the
macro's, so their figures differ slightly from the macro's `conv` figures.

`.ci/run` took 31.1 minutes of wall time on 8 cores in the fresh-clone run
of c114fa9, and `signoff run` on the four configurations 30.4 minutes and
216.7 CPU-minutes (user and system time of its children, printed by
`make signoff`): 212.2 in the macro's configuration and 4.5 in the three
block configurations. That misses both the aim of 25 minutes and the single
channel's budget of 150 CPU-minutes, and `ci_time` stays in
`signoff/pending`. The second cut made every transistor bench of the macro
30 to 45 % slower (the 40 `trim` runs 100 CPU-minutes against 64.8 in the
first release), which has not yet been split per block (failure notes). A
2-core machine would need about 110 minutes for the simulations alone; that
run was not made. The first fresh-clone run of the second cut, on d0deafa,
read the same figures in every row quoted above except the comparator at
slow_cold and fast_hot, which it did not sample.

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
