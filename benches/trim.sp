Spire-Mix offset trim under mismatch, RF port terminated
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/sar.inc
.include $ROOT/benches/sar_sequence.inc

* RF PORT
rrf rf_in 0 50

.control
set num_threads=1
save v(vdd) v(if_p) v(if_n) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(trim_clk)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.xpre.gate_p) v(xdut.xpre.gate_n)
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

* LO RIPPLE AT THE LATCH
* The six evaluations that the search uses fall at 50.55 ns and every 20 ns
* after (sar_sequence.inc), each 24 LO cycles after the last. The ripple is
* read on the gates of the preamp's first pair, behind its input resistors,
* so it is referred to the input without a gain, and the two stages after
* it only take it down further. It is the gate difference at the edge less
* the level that the means over the two LO cycles before it extrapolate to
* the edge, so a settling slope is not read as ripple.
let gate_diff = v(xdut.xpre.gate_p)-v(xdut.xpre.gate_n)
meas tran gate_edge_1 find gate_diff at=50.55n
meas tran gate_mean_1 avg gate_diff from=49.71667n to=50.55n
meas tran gate_before_1 avg gate_diff from=48.88333n to=49.71667n
meas tran gate_edge_2 find gate_diff at=70.55n
meas tran gate_mean_2 avg gate_diff from=69.71667n to=70.55n
meas tran gate_before_2 avg gate_diff from=68.88333n to=69.71667n
meas tran gate_edge_3 find gate_diff at=90.55n
meas tran gate_mean_3 avg gate_diff from=89.71667n to=90.55n
meas tran gate_before_3 avg gate_diff from=88.88333n to=89.71667n
meas tran gate_edge_4 find gate_diff at=110.55n
meas tran gate_mean_4 avg gate_diff from=109.71667n to=110.55n
meas tran gate_before_4 avg gate_diff from=108.88333n to=109.71667n
meas tran gate_edge_5 find gate_diff at=130.55n
meas tran gate_mean_5 avg gate_diff from=129.71667n to=130.55n
meas tran gate_before_5 avg gate_diff from=128.88333n to=129.71667n
meas tran gate_edge_6 find gate_diff at=150.55n
meas tran gate_mean_6 avg gate_diff from=149.71667n to=150.55n
meas tran gate_before_6 avg gate_diff from=148.88333n to=149.71667n
let ripple_1 = abs(gate_edge_1 - 1.5*gate_mean_1 + 0.5*gate_before_1)*1000
let ripple_2 = abs(gate_edge_2 - 1.5*gate_mean_2 + 0.5*gate_before_2)*1000
let ripple_3 = abs(gate_edge_3 - 1.5*gate_mean_3 + 0.5*gate_before_3)*1000
let ripple_4 = abs(gate_edge_4 - 1.5*gate_mean_4 + 0.5*gate_before_4)*1000
let ripple_5 = abs(gate_edge_5 - 1.5*gate_mean_5 + 0.5*gate_before_5)*1000
let ripple_6 = abs(gate_edge_6 - 1.5*gate_mean_6 + 0.5*gate_before_6)*1000
echo "ripple_at_latch_1_mv = $&ripple_1"
echo "ripple_at_latch_2_mv = $&ripple_2"
echo "ripple_at_latch_3_mv = $&ripple_3"
echo "ripple_at_latch_4_mv = $&ripple_4"
echo "ripple_at_latch_5_mv = $&ripple_5"
echo "ripple_at_latch_6_mv = $&ripple_6"
let ripple_worst = ripple_1
if ripple_2 > ripple_worst
  let ripple_worst = ripple_2
end
if ripple_3 > ripple_worst
  let ripple_worst = ripple_3
end
if ripple_4 > ripple_worst
  let ripple_worst = ripple_4
end
if ripple_5 > ripple_worst
  let ripple_worst = ripple_5
end
if ripple_6 > ripple_worst
  let ripple_worst = ripple_6
end
echo "ripple_at_latch_worst_mv = $&ripple_worst"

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
