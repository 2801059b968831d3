.subckt lo_pulse vdd vss lo_0 lo_90 lo_180 lo_270 p0 p90 p180 p270
* Adjacent pulses overlap on purpose. They cross 75 to 93 mV above the gate level a switch
* needs to conduct (the higher of da and db plus Vth), so a balun drain is never left with
* both of its switches off, even under mismatch. Each micron taken off the NAND PMOS adds
* 2 to 5 ps of overlap at that level.
* Each NAND2 takes the later-rising LO phase on its upper NMOS, so all four phases see the same delay.

* PHASE 0
xnand0_pl nand0 lo_0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; slow rise delays the pulse fall, overlap at the threshold
xnand0_pe nand0 lo_270 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; slow rise delays the pulse fall, overlap at the threshold
xnand0_nl nand0 lo_0 stack0 vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u ; early pulse rise, sets crossing level
xnand0_ne stack0 lo_270 vss vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u ; early pulse rise, sets crossing level
xdrive0_p p0 nand0 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; 140 fF line, steep rise through the switch threshold
xdrive0_n p0 nand0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; slow fall, holds the crossing near vdd

* PHASE 90
xnand90_pl nand90 lo_90 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; slow rise delays the pulse fall, overlap at the threshold
xnand90_pe nand90 lo_0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; slow rise delays the pulse fall, overlap at the threshold
xnand90_nl nand90 lo_90 stack90 vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u ; early pulse rise, sets crossing level
xnand90_ne stack90 lo_0 vss vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u ; early pulse rise, sets crossing level
xdrive90_p p90 nand90 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; 140 fF line, steep rise through the switch threshold
xdrive90_n p90 nand90 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; slow fall, holds the crossing near vdd

* PHASE 180
xnand180_pl nand180 lo_180 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; slow rise delays the pulse fall, overlap at the threshold
xnand180_pe nand180 lo_90 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; slow rise delays the pulse fall, overlap at the threshold
xnand180_nl nand180 lo_180 stack180 vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u ; early pulse rise, sets crossing level
xnand180_ne stack180 lo_90 vss vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u ; early pulse rise, sets crossing level
xdrive180_p p180 nand180 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; 140 fF line, steep rise through the switch threshold
xdrive180_n p180 nand180 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; slow fall, holds the crossing near vdd

* PHASE 270
xnand270_pl nand270 lo_270 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; slow rise delays the pulse fall, overlap at the threshold
xnand270_pe nand270 lo_180 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; slow rise delays the pulse fall, overlap at the threshold
xnand270_nl nand270 lo_270 stack270 vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u ; early pulse rise, sets crossing level
xnand270_ne stack270 lo_180 vss vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u ; early pulse rise, sets crossing level
xdrive270_p p270 nand270 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; 140 fF line, steep rise through the switch threshold
xdrive270_n p270 nand270 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; slow fall, holds the crossing near vdd
.ends lo_pulse
