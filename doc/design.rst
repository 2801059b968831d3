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
source of the CG device (64 fingers of 2.25/0.13 um, 1.15 mA) and its NMOS sink
(64 fingers of 3/0.13 um), and it drives the CS gate (64 fingers of
1.375/0.13 um, 1.3 mA) through a 2 pF coupling capacitor. PMOS bleed sources
of 1.5/0.3 um fingers take 0.7 mA from da (14 fingers) and 0.8 mA from db
(16 fingers), so the switch paths carry about 0.5 and 0.6 mA. The CG and CS
ran at 1.6 mA each, with 0.9 mA in each switch path, until the change in
Headroom, Lower CG current.

- The input admittance at slow_cold is about 21 mS in parallel with 0.62 pF
  on the schematic with p0 held, and the drawn balun adds about 0.09 pF of
  wiring to node x. S11 is -10.8 to -11.0 dB on the extracted core with the
  LO running (``conv``) and -11.15 dB with p0 held (``balun_match``, worst
  corner of the balun's own configuration).
- Every current of the balun is mirrored from a replica of four fingers of the
  device's own finger width, so the replica has the device's current density
  and its narrow-width Vth. Splitting one finger into four narrower ones moves
  Vgs by 25 to 30 mV at equal density, so a replica cannot be made of narrower
  fingers.
- The CS replica sits under a one-finger switch replica whose gate is at vdd,
  so its drain is held one switch Vgs below vdd, as db is. The sink replica
  sits under a CG replica on ``ncg`` in the same way. At slow_cold the CS
  replica drain is within 2 mV of db. At tt and above the CS gate is lower
  than db, the switch replica enters triode and its drain falls 30 to 200 mV
  below db, so the db current runs 4 to 13 % high there (0.92 and 1.13 mA at
  tt and fast_hot, schematic operating point). A longer CS was not taken: at
  2 mA, L = 0.16 um raises the CS output resistance by 7.5 % but lowers its gm
  by 2.5 %, because Vth falls with length (reverse short-channel effect), and
  the signal current that reaches db falls by 1.8 %.
- The bleeds run at gm/Id 4 against 5.7 before, with Vdsat 0.32 V at
  slow_cold, which uses the headroom above da and db (bleed margins 328 mV at
  slow_cold and 172 mV at fast_hot, 1.08 V). The bleed noise current falls
  with gm.
- The CS current came down from 2.0 to 1.6 mA and the db bleed from 1.1 to
  0.8 mA, so the db switch keeps 0.9 mA. The four-finger replicas draw
  0.3 mA more than the one- and two-finger ones, and the lower CS current
  pays for it (``idd`` below).

Each of the eight quad switches is 40/0.13 um in 8 fingers, and the IF load is
two series rppd halves of 175 ohm a side (3 x 1.76 um) with 1.5 pF to vdd and
a 1 pF bridge, which leaves the 5 MHz output flat and filters 2.4 and
4.8 GHz. The load was 300 ohm a side. It is set by the IF common mode at
slow_cold and 1.08 V, which must stay at or above 0.74 V for the preamp's NMOS
pair and tail, and at or below vdd - 0.2 V for the DAC's PMOS cells.

Second cut figures
~~~~~~~~~~~~~~~~~~

Before is the CI run of c68a142 (the fast_hot gain and S11 were read again
here on 065e309 and agree to 0.01 dB; the schematic ``nf`` was read again on
065e309). After is the working tree of commit 38e74a9. ``conv``, ``p1db``,
``idd``, ``nf``, ``headroom`` and ``trim`` simulate the extracted balun, quad
and IF load (build/extracted_merged and Magic's IF load) with the other leaves
as schematics (build/sim_conv_x2, sim_p1db_x2tt, sim_p1db_x2sc,
sim_p1db_x2ff, sim_idd_x2, sim_nf_x2, sim_hr_x2, sim_trim_x2).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt before / after
     - slow_cold before / after
     - fast_hot before / after
   * - Conversion gain (``conv``)
     - 14.76 / 15.50 dB
     - 15.35 / 16.41 dB
     - 14.02 / 14.58 dB
   * - S11, LO running (``conv``)
     - -10.59 / -10.94 dB
     - -10.58 / -10.98 dB
     - -10.56 / -10.85 dB
   * - Input P1dB (``p1db``)
     - -11.2 / -12.1 dBm
     - -12.3 / -12.7 dBm
     - -10.9 / -12.1 dBm
   * - Gain change at -22 dBm (``p1db``)
     - 0.067 / 0.072 dB
     - 0.079 / 0.071 dB
     - 0.057 / 0.074 dB
   * - NF estimate, 5 MHz IF (``nf``)
     - 8.46 / 7.98 dB
     - 8.45 / 7.90 dB
     - 8.51 / 8.03 dB
   * - NF estimate with flicker, 100 kHz (``nf``)
     - 9.20 / 8.87 dB
     - 9.18 / 8.84 dB
     - 9.26 / 8.91 dB
   * - Supply current (``idd``)
     - 5.68 / 5.68 mA (5.675)
     - tt only
     - tt only
   * - Switch current, worst LO cycle, 1.08 V (``headroom``)
     - 0.82 / 0.91 mA
     - 0.70 / 0.90 mA
     - 0.99 / 0.98 mA
   * - IF common mode, no mismatch (``conv``)
     - not recorded / 0.900 V
     - not recorded / 0.771 V
     - not recorded / 1.001 V
   * - IF common mode under mismatch, 1.08 V (``trim``)
     - not run
     - 0.80 to 0.89 V / 0.773 and 0.807 V (2 samples)
     - not run
   * - IF load a side (``if_load``)
     - 300 / 350 ohm
     - same
     - same

The CG and sink margins are in the Headroom section. The gain moved for
three reasons, which the figures separate:

- The load went from 300 to 350 ohm, which is +1.34 dB at every corner,
  because the switches drive the load as current sources at 5 MHz.
- The CS current came down from 2.0 to 1.6 mA at the same density, so its gm
  fell by 21 % (21.4 to 16.8 mS at tt, 22.4 to 17.5 mS at slow_cold, 20.2 to
  16.0 mS at fast_hot, single-device runs at the drain voltage of db). With
  the CG's gm of about 21 mS that costs about 1.0 dB of the differential
  signal current. The CS was cut to hold ``idd`` at 5.68 mA against the
  0.3 mA that the four-finger replicas draw.
- At slow_cold the db switch current rose from 0.67 to 0.87 mA, because the
  CS replica now sees db's own Vds. A switch at 0.67 mA has a higher source
  impedance, so more of the CS signal current was lost in the CS output
  resistance and the db capacitance. This is why slow_cold gains 0.5 dB more
  than tt (1.06 against 0.74 dB). fast_hot gains 0.56 dB.

S11 improved by 0.3 to 0.4 dB because the CS gate, which is in series with
the 2 pF coupling capacitor on node x, is 20 % narrower (0.68 to 0.62 pF at
tt with p0 held, schematic). The input P1dB moved 0.4 to 1.2 dB lower because
the output swing for a given input grew with the gain. The NF estimate fell
by 0.4 to 0.6 dB because the bleeds carry the same current at lower gm and
the CS carries less. The IF common mode at slow_cold and 1.08 V stays 31 mV
above the 0.74 V that the preamp needs in the lower of two samples. At
fast_hot and 1.32 V it is 1.00 V against the 1.12 V ceiling of the DAC cells.
Only two mismatch samples were run, so the load was not raised further.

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

The margins are now read with a -22 dBm tone at 2.425 GHz applied, over one
whole 25 MHz IF cycle, because node x swings about 25 mV at that level. The
smallest Vds of the CG comes where its current is largest, and so is its
Vdsat. At tt and 1.08 V the CG current spans 1.18 to 2.14 mA over the window
and its Vdsat 0.159 to 0.182 V, while the bias replica at rest gives
0.168 V. The ``headroom`` bench therefore holds a copy of the CG and of the
sink, each the size of the real device, at that device's gate, source and
drain by ideal sensing, so that each copy carries its device's own current at
every time point. On the schematic at tt and 1.08 V the copies' currents and
Vdsat equal the real devices' to within 1e-11 uA and 1e-9 uV over the whole
window. ngspice keeps an OSDI device's ``vdss`` as a vector of the transient
when it is saved, so the bench saves it and does not compute it. Rows
``cg_margin_at_dip`` and ``sink_margin`` take the smallest instantaneous
Vds - Vdsat of the copy. The old form (smallest Vds less the replica's Vdsat
at rest) is still printed, as ``margin_cg_dip_rest_mv`` and
``margin_sink_rest_mv``.

Both forms on the extracted core (``headroom`` in the CI run of c68a142):

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - CG, own current
     - CG, replica at rest
     - Sink, own current
     - Sink, replica at rest
   * - tt, 1.08 V
     - 38.6 mV
     - 50.5 mV
     - -6.9 mV
     - -7.7 mV
   * - tt, 1.32 V
     - 229.4 mV
     - 235.1 mV
     - 10.4 mV
     - 9.7 mV
   * - slow_cold, 1.08 V
     - 10.4 mV
     - 26.6 mV
     - -2.3 mV
     - -3.1 mV
   * - slow_cold, 1.32 V
     - 201.3 mV
     - 210.9 mV
     - 15.3 mV
     - 14.6 mV
   * - fast_hot, 1.08 V
     - 62.5 mV
     - 69.4 mV
     - 2.4 mV
     - 1.7 mV
   * - fast_hot, 1.32 V
     - 255.6 mV
     - 256.1 mV
     - 19.7 mV
     - 19.0 mV

The CG keeps at least 10.4 mV (slow_cold, 1.08 V) against its 5 mV limit.
On the merged quad without its fringe the same bench read 15.7 mV there
(``signoff sim`` after commit eaf535e).
The sink's Vdsat hardly moves over the window (0.162 to 0.163 V at tt and
1.08 V), so its figure moves by under 1 mV. It enters triode at the tone's
peaks at 1.08 V, because its 21 to 37 mV at the operating point do not cover
a 25 mV swing. ``sink_margin`` stays in ``signoff/pending`` for the second
cut, which moves headroom from the CG to the sink.

The ``headroom`` bench also reads the switch current of each drain through
0 V probes between balun and quad in a bench copy of the macro
(``benches/spire_mix_probed.sp``, held line for line to the macro by a
test). Row ``switch_current_min`` (at least 0.4 mA) takes the mean over each
LO cycle, which holds two RF cycles, so the tone averages out and the row
judges an operating-point current. Its worst is 0.70 mA at slow_cold and
1.08 V. The smallest instantaneous current is printed beside it and is not
judged. It is 0.19 mA on db at slow_cold and 1.08 V, and 0.23 to 0.49 mA
elsewhere (CI run of c68a142).

With the second cut's bias (four-finger replicas, the CS replica under a
switch replica, the drop fed from vdd) the same bench reads as follows on the
extracted core (``signoff sim signoff/spire_mix.toml headroom``, all three
corners, build/sim_hr_x2, after commit 38e74a9; the column before is the CI
run of c68a142):

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - CG at the dip, before
     - CG at the dip, now
     - Sink, before
     - Sink, now
     - Switch current, now
   * - tt, 1.08 V
     - 38.6 mV
     - 16.8 mV
     - -6.9 mV
     - 4.8 mV
     - 0.91 mA
   * - tt, 1.32 V
     - 229.4 mV
     - 201.1 mV
     - 10.4 mV
     - 31.4 mV
     - 1.01 mA
   * - slow_cold, 1.08 V
     - 10.4 mV
     - -7.0 mV
     - -2.3 mV
     - 3.4 mV
     - 0.90 mA
   * - slow_cold, 1.32 V
     - 201.3 mV
     - 179.8 mV
     - 15.3 mV
     - 29.2 mV
     - 0.93 mA
   * - fast_hot, 1.08 V
     - 62.5 mV
     - 34.1 mV
     - 2.4 mV
     - 22.1 mV
     - 0.98 mA
   * - fast_hot, 1.32 V
     - 255.6 mV
     - 217.5 mV
     - 19.7 mV
     - 50.4 mV
     - 1.06 mA

The rows are now ``cg_margin_at_dip`` at least 30 mV and ``sink_margin`` at
least 20 mV. They are met at 1.32 V at every corner and at fast_hot and
1.08 V, and missed at tt and slow_cold at 1.08 V.

- The resistor from vdd into the drop (31 kohm, about 30 uA) makes the CG
  source rise by 27 to 29 mV from 1.08 to 1.32 V against 19 mV with the drop
  alone (schematic operating point), so the sink gains 14 to 31 mV at 1.32 V,
  where the CG has 180 mV or more to give.
- At 1.08 V the two margins share one stack. da sits one switch Vgs below
  vdd, so the sum of the CG and sink margins is fixed by the switch current
  and the two Vdsat. The sum with the tone is 21.6 mV at tt and -3.6 mV at
  slow_cold now, against 31.7 and 8.1 mV before. The rows need 50 mV. Moving
  the drop only moves margin from one row to the other.
- The sum fell by about 10 mV because the da switch current rose from 0.90 to
  0.94 mA at slow_cold (the new bleed reference gives 0.64 mA on da where the
  old gave 0.68 mA), which lowers da by 4 mV, and the sink's 3 um fingers have
  a Vdsat about 1 mV higher than the 6 um ones.
- Widening lowers Vdsat slowly. On the schematic at slow_cold, 25 % more sink
  width gives 5.8 mV of margin for 30 fF more on node x, and 12.5 % more CG
  width 3 to 4 mV for 25 fF. The 50 mV that the rows need would cost about
  0.25 pF at x, which S11 cannot carry.
- The tone itself swings x by 25 to 27 mV (x_swing_mv), as a matched input
  must, so the sink needs about 45 mV at the operating point.

The bleed margins are 258 mV at tt, 331 mV at slow_cold and 175 mV at
fast_hot, all at 1.08 V (same runs). The smallest switch current over every
LO cycle is 0.90 mA at slow_cold and 1.08 V, against 0.70 mA before, because
the CS replica now sees db's own Vds there.

Lower CG current
~~~~~~~~~~~~~~~~

The CG and sink now run at 1.15 mA in place of 1.6 mA and the CS at 1.3 mA
in place of 1.6 mA, and both bleeds keep their 0.7 and 0.8 mA. The da switch
therefore carries about 0.5 mA and the db switch about 0.6 mA. Only the
bias changed (``srccg`` and ``srcsink`` 23 DAC units, ``srccs`` 26, drop
rppd 9.6 um long in place of 5.3 um), so no drawn cell moved and the
extracted balun, quad and IF load are the ones of fb522e1.

The sum of the CG and sink margins at 1.08 V is set by three terms: the
switch Vgs below vdd, the CG Vdsat and the sink Vdsat. The switch Vgs is the
largest lever. At slow_cold and 1.08 V da sits 48 mV higher (0.419 against
0.371 V, schematic operating point) when the da switch goes from 0.94 to
0.56 mA, while the two Vdsat fall by about 10 mV each at tt. Widening the CG
or the sink buys a few mV for tens of fF on node x. The drop was lengthened
because it carries the replica current, which fell with the CG's.

