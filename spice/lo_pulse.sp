.subckt lo_pulse vdd vss lo_0 lo_90 lo_180 lo_270 p0 p90 p180 p270
* Each NAND2 takes the later-rising LO phase on its upper NMOS, so all four phases see the same delay.
* The driver NMOS and the NAND NMOS set where adjacent pulses cross. One micron more on the driver NMOS
* lowers the crossing by about 27 mV, one micron more on the NAND NMOS raises it by about 0.1 V.
* Retune them whenever the quad or the pulse line wiring changes.

* PHASE 0
xnand0_pl nand0 lo_0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; fall delay
xnand0_pe nand0 lo_270 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; fall delay
xnand0_nl nand0 lo_0 stack0 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; rise delay
xnand0_ne stack0 lo_270 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; rise delay
xdrive0_p p0 nand0 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 110 fF at 45 ps
xdrive0_n p0 nand0 vss vss sg13_lv_nmos w=13.5u l=0.13u ng=4 as=3.578p ad=2.565p ps=22.37u pd=15.02u ; sets crossing level

* PHASE 90
xnand90_pl nand90 lo_90 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; fall delay
xnand90_pe nand90 lo_0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; fall delay
xnand90_nl nand90 lo_90 stack90 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; rise delay
xnand90_ne stack90 lo_0 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; rise delay
xdrive90_p p90 nand90 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 110 fF at 45 ps
xdrive90_n p90 nand90 vss vss sg13_lv_nmos w=13.5u l=0.13u ng=4 as=3.578p ad=2.565p ps=22.37u pd=15.02u ; sets crossing level

* PHASE 180
xnand180_pl nand180 lo_180 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; fall delay
xnand180_pe nand180 lo_90 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; fall delay
xnand180_nl nand180 lo_180 stack180 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; rise delay
xnand180_ne stack180 lo_90 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; rise delay
xdrive180_p p180 nand180 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 110 fF at 45 ps
xdrive180_n p180 nand180 vss vss sg13_lv_nmos w=13.5u l=0.13u ng=4 as=3.578p ad=2.565p ps=22.37u pd=15.02u ; sets crossing level

* PHASE 270
xnand270_pl nand270 lo_270 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; fall delay
xnand270_pe nand270 lo_180 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; fall delay
xnand270_nl nand270 lo_270 stack270 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; rise delay
xnand270_ne stack270 lo_180 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; rise delay
xdrive270_p p270 nand270 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 110 fF at 45 ps
xdrive270_n p270 nand270 vss vss sg13_lv_nmos w=13.5u l=0.13u ng=4 as=3.578p ad=2.565p ps=22.37u pd=15.02u ; sets crossing level
.ends lo_pulse
