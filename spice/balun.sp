.subckt balun vdd vss rf_in da db ncg nsink ncs pbleed

* INPUT
* 10 pF DC block, bottom plate on the pin
xblock x rf_in cap_cmim w=81.6u l=81.6u

* CG
* 1.15 mA in 64 fingers, Vdsat 0.16 V at tt, gm + gmb about 18 mS. The lower current
* leaves the da switch 0.5 mA, so da sits higher and the CG and sink keep their
* margins at the hand-off dip with the tone at 1.08 V.
xcg da ncg x vss sg13_lv_nmos w=144u l=0.13u ng=64 as=28.04p ad=27.36p ps=173.4u pd=168.3u
* 3 um fingers, so four replica fingers carry 72 uA; 1.15 mA at Vdsat 0.15 V
xsink x nsink vss vss sg13_lv_nmos w=192u l=0.13u ng=64 as=37.38p ad=36.48p ps=222.9u pd=216.3u

* CS
* 2 pF keeps 90 % of x on the gate, bottom plate on x
xcouple cs_gate x cap_cmim w=36.5u l=36.5u
* 21 kohm feed, 3 MHz high-pass with the coupling cap
xfeed ncs cs_gate vss rppd w=0.5u l=40u
* 1.375 um fingers, so four replica fingers carry 81 uA; 1.3 mA
xcs db cs_gate vss vss sg13_lv_nmos w=88u l=0.13u ng=64 as=17.13p ad=16.72p ps=115.7u pd=112.3u

* BLEED
* 14 and 16 bleed fingers, 0.7 and 0.8 mA, so the switch paths carry 0.5 and 0.6 mA. At 1.5 um
* a finger the bleed runs at gm/Id 4 in headroom it does not otherwise use.
xbleeda da pbleed vdd vdd sg13_lv_pmos w=21u l=0.3u ng=14 as=4.44p ad=3.99p ps=29.92u pd=26.32u
xbleedb db pbleed vdd vdd sg13_lv_pmos w=24u l=0.3u ng=16 as=5.01p ad=4.56p ps=33.68u pd=30.08u

* BYPASS
* 2 pF holds the CG gate at RF ground
xbypcg ncg vss cap_cmim w=36u l=36u
* 2 pF on nsink, because x swings 25 mV with a -22 dBm tone and couples through the sink's Cgd
xbypsink nsink vss cap_cmim w=36u l=36u
xbypbleed pbleed vdd cap_cmim w=26u l=26u
.ends balun
