Spire-Mix model parameters: switch law of the quad, sources and outputs held at the operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_op.inc

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* QUAD
* p0 is on, so da feeds if_p and db feeds if_n
xquad vss da db if_p if_n p0 p90 p180 p270 quad
vp0 p0 0 dc {vdd} ac 0
vp90 p90 0 dc 0 ac 0
vp180 p180 0 0
vp270 p270 0 0
vda da 0 {op_v_da}
vdb db 0 {op_v_db}
vifp if_p 0 {op_v_if_p}
vifn if_n 0 {op_v_if_n}

.options method=gear reltol=1e-3

.control
set num_threads=1
* three gate levels 100 mV apart, over the top of a pulse where the hand-off
* takes place; the switches deliver their current into da and db
op
let v_da_op = v(da)
let v_db_op = v(db)
set v_da_op = "$&v_da_op"
set v_db_op = "$&v_db_op"
let on_a = i(vda)
let on_b = i(vdb)
echo "switch_i_a_full = $&on_a"
echo "switch_i_b_full = $&on_b"
let lower = v(vdd) - 0.1
alter vp0 dc = $&lower
op
let on_a = i(vda)
let on_b = i(vdb)
echo "switch_i_a_lower = $&on_a"
echo "switch_i_b_lower = $&on_b"
let lowest = v(vdd) - 0.2
alter vp0 dc = $&lowest
op
let on_a = i(vda)
let on_b = i(vdb)
echo "switch_i_a_lowest = $&on_a"
echo "switch_i_b_lowest = $&on_b"

* sources 50 mV up at full gate, for the body effect
let full = v(vdd)
alter vp0 dc = $&full
let raised_a = v(da) + 0.05
let raised_b = v(db) + 0.05
alter vda dc = $&raised_a
alter vdb dc = $&raised_b
op
let on_a = i(vda)
let on_b = i(vdb)
echo "switch_i_a_raised = $&on_a"
echo "switch_i_b_raised = $&on_b"

* source conductance at full gate, gm + gmb + gds, to check the fitted law
alter vda dc = $v_da_op
alter vdb dc = $v_db_op
op
alter vda ac = 1
alter vdb ac = 1
ac lin 1 1e6 1e6
let source_a = real(-i(vda))
let source_b = real(-i(vdb))
echo "switch_g_source_a = $&source_a"
echo "switch_g_source_b = $&source_b"
alter vda ac = 0
alter vdb ac = 0

* gate coupling into da, from the on gate p0 and from the off gate p90, at the
* operating point
alter vp0 ac = 1
ac lin 1 2.425e9 2.425e9
let coupling = imag(i(vda))/(2*pi*2.425e9)
echo "gate_c_on = $&coupling"
alter vp0 ac = 0
alter vp90 ac = 1
ac lin 1 2.425e9 2.425e9
let coupling = imag(i(vda))/(2*pi*2.425e9)
echo "gate_c_off = $&coupling"
.endc
.end