Attempts on schematic decks of the ``headroom`` bench at 1.08 V (the
benches' own decks with the schematic balun, quad and IF load, under
build/h3_scratch), CG / sink margin in mV with the -22 dBm tone:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - slow_cold
     - fast_hot
     - Adopted
   * - CG and sink 1.3 mA, da bleed 0.5 mA (10 fingers), drop 6.5 um;
       da switch 0.83 mA
     - 45.4 / 2.9
     - 20.5 / 3.3
     - 62.2 / 17.4
     - no, the sum at slow_cold is 24 mV against 50
   * - as above at 1.25 mA with 60 um quad switches (12 fingers), drop 8.8 um;
       da switch 0.79 mA
     - 58.7 / 23.5
     - 32.9 / 26.2
     - 79.5 / 35.3
     - no, see below
   * - CG and sink 1.2 mA, bleeds kept, drop 9.6 um; da switch 0.56 mA
     - 53.8 / 27.4
     - 24.8 / 30.6
     - 75.3 / 38.2
     - no, the tt sink and the slow_cold CG leave 2 mV between them
   * - CG and sink 1.15 mA, CS 1.8 mA, bleeds kept, drop 9.4 um; da switch
       0.51 mA
     - 64.3 / 22.4
     - 35.7 / 25.4
     - 85.6 / 33.4
     - no, see below
   * - CG and sink 1.15 mA, CS 1.3 mA, drop 9.6 um (extracted core,
       build/h3_a2_hr)
     - 69.2 / 24.7
     - 39.5 / 28.0
     - 91.6 / 35.5
     - yes

The 60 um switches met both rows on the schematic and cost the least gain,
but each pulse line then drives 120 um of gate in place of 80 um. That added
0.23 mA of pulse current (``idd``, schematic, 5.58 against 5.35 mA), the
pulse generators are sized for the 190 fF line that sets the hand-off
overlap, and the quad's layout and the model's switch tables would follow.
It is the next step if the gain is wanted back (below).

The CS at 1.8 to 1.9 mA kept more gain but left the two drains unequal (da
0.53 mA, db 1.2 mA at tt). Every transient bench starts from the operating
point with p0 held, where that difference puts 233 mV across the IF outputs,
and it decays for some 20 ns. On the extracted core at 1.9 mA (build/h3_a1_*
on 324739b) ``headroom`` met both rows (CG 33.5 mV at slow_cold, sink
24.2 mV at tt) and ``idd`` read 5.61 mA, but the ``model`` bench read the
transistors' gain at tt as 11.29 dB inside that decay against the model's
13.12 dB (``model_agreement`` 1.83 dB against 1 dB), and ``trim_range`` read
1.306 mV at tt against 1.3 mV. Unequal drain currents also turn a pulse-width
error into an IF offset. The CS at 1.3 mA keeps the two drains within
0.1 mA, as they were before.

The adopted design on the extracted core (``signoff sim`` of ``headroom``,
every corner at both supply ends, build/h3_base_hr on fb522e1 and
build/h3_a2_hr on 64efcec):

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - CG at the dip, before / now
     - Sink, before / now
     - Switch current, before / now
     - IF common mode, now
   * - tt, 1.08 V
     - 19.3 / 69.2 mV
     - 5.3 / 24.7 mV
     - 0.92 / 0.53 mA
     - 0.891 V
   * - tt, 1.32 V
     - 200.1 / 249.3 mV
     - 31.6 / 53.9 mV
     - 1.01 / 0.55 mA
     - 1.111 V
   * - slow_cold, 1.08 V
     - -4.3 / 39.5 mV
     - 3.8 / 28.0 mV
     - 0.91 / 0.51 mA
     - 0.881 V
   * - slow_cold, 1.32 V
     - 180.9 / 224.2 mV
     - 29.7 / 56.5 mV
     - 0.93 / 0.52 mA
     - 1.114 V
   * - fast_hot, 1.08 V
     - 33.5 / 91.6 mV
     - 22.3 / 35.5 mV
     - 0.98 / 0.56 mA
     - 0.891 V
   * - fast_hot, 1.32 V
     - 212.0 / 270.3 mV
     - 50.4 / 66.1 mV
     - 1.06 / 0.59 mA
     - 1.102 V

``cg_margin_at_dip`` and ``sink_margin`` are met at every corner and both
supply ends. The tightest is the sink at tt and 1.08 V (4.7 mV over).
``switch_current_min`` keeps 0.51 mA against 0.4 mA. The sink loses 27 to
34 mV from its operating point to its lowest point with the tone at tt and
slow_cold and 17 mV at fast_hot, more than the 27 to 28 mV swing of x,
because the mean of x also falls by about 10 mV under the tone. The IF
common mode (operating point with p0 held) is 1.102 V at fast_hot and 1.32 V,
18 mV under the DAC cells' 1.12 V, because the switches now carry 1.1 mA in
all against 1.9 mA.

A hand-patched copy with the planted fault ``lo_pulse_driver_copied`` read
-67.7 mV for the CG at slow_cold and 1.08 V against 32.6 mV without it (both
on the schematic core with the CS at 1.9 mA, which leaves da as it is now;
build/h3_scratch), so that fault now turns the row from a pass into a fail.

Gain, match and supply current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lower currents cost gain and match, and those rows were missed before.
The gain falls with the CG's own current, not with the switch current: at
1.3 mA the da switch at 0.91 mA (da bleed 0.4 mA) read 15.14 dB at tt and at
0.83 mA 15.07 dB, against 15.68 dB at 1.6 mA (schematic ``conv``). The CS
at 1.3 mA takes another 0.85 dB (gm 13.7 against 17.4 mS at tt). The input
conductance follows the CG's gm + gmb (about 22.6 mS at 1.66 mA, 17.9 mS at
1.2 mA, tt), so S11 moves away from the optimum although the capacitance on
x falls by 60 to 70 fF.

Before and after on the extracted core (``signoff sim``; build/h3_base_conv,
h3_base_conv_tt, h3_base_idd, h3_base_nf and h3_base_p1db on fb522e1;
build/h3_a2_model (``conv`` and ``model`` at tt), h3_a2_model_x, h3_a2_conv, h3_a2_idd, h3_a2_p1db,
h3_a2_dac and h3_a2_p1db_tt on 64efcec). G and C are the input admittance at
2.405 GHz read from the same ``conv`` runs.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt before / after
     - slow_cold before / after
     - fast_hot before / after
   * - Conversion gain (``conv``)
     - 15.28 / 13.30 dB
     - 15.88 / 14.24 dB
     - 14.49 / 12.73 dB
   * - S11 (``conv``)
     - -11.06 / -10.31 dB
     - -11.09 / -10.49 dB
     - -10.88 / -10.10 dB
   * - Input G and C (``conv``)
     - 20.4 / 16.1 mS, 0.779 / 0.717 pF
     - 20.7 / 16.6 mS, 0.781 / 0.722 pF
     - 19.5 / 15.5 mS, 0.779 / 0.707 pF
   * - IF common mode (``conv``)
     - 0.875 / 1.003 V
     - 0.743 / 0.877 V
     - 0.979 / 1.100 V
   * - Supply current (``idd``)
     - 5.81 / 4.99 mA
     - tt only
     - tt only
   * - NF estimate with flicker (``nf``)
     - 8.44 / 8.27 dB
     - 8.36 / 8.11 dB
     - 8.56 / 8.36 dB
   * - NF estimate, 5 MHz (``nf``)
     - 7.68 / 7.85 dB
     - 7.58 / 7.68 dB
     - 7.76 / 7.89 dB
   * - Input P1dB (``p1db``)
     - -12.83 / -13.11 dBm
     - -13.00 / -13.89 dBm
     - -12.73 / -12.54 dBm
   * - Gain change at -22 dBm (``p1db``)
     - 0.117 / 0.188 dB
     - 0.066 / 0.188 dB
     - 0.116 / 0.184 dB
   * - Model gain error (``model``)
     - 0.37 (CI of c114fa9) / 0.34 dB
     - 0.24 / 0.16 dB
     - 0.54 / 0.08 dB
   * - DAC half range (``dac``)
     - 20.7 / 20.4 mV (CI of c114fa9)
     - 20.5 / 20.2 mV
     - 21.3 / 21.0 mV
   * - Worse residual of ``trim_range``
     - 0.61 / 1.01 mV (CI of c114fa9)
     - 0.25 / 0.70 mV
     - 1.02 / 0.82 mV

``supply_current_goal`` is met with 0.69 mA to spare. The NF estimate with
flicker falls by 0.17 to 0.25 dB and the one at 5 MHz rises by 0.11 to 0.17 dB.
At tt and 5 MHz the IF load's share of the output noise goes from 12.3 to
15.5 % and the quad's from 4.4 to 6.6 %, against a lower gain before them,
while the bias falls from 4.4 to 2.1 %. The flicker estimate falls because
the IF load carries about 0.35 mA less a side and the rppd flicker noise falls with
its current (the IF load's share with flicker goes from 25.5 to 22.2 %). The
input P1dB falls by 0.3 and 0.9 dB at tt and slow_cold and rises by 0.2 dB
at fast_hot, and the gain change at -22 dBm reaches 0.19 dB,
both well inside ``input_p1db`` and ``gain_change_at_22dbm``. The 4LO leak
at the pin reads -42.4, -43.9 and -43.9 dBm at tt, slow_cold and fast_hot
(build/h3_a2_leak) against -42.9, -43.4 and -44.5 dBm in the CI run of
c114fa9. It stays set by the pulses (LO pulses).

Attempts at the gain, on schematic ``conv`` decks (build/h3_scratch), gain in
dB at tt / slow_cold / fast_hot:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain
     - S11 gained
     - Adopted
   * - schematic before (1.6 mA CG and CS)
     - 15.68 / 16.05 / 15.00
     - (-12.88 / -12.91 / -12.72 dB)
     -
   * - CG 1.2 mA, CS 1.6 mA
     - 14.53 / 15.22 / 14.04
     - -0.6 / -0.4 / -0.7 dB
     - for headroom
   * - CG 1.2 mA, CS 1.8 mA
     - 14.77 / 15.44 / 14.31
     - none
     - no, drains unequal
   * - CG 1.15 mA, CS 1.3 mA (adopted)
     - 13.85 / 14.60 / 13.34
     - none
     - yes
   * - 60 um switches, CG 1.3 mA, da bleed 0.5 mA, CS 1.6 mA
     - 15.18 / 16.03 / 14.43
     - +0.16 / +0.28 / +0.01 dB
     - no, see above
   * - CS 112 um in place of 88 um (on the 60 um switch attempt)
     - +0.20 / +0.23 / +0.21
     - -0.47 / -0.49 / -0.45 dB
     - no, S11
   * - CG 180 um in place of 144 um (same)
     - +0.13 / +0.17 / +0.11
     - -0.41 / -0.45 / -0.34 dB
     - no, S11
   * - DC block 20 pF, with 57 fF more on the pin for its bottom plates
       (CS 1.9 mA, tt)
     - +0.24
     - +0.36 dB
     - no, see S11
   * - load +9 % (1.92 um halves) with Rref +9 % (CS 1.9 mA)
     - +0.57 / +0.56 / +0.53
     - none
     - no, see below

The load is held by two rows besides the IF common mode. The DAC's LSB is
2 Rload Vref / (8 Rref), so a larger load needs Rref in ``trim_dac`` to grow
with it (``dac_lsb`` at most 0.70 mV, 0.668 mV at fast_hot now, and
``dac_range`` at least 20 mV, 20.2 mV at slow_cold now). With the switches
at 1.1 mA in all, the IF common mode now leaves room for a larger load at
slow_cold (0.877 V against 0.74 V), and a larger load would also bring the
1.102 V at fast_hot and 1.32 V down from the DAC cells' ceiling. About
+40 % (near 490 ohm) with Rref grown alike would put back about 2.9 dB and
reach 16 dB at tt and slow_cold, but not at fast_hot, where 12.73 dB needs
+3.3 dB. This was not run, because Rref belongs to the DAC.
``conversion_gain_goal`` stays missed. The largest loss against the ideal
(2/pi)(gm_cg + gm_cs)R, about 18 dB at tt before, is in the hand-offs and the
drain nodes, which this change does not touch.

S11 would need about 0.69 pF on node x at 20.4 mS for -12 dB on the extracted
core, 90 fF less than before. The extraction adds about 0.15 pF to the
schematic's x (the fringe of every finger and the x plate), and each device
on x is sized by a row: the CG by the match and headroom, the sink by its
margin, the CS by the gain. Attempts:

- Lower CG current (adopted for headroom): C falls by 60 fF, but G falls to
  16 mS, so S11 is 0.6 to 0.8 dB worse on the extracted core.
- A 20 pF DC block halves its -j6.6 ohm at the pin and gave 0.36 dB on the
  schematic at tt, with the bottom plates' 57 fF added on the pin. It would
  take 6660 um2 more MIM in the balun and still leave the extracted core
  near -10 dB, so it was not drawn.
- A 1 pF coupling capacitor gave 0.13 dB and cost 0.34 dB of gain (tt,
  schematic, CS 1.9 mA), because the CS gate gets less of x. Not adopted.

``s11_goal`` stays missed. The drawn blocks' own rows, which include the
bias, hold with the new currents (``signoff sim`` of the block configurations'
benches, no DRC or LVS rerun since no drawn cell changed): ``balun_s11``
-10.57 to -10.31 dB against -7 dB (build/h3_a2_balun), ``quad_gain`` and
``if_load_gain`` at least 11.0 dB against 6 dB (build/h3_a2_quad,
build/h3_a2_ifload).

LO pulses
---------

Each phase is a NAND2 followed by one inverter that drives its pulse line
(two switch gates, about 190 fF with the quad's wiring and fringe). Pulse k is
``lo_k AND NOT lo_k+90``: the NAND takes ``lo_k`` on its upper NMOS and, on the
other pair, the next phase through a small inverter (``end``). A hand-off is
therefore set by one LO edge alone. ``lo_90`` rising starts p90 through its
NAND and ends p0 one inverter later, and so on round the four phases. The
overlap no longer comes from a weak device against a strong one but from the
inverter delay and the NAND rise, and skew between a phase and its complement
or a quadrature error moves only the pulse widths. In the ``lo_pulse`` bench
the four LO cases read within 0.5 ps of each other in every sample.

A switch carrying 0.9 mA conducts only when its gate is above the drain level
plus Vth, the gate-referred threshold (0.91 to 0.94 V at slow_cold, 1.02 V at
tt, 1.14 V at fast_hot, the higher of the da and db sides). Adjacent pulses
now cross between that threshold and vdd, at 1.05 V at slow_cold (vdd
1.08 V), 1.15 V at tt and 1.24 V at fast_hot (vdd 1.32 V), where the first
cut crossed at 1.00, 1.10 and 1.20 V (scratch deck below, no mismatch). The
edges take 50 ps to rise and 74 ps to fall from 10 to 90 % at tt, against 47
and 88 ps.

.. list-table:: Pulse generator sizes
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - ``end`` inverter NMOS
     - 16 in 4 fingers
     - its fall ends the pulse
   * - ``end`` inverter PMOS
     - 2
     - only restores ``end`` within a quarter cycle, before the pulse starts
   * - NAND NMOS, each of the stack
     - 10 in 2 fingers
     - NAND fall starts the pulse
   * - NAND PMOS, each
     - 4 in 2 fingers
     - NAND rise ends the pulse, and sets most of the overlap
   * - driver PMOS
     - 18 in 4 fingers
     - steep rise through the switch threshold
   * - driver NMOS
     - 6 in 2 fingers
     - fall slower than the rise, see below

The driver NMOS is smaller than a balanced one on purpose. The falling
gate's charge pulls both balun drains down after each hand-off, and da's
lowest level sets the CG's headroom. A 10 um NMOS (68 ps fall against a
50 ps rise at tt) took da's minimum in ``conv`` at slow_cold from 0.3591 to
0.3575 V. The NMOS is 6 um, with a 74 ps fall at tt (88 ps in the first
cut), which holds da's minimum at slow_cold and costs 2.1 mV of it at
fast_hot, where the CG keeps 281 mV.

Before and after, second-cut pulse generator against the first cut's
(commit 065e309) on the same benches. ``lo_pulse`` runs 10 mismatch samples
at tt and each supply end. ``conv``, ``lo_leak_4lo`` and ``idd`` run without
mismatch. All are on the extracted balun, quad and IF load with the other
leaves as schematics (``signoff sim``). The first cut's figures come from a
copy of the working tree with the first cut's ``spice/lo_pulse.sp``
(build/before). Second-cut run folders at commit 566672d: build/sim_lo_X4,
build/sim_lo_conv_e4, build/sim_lo_leak_e4, build/sim_lo_idd_e4, and
build/sim_lo_model with build/sim_lo_model2 for the ``model`` bench, whose
gain error compares the real-number model with that bench's own transistor
run.

.. list-table:: LO pulse hand-off, first cut against second cut
   :header-rows: 1

   * - Figure
     - Bench, corner
     - First cut
     - Second cut
   * - overlap at the threshold, worst of 10 samples and 4 LO cases
     - ``lo_pulse``, tt, 1.32 V
     - 1.66 ps
     - 22.04 ps
   * - same
     - ``lo_pulse``, tt, 1.08 V
     - 4.13 ps
     - 34.20 ps
   * - overlap at mid-swing, range over samples and hand-offs
     - ``lo_pulse``, tt, 1.32 V
     - 55 to 73 ps
     - 73 to 84 ps
   * - same
     - ``lo_pulse``, tt, 1.08 V
     - 80 to 101 ps
     - 104 to 120 ps
   * - overlap p0 to p90, threshold and mid-swing
     - ``conv``, tt
     - 16.5 and 74.5 ps
     - 33.8 and 91.6 ps
   * - same
     - ``conv``, slow_cold
     - 30.8 and 112.5 ps
     - 56.3 and 139.2 ps
   * - same
     - ``conv``, fast_hot
     - 9.2 and 54.8 ps
     - 18.9 and 63.7 ps
   * - ripple of da and db, peak to peak, 40 to 45 ns
     - ``conv``, tt
     - 93.2 and 81.6 mV
     - 83.5 and 73.5 mV
   * - same
     - ``conv``, slow_cold
     - 80.6 and 69.9 mV
     - 71.2 and 62.2 mV
   * - same
     - ``conv``, fast_hot
     - 96.8 and 86.2 mV
     - 93.9 and 82.2 mV
   * - lowest da and db, 40 to 240 ns
     - ``conv``, tt
     - 0.5093 and 0.5160 V
     - 0.5111 and 0.5177 V
   * - same
     - ``conv``, slow_cold
     - 0.3591 and 0.3850 V
     - 0.3594 and 0.3850 V
   * - same
     - ``conv``, fast_hot
     - 0.6726 and 0.6572 V
     - 0.6705 and 0.6569 V
   * - CG margin at the dip, -40 dBm tone
     - ``conv``, slow_cold
     - 28.5 mV
     - 28.8 mV
   * - conversion gain
     - ``conv``, tt, slow_cold, fast_hot
     - 14.76, 15.35, 14.02 dB
     - 14.58, 15.10, 13.95 dB
   * - 4.8 GHz leak (4LO)
     - ``lo_leak_4lo``, tt, slow_cold, fast_hot
     - -43.6, -42.6, -45.7 dBm
     - -42.9, -43.6, -44.6 dBm
   * - 1.2 GHz leak (LO)
     - same
     - -94.2, -84.4, -101.1 dBm
     - -95.2, -84.3, -100.7 dBm
   * - 2.4 GHz leak (2LO)
     - same
     - -97.6, -91.9, -99.3 dBm
     - -98.8, -91.9, -101.0 dBm
   * - supply current
     - ``idd``, tt
     - 5.680 mA
     - 5.635 mA
   * - model's gain minus the transistors'
     - ``model``, tt, slow_cold, fast_hot
     - 0.73, 0.29, 0.79 dB
     - 0.77, 0.28, 0.81 dB

The ripple and the 4.8 GHz leak hardly follow the pulses. A scratch deck
(the ``conv`` fixture from a ``signoff sim`` run folder, tt, no RF, 12 ns,
pulse generator replaced, not a project bench) gave these figures:

- Ideal pulse sources with linear edges (16 to 50 ps from 10 to 90 %) and
  mid-swing overlaps of 0 to 60 ps: ripple on da 61 to 105 mV, 4.8 GHz leak
  -46.2 to -53.1 dBm. Only the cases that leave a gap at the threshold or
  overlap there by under 2 ps reach -52 dBm. With 40, 80 and 150 ohm in
  series with each source, the case with 32 ps edges and a 30 ps mid-swing
  overlap reads -51.6, -49.4 and -44.5 dBm (-52.3 dBm without).
- Twenty sizings of the transistor generator (driver PMOS 18 to 36 um,
  overlap at the threshold -19 to 50 ps): -42.7 to -44.6 dBm at tt.
- Ideal sources that swing from 0.45 V to vdd, with 25 ps edges that
  overlap by about 6 and 11 ps at the threshold: -59.2 and -56.7 dBm.

Most of the ripple is gate charge. The rising gate couples into both drains
through its off switches long before it conducts, the falling gate pulls
them down after, and the on switch's gate, held only through the driver's
on-resistance, follows the drain. The crossing level matters less than the
swing and the line's impedance. A low pulse swing (driver NMOS sources on a
rail near one Vth) was tried next and is recorded under Low pulse rail
below. ``lo_leak_4lo`` (at most -52 dBm) is missed at every corner and
stands in ``signoff/pending``.

