Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and
the fix that is now in the design or the benches.

Sink in triode from the first CG gate bias
  The first ``ncg`` reference put the CG source too low, so the sink under it
  had no Vds margin. The reference is now a CG-density finger over a drop
  element (rppd in series with a triode NMOS gated by ``ncg``). It places the CG
  source at 0.17 to 0.22 V and rises with temperature as the sink's Vdsat does.

Bias mirrors moved with the output voltage
  Plain sg13_lv NMOS mirrors moved by -6 to +13 % over corners between their
  diode and their output, even at L = 4 um. Every NMOS leg of ``bias`` is now a
  self-cascode pair, which holds the currents within -2 to +4 %.

Balun drain currents out of balance
  With a 1 pF CS coupling capacitor the drain currents differed by a factor of
  1.32. The coupling capacitor is now 2 pF, the CS 10 % wider and the CG 10 %
  narrower, which gives 1.15. The rest comes from the CS output resistance at
  L = 0.13 um against the switch source impedance.

CG in triode with 30 um switches
  A 30 um switch sets the CG drain at 0.34 V at slow_cold, 22 mV into triode.
  The switches are 40 um, which gives the CG 7 to 14 mV of margin at the
  operating point.

LO pulses overlapping by 47 ps
  In the first sizing a 3 um NAND PMOS charged the driver gate far slower than
  the stacked NMOS discharged it. The NAND was resized.

Both switches off at every hand-off
  The first rule asked for pulses that cross at or above the switch threshold and do
  not overlap at mid-swing. A switch carrying 0.9 mA conducts only when its gate
  is above v(da) + Vth, which is 0.90 V at slow_cold and 1.02 V at tt, far above
  mid-swing. With the pulses crossing near mid-swing both switches on a drain
  were off for 33 to 46 ps at every hand-off, and the drain fell from 0.38 V to
  0.23 V at slow_cold. The pulse generator now raises its output early through a
  strong NAND pull-down and lets it fall late through a weak driver NMOS, so the
  pulses cross at 0.94 to 1.14 V, at or above the gate-referred threshold at every
  corner. They now overlap by 42 to 87 ps at mid-swing, where both switches are
  still off, so the mid-swing rule was dropped. The dip shrank to about
  55 mV.

d_cosim cannot be run twice
  An ``op`` before ``tran`` left the Icarus simulation finished, so the SAR saw
  no ports in the transient. The trim and top benches run the transient alone
  and read their margins at its end.

Control-mode measures reject parameters
  ``meas`` in a ``.control`` block took neither ``par()`` nor ``{vdd/2}``. The
  benches compute such values as vectors and pass levels as variables.

No overlap left at the fast_hot hand-off
  The pulses crossed just above the gate-referred switch threshold, and near
  the top of the rising edge each millivolt of threshold cost about 0.3 ps.
  At fast_hot the p0 to p90 hand-off had no overlap left there (``conv``), and
  the ``lo_pulse`` bench, which takes the higher of the da and db thresholds,
  found gaps of up to 2.6 ps at fs and 1.32 V and of 6.9 ps in 10 mismatch
  samples at tt and 1.32 V. The NAND PMOS is now 12 um instead of 16 um, which
  delays the pulse fall, and the driver PMOS 18 um instead of 16 um, which
  steepens the rise through the threshold. The pulses now cross 75 to 93 mV
  above the threshold and overlap there by 11.8 to 27.8 ps over tt, ss, ff, sf
  and fs at 1.08 and 1.32 V, and by at least 6.0 ps in 10 mismatch samples
  at each of these cases (``lo_pulse``, schematic, before the core was drawn).
  The fast_hot gain fell by 0.05 dB to 14.52 dB (``conv``) and the supply
  current rose by 0.01 mA (``idd``).

CG in triode at the hand-off dip
  At slow_cold the CG kept 12 mV of Vds - Vdsat at the operating point, but da
  fell by 48 mV at every LO hand-off, so the CG left saturation for part of each
  one (-35 mV at the dip, schematic). The CG had 90 um at 2 mA and a Vdsat of
  0.19 V. It now has 64 fingers (144 um) at 1.6 mA, the sink 32 fingers, and the
  da bleed 14 fingers, so each switch path still carries 0.9 mA. The CG source
  is set 10 mV lower by a shorter drop resistor. The layout capacitance on da
  also shrinks the dip. S11 and gain moved by less than 0.6 dB.

