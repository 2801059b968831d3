Spire-Mix conversion gain and input match across the band, LO tracking the channel
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* CHANNEL
* The LO follows the RF tone so that the IF stays at 5 MHz. The RF frequency
* must be a multiple of 5 MHz to fall on a bin of the 200 ns window.
.param frf=2.405e9
.param flo={(frf-5e6)/2}
.csparam rf_hz={frf}
.csparam lo_mid={vdd/2}

* RF SOURCE
* -40 dBm available from 50 ohm, with a DC path to ground
vrf rf_emf 0 dc 0 sin(0 6.325m {frf})
rrf rf_emf rf_in 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
save v(rf_in) v(rf_emf) v(if_p) v(if_n) v(lo_0)
tran 20p 240n 35n
echo "rf_hz = $&rf_hz"

* LO frequency over 200 cycles of the simulated lo_0
set lo_mid = "$&lo_mid"
meas tran lo_start when v(lo_0)=$lo_mid rise=2
meas tran lo_stop when v(lo_0)=$lo_mid rise=202
let lo_measured = 200/(lo_stop - lo_start)
echo "lo_hz = $&lo_measured"

set wr_singlescale
set wr_vecnames
wrdata band.dat v(rf_in) v(rf_emf) v(if_p) v(if_n)
.endc
.end
