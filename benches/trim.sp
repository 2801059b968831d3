Spire-Mix offset trim under mismatch, RF port terminated
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sar.inc

* RF PORT
rrf rf_in 0 50

.control
set num_threads=1
op
.include $ROOT/benches/margins.inc
save v(if_p) v(if_n) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 5p 150n 0 5p

* offsets averaged over whole LO cycles: 12 before the first decision, 24 after done
meas tran offset_before avg par('v(if_p)-v(if_n)') from=14.5n to=24.5n
meas tran done_ns when v(done)={vdd/2} rise=1
meas tran offset_after avg par('v(if_p)-v(if_n)') from=130n to=150n
meas tran code_final find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))/v(vdd)') at=149n
let before_mv = abs(offset_before)*1000
let after_mv = abs(offset_after)*1000
let done_at_ns = done_ns*1e9
echo "offset_before_abs_mv = $&before_mv"
echo "offset_after_abs_mv = $&after_mv"
echo "trim_done_ns = $&done_at_ns"
echo "trim_code = $&code_final"
.endc
.end
