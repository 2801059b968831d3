Spire-Mix offset trim under mismatch, RF port terminated
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* INTEGRATION
* Trapezoidal in place of the fixture's gear. Against gear at reltol=1e-4 it
* read the trimmed offset within 0.004 mV where gear at 1e-3 was 0.012 mV off,
* in a quarter fewer Newton iterations.
.options method=trap
.include $ROOT/benches/sar.inc
.include $ROOT/benches/sar_sequence.inc

* RF PORT
rrf rf_in 0 50

.control
set num_threads=1
save v(vdd) v(if_p) v(if_n) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(trim_clk)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* d_cosim cannot be run twice, so there is no separate operating point
tran 20p 185.5n
let vmid = v(vdd)[0]/2
set vmid = "$&vmid"

* offsets averaged over whole LO cycles: 12 before the first decision, 24 after done
let if_diff = v(if_p)-v(if_n)
meas tran offset_before avg if_diff from=50n to=60n
meas tran done_ns when v(done)=$vmid rise=1
meas tran offset_after avg if_diff from=165.5n to=185.5n
let code_v = (32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))/v(vdd)
meas tran code_final find code_v at=184.5n
let held_v = (32*v(code5)+16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/v(vdd)
meas tran held_final find held_v at=184.5n
let before_mv = abs(offset_before)*1000
let after_mv = abs(offset_after)*1000
let done_at_ns = done_ns*1e9
echo "offset_before_abs_mv = $&before_mv"
echo "offset_after_abs_mv = $&after_mv"
echo "trim_done_ns = $&done_at_ns"
echo "trim_code = $&code_final"
echo "trim_held_code = $&held_final"

* IF common mode and the margins that bound it, at the end of the run
let if_cm = (v(if_p)+v(if_n))/2
meas tran if_cm_v avg if_cm from=165.5n to=185.5n
let sat_dac_msb = (abs(@n.xdut.xdac.xu5_0.nsg13_lv_pmos[vds]) - abs(@n.xdut.xdac.xu5_0.nsg13_lv_pmos[vdss]))*1000
let sat_dac_lsb = (abs(@n.xdut.xdac.xu0_0.nsg13_lv_pmos[vds]) - abs(@n.xdut.xdac.xu0_0.nsg13_lv_pmos[vdss]))*1000
let sat_pre_tail = (@n.xdut.xpre.xt1.nsg13_lv_nmos[vds] - @n.xdut.xpre.xt1.nsg13_lv_nmos[vdss])*1000
echo "margin_dac_msb_mv = $&sat_dac_msb"
echo "margin_dac_lsb_mv = $&sat_dac_lsb"
echo "margin_preamp_tail_mv = $&sat_pre_tail"

set wr_singlescale
set wr_vecnames
wrdata trim.dat v(trim_clk) v(if_p) v(if_n) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
