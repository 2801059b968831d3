* DEVICE MARGINS AT THE OPERATING POINT
* Vds - Vdsat in mV of the devices that set the headroom, with the switch state p0 held
let sat_sink = (@n.xdut.xbalun.xsink.nsg13_lv_nmos[vds] - @n.xdut.xbalun.xsink.nsg13_lv_nmos[vdss])*1000
let sat_cg = (@n.xdut.xbalun.xcg.nsg13_lv_nmos[vds] - @n.xdut.xbalun.xcg.nsg13_lv_nmos[vdss])*1000
let sat_cs = (@n.xdut.xbalun.xcs.nsg13_lv_nmos[vds] - @n.xdut.xbalun.xcs.nsg13_lv_nmos[vdss])*1000
let sat_bleed_a = (abs(@n.xdut.xbalun.xbleeda.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbalun.xbleeda.nsg13_lv_pmos[vdss]))*1000
let sat_bleed_b = (abs(@n.xdut.xbalun.xbleedb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbalun.xbleedb.nsg13_lv_pmos[vdss]))*1000
let vov_switch_a = (@n.xdut.xquad.xda_if_p_p0.nsg13_lv_nmos[vgs] - @n.xdut.xquad.xda_if_p_p0.nsg13_lv_nmos[vth])*1000
let vov_switch_b = (@n.xdut.xquad.xdb_if_n_p0.nsg13_lv_nmos[vgs] - @n.xdut.xquad.xdb_if_n_p0.nsg13_lv_nmos[vth])*1000
let sat_switch_a = (@n.xdut.xquad.xda_if_p_p0.nsg13_lv_nmos[vds] - @n.xdut.xquad.xda_if_p_p0.nsg13_lv_nmos[vdss])*1000
let if_cm_op = (v(if_p) + v(if_n))/2
let v_da = v(xdut.da)
let v_db = v(xdut.db)
let gate_threshold = v(xdut.da) + @n.xdut.xquad.xda_if_p_p0.nsg13_lv_nmos[vth]
echo "margin_sink_mv = $&sat_sink"
echo "margin_cg_mv = $&sat_cg"
echo "margin_cs_mv = $&sat_cs"
echo "margin_bleed_a_mv = $&sat_bleed_a"
echo "margin_bleed_b_mv = $&sat_bleed_b"
echo "switch_vov_a_mv = $&vov_switch_a"
echo "switch_vov_b_mv = $&vov_switch_b"
echo "margin_switch_a_mv = $&sat_switch_a"
echo "if_cm_op_v = $&if_cm_op"
echo "da_op_v = $&v_da"
echo "db_op_v = $&v_db"
echo "switch_gate_threshold_v = $&gate_threshold"
let vmid = v(vdd)/2
set vmid = "$&vmid"
set gate_th = "$&gate_threshold"
