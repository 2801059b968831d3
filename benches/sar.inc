* TRIM CLOCK AND SEQUENCE
* trim_clk rises at 5 ns and every 20 ns after. Reset is released and enable
* asserted at 2 ns, so the first decision is taken at 25 ns and done rises at 125 ns.
vclk clk_emf 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_emf trim_clk 50
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
ven enable 0 pwl(0 0 2n 0 2.1n {vdd})
vovr override_en 0 0
vovc override_code 0 0

* TRIM LOGIC
* rtl/trim_sar.sv compiled by Icarus, run through d_cosim
abridge_in [trim_clk rst_n enable comp override_en override_code override_code override_code
+ override_code override_code override_code]
+ [d_clk d_rst_n d_enable d_comp d_override_en d_oc5 d_oc4 d_oc3 d_oc2 d_oc1 d_oc0] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
asar [d_clk d_rst_n d_enable d_comp d_override_en d_oc5 d_oc4 d_oc3 d_oc2 d_oc1 d_oc0]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_settle] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=100p
abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_settle] [c5 c4 c3 c2 c1 c0 done settle] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
