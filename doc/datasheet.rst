Spire-Mix datasheet
===================

Spire-Mix is a 2.4 GHz receive mixer macro for a body-area radio on IHP
SG13G2, built from sg13_lv devices on a 1.2 V supply. It converts a 50 ohm RF
input in the 2.36 to 2.4835 GHz band to one differential baseband channel,
using a 1.2 GHz quadrature LO at half the RF frequency.

- A coil-less CG-CS noise-cancelling balun matches the RF pin to 50 ohm and
  gives two antiphase drain currents.
- A subharmonic switching quad, driven by four 25% pulses made on the macro
  from the 50% LO phases, commutates both currents at 2.4 GHz.
- rppd loads with cap_cmim filtering set the gain and the IF bandwidth.
- A 6-bit PMOS current DAC, a preamplifier with a StrongARM latch and a
  successive-approximation state machine (``trim_sar``) null the baseband DC
  offset once at enable and then hold the code.

Because the switches commutate at twice the LO frequency, the LO at 1.2 GHz
does not mix down to DC with its own leakage, and the LO sits far outside the
RF band.

Block diagram
-------------

::

            iref                      lo_0 lo_90 lo_180 lo_270 (50%, 1.2 GHz)
             |                                   |
          [bias]                            [lo_pulse]  NAND2 + driver x4 -> p0 p90 p180 p270 (25%)
             |                                   |
   rf_in -||-[balun]- da (CG drain) --+          |
   DC block  bleed    db (CS drain) --+------[quad]   (p0||p180 and p90||p270 pairs)
                                             |    |
                            [trim_dac] ---> if_p  if_n <--- [if_load] rppd || cap_cmim
                              ^ code, settle      |
                              |           [preamp] -> [strongarm] -> comp
                          [trim_sar] <- trim_clk, rst_n, enable, override_en, override_code

.. image:: datasheet_core.png
   :alt: drawn balun, quad and IF load at a common scale

The balun, quad and IF load are drawn (above, ``make datasheet-plots``). The bias,
pulse generators, DAC and comparator are delivered as schematics with
estimated wiring loads, so the macro is not yet a hard macro: it has no top
cell, outline or abstract.

