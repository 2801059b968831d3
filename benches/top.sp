Spire-Mix whole macro: reset, trim search, then conversion gain
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sar.inc
.include $ROOT/benches/sar_sequence.inc

* RF SOURCE
* terminated during the search, -40 dBm at 2.405 GHz from 165.5 ns
vrf rf_emf 0 dc 0 sin(0 6.325m 2.405e9 165.5n)
rrf rf_emf rf_in 50

.control
set num_threads=1
save v(vdd) v(rf_in) v(rf_emf) v(if_p) v(if_n) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* d_cosim cannot be run twice, so there is no separate operating point
tran 20p 385.5n
let vmid = v(vdd)[0]/2
set vmid = "$&vmid"
meas tran done_ns when v(done)=$vmid rise=1
let code_v = (32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))/v(vdd)
meas tran code_final find code_v at=384.5n
let done_at_ns = done_ns*1e9
echo "trim_done_ns = $&done_at_ns"
echo "trim_code = $&code_final"

* the gain record is written only once the search has ended
if done_at_ns < 165.5
  set wr_singlescale
  set wr_vecnames
  wrdata top.dat v(rf_in) v(rf_emf) v(if_p) v(if_n)
end
.endc
.end