Sink margin under mismatch
  With the CG source first set 20 mV lower, the sink kept 14 mV at tt and
  1.08 V, and the sink replica read 3.6 mV in the worst of 10 mismatch samples
  there (``lo_pulse`` at tt, extracted core). The drop resistor went from 7 to
  7.8 um, which gives 10 mV back to the sink. The sink now keeps 21 mV at its
  lowest corner and 11 mV in the worst sample, and the CG 28.6 mV at the dip
  at slow_cold (``headroom`` and ``lo_pulse``, extracted core).

Bias replica of the CG at another finger width
  The first CG replica for the new size was one 4.22 um finger at the CG's
  current density, against 2.25 um fingers in the CG. Narrow-width effects put
  its Vgs 16 mV away from the CG's, so the sink margin read from the replica was
  wrong by that much. The replicas are now two 2.25 um fingers.

Single 10 pF MIM over the area limit
  One 81.6 um square cap_cmim fails the kit's rule MIM.g (at most 5,625 um2 a
  device). The DC block is drawn as two 81.6 x 40.8 um halves in parallel, which
  LVS merges to the schematic's single device.

Real-number model 0.7 to 1.1 dB above the transistors
  The first model read 0.92 dB (tt), 0.70 dB (slow_cold) and 1.07 dB
  (fast_hot) above the transistors, over the 1 dB limit at fast_hot. Its IF
  capacitance came from the IF load alone and missed the preamp's input pair,
  the DAC and switch drains and the wiring, and its square-law switch, fitted
  50 mV below the top of the gate swing, turned on far too late. The IF nodes
  are now read from the whole macro and the switch follows a power law fitted
  at three gate levels over the hand-off range. The error is 0.30 to 0.80 dB
  (``model``, extracted core). What is left sits in the commutation and the
  switch currents and is not yet explained (design notes, real-number model).

Model bench stopped by a fault in the IF load
  With the IF load drawn from the wrong resistor the IF sat at 1.19 V, where the
  preamp has a gain of 0.3, and the model bench stopped on the preamp's pole and
  then on a negative bridge capacitance, so the model printed no gain at all.
  The comparator is now read at the IF level of mid-scale (vdd - 0.26 V), as
  the ``comparator`` bench reads it, and the IF nodes are described by a common
  and a differential capacitance a side, both read directly. The model's gain
  now follows the fault (-11.9 dB at tt against -12.1 dB for the transistors).

Sink in triode at the peaks of a -22 dBm tone
  With the tone applied, node x swings about 25 mV, and the sink's Vds -
  Vdsat falls from 21 to 37 mV at the operating point to -7.8 mV at tt and
  1.08 V, -3.3 mV at slow_cold and 1.08 V and 1.5 mV at fast_hot and 1.08 V
  (``headroom``). The sink was placed 25 to 35 mV above its Vdsat with the
  RF port terminated, which does not cover the swing. Not fixed yet: the
  second cut moves headroom from the CG, which keeps 27 mV at its dip, to
  the sink. ``sink_margin`` is listed in ``signoff/pending``.

Merged extraction without the outer gate fringe
  The kit divides its outer fringe parameter by the finger count (``cfrw =
  2e-16/ng`` for sg13_lv_nmos, ``1e-16/ng`` for the PMOS), and PSP multiplies
  the fringe of one finger by ng, so one instance with ng fingers carries the
  fringe of a single finger. Merging Magic's separate fingers into one device
  therefore dropped CFRW x Wcv x (ng - 1) from the gate to each terminal, 28
  fF a side on the CG (Cgg 118 against 175 fF at the ``conv`` operating
  point). The gap was read as Magic's netlist carrying 50% more gate
  capacitance than the kit's model, and the merged netlist was taken as the
  kit's own model of the drawn device, which it is not. The earlier merge read
  15.377 dB and -11.924 dB at tt against 14.772 dB and -10.598 dB on Magic's
  netlist. ``layout/extract.py`` now adds the lost fringe back from the kit's
  model cards as gate-to-drain and gate-to-source capacitors and merges only
  fingers of equal width. The merged netlist reads 14.762 dB and -10.591 dB
  (commit ee4271f), and ``make fringe-check`` holds the two forms together.

