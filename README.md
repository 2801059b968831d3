# Spire-Mix

Spire-Mix is a hard-macro 2.4 GHz receive mixer for the body-area radio of a
wearable chip, on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V,
0 to 70 C). A coil-less CG-CS noise-cancelling balun turns the 50 ohm RF input
into two antiphase drain currents. A subharmonic switching quad, driven by 25%
LO pulses made from a 1.2 GHz quadrature LO, commutates them at 2.4 GHz into
rppd loads, so the baseband comes out at DC and LO leakage at 1.2 GHz does not
mix down. A 6-bit current DAC, a preamplifier with a StrongARM latch and a
SystemVerilog SAR trim the baseband offset at enable.

```
            iref                      lo_0 lo_90 lo_180 lo_270 (50%, 1.2 GHz)
             |                                   |
          [bias] --- ncg nsink ncs pbleed pdac npre
             |                              [lo_pulse]  NAND2 + driver x4 -> p0 p90 p180 p270 (25%)
 rf_in -||-[balun]-- da (CG drain) --+           |
  DC block  bleed    db (CS drain) --+------[quad]  (p0||p180 and p90||p270 pairs)
                                             |    |
                            [trim_dac] ---> if_p  if_n <--- [if_load] rppd || cap_cmim
                              ^ code[5:0], settle |
                              |           [preamp] -> [strongarm] -> comp
                          [trim_sar] (SystemVerilog) <- comp, trim_clk, enable, rst_n, override
```

## Results

Every figure below comes from one `signoff run signoff/spire_mix.toml` (the
run that `make check` and CI make) on the schematic with estimated wire loads.
No block is drawn yet, so none is from an extracted layout, and the
real-number model does not exist yet. Corners are tt (1.2 V, 27 C), slow_cold
(ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C).

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| conversion gain, RF pin to differential baseband | at least 6 dB | 15.40 dB | 15.70 dB | 14.72 dB | `conv`, schematic |
| S11 at 2.405 GHz | at most -7 dB | -11.16 dB | -11.08 dB | -11.21 dB | `conv`, schematic |
| input 1 dB compression | at least -22 dBm | -11.09 dBm | -11.92 dBm | -10.51 dBm | `p1db`, schematic |
| gain change at -22 dBm (project row) | at most 0.5 dB | 0.049 dB | 0.056 dB | 0.045 dB | `p1db`, schematic |
| supply current | at most 7 mA | 6.03 mA | | | `idd`, schematic, iref included |
| offset after trim, worst sample | at most 5 mV | 1.53 mV (20 samples) | | | `trim`, schematic |
| offset after trim, worst sample (project row) | at most 2 mV | | 0.87 mV (10 samples) | 1.40 mV (10 samples) | `trim`, schematic |
| offset before trim, same samples as at tt | reported | 0.23 to 6.41 mV | | | `trim`, schematic |
| whole macro after its own trim (whole_circuit_tt, whole_circuit) | at least 6 dB | 15.41 dB | 15.60 dB | 14.77 dB | `top`, schematic |
| DSB noise figure, estimate from `.noise` (stretch) | at most 15 dB | 11.08 dB | 10.62 dB | 10.97 dB | `nf`, schematic |
| unknown SAR outputs after reset | 0 | 0 | | | `sar_reset`, RTL in Icarus |
| model agreement, SAR bench, SAR route and slack | | not built | | | listed in `signoff/pending` |

The run took 26 minutes of wall time on 8 cores. The longest single runs are
`p1db` (about 10 minutes of CPU for 900 ns) and `top` (about 7 minutes for
350 ns). Each of the 40 `trim` runs takes about 4.5 minutes.

## Running it

Two commands do all the set-up on a fresh machine and run the work:

| what | command |
|---|---|
| the whole macro at typical (reset, trim search, then the conversion gain) | `make setup top` |
| the tests (what CI runs) | `make setup check` |

`make check` builds the SAR for d_cosim from `rtl/`, runs the measurement
tests in `tests/`, runs `signoff run` on every configuration in `signoff/`,
and prints `signoff/pending`. `.ci/run` calls exactly these two targets.

The benches need the machine's EDA image: ngspice 45 with d_cosim and Icarus
Verilog's `ivlng.so`, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`. `make setup` installs the rest (make, Python venv with numpy
and pytest) and stops if one of those is missing.

`signoff` is the project's sign-off tool and the project needs it. Only
`SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf subcircuit a file, and `spire_mix.sp`, which only wires the leaves and adds estimated wire loads |
| `rtl/` | `trim_sar.sv` and the d_cosim wrapper with one input and one output vector |
| `benches/` | ngspice decks (`conv`, `p1db`, `idd`, `trim`, `top`, `nf`), the shared bench fixture, `measure.py` (direct DFT and P1dB extraction) and the SAR reset test |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `tests/` | tests of the measurement code, the RTL reset testbench, and planted faults |
| `doc/` | design review table, design notes and design failures |
