Spire-Mix input match at 2.405 GHz with the switch state p0 held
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
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_in 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
* The LO sources sit at their t=0 levels, which turn on p0 alone, so this is the
* small-signal S11 with the switch state p0 held, not the S11 with the LO running.
ac lin 1 2.405e9 2.405e9
let gamma = 2*v(rf_in)/v(rf_emf) - 1
let s11_db = 20*log10(mag(gamma))
echo "s11_db = $&s11_db"
.endc
.end
