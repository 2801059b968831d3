Spire-Mix trim range, +15 mV then -15 mV put on the IF pins by the bench
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/sar.inc

* RF PORT
rrf rf_in 0 50

* TRIM CLOCK AND SEQUENCE
* The clock is 104 ps later than the trim bench's, a quarter of a 2.4 GHz cycle,
* so the latch decides at another phase of the LO ripple. Reset is released and
* enable raised at 0.1 ns, so the first search starts on the edge at 40.6 ns and
* ends at 160.6 ns. enable falls during it and rises again at 161 ns, just
* after done, which starts the second search on the third edge after it, at
* 220.6 ns, 35 ns after the bench offset has moved. It ends at 340.6 ns.
vclk clk_emf 0 pulse(0 {vdd} 0.604n 100p 100p 9.9n 20n)
rclk clk_emf trim_clk 50
vrst rst_n 0 pwl(0 0 0.1n 0 0.2n {vdd})
ven enable 0 pwl(0 0 0.1n 0 0.2n {vdd} 100n {vdd} 100.1n 0 161n 0 161.1n {vdd})

* BENCH OFFSET
* 50 uA drawn from if_n puts about +15 mV on if_p - if_n (300 ohm a side at
* tt). It moves to if_p after the first residual is read.
ioff_n if_n 0 pwl(0 50u 184n 50u 185n 0)
ioff_p if_p 0 pwl(0 0 184n 0 185n 50u)

.control
set num_threads=1
save v(vdd) v(if_p) v(if_n) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* d_cosim cannot be run twice, so there is no separate operating point
tran 20p 365.5n
let vmid = v(vdd)[0]/2
set vmid = "$&vmid"

* offsets averaged over 24 whole LO cycles
let if_diff = v(if_p)-v(if_n)
let code_v = (32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))/v(vdd)
meas tran offset_before avg if_diff from=20n to=40n
meas tran done_first when v(done)=$vmid rise=1
meas tran done_second when v(done)=$vmid rise=2
meas tran residual_first avg if_diff from=163.5n to=183.5n
meas tran residual_second avg if_diff from=343.5n to=363.5n
meas tran code_first_v find code_v at=182.5n
meas tran code_second_v find code_v at=362.5n
let before_mv = offset_before*1000
let first_mv = abs(residual_first)*1000
let second_mv = abs(residual_second)*1000
let worst_mv = first_mv
if second_mv > first_mv
  let worst_mv = second_mv
end
let done_first_ns = done_first*1e9
let done_second_ns = done_second*1e9
echo "offset_before_first_mv = $&before_mv"
echo "residual_first_abs_mv = $&first_mv"
echo "residual_second_abs_mv = $&second_mv"
echo "residual_abs_mv = $&worst_mv"
echo "code_first = $&code_first_v"
echo "code_second = $&code_second_v"
echo "done_first_ns = $&done_first_ns"
echo "done_second_ns = $&done_second_ns"
.endc
.end