Deliverables
------------

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - View
     - Blocks
     - Where
   * - SPICE schematic
     - every analog leaf (bias, balun, quad, lo_pulse, if_load, trim_dac,
       preamp, strongarm) and the top that wires them
     - ``spice/``
   * - Layout (GDS, built by a script)
     - balun, quad, if_load
     - ``layout/draw_core.py``, ``make layout``
   * - Extracted netlist (capacitance only)
     - balun, quad, if_load
     - built by ``make check``
   * - RTL and routed block
     - ``trim_sar``
     - ``rtl/``, ``flow/`` (the kit's OpenROAD flow)
   * - Real-number model
     - the whole macro
     - ``model/spire_mix_rnm.sv``
   * - Top layout, outline, LEF abstract
     - none yet
     -

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 54

   * - Pin
     - Type
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V supply and ground
   * - ``rf_in``
     - analog in
     - RF input, 50 ohm, AC-coupled on the macro by a 10 pF cap_cmim
   * - ``lo_0``, ``lo_90``, ``lo_180``, ``lo_270``
     - digital in
     - 1.2 GHz quadrature LO, 50% duty, rail to rail
   * - ``iref``
     - analog in
     - 50 uA bias reference current into the macro
   * - ``if_p``, ``if_n``
     - analog out
     - differential baseband output, for a load of up to 1 pF on each pin;
       the common mode lies between 0.80 and 1.07 V over the corners and
       mismatch samples of the ``trim`` bench
   * - ``trim_clk``
     - digital in
     - 50 MHz trim clock, shared by the latch and ``trim_sar``
   * - ``rst_n``
     - digital in
     - reset of ``trim_sar``, active low, asserted at once and released
       through a two-flop synchroniser
   * - ``enable``
     - digital in
     - each rising edge starts an offset search (synchronised)
   * - ``override_en``, ``override_code[5:0]``
     - digital in
     - trim code from the chip in place of the searched code
   * - ``code[5:0]``
     - digital out
     - the searched code, valid while ``done`` is high, for the chip to store
   * - ``done``
     - digital out
     - the search has ended and the code is held
   * - ``comp``, ``c5`` to ``c0``, ``settle``
     - internal
     - latch decision into ``trim_sar`` and the DAC drive back to the DAC
       (``dac[5:0]`` of ``trim_sar``);
       they join the analog macro (``spire_mix``) to the trim logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Condition
     - Range
   * - Supply ``vdd``
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - RF frequency
     - 2.36 to 2.4835 GHz, from 50 ohm
   * - LO
     - half the channel frequency less half the IF, 30 ps edges through 50 ohm
   * - Reference current ``iref``
     - 50 uA
   * - Trim clock
     - 50 MHz
   * - Output load
     - 1 pF on each IF pin

Integration
-----------

What the chip must provide, and what it can expect at the pins. The pin
figures come from ``make pins`` (the ``pins`` bench of the datasheet's
configuration: balun, quad and IF load extracted, the other blocks
schematic, commit 6b2d360) at the operating point with the switch state p0
held and the code at mid-scale. They belong to the first release (300 ohm
loads, one-stage preamp) and were not rerun on the second cut, whose 350 ohm
loads and larger preamp raise the IF output impedance and lower the IF
bandwidth.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Item
     - Figure
     - Source
   * - LO pin load at 1.2 GHz
     - 79 to 120 fF and under 0.01 mS per pin (``lo_0`` is the largest,
       since both of its NAND2 inputs are on)
     - ``pins``, tt, slow_cold, fast_hot
   * - LO timing
     - 50% duty, 30 ps edges through 50 ohm; the pulses still overlap with ``lo_270`` against ``lo_90`` and ``lo_180`` against ``lo_0`` each 5 ps late or early and with a 2 degree quadrature error, by 8.9 ps in the worst of 10 mismatch samples at tt at either supply end (CI run of 80cc68b), against the project's 3 ps; duty error was not run
     - ``lo_pulse``
   * - ``iref``
     - 50 uA sourced into the pin; the pin sits at 0.40 V (fast_hot),
       0.45 V (tt) and 0.50 V (slow_cold), so the source must hold its
       current from 0.5 V up to the supply
     - ``pins``
   * - IF output impedance, differential, 5 MHz
     - 535 to 637 ohm (267 to 318 ohm a side)
     - ``pins``
   * - IF bandwidth, 1 pF on each pin
     - 67 MHz (slow_cold) to 86 MHz (fast_hot), 78 MHz at tt
     - ``pins``
   * - Power-up wait
     - hold ``rst_n`` low for at least 700 ns after the supply and ``iref``
       reach their final values; every bias and signal-path node settles to
       within 1 mV 600 ns after a 100 ns ramp
     - ``startup``
   * - ``enable`` and ``override_*`` to ``trim_clk``
     - none: ``rst_n``, ``enable`` and ``override_en`` are synchronised, so each level must last at least two ``trim_clk`` periods to be seen; ``override_code`` passes straight to the DAC while the override is on
     - ``sar_bench``
   * - Trim range
     - 63 LSB of 0.652 to 0.676 mV (half range 20.5 to 21.3 mV) over the sign-off corners; a +-15 mV offset put on the pins by a bench trims to within 1.02 mV (``trim_range``); the crossed corners were not rerun on the second cut
     - ``dac``, ``trim_range``
   * - Area and outline
     - no outline yet; the drawn balun, quad and IF load cover 18,834,
       1,040 and 6,499 um2
     - the blocks' own configurations
   * - Two-tone linearity
     - see Two tones below
     - ``make two-tone``

Offset trim
-----------

The baseband offset is trimmed with the RF port terminated and the LO
running. The sequence is:

1. Hold ``rst_n`` low while the supply, ``iref``, the LO and ``trim_clk``
   start, and for at least 700 ns after the supply and ``iref`` settle. In
   reset the DAC code is 100000 and ``settle`` is low, so the half-LSB cell
   is on ``if_n``.
2. Release ``rst_n`` and raise ``enable``, at any phase of ``trim_clk``. The
   reset ends on the second rising edge after its release, and ``enable`` is
   seen two edges after it rises.
3. The next rising edge starts the search and puts the start code 100000 on
   the DAC. The latch evaluates on each falling edge, so the first decision
   reads an evaluation made with the start code in place and never the
   latch's power-up state.
4. Each of the next six rising edges keeps or clears one bit, from bit 5
   down. A bit is kept when ``comp`` is low (``if_p`` below ``if_n``).
5. The sixth decision edge, the ninth rising edge after the start event,
   raises ``done`` and ``settle``. The half-LSB cell moves to ``if_p`` and
   centres the residual offset about zero, and ``code[5:0]`` holds the
   result.

In the ``trim`` bench ``rst_n`` and ``enable`` change at 2 ns, the first
rising edge is at 5 ns and ``done`` rises at 165.2 ns.

Dropping ``enable`` does not stop a search or clear the code, so ``enable``
may be a pulse of two ``trim_clk`` periods. A new search starts on each
rising edge of ``enable``, also in the middle of a search, and on each
release of ``override_en`` whatever the level of ``enable`` (see Override
pins). ``done`` falls on the third edge after a rising edge of ``enable``,
and is already low while the override is on. No other event re-arms the
trim.

A flipped register (an upset) cannot hang a search that ``enable`` has
asked for. In the SAR testbench every value of every register, deposited in
the middle of a search with ``enable`` high, reaches ``done`` within 10
edges. An upset can end the search on a wrong code, which is held until the
next rising edge of ``enable`` or release of ``override_en``. For example, a
step register forced to HOLD with bit 3 under test raises ``done`` at once
with code 24 where the search gives 22. With ``enable`` low, a step register
upset into IDLE leaves ``done`` low, as after reset, until one of the same
events.

Comparator decision time
~~~~~~~~~~~~~~~~~~~~~~~~

The latch evaluates on the falling edge of ``trim_clk`` and the SAR samples
``comp`` on the rising edge, half a period (10 ns at 50 MHz) later. The
latch takes longer to decide as its input falls. At slow_cold, with the
preamp and StrongARM as schematic, it decides at the following times after
the falling edge:

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Input (differential)
     - Decision
   * - 5 mV
     - 2.88 ns
   * - 50 uV
     - 5.27 ns
   * - 5 uV
     - 6.96 ns
   * - 0.5 uV
     - 8.47 ns

All four come from one run of the ``model`` bench's comparator deck with the
smaller inputs added (commit 6da1939), on the first release's one-stage
preamp; they were not read again on the second cut's two-stage preamp, and
the ``model`` bench now reads its decision law at 5 mV and 0.5 mV. The trim logic is timed with ``comp`` arriving 8.5 ns after
the falling edge.

Below about 0.05 uV the latch has not decided when the SAR samples (the
0.66 ns per factor of e between 5 uV and 0.5 uV, extrapolated to 10 ns).
While it is undecided both of its outputs sit near 0.5 V, below the
threshold of the buffers that drive its SR latch, so ``comp`` reads low and
the bit under test is kept. The input is then within 0.05 uV of the level of
the trial code, so the search ends on the trial code or on the code below
it. These are the two codes on either side of zero, and after the half-LSB
move either leaves a residual within half an LSB. A late decision therefore
moves the code by at most one step and adds nothing to the residual.

Override pins
-------------

Two edges after ``override_en`` rises, ``override_code`` drives the DAC,
``settle`` is high so the half-LSB cell sits on ``if_p``, and ``done`` is
low. ``code[5:0]`` keeps the searched value. The override acts only once
``rst_n`` is released, because its synchroniser is held in reset.

- Two edges after ``override_en`` falls the DAC returns to the search
  register, and on the next edge a new search starts whatever the level of
  ``enable``, with ``done`` nine edges after the release. A search never
  resumes on a decision made while the override drove the DAC. This holds
  for a release in the middle of a search and for one after ``done``.
- A chip that stores ``code[5:0]`` at test can skip the search. It holds
  ``override_en`` high with the stored code and leaves ``enable`` low. A
  release of ``override_en`` then starts a search.
- A code step moves ``if_p - if_n`` by one differential LSB (0.642 to
  0.668 mV over the sign-off corners; the crossed corners were not rerun on
  the second cut). Code 0 puts every cell on
  ``if_n``, code 63 every cell on ``if_p``.

Performance
-----------

Every figure in the table comes from one run of ``.ci/run`` in a fresh clone
of commit 1afa24c. "Extracted core" means the balun and quad simulated from
Magic's extracted netlists with their parallel fingers of equal width merged
and the outer gate fringe that the merge removes added back as capacitors,
the IF load
from Magic's netlist (capacitance only), and the other blocks from their
schematics with estimated wiring between cells; every row below is from the
extracted core unless its source says otherwise. Corners are tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V,
70 C, bcs passives). "spec" marks a limit of the specification and
"project" a project row.

