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
* full gate; the switches deliver their current into da and db
op
let v_da_op = v(da)
let v_db_op = v(db)
set v_da_op = "$&v_da_op"
set v_db_op = "$&v_db_op"
let supply = v(vdd)
set supply = "$&supply"
set record = ".dat"
let on_a = i(vda)
let on_b = i(vdb)
echo "switch_i_a_full = $&on_a"
echo "switch_i_b_full = $&on_b"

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

* source conductance at full gate, gm + gmb + gds, to check the switch table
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


* GATE CHARGE
* Capacitance from the p0 gate into each terminal of its two switches, at
* thirteen gate levels from 0 to vdd with the sources and drains held at the
* operating point. p0 drives the da switch to if_p and the db switch to if_n.
alter vp0 ac = 1
foreach level 0 1 2 3 4 5 6 7 8 9 10 11 12
  let gate = $level*$supply/12
  alter vp0 dc = $&gate
  op
  ac lin 1 2.425e9 2.425e9
  let to_da = imag(i(vda))/(2*pi*2.425e9)
  let to_db = imag(i(vdb))/(2*pi*2.425e9)
  let to_if_p = imag(i(vifp))/(2*pi*2.425e9)
  let to_if_n = imag(i(vifn))/(2*pi*2.425e9)
  echo "charge_c_da_$level = $&to_da"
  echo "charge_c_db_$level = $&to_db"
  echo "charge_c_if_p_$level = $&to_if_p"
  echo "charge_c_if_n_$level = $&to_if_n"
end

* SWITCH TABLE
* Both p0 switches with their sources at the operating point and their drains
* at sixteen levels 50 mV apart above the source, the gate swept from 0 to vdd.
alter vp0 ac = 0
set wr_singlescale
set wr_vecnames
foreach level 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let drain_a = $v_da_op + $level*0.05
  let drain_b = $v_db_op + $level*0.05
  alter vifp dc = $&drain_a
  alter vifn dc = $&drain_b
  dc vp0 0 $supply 5m
  let switch_a = i(vda)
  let switch_b = i(vdb)
  wrdata law_switch_$level$record switch_a switch_b
end
.endc
.end
