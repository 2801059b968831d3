Design notes
============

These notes give the first-cut sizes of Spire-Mix and the places where the
benches moved the design away from the hand estimates of the architecture
(Spire-Mix architecture, Budgets). Figures are from
the schematic with estimated wire loads, from ``signoff sim`` runs of the named
bench, unless a line says otherwise.

Signal path
-----------

The RF pin drives node x through a 10 pF cap_cmim DC block. Node x is the
source of the CG device (64 fingers of 2.25/0.13 um, 1.6 mA) and its NMOS sink
(32 fingers of 6/0.13 um), and it drives the CS gate (40 fingers of
2.75/0.13 um, 2.0 mA) through a 2 pF coupling capacitor. PMOS bleed sources of
3/0.3 um fingers take 0.7 mA from da (14 fingers) and 1.1 mA from db
(22 fingers), so each switch path carries about 0.9 mA.

- The input admittance at slow_cold is about 22 mS in parallel with 0.78 pF
  on the schematic, and the drawn balun adds about 0.09 pF of wiring to node x.
  S11 is -10.6 dB at every corner on the extracted core (``conv``) and
  -12.3 dB on the schematic at tt (``balun_match``).
- The CS output resistance at L = 0.13 um is about 500 ohm, so the two switch
  currents differ over corners (0.90 and 0.65 mA at slow_cold). The difference
  is commutated at 2.4 GHz and shows as differential ripple at the IF nodes.

Each of the eight quad switches is 40/0.13 um in 8 fingers, and the IF load is
two series rppd halves of 150 ohm a side with 1.5 pF to vdd and a 1 pF bridge,
which leaves the 5 MHz output flat and filters 2.4 and 4.8 GHz.

Headroom
--------

The tallest stack is switch, CG and sink at slow_cold. The switch gate is at
vdd, so da sits one switch Vgs below it (0.38 V), and the CG and the sink share
what is left above ground. A 90 um CG at 2 mA had a Vdsat of 0.19 V and left
12 mV at the operating point, less than the 48 mV that da falls at each LO
hand-off. The CG now runs at 1.6 mA in 64 fingers with a Vdsat near 0.14 V, and
the CG source is placed about 30 mV above the sink's Vdsat at slow_cold.

The balun and quad devices are renumbered in their extracted netlists, so the
benches read each margin from node voltages against the Vdsat of the bias
replica at the same density (the CG and sink replicas, the CS diode and the
bleed reference), and the switch threshold from a sense copy of an on switch in
the fixture, held at that switch's terminal voltages by ideal sensing. The
``headroom`` bench prints them, with the CG margin at the lowest da of four LO
cycles. At slow_cold and 1.08 V the CG keeps 28.6 mV at the dip on the
extracted core (the layout capacitance on da makes the dip smaller than on the
schematic), and the sink keeps 21 mV or more at every corner. Rows
``cg_margin_at_dip`` and ``sink_margin`` hold them at every corner at 1.08 and
1.32 V. The sink's own dip is not read on the extracted core, because x is an
inner net of the balun. On the schematic it was 3 mV below its operating
point. Under mismatch the sink replica reads 11 mV in the worst of 10 samples
at tt and 1.08 V.

LO pulses
---------

Each phase is a NAND2 followed by one inverter that drives its two switch
gates. A switch carrying 0.9 mA conducts only when its gate is above its
source plus Vth, the gate-referred threshold (0.91 to 0.94 V at slow_cold,
1.02 V at tt, 1.14 V at fast_hot, the higher of the da and db sides). A strong
NAND pull-down gives an early rising edge, a weak driver NMOS and a slower NAND
PMOS a late falling edge, so adjacent pulses cross 75 to 93 mV above that
threshold on the schematic. The first rule that pulses must not overlap at
mid-swing was dropped, because a switch is off at mid-swing anyway, and the
pulses now overlap there by design. The ``lo_pulse`` bench
prints the worst overlap of the four hand-offs at the threshold. Without
mismatch it is 13.4 to 22.9 ps at the sign-off and crossed corners, and the
worst of 10 mismatch samples is 7.4 ps at tt and 6.4 ps at fs, both at 1.32 V
(row ``pulse_overlap``, at least 3 ps, extracted core).

Offset trim
-----------

The DAC unit is a 10/1.25 um PMOS in two fingers at 3.1 uA, the same device as
the eight-unit ``pdac`` reference in ``bias``, so the LSB tracks the reference.
A differential LSB is 1.8 to 2.1 mV over corners. The half-unit cell is steered
to ``if_n`` while ``settle`` is low and to ``if_p`` once it is high, which moves
the held result up by half an LSB.

The SAR keeps a trial bit when ``comp`` is low, so it ends on the largest code
whose output is still below zero, and the half-LSB move centres the residual.
It takes no decision on the first rising edge that sees ``enable``, so the
first decision reads an evaluation made with the reset code 100000 in place.
With ``enable`` asserted before the rising edge at 5 ns, ``done`` rises at
125 ns.