.. list-table::
   :header-rows: 1
   :widths: 30 13 11 11 11 24

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Conversion gain, RF pin to differential IF, 2.405 GHz, -40 dBm
     - spec, at least 6 dB
     - 13.24 dB
     - 14.17 dB
     - 12.70 dB
     - ``conv``
   * - S11 at 2.405 GHz, LO running
     - spec, at most -7 dB
     - -10.31 dB
     - -10.49 dB
     - -10.10 dB
     - ``conv``
   * - Input 1 dB compression, available power, interpolated between the -14 and -8 dBm levels
     - spec, at least -22 dBm
     - -13.15 dBm
     - -13.86 dBm
     - -12.70 dBm
     - ``p1db``
   * - Gain change at -22 dBm
     - project, at most 0.5 dB
     - 0.213 dB
     - 0.190 dB
     - 0.236 dB
     - ``p1db``
   * - Supply current, LO running, ``iref`` included
     - spec, at most 7 mA
     - 4.99 mA
     - tt only (spec)
     - tt only (spec)
     - ``idd``
   * - IF offset after trim, worst mismatch sample
     - spec, at most 5 mV
     - 0.79 mV (20)
     - samples at tt only
     - samples at tt only
     - ``trim``
   * - IF offset after trim, worst mismatch sample
     - project, at most 1.3 mV
     - 0.79 mV (20)
     - 0.56 mV (10)
     - 0.42 mV (10)
     - ``trim``
   * - IF offset before trim, mismatch samples
     - spec, reported
     - 0.08 to 4.64 mV (20)
     - samples at tt only
     - samples at tt only
     - ``trim``
   * - Trim of +15 then -15 mV put on the IF pins, worse residual
     - project, at most 1.3 mV
     - 0.20 mV
     - 0.36 mV
     - 0.52 mV
     - ``trim_range``
   * - Trim DAC LSB, differential, and half range
     - project, at most 0.7 mV and at least 20 mV
     - 0.647 mV, 20.4 mV
     - 0.642 mV, 20.2 mV
     - 0.668 mV, 21.0 mV
     - ``dac``
   * - Conversion gain after the macro's own trim
     - spec, at least 6 dB
     - 13.27 dB
     - 14.18 dB
     - 12.64 dB
     - ``top``, with the SAR RTL
   * - DSB noise figure, estimate from ``.noise``
     - spec, stretch, at most 15 dB
     - 7.87 dB
     - 7.69 dB
     - 7.90 dB
     - ``nf``
   * - Same, with the IF side's flicker noise at a 100 kHz IF
     - reported
     - 8.28 dB
     - 8.12 dB
     - 8.36 dB
     - ``nf``
   * - Comparator input offset sigma
     - project, at most 0.25 mV
     - 0.193 mV (20)
     - 0.191 mV (20)
     - 0.208 mV (20)
     - ``comparator``, schematic
   * - Trim DAC worst DNL
     - project, at most 0.5 LSB
     - 0.098 LSB (10)
     - 0.0009 LSB
     - 0.0026 LSB
     - ``dac``
   * - Model gain minus transistor gain at the 5 MHz IF, magnitude
     - spec, at most 1 dB
     - 0.11 dB
     - 0.23 dB
     - 0.04 dB
     - ``model``, model and extracted core
   * - Trim logic: route violations, worst slack at the slow and fast Liberty corners with a 5% derate
     - spec, 0 and at least 0 ns
     - 0, 0.32 ns, 0.11 ns
     - no corner
     - no corner
     - ``sar_flow``, the kit's OpenROAD flow