The ``lo_leak_4lo`` bench runs 24 ns with a 2 ps step and integrates
v(rf_in) against the cosine and sine of each harmonic over the last twelve
LO cycles with ngspice's own ``meas integ``, so no project code measures it.
On the first cut at slow_cold it reads -84.41, -91.92 and -42.58 dBm at 1.2,
2.4 and 4.8 GHz, against -84.4, -92.0 and -42.6 dBm from the datasheet's
37 ns ``lo_leak`` deck (first release). Three corners took 91 s of CPU.

With the second-cut pulses, ``headroom`` at slow_cold and 1.08 V reads
``margin_cg_dip_mv`` 13.2 mV (10.4 mV in the CI run of c68a142),
``switch_current_min_ma`` 0.71 mA and ``margin_sink_mv`` -1.7 mV, still
missed (build/sim_lo_head). The other corners and supplies of ``headroom``
were not rerun.

The planted fault ``lo_pulse_driver_copied`` follows the new netlist (the
p90 driver PMOS given the driver NMOS's 6 um). A copy patched by hand read
``margin_cg_dip_mv`` -108.8 mV in ``headroom`` at slow_cold and 1.08 V
(build/fault_tree); the other corners were not run. Because the product
itself misses ``cg_margin_at_dip`` at 1.08 V, the fault entry is aimed at
``pulse_overlap_corners``, a row that holds the overlap at slow_cold and
fast_hot without mismatch beside the sampled ``pulse_overlap`` at tt. A
patched copy opens a gap of 65.8 and 39.3 ps there at the p0 to p90
hand-off, where the product overlaps by 59.3 and 21.0 ps (build/fault_lpc,
build/lpc), and 49.8 to 57.4 ps at tt in two samples (build/fault_lp). The
two corner runs replace the 20 sampled runs in the faults check, which took
11.5 minutes of wall time with them.

Low pulse rail
~~~~~~~~~~~~~~

We moved the low level of the pulse lines from vss to a rail near one Vth,
with the driver NMOS sources on that rail, in five generators built in
``spice/lo_pulse.sp``. None is adopted. Each one either stops the pulses at
slow_cold, loses conversion gain to a stretched overlap, or leaves the
4.8 GHz leak where it was. ``spice/lo_pulse.sp`` keeps the second-cut
generator, and the ``model`` bench, which would have had to follow a new
low level, is unchanged.

.. list-table:: Low-rail generators
   :header-rows: 1

   * - Attempt
     - Rail and drivers
     - Run folder
   * - 1
     - diode-connected 80 um NMOS from the rail to vss, 5 pF cap_cmim
       (58 x 58 um) and a 21 kohm rppd from vdd; driver NMOS 12 um on the
       rail, driver PMOS 18 um
     - build/h1_a1
   * - 2
     - rail of attempt 1; driver PMOS 36 um, driver NMOS 6 um
     - build/h1_a2
   * - 3
     - rail set by a replica of the driver NMOS: a 1.5 um NMOS with its gate
       at vdd and its source on the rail carries the current of an 8 kohm
       rppd from vdd, and its drain drives the gate of a 10 um NMOS from the
       rail to vss; 5 pF cap_cmim; driver NMOS 24 um, driver PMOS 18 um,
       NAND PMOS on ``end`` 12 um
     - build/h1_a3
   * - 4
     - no shared rail: each line falls through a diode-connected 12 um NMOS
       in series with the 12 um driver NMOS to vss, which stops it near one
       Vth; driver PMOS 36 um
     - build/h1_a4
   * - 5
     - attempt 3 with a 37 fF cap_cmim (5 x 5 um) from ``end`` to each line
       and a 6 um ``end`` PMOS
     - build/h1_a5

The figures come from ``lo_leak_4lo`` and ``conv`` without mismatch and from
``idd`` at tt, all with ``signoff sim`` on the extracted balun, quad and IF
load and the other leaves as schematics. The second-cut generator was run
the same way at commit fb522e1 (build/h1_base_leak, build/h1_base_conv_tt,
build/h1_base_conv_sf, build/h1_base_idd). Each cell gives tt, slow_cold and
fast_hot. The rail levels are averages over the last twelve LO cycles of
the ``lo_leak_4lo`` deck, read in a scratch copy of its run folder.

.. list-table:: Low-rail generators against the second cut
   :header-rows: 1

   * - Figure
     - Second cut
     - 1
     - 2
     - 3
     - 4
     - 5
   * - 4.8 GHz leak (dBm)
     - -42.9, -43.4, -44.5
     - -44.7, stopped, -42.2
     - -58.5, stopped, -42.6
     - -41.1, -39.5, -45.3
     - -44.1, -45.5, -44.6
     - -52.7, -43.0, -59.9
   * - 1.2 GHz leak (dBm)
     - -95.0, -84.0, -100.1
     - -84.1, stopped, -98.6
     - -90.3, stopped, -98.4
     - -93.8, -85.6, -108.4
     - -100.6, -94.7, -99.6
     - -93.8, -84.9, -105.3
   * - 2.4 GHz leak (dBm)
     - -95.1, -90.1, -99.6
     - -94.7, stopped, -103.9
     - -100.2, stopped, -114.6
     - -96.8, -92.1, -103.9
     - -104.2, -103.5, -103.7
     - -97.3, -91.8, -104.1
   * - conversion gain (dB)
     - 15.28, 15.88, 14.49
     - 8.49, stopped, 13.57
     - -3.15, stopped, 10.48
     - 15.48, 16.11, 14.62
     - 13.62, 10.71, 13.85
     - 15.20, 14.74, 14.56
   * - ripple of da, 40 to 45 ns (mV)
     - 87.6, 73.4, 98.2
     - 77.4, stopped, 88.2
     - 30.9, stopped, 82.7
     - 117.0, 120.5, 105.7
     - 67.9, 63.3, 75.6
     - 92.1, 100.2, 74.8
   * - ripple of db (mV)
     - 82.4, 67.6, 93.6
     - 72.8, stopped, 82.3
     - 29.5, stopped, 79.5
     - 110.3, 113.8, 106.4
     - 63.5, 59.7, 72.3
     - 89.7, 97.1, 78.5
   * - overlap p0 to p90 at the threshold (ps)
     - 35.1, 63.4, 17.1
     - 188.5, stopped, 60.8
     - 313.8, stopped, 114.9
     - 26.5, 38.8, 8.6
     - 85.4, 151.1, 49.0
     - 32.0, 63.0, 12.0
   * - lowest da (V)
     - 0.502, 0.349, 0.662
     - 0.537, stopped, 0.678
     - 0.582, stopped, 0.683
     - 0.512, 0.349, 0.670
     - 0.518, 0.372, 0.680
     - 0.461, 0.283, 0.642
   * - CG margin at the dip, -40 dBm tone (mV)
     - 127.8, 9.1, 240.3
     - 162.6, stopped, 256.9
     - 208.0, stopped, 261.7
     - 137.3, 9.2, 249.0
     - 144.1, 32.1, 258.3
     - 87.1, -56.3, 220.8
   * - supply current, ``idd`` at tt (mA)
     - 5.811
     - 5.692
     - 5.770
     - 5.946
     - 5.893
     - 6.269
   * - rail (V)
     - none
     - 0.49, 0.49, 0.43
     - 0.49, 0.48, 0.43
     - 0.44, 0.35, 0.51
     - none
     - 0.46, 0.37, 0.54

"Stopped" marks the runs in which the lines never fell. The diode rail of
attempts 1 and 2 sits at its own threshold, which rises at slow_cold as
much as the driver's. With vdd at 1.08 V the driver NMOS then has 0.59 V of
gate drive against a threshold raised by 0.49 V of source-bulk bias, and
passes under 30 uA per 12 um (DC check with the source at 0.5 V). The lines
stay between 0.93 and 1.17 V, ``conv`` finds no hand-off to measure, and
``lo_leak_4lo`` prints -62.6 and -71.7 dBm from a mixer that no longer
switches.

The good tt figures of attempts 1, 2 and 4 come from slow falls. A weak
pull-down stretches the fall over 300 to 400 ps, the gate charge leaves the
drains spread over that time, and the pulses overlap by 85 to 314 ps at the
threshold, which costs up to 18 dB of conversion gain. A 4.8 GHz figure
therefore has to be read beside the gain and the overlap.

The replica rail of attempt 3 places the rail where the driver NMOS
conducts a fixed current density with its gate at vdd, so it falls to
0.35 V at slow_cold and rises to 0.51 V at fast_hot, and the drivers pull
the lines down at every corner. The rail ripples by 3 to 16 mV peak to peak. With a
24 um driver NMOS and a 12 um NAND PMOS the hand-off keeps its timing and
the gain rises by 0.1 to 0.2 dB, but the leak grows at tt and slow_cold.
On the rail the driver NMOS conducts only once the NAND output has passed
the rail plus the NMOS threshold, about 0.95 V at tt. Until then the ending
pulse floats, and the rising NAND output lifts it through the gate-drain
capacitance of both drivers, to 0.14 V above vdd at tt, while the next
pulse rises. Both gates move up together, and the ripple on da grows from
88 to 117 mV.

Attempt 5 cancels that lift with a capacitor from ``end``, which falls just
before the NAND output rises. At tt and fast_hot it reaches -52.7 and
-59.9 dBm with the gain kept. At slow_cold the cancellation does not hold:
the lowest da falls by 66 mV, the CG margin in ``conv`` goes to -56.3 mV
and the leak stays at -43.0 dBm. The caps swing at full vdd, and attempt 5
draws 0.46 mA more than the second cut and 0.32 mA more than attempt 3. The
same caps and ``end`` PMOS on the second-cut generator (full swing, scratch
deck, no bench) gave -48.0 dBm at tt and -39.7 dBm at slow_cold, so the
lift, and not the swing alone, sets much of the leak.

The swing saves little supply current. The 37 % expected from the line's
190 fF did not appear, because most of that capacitance is the switches'
channel charge above their threshold, which a rail at 0.45 V does not
remove. Attempt 1 draws 0.12 mA less than the second cut, and any driver
strong enough to keep the hand-off draws more.

A generator that meets the row would have to cancel the lift at every
corner without the full-swing caps. One such generator was tried only in a
scratch copy of the ``lo_leak_4lo`` run folders: a 12 um pull-down to vss
through a diode-connected 12 um NMOS, which turns on early in the NAND's
rise and stops near one Vth, beside a 6 um driver NMOS that holds the line
on the rail of attempt 3 (NAND PMOS on ``end`` 8 um). The lift fell to
0.06 V at tt, and the leak read -46.1 dBm at tt and -48.1 dBm at fast_hot,
where the pulses no longer overlapped at the threshold (-1.0 ps). It was
not run on the benches.

The 1.2 and 2.4 GHz leaks that ``lo_leak_4lo`` prints beside the row have
risen at slow_cold since the first release. The bench read -84.41 and
-91.92 dBm there on the first cut and reads -83.95 and -90.08 dBm on the
second cut (build/h1_base_leak at fb522e1), against the release's -84.6 and
-92 dBm. The rise does not come from the integration settings. The same
slow_cold run folder read -83.95 and -90.08 dBm with the fixture's
trapezoidal settings, -83.95 and -90.07 dBm with gear and the default
charge tolerance, and -83.96 and -90.08 dBm with gear at reltol = 1e-4
(copies of the run folder run by hand). At tt and fast_hot the leaks read
-95.0 and -95.1 dBm and -100.1 and -99.6 dBm. Without mismatch these terms
come from what is not symmetric between the phases. The drawn quad puts
p0 in slots 0 and 2 and p180 in slots 5 and 7 of its row, so the phases do
not share a centroid, and that is the first suspect. It was not run
separately. After the balun's bias change (Headroom, Lower CG current) the
CI run of 80cc68b reads -85.96 and -93.48 dBm at slow_cold, -97.60 and
-99.90 dBm at tt and -97.55 and -94.06 dBm at fast_hot, under the release's
figures at every corner.

Offset trim
-----------

The DAC unit is no longer a copy of the ``pdac`` reference. Its current is
Vref/Rref, built inside ``trim_dac``, so the differential LSB is

    LSB = 2 Rload Vref / (8 Rref)

where Vref is the Vgs of a 1/16 um NMOS diode fed by one ``pdac`` unit
(0.735 V at tt), Rref is four 0.5/40 um rppd segments in series (84 kohm),
and 8 is the size of the master in units. A two-stage amplifier (NMOS pair,
PMOS mirror, the master PMOS as second stage) forces Vref across Rref, a
copy of the master feeds an NMOS mirror, and that mirror loads an eight-unit
PMOS diode (``punit``) which is the gate of every DAC cell. The unit is a
6/2 um PMOS in two fingers at 1.15 uA (W/L 3), which keeps the area and Vdsat
of the old 3.1 uA unit, so the DNL in LSB is unchanged. Rref is the one size
to retune when Rload moves. With 400 ohm loads it scales by 4/3 to about
112 kohm. The pre-emphasis capacitors on the bit drivers follow the IF time
constant, so they must be retuned with Rload or the IF capacitance as well.

Because Rload and Rref are both rppd, the sheet-resistance corner cancels,
and what is left is Vref (2 % from slow_cold to fast_hot at this density,
where a shorter NMOS moves 5 to 10 %) and the contact share of the short
load resistors, which Rref does not have. The old unit followed the ideal
``iref``, so the LSB followed Rload alone.

The reference loop is the only feedback amplifier in the macro. A 0.6 pF
Miller capacitor with a 21 kohm nulling resistor gives a phase margin of 79
to 87 degrees at a crossover of about 6 MHz at the three corners. This was
read once from an ``.ac`` run of ``bias`` and ``trim_dac`` with the loop
broken at the gate of ``xamp2`` (1 GH in series, 1 F to the AC source). That
deck is not kept as a bench. The loop has no zero-current state, because its
tail and Vref come from ``pdac``. The ``startup`` bench reads 0.050 mV at
slow_cold (build/sim_startup_a_sc).

The SAR keeps a trial bit when ``comp`` is low, so it ends on the largest code
whose output is still below zero, and the half-LSB move centres the residual.
The edge that starts a search takes no decision, so the first decision
reads an evaluation made with the start code 100000 in place. With ``rst_n``
released and ``enable`` asserted at 0.1 ns and the first rising edge at
0.5 ns, ``done`` rises at 160.7 ns (Trim logic below).

The preamp has two resistor-loaded NMOS stages. The first is a 400/3 um pair
(1200 um2 a device, W/L 133) on a 200 uA tail of ten ``npre`` units with
2.9 kohm loads. The second is a 200/1.5 um pair on 40 uA with 14.4 kohm
loads, so both stages drop about 0.29 V. The DC gain is 34, 39 and 26 at tt,
slow_cold and fast_hot and the bandwidth 30, 27 and 33 MHz (``.ac`` of
``bias`` and ``preamp`` at an input common mode of vdd - 0.26 V, 30 fF on
each output, read with 250 ohm gate resistors; the ``model`` bench's pole
moved from 59.3 to 28.9 MHz at tt with 750 ohm). 750 ohm in series with each
gate of the first pair forms a low-pass with its gate capacitance. From the
IF pins to the gates the 2.4 GHz transfer is 0.018 at tt, against 0.050 with
the 250 ohm of the first two-stage version (Decision settling and LO ripple,
below). The first
pair works from an IF common mode of 0.70 V at slow_cold, where its tail
keeps 0.18 V, up to vdd - 0.15 V, where the pair keeps about 0.2 V of Vds in
weak inversion. The IF nodes see about 3.0 pF of preamp input at 25 MHz
against 0.86 pF for the single stage.

The input-referred offset is the first pair's Vth mismatch (0.16 mV for
the pair at the kit's 3.9 mV um), the load resistors' mismatch times the
pair's Id/gm, and the second stage and latch divided by the gains before them.
The kit draws rppd width mismatch as 10 nm whatever the length, so each load
is four wide segments in series (8 um in the first stage, 2 um in the
second). One 4 um wide load read 0.2 mV at fast_hot, where the first pair
runs at gm/Id 16.

Row ``comparator_offset_sigma`` now holds 20 mismatch samples at every
corner. The ``comparator`` bench feeds each input through 300 ohm and 2 pF
like an IF node and finds the offset by bisection.

The ``dac`` bench steps the held code through all 64 values as static
operating points with the signal path biased. It prints the LSB, the span
(``range_mv``) and half of it (``half_range_mv``, row ``dac_range``, at
least 20 mV), the worst DNL and the margin of a bit-5 cell at codes 0 and 63.
Row ``dac_lsb`` holds the LSB under 0.7 mV at every corner. A half range of
20 mV needs 31.5 LSB, so the LSB must lie between 0.635 and 0.70 mV at every
corner. Row ``dac_dnl`` runs 10 mismatch samples at tt and row
``dac_dnl_corners`` the extreme corners without mismatch.

The ``trim`` bench prints, at each of the six falling edges of ``trim_clk``
that the search uses, the LO ripple referred to the preamp input
(``ripple_at_latch_1_mv`` to ``_6_mv``) and the worst of them
(``ripple_at_latch_worst_mv``, row ``lo_ripple_at_latch``, at most 0.1 mV).
It is read on the gates of the first pair, behind the input resistors, so no
gain is needed to refer it to the input, and the two stages after the gates
only attenuate 2.4 GHz further. The figure is therefore an upper bound of the
ripple that the latch sees. The ripple is the gate difference at the edge
less the level that the means over the two LO cycles before the edge
extrapolate to, so a settling slope is not read as ripple. The row runs 10
samples at each corner, which are runs that ``trim_residual`` and
``offset_after_trim_goal`` make anyway (the first 10 of the 20 at tt).

With 250 ohm gate resistors this bound missed 0.1 mV (0.21 mV at tt in the
CI run of c114fa9). The resistors are now 750 ohm, and the attempts are
recorded below (Decision settling and LO ripple).

A first version divided the ripple on the preamp output by a DC gain read
in the same run from the last trial code and the held result. With the
slowly settling two-stage preamp that gain came out at 12 to 66 and, in
three fast_hot samples, negative, so it was dropped.

The table sets the first release beside this design. Every figure is
from ``signoff sim`` on the schematic DAC, preamp and StrongARM with the
extracted balun, quad and IF load. The before figures come from the
working tree at 065e309 and the after figures from the working tree of
commit 411f26a or later. The trim runs used 2 samples at tt while the design
was in progress, and a final run of 10 samples at fast_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench, corner
     - Before
     - After
     - Run folders (before, after)
   * - LSB, differential
     - ``dac``, tt / slow_cold / fast_hot
     - 1.825 / 1.916 / 1.715 mV
     - 0.664 / 0.654 / 0.684 mV
     - build/sim_dac_before_*, build/sim_dac_b_*
   * - half range
     - ``dac``, tt / slow_cold / fast_hot
     - 57.5 / 60.4 / 54.0 mV
     - 20.9 / 20.6 / 21.5 mV
     - as above
   * - LSB under mismatch
     - ``dac``, tt, 10 samples
     - 1.802 to 1.927 mV
     - 0.656 to 0.688 mV
     - as above
   * - worst DNL under mismatch
     - ``dac``, tt, 10 samples
     - 0.156 LSB
     - 0.155 LSB
     - as above
   * - comparator offset sigma, 20 samples
     - ``comparator``, tt / slow_cold / fast_hot
     - not rerun / not rerun / 0.801 mV
     - 0.178 / 0.173 / 0.191 mV
     - build/sim_comp_before_fast_hot, build/sim_comp_d_*
   * - LO ripple at the latch, worst of 6 edges
     - ``trim``, tt, 2 samples
     - 0.41 and 1.38 mV (preamp output over its gain)
     - 0.047 and 0.149 mV on the first pair's gates (0.0060 and 0.0064 mV on the preamp output over the dropped gain)
     - build/sim_trim_a_tt, build/sim_trim_f_tt (build/sim_trim_d_tt)
   * - offset after trim
     - ``trim``, tt, 2 samples
     - 0.18 and 0.57 mV
     - 0.10 and 0.49 mV
     - build/sim_trim_before_tt, build/sim_trim_d_tt
   * - offset after trim, worst of 10 samples
     - ``trim``, fast_hot, 10 samples
     - 1.99 mV in the CI run of c68a142 (not rerun here)
     - 1.29 mV (sample 1), the other nine 0.03 to 0.61 mV
     - build/sim_trim_final_fh
   * - LO ripple at the latch, worst of 10 samples
     - ``trim``, fast_hot, 10 samples
     - not printed
     - 0.033 mV, read on the preamp output with the dropped gain
     - build/sim_trim_final_fh
   * - residual of the +-15 mV searches
     - ``trim_range``, slow_cold
     - not rerun
     - 0.29 mV (codes 7 and 56)
     - build/sim_trim_range_d_sc
   * - CPU of one trim run
     - ``trim``, tt sample 1, rerun by hand
     - 120.6 s
     - 126.0 s
     - both decks run at the same time on the same machine

The before ripple was read with the single-stage preamp and the new DAC
(build/sim_trim_a_tt, edge value less the mean of the cycle before it), the
first release's runs never printed it. The trim run is 4.5 % dearer, mostly
in device evaluation (ngspice's matrix load is 113 of 127 s). The
``comparator`` rows now run 60 samples in place of 20, about 3.7
CPU-minutes more in CI.

The preamp's input capacitance costs gain. The ``model`` bench at tt
(build/sim_model_e_tt, schematic preamp) reads a transistor gain of
13.34 dB and a model gain of 13.97 dB (error 0.63 dB), against 14.40 and
15.13 dB in the CI run of c68a142. The first pair adds about 2 pF to each
IF node at 25 MHz, which lowers the IF pole. ``conv`` was not rerun.

The two-stage preamp settles slowly. With 10 ns between a step from +5 mV to
-50 uV and the decision, the output still stands at +47 mV (1.4 mV at the
input), so the model's latch deck now gives the preamp 30 ns. The bandwidth
of 30 MHz is set by the gate capacitance of the 1200 um2 pair (about 10 pF)
and by the second stage's input on the first stage's 2.9 kohm. In the trim
search a decision that follows a large step could therefore be wrong. Sample 1
at fast_hot ended on code 33 with 1.29 mV left, about two LSB, against 0.03
to 0.61 mV in the other nine. Two such wrong decisions were later traced and
mended by pre-emphasis in the DAC (Decision settling and LO ripple, below).

The fast_hot run read the ripple on the preamp output with the dropped gain.
The ripple on the gates was not run at fast_hot.

The planted fault ``dac_msb_driver_tied`` (the bit-5 driver's input tied to
vss) is aimed at ``dac_dnl``. A copy patched by hand at tt (commit ce166cb,
schematic DAC, extracted balun, quad and IF load, not rerun since) gave
``dac_dnl`` 64 LSB and ``trim_range_residual`` 14.3 mV (second search), and
a worst offset after trim of 4.04 mV in 20 ``trim`` samples, which
``offset_after_trim`` (5 mV) passes.
The patch now follows the resized bit-5 driver, and a patched copy of the
slow_cold ``dac`` run of 3ada259 reads a DNL of 64 LSB and a half range of
10.1 mV (build/h2_fault_msb_sc).

Every current comes from ``iref`` through mirrors. The DAC's reference loop
is the only feedback amplifier (its stability is shown above). The
``startup`` bench ramps the supply and iref from zero in 100 ns and
compares every bias and signal-path node 600 ns later with the operating point
at full supply (row ``startup_settled``, within 1 mV). The CS gate feed
(21 kohm into 2 pF) is the slowest node.

Decision settling and LO ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two searches of the CI run of c114fa9 ended several LSB from zero:
slow_cold sample 8 at 1.48 mV and tt sample 17 at 3.34 mV. We reran each
alone on fb522e1, in a copy of a one-sample run folder with the
sample's seed (build/h2_sc8 and build/h2_tt17, schematic DAC, preamp and
StrongARM, extracted balun, quad and IF load), saving the preamp nodes, the
latch and the DAC reference. The reruns read 1.59 and 3.38 mV; the fixture's
charge tolerance changed after c114fa9 (fb522e1). The tables give, at
each evaluation, the code under test, the gate difference of the first pair
averaged over the two LO cycles before the edge, the preamp output at the
edge and the decision. The settled level is the same code's gate difference
in the rerun after the fix (build/h2_final_tt17, build/h2_sc8_a3).

tt sample 17:

.. list-table::
   :header-rows: 1

   * - Edge
     - Code
     - Gates
     - Preamp output
     - Decision
   * - 50.55 ns
     - 32
     - +6.84 mV
     - +191.4 mV
     - high, bit 5 cleared
   * - 70.55 ns
     - 16
     - -0.84 mV (settled -3.33 mV)
     - +23.7 mV
     - high, bit 4 cleared (wrong)
   * - 90.55 ns
     - 8
     - -6.78 mV
     - -163.8 mV
     - low
   * - 110.55 ns
     - 12
     - -5.93 mV
     - -172.7 mV
     - low
   * - 130.55 ns
     - 14
     - -4.50 mV
     - -129.6 mV
     - low
   * - 150.55 ns
     - 15
     - -3.78 mV
     - -106.9 mV
     - low, ends on 15, 3.38 mV

slow_cold sample 8:

.. list-table::
   :header-rows: 1

   * - Edge
     - Code
     - Gates
     - Preamp output
     - Decision
   * - 50.55 ns
     - 32
     - -3.69 mV
     - -105.5 mV
     - low
   * - 70.55 ns
     - 48
     - +3.87 mV
     - +79.7 mV
     - high
   * - 90.55 ns
     - 40
     - +2.28 mV
     - +106.6 mV
     - high
   * - 110.55 ns
     - 36
     - -0.64 mV (settled -1.46 mV)
     - +5.1 mV
     - high, bit 2 cleared (wrong)
   * - 130.55 ns
     - 34
     - -2.14 mV
     - -49.5 mV
     - low
   * - 150.55 ns
     - 35
     - -1.98 mV
     - -54.7 mV
     - low, ends on 35, 1.59 mV

At both wrong decisions the gates had already crossed zero, but the preamp
output still had the sign of the code before the step. The other suspects
were ruled out on the same runs:

- The latch had 5 to 24 mV at its input, which it decides in under 3 ns,
  so it was not metastable.
- The LO ripple at the gates was 0.10 to 0.22 mV, far below the errors.
- The first decision of each search was right, so the start code and the
  half-LSB cell play no part.
- The DAC's unit gate ``punit`` moved by 1.6 mV at a code step and was back
  within 1 ns, and it drifted by 0.2 mV over 50 ns, under 0.05 LSB at
  code 16. The reference loop did not kick the code.
- The code followed each decision on the next rising edge, so the SAR
  sequence was right.

The cause is the settling within the half cycle. We traced it in a reduced
deck (build/h2_settle/settle.sp, not kept as a bench): bias, IF load
(schematic), DAC, preamp and StrongARM at the nominal process, the quad
replaced by a 1.04 mA sink on each IF pin (0.85 mA at slow_cold), and the
codes driven by sources as a search would (32, then 16, 0, 16, 48 and 16,
20 ns apart), with a bench current that puts zero at code 16. At tt, 10 ns
after the step from 32 to 16 (10.7 mV), the IF pins still held 1.50 mV of
the old value, the gates 2.27 mV and the preamp output 4.36 mV referred to
its input. Without the preamp the IF held 0.02 mV. The IF time constant is
about 5 ns, set by the preamp's first pair (1200 um2 a device) on the
350 ohm loads. The gate resistors, the two preamp stages and the latch's
kickback then double the residue. At each reset edge the StrongARM's input
pair lifts both preamp outputs by about 0.6 V, to 1.6 V at tt, and the part
of that kick that follows the previous decision decays through the
14.4 kohm loads. A decision that follows a 16-LSB step was therefore wrong
whenever the new input lay within about 4 mV of zero on the side away from
the old code.

The fix is pre-emphasis in the DAC. Each bit's two drivers (``cd`` rises
and ``cb`` falls when a bit is set) drive a ``cap_cmim`` onto the pin that
the bit's current moves to and off the other, so the IF steps at once and
the current then holds the new level. The charge that a 5 ns time constant
needs is the unit current times 5 ns, 4.9 fF a unit at 1.2 V. With one
driver size for every bit, bit 5 broke before make for about 0.3 ns on a
falling bit and its source node dumped extra charge into the IF, so the
drivers of bits 3, 4 and 5 now scale with their load (2, 4 and 8 times the
1/0.5 um inverter). Residue of the old value at the preamp input, 10 ns
after a 16-LSB step down (32 to 16) and up (0 to 16), in the reduced deck;
a negative figure is an overshoot:

