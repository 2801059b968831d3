.subckt lo_pulse vdd vss lo_0 lo_90 lo_180 lo_270 p0 p90 p180 p270
* Each pulse is lo_k AND NOT lo_k+90, so a hand-off (p0 to p90, say) is set by one
* LO edge alone: lo_90 rising starts p90 through its NAND and ends p0 one inverter
* later. Skew between a phase and its complement or quadrature error then moves
* pulse widths but not the overlap. The inverter delay puts the crossing of
* adjacent pulses between the switch threshold and vdd. The driver NMOS is
* kept below a balanced size on purpose: a fall as fast as the rise pulls the
* balun drains lower after each hand-off, and da sets the CG headroom.
* The rising input (lo_k) is on the upper NMOS of each NAND, so all four phases
* see the same delay.

* PHASE 0
xend0_p end0 lo_90 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only restores end before the pulse starts, a quarter cycle later
xend0_n end0 lo_90 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; its fall ends the pulse, sets the overlap at the threshold
xnand0_pa nand0 lo_0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; NAND rise ends the pulse
xnand0_pb nand0 end0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; NAND rise ends the pulse
xnand0_na nand0 lo_0 stack0 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; stacked pair, NAND fall starts the pulse
xnand0_nb stack0 end0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; stacked pair, NAND fall starts the pulse
xdrive0_p p0 nand0 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; steep rise of the 190 fF line through the switch threshold
xdrive0_n p0 nand0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; slower fall than the rise, keeps the drain dip after a hand-off at the first cut's level

* PHASE 90
xend90_p end90 lo_180 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only restores end before the pulse starts, a quarter cycle later
xend90_n end90 lo_180 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; its fall ends the pulse, sets the overlap at the threshold
xnand90_pa nand90 lo_90 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; NAND rise ends the pulse
xnand90_pb nand90 end90 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; NAND rise ends the pulse
xnand90_na nand90 lo_90 stack90 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; stacked pair, NAND fall starts the pulse
xnand90_nb stack90 end90 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; stacked pair, NAND fall starts the pulse
xdrive90_p p90 nand90 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; steep rise of the 190 fF line through the switch threshold
xdrive90_n p90 nand90 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; slower fall than the rise, keeps the drain dip after a hand-off at the first cut's level

* PHASE 180
xend180_p end180 lo_270 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only restores end before the pulse starts, a quarter cycle later
xend180_n end180 lo_270 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; its fall ends the pulse, sets the overlap at the threshold
xnand180_pa nand180 lo_180 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; NAND rise ends the pulse
xnand180_pb nand180 end180 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; NAND rise ends the pulse
xnand180_na nand180 lo_180 stack180 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; stacked pair, NAND fall starts the pulse
xnand180_nb stack180 end180 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; stacked pair, NAND fall starts the pulse
xdrive180_p p180 nand180 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; steep rise of the 190 fF line through the switch threshold
xdrive180_n p180 nand180 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; slower fall than the rise, keeps the drain dip after a hand-off at the first cut's level

* PHASE 270
xend270_p end270 lo_0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; only restores end before the pulse starts, a quarter cycle later
xend270_n end270 lo_0 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; its fall ends the pulse, sets the overlap at the threshold
xnand270_pa nand270 lo_270 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; NAND rise ends the pulse
xnand270_pb nand270 end270 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; NAND rise ends the pulse
xnand270_na nand270 lo_270 stack270 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; stacked pair, NAND fall starts the pulse
xnand270_nb stack270 end270 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; stacked pair, NAND fall starts the pulse
xdrive270_p p270 nand270 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; steep rise of the 190 fF line through the switch threshold
xdrive270_n p270 nand270 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; slower fall than the rise, keeps the drain dip after a hand-off at the first cut's level
.ends lo_pulse
