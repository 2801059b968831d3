Crossed corners
===============

The sign-off corners pair slow devices with cold, low supply and worst-case
passives, and fast devices with hot, high supply and best-case passives. We ran
each block's shortest bench once more at the crossings that the specification's
ranges allow. ``make crossings`` runs them from ``benches/crossings.toml``,
which adds these corners to the macro's configuration:

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
     - rppd and cap_cmim
   * - slow_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ff_wcs
     - ff
     - 1.2 V
     - 27 C
     - wcs
   * - ss_bcs
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - sf
     - sf
     - 1.2 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.2 V
     - 27 C
     - typical

The balun, quad and IF load are simulated from their extracted layouts
(capacitance only), the other blocks from their schematics. The rows with an
``at`` key (``cg_margin_at_dip``, ``sink_margin``) ran at 1.08 and 1.32 V at
each corner. The rows with mismatch samples were left out of this run, so the
benches ran once, without mismatch, at the corner's supply.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - slow_cold
     - fast_hot_low
     - ff_wcs
     - ss_bcs
     - sf
     - fs
   * - conversion gain, dB (``mix_short``)
     - 14.89
     - 13.13
     - 15.33
     - 13.64
     - 14.43
     - 14.56
   * - CG margin at the dip, 1.08 V, mV (``headroom``)
     - 28.6
     - 85.3
     - 85.8
     - 36.0
     - 45.5
     - 73.1
   * - sink margin, 1.08 V, mV (``headroom``)
     - 31.3
     - 21.4
     - 28.2
     - 21.8
     - 26.0
     - 20.2
   * - IF common mode, V (``lo_pulse``, corner supply)
     - 0.858
     - 0.839
     - 0.899
     - 0.986
     - 0.956
     - 0.935
   * - pulse overlap at the threshold, ps (``lo_pulse``)
     - 22.9
     - 18.8
     - 13.4
     - 18.9
     - 16.3
     - 16.1
   * - DAC LSB, mV (``dac``)
     - 1.92
     - 1.68
     - 2.01
     - 1.64
     - 1.83
     - 1.82
   * - DAC worst DNL, LSB (``dac``)
     - 0.008
     - 0.002
     - 0.002
     - 0.004
     - 0.002
     - 0.001
   * - bit-5 cell margin at code 0, mV (``dac``)
     - 18.1
     - 53.8
     - 135.3
     - 26.5
     - 59.8
     - 92.1
   * - comparator offset without mismatch, mV (``comparator``)
     - 0.005
     - 0.005
     - 0.005
     - 0.005
     - 0.005
     - 0.005
   * - start-up settling error, mV (``startup``)
     - 0.105
     - 0.001
     - 0.016
     - 0.003
     - 0.007
     - 0.004

Every row that these benches carry was met at every crossing. The closest
cases are:

- The bit-5 DAC cell at slow_cold, code 0 (18 mV). All of the DAC current is
  then in ``if_n``, which sits highest.
- The gain at fast_hot_low (13.1 dB), the lowest of all corners, because fast
  devices at low supply leave the switches the least gate drive. It is still
  7 dB above the specification's 6 dB.
- The sink at fs and 1.08 V (20.2 mV). The CG source tracks the NMOS, and a
  fast NMOS with a slow PMOS takes the most from the sink.

Without mismatch the comparator took every decision of the bisection the right
way at every crossing and ended within its 10 uV resolution of zero, so the
latch and its clocking work at each.

Mismatch at sf and fs
---------------------

The two benches whose figures depend on the NMOS/PMOS ratio ran with 10
mismatch samples at sf and fs, at 1.08 and 1.32 V (``signoff sim
benches/crossings.toml comparator lo_pulse --corner sf,fs --samples 10 --at
vdd=1.08,1.32``):

.. list-table::
   :header-rows: 1

   * - figure
     - sf 1.08 V
     - sf 1.32 V
     - fs 1.08 V
     - fs 1.32 V
   * - comparator offset sigma, mV (limit 0.83)
     - 0.44
     - 0.45
     - 0.45
     - 0.47
   * - worst pulse overlap, ps (limit 3)
     - 14.9
     - 8.7
     - 16.1
     - 6.4
   * - lowest sink margin read by ``lo_pulse``, mV
     - 15.7
     - 20.7
     - 10.0
     - 14.5

The sink margin under mismatch is read from the bias replicas, which are one
or two fingers wide (sigma 6.3 mV over the samples), so part of that spread is
the replicas' own and not the 32-finger sink's.
