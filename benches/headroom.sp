Spire-Mix headroom of the signal path at the LO hand-off, RF port terminated
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF PORT
rrf rf_in 0 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
op
.include $ROOT/benches/margins.inc
save v(xdut.da) v(xdut.db)
* four LO cycles after 4 ns of start-up hold every hand-off of both drains
tran 5p 7.5n 4n
meas tran da_min_v min v(xdut.da) from=4.1n to=7.5n
meas tran db_min_v min v(xdut.db) from=4.1n to=7.5n
let cg_dip_margin = (da_min_v - $cg_need)*1000
let cs_dip_margin = (db_min_v - $cs_need)*1000
echo "margin_cg_dip_mv = $&cg_dip_margin"
echo "margin_cs_dip_mv = $&cs_dip_margin"
.endc
.end
