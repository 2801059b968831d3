Spire-Mix model parameters: IF load admittance at the IF, outputs held at the operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_op.inc

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* IF LOAD
xload vdd vss if_p if_n if_load
vifp if_p 0 dc {op_v_if_p} ac 1
vifn if_n 0 dc {op_v_if_n} ac 0

.control
set num_threads=1
op
ac lin 1 25e6 25e6
let y_pp_re = real(-i(vifp))
let y_pp_im = imag(-i(vifp))
let y_np_im = imag(-i(vifn))
echo "load_y_pp_re = $&y_pp_re"
echo "load_y_pp_im = $&y_pp_im"
echo "load_y_np_im = $&y_np_im"
.endc
.end
