* OVERRIDE PINS
vovr override_en 0 0
vovc override_code 0 0

* TRIM LOGIC
* rtl/trim_sar.sv compiled by Icarus, run through d_cosim. The deck supplies
* trim_clk, rst_n and enable.
abridge_in [trim_clk rst_n enable comp override_en override_code override_code override_code
+ override_code override_code override_code]
+ [d_clk d_rst_n d_enable d_comp d_override_en d_oc5 d_oc4 d_oc3 d_oc2 d_oc1 d_oc0] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
asar [d_clk d_rst_n d_enable d_comp d_override_en d_oc5 d_oc4 d_oc3 d_oc2 d_oc1 d_oc0]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_settle]
+ sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=100p
abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_settle]
+ [c5 c4 c3 c2 c1 c0 code5 code4 code3 code2 code1 code0 done settle] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* HELD CODE LOAD
* a storage register's input on each code pin
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
