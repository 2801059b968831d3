.subckt balun vdd vss rf_in da db ncg nsink ncs pbleed

* INPUT
* 10 pF DC block, bottom plate on the pin
xblock x rf_in cap_cmim w=81.6u l=81.6u
* bottom plate to substrate
xpinpar rf_in vss cparasitic c=60f
* wiring and top plates on x
xwire x vss cparasitic c=30f

* CG
* 2 mA, gm + gmb about 22 mS for the match
xcg da ncg x vss sg13_lv_nmos w=90u l=0.13u ng=40 as=17.77p ad=17.1p ps=110.3u pd=105.2u
* 40 sink replica fingers, 2 mA at Vdsat 0.15 V
xsink x nsink vss vss sg13_lv_nmos w=240u l=0.13u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u

* CS
* 2 pF keeps 90 % of x on the gate, bottom plate on x
xcouple cs_gate x cap_cmim w=36.5u l=36.5u
* 21 kohm feed, 3 MHz high-pass with the coupling cap
xfeed ncs cs_gate vss rppd w=0.5u l=40u
* 40 CS replica fingers, 2 mA
xcs db cs_gate vss vss sg13_lv_nmos w=110u l=0.13u ng=40 as=21.72p ad=20.9p ps=131.3u pd=125.2u

* BLEED
* 22 bleed fingers, 1.1 mA, gm/Id 5 to keep bleed noise low
xbleeda da pbleed vdd vdd sg13_lv_pmos w=66u l=0.3u ng=22 as=13.44p ad=12.54p ps=80.96u pd=74.36u
xbleedb db pbleed vdd vdd sg13_lv_pmos w=66u l=0.3u ng=22 as=13.44p ad=12.54p ps=80.96u pd=74.36u

* BYPASS
* 2 pF holds the CG gate at RF ground
xbypcg ncg vss cap_cmim w=36u l=36u
xbypsink nsink vss cap_cmim w=26u l=26u
xbypbleed pbleed vdd cap_cmim w=26u l=26u
.ends balun
