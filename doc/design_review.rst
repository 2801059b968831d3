Design review
=============

The plan was reviewed against the specification by hand calculation before any
design work, and a second reading added two cases. Each row below is a fault
that was shown with a concrete failing case. The plan was fixed, and the last
column names the test or run that covers the case, with its figure once the run
exists. Figures come from the schematic at the named corner unless the row says
otherwise.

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
       S11 -11.08 to -11.21 dB, gain 14.72 to 15.70 dB. ``idd`` at tt:
       6.03 mA.
   * - 3
     - high
     - Each switch carried the whole 2 mA of its balun device, which does not
       fit the headroom at slow_cold or the LO drive budget.
     - PMOS bleed sources at both balun drains. See also case 10, which set
       the split.
     - ``conv`` at slow_cold prints Vds - Vdsat of 27 mV (sink), 14 mV (CG),
       243 mV (CS) and 382 mV (bleed), and switch Vgs - Vth of 144 to 174 mV.
       ``p1db`` at slow_cold: -11.9 dBm.
   * - 4
     - high
     - The IF common mode was 0.60 to 0.71 V at slow_cold, outside both the
       preamp input range and the DAC cell range.
     - R, the bleed and the DAC unit are chosen together for an IF common mode
       of 0.76 to 0.88 V at slow_cold. NMOS preamp pair with a low-Vdsat tail.
     - ``trim`` prints the IF common mode and the margins. At slow_cold under
       mismatch (10 samples) the common mode was 0.81 to 0.91 V, above the
       planned 0.88 V in some samples, where the DAC cells still kept at least
       32 mV of Vds - Vdsat. Every sample trimmed to 0.87 mV or less there.
   * - 5
     - high
     - The StrongARM and the SAR both acted on the rising edge, so the SAR
       registered a decision for the previous code, and its first decision read
       the latch's power-up state.
     - The StrongARM resets while ``trim_clk`` is high and evaluates on the
       falling edge. The SAR samples on the rising edge and takes no decision
       on the first edge that sees ``enable``.
     - ``trim`` (20 samples at tt, every one trimmed to 1.53 mV or less, with
       ``done`` at 125.2 ns) and ``top`` at every corner (14.77 to 15.60 dB
       after the macro's own trim). ``sar_reset`` and its planted fault.
   * - 6
     - medium
     - Non-overlapping pulses left both switches on a drain off at every
       hand-off, and the drain node slewed by about 15 mV/ps.
     - Adjacent pulses cross at or above the switch threshold and stay
       non-overlapping at mid-swing.
     - ``conv`` prints the gap at the gate-referred switch threshold: -8.5 ps
       at slow_cold, -1.6 ps at tt and -0.1 ps at fast_hot, all overlaps, so a
       drain is never left open. The plan's mid-swing rule was wrong for this
       topology and was dropped (see the design notes).
   * - 7
     - medium
     - A sign-only SAR leaves a whole LSB of residual, and 1.2 GHz / 50 MHz is
       exactly 24, so every decision sees the same ripple phase.
     - Superseded by case 9. Ripple is budgeted at its peak and filtered by
       the IF load and the preamp.
     - ``trim``: 20 samples at tt, worst 1.53 mV after trim.
   * - 8
     - medium
     - The CPU plan did not close (p1db with five windows took 35 to 41 min).
     - At most three windows in ``p1db``, ``trim`` stops shortly after
       ``done``, no run over 15 min of CPU.
     - The whole CI run took 26 minutes on 8 cores, with ``p1db`` the longest
       single run at about 10 minutes of CPU. Recorded in the README.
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
     - ``trim``: 20 samples at tt, worst residual 1.53 mV. Row
       ``trim_residual`` holds every sample within 2 mV at slow_cold and
       fast_hot (worst 0.87 and 1.40 mV in 10 samples each). The comparator's offset sigma was 0.31 to 0.47 mV in its block
       bench. The SAR's decision rule was first checked with an ideal loop in
       d_cosim (offsets of -13.7 and +42.1 mV ended at -0.2 and -0.4 mV).
   * - 10
     - high
     - With 0.3 to 0.5 mA in each switch, the 0.5 mA peak RF current of each
       device at -22 dBm clips the switch current to zero every RF cycle, which
       alone costs about 1.3 dB of gain.
     - The bleed carries about 1.1 mA of each 2 mA, so each switch path carries
       about 0.9 mA, and the load is near 300 ohm to keep the IF common mode.
     - ``p1db`` at every corner: -10.5 to -11.9 dBm, and 0.045 to 0.056 dB
       of gain change at -22 dBm. Row ``gain_change_at_22dbm`` holds that change
       within 0.5 dB.
