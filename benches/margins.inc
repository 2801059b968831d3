* DEVICE MARGINS AT THE OPERATING POINT
* Vds - Vdsat in mV of the devices that set the headroom, with the switch state p0
* held. The balun and quad devices are renumbered once extracted, so each margin
* is read from node voltages against the Vdsat of the bias replica that sits at
* the same current density, and the switch threshold from the sense device of
* the fixture.
let vdsat_cg = @n.xdut.xbias.xcgrep.nsg13_lv_nmos[vdss]
let vdsat_sink = @n.xdut.xbias.xsinkrep.nsg13_lv_nmos[vdss]
let vdsat_cs = @n.xdut.xbias.xcsdiode.nsg13_lv_nmos[vdss]
let vdsat_bleed = abs(@n.xdut.xbias.xbleedref.nsg13_lv_pmos[vdss])
let cg_source = v(xdut.xbias.replica)
let sat_sink = (cg_source - vdsat_sink)*1000
let sat_cg = (v(xdut.da) - cg_source - vdsat_cg)*1000
let sat_cs = (v(xdut.db) - vdsat_cs)*1000
let sat_bleed_a = (v(vdd) - v(xdut.da) - vdsat_bleed)*1000
let sat_bleed_b = (v(vdd) - v(xdut.db) - vdsat_bleed)*1000
let vov_switch_a = (@n.xsense_a.nsg13_lv_nmos[vgs] - @n.xsense_a.nsg13_lv_nmos[vth])*1000
let vov_switch_b = (@n.xsense_b.nsg13_lv_nmos[vgs] - @n.xsense_b.nsg13_lv_nmos[vth])*1000
let sat_switch_a = (@n.xsense_a.nsg13_lv_nmos[vds] - @n.xsense_a.nsg13_lv_nmos[vdss])*1000
let if_cm_op = (v(if_p) + v(if_n))/2
let v_da = v(xdut.da)
let v_db = v(xdut.db)
let gate_threshold = v(xdut.da) + @n.xsense_a.nsg13_lv_nmos[vth]
echo "margin_sink_op_mv = $&sat_sink"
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
let cg_need = cg_source + vdsat_cg
let cs_need = vdsat_cs
set cg_need = "$&cg_need"
set cs_need = "$&cs_need"
set vdsat_cg = "$&vdsat_cg"
set vdsat_cs = "$&vdsat_cs"
set vdsat_sink = "$&vdsat_sink"