Two-tone products under the solver's resolution
  The first two-tone record ran at reltol = 1e-3 with tones of -30 and
  -20 dBm. The lower IM3 product sat 70 to 90 dB below its tone, beyond what
  that tolerance resolves, and its IIP3 wandered by up to 10 dB between
  levels and corners. The record now runs at reltol = 1e-4 with a 5 ps step
  limit and tones of -25 and -20 dBm, and its window starts 240 ns after the
  tones, when the CS gate's 42 ns settling is over. The upper product grew
  by 8.5 to 9.7 dB for a 5 dB step in every version, so its slow growth is
  the circuit's, and the datasheet quotes it at both levels.

Override released with enable low stranded the trim
  A search started only while ``enable`` was high, and the override forced
  the step register to IDLE. After an ``enable`` pulse, an override released
  with ``enable`` low left the DAC on a partial code with ``done`` and
  ``settle`` low (code 8 where the search gives 3). Each release of
  ``override_en`` now starts a new search through its own edge detector,
  whatever the level of ``enable``.

Comparator budget shorter than the latch's decision time
  The SDC gave ``comp`` 4 ns after the falling edge, while at slow_cold the
  latch takes 5.27 ns at 50 uV and 8.47 ns at 0.5 uV. The budget is now the
  0.5 uV decision, 8.5 ns, and the slow setup slack went from 4.89 to
  0.41 ns.

CG margin at the dip read against a Vdsat at rest
  The ``headroom`` bench took the smallest CG Vds over the tone window and
  subtracted the bias replica's Vdsat at the operating point. The smallest
  Vds comes at the largest current (2.14 mA against 1.6 mA at rest, tt and
  1.08 V), where the Vdsat is higher, so the row read 52.3 mV where the
  device kept 39.9 mV (schematic). The bench now reads both CG and sink from
  sensed copies that carry their device's own current at every time point.

LO skew cases that could not narrow the overlap
  The pulse bench moved ``lo_90`` and ``lo_270`` together, but both edges of
  every hand-off come from one phase and its complement, so the overlap did
  not move (20.968 against 20.977 ps at tt). The skew cases now move
  ``lo_270`` against ``lo_90`` and ``lo_180`` against ``lo_0``, which takes
  5 ps off the worst hand-off.

Pulse overlap under 3 ps with a skewed complement
  With the quad's fringe restored and each LO phase skewed 5 ps against its
  own complement, the worst of 10 samples at tt and 1.32 V overlaps by
  1.66 ps against the 3 ps of ``pulse_overlap`` (CI run of c68a142). The
  same samples read 7.88 ps on the merged quad without its fringe and
  6.89 ps with exact quadrature. Every hand-off still overlaps, so no drain
  is left open, but the margin came from the weak falling edge and the
  lighter load. Not mended yet: the second cut gives the pulses a falling
  edge as steep as the rising one and sets the overlap by timing. Listed in
  ``signoff/pending`` until the second cut's pulse generator, whose hand-off
  is set by one LO edge and reads 22.04 ps in the worst of the bench's 20
  samples (the mismatch draws change with the devices).

Steep falling edge pulled the balun drains down
  With a balanced driver (10 um NMOS, 68 ps fall against a 50 ps rise at tt)
  the lowest level of da in ``conv`` at slow_cold fell from 0.3591 to
  0.3575 V, and a 50 ps fall took about 14 mV off it at tt in the scratch
  deck. The falling gate's charge pulls both drains down after each
  hand-off, and the faster the fall, the deeper the dip. The driver NMOS is
  6 um (74 ps fall), which holds da's minimum at slow_cold, where the CG
  headroom is smallest, at 0.3594 V. At fast_hot it is 2.1 mV lower than in
  the first cut, with 281 mV of CG margin left.

Pulse crossing did not flatten the drains
  The plan was that pulses crossing between the switch threshold and vdd
  would hold the total switch conductance, and with it da and db, through a
  hand-off. They do cross there now, but the ripple only fell from 93 to
  83.5 mV at tt and the 4.8 GHz leak did not move, because most of the
  ripple is gate charge. The rising gate couples into both drains through
  the off switch before it conducts, and the on switch's gate, held through
  the driver's on-resistance, follows. Ideal pulse sources read -46 to
  -53 dBm, and -44.5 dBm with 150 ohm in series (design notes, LO pulses).
  Not mended: ``lo_leak_4lo`` is listed in ``signoff/pending``.

