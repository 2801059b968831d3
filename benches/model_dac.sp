Spire-Mix model parameters: trim DAC current of each bit, outputs held at the operating point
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
* code 0 with the half cell settled, then each bit alone, then code 0 with the
* half cell on if_n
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
let high = v(vdd)
set high = "$&high"
let p_base = i(vifp)
let n_base = i(vifn)
echo "dac_i_p_code0 = $&p_base"
echo "dac_i_n_code0 = $&n_base"
foreach bit 0 1 2 3 4 5
  alter vc$bit dc = $high
  op
  let p_bit = i(vifp)
  let n_bit = i(vifn)
  echo "dac_i_p_bit$bit = $&p_bit"
  echo "dac_i_n_bit$bit = $&n_bit"
  alter vc$bit dc = 0
end
alter vsettle dc = 0
op
let p_unsettled = i(vifp)
let n_unsettled = i(vifn)
echo "dac_i_p_unsettled = $&p_unsettled"
echo "dac_i_n_unsettled = $&n_unsettled"
.endc
.end
