Spire-Mix model parameters: preamp bandwidth and latch decision time
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref 50u

* INPUTS
* -5 mV for the first decision at 5 ns and +5 mV for the second at 25 ns, about
* the IF level at mid-scale as the comparator bench sets it, so the block is
* read at its design point whatever the IF load does.
.param vcm={vdd-0.26}
vinp in_p 0 dc {vcm} ac 0.5 pwl(0 {vcm-2.5m} 15n {vcm-2.5m} 15.1n {vcm+2.5m})
vinn in_n 0 dc {vcm} ac -0.5 pwl(0 {vcm+2.5m} 15n {vcm+2.5m} 15.1n {vcm-2.5m})

* CLOCK
vclk clk_emf 0 pulse({vdd} 0 4.95n 100p 100p 9.9n 20n)
rclk clk_emf trim_clk 50

* COMPARATOR
xbias vdd vss iref ncg nsink ncs pbleed pdac npre bias
xpre vdd vss in_p in_n pre_p pre_n npre preamp
xlatch vdd vss pre_p pre_n trim_clk comp strongarm
clatch comp 0 10f

.options method=gear reltol=1e-3

.control
set num_threads=1
op
ac dec 40 1e6 1e10
let gain = abs(v(pre_p) - v(pre_n))
let corner_gain = gain[0]/sqrt(2)
set corner_gain = "$&corner_gain"
meas ac preamp_pole when gain=$corner_gain fall=1
let dc_gain = gain[0]
echo "preamp_gain = $&dc_gain"

tran 10p 35n
let half = v(vdd)[0]/2
set half = "$&half"
meas tran decision_at when v(comp)=$half rise=1 td=25n
.endc
.end