.. list-table::
   :header-rows: 1

   * - DAC, gate resistors
     - tt
     - slow_cold
     - fast_hot
     - Adopted
   * - no pre-emphasis, 250 ohm
     - 4.36, 3.77 mV
     - 4.58, 4.19 mV
     - 4.23, 3.46 mV
     - (before)
   * - 4.9 fF a unit, drivers as before, 250 ohm
     - -0.47, 0.01 mV
     - -1.01, 0.02 mV
     - 0.35, 0.21 mV
     - no, bit 5 overshoots at slow_cold
   * - 4.9 fF a unit, drivers scaled, 250 ohm
     - 0.39, 0.00 mV
     - 0.12, -0.05 mV
     - 0.80, 0.20 mV
     - commit c629617
   * - 5.4 fF a unit, drivers scaled, 250 ohm
     - -0.01, -0.38 mV
     - -0.34, -0.48 mV
     - 0.46, -0.13 mV
     - not committed (see LO ripple)
   * - 7.5 fF a unit, drivers scaled, 750 ohm
     - 0.02, -0.31 mV
     - -0.38, -0.38 mV
     - 0.70, 0.04 mV
     - yes, commit 3ada259

What stays is about 0.7 mV in the worst case, against 4.4 mV, and it comes
mostly from the preamp stages and the kickback, which differ by corner. An
8/1 um latch input pair in place of the 32/1 um one cut the part that
follows the previous decision at tt from about 0.2 to 0.05 mV but not at
fast_hot (0.3 to 0.2 mV). It was not adopted, because it would double the
latch's share of the comparator offset.

