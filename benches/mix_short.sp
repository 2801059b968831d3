Spire-Mix short conversion gain, code held at mid-scale
.include $ROOT/spice/spire_mix.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/balun.sp
.include $ROOT/spice/quad.sp
.include $ROOT/spice/if_load.sp
.include $ROOT/spice/lo_pulse.sp
.include $ROOT/spice/trim_dac.sp
.include $ROOT/spice/preamp.sp
.include $ROOT/spice/strongarm.sp
.include $ROOT/benches/fixture.inc

* RF SOURCE
* -40 dBm available from 50 ohm at 2.425 GHz, so the 40 ns window holds one
* 25 MHz IF cycle, 97 RF cycles and 48 LO cycles
vrf rf_emf 0 dc 0 sin(0 6.325m 2.425e9)
rrf rf_emf rf_in 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
save v(rf_in) v(if_p) v(if_n)
tran 20p 60n 18n
set wr_singlescale
set wr_vecnames
wrdata mix_short.dat v(rf_in) v(if_p) v(if_n)
.endc
.end
