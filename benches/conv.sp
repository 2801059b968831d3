Spire-Mix conversion gain and input match, code held at mid-scale
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF SOURCE
* -40 dBm available from 50 ohm, 2.405 GHz, with a DC path to ground
vrf rf_emf 0 dc 0 sin(0 6.325m 2.405e9)
rrf rf_emf rf_in 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
op
.include $ROOT/benches/margins.inc
save v(rf_in) v(rf_emf) v(if_p) v(if_n) v(xdut.p0) v(xdut.p90) v(xdut.da) v(xdut.db)
tran 20p 240n 35n
let if_cm = (v(if_p)+v(if_n))/2
meas tran if_cm_v avg if_cm from=40n to=240n
meas tran da_min_v min v(xdut.da) from=40n to=240n
meas tran db_min_v min v(xdut.db) from=40n to=240n

* hand-off ripple of the balun drains, settled, five LO cycles and more
meas tran da_ripple_v pp v(xdut.da) from=40n to=45n
meas tran db_ripple_v pp v(xdut.db) from=40n to=45n
let da_ripple = da_ripple_v*1000
let db_ripple = db_ripple_v*1000
echo "ripple_da_mv = $&da_ripple"
echo "ripple_db_mv = $&db_ripple"

* CG and CS margins at the lowest drain voltage of the run, the hand-off dip
let cg_dip_margin = (da_min_v - $cg_need)*1000
let cs_dip_margin = (db_min_v - $cs_need)*1000
echo "margin_cg_dip_mv = $&cg_dip_margin"
echo "margin_cs_dip_mv = $&cs_dip_margin"

* hand-off from p0 to p90 at the switch threshold and at mid-swing, in ps;
* a negative gap is an overlap
meas tran p0_fall_th when v(xdut.p0)=$gate_th fall=100
meas tran p90_rise_th when v(xdut.p90)=$gate_th rise=100
meas tran p0_fall_mid when v(xdut.p0)=$vmid fall=100
meas tran p90_rise_mid when v(xdut.p90)=$vmid rise=100
let gap_threshold_ps = (p90_rise_th - p0_fall_th)*1e12
let gap_mid_ps = (p90_rise_mid - p0_fall_mid)*1e12
echo "pulse_gap_threshold_ps = $&gap_threshold_ps"
echo "pulse_gap_mid_ps = $&gap_mid_ps"
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(rf_in) v(rf_emf) v(if_p) v(if_n)
.endc
.end