The ``lo_ripple_at_latch`` row read 0.21 mV at tt in the CI run of c114fa9
and 0.22 mV on slow_cold sample 8 (build/h2_sc8). The IF pins carry about
2.7 mV of differential ripple at 2.4 GHz (tt sample 17), and the 250 ohm
gate resistors passed 1/20 of it. With the IF settled by the pre-emphasis,
the settling margin went to the filter. The reduced deck, with its IF pins
driven by an AC current and the latch in reset, gives the gate-to-IF ratio
at 2.425 GHz and the IF transimpedance at 25 MHz (the conversion gain
follows it) for each attempt, all at tt:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gates / IF at 2.425 GHz
     - IF at 25 MHz
     - Residue after 16 LSB
     - Adopted
   * - 250 ohm, no pre-emphasis (before)
     - 0.050
     - 0 dB
     - 4.36 mV
     - (before)
   * - 250 ohm, pre-emphasis 4.9 fF
     - 0.050
     - -0.06 dB
     - 0.39 mV
     - (reference)
   * - 1: 500 ohm
     - 0.027
     - -0.19 dB
     - 1.24 mV at 4.9 fF
     - no, ripple only 1.85 times lower
   * - 2: 250 ohm and 1 pF across the gates
     - 0.036
     - -0.65 dB
     - not run
     - no, costs gain
   * - 3: 375 ohm, 0.25 pF across, 375 ohm
     - 0.0098
     - -0.28 dB
     - not run
     - no, 0.1 dB more gain cost than 4 for a ripple that 4 already meets
   * - 4: 750 ohm
     - 0.018
     - -0.18 dB at 4.9 fF, -0.20 dB at 7.5 fF
     - 0.02 mV at 7.5 fF
     - yes

A capacitor anywhere before or across the gates loads the IF at 25 MHz as
well, while a larger resistor isolates more of the pair, so attempt 4 gets
2.7 times less ripple for the least gain. Its slower gates would have left
2.13 mV after a 16-LSB step at 4.9 fF, and the pre-emphasis raised to
7.5 fF a unit brings them on time (table above).

Figures of the trim rows before and after, from ``signoff sim`` on the
schematic DAC, preamp and StrongARM with the extracted balun, quad and IF
load. Before is the CI run of c114fa9, with the reruns on fb522e1 in
brackets. After is commit 3ada259 (build/h2_final_tt, build/h2_final_sc,
build/h2_final_fh, 10 samples each, and tt sample 17 rerun alone from a
copy of sample 1 in build/h2_final_tt17).

.. list-table::
   :header-rows: 1

   * - Row, corner
     - Before
     - After
   * - ``trim_residual``, slow_cold, 10 samples
     - 1.48 mV, sample 8 (1.59 mV, build/h2_sc8)
     - 0.42 mV, sample 6 (sample 8 0.39 mV)
   * - ``trim_residual``, fast_hot, 10 samples
     - 0.78 mV
     - 0.35 mV, sample 9
   * - ``offset_after_trim_goal``, tt, samples 1 to 10
     - under 1.3 mV
     - 0.35 mV, sample 1
   * - ``offset_after_trim_goal``, tt, sample 17
     - 3.34 mV, code 15 (3.38 mV, build/h2_tt17)
     - 0.32 mV, code 20
   * - ``lo_ripple_at_latch``, tt, 10 samples
     - 0.21 mV, 6 of 10 over (0.165 mV in samples 1 and 2, build/h2_base_tt)
     - 0.072 mV, sample 8
   * - ``lo_ripple_at_latch``, slow_cold, 10 samples
     - met (0.183 mV in samples 1 and 2, build/h2_base_sc; 0.222 mV on sample 8)
     - 0.078 mV, sample 8
   * - ``lo_ripple_at_latch``, fast_hot, 10 samples
     - met
     - 0.047 mV, sample 4
   * - ``conversion_gain``, tt
     - 15.28 dB (fb522e1, build/h2_before_conv_tt)
     - 15.22 dB, build/h2_final_conv_tt
   * - ``trim_range_residual``, tt / slow_cold / fast_hot
     - 0.61 / 0.25 / 1.02 mV
     - 0.27 / 0.20 / 0.35 mV (codes 5 and 57, 3 and 60, 8 and 54), build/h2_final_tr_*

On fb522e1 the ripple at slow_cold read over 0.1 mV where the CI run of
c114fa9 met it. The only change to the ``trim`` bench between the two is the
fixture's charge tolerance of 0.1 pC (fb522e1), and we did not rerun at the
old tolerance. The ``dac`` rows read as in the CI run of c114fa9, because
the capacitors carry no DC: LSB 0.658, 0.652 and 0.676 mV at tt, slow_cold and
fast_hot, half range 20.54 mV at slow_cold, worst DNL of 10 samples at tt
0.099 LSB (build/h2_final_dac_tt, build/h2_final_dac_x). Nor does the
``comparator`` bench, which settles each input from an operating point
before its one evaluation, so the gate resistors carry no current there.
The rows that must hold read as in the CI run of c114fa9: comparator
offset sigma 0.208 mV at fast_hot (20 samples, build/h2_final_comp_fh),
start-up error 0.067 mV at slow_cold (build/h2_final_startup_sc) and supply
current 5.81 mA at tt (build/h2_final_idd_tt).

The conversion gain fell by 0.06 dB at tt, against 0.20 dB that the reduced
deck's IF transimpedance at 25 MHz predicted. The ``conv`` run before the
change is a copy of the after run with the DAC and preamp of fb522e1.

The ``model`` bench at tt, before (a copy of the after run's folder with
the DAC and preamp of fb522e1, build/h2_before_model_tt) and after
(build/h2_final_model_tt), reads the preamp pole at 59.3 and 28.9 MHz (its
AC input now includes the 750 ohm), the transistor gain at 13.66 and
13.51 dB, the model's at 14.01 and 13.81 dB, and so a gain error of 0.355
and 0.296 dB. The latch's decision times move by under 0.03 ns. The other
corners of the model rows were not rerun.

A ``trim`` run costs the same as before. tt sample 1, rerun before and after
side by side (build/h2_cpu_base, build/h2_cpu_final), took 18068 and 18070
time points, 68073 and 68114 Newton iterations, and 55.9 and 55.4 s.

Real-number model
-----------------

``model/spire_mix_rnm.sv`` describes the macro with the same state variables
as the circuit, stepped at 2 ps (1 ps in the ``model`` bench):

- The pin moves node x and the CS gate through the balun's input network.
  The CG current follows a DC table against x and the CS current a table
  against its gate, each at eleven drain levels 50 mV apart, and neither
  falls below zero. The coupling from the pin to x (0.90 at tt) and to the CS
  gate (0.87) is the ratio of the balun bench's RF transconductance to the
  table's slope at the operating point, so the small-signal gain is the
  balun bench's. Each bleed follows its own table against its drain. The
  tables' slopes against the drain at the operating point are taken out,
  because each drain keeps the conductance read at RF, and only the bend
  towards triode is kept. The pin draws the current the CG does not carry
  beyond the small-signal input admittance, because the sink holds its own.
- The four pulses are made from the LO phases by the NAND logic, with edges
  through the measured 10 to 95% crossing times of each pulse. Each switch
  follows a DC table of its current against the gate (0 to vdd in 5 mV) at
  sixteen drain levels 50 mV apart, with the source at its operating point.
  A source that moves shifts the gate by gmb/gm, read from the raised-source
  point. The table loses its own output conductance at the operating point,
  because the IF load read from the macro already holds it.
- Each pulse line moves its switches' gate charge into their sources (da, db)
  and drains (if_p, if_n). The quad bench reads the capacitance from the p0
  line into each terminal at thirteen gate levels with the other terminals
  held, and the model moves the integrated charge, so a whole pulse returns
  what it took.
- Each IF node carries the load conductance, a node capacitance and the
  preamp's input resistor into its first pair's gate capacitance as a series
  R-C branch, each for a common and a differential swing. They are fitted to
  the whole macro's IF impedance from 1 to 50 MHz, so they hold the DAC and
  switch drains, the wiring and the 1 pF bench loads as well as the load and
  the preamp. In the common swing the pair's sources follow the gates, so
  that branch's resistance is more than the input resistor.
- The DAC steers 2^k LSB currents by bit and the half cell by ``settle``. The
  comparator adds ``comp_offset_v`` and decides on the falling edge of
  ``trim_clk`` through the preamp's pole, after t0 + tau ln(5 mV / abs(v)),
  where v is its input at the edge (t0 at and above 5 mV, abs(v) floored at
  1 pV). A decision still pending at the rising edge is lost and ``comp``
  keeps the one before. ``if_offset_v`` adds a mismatch offset at the
  outputs.

No parameter is tuned to a gain. The tables are written by ``benches/model_params.py``
into ``model_tables.txt`` of each ``model`` run folder, and the model refuses
to start on a table file that is missing, garbled or inconsistent with the
small-signal transconductances (3%). ``model/model_tables.txt`` is the typical
corner's table from the same generator, kept with the model's default
parameters for the SAR testbench.

The ``model`` bench reads every parameter at the corner from block runs on the
extracted core: the macro's operating point with AC probes on da, db, if_p and
if_n (an IF sweep of 17 points from 1 to 50 MHz in each mode) and its bias
node levels, the balun with its drains held (.ac at
2.425 GHz), the balun with its bias nodes held by sources for the DC laws
(``model_law.sp``), the quad's switches over the gate and drain, the DAC at
codes 0 and 63, the comparator at the IF level of mid-scale, and the pulse
crossings in the transistor run. The comparator deck takes decisions at
+-5 mV and +-0.5 mV. t0 is the +5 mV decision and tau the growth to the
+0.5 mV one over ln(10). Each small decision follows one of its own size, so
the preamp's settling tail is far below 0.5 mV. The first release read tau
from +-50 uV over ln(100). With the two-stage preamp the slow_cold latch kept
its low decision at +50 uV 10 ns after the edge, with the preamp's output
at +0.28 mV before the -50 uV decision and +1.78 mV before the +50 uV one,
and the deck failed there. The cause was not traced. The decision law of
the first release at slow_cold (2.88 ns at 5 mV, 5.27 ns at 50 uV) and the
second cut's have not been read side by side on one deck. It then runs the
model and the transistors with the conversion bench's tone (-40 dBm at
2.405 GHz) for 240 ns, and both gains are read over the last 200 ns, one
whole 5 MHz IF cycle, by ``measure.py``; the transistor run is the ``conv``
deck's and gives its gain. The model runs once more with the short bench's
2.425 GHz tone over 40 ns for its own gain (``model_conversion_gain``).