The numbers in brackets are mismatch samples. The trim logic's own testbench
around the real-number model (``sar_bench``) and its reset test
(``sar_reset``) report no failure; the testbench runs on the model's older
typical defaults (design notes, Real-number model). Every row of the
specification is met. The project rows of the second cut that are missed
are listed, with their figures, in the README and in ``signoff/pending``:
the gain and S11 goals (16 dB and -12 dB) and the 4.8 GHz LO leak (-42.5 to
-43.9 dBm against -52 dBm). The
overlap of adjacent LO pulses at the switch threshold is 8.9 ps in the worst
of 10 samples at tt and either supply end, in every LO case, and 44.8 and
10.8 ps at slow_cold and fast_hot without mismatch. With a -22 dBm tone at
1.08 V the CG keeps at least 39.7 mV and the sink 24.7 mV of Vds above
Vdsat at every corner.

Over the crossed corners of the specification's ranges (``make crossings``,
schematic of the unextracted blocks, first release's core, not rerun on the
second cut) the short-bench
gain falls to 13.13 dB at ff, 1.08 V and 70 C, and the DAC LSB spans 1.64
to 2.01 mV; every carried row was met there.

The noise figure is an estimate. ngspice has no periodic noise analysis, so
``nf`` holds one switch state and runs ``.noise``: RF-side blocks are
counted at 2.405 GHz and IF-side blocks at the IF, and the noise of the
switches while they change state is not counted. The first figure counts
white noise only; the second adds the IF side's flicker noise at a 100 kHz
IF, which is where a channel close to DC would see it.