Planted reset fault voided its row
  The flow script stopped with an error when ``rst_n`` reached a search
  register, so under fault ``sar_raw_reset`` the row ``sar_route`` gave no
  value, and a row with no value is not a row that fails. The script now
  counts the wrong nets and prints ``reset_tree_faults``, judged by
  ``sar_reset_tree`` (0 on the product, 20 on the patched copy); a netlist
  that cannot be read still stops it.

Trim runs too costly for the CI budget
  The 40 ``trim`` runs took 84.3 CPU-minutes once the merged netlists
  carried their fringe (CI run of e71c057). The trapezoidal rule, which reads
  the trimmed offset closer to a gear run at reltol = 1e-4 than gear at
  1e-3, took them to 64.8 (CI run of f2e7b3e). ``signoff run`` still takes
  141.8 CPU-minutes against 140 (design notes, CI time), and ``ci_time`` stays pending.

Bleeds at a quarter of their current with a four-finger reference
  The bleed reference went from one finger to four while its pull-down leg
  stayed at 50 uA, so each bleed finger ran at 12.5 uA and the bleeds carried
  0.18 and 0.28 mA (schematic operating point). The switches then took 1.3 to
  1.5 mA and the IF common mode fell to 0.69 V at slow_cold. The pull-down now
  carries 200 uA, four fingers at the bleed density.

Preamp tail at twice its current
  ``xsrcpre`` mirrors ``pbleed`` and was left on the old 3/0.3 um bleed finger
  when the bleeds moved to 1.5/0.3 um. At the new ``pbleed`` it carried about
  twice its 100 uA, and ``idd`` read 5.91 mA at tt on the schematic. It is now
  two fingers of the new bleed finger (5.74 mA, then 5.68 mA with the other
  changes, extracted core).

CS replica out of step with db above slow_cold
  The CS replica under a switch replica holds db's Vds only while the CS gate
  is above db. At tt the switch replica enters triode and its drain sits
  33 mV below db, at fast_hot and 1.32 V 200 mV below, so db carries 0.92 and
  1.13 mA against 0.90 mA. A wider switch replica fixed tt but overshot at
  slow_cold, where the IF common mode is set, so the one-finger replica was
  kept and the error stands above slow_cold.

Four-finger replicas over the current budget
  Four fingers at the density of each balun device put 0.4 mA more into the
  bias legs, and ``idd`` would have reached about 6.1 mA by estimate. The sink and CS were
  redrawn in narrower fingers (3 and 1.375 um), so their replicas run at
  100 uA, and the CS came down to 1.6 mA with the db bleed at 0.8 mA. This
  costs about 1.0 dB of gain (design notes, Second cut figures).

CG and sink margins short at 1.08 V
  With the -22 dBm tone the rows need 30 mV on the CG and 20 mV on the sink.
  At tt and slow_cold and 1.08 V the sum of both margins is 21.6 and -3.6 mV
  on the extracted core, because da is one switch Vgs below vdd and the drop
  only shares what is left. A resistor from vdd into the drop gives the sink
  its margin at 1.32 V and at fast_hot. Not mended at 1.08 V at tt and
  slow_cold: the 50 mV needed would take about 0.25 pF more on node x in
  wider CG and sink devices. Listed in ``signoff/pending``.

Gain and S11 goals missed
  The gain reaches 16.41 dB at slow_cold but 15.50 dB at tt and 14.58 dB at
  fast_hot against 16 dB, and S11 is -10.85 to -10.98 dB against -12 dB
  (extracted core). The load can rise only as far as the IF common mode at
  slow_cold allows, the CS lost current to the replicas, and S11 is set by
  about 0.75 pF on node x. Listed in ``signoff/pending``.

Layout of the narrower CS and bleeds
  With 1.375 um CS fingers both straps sit inside the finger, and the wide vss
  plate under the CS came 0.45 um from the drain strap, where M2.f asks
  0.6 um beside a plate over 5 um wide. The bleed gate joint also stopped short
  of the shorter bleed on db, which left its gates open (LVS). The straps now
  keep 0.625 um, and the gate joint runs to the first db bleed gate.
