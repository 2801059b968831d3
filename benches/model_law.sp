Spire-Mix model parameters: large-signal laws of the balun devices, bias nodes held at the operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_op.inc

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* BALUN
* The bias nodes are held at their levels in the macro, so each can be swept.
xbalun vdd vss rf_in da db ncg nsink ncs pbleed balun
rrf rf_in 0 50
vncg ncg 0 {op_v_ncg}
vnsink nsink 0 {op_v_nsink}
vncs ncs 0 {op_v_ncs}
vpbleed pbleed 0 {op_v_pbleed}
vda da 0 {op_v_da}
vdb db 0 {op_v_db}

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let x_op = v(xbalun.x)
echo "law_x_op = $&x_op"
let da_op = v(da)
let db_op = v(db)
let ncs_op = v(ncs)
let supply = v(vdd)
set da_op = "$&da_op"
set db_op = "$&db_op"
set ncs_op = "$&ncs_op"
set supply = "$&supply"
set record = ".dat"

* CG LAW
* The sink gate walks node x over the swing a large pin signal gives it, so the
* CG current is read against x at fixed ncg, at eleven drain levels 50 mV apart.
foreach step -5 -4 -3 -2 -1 0 1 2 3 4 5
  let level = $da_op + $step*0.05
  alter vda dc = $&level
  dc vnsink 0 $supply 2m
  let balun_a = -i(vda)
  wrdata law_cg_$step$record v(xbalun.x) balun_a
end
alter vda dc = $da_op

* CS LAW
* The CS gate follows ncs through its feed resistor, at the same drain levels.
foreach step -5 -4 -3 -2 -1 0 1 2 3 4 5
  let level = $db_op + $step*0.05
  alter vdb dc = $&level
  let low = $ncs_op - 0.3
  let high = $ncs_op + 0.3
  dc vncs $&low $&high 2m
  let balun_b = -i(vdb)
  wrdata law_cs_$step$record v(ncs) balun_b
end
alter vdb dc = $db_op
alter vncs dc = $ncs_op

* BLEED LAWS
* CG and CS held off, so each drain carries its bleed alone.
alter vncg dc = 0
alter vncs dc = 0
dc vda 0.1 $supply 5m
let bleed_a = i(vda)
wrdata law_bleed_a.dat v(da) bleed_a
destroy dc1
dc vdb 0.1 $supply 5m
let bleed_b = i(vdb)
wrdata law_bleed_b.dat v(db) bleed_b
.endc
.end
