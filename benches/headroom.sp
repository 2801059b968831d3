Spire-Mix headroom of the signal path at the LO hand-off with a -22 dBm tone
.include $ROOT/benches/spire_mix_probed.sp
.include $ROOT/benches/fixture.inc

* RF SOURCE
* 2.425 GHz at -22 dBm available from 50 ohm, 50.24 mV open-circuit peak
vrf rf_emf 0 dc 0 sin(0 50.24m 2.425e9)
rrf rf_emf rf_in 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
op
.include $ROOT/benches/margins.inc

* TONE WINDOW
* 40 ns after 10 ns of settling is 48 LO and 97 RF cycles, one whole 25 MHz IF
* cycle, so every phase of the tone against the hand-offs is seen, in a fifth
* of the 200 ns window that a 2.405 GHz tone would need.
save v(xdut.da) v(xdut.db) v(xdut.xbalun.x) i(v.xdut.vprobe_da) i(v.xdut.vprobe_db)
tran 4.1666667p 50n 10n 10p
let vds_cg = v(xdut.da) - v(xdut.xbalun.x)
meas tran vds_cg_min min vds_cg from=10n to=50n
meas tran da_min_v min v(xdut.da) from=10n to=50n
meas tran db_min_v min v(xdut.db) from=10n to=50n
meas tran x_min_v min v(xdut.xbalun.x) from=10n to=50n
meas tran x_max_v max v(xdut.xbalun.x) from=10n to=50n
let cg_dip_margin = (vds_cg_min - $vdsat_cg)*1000
let cs_dip_margin = (db_min_v - $vdsat_cs)*1000
let sink_margin = (x_min_v - $vdsat_sink)*1000
let x_swing = (x_max_v - x_min_v)*1000/2
echo "margin_cg_dip_mv = $&cg_dip_margin"
echo "margin_cs_dip_mv = $&cs_dip_margin"
echo "margin_sink_mv = $&sink_margin"
echo "x_swing_mv = $&x_swing"

* SWITCH CURRENT OF EACH DRAIN OVER EVERY LO CYCLE
* The time step is a 200th of an LO cycle, so after linearize each cycle is
* 200 points of the window and no meas is needed for its mean.
linearize i(v.xdut.vprobe_da) i(v.xdut.vprobe_db)
let current_da = i(v.xdut.vprobe_da)
let current_db = i(v.xdut.vprobe_db)
let cycle_da = vector(48)*0
let cycle_db = vector(48)*0
let cycle = 0
while cycle lt 48
  let first = cycle*200
  let last = first + 199
  let cycle_da[cycle] = mean(current_da[first,last])
  let cycle_db[cycle] = mean(current_db[first,last])
  let cycle = cycle + 1
end
let switch_da_min = minimum(cycle_da)*1000
let switch_db_min = minimum(cycle_db)*1000
let switch_da_max = maximum(cycle_da)*1000
let switch_db_max = maximum(cycle_db)*1000
let switch_min = switch_da_min
if switch_db_min lt switch_da_min
  let switch_min = switch_db_min
end
echo "switch_current_da_min_ma = $&switch_da_min"
echo "switch_current_db_min_ma = $&switch_db_min"
echo "switch_current_da_max_ma = $&switch_da_max"
echo "switch_current_db_max_ma = $&switch_db_max"
echo "switch_current_min_ma = $&switch_min"
.endc
.end