LSB spread wider than the trim budget allows
  The DAC unit followed the ideal ``iref`` while the load is rppd, so the LSB
  moved with the load resistor: 1.82, 1.92 and 1.71 mV at tt, slow_cold and
  fast_hot (``dac``, build/sim_dac_before_*). A 0.7 mV LSB with a half range
  of 20 mV leaves a window of 0.635 to 0.70 mV, narrower than that spread.
  The unit is now Vref/Rref with Rref in rppd, and the LSB reads 0.664,
  0.654 and 0.684 mV.

Comparator offset set by the load resistors' width
  The first two-stage preamp read a comparator sigma of 0.249 mV at fast_hot
  (20 samples, build/sim_comp_c_fh), one sample at -0.71 mV. An operating
  point of that sample put 0.50 mV of it in the first stage and 0.03 mV in
  the second, more than the pair's Vth mismatch explains. The kit draws rppd
  width mismatch as an absolute 10 nm, so a 4 um wide load carries 0.25 %
  whatever its length, and at fast_hot the pair runs at gm/Id 16. Each load
  is now four wide segments in series, and the sigma reads 0.191 mV at
  fast_hot (build/sim_comp_d_fast_hot).

LO ripple at the latch
  The single-stage preamp passed 2.4 GHz at 0.35 of its DC gain, and the IF
  nodes carry about 3 mV peak to peak of LO ripple, so the latch saw 0.4 to
  1.4 mV referred to the input at the moment of decision (``trim``, tt,
  2 samples, build/sim_trim_a_tt). A second stage alone brought it to 0.16
  to 0.30 mV (build/sim_trim_b_tt, read without the slope correction). The
  250 ohm gate resistors of the first pair take it to 0.047 and 0.149 mV on
  the gates, an upper bound that still misses 0.1 mV in one of two tt
  samples (build/sim_trim_f_tt), and 0.21 mV in the CI run of c114fa9. The
  resistors are now 750 ohm, which passes 1/55 of the IF ripple in place of
  1/20, and the worst of 10 samples reads 0.072 mV at tt and 0.078 mV at
  slow_cold (build/h2_final_tt, build/h2_final_sc). The slower gates are
  brought on time by the DAC's pre-emphasis (next note).

Trim decisions read before the IF had settled
  slow_cold sample 8 ended on code 35 with 1.48 mV and tt sample 17 on
  code 15 with 3.34 mV (CI run of c114fa9). Rerun alone (build/h2_sc8,
  build/h2_tt17), each had one wrong decision: at code 36 and code 16 the
  gates had crossed zero, but the preamp output still carried the previous
  code (+5.1 and +23.7 mV). The preamp's first pair loads the 350 ohm IF
  nodes with a time constant of about 5 ns, so 10 ns after a 16-LSB step the
  latch still saw 4.4 mV of the old value (reduced deck, build/h2_settle).
  Each DAC bit now drives pre-emphasis capacitors of 7.5 fF a unit onto the
  IF pins, so the IF steps at once, and the drivers of bits 3 to 5 scale
  with their load. The two samples end on codes 37 and 20 with 0.39 and
  0.32 mV, and the worst of 10 samples is 0.42 mV at slow_cold and 0.35 mV
  at tt (build/h2_final_sc, build/h2_final_tt).

Two-stage preamp too slow for the model's latch deck
  With the two-stage preamp the model bench stopped: its latch deck stepped
  the input from +5 mV to -50 uV 10 ns before a decision, and the preamp
  output still stood at +47 mV then (``model``, tt, build/sim_model_d_tt).
  The deck now steps 30 ns ahead of each decision, as it reads the latch's
  decision time, not the preamp's settling. The settling in the trim search
  is mended by the DAC's pre-emphasis (Trim decisions read before the IF had
  settled).

Second preamp stage held the first stage to 36 MHz
  After the merge with the 350 ohm loads, ``trim_range`` at tt read 1.27 and
  1.60 mV on its two searches (codes 3 and 60) against 1.3 mV. The second
  stage's 200/1.5 um pair put about 1.5 pF on the 2.9 kohm first-stage loads,
  a pole near 36 MHz, and a decision 10 ns after a large code step still
  carried the step's tail. The pair is now 50/0.75 um. ``trim_range`` at tt
  reads 0.61 and 0.27 mV, and the comparator sigma 0.191 and 0.193 mV at tt
  and slow_cold against 0.178 and 0.173 mV before (``signoff sim``,
  build/sim_tr2 and build/sim_c4 of the merged tree).

