Spire-Mix comparator input-referred offset, preamp and StrongARM under mismatch
.include $ROOT/spice/bias.sp
.include $ROOT/spice/preamp.sp
.include $ROOT/spice/strongarm.sp

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref 50u

* IF SOURCE
* Each input is driven like an IF node: 300 ohm of load resistance and its
* filter capacitance. The common mode is the IF level at mid-scale.
.param vcm={vdd-0.26}
vinp inp_emf 0 {vcm}
vinn inn_emf 0 {vcm}
rinp inp_emf if_p 300
rinn inn_emf if_n 300
cinp if_p 0 2p
cinn if_n 0 2p

* CLOCK
* high while the latch resets, falling at 20 ns for one evaluation
vclk clk_emf 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rclk clk_emf trim_clk 50

* COMPARATOR
xbias vdd vss iref ncg nsink ncs pbleed pdac npre bias
xpre vdd vss if_p if_n pre_p pre_n npre preamp
xlatch vdd vss pre_p pre_n trim_clk comp strongarm
clatch comp 0 10f

.options method=gear reltol=1e-3

.control
set num_threads=1
* Bisection on the differential input: comp high means in_p was taken as the
* higher input. Eleven steps over +-10 mV leave 10 uV of resolution. Values
* pass between plots as variables, because each tran starts a new plot.
op
let common = v(if_p)
set common = "$&common"
set low = -10e-3
set high = 10e-3
let step = 0
set step = 0
while $step < 11
  let middle = ($low + $high)/2
  let plus = $common + middle/2
  let minus = $common - middle/2
  set middle = "$&middle"
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 50p 30n
  meas tran comp_end find v(comp) at=29n
  meas tran supply find v(vdd) at=29n
  if comp_end > supply/2
    set high = $middle
  else
    set low = $middle
  end
  let next = $step + 1
  set step = "$&next"
end
let offset = ($low + $high)/2*1000
let offset_abs = abs(offset)
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_abs"
.endc
.end
