Spire-Mix LO leakage into the RF source termination
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF PORT
* The source's EMF is zero, so only its 50 ohm remains as the termination.
rrf rf_in 0 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
save v(rf_in)
* With no RF the circuit is periodic in the LO, so 20 whole LO cycles after
* 20 ns of settling resolve the LO harmonics exactly. At tt a 1 ps step at
* reltol=1e-5, and a window 40 ns later, moved no figure by more than 0.05 dB.
tran 5p 37n 19n
set wr_singlescale
set wr_vecnames
wrdata lo_leak.dat v(rf_in)
.endc
.end
