Spire-Mix supply current with the LO and trim clock running
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF PORT
rrf rf_in 0 50

.include $ROOT/benches/held_code.inc

* RUNNING TRIM CLOCK
vclk clk_emf 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_emf trim_clk 50

.control
set num_threads=1
op
save i(vdd)
tran 20p 60n
* 48 LO cycles and two trim clock cycles; iref is drawn from vdd too and is counted
meas tran idd_a avg i(vdd) from=20n to=60n
let idd_ma = -idd_a*1000
echo "idd_ma = $&idd_ma"
.endc
.end