Across the band
---------------

.. image:: datasheet_band.png
   :alt: conversion gain and S11 from 2.36 to 2.48 GHz at three corners

``make band`` runs the ``band`` bench of ``benches/datasheet.toml`` at five
channels with the LO at half the channel less 2.5 MHz, so the IF stays at
5 MHz (extracted core of the first release, commit 7e6db5c, with Magic's
per-finger netlist, -40 dBm). The channel at 2.48 GHz stands for the band
edge at 2.4835 GHz, because the 200 ns window holds whole cycles only at
multiples of 5 MHz. Gain moves by 0.06 dB or less across the band at every
corner and S11 by 0.2 dB.

.. list-table:: Conversion gain / S11 in dB, ``make band``, extracted core
   :header-rows: 1

   * - RF
     - tt
     - slow_cold
     - fast_hot
   * - 2.360 GHz
     - 14.79 / -10.67
     - 15.39 / -10.66
     - 14.04 / -10.63
   * - 2.385 GHz
     - 14.78 / -10.63
     - 15.38 / -10.62
     - 14.03 / -10.59
   * - 2.405 GHz
     - 14.77 / -10.60
     - 15.35 / -10.59
     - 14.02 / -10.56
   * - 2.440 GHz
     - 14.76 / -10.55
     - 15.35 / -10.53
     - 14.01 / -10.51
   * - 2.480 GHz
     - 14.75 / -10.48
     - 15.33 / -10.47
     - 13.99 / -10.45

Compression
-----------

.. image:: datasheet_compression.png
   :alt: gain against input power at three corners with the 1 dB points

The plots of this section and the next were drawn from the first release's
CI run (commit 7e6db5c, Magic's per-finger extraction, SAR without
synchronisers), not from the run of the table above, and carry no limit
lines. The points are the four levels of the ``p1db`` bench at 2.405 GHz
(transistors, extracted core). The lines are the real-number model with the parameters
that the ``model`` bench read in the same run, at its own 2.425 GHz tone with
a 25 MHz IF (``make model-compression`` of that release). The model
compressed 1.5 to 1.7 dB later than the transistors (input P1dB of -9.57,
-10.75 and -9.39 dBm), so the 1 dB points of the datasheet are the
transistors'. The second cut's model (design notes, Real-number model) still
compresses 1.2 to 2.6 dB later on the first cut's core, and the plots were
not redrawn.

Offset and trim
---------------

.. image:: datasheet_offset.png
   :alt: offset before and after trim for each mismatch sample

.. image:: datasheet_trim.png
   :alt: trim code and IF offset against time in one trim run

The offset plot shows every mismatch sample of the ``trim`` bench in
the first release's CI run: 20 samples at tt with their offset before and after trim, and the
10 samples a corner of the trimmed offset at slow_cold and fast_hot. The trim
plot follows tt sample 1 of the same run through its six decisions, with ``done`` at 125 ns as that SAR had it. The
offset plot shows magnitudes and the trim plot the signed ``if_p - if_n``, both
averaged over whole LO cycles.

LO leakage
----------

.. image:: datasheet_lo_leak.png
   :alt: LO leakage at the RF pin at 1.2, 2.4 and 4.8 GHz

