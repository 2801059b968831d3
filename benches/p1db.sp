Spire-Mix input 1 dB compression, four tone levels in one run
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF SOURCE
* 2.405 GHz from 50 ohm at -40, -22, -14 and -8 dBm available, one 200 ns window
* a level after 20 ns of settling; open-circuit peaks 6.325, 50.24, 126.2 and 251.8 mV.
* The last point holds the level, because a B-source pwl extrapolates its last slope.
brf rf_emf 0 v=pwl(time, 0, 6.325m, 240n, 6.325m, 241n, 50.24m, 460n, 50.24m, 461n, 126.2m,
+ 680n, 126.2m, 681n, 251.8m, 920n, 251.8m)
+ * sin(2*pi*2.405e9*time)
rrf rf_emf rf_in 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
op
save v(rf_in) v(rf_emf) v(if_p) v(if_n)
tran 20p 900n 35n
set wr_singlescale
set wr_vecnames
wrdata p1db.dat v(rf_in) v(rf_emf) v(if_p) v(if_n)
.endc
.end