Switch table too short for a load near vdd
  Under the planted fault ``if_load_wrong_resistor`` (the IF load drawn in
  rsil) the IF nodes sit at 1.19 V, 0.65 V above da, past the switch
  table's last drain level of 0.6 V. The table then read 2.1 % below the
  switch's own operating point, ``model_params.py`` refused it, and the
  fault's row had no value instead of a failing one (fresh-clone CI run of
  d0deafa). The table now reaches 0.8 V above the source in sixteen levels;
  on the same fault folder the model reads -11.98 dB against the
  transistors' -11.91 dB, which fails ``model_conversion_gain`` as meant.

Second cut slower in every macro bench
  The fresh-clone CI run of d0deafa took 192.6 CPU-minutes in the macro's
  configuration against 137.6 before the second cut. Per bench (run-folder
  times): ``trim`` 92.5 CPU-minutes against 64.8 (2.3 a run against 1.6),
  ``p1db`` 22.2 against 17.3, ``top`` 19.6 against 13.6, ``trim_range``
  12.6 against 10.0, ``sar_bench`` 3.8 against 1.8 (the model's tables),
  and ``lo_leak_4lo`` 1.8 new. The transistor benches grew by 30 to 45 %
  together, so the cause is common to the macro (the two-stage preamp with
  its 1200 um2 pair, the DAC's reference loop and the larger balun
  fingers are the candidates), but it was not split per block. A one-run
  estimate of 4.5 % for the preamp came from a trim run timed beside
  another.

  The cause was split later on one ``trim`` run at tt. Against the first
  cut's netlist it took 10 % more Newton iterations and 26 % more time an
  iteration: the second cut has 169 MOS devices in the run against 143, and
  a PSP device costs about 4.4 us a load. One time point in four was
  rejected by the truncation-error test on the small gate charges. The
  fixture now integrates with the trapezoidal rule at a charge tolerance of
  0.1 pC, which halves the iterations and reads the trimmed offset and the
  IF amplitude within 0.03 mV and 0.02 dB of a run at reltol = 1e-4 (design
  notes, Simulation settings). The fresh-clone CI run of 80cc68b took 119.3
  CPU-minutes and 16.7 minutes for ``signoff run`` and 17.7 minutes for
  ``.ci/run``.

Diode rail above the drivers' reach at slow_cold
  A diode-connected NMOS from the pulse rail to vss holds the rail at its own
  threshold, 0.49 V at tt and still 0.49 V at slow_cold. With vdd at 1.08 V
  the driver NMOS on that rail has 0.59 V of gate drive against a threshold
  raised by the rail's source-bulk bias, and passes under 30 uA per 12 um.
  The lines stayed between 0.93 and 1.16 V and the pulses stopped
  (``lo_leak_4lo`` and ``conv`` at slow_cold, build/h1_a1). A rail set by a
  replica of the driver NMOS, gate at vdd, falls to 0.35 V at slow_cold and
  keeps the pulses running (build/h1_a3). Neither is adopted (design notes,
  Low pulse rail).

Weak falls on the low rail traded gain for leak
  A 6 um driver NMOS on the rail stretched the fall over several hundred ps.
  At tt the 4.8 GHz leak read -58.5 dBm, but the pulses overlapped by 314 ps
  at the switch threshold and conversion gain fell to -3.1 dB
  (build/h1_a2). A leak figure is now read beside the gain and the overlap
  of the same generator. Not mended.

Driver gate-drain capacitance lifts the ending pulse
  On the rail the driver NMOS conducts only once the NAND output has passed
  the rail plus the NMOS threshold, about 0.95 V at tt, so the ending pulse
  floats through most of the NAND's rise and is lifted through both
  drivers' gate-drain capacitance, 0.14 V above vdd with a 24 um NMOS, while
  the next pulse rises. The ripple on da grew from 88 to 117 mV at tt and the
  leak to -41.1 dBm (build/h1_a3). A 37 fF cap from ``end`` to each line
  cancels the lift at tt and fast_hot but not at slow_cold, where the CG
  margin in ``conv`` falls to -56.3 mV (build/h1_a5). Not mended.

Cancelling caps held ``end`` low at slow_cold
  With the 37 fF caps on ``end``, its 2 um PMOS no longer restored it before
  the pulse started at slow_cold. The NAND never fell, every line stayed
  low and da fell to 0.04 V (scratch deck, no bench). A 6 um ``end`` PMOS
  restores it in time (build/h1_a5).

Sink margin lost with the CG current
  With the CG and sink brought from 1.6 to 1.3 mA and the drop left at
  5.3 um, the sink read -8.5 mV at slow_cold and 1.08 V with the tone
  (schematic ``headroom`` deck), against 3.7 mV before, although the CG gained
  56 mV. The drop carries the replica current, which fell with the CG's, so
  the CG source fell with it. The drop rppd is now 9.6 um long at 1.15 mA,
  which gives the sink 24.7 mV at tt and 28.0 mV at slow_cold (extracted core,
  build/h3_a2_hr).

Gain lost with the CG current
  Bringing the CG from 1.6 to 1.2 mA for headroom took 0.8 to 1.2 dB off the
  schematic ``conv`` gain. It was first put down to the lower da switch
  current, but with the da bleed cut so that the switch kept 0.91 mA the gain
  was 15.14 dB at tt, against 15.07 dB at 0.83 mA and 15.68 dB at 1.6 mA, so
  the loss follows the CG's own gm. It stands in ``signoff/pending`` under
  ``conversion_gain_goal``.

Unequal balun drain currents
  With the CG at 1.15 mA the CS was first raised to 1.9 mA to win back gain,
  which left 0.53 mA in the da switch and 1.2 mA in the db switch at tt. The
  transient benches start from the operating point with p0 held, where da
  feeds only if_p and db only if_n, so the IF outputs started 233 mV apart
  and took some 20 ns to settle. The ``model`` bench reads the transistors'
  gain from 20 ns on and read 11.29 dB against 14.31 dB in ``conv``
  (``model_agreement`` 1.83 dB against 1 dB), and ``trim_range`` read
  1.306 mV at tt against 1.3 mV (extracted core, build/h3_a1_model and
  build/h3_a1_dac on 324739b). A run of the same deck from t = 0 showed the
  decay, which the old bias (0.98 and 0.92 mA) does not have. The CS is now
  at 1.3 mA, which keeps the two switches within 0.1 mA, and the two rows
  read 0.34 dB and 1.01 mV.

SAR testbench on the second cut's model parameters
  The model's defaults, which ``sar_bench`` runs on, had not followed the
  second cut. Set to the typical parameters that the ``model`` bench read on
  commit 8c29a2b (build/model_tt), the testbench's offset sweep ended 80
  searches one code from the code that the settled levels predict, and ran
  past its 60 us time-out because the smaller LSB puts about 350 searches in
  the sweep. The cause is the model's decision settling: one capacitance a
  side for the IF and one pole for the preamp (28.9 MHz), with no
  pre-emphasis, leave a code step unsettled at the next decision. Adding the
  pre-emphasis charge that the bench now reads brought the count to 35. Not
  fixed: the defaults stay at their older readings and ``model_defaults``
  stands in ``signoff/pending`` (design notes, Real-number model).

Model agreement read at the short bench's IF
  The ``model`` bench compared the model with the transistors at its own
  2.425 GHz tone over 40 ns, a 25 MHz IF, and read 0.16, 0.23 and 0.89 dB
  (CI run of 80cc68b). At the conversion bench's 5 MHz IF, where the
  specification's conversion gain is read, the model was 1.38, 1.06 and
  1.36 dB under the transistors (build/s1_model_CORNER on 9a31767). The
  model's IF was one resistance and one capacitance a side read at 25 MHz,
  where the preamp's input branch draws a conductance that it does not draw
  at 5 MHz. The bench now reads the error at 2.405 GHz over one whole 5 MHz
  cycle, and the IF nodes are fitted from 1 to 50 MHz with that branch of
  their own, which gives 0.11, 0.23 and 0.04 dB (CI run of 1afa24c).

Common IF branch through the input resistor
  The first IF fit gave the common swing the differential branch's
  resistance. At fast_hot it missed the macro's common sweep by 3.2% at
  50 MHz against the fit's 3% (build/f1_model_fast_hot), so the bench
  stopped. In the common swing the pair's sources follow the gates, and the
  gate capacitance is reached through the tail node. The common branch now
  has a resistance of its own (3.17 to 3.27 kohm), and both modes fit within
  1.6% at every corner.
