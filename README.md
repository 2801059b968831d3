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

RESULTS_TABLE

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