Earlier models and what each change did to the gain error (model minus
transistors, ``model`` bench at tt, slow_cold and fast_hot, on the first
cut's core unless the row says otherwise):

.. list-table::
   :header-rows: 1

   * - model
     - tt
     - slow_cold
     - fast_hot
   * - linear balun, power-law switch, gate coupling as an on and an off capacitance (CI run of c68a142)
     - 0.73 dB
     - 0.29 dB
     - 0.79 dB
   * - balun tables and gate charge, power-law switch (``build/sim_model1``, tt only)
     - 0.65 dB
     -
     -
   * - switch table with its own output conductance
     - -0.12 dB
     -
     -
   * - switch table without it, the tables of five drain levels (``build/sim_model2``)
     - 0.30 dB
     - -0.13 dB
     - 0.38 dB
   * - eleven drain levels and the pin's large-signal current
     - 0.32 dB
     - -0.09 dB
     - 0.40 dB
   * - the same model on the second cut (CI run of c114fa9, magnitudes)
     - 0.37 dB
     - 0.24 dB
     - 0.54 dB
   * - the same with the DAC's pre-emphasis, 750 ohm preamp gate resistors and the balun at 1.15 and 1.3 mA (CI run of 80cc68b)
     - 0.16 dB
     - 0.23 dB
     - 0.89 dB
   * - the same model and core at the 5 MHz IF of the conversion bench (``build/s1_model_CORNER`` on 9a31767)
     - 1.38 dB
     - 1.06 dB
     - 1.36 dB
   * - IF nodes fitted from 1 to 50 MHz with the preamp's input branch, 5 MHz IF (CI run of 1afa24c)
     - 0.11 dB
     - 0.23 dB
     - 0.04 dB
   * - the same model at the 25 MHz IF, against the transistors' 11.04, 12.00 and 9.92 dB of the CI run of 80cc68b
     - 0.11 dB
     - 0.27 dB
     - 0.78 dB

The power law I = k (Vgs - Vth)^alpha, fitted over the top 0.2 V of the
gate, gave too little current in the lower part of a hand-off. The switch
table with its output conductance read the IF load twice (once in the IF
conductance read from the macro and once in the switches), which lowered the
gain by about 0.4 dB and made the error look small. The error left at tt and
fast_hot comes with a drain ripple of 55 mV peak-to-peak in the model against
93 mV in the transistors (tt, 40 to 45 ns): the transistors' drains rise
further while both switches of a hand-off conduct.

Every row up to the one of 80cc68b was read at the ``model`` bench's own
2.425 GHz tone (a 25 MHz IF) over 40 ns, where the model read the IF load
as one resistance and one capacitance a side from the macro's impedance at
25 MHz. The specification's conversion gain is at a 5 MHz IF, and there the
model's gain was 11.87, 13.11 and 11.34 dB against the transistors' 13.24,
14.17 and 12.70 dB. The cause is the preamp's 750 ohm input resistors into
its 1200 um2 input pair. That series R-C branch draws a conductance that
grows across the IF band, so the real part of the IF impedance is not
constant. The whole macro at tt, switch state p0, differential, per side,
from an ``ac dec 10`` sweep on the ``model_op`` deck of 9a31767 (its points
at 1, 5.01 and 25.1 MHz):

.. list-table::
   :header-rows: 1

   * -
     - 1 MHz
     - 5 MHz
     - 25 MHz
   * - resistance of the admittance's real part
     - 345 ohm
     - 339 ohm
     - 283 ohm
   * - capacitance of its imaginary part
     - 13.7 pF
     - 13.7 pF
     - 9.2 pF

The resistance read at 25 MHz was about 16% low at 5 MHz, and so was the
model's gain (1.4 dB). The bench now sweeps the IF impedance in both modes
at 17 points from 1 to 50 MHz, and ``model_params.py`` fits each side as a
conductance, a node capacitance and a series R-C branch (a least-squares fit
weighted by the admittance's magnitude, linear in the three admittances at
each time constant of the branch, which is searched on a log grid and then
by golden section). The common sweep is fitted on the differential
conductance. The fitted admittance must hold every swept point of both
modes within 3%, or the bench fails. The fits of the CI run of 1afa24c:

.. list-table::
   :header-rows: 1

   * -
     - tt
     - slow_cold
     - fast_hot
   * - load resistance a side
     - 345 ohm
     - 376 ohm
     - 314 ohm
   * - node capacitance, differential and common swing
     - 5.77 and 4.24 pF
     - 5.87 and 4.31 pF
     - 5.71 and 4.13 pF
   * - differential branch
     - 894 ohm, 8.26 pF
     - 822 ohm, 6.22 pF
     - 940 ohm, 9.49 pF
   * - common branch
     - 3.27 kohm, 2.49 pF
     - 3.17 kohm, 1.59 pF
     - 3.26 kohm, 3.48 pF

The differential branch's resistance is 10 to 25% above the 750 ohm drawn.
A fit of the common branch through the differential branch's resistance
missed the fast_hot sweep by 3.2% at 50 MHz, so the common branch has a
resistance of its own. The model's parameter defaults carry no branch.

Records that are too long for CI use the model, with the parameters that a
CI run of the ``model`` bench leaves in its folders:

- ``make model-compression`` gives the model's gain from -40 to -6 dBm with
  the ``p1db`` bench's tone (2.405 GHz), IF (5 MHz) and 200 ns window. On the
  ``model`` runs of ``build/sim_model2`` it reads an input P1dB of -8.58,
  -11.08 and -8.50 dBm at tt, slow_cold and fast_hot, against -11.22,
  -12.25 and -10.94 dBm from the transistors (CI run of c68a142), so the
  model compresses 1.2 to 2.6 dB later. Three changes were recorded: the
  balun tables moved the model's P1dB from -9.57 to -7.81 dBm at tt (the
  linear balun had clipped on the switches alone, and the CG law bends
  upward on the falling half), the pin's large-signal current to -8.52 dBm,
  and the p1db bench's tone and IF to -8.58 dBm. At -8 dBm the model's gain
  is 1.17 dB down at tt against 1.68 dB in the transistors. The sink is held
  ideal in the model, and node x falls to about 0.07 V at -8 dBm, where the
  sink is in triode.
  On the ``model`` folders of the CI run of 80cc68b (the second cut with its
  balun at 1.15 and 1.3 mA, build/model of that clone) the record reads an
  input P1dB of -9.19, -13.23 and -5.47 dBm at tt, slow_cold and fast_hot
  against -13.15, -13.86 and -12.70 dBm from the transistors, 0.6 to 7.2 dB
  late, and a small-signal gain at the ``p1db`` tone and IF of 11.90, 13.14
  and 11.37 dB against 13.24, 14.17 and 12.70 dB, although at the ``model``
  bench's own 25 MHz IF the two agree within 0.16 to 0.89 dB. With the
  switches at about 0.5 mA the transistors compress on the switch current,
  which the model's switch table and ideal sink do not follow at fast_hot.
  Not traced further.
  On the ``model`` folders of the CI run of 1afa24c, with the IF nodes
  fitted across the IF band (build/ci1_records), the record reads an input
  P1dB of -9.71, -13.27 and -8.74 dBm, 0.6 to 4.0 dB late, and a
  small-signal gain of 13.38, 14.43 and 12.77 dB, 0.07 to 0.26 dB over the
  transistors' at the 2 ps step of the record.
- ``make model-trim`` runs the SAR RTL around the model for offsets from -80
  to +80 mV in 0.5 mV steps and comparator offsets of 0 and +-1 mV (963
  searches with the tt parameters, LSB 1.840 mV). Every search reaches
  ``done``. Offsets from -63.0 to +62.5 mV trim to within 5 mV. The 82, 93 and
  92 offsets (comparator offset 0, +1 and -1 mV) that leave more than one LSB
  all end on code 0 or 63, beyond the DAC's range. Where the code is not on a
  rail the residual is at most 1.06 mV, and at most 2.06 mV with the
  comparator offset.
- ``make model-histogram`` draws 200 offsets at each corner with a fixed
  seed and trims each with that corner's parameters. The IF offsets come
  from the sigma of the tt ``trim`` samples (the RMS of the offset magnitudes
  before trim), because ``offset_before_trim`` runs at tt only, and the
  comparator offsets from that corner's ``comparator_offset_sigma``. It
  prints the worst offset after trim at each corner and over all three, and
  counts the samples over 1.3 mV. ``MODEL_VALUES`` may name several
  ``values.csv`` files that hold these rows between them. In the first
  release, at tt alone, the sigmas of the CI run's samples (1.70 and
  0.56 mV) gave a worst offset after trim of 1.96 mV. On the CI run of
  80cc68b (IF offset sigma 2.03 mV from its 20 tt samples, comparator
  sigma 0.193, 0.191 and 0.208 mV, the model's LSB 0.529, 0.543 and
  0.545 mV with the pre-emphasis charges that the bench read) the worst of
  200 samples is 1.137, 1.255 and 0.703 mV at tt, slow_cold and fast_hot,
  none over 1.3 mV.

The figures of this section come from the CI run of commit 7e6db5c and the
records made from its ``model`` folders, except those of the latch's
decision time below. In the CI run of c68a142, on the extraction with its
fringe restored, the model's gain is 15.13, 15.18 and 14.54 dB and its error
0.73, 0.29 and 0.79 dB at tt, slow_cold and fast_hot. The records were not
rerun on that extraction.

The latch's decision time was a fixed 2.4 to 2.9 ns (the 5 mV decision) in
the model. The ``model`` bench at commit 6da1939 reads t0 = 2.42 ns and
tau = 0.39 ns at tt (``build/sim_model_tt2``) and t0 = 2.88 ns and
tau = 0.52 ns at slow_cold (``build/sim_model_slow_cold``). The law fits
the two points it is read from. Below 50 uV the schematic's decision grows
faster, at 0.66 ns per factor of e between 5 uV and 0.5 uV at slow_cold, so
the model decides early there (6.47 against 6.96 ns at 5 uV, 7.67 against
8.47 ns at 0.5 uV). The model misses the rising edge only below about
6 nV at slow_cold, where the schematic misses it below about 0.05 uV. In
that range the schematic reads ``comp`` low (see Trim logic) while the model
keeps the previous decision. Either way the search ends on one of the two
codes on either side of zero. The ``model`` bench holds the latch in reset
while it measures the gain, so its figures do not depend on the comparator.

Defaults and the SAR testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's parameter defaults, which ``sar_bench`` runs on, are older
typical-corner readings: the tables and the balun's small-signal terms come
from the second cut before its bias change, and the IF load, DAC and
comparator terms from the first cut (LSB 3.1 uA a unit, preamp pole
177 MHz). The ``model`` bench overrides every default at its corner, so its
rows do not use them.

The model now takes the trim DAC's pre-emphasis as a charge that each bit
moves into each pin when it rises, read by ``model_dac.sp`` from a transient
with the pins held (8.6 fC a unit into if_p and 8.8 fC out of if_n at tt,
build/model_tt on commit 8c29a2b). The defaults of these charges are zero,
as in the first cut.

With every default set to the second cut's typical reading from the same
run, ``sar_bench`` reports failures in its offset sweep, each a search that
ends one code from the code that the settled levels predict, and runs past
its 60 us time-out, because the sweep of +-70 mV in steps of 0.75 LSB holds
about 350 searches at the smaller LSB:

.. list-table::
   :header-rows: 1

   * - Defaults (tt, second cut)
     - Failures
   * - as read
     - 80
   * - as read, preamp pole at the first cut's 177 MHz
     - 14
   * - as read, with the pre-emphasis charges
     - 35

In those runs the model's IF was one capacitance a side for the difference
(9.23 pF at tt) and the preamp one pole (28.9 MHz). The transistors present
about 15 pF a side to a code step, much of it the preamp's first pair behind
its 750 ohm gate resistors, so in the model the pre-emphasis stepped the IF by
about 1.9 mV a unit where it settles to 0.53 mV. The IF nodes now carry the
preamp's input branch, but the offset sweep has not been run on the second
cut's parameters with it. The defaults stay as they were, with no branch, and
``model_defaults`` stands in ``signoff/pending``.

Trim logic
----------

``rtl/trim_sar.sv`` holds the search, the override multiplexer and the
``done`` flag. ``rst_n`` is asserted asynchronously and released through a
two-flop synchroniser, and ``enable`` and ``override_en`` each pass two flops
before they are used. One 3-bit step register holds both the state and the
bit under test (5 to 0, HOLD, IDLE), so every one of its eight values is a
legal state and no illegal state can be reached or stick. The flow
synthesises without FSM extraction, and ``flow/sar_flow.sh`` fails if Yosys
runs an FSM pass or the step register is not three flops in the netlist.

- A search starts on each rising edge of the synchronised ``enable``, which
  covers a reset released with ``enable`` already high, and on each release
  of the synchronised ``override_en`` whatever the level of ``enable``
  (``override_seen`` holds the override one edge back). A new start event in
  the middle of a search starts it again.
- From IDLE a search also starts whenever ``enable`` is high, so that a step
  register upset into IDLE cannot stop a search that ``enable`` asks for.
- The override forces the step register to IDLE, so a search never resumes
  on a decision made while the override drove the DAC.
- ``code[5:0]`` carries the search result on its own pins, beside the DAC
  drive ``dac[5:0]``, so a chip can store it and later drive it back
  through ``override_code``.
- The first decision reads the evaluation made on the falling edge after the
  start edge, with the start code 100000 in place, never the latch's
  power-up state. ``done`` rises on the ninth rising edge after the start
  event, at 160.7 ns in the ``trim`` bench (``rst_n`` and ``enable`` at
  0.1 ns, first edge at 0.5 ns), 40 ns later than without the synchronisers.

The SAR samples ``comp`` on the rising edge, 10 ns after the falling edge on
which the latch evaluates. At slow_cold the schematic preamp and StrongARM
decide 2.88 ns after the falling edge at 5 mV, 5.27 ns at 50 uV, 6.96 ns at
5 uV and 8.47 ns at 0.5 uV (the comparator deck of the ``model`` bench with
these inputs added, run once in ``build/decision_sweep``; tighter tolerances,
reltol 1e-4 and vntol 1 nV, gave the same times to 0.1 ps). Between 5 uV and
0.5 uV the time grows by 0.66 ns per factor of e, so below about 0.05 uV
the latch has not decided by the rising edge. The same run cannot show this
directly: at 0.05 uV and 5 nV it decided at 9.15 and 9.29 ns, so a residue
of the previous, opposite decision of the order of 0.1 uV sets its floor.
While the latch is undecided, both of its outputs sit near 0.5 V, below the
threshold of the inverters that buffer them, so both SR inputs are low and
``comp`` reads low from about 6 ns on. The bit under test is then kept, and
the search ends on the trial code or the code below it, the two codes on
either side of zero. After the half-LSB move both leave a residual within
half an LSB, so a late decision costs at most one code step. A decision that
lands within the trial flop's setup window can leave that flop metastable,
but nothing reads it before the next falling edge, 10 ns later.

Before commit 3a81993 a search started only while ``enable`` was high, so a
release of ``override_en`` with ``enable`` low left the step register in IDLE
and the DAC on a partial code. With ``enable`` high for 40 ns and the
override on from 58 to 118 ns, the DAC and ``code`` held 8 where the search
gives 3 (5.5 LSB, about 10 mV), and ``done`` and ``settle`` stayed low. The
``sar_bench`` case "release with enable low" gives 8 failures on that RTL
and none now.

