.subckt balun vdd vss rf_in da db ncg nsink ncs pbleed

* INPUT
* 10 pF DC block, bottom plate on the pin
xblock x rf_in cap_cmim w=81.6u l=81.6u

* CG
* 1.6 mA in 64 fingers keeps Vdsat near 0.14 V for headroom at the hand-off dip, gm + gmb about 22 mS
xcg da ncg x vss sg13_lv_nmos w=144u l=0.13u ng=64 as=28.04p ad=27.36p ps=173.4u pd=168.3u
* 32 sink replica fingers, 1.6 mA at Vdsat 0.15 V
xsink x nsink vss vss sg13_lv_nmos w=192u l=0.13u ng=32 as=38.28p ad=36.48p ps=216.8u pd=204.2u

* CS
* 2 pF keeps 90 % of x on the gate, bottom plate on x
xcouple cs_gate x cap_cmim w=36.5u l=36.5u
* 21 kohm feed, 3 MHz high-pass with the coupling cap
xfeed ncs cs_gate vss rppd w=0.5u l=40u
* 40 CS replica fingers, 2 mA
xcs db cs_gate vss vss sg13_lv_nmos w=110u l=0.13u ng=40 as=21.72p ad=20.9p ps=131.3u pd=125.2u

* BLEED
* 14 and 22 bleed fingers, 0.7 and 1.1 mA, so each switch path carries 0.9 mA; gm/Id 5 keeps bleed noise low
xbleeda da pbleed vdd vdd sg13_lv_pmos w=42u l=0.3u ng=14 as=8.88p ad=7.98p ps=53.92u pd=47.32u
xbleedb db pbleed vdd vdd sg13_lv_pmos w=66u l=0.3u ng=22 as=13.44p ad=12.54p ps=80.96u pd=74.36u

* BYPASS
* 2 pF holds the CG gate at RF ground
xbypcg ncg vss cap_cmim w=36u l=36u
xbypsink nsink vss cap_cmim w=26u l=26u
xbypbleed pbleed vdd cap_cmim w=26u l=26u
.ends balun
