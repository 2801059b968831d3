Spire-Mix model parameters: preamp bandwidth and latch decision times
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref 50u

* INPUTS
* Decisions on the falling edges at 5, 45, 85 and 125 ns: -5 mV, +5 mV, -0.5 mV
* and +0.5 mV, with the common mode about the IF level at mid-scale as the
* comparator bench sets it, so the block is read at its design point whatever
* the IF load does. The input steps as the latch enters reset, 30 ns before
* each decision, and the small decisions follow one of their own size, so that
* the settling tail of the two-stage preamp is far below 0.5 mV. At +-50 uV the
* slow_cold latch kept its low decision, 10 ns after the edge. The trim bench
* gives it 10 ns, and its settling there is judged by the trim rows.
.param vcm={vdd-0.26}
vinp in_p 0 dc {vcm} ac 0.5 pwl(0 {vcm-2.5m} 15n {vcm-2.5m} 15.1n {vcm+2.5m}
+ 55n {vcm+2.5m} 55.1n {vcm-250u} 95n {vcm-250u} 95.1n {vcm+250u})
vinn in_n 0 dc {vcm} ac -0.5 pwl(0 {vcm+2.5m} 15n {vcm+2.5m} 15.1n {vcm-2.5m}
+ 55n {vcm-2.5m} 55.1n {vcm+250u} 95n {vcm+250u} 95.1n {vcm-250u})

* CLOCK
vclk clk_emf 0 pulse({vdd} 0 4.95n 100p 100p 9.9n 40n)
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

tran 10p 135n
let half = v(vdd)[0]/2
set half = "$&half"
meas tran decision_at when v(comp)=$half rise=1 td=45n
meas tran small_low_at when v(comp)=$half fall=1 td=85n
meas tran small_decision_at when v(comp)=$half rise=1 td=125n
.endc
.end
