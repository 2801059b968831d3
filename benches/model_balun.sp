Spire-Mix model parameters: balun transconductances and admittances, drains held at the operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_op.inc

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref 50u

* BALUN AND ITS BIAS
xbias vdd vss iref ncg nsink ncs pbleed pdac npre bias
xbalun vdd vss rf_in da db ncg nsink ncs pbleed balun

* PORTS
vrf rf_in 0 dc 0 ac 1
vda da 0 dc {op_v_da} ac 0
vdb db 0 dc {op_v_db} ac 0

.options method=gear reltol=1e-3

.control
set num_threads=1
op
let path_a = -i(vda)
let path_b = -i(vdb)
echo "balun_i_a = $&path_a"
echo "balun_i_b = $&path_b"

* pin drive: input admittance and the drain currents
ac lin 1 2.425e9 2.425e9
let y_in_re = real(-i(vrf))
let y_in_im = imag(-i(vrf))
let y_a_re = real(-i(vda))
let y_a_im = imag(-i(vda))
let y_b_re = real(-i(vdb))
let y_b_im = imag(-i(vdb))
echo "balun_y_in_re = $&y_in_re"
echo "balun_y_in_im = $&y_in_im"
echo "balun_y_a_rf_re = $&y_a_re"
echo "balun_y_a_rf_im = $&y_a_im"
echo "balun_y_b_rf_re = $&y_b_re"
echo "balun_y_b_rf_im = $&y_b_im"

* drain drives: output admittance of each drain and its pull on the other,
* through node x
alter vrf ac = 0
alter vda ac = 1
ac lin 1 2.425e9 2.425e9
let y_aa_re = real(-i(vda))
let y_aa_im = imag(-i(vda))
let y_ba_re = real(-i(vdb))
let y_ba_im = imag(-i(vdb))
echo "balun_y_a_a_re = $&y_aa_re"
echo "balun_y_a_a_im = $&y_aa_im"
echo "balun_y_b_a_re = $&y_ba_re"
echo "balun_y_b_a_im = $&y_ba_im"
alter vda ac = 0
alter vdb ac = 1
ac lin 1 2.425e9 2.425e9
let y_bb_re = real(-i(vdb))
let y_bb_im = imag(-i(vdb))
let y_ab_re = real(-i(vda))
let y_ab_im = imag(-i(vda))
echo "balun_y_b_b_re = $&y_bb_re"
echo "balun_y_b_b_im = $&y_bb_im"
echo "balun_y_a_b_re = $&y_ab_re"
echo "balun_y_a_b_im = $&y_ab_im"
.endc
.end