``make lo-leak`` runs the ``lo_leak`` bench of ``benches/datasheet.toml``
(extracted core of the first release, commit 7e6db5c) with the LO running and the RF source's EMF at zero, and
reads the power into the 50 ohm source at the LO frequency and at twice and
four times it, over 20 LO cycles after 20 ns. The 1.2 and 2.4 GHz leaks cancel
by the symmetry of the quad, so they depend on mismatch. The 4.8 GHz leak does
not cancel and hardly moves with mismatch. The balun drains dip at each of the
four hand-offs of an LO cycle, which puts a 4.8 GHz ripple on da and db in
common, and the pin sees it through the balun. The path was not traced
further.

.. list-table:: LO leakage into the 50 ohm RF source in dBm, ``make lo-leak``, extracted core
   :header-rows: 1

   * - Run
     - 1.2 GHz
     - 2.4 GHz
     - 4.8 GHz
   * - tt
     - -94.3
     - -97.6
     - -43.7
   * - slow_cold
     - -84.4
     - -92.0
     - -42.6
   * - fast_hot
     - -101.2
     - -99.2
     - -45.7
   * - tt, 10 mismatch samples
     - -89.7 to -71.1
     - -85.3 to -69.5
     - -43.9 to -43.4

Two tones
---------

``make two-tone`` runs the ``two_tone`` bench of the datasheet's
configuration (balun, quad and IF load extracted, the other blocks
schematic, no mismatch, commit e223a4b) with two equal tones at 2.410 and
2.425 GHz, so the IF tones fall at 10 and 25 MHz, IM3 at 5 and 40 MHz and IM2
at 15 MHz, all bins of the 200 ns window. Each IM3 product is referred to the
IF tone next to it. The window starts 240 ns after the tones, at
reltol = 1e-4 and a 5 ps step limit. The run of e223a4b used the merged
extraction before it carried the fingers' outer fringe (about 0.6 dB more
gain than the corrected core), and it was not repeated on the corrected
core.

.. list-table:: IIP3 (5 MHz / 40 MHz product) and IIP2 in dBm, tone level in dBm available each, ``make two-tone``, extracted core
   :header-rows: 1

   * - Corner
     - IIP3 at -25
     - IIP3 at -20
     - IIP2 at -25
     - IIP2 at -20
   * - tt
     - 8.6 / -1.8
     - 6.2 / 1.4
     - 45.4
     - 50.7
   * - slow_cold
     - 5.2 / -2.1
     - 4.1 / 1.4
     - 53.5
     - 42.4
   * - fast_hot
     - 11.6 / -1.7
     - 6.4 / 0.9
     - 45.1
     - 51.6

The upper product (40 MHz, from 2 x 2.425 - 2.410 GHz) is the larger one and
sets the IIP3. It grows by 8.5 to 9.7 dB for the 5 dB step in tone level, not
by 15 dB, so the extrapolated IIP3 depends on the level at which it is read.
We quote -2.1 dBm, the worst figure, for an integrator's budget. The lower
product grows by 17 to 25 dB over the same step and sits 60 to 74 dB below
its tone at -25 dBm. IIP2 is that of the mismatch-free circuit, where the
differential output cancels most second-order products, so it is an upper
bound; no mismatch sample was run.

Real-number model
-----------------

``model/spire_mix_rnm.sv`` has the macro's ports, with ``rf_in``, ``if_p`` and
``if_n`` as real voltages and the supply current as a real output. Its
parameters are read from block simulations at each corner by the ``model``
bench. With the conversion gain's tone (2.405 GHz, a 5 MHz IF, 1 pF on each
output) its gain agrees with the transistors within 0.11, 0.23 and 0.04 dB
at tt, slow_cold and fast_hot in the CI run of 1afa24c (limit 1 dB). The
balun and switch currents, the switch gate charge and the DAC's pre-emphasis
charge follow what the bench reads, and so does the IF load, fitted to the
macro's IF impedance from 1 to 50 MHz with the preamp's input resistor and
gate capacitance as a branch on each IF node. The table file must be
present. ``model/model_tables.txt`` and the parameter defaults hold older
typical readings (the IF load, DAC and comparator of the first cut), so a
chip simulation should take the ``model`` bench's parameters of its corner. Two run-time variables set the
mismatch offsets for chip simulations: ``if_offset_v`` (the IF offset before
trim) and ``comp_offset_v`` (the comparator's input offset).
