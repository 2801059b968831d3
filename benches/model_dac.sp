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
* Each bit also rises alone in the transient, bit 0 at 10 ns and every 10 ns
* after, for the charge its pre-emphasis moves.
vc5 c5 0 dc 0 pwl(0 0 60n 0 60.05n {vdd})
vc4 c4 0 dc 0 pwl(0 0 50n 0 50.05n {vdd})
vc3 c3 0 dc 0 pwl(0 0 40n 0 40.05n {vdd})
vc2 c2 0 dc 0 pwl(0 0 30n 0 30.05n {vdd})
vc1 c1 0 dc 0 pwl(0 0 20n 0 20.05n {vdd})
vc0 c0 0 dc 0 pwl(0 0 10n 0 10.05n {vdd})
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

* PRE-EMPHASIS CHARGE
* What each pin takes from its held source beyond the new steady current over
* the 5 ns after its bit starts to rise
alter vsettle dc = $high
tran 5p 66n
foreach bit 0 1 2 3 4 5
  let t_start = ($bit + 1)*10e-9
  let t_stop = t_start + 5e-9
  meas tran p_charge integ i(vifp) from=$&t_start to=$&t_stop
  meas tran n_charge integ i(vifn) from=$&t_start to=$&t_stop
  meas tran p_end find i(vifp) at=$&t_stop
  meas tran n_end find i(vifn) at=$&t_stop
  let p_pre = p_charge - p_end*5e-9
  let n_pre = n_charge - n_end*5e-9
  echo "dac_q_p_bit$bit = $&p_pre"
  echo "dac_q_n_bit$bit = $&n_pre"
end
.endc
.end
