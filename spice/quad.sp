.subckt quad vss da db if_p if_n p0 p90 p180 p270
* Switch width trades da headroom at slow_cold against LO drive.
* The inner diffusions (the smaller ad) face da to keep the drain node light.

* DA TO IF_P
xda_if_p_p0 da p0 if_p vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 0.9 mA at Vov 0.18 V
xda_if_p_p180 da p180 if_p vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 0.9 mA at Vov 0.18 V

* DA TO IF_N
xda_if_n_p90 da p90 if_n vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 0.9 mA at Vov 0.18 V
xda_if_n_p270 da p270 if_n vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 0.9 mA at Vov 0.18 V

* DB TO IF_N
xdb_if_n_p0 db p0 if_n vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 0.9 mA at Vov 0.18 V
xdb_if_n_p180 db p180 if_n vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 0.9 mA at Vov 0.18 V

* DB TO IF_P
xdb_if_p_p90 db p90 if_p vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 0.9 mA at Vov 0.18 V
xdb_if_p_p270 db p270 if_p vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 0.9 mA at Vov 0.18 V
.ends quad