The ``sar_bench`` testbench (``tests/rtl/trim_sar_tb.sv``) closes the loop
around the real-number model in Icarus and counts failed checks. It
calibrates the differential LSB through the override pins (1.840 mV with
the model's tt parameters), then runs 102 searches from -70 to +70 mV in
steps of 0.75 LSB, started in turn by a reset release, a rising edge of
``enable`` and an override release, each at 20 phases of ``trim_clk``
(0.5 to 19.5 ns after a rising edge). Every search must give ``done``
exactly nine edges after its start event, with a residual within one LSB
plus the comparator offset of the code that the calibration predicts. A
second SAR instance takes 27 deposits into every register (all eight step
values, trial values, every synchroniser state and both edge detectors),
each of which must reach ``done`` within 10 edges and then search correctly
on the next ``enable`` edge. The code that each deposit ends on is printed.
The step values 0 to 7 end on 24, 24, 24, 22, 15, 15, 24 and 22 where the
search gives 22. The bench also covers the rails, comparator offsets of
+-1.2 and +-2.5 mV, the hold after ``done``, a second search on a new
``enable`` edge, a release of the override with ``enable`` low in the middle
of a search begun by a 40 ns ``enable`` pulse and after ``done``, a restart
mid-search, a reset mid-search, and the comparator timing (a decision 0.5 ns
before the rising edge is used, one 0.2 ns after it is taken a cycle late).
It takes about 100 s of CPU. A copy of the RTL that freezes the search during
the override and resumes it gave 63 failures.

``sar_reset`` (``tests/rtl/trim_sar_reset_tb.sv``) checks every output and
register from the first reset edge, raises ``enable`` after the release,
drives ``comp`` with a known pattern and requires ``done`` on the ninth
edge with the pattern's code. Its figure counts every unknown or wrong
value. The planted faults ``sar_trial_not_reset`` and ``sar_step_not_reset``
give 46 and 45 on patched copies. Icarus's ``$isunknown`` of a
concatenation returned 1 for known bits, so the test uses a reduction XOR.

``flow/sar_flow.sh`` takes the SAR through the kit's stock OpenROAD flow at
50 MHz with CORNERS = slow fast and a hold margin of 0.1 ns, then times the
routed database once per corner with that corner's Liberty, the flow's SPEF
and a 5% derate. Both corners use the same parasitics, extracted at typical
RC. The kit's OpenROAD platform has a single RC set (one OpenRCX rules file
with one density model, one ``set_layer_rc`` table) and the PDK a single
typical ITF, so no corner RC can be extracted, and the slow corner's wire
delays are not derated beyond the 5%.

The SDC constrains the three asynchronous inputs as follows:

- ``rst_n``, ``enable`` and ``override_en`` each enter a synchroniser, so
  they have no hold check (``set_false_path -hold``). Their wires get
  ``set_max_delay -ignore_clock_latency`` of 2 ns, a tenth of the period,
  with the recovery time included for ``rst_n``. The three synchronisers
  then see an edge at a pin within 2 ns of each other.
- The synchronised reset that clears the other registers is timed by the
  ordinary recovery and removal checks from the synchroniser's output.
- ``comp`` arrives 8.5 ns after the falling edge, the latch's decision at
  slow_cold with 0.5 uV at its input (8.47 ns). It had 4 ns before.
- ``override_code`` keeps a 4 ns input and output budget through the
  multiplexer.

The ``sar_flow`` run at commit 6da1939 (``build/sim_sar_flow``) gives no route
violation and worst slacks of 0.323 ns at slow (hold; setup 0.413 ns, on
``comp`` to a trial flop) and 0.106 ns at fast (hold; setup 0.943 ns). With
the 4 ns ``comp`` budget and a false path on the asynchronous inputs the
setup slacks were 4.89 and 5.44 ns and the worst 0.341 and 0.113 ns. The
``rst_n`` paths have 1.48 ns of slack against their 2 ns bound at slow.

The script also reads the reset pin of every flop in the synthesised
netlist (``flow/reset_tree.py``, with pin directions and clear pins from
the typical Liberty). ``rst_n`` may reach, through buffers only, the reset
pins of the six synchroniser flops and nothing else, and each
synchroniser's first flop may drive only the D pin of its second. The same
check runs on the final netlist, where the flow has put a hold buffer
between the two flops of each synchroniser. A failure stops the script
before its figures, so the ``sar_route`` row and both slack rows fail. The
planted fault ``sar_raw_reset`` clears the search registers from the raw
``rst_n`` and passes ``sar_reset`` (0 unknown outputs) and ``sar_bench``.
Run on a patched copy, the check names the ten search flops that ``rst_n``
reaches and the script exits with an error.

Simulation settings
-------------------

The benches that include the fixture use trapezoidal integration at
reltol = 1e-3 with a charge tolerance (chgtol) of 1e-13 C and a 20 ps step
limit. The comparator, start-up and model-law decks keep gear at their own
tolerances.

Until the second cut was measured, the fixture used gear at reltol = 1e-3
and the default chgtol of 1e-14 C (the trim benches already used
trapezoidal integration). A ``trim`` run then took 43,370 time points, 10,007
of them rejected, and 149,074 Newton iterations, against 39,882 points and
135,322 iterations for the same deck on the first cut's netlist (commit
065e309). Each iteration cost 0.80 ms against 0.64 ms, because the second cut
has 169 MOS devices in the run against 143, and a PSP device costs about
4.4 us a load against 0.8 us for an rppd (a scratch deck of 100 of each).
The time points sit at the LO edges, and one in four was rejected by the
truncation-error test on the small gate charges, which a 0.01 pC tolerance
holds to a tenth of a femtocoulomb. With chgtol = 1e-13 C the same run
takes 68,406 iterations and 9 rejected points in 40 ns.

The two settings against a reference at reltol = 1e-4 (gear for ``conv``,
trapezoidal for ``trim``), on ngspice run in copies of ``signoff sim`` run
folders (extracted balun, quad and IF load, other leaves schematic, tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (gear, chgtol 1e-14)
     - After (trapezoidal, chgtol 1e-13)
     - Reference (reltol 1e-4)
   * - ``conv`` IF amplitude at 5 MHz
     - 17.321 mV
     - 17.353 mV
     - 17.322 mV
   * - ``conv`` conversion gain
     - 15.238 dB
     - 15.277 dB
     - 15.201 dB
   * - ``conv`` S11
     - -10.992 dB
     - -11.064 dB
     - -11.029 dB
   * - ``conv`` Newton iterations
     - 127,778
     - 75,804
     - 285,350
   * - ``trim`` sample 1, offset before and after trim
     - 1.217 and 0.323 mV (code 33)
     - 1.238 and 0.338 mV (code 33)
     - 1.256 and 0.362 mV (code 33)
   * - ``trim`` sample 2, offset before and after trim
     - 3.038 and 0.947 mV (code 35)
     - 3.021 and 0.927 mV (code 35)
     - 3.022 and 0.932 mV (code 35)
   * - ``trim`` Newton iterations, sample 1
     - 150,912
     - 68,406
     - 276,814

Gear with chgtol = 1e-13 C was also run, and moved the ``conv`` IF
amplitude by 0.10 dB (3e-14 C) and 0.12 dB (1e-13 C), so the looser charge
tolerance is kept only with trapezoidal integration. A tolerance of
1e-12 C saved a further 16 % of iterations and moved the trimmed offset of
sample 1 by 0.04 mV against the reference, and was not taken.

The conversion gain moves more than the IF amplitude because the RF phasor
is read from v(rf_in) by linear interpolation, which reads a 2.4 GHz sine
low by about (omega h)^2/12 for a step h. The source's phasor, whose
amplitude is known (6.325 mV), reads 6.302 mV before and 6.289 mV after, so
the gain reads about 0.02 dB high on the before run and 0.04 dB high on the
after run. The same holds for every bench that reads a gain this way.

All benches at tt without mismatch (``signoff sim`` of conv, p1db, idd, trim,
trim_range, top, nf, lo_pulse, lo_leak_4lo, headroom, dac and startup,
build/cmp_tt in the working trees of commits 7339532 and fb522e1) took 1,421 CPU-seconds before and 773 after. The figures
that moved:

.. list-table::
   :header-rows: 1

   * - Row, tt
     - Before
     - After
   * - conversion_gain (``conv``)
     - 15.238 dB
     - 15.277 dB
   * - s11 (``conv``)
     - -10.992 dB
     - -11.064 dB
   * - input_p1db (``p1db``)
     - -12.69 dBm
     - -12.83 dBm
   * - gain_change_at_22dbm (``p1db``)
     - 0.092 dB
     - 0.117 dB
   * - whole_circuit (``top``)
     - 15.198 dB
     - 15.273 dB
   * - cg_margin_at_dip, 1.08 and 1.32 V (``headroom``)
     - 19.54 and 201.56 mV
     - 19.28 and 200.10 mV
   * - sink_margin, 1.08 and 1.32 V (``headroom``)
     - 5.31 and 31.78 mV
     - 5.27 and 31.63 mV
   * - trim_range_residual (``trim_range``)
     - 0.608 mV
     - 0.616 mV
   * - lo_leak_4lo (``lo_leak_4lo``)
     - -42.916 dBm
     - -42.917 dBm
   * - pulse_overlap, worst of 2 samples and 4 LO cases (``lo_pulse``)
     - 24.31 ps
     - 24.80 ps
   * - supply_current (``idd``)
     - 5.808 mA
     - 5.811 mA

The NF, DAC and start-up figures did not move. The small-signal level of
``p1db`` reads 0.04 dB higher, like ``conv``, and the large levels within
0.014 dB, so the 1 dB point moves by 0.14 dB. ``p1db`` was not run against
a tighter reference: at reltol = 1e-4 it would take about two hours.

The noise figure is an estimate. ``nf`` holds the switch state p0 and runs
``.noise`` at 2.405 GHz, 5 MHz and 100 kHz. Devices on the RF side (source,
balun, bias, quad and pulse generators) count at 2.405 GHz. Devices on the
IF side (IF load, DAC, preamp and latch) count at the IF, where their noise
reaches the baseband, referred to the RF output by the square of the ratio
of the IF nodes' differential impedance at the two frequencies (21.6 and
586 ohm at tt). With white noise folded from every odd harmonic of the
2.4 GHz commutation and the signal taken from the two first-order
sidebands, F_dsb = (pi^2/8) x (total output noise / output noise of the
source resistor). ``benches/noise_budget.py`` prints each block's share and a
second figure with the IF side at 100 kHz, which adds its flicker noise.
At tt the estimate is 8.46 dB, 9.20 dB with flicker, against 10.97 dB with
every device at 2.405 GHz (still printed). The balun gives 50.5% of the
output noise, the source 17.6%, the IF load 11.1%, the DAC 9.4%, the bias
7.0%, the quad 4.0% and the pulse generators 0.4%. The bias's noise that
reaches the IF through the DAC's gate line, and the switches' noise while
they change state, are not counted. The rppd resistors make noise in
``.noise`` (the script fails if no IF-load resistor does).

CI time
-------

The specification aims CI at 30 minutes. The budget is 150 CPU-minutes for
``signoff run`` on every configuration of the single channel, inside
200 CPU-minutes with the quadrature pair, so that a 2-core machine finishes
within CI's 120 minutes. The first release took 59 minutes on 8 cores and
about 400 CPU-minutes, 271 of them in the 40 ``trim`` runs.