The preamp pair is 200/1.5 um with a 100 uA tail of five 4/0.5 um units, the
same device as the ``npre`` reference. Its gain is 5 to 6 at 5 MHz, not the
estimated 10, because the pair has little Vds at the fast_hot common mode. The
preamp passes 2.4 GHz with a gain of about 2.3, so IF ripple reaches the latch.

The comparator's input-referred offset sigma must stay under the 0.83 mV that
the offset budget allows. The ``comparator`` bench finds the offset of preamp
and StrongARM by bisection on the differential input, fed through 300 ohm and
2 pF like an IF node, and row ``comparator_offset_sigma`` holds 20 mismatch
samples at tt. ``make comparator`` runs 20 samples at each corner.

The ``dac`` bench steps the held code through all 64 values as static operating
points with the signal path biased. It prints the LSB (1.82 mV at tt), the
worst DNL (row ``dac_dnl``) and the margin of a bit-5 cell at codes 0 and 63.

Every current comes from ``iref`` through mirrors, and no block has a
feedback amplifier or a self-biased loop, so there is no stability case to
show. The ``startup`` bench ramps the supply and iref from zero in 100 ns and
compares every bias and signal-path node 600 ns later with the operating point
at full supply (row ``startup_settled``, within 1 mV). The CS gate feed
(21 kohm into 2 pF) is the slowest node.

Real-number model
-----------------

``model/spire_mix_rnm.sv`` describes the macro with the same state variables
as the circuit, stepped at 2 ps (1 ps in the ``model`` bench):

- The pin drives the two balun drain currents through gm_cg and gm_cs with
  their relative delay. Each drain is a node with its own conductance and
  capacitance, and the two drains pull on each other through node x.
- The four pulses are made from the LO phases by the NAND logic, with edges
  through the measured 10 to 95% crossing times of p0. Each switch follows
  I = k (Vgs - Vth)^alpha with body effect and a triode region, so the
  hand-offs, the drain dips and compression come out of the switch law and
  the DC path currents, not out of a gain figure.
- The IF nodes carry the load resistance and a per-side capacitance for a
  common and a differential swing, read at the IF from the whole macro, so
  they hold the preamp's input pair, the DAC and switch drains and the wiring
  as well as the load.
- The DAC steers 2^k LSB currents by bit and the half cell by ``settle``. The
  comparator adds ``comp_offset_v`` and decides on the falling edge of
  ``trim_clk`` through the preamp's pole. ``if_offset_v`` adds a mismatch
  offset at the outputs.

The ``model`` bench reads every parameter at the corner from block runs on the
extracted core: the macro's operating point with AC probes on da, db, if_p and
if_n, the balun with its drains held (.ac at 2.425 GHz), the quad's switch at
three gate levels and with its source raised, the DAC at codes 0 and 63, the
comparator at the IF level of mid-scale, and the pulse crossings of p0 in the
transistor run. It then runs the model and the transistors with the same
2.425 GHz tone and 40 ns window, and both gains are measured by
``measure.py``.

A first model read 0.70 to 1.07 dB high. Its IF capacitance came from the load
alone, and its square-law switch, fitted at the top of the gate swing, gave a
tenth of the real current at a gate of 1.0 V. With the IF nodes read from the
whole macro and the switch fitted over the hand-off range (alpha 3.4 at tt),
the model reads 0.73 dB (tt), 0.30 dB (slow_cold) and 0.80 dB (fast_hot) above
the transistors. A split of the error by block was made once with current
sensors between the blocks, but that deck was not kept, so its figures are
not quoted here. Each pulse now has its own crossings and each DAC bit its
own current, read by the ``model`` bench, which moved the error by under
0.005 dB at each corner. A finer table of the pulse
top (98 and 99% crossings) changed the tt error by under 0.01 dB, so the
cause lies elsewhere and is not yet found.

Records that are too long for CI use the model, with the parameters that a
CI run of the ``model`` bench leaves in its folders:

- ``make model-compression`` gives the model's gain from -40 to -5 dBm. The
  model compresses 1.5 to 1.7 dB later than the transistors (input P1dB of
  -9.57, -10.75 and -9.39 dBm against -11.26, -12.25 and -10.92 dBm).
- ``make model-trim`` runs the SAR RTL around the model for offsets from -80
  to +80 mV in 0.5 mV steps and comparator offsets of 0 and +-1 mV (963
  searches with the tt parameters, LSB 1.840 mV). Every search reaches
  ``done``. Offsets from -63.0 to +62.5 mV trim to within 5 mV. The 82, 93 and
  92 offsets (comparator offset 0, +1 and -1 mV) that leave more than one LSB
  all end on code 0 or 63, beyond the DAC's range. Where the code is not on a
  rail the residual is at most 1.06 mV, and at most 2.06 mV with the
  comparator offset.
