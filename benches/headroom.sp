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

* CG AND SINK SENSE
* Copies of the CG and the sink, held by ideal sensing at the real device's
* gate, source and drain, carry that device's own current at every instant,
* so their Vdsat follows the tone. The real devices lose their names once the
* balun is extracted. The copies sit here and not in the fixture, because
* their charges would take part in the step control of every other bench.
esense_cg_g sense_cg_g 0 xdut.ncg 0 1
esense_cg_s sense_cg_s 0 xdut.xbalun.x 0 1
esense_cg_d sense_cg_d 0 xdut.da 0 1
xsense_cg sense_cg_d sense_cg_g sense_cg_s 0 sg13_lv_nmos w=144u l=0.13u ng=64 as=28.04p ad=27.36p ps=173.4u pd=168.3u
esense_sink_g sense_sink_g 0 xdut.nsink 0 1
esense_sink_d sense_sink_d 0 xdut.xbalun.x 0 1
xsense_sink sense_sink_d sense_sink_g 0 0 sg13_lv_nmos w=192u l=0.13u ng=64 as=37.38p ad=36.48p ps=222.9u pd=216.3u

.control
set num_threads=1
op
.include $ROOT/benches/margins.inc

* TONE WINDOW
* 40 ns after 10 ns of settling is 48 LO and 97 RF cycles, one whole 25 MHz IF
* cycle, so every phase of the tone against the hand-offs is seen, in a fifth
* of the 200 ns window that a 2.405 GHz tone would need.
* ngspice keeps an OSDI device's operating-point values as vectors of the
* transient when they are saved, so vdss is saved at every time point, not
* computed.
save v(xdut.da) v(xdut.db) v(xdut.xbalun.x) i(v.xdut.vprobe_da) i(v.xdut.vprobe_db)
+ @n.xsense_cg.nsg13_lv_nmos[vdss] @n.xsense_cg.nsg13_lv_nmos[ids]
+ @n.xsense_sink.nsg13_lv_nmos[vdss] @n.xsense_sink.nsg13_lv_nmos[ids]
tran 4.1666667p 50n 10n 10p

* MARGINS AT THE DEVICE'S OWN CURRENT
let vds_cg = v(xdut.da) - v(xdut.xbalun.x)
let sat_cg_now = vds_cg - @n.xsense_cg.nsg13_lv_nmos[vdss]
let sat_sink_now = v(xdut.xbalun.x) - @n.xsense_sink.nsg13_lv_nmos[vdss]
let cg_current = @n.xsense_cg.nsg13_lv_nmos[ids]*1000
let cg_vdsat = @n.xsense_cg.nsg13_lv_nmos[vdss]*1000
let sink_current = @n.xsense_sink.nsg13_lv_nmos[ids]*1000
let sink_vdsat = @n.xsense_sink.nsg13_lv_nmos[vdss]*1000
meas tran cg_sat_min min sat_cg_now from=10n to=50n
meas tran sink_sat_min min sat_sink_now from=10n to=50n
meas tran cg_current_min_ma min cg_current from=10n to=50n
meas tran cg_current_max_ma max cg_current from=10n to=50n
meas tran cg_vdsat_min_mv min cg_vdsat from=10n to=50n
meas tran cg_vdsat_max_mv max cg_vdsat from=10n to=50n
meas tran sink_current_min_ma min sink_current from=10n to=50n
meas tran sink_current_max_ma max sink_current from=10n to=50n
meas tran sink_vdsat_min_mv min sink_vdsat from=10n to=50n
meas tran sink_vdsat_max_mv max sink_vdsat from=10n to=50n
let cg_dip_margin = cg_sat_min*1000
let sink_margin = sink_sat_min*1000
echo "margin_cg_dip_mv = $&cg_dip_margin"
echo "margin_sink_mv = $&sink_margin"

* MARGINS AGAINST THE REPLICA VDSAT AT REST
* The earlier form of both rows, printed for comparison. It subtracts the
* operating-point Vdsat from the lowest Vds, which reads high at the peak
* current.
meas tran vds_cg_min min vds_cg from=10n to=50n
meas tran da_min_v min v(xdut.da) from=10n to=50n
meas tran db_min_v min v(xdut.db) from=10n to=50n
meas tran x_min_v min v(xdut.xbalun.x) from=10n to=50n
meas tran x_max_v max v(xdut.xbalun.x) from=10n to=50n
let cg_dip_rest = (vds_cg_min - $vdsat_cg)*1000
let cs_dip_margin = (db_min_v - $vdsat_cs)*1000
let sink_rest = (x_min_v - $vdsat_sink)*1000
let x_swing = (x_max_v - x_min_v)*1000/2
echo "margin_cg_dip_rest_mv = $&cg_dip_rest"
echo "margin_sink_rest_mv = $&sink_rest"
echo "margin_cs_dip_mv = $&cs_dip_margin"
echo "x_swing_mv = $&x_swing"

* INSTANTANEOUS SWITCH CURRENT
meas tran switch_da_now_min min i(v.xdut.vprobe_da) from=10n to=50n
meas tran switch_db_now_min min i(v.xdut.vprobe_db) from=10n to=50n
let switch_da_now = switch_da_now_min*1000
let switch_db_now = switch_db_now_min*1000
echo "switch_current_da_instant_min_ma = $&switch_da_now"
echo "switch_current_db_instant_min_ma = $&switch_db_now"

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