The second cut costs more than the budget. The fresh-clone CI run of
c114fa9 took 31.1 minutes for ``.ci/run`` and 216.7 CPU-minutes for
``signoff run`` (212.2 in the macro's configuration), against 20.6 minutes
and 141.8 CPU-minutes for the first release (f2e7b3e). By bench, from the
run folders: ``trim`` 100 CPU-minutes for 40 runs (64.8), ``p1db`` 22
(17.3), ``top`` 18.5 (13.6), ``trim_range`` 14.9 (10.0), ``lo_pulse`` 13.7
(9.8), ``comparator`` 7.0 for 60 runs (about 1.8 for 20), ``sar_bench`` 3.8
(1.8, the model's tables) and ``lo_leak_4lo`` 1.8 (new). The transistor
benches of the whole macro grew together by 30 to 45 %.

The growth was split on one ``trim`` run at tt (Simulation settings): 26 %
more time a Newton iteration, from 169 MOS devices against 143, and 10 %
more iterations, with one time point in four rejected on the small gate
charges. With the fixture on trapezoidal integration and a 0.1 pC charge
tolerance the fresh-clone CI run of 80cc68b took 17.7 minutes for
``.ci/run`` and 16.7 minutes and 119.3 CPU-minutes for ``signoff run``,
116.3 of them in the macro's configuration (spec check 840 s, faults check
106 s), within the 25 minutes and 150 CPU-minutes. The faults check took
11.5 minutes of wall time in a run made while ``lo_pulse_driver_copied``
was aimed at the 20 sampled ``pulse_overlap`` runs, and 106 s with the two
runs of ``pulse_overlap_corners``. A 2-core machine would need about 60
minutes for ``signoff run``; that was not run.

The ``model`` bench reads the model's agreement at the conversion bench's
5 MHz IF over 200 ns (Real-number model), so at each corner it runs the
whole macro for 240 ns in place of 60 ns and the model for 240 ns beside
its 60 ns run at 2.425 GHz. One run of the bench at tt took 179 s of CPU
against 62 s before (``signoff sim`` on an idle machine), and the IF load
fault runs the bench again at the three corners, so the two add about
12 CPU-minutes. Fresh-clone CI runs on an otherwise idle 8-core machine:

.. list-table::
   :header-rows: 1

   * - commit
     - ``.ci/run``
     - ``signoff run``
     - macro's configuration
     - spec check
     - faults check
   * - 1afa24c
     - 25.2 min
     - 24.1 min, 150.3 CPU-min
     - 147.1 CPU-min
     - 1020 s
     - 370 s
   * - 85a70e0 (documents and one comment after 1afa24c)
     - 22.9 min
     - 21.8 min, 137.4 CPU-min
     - 134.2 CPU-min
     - 932 s
     - 318 s
   * - 27de6de (a record script and documents after 85a70e0)
     - not timed
     - 24.1 min, 147.7 CPU-min
     - 144.3 CPU-min
     - 993 s
     - 387 s

The three runs give the same figures in every row. A first run of 1afa24c took
156.3 CPU-minutes with a model record running beside it for its first eight
minutes. The spread between the idle runs was not traced, and no run of
the commit before the change was made on this machine, so the share of the
machine in the rise against the runs of 80cc68b and cc776c9 was not read.
The model at a 2 ps step in place of 1 ps would save about 2.5
CPU-minutes, but it moved the gain error by about 0.03 dB at each corner
(0.136, 0.261 and 0.068 dB at tt, slow_cold and fast_hot against 0.108,
0.233 and 0.039 dB, ``build/step2_CORNER`` on the parameters of
``build/f2_model_CORNER``), so it was not taken. ``ci_time`` stands in
``signoff/pending``.

Earlier attempts, on one extracted run:

- A larger time step (``tran 50p`` and ``100p`` in place of ``20p``) changed
  nothing, because the breakpoints of the LO and clock edges set the steps.
- KLU in place of the default sparse solver gave the same time to within 1%.
- ``trtol = 20`` cut a 25 ns ``conv`` window by 24%, but moved the minimum of
  da by 2.7 mV and the IF common mode by 0.1 mV, so it was not adopted.

The cost is device count. Magic's netlist of the balun carried one device a
finger (179 MOS against 19 in the schematic), and the bias and DAC repeated
their unit devices. Two changes took a trim run from 489 MOS instances to
141 without cutting any sample, corner, row or window:

- Repeated units in the bias, the DAC and the preamp tail became one
  instance each with ``ng`` (bias 80 to 18 MOS, DAC 106 to 49, preamp 7 to
  3). The kit's mismatch scales with the total w*l of one instance, so one
  instance with ng fingers has the statistics of its repeated units. The
  mismatch draws themselves change with the instances.
- ``layout/extract.py`` (``make extracted``) merges the exactly parallel
  fingers of Magic's netlists of the balun (172 fingers into 5 devices) and
  the quad (68 into 9): same model, length, finger width, gate and bulk and
  the same pair of source and drain nets. It sums w, the junction areas and
  perimeters with the orientation kept, sets ng, keeps every capacitance,
  and adds the outer gate fringe that one ng device lacks (below). The
  macro's configuration names the result in its ``extracted`` keys. The IF
  load has no MOS and keeps Magic's netlist, and the blocks' own
  configurations keep Magic's netlists.

The statistics before and after, at tt (``signoff sim``, -j 1):

.. list-table::
   :header-rows: 1

   * - Figure
     - Repeated units
     - ng
   * - DAC LSB, 10 mismatch seeds
     - 1.769 to 1.889 mV
     - 1.802 to 1.927 mV
   * - DAC worst DNL, 10 seeds, mean and worst
     - 0.091, 0.182 LSB
     - 0.077, 0.156 LSB
   * - Comparator offset sigma, 20 samples
     - 0.560 mV
     - 0.623 mV

The comparator's sigma moved within the sampling error of a sigma from 20
samples (about 16%).

The kit's MOS parameters set the outer fringe as ``cfrw = 2e-16/ng`` for
sg13_lv_nmos and ``1e-16/ng`` for sg13_lv_pmos (per side, for a 1 um wide
finger), and PSP computes the fringe of one finger and multiplies it by ng.
One instance with ng fingers therefore carries the fringe of a single
finger, while ng separate fingers carry it ng times. Gm, gds and the drain
current are the same in both forms. A merge into one device thus drops
CFRW x Wcv x (ng - 1) on each side, where Wcv is the finger width plus the
card's ``dwq``. For the CG (64 fingers of 2.25 um) this is 28.2 fF from the
gate to each of its terminals.

``layout/extract.py`` now adds that capacitance back as two plain
capacitors, gate to drain and gate to source, one half each, because PSP
puts the same fringe on both sides. It reads ``cfrw`` and ``dwq`` at build
time from the model card that the extracted instance selects (the plain card
for ``rfmode = 0``, the ``_rf`` card otherwise) in every definition of the
subcircuit under the kit's ngspice models, and stops if a file, card or
parameter is missing or cannot be parsed. The expression may name instance
parameters only, and the plain and mismatch definitions that the corner
sections include read the same parameter file, so one value serves every
corner. The balun gets 194 fF and the quad 112 fF.

The gate capacitance at 2.4 GHz was read from the gate current in ngspice,
with the CG alone at the ``conv`` operating point at tt (``ncg`` 0.769 V,
x 0.187 V, da 0.538 V). The tests ``test_cg_gate_capacitance`` and
``test_switch_gate_capacitance`` in ``tests/test_extract.py`` hold these
figures:

.. list-table::
   :header-rows: 1

   * - CG, 64 x 2.25/0.13 um
     - Cgg
     - gate to da
   * - 64 separate fingers, as in Magic's netlist
     - 174.9 fF
     - 70.9 fF
   * - merged, one device with ng = 64
     - 118.5 fF
     - 42.7 fF
   * - merged with the fringe put back
     - 174.9 fF
     - 70.9 fF
   * - schematic (``pre_layout = 1``, no layout)
     - 173.3 fF
     - 61.3 fF

A quad switch (8 x 5 um, on, gate at 1.2 V) reads a Cgg of 49.9 fF as
separate fingers, 36.0 fF merged and 49.9 fF with the fringe put back. With
the capacitors the two forms agree to 0.001 fF, so the earlier merge had
simply lost the fringe. The earlier
reading, that Magic's netlist carried about 50% more gate capacitance than
the kit's model and that the merged netlist gave the drawn device the kit's
own model, was wrong. Both forms model the drawn device once the merged
one carries its fringe capacitors.

``conv`` on each netlist (``signoff sim``, extracted core, commit ee4271f):

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Gain
     - S11
     - Run folder
   * - Magic's, one device a finger
     - tt
     - 14.772 dB
     - -10.598 dB
     - ``build/fringe_check/per_finger``
   * - merged without the fringe (extraction of commit 6d5ce68)
     - tt
     - 15.377 dB
     - -11.924 dB
     - ``build/sim_nofringe_tt``
   * - merged with the fringe
     - tt
     - 14.762 dB
     - -10.591 dB
     - ``build/fringe_check/merged``
   * - merged with the fringe
     - slow_cold
     - 15.354 dB
     - -10.583 dB
     - ``build/sim_merged_slow_cold``
   * - merged with the fringe
     - fast_hot
     - 14.024 dB
     - -10.557 dB
     - ``build/sim_merged_fast_hot``

The earlier merge read 0.6 dB more gain and 1.3 dB better S11 because the
fringe of every merged device was missing (56 fF on the CG alone, half of it
on node x). The schematic read 15.22 dB and -12.18 dB at tt in the earlier
record. ``make fringe-check`` runs ``conv`` at tt on both the merged and the
per-finger netlists (the second through ``benches/per_finger.toml``) and
fails if they differ by more than 0.05 dB in gain or 0.1 dB in S11. They
differ by -0.010 dB and +0.007 dB. Figures elsewhere in these notes that
come from runs of the merged netlist before commit ee4271f rest on the merge
without the fringe.

CPU time of one run at tt before and after (user and system time of
``signoff sim`` with -j 1 on a loaded machine, so somewhat high):

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - ``trim``, one sample (150 ns)
     - 309 s
     - 90 s
   * - ``p1db``
     - 999 s
     - 308 s
   * - ``top`` (350 ns)
     - 720 s
     - 230 s
   * - ``conv``
     - 254 s
     - 85 s

With the SAR's synchronisers the ``trim`` runs grew to 190 ns and ``top`` to
390 ns. Two smaller attempts were made on ``p1db``: a 40 ps step limit took
308 s to 292 s and moved the level gains by 0.013 dB, and was not adopted,
because the DFT interpolates the 2.4 GHz tone linearly. The deck already
saves four vectors and its operating point takes under a second. The
``headroom`` bench with the -22 dBm tone first read a 200 ns window at
2.405 GHz (about 256 s a run, six runs); it now reads one 40 ns IF cycle of
a 2.425 GHz tone, about 20 s a run. At tt and 1.08 V the sink margin read
-7.0 against -7.8 mV and the CG dip margin 56.1 against 51.2 mV: the 40 ns
window holds 97 RF cycles against 481, so it meets the worst alignment of
the tone's peak with a hand-off less closely, by about 5 mV on the CG dip.

The run of ``.ci/run`` on a fresh clone of commit bf8013f took 30.6 minutes
on 8 cores. ``signoff run`` on the four configurations took 30.1 minutes and
149.9 CPU-minutes, 146.8 of them in the macro's configuration, whose ``spec``
check took 17.5 minutes and whose faults check 11.6. The CPU budget of 150 is
met, by 0.1 CPU-minute, and the 25 minutes of wall time are not. The faults
check reruns one row a fault, and ``trim_range_residual`` alone runs three
390 ns transients. The wall time stays listed in ``signoff/pending``.

Trim sequence
~~~~~~~~~~~~~

Before the sequence change, 45 ns of each 190 ns ``trim`` run passed before
the first trial (first clock edge at 5 ns, then the reset and enable
synchronisers) and 25 ns after ``done``. trim_clk stays a 50 MHz clock, so
the search cannot start earlier than the third rising edge after the
release. ``rst_n`` and ``enable`` are now released at 0.1 ns and the first
edge comes at 0.5 ns, so the search starts at 40.5 ns and ``done`` rises at
160.7 ns. The windows keep their lengths and their places against the
first decision and ``done`` (50 to 60 ns and 165.5 to 185.5 ns), and the run
ends at 185.5 ns. The IF offset settles from t = 0 to within 0.05 mV in
about 25 ns, so the first evaluation at 50.5 ns still sees a settled input.
``trim_range`` and ``top`` take the same change. In ``trim_range`` the
second rising edge of ``enable`` also moves to 161 ns, just after the first
``done``, so the second search starts 20 ns sooner, 35.6 ns after the bench
offset has moved, and the run is 365.5 ns long. ``top`` starts its tone at
165.5 ns and ends at 385.5 ns.

Attempts on ``trim`` at tt, mismatch sample 1, each run alone with ngspice
in a copy of the run folder, on the merged extraction before it carried its
fringe (so the offsets differ from later runs) (user time; the machine was shared, so times
move by a few percent). Offsets are magnitudes in mV.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
     - Offset before
     - Offset after
     - Code, ``done``
     - Adopted
   * - Sequence as before, 190 ns
     - 124.9 s
     - 1.832
     - 0.743
     - 33, 165.2 ns
     - (reference)
   * - Earlier release and first edge, 185.5 ns
     - 120.7 s
     - 1.832
     - 0.748
     - 33, 160.7 ns
     - yes
   * - The same with itl4 = 50
     - 119.9 s
     - 1.832
     - 0.748
     - 33, 160.7 ns
     - no, no gain
   * - The same without the switch sense copies
     - 123.7 s
     - 1.829
     - 0.751
     - 33, 160.7 ns
     - no, no gain
   * - The same with chgtol = 2e-14
     - 92.1 s
     - 1.822
     - 0.759
     - 33, 160.7 ns
     - no
   * - The same with chgtol = 4e-14
     - 73.0 s
     - 1.807
     - 0.772
     - 33, 160.7 ns
     - no
   * - The same with chgtol = 1e-13
     - 62.7 s
     - 1.786
     - 0.795
     - 33, 160.7 ns
     - no

- The run takes 57424 time points, 11796 of them rejected. itl4 left every
  point and figure unchanged, so the rejections come from the truncation
  error and not from Newton iterations.
- chgtol (default 1e-14 C) sets the truncation error of the small device
  charges, and relaxing it cuts the points by up to 54%. It moves both
  offsets by 0.011 to 0.047 mV, always the same way, against 0.002 to
  0.005 mV for changes that only reshuffle the time steps (the two rows
  above it), so it changes the figures and was not adopted.
- Moving the after-window 2 ns closer to ``done`` was read from the
  waveforms of the reference runs. The offset is still moving there by about
  0.006 mV/ns, and the three samples moved by 0.013, 0.012 and 0.016 mV,
  so the window stays 4.8 ns after ``done``.
- A faster clock for the synchroniser edges alone would have saved another
  20 ns, but the trim clock is a 50 MHz clock, so it was not tried.

The adopted sequence through ``signoff sim`` at tt (build/sim_trim_before
and build/sim_trim_after, mismatch samples 1 to 3):

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset after, before
     - Offset after, now
     - Code before, now
     - ``done`` before, now
   * - 1
     - 0.743 mV
     - 0.748 mV
     - 33, 33
     - 165.2, 160.7 ns
   * - 2
     - 0.060 mV
     - 0.039 mV
     - 31, 31
     - 165.2, 160.7 ns
   * - 3
     - 0.010 mV
     - 0.008 mV
     - 32, 32
     - 165.2, 160.7 ns

``trim_range`` at tt without mismatch read residuals of 0.434 and 0.469 mV
(codes 23 and 39) before and 0.433 and 0.469 mV (codes 23 and 39) after, in
252 s and 248 s of CPU. After the change it reads 0.935 mV at slow_cold and
0.874 mV at fast_hot (build/sim_tr_corners), against 0.93 and 0.88 mV in the
CI run of bf8013f. ``top`` at tt read 15.381 dB and code 31 both
ways, in 246 s and 253 s (the saving there, 1.2% of the run, is within the
spread of a shared machine).

For the CI budget the ``trim`` runs lose 2.4% of their length (about
2 CPU-minutes of 79), ``trim_range`` 6.3%. The ``lo_pulse`` runs grow from
three LO cases to four (about 19 to 25 s a run, 20 runs), and ``dac_dnl``
adds 9 mismatch runs of about 9 s. The fault ``dac_msb_driver_tied`` no
longer reruns three ``trim_range`` transients. These figures are estimates
from single runs; the whole CI was not run.

CI run of c68a142
~~~~~~~~~~~~~~~~~

The corrected figures made the benches dearer. A fresh-clone ``.ci/run`` of
e71c057, with the sequence change above and both DAC faults aimed at
``dac_dnl_corners`` (two static sweeps without mismatch, in place of three
390 ns ``trim_range`` transients), took 23.6 minutes and 163.0 CPU-minutes in
``signoff run``. By the run folders, the 40 ``trim`` runs took 84.3
CPU-minutes and the 20 ``lo_pulse`` runs 9.7, against about 79 and 6 on
6d5ce68. The merged netlists now carry the fringe of every finger (306 fF on
balun and quad), and the pulse bench has a fourth LO case. That run also
failed on two items mended after it: the planted raw-reset fault stopped the
flow script, so its row gave no value instead of failing (now counted by
``sar_reset_tree``), and the pulse overlap was not yet listed as missed.

A trim run spends 88% of its time loading the device matrices (tt,
sample 1: 42174 accepted and 11305 rejected time points, 175773 Newton
iterations, 115.7 of 130.2 s in the load). The steps are set by the LO and
pulse edges. ``trim`` and ``trim_range`` now integrate with the trapezoidal
rule. It was compared with gear at the fixture's reltol and with gear at
reltol = 1e-4 as the reference, on copies of the CI run folders (ngspice
alone, four runs at a time, so the times are only relative):

.. list-table:: ``trim``, tt sample 1, extracted core, offsets in mV
   :header-rows: 1

   * - Integration
     - Newton iterations
     - Offset before
     - Offset after
     - Code
   * - gear, reltol 1e-4 (reference)
     - 336585
     - 1.9883
     - 0.5684
     - 33
   * - gear, reltol 1e-3 (before)
     - 175773
     - 1.9816
     - 0.5804
     - 33
   * - trapezoidal, reltol 1e-4
     - 267431
     - 1.9882
     - 0.5690
     - 33
   * - trapezoidal, reltol 1e-3 (adopted)
     - 132344
     - 1.9930
     - 0.5652
     - 33

At reltol 1e-3 the trapezoidal rule reads the trimmed offset 0.003 mV from
the reference where gear was 0.012 mV off, in a quarter fewer iterations. At
slow_cold and fast_hot (sample 1) the two rules read 0.876 against 0.870 mV
and 0.406 against 0.412 mV, and ``trim_range`` at tt 0.466 against
0.464 mV, with the same codes. Two other options were tried at tt on the
same run and not adopted: vntol = 1e-5 and abstol = 1e-10 saved under 5% of
the iterations. The rule was not taken for ``conv``, ``p1db`` or ``top``:
``conv`` at tt read 14.823 dB with it, 0.062 dB above the gear reference
(14.761 dB, which gear at 1e-3 matches to 0.001 dB), and ``p1db`` read
-11.32 against -11.22 dBm.

The fresh-clone ``.ci/run`` of c68a142 with an empty HOME read 152.5
CPU-minutes, while other bench runs shared the machine. A second one, of
f2e7b3e (documents and one line of the flow script changed), read the same
figures in every row and had the machine to itself. It took 20.6 minutes
on 8 cores. ``signoff run`` took 19.9 minutes and 141.8 CPU-minutes, 137.6
of them in the macro's configuration, whose ``spec`` check took 16.5
minutes and whose faults check 126 s. By the run folders of f2e7b3e:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
   * - ``trim``
     - 40
     - 64.8
   * - ``p1db``
     - 3
     - 17.3
   * - ``top``
     - 3
     - 13.6
   * - ``trim_range``
     - 3
     - 10.0
   * - ``lo_pulse``
     - 20
     - 9.8
   * - ``conv``
     - 3
     - 4.6
   * - ``headroom``
     - 6
     - 2.2
   * - ``dac``, ``comparator``, ``model``, ``sar_bench``, ``sar_flow`` and the rest
     - 46
     - 8.8

The wall time meets the aim of 25 minutes and the CPU time the 150 of the
single channel's budget, but it misses the 140 CPU-minutes asked for the
second cut by 1.8, so ``ci_time`` stays in ``signoff/pending``. What is left is in the
benches that the specification and the project rows fix: 40 trim runs of
185.5 ns with the LO running, four 200 ns windows in ``p1db``, and a trim
ahead of the 200 ns window in ``top``. No sample, corner, row, window or
tolerance was cut.