- ``make model-histogram`` draws 200 offsets with a fixed seed from the
  sigmas of the CI run's ``trim`` and ``comparator`` samples (1.70 mV, the RMS
  of the tt offset magnitudes before trim, and 0.56 mV) and trims each. The
  worst offset after trim is 1.96 mV, and no sample exceeds 5 mV.

The figures of this section come from the CI run of commit 7e6db5c and the
records made from its ``model`` folders.

Trim logic
----------

``rtl/trim_sar.sv`` holds the search, the override multiplexer and the
``done`` flag in 15 registers. ``enable`` is read only before the search
starts, so dropping it does not stop a search and raising it after ``done``
does not start another. Only ``rst_n`` re-arms the trim.

The ``sar_bench`` testbench (``tests/rtl/trim_sar_tb.sv``) closes the loop
around the real-number model in Icarus and counts failed checks. It calibrates
the differential LSB through the override pins (1.840 mV with the model's tt
parameters), then runs 102 searches from -70 to +70 mV in steps of 0.75 LSB,
searches at +-100 and +-400 mV that must rail at 0 or 63, comparator offsets of
+-1.2 and +-2.5 mV, the hold after ``done`` while ``comp`` toggles, the
override pins taken and released, ``enable`` dropped and raised again, and a
reset in the middle of a search. The expected code comes from the calibration,
not from the RTL's algorithm, and the residual after ``done`` must lie within
one LSB plus the comparator offset. A second SAR instance takes a fixed
decision pattern whose decisions arrive 0.3 ns after the falling edge, 0.5 ns
before the rising edge and 0.2 ns after it. The first two must give the
pattern's code and the last one the code of a pattern one bit late, which shows
that the latch has half a clock period to decide. The bench takes about 45 s,
because the model steps at 20 ps in place of its 1 ps (the IF level moves by
under 10 uV). With the planted fault ``sar_trial_not_reset`` applied to a copy
of the RTL it reports 196 failures.

``flow/sar_flow.sh`` takes the SAR through the kit's stock OpenROAD flow at
50 MHz with CORNERS = slow fast, the track pitches and layer adjustment that
the IHP platform needs, clock-tree clusters of 8 for the Liberty fanout limit,
and a hold margin of 0.1 ns. It then times the routed database once per
corner with that corner's Liberty alone, the flow's SPEF and a 5% derate, and
takes the smaller of setup and hold slack. The SDC budgets 20% of the period
for the chip's inputs and outputs, counts ``comp`` from the falling edge with
4 ns for the latch, and bounds the release of ``rst_n`` to half a period,
because the reset has no synchroniser (the datasheet asks for its release on a
falling edge). The routed block has no route violations, setup slack of
5.03 ns (slow) and 5.49 ns (fast) and hold slack of 0.28 ns (slow) and
0.12 ns (fast). The run takes under a minute.

Simulation settings
-------------------

Every bench uses gear integration at reltol = 1e-3 with a 20 ps step limit.
Against reltol = 1e-4 and a 5 ps limit, the conversion gain at tt moved by
0.02 dB and the trimmed offsets of two mismatch samples by 0.002 mV, and the
run time halved.

The noise figure is an estimate. ``nf`` holds the switch state p0 and runs
``.noise`` at 2.405 GHz. With white noise folded from every odd harmonic of
the 2.4 GHz commutation and the signal taken from the two first-order
sidebands, F_dsb = (pi^2/8) x (total output noise / output noise of the source
resistor). Flicker noise and the noise of the switches while they change state
are not counted. The rppd loads do make noise in ``.noise`` (checked on a
single resistor).

CI time
-------

The specification aims CI at 30 minutes. With the balun, quad and IF load
extracted, the run of ``.ci/run`` took 48 minutes, and the macro's ``spec``
check used about 350 CPU-minutes. The extracted balun and quad carry one
device a finger (236 MOS instead of 13), and a ``trim`` run grew from about
4.5 minutes to 5 to 6.6 minutes. The 40 ``trim`` runs are two thirds of the
CPU time. Three attempts to shorten them were made on one extracted run:

- A larger time step (``tran 50p`` and ``100p`` in place of ``20p``) changed
  nothing, because the breakpoints of the LO and clock edges set the steps.
- KLU in place of the default sparse solver gave the same time to within 1%.
- ``trtol = 20`` cut a 25 ns ``conv`` window by 24%, but moved the minimum of
  da by 2.7 mV and the IF common mode by 0.1 mV, so it was not adopted.

The sample counts of the offset rows were not cut, because that would ease a
gate. With the real-number model, the SAR bench and the SAR flow added, the
run of ``.ci/run`` on commit 7e6db5c took 59 minutes and the ``spec`` check
about 400 CPU-minutes. The ``trim`` runs took 5.5 to 8.5 minutes each
(271 CPU-minutes), longer than in the run before, with eight runs sharing the
cores with the flow's two threads. The new benches themselves added about
5 CPU-minutes (``model`` 4, ``sar_bench`` and ``sar_flow`` under a minute
each). The CI time stays listed in ``signoff/pending`` with its figure.

