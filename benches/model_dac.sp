Spire-Mix model parameters: trim DAC unit current, outputs held at the operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_op.inc

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref 50u

* DAC AND ITS BIAS
xbias vdd vss iref ncg nsink ncs pbleed pdac npre bias
xdac vdd vss if_p if_n pdac c0 c1 c2 c3 c4 c5 settle trim_dac
vifp if_p 0 {op_v_if_p}
vifn if_n 0 {op_v_if_n}

* TRIM PINS
* code 0, then 63, with the half cell settled
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vsettle settle 0 {vdd}

.options method=gear reltol=1e-3

.control
set num_threads=1
op
let low = i(vifp)
echo "dac_i_p_code0 = $&low"
let high = v(vdd)
alter vc5 dc = $&high
alter vc4 dc = $&high
alter vc3 dc = $&high
alter vc2 dc = $&high
alter vc1 dc = $&high
alter vc0 dc = $&high
op
let full = i(vifp)
echo "dac_i_p_code63 = $&full"
.endc
.end
