Design review
=============

The architecture (Spire-Mix architecture) was reviewed against the
specification by hand calculation before any design work, and a second
reading added two cases. A review of the first
landed circuit added cases 11 to 14, and reviews of later landings cases 15
to 23 and 34 to 40, the second cut of the analog core cases 24 to 27, and
the model's agreement at the 5 MHz IF case 41.
Each row below is a fault
that was shown with a concrete failing case. The architecture was fixed, and the last
column names the test or run that covers the case, with its figure once the run
exists. Figures come from one run of ``.ci/run`` with the balun, quad and IF
load extracted and the other blocks as schematics, at the named corner, unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - ngspice here has no FFTW. Its fft zero-pads a 200 ns record to a power
       of two and applies a Hanning window by default, so the 5 MHz bin is
       wrong and DC leaks into it.
     - The benches write the record and ``benches/measure.py`` resamples the
       200 ns window to 65,536 points and takes a direct DFT at the bins it
       needs (5 MHz and 2.405 GHz).
     - ``tests/test_measure.py``: a 5 MHz tone of known amplitude with DC and
       2.4 and 4.8 GHz ripple added reads within 0.01 dB, a half-amplitude
       tone reads 6.02 dB lower, the next bin reads nothing, and garbled or
       missing records fail. All pass in CI.
   * - 2
     - high
     - ``rf_in`` was DC-coupled. The CG source at about 0.2 V into a 50 ohm
       source with a DC path draws up to 4 mA and unbalances the balun.
     - A 10 pF cap_cmim DC block at ``rf_in`` with its bottom plate on the pin
       side, counted in S11.
     - ``conv`` with a 50 ohm source that has a DC path, at every corner:
       S11 -10.56 to -10.60 dB, gain 14.02 to 15.35 dB. ``idd`` at tt:
       5.68 mA.
   * - 3
     - high
     - Each switch carried the whole 2 mA of its balun device, which does not
       fit the headroom at slow_cold or the LO drive budget.
     - PMOS bleed sources at both balun drains. See also case 10, which set
       the split.
     - ``conv`` and ``headroom`` at slow_cold print Vds - Vdsat of 31 mV
       (sink), 49 mV (CG at the operating point; 28.6 mV at the hand-off dip,
       case 11), 242 mV (CS) and 382 to 410 mV (bleed), and switch
       Vgs - Vth of 144 to 174 mV. ``p1db`` at slow_cold: -12.25 dBm.
   * - 4
     - high
     - The IF common mode was 0.60 to 0.71 V at slow_cold, outside both the
       preamp input range and the DAC cell range.
     - R, the bleed and the DAC unit are chosen together for an IF common mode
       of 0.76 to 0.88 V at slow_cold. NMOS preamp pair with a low-Vdsat tail.
     - ``trim`` prints the IF common mode and the margins. At slow_cold under
       mismatch (10 samples) the common mode was 0.80 to 0.89 V, above the
       planned 0.88 V in some samples, where the DAC cells still kept at least
       48 mV of Vds - Vdsat. Every sample trimmed to 1.14 mV or less there.
   * - 5
     - high
     - The StrongARM and the SAR both acted on the rising edge, so the SAR
       registered a decision for the previous code, and its first decision read
       the latch's power-up state.
     - The StrongARM resets while ``trim_clk`` is high and evaluates on the
       falling edge. The SAR samples on the rising edge and takes no decision
       on the first edge that sees ``enable``.
     - ``trim`` (20 samples at tt, every one trimmed to 1.51 mV or less, with
       ``done`` at 125.2 ns) and ``top`` at every corner (14.03 to 15.24 dB
       after the macro's own trim). ``sar_reset`` and its planted fault.
       ``sar_bench`` around the real-number model: decisions that arrive
       0.3 ns after the falling edge or 0.5 ns before the rising edge give the
       expected code, and decisions 0.2 ns after the rising edge are taken one
       bit late, so the latch has half a clock period to decide (the model's
       latch decides in 2.4 ns at tt).
   * - 6
     - medium
     - Non-overlapping pulses left both switches on a drain off at every
       hand-off, and the drain node slewed by about 15 mV/ps.
     - Adjacent pulses cross at or above the gate-referred switch threshold.
       They overlap at mid-swing, where both switches are still off; the
       first rule that they must not overlap there was wrong for this
       topology and was dropped (design notes, LO pulses).
     - ``conv`` prints the gap at the gate-referred switch threshold of da:
       -30.1 ps at slow_cold, -16.5 ps at tt and -8.8 ps at fast_hot, all
       overlaps, so a drain is never left open. See case 12 for the margin.
   * - 7
     - medium
     - A sign-only SAR leaves a whole LSB of residual, and 1.2 GHz / 50 MHz is
       exactly 24, so every decision sees the same ripple phase.
     - Superseded by case 9. Ripple is budgeted at its peak and filtered by
       the IF load and the preamp.
     - ``trim``: 20 samples at tt, worst 1.51 mV after trim in the first
       release, at one ripple phase. Since case 15 ``trim_range`` decides at
       a second phase, 104 ps later: 0.47 to 0.92 mV over the three corners
       (CI run of c68a142). The ripple at the latch itself is not yet
       printed.
   * - 8
     - medium
     - The CPU budget did not close (p1db with five windows took 35 to 41 min).
     - Not met in the first release. ``p1db`` has four windows, ``trim``
       stops shortly after ``done``, and the longest run took about 20 min
       of CPU, over the 15 min aimed at. Case 21 takes the budget up again.
     - With the core extracted and the model and SAR benches added, the whole
       CI run took 59 minutes on 8 cores, and ``p1db`` is the longest single
       run at about 20 minutes, over the 15 minutes a run allowed (case 14). Recorded in the
       README.
   * - 9
     - high
     - A fixed half-LSB cell that is on during the search and after it only
       changes which code is chosen. With code n at -1.9 mV and n+1 at
       +0.1 mV the search holds -1.9 mV, so the residual spans 0 to 2 mV and
       the offset sum reaches 5.1 to 6.0 mV.
     - The half-unit cell is steerable. It goes to ``if_n`` during the search
       and to ``if_p`` once ``done`` (or the override) is asserted, so the held
       output moves up by half an LSB and the residual lies in -1 to +1 mV.
       The comparator's total input-referred sigma is held to 0.83 mV.
     - ``trim``: 20 samples at tt, worst residual 1.51 mV. Row
       ``trim_residual`` holds every sample within 2 mV at slow_cold and
       fast_hot (worst 1.14 and 1.99 mV in 10 samples each, the latter close
       to the limit). Row
       ``comparator_offset_sigma`` holds the comparator's offset sigma under
       0.83 mV at tt (``comparator``, 20 samples). ``sar_bench`` checks the
       decision rule around the real-number model: 102 searches from -70 to
       +70 mV leave at most 0.99 mV with an LSB of 1.84 mV.
   * - 10
     - high
     - With 0.3 to 0.5 mA in each switch, the 0.5 mA peak RF current of each
       device at -22 dBm clips the switch current to zero every RF cycle, which
       alone costs about 1.3 dB of gain.
     - The bleeds take 0.7 mA of the CG's 1.6 mA and 1.1 mA of the CS's
       2.0 mA (case 11 set the CG current), so each switch path carries about
       0.9 mA, and the load is near 300 ohm to keep the IF common mode.
     - ``p1db`` at every corner: -10.92 to -12.25 dBm, and 0.055 to 0.078 dB
       of gain change at -22 dBm. Row ``gain_change_at_22dbm`` holds that change
       within 0.5 dB.
   * - 11
     - high
     - At slow_cold the CG kept 11.8 mV of Vds - Vdsat and the sink 28.8 mV at
       the operating point, but da fell from 0.379 to 0.331 V at each LO
       hand-off, so the CG left saturation for part of every one, before
       layout capacitance and mismatch.
     - The CG runs at 1.6 mA in 64 fingers (Vdsat near 0.14 V), the sink in 32
       fingers and the da bleed in 14, so each switch path still carries
       0.9 mA. The CG source is placed 10 mV lower. Margins are read from node
       voltages against bias replicas, so they hold on the extracted core.
     - ``headroom`` at every corner at 1.08 and 1.32 V (rows
       ``cg_margin_at_dip``, at least 5 mV, and ``sink_margin``, at least
       10 mV): CG 28.6 mV at the dip and sink 31.3 mV at slow_cold, lowest
       sink 21.3 mV at tt and 1.08 V, extracted core, CI run. ``conv`` prints
       the CG and CS margins at the minimum of da and db. Crossings down to
       20.2 mV (sink, fs at 1.08 V) without mismatch and 10.0 mV in the worst
       of 10 samples there (Crossed corners).
   * - 12
     - medium
     - The gap at the gate-referred switch threshold was -8.5 ps at slow_cold,
       -1.5 ps at tt and 0.0 ps at fast_hot, so no overlap was left at
       fast_hot, and sf, fs, ff at 1.08 V and the pulse generator's mismatch
       move the crossing level further.
     - The NAND PMOS is narrower (12 um) and the driver PMOS wider (18 um), so
       adjacent pulses cross 75 to 93 mV above the higher of the da and db
       thresholds.
     - ``lo_pulse`` (row ``pulse_overlap``, at least 3 ps, 10 mismatch
       samples at tt at 1.08 and 1.32 V): worst 7.4 ps, extracted core, CI
       run. Without mismatch 13.4 to 22.9 ps at every crossing, and at least
       6.4 ps in 10 samples at sf and fs (Crossed corners).
   * - 13
     - medium
     - The design notes cited a comparator block bench, a supply-ramp run of
       bias and balun, and an ideal-loop check of the SAR, and none of them was
       in the project.
     - The comparator and start-up runs are now benches with rows. The
       ideal-loop figure was removed. The decision rule is covered by the
       SAR testbench around the real-number model (``sar_bench``, case 9
       and case 17).
     - ``comparator`` (row ``comparator_offset_sigma``, at most 0.83 mV):
       0.56 mV at tt in CI; ``make comparator`` gave 0.49 mV at slow_cold and
       0.77 mV at fast_hot (20 samples each, schematic). ``startup`` (row
       ``startup_settled``, at most 1 mV): 0.105 mV worst, at slow_cold.
   * - 14
     - medium
     - With extracted netlists and three more configurations, CI must still
       end within 30 minutes on 8 cores, and the trim runs were most of its
       CPU time.
     - Not met. The extracted balun and quad carry one device a finger, and
       a trim run went from about 4.5 to 5 to 6.6 minutes. Three attempts
       are recorded in the design notes.
     - A ``.ci/run`` on a fresh clone of commit 7e6db5c: 59 minutes on 8
       cores, about 400 CPU-minutes in the macro's ``spec`` check (``trim``
       271, ``p1db`` 59, ``top`` 39, ``conv`` 21). Listed in
       ``signoff/pending`` as ``ci_time``.

   * - 15
     - high
     - A dead trim passed ``offset_after_trim``. The worst offset before trim
       was 3.23 mV in 20 samples at tt, so with the code stuck at mid-scale
       every tt sample stayed under the 5 mV limit.
     - A ``trim_range`` bench draws 50 uA from ``if_n`` (about +15 mV on
       ``if_p - if_n``), runs a whole search, moves the current to ``if_p``
       (about -15 mV) and raises ``enable`` again for a second search. Its
       trim clock is 104 ps later than the ``trim`` bench's, a quarter of a
       2.4 GHz cycle, so the latch decides at a second phase of the LO
       ripple. Row ``trim_range_residual`` (project, at most 2 mV, every
       corner). Planted fault ``dac_msb_driver_tied``: the input of the
       DAC's bit-5 driver wired to vss.
     - ``trim_range``: worse residual 0.47 mV (tt), 0.92 mV (slow_cold) and 0.88 mV (fast_hot) in the CI run of c68a142, codes 23 and 39 at tt. The fault is now aimed at ``dac_dnl_corners`` (case 38). With the fault on a copy at tt the
       second residual is 14.3 mV (codes 55 and 63), and the same copy gives
       ``dac_dnl`` 64 LSB and, in 20 ``trim`` samples, a worst offset after
       trim of 4.04 mV, which ``offset_after_trim`` (5 mV) passes and
       ``trim_residual`` (2 mV) would not (3 of 20 over). Schematic of the
       DAC, extracted balun, quad and IF load, commit ce166cb.
   * - 16
     - high
     - The reset test checked the outputs with ``enable`` low, so the SAR
       never left IDLE, and it passed a SAR whose bit pointer was not reset.
     - ``sar_reset`` monitors every output and register from the first reset
       edge, raises ``enable`` after reset, drives ``comp`` with a known
       pattern, requires ``done`` on the ninth edge after the start and the
       pattern's code, and counts unknown or wrong values. Planted fault
       ``sar_step_not_reset``: the reset of the step register deleted.
     - ``sar_reset``: 0 in CI. By hand on patched copies,
       ``sar_step_not_reset`` gives 45 and ``sar_trial_not_reset`` 46; in
       CI the faults check shows both caught (CI run of c68a142).
   * - 17
     - high
     - The SAR could hang. Yosys recoded the state machine one-hot, and an
       illegal state left ``done`` low for good or held the unsearched code.
       ``rst_n`` and ``enable`` had no synchronisers, and only a reset
       re-armed the trim. A search resumed after the override would use a
       decision made while the override drove the DAC.
     - ``trim_sar`` has a reset synchroniser (asynchronous assertion,
       release on the second edge), two-flop synchronisers on ``enable``
       and ``override_en``, and one 3-bit step register whose eight values
       are all legal. A search starts on each rising edge of ``enable`` and
       on each release of the override while ``enable`` is high. The flow
       synthesises without FSM extraction and fails if Yosys runs an FSM
       pass or the step register is not three flops. The held code is on
       its own pins (``code[5:0]``). ``trim`` and ``top`` grew by the
       40 ns of latency.
     - ``sar_bench``: 0 failures in CI over 102 searches started by reset
       release, ``enable`` and override release at 20 phases of
       ``trim_clk``, 25 deposits into every register of a second SAR (each
       cleared within 10 edges), a second search on a new ``enable`` edge,
       a restart mid-search and the earlier cases. ``sar_flow``: no route violation, worst slack 0.341 ns (slow) and 0.113 ns (fast), both hold; setup slack 4.89 and 5.44 ns.
       ``trim`` and ``top``: ``done`` at 165.2 ns.
   * - 18
     - medium-high
     - Headroom was read with the RF port terminated. Node x swings about
       25 mV at -22 dBm.
     - ``headroom`` applies a -22 dBm tone at 2.425 GHz and reads the
       margins over one whole 25 MHz IF cycle, and the switch current of
       each drain through probes between balun and quad in a bench copy of
       the macro (a test holds it line for line to the macro). Row
       ``switch_current_min`` (project, at least 0.4 mA).
     - ``headroom`` in the CI run of c68a142, read at each device's own current (case 35): CG margin at the dip 10.4 mV worst (slow_cold, 1.08 V), switch current 0.70 mA worst (slow_cold, 1.08 V), sink margin -6.9 mV (tt, 1.08 V). ``sink_margin`` is missed with the tone (the sink
       enters triode at the tone's peaks) and is listed in
       ``signoff/pending`` for the second cut.
   * - 19
     - medium
     - The NF estimate evaluated every device at 2.405 GHz, so the induced
       gate noise of the preamp pair and the DAC units, which reach the
       baseband at the IF, was counted.
     - ``nf`` runs ``.noise`` at 2.405 GHz, 5 MHz and 100 kHz. RF-side
       blocks (source, balun, bias, quad, pulse generators) count at
       2.405 GHz, IF-side blocks (IF load, DAC, preamp, latch) at the IF,
       referred through the IF impedance ratio. It prints a per-block table
       and a second figure with flicker at 100 kHz.
     - ``nf`` in the CI run of c68a142: 8.45 to 8.51 dB, 9.18 to 9.26 dB with flicker, against 10.46 to 10.96 dB with every device at 2.405 GHz. At tt the balun gives 50.5% of the output noise, the
       source 17.6%, the IF load 11.1%, the DAC 9.4% and the bias 7.0%
       (``signoff sim``, schematic of bias and DAC). The bias noise that
       reaches the IF through the DAC's gate line is not counted.
   * - 20
     - medium
     - Every bench drove an ideal LO (exact complements and quadrature).
     - ``lo_pulse`` also runs with ``lo_90`` and ``lo_270`` 5 ps late and
       with a 2 degree quadrature error, and ``pulse_overlap`` takes the
       worst of the three cases.
     - ``pulse_overlap``: 13.0 ps worst (tt, 1.32 V, sample 2) in the CI run of bf8013f, before the complement skew of case 36 and the fringe of case 34. At fs and 1.32 V (crossed corner):
       11.18, 11.19 and 11.18 ps; at slow_cold and 1.08 V: 22.94, 22.83 and
       23.04 ps. A hand-off's two edges come from the same pair of LO
       phases, so a common delay of ``lo_90`` and ``lo_270`` moves both and
       changes the overlap by under 0.2 ps. Skew between a phase and its
       complement was not run.
   * - 21
     - high
     - CI took 59 minutes on 8 cores and about 400 CPU-minutes, which a
       2-core machine cannot finish within 120 minutes.
     - Repeated units in bias, DAC and preamp tail became single instances
       with ``ng``, and the balun and quad are simulated from Magic's
       netlist with exactly parallel fingers merged (``make extracted``; since case 34 only fingers of equal width, with their outer gate fringe added back).
       ``headroom`` reads its tone over a 40 ns IF cycle. No sample,
       corner, row or window was cut.
     - ``.ci/run`` on a fresh clone of bf8013f: 30.6 minutes on 8 cores; ``signoff run`` 30.1 minutes and 149.9 CPU-minutes. The CPU budget of 150 is met and the 25 minutes of wall time are not (``ci_time`` in ``signoff/pending``). One run at tt before and after: ``trim`` 309 to 90 s (150 ns), ``p1db`` 999 to 308 s, ``top`` 720 to 230 s, ``conv`` 254 to 85 s.
   * - 22
     - medium
     - The model made all four pulses from p0's crossings and had one DAC
       LSB from codes 0 and 63, and the design notes quoted a split run
       that was not in the project.
     - The ``model`` bench reads each pulse's own crossings and each bit's
       own current on each side. The split run's figures were removed.
     - ``model`` in the CI run of c68a142: 0.73 dB (tt), 0.29 dB (slow_cold), 0.79 dB (fast_hot), on the extraction with its fringe (0.62, 0.15 and 0.67 dB in the CI run of bf8013f without it). On the same netlists before the change the error was 0.728, 0.304 and 0.798 dB and after it 0.727, 0.305 and 0.801 dB (``signoff sim``); the CI figures also carry the merged extraction.
   * - 23
     - medium
     - The model-moving circuit fault was a layout fault, so no schematic
       slip was shown to move the model.
     - Planted fault ``lo_pulse_driver_copied``: the p90 driver PMOS keeps
       the size of the NMOS line it was copied from (4 um in 2 fingers in
       place of 18 um in 4). Since the second cut it is 6 um in 2 fingers in
       place of 18 um in 4.
     - On a patched copy at tt the model's gain falls from 15.14 to
       14.84 dB, the overlap reads -129.7 ps and ``cg_margin_at_dip``
       -118 mV at 1.08 V; the fault entry is aimed at
       ``cg_margin_at_dip``, the shorter bench. In the CI run of c68a142 the faults check shows all seven of the macro's faults caught.
       The second cut's product misses ``cg_margin_at_dip`` at 1.08 V, so
       the entry is now aimed at the new row ``pulse_overlap_corners`` (the
       overlap at slow_cold and fast_hot without mismatch, at least 3 ps):
       a patched copy read -65.8 and -39.3 ps against 59.3 and 21.0 ps on
       the product (``signoff sim``, build/fault_lpc and build/lpc, commit
       e000838). At tt ``pulse_overlap`` read -49.8 to -57.4 ps in two
       samples against 24.8 ps (build/fault_lp).
   * - 34
     - high
     - The merged extraction dropped the fingers' outer fringe. The kit's
       MOS cards set ``cfrw = 2e-16/ng`` (NMOS, ``1e-16/ng`` PMOS) and PSP
       multiplies the fringe of one finger by ng, so one device with ng
       fingers carries the fringe of a single finger. The merged CG read a
       Cgg of 118.4 fF against 174.9 fF as Magic's 64 separate fingers, and
       ``conv`` at tt read 15.377 dB and -11.924 dB against 14.772 dB and
       -10.598 dB. The design notes had read this as Magic's netlist
       carrying too much gate capacitance.
     - ``layout/extract.py`` adds CFRW x Wcv x (ng - 1) from gate to drain
       and from gate to source for each merged device, with ``cfrw`` and
       ``dwq`` read from the model card that the instance selects (plain or
       ``_rf``) at build time, and merges only fingers of equal width.
       Balun 194 fF, quad 112 fF. The notes, failures and README were
       corrected.
     - ``tests/test_extract.py``: the added value on NMOS, PMOS and rf
       cases, unequal widths kept apart, Cgg of the CG and a switch in
       ngspice within 0.001 fF of the separate fingers, missing or garbled
       cards fail. ``make fringe-check`` (``signoff sim``, tt, commit
       ee4271f): merged 14.762 dB and -10.591 dB against per-finger
       14.772 dB and -10.598 dB, within 0.05 dB and 0.1 dB. The CI run of
       c68a142 reads 14.76 dB and -10.59 dB at tt, 15.35 and 14.02 dB, -10.58 and -10.56 dB at slow_cold and fast_hot..
   * - 35
     - high
     - Headroom was read at the peak against a Vdsat at rest.
       ``cg_margin_at_dip`` subtracted the bias replica's operating-point
       Vdsat from the smallest CG Vds, which comes at the largest CG current
       (2.14 mA against 1.18 mA at the other extreme, tt and 1.08 V), so it
       read 52.3 mV where the device kept 39.9 mV. ``sink_margin`` had the
       same form. ``switch_current_min`` averages over each LO cycle, so the
       tone averages out.
     - ``headroom`` holds sensed copies of the CG and the sink (ideal
       sensing at the real device's terminals, same size) and reads the
       smallest instantaneous Vds - Vdsat of each at its own current, with
       vdss saved at every time point. The earlier form is printed beside
       it. The bench also prints the smallest instantaneous switch current
       of each drain; ``switch_current_min`` judges the LO-cycle mean, and
       its text says so.
     - Schematic at tt and 1.08 V: copy and device currents agree to
       2e-11 uA, new form 39.9 mV against 52.3 mV. ``headroom`` in the CI
       run of c68a142: CG 38.6, 10.4 and 62.5 mV at tt, slow_cold and fast_hot
       (1.08 V), against 50.5, 26.6 and 69.4 mV in the earlier form of the
       same runs. Sink -6.9, -2.3 and 2.4 mV, against -7.7, -3.1 and
       1.7 mV, missed and listed in ``signoff/pending``. The smallest
       instantaneous switch current is 0.19 mA (db, slow_cold, 1.08 V)
       against a mean of 0.70 mA over the LO cycle.
   * - 36
     - medium
     - The skewed-LO cases could not move the overlap. Each hand-off is set
       by one LO transition and its complement, and the cases delayed
       ``lo_90`` and ``lo_270`` together, so ``pulse_overlap_ps`` read
       20.968, 20.977 and 20.976 ps at tt. With ``lo_270`` alone 5 ps late
       or early it spans 16.0 to 26.1 ps.
     - ``lo_pulse`` skews ``lo_270`` against ``lo_90`` and ``lo_180``
       against ``lo_0``, both 5 ps late in one case and 5 ps early in
       another, beside exact quadrature and the 2 degree quadrature error.
       The row takes the worst of the four.
     - At tt and 1.32 V without mismatch the combined cases read each
       hand-off within 0.02 ps of the four single-pair cases (worst
       12.36 ps against 17.47 ps with exact quadrature, merged quad without
       its fringe). ``pulse_overlap`` in the CI run of c68a142: 1.66 ps worst (tt, 1.32 V, sample 2, ``lo_270`` and
       ``lo_180`` late against their complements), 6.89 ps with exact
       quadrature in the same sample, 4 of the 20 samples under 3 ps. The
       merged quad without its fringe read 7.88 ps worst in the same
       samples. Listed in ``signoff/pending`` for the second cut.
   * - 37
     - high
     - An override released with ``enable`` low stranded the trim: after a
       40 ns ``enable`` pulse and ``override_en`` high from 58 to 118 ns
       the DAC held code 8 where the search gives 3, with ``done`` and
       ``settle`` low for good. A SAR whose search registers took raw
       ``rst_n`` passed both benches. The SDC cut ``rst_n``, ``enable`` and
       ``override_en`` by a full false path and gave ``comp`` 4 ns, while
       the latch needs 8.47 ns at 0.5 uV at slow_cold, and the model used a
       fixed decision time.
     - A release of ``override_en`` starts a new search whatever
       ``enable`` is. ``sar_flow`` counts, in the synthesised and the final
       netlist, the places where ``rst_n`` reaches a pin other than a
       synchroniser's reset or a synchroniser's first flop drives more than
       its second (row ``sar_reset_tree``, planted fault
       ``sar_raw_reset``). The SDC bounds the three inputs by
       ``set_max_delay -ignore_clock_latency 2.0`` and ``set_false_path
       -hold`` and gives ``comp`` 8.5 ns. The model decides at t0 +
       tau ln(5 mV/|v|) with t0 and tau from the model bench. The upset case
       prints the code each forced step value ends on. Both corners are
       timed on the one typical-RC parasitics file, because the kit's
       OpenROAD platform has no corner RC; the bench's text says so.
     - ``sar_bench``: 0 failures in the CI run of c68a142. On the earlier
       RTL the new release cases give 8 failures (code 8 where 3 is
       expected). The upset case ends on codes 24, 24, 24, 22, 15, 15, 24
       and 22 for forced step values 0 to 7, where the search gives 22.
       ``sar_flow``: ``sar_reset_tree`` 0, no route violation, worst slack
       0.32 ns (slow) and 0.11 ns (fast), both hold, with setup slack 0.41
       and 0.94 ns against the 8.5 ns budget of ``comp``. Fault
       ``sar_raw_reset`` caught in CI (20 wrong nets on a patched copy).
       ``model`` at tt reads t0 2.417 ns and tau 0.392 ns, at slow_cold
       2.877 ns and 0.520 ns (``signoff sim``, commit 6da1939).
   * - 38
     - medium
     - The fault ``dac_msb_driver_tied`` was aimed at
       ``trim_range_residual``, three 390 ns transients of the whole macro
       that took 12.2 minutes of a CI run.
     - Both DAC faults are aimed at ``dac_dnl_corners``, two static DAC
       sweeps without mismatch. A hand run on a patched copy at tt (commit
       ce166cb) gave ``trim_range_residual`` 14.3 mV and a worst offset
       after trim of 4.04 mV in 20 samples, which ``offset_after_trim``
       passes.
     - On patched copies at slow_cold (``signoff sim``, commit bbf6aa5)
       ``dac_bits_exchanged`` reads 32.0 LSB and ``dac_msb_driver_tied``
       64 LSB. In the CI run of c68a142 the faults check caught both, and
       all seven of the macro's faults took 126 s of wall time (CI run of f2e7b3e), against
       11.6 minutes in the CI run of bf8013f.
   * - 39
     - medium
     - ``dac_dnl`` ran without mismatch and read 0.001 to 0.008 LSB, while
       10 seeds gave 0.156 LSB.
     - ``dac_dnl`` runs 10 mismatch samples at tt, and ``dac_dnl_corners``
       keeps slow_cold and fast_hot without mismatch.
     - ``dac_dnl`` in the CI run of c68a142: 0.046 to 0.156 LSB over 10
       samples at tt. ``dac_dnl_corners``: 0.008 LSB (slow_cold) and
       0.003 LSB (fast_hot).
   * - 40
     - high
     - CI had no room for the second cut: 31.8 minutes and 155.1
       CPU-minutes on a fresh clone of 6d5ce68, with the 40 ``trim`` runs at
       about 79 CPU-minutes.
     - The DAC faults moved to static sweeps, ``rst_n``, ``enable`` and the
       first clock edge moved to 0.1 and 0.5 ns (``done`` at 160.7 ns, both
       windows kept), and ``trim`` and ``trim_range`` integrate with the
       trapezoidal rule, which read the trimmed offset closer to a gear run
       at reltol=1e-4 than gear at 1e-3 did. No sample, corner, row, window
       or tolerance was cut. The attempts are in the design notes.
     - ``.ci/run`` on a fresh clone of f2e7b3e with an empty HOME
       (the figures of c68a142 in every row): 20.6 minutes on 8 cores,
       within 25. ``signoff run`` 19.9 minutes and 141.8 CPU-minutes, which
       misses 140 by 1.8. With the gear rule in every
       deck (``.ci/run`` on a fresh clone of e71c057, which failed on the
       raw-reset fault's row and on the overlap not yet listed, both mended
       after it) it took 163.0 CPU-minutes, ``trim`` 84.3
       and ``trim_range`` 13.5 of them, now 64.8 and 10.0. ``ci_time``
       stays in ``signoff/pending``.
   * - 24
     - high
     - Adjacent LO pulses overlapped only through a slow falling edge (a
       4 um driver NMOS against an 18 um PMOS), and each hand-off was set by
       a phase and its complement. With the fringe restored and a phase 5 ps
       late against its complement, the worst of 10 samples at tt and
       1.32 V overlapped by 1.66 ps against 3 ps. da and db rippled 80 to
       97 mV peak-to-peak at 4.8 GHz, the 4LO leak at the pin read -42.6 to
       -45.7 dBm, and with the tone the sink left saturation at 1.08 V.
     - Pulse k is lo_k AND NOT lo_k+90, the NAND's second input being the
       next phase through an inverter, so one LO edge starts a pulse and
       ends the one before it. The crossing sits between the switch
       threshold and vdd. ``conv`` prints the drain ripple, and the new
       ``lo_leak_4lo`` bench and row (at most -52 dBm) read the 4.8 GHz leak.
       ``cg_margin_at_dip`` was raised to 30 mV and ``sink_margin`` to
       20 mV.
     - CI run of 80cc68b: ``pulse_overlap`` 8.9 ps worst of 20 and
       ``pulse_overlap_corners`` 44.8 and 10.8 ps at slow_cold and fast_hot
       (met). Ripple on da 77 to 106 mV in ``conv``, so the aim of about
       22 mV is missed. ``lo_leak_4lo`` -42.5, -43.9 and -43.9 dBm, missed
       and pending after five low-rail generators (design notes, Low pulse
       rail); the best, -52.7 and -59.9 dBm at tt and fast_hot, fails at
       slow_cold and takes the CG margin there to -56.3 mV. The 1.2 and
       2.4 GHz leaks read -85.96 and -93.48 dBm at slow_cold, under the
       release's. With the tone at 1.08 V the CG keeps 69.4, 39.7 and
       91.8 mV and the sink 24.7, 27.9 and 35.5 mV (met, after the bias
       change of case 25).
   * - 25
     - high
     - The CS bias replica sat at Vds = Vgs while the CS drain sits 0.41 to
       0.68 V, and the replicas were one or two fingers, so db carried
       0.67 mA against 0.90 mA on da at slow_cold and the IF common mode
       spread 0.80 to 0.89 V over mismatch, which held the load at 300 ohm.
       The bleeds ran at gm/Id 5 with about 0.3 V unused.
     - The CS replica sits under a switch replica with its gate at vdd,
       every replica has four fingers at its device's finger width, the
       bleeds run at gm/Id 4, the sink bypass is 2 pF, the drop is fed from
       vdd through 31 kohm so the CG source follows the supply, and the
       load is 350 ohm a side. The CS is at 1.6 mA to hold the supply
       current. Project rows ``conversion_gain_goal`` (16 dB) and
       ``s11_goal`` (-12 dB).
     - The CG and sink were then brought to 1.15 mA and the CS to 1.3 mA
       with the bleeds kept, so that the switches carry about 0.5 mA and da
       sits higher (design notes, Headroom, Lower CG current). CI run of
       80cc68b: gain 13.24, 14.17 and 12.70 dB and S11 -10.31, -10.49 and
       -10.10 dB at tt, slow_cold and fast_hot, both goals missed and
       pending (15.28 to 14.49 dB and about -11.1 dB before the current
       change). ``switch_current_min`` 0.51 mA worst (met). ``p1db``
       -13.15, -13.86 and -12.70 dBm, gain change at -22 dBm at most
       0.236 dB. NF estimate 7.87, 7.69 and 7.90 dB, with flicker 8.28,
       8.12 and 8.36 dB (8.44 to 8.56 before). Supply current 4.99 mA
       (met).
   * - 26
     - high
     - The LSB (1.82, 1.92 and 1.71 mV at tt, slow_cold and fast_hot)
       followed the ideal iref while the load is rppd, and the comparator
       offset sigma was 0.56 to 0.80 mV, so the residual after trim was a
       matter of the seed (1.99 mV against 2 mV at fast_hot).
     - The DAC unit is Vref/Rref with Rref in rppd (LSB = 2 Rload Vref /
       (8 Rref)), the preamp has two stages with a 1200 um2 input pair,
       input resistors against the LO ripple and segmented loads, and
       ``trim`` prints the ripple at each decision on the first pair's
       gates. New rows ``dac_lsb``, ``dac_range``,
       ``offset_after_trim_goal`` and ``lo_ripple_at_latch``. The residual
       rows are at 1.3 mV.
     - The misses of the CI run of c114fa9 (3.34 mV in 1 of 20 at tt,
       1.48 mV in 1 of 10 at slow_cold) were single decisions taken before
       the IF had settled behind the preamp's input pair. Each bit's driver
       now puts a pre-emphasis charge on the pin its current moves to, and
       the gate resistors are 750 ohm (failure notes). CI run of 80cc68b:
       LSB 0.647, 0.642 and 0.668 mV, half range 20.4, 20.2 and 21.0 mV;
       comparator sigma 0.193, 0.191 and 0.208 mV (20 samples a corner);
       ``trim_range_residual`` 0.20, 0.36 and 0.52 mV; offset after trim
       0.79 mV worst of 20 at tt, 0.56 and 0.42 mV worst of 10 at
       slow_cold and fast_hot; ``lo_ripple_at_latch`` 0.064 mV worst of 10
       at tt. All met.
   * - 27
     - medium-high
     - The model's switch law followed the hand-off least, the balun was
       linear, and the gate coupling was an on and an off capacitance, so
       the gain error was 0.29 to 0.79 dB and the model compressed 1.5 to
       1.7 dB later than the transistors.
     - The CG, CS and bleed currents come from DC tables against node x,
       the CS gate and each drain, clipped at zero, and the pin draws the
       current the CG does not carry. The switches follow a table over gate
       and drain, and each pulse line moves its gate charge into the
       switch terminals from a table over the gate level, charge-conserving.
       No parameter is tuned to a gain. Project row ``model_gain_error_goal``
       (0.3 dB). The compression record runs at the ``p1db`` bench's tone,
       IF and window.
     - Gain error at the 5 MHz IF 0.11, 0.23 and 0.04 dB (CI run of
       1afa24c, case 41), so the goal is met. The model now takes the
       DAC's pre-emphasis charge from the ``model`` bench. Its defaults, which the SAR testbench runs on, are older
       typical readings (``model_defaults`` in the pending list).
       On the first cut's core the model compressed 1.2 to 2.6 dB later
       than the transistors (-8.58, -11.08 and -8.50 against -11.22,
       -12.25 and -10.94 dBm), so the 0.5 dB aim is missed. The sink is
       ideal in the model.
   * - 41
     - medium
     - Model agreement was read at 25 MHz. At the 5 MHz IF the model was
       1.06 to 1.38 dB low.
     - IF nodes fitted from 1 to 50 MHz, with the preamp's input branch.
     - ``model_agreement``: 0.11, 0.23 and 0.04 dB (CI run of 1afa24c).
