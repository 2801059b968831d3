Spire-Mix model parameters: operating point and drain node admittance of the whole macro
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/held_code.inc

* RF PORT
rrf rf_in 0 50

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

* DRAIN PROBES
* AC current into each balun drain, one at a time
iprobe_a 0 xdut.da dc 0 ac 0
iprobe_b 0 xdut.db dc 0 ac 0

* IF PROBES
* AC current into the IF nodes, in both modes, so the load includes the preamp,
* DAC, quad and wiring on them
iprobe_p 0 if_p dc 0 ac 0
iprobe_n 0 if_n dc 0 ac 0

.control
set num_threads=1
* The LO sources sit at their t=0 levels, so this is the switch state p0.
op
let v_da = v(xdut.da)
let v_db = v(xdut.db)
let v_if_p = v(if_p)
let v_if_n = v(if_n)
let i_supply = -i(vdd)
echo "op_v_da = $&v_da"
echo "op_v_db = $&v_db"
echo "op_v_if_p = $&v_if_p"
echo "op_v_if_n = $&v_if_n"
echo "op_idd = $&i_supply"
let v_ncg = v(xdut.ncg)
let v_nsink = v(xdut.nsink)
let v_ncs = v(xdut.ncs)
let v_pbleed = v(xdut.pbleed)
echo "op_v_ncg = $&v_ncg"
echo "op_v_nsink = $&v_nsink"
echo "op_v_ncs = $&v_ncs"
echo "op_v_pbleed = $&v_pbleed"

alter iprobe_a ac = 1
ac lin 1 2.425e9 2.425e9
let y_a = 1/v(xdut.da)
let y_a_re = real(y_a)
let y_a_im = imag(y_a)
echo "node_a_re = $&y_a_re"
echo "node_a_im = $&y_a_im"

alter iprobe_a ac = 0
alter iprobe_b ac = 1
ac lin 1 2.425e9 2.425e9
let y_b = 1/v(xdut.db)
let y_b_re = real(y_b)
let y_b_im = imag(y_b)
echo "node_b_re = $&y_b_re"
echo "node_b_im = $&y_b_im"

* 1 A into if_p and out of if_n, then 1 A into each, across the IF band
alter iprobe_b ac = 0
alter iprobe_p ac = 1
alter iprobe_n ac = -1
set wr_singlescale
set wr_vecnames
ac dec 10 1e6 50e6
let z_diff = v(if_p) - v(if_n)
let z_re = real(z_diff)
let z_im = imag(z_diff)
wrdata if_diff.dat z_re z_im
alter iprobe_n ac = 1
ac dec 10 1e6 50e6
let z_common = (v(if_p) + v(if_n))/2
let z_re = real(z_common)
let z_im = imag(z_common)
wrdata if_common.dat z_re z_im
.endc
.end
