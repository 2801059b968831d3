.subckt trim_dac vdd vss if_p if_n pdac c0 c1 c2 c3 c4 c5 settle

* INPUT DRIVERS
* cb* gates the if_p switch and cd* the if_n switch, so bit high steers to if_p
* Bits 3 to 5 drive their pre-emphasis capacitors as well as the switch
* gates, so their inverters scale with the bit. With one size for all, bit 5
* broke before make for about 0.3 ns and its source node dumped extra charge
* into the IF on every falling bit.
xi0p cb0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xi0n cb0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xj0p cd0 cb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xj0n cd0 cb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xi1p cb1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xi1n cb1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xj1p cd1 cb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xj1n cd1 cb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xi2p cb2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xi2n cb2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xj2p cd2 cb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xj2n cd2 cb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xi3p cb3 c3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.6p ad=0.3p ps=5.2u pd=2.6u
xi3n cb3 c3 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.3p ad=0.15p ps=3.2u pd=1.6u
xj3p cd3 cb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.6p ad=0.3p ps=5.2u pd=2.6u
xj3n cd3 cb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=2 as=0.3p ad=0.15p ps=3.2u pd=1.6u
xi4p cb4 c4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=0.9p ad=0.6p ps=7.8u pd=5.2u
xi4n cb4 c4 vss vss sg13_lv_nmos w=2u l=0.13u ng=4 as=0.45p ad=0.3p ps=4.8u pd=3.2u
xj4p cd4 cb4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=0.9p ad=0.6p ps=7.8u pd=5.2u
xj4n cd4 cb4 vss vss sg13_lv_nmos w=2u l=0.13u ng=4 as=0.45p ad=0.3p ps=4.8u pd=3.2u
xi5p cb5 c5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.5p ad=1.2p ps=13u pd=10.4u
xi5n cb5 c5 vss vss sg13_lv_nmos w=4u l=0.13u ng=8 as=0.75p ad=0.6p ps=8u pd=6.4u
xj5p cd5 cb5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.5p ad=1.2p ps=13u pd=10.4u
xj5n cd5 cb5 vss vss sg13_lv_nmos w=4u l=0.13u ng=8 as=0.75p ad=0.6p ps=8u pd=6.4u
xihp cbh settle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xihn cbh settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xjhp cdh cbh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xjhn cdh cbh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* STEERING SWITCHES
* width follows the bit weight, 15 mV drop at most (slow_cold)
xp0 if_p cb0 s0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn0 if_n cd0 s0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp1 if_p cb1 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xn1 if_n cd1 s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xp2 if_p cb2 s2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xn2 if_n cd2 s2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xp3 if_p cb3 s3 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u
xn3 if_n cd3 s3 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u
xp4 if_p cb4 s4 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.6p ad=2.4p ps=25.8u pd=17.2u
xn4 if_n cd4 s4 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.6p ad=2.4p ps=25.8u pd=17.2u
xp5 if_p cb5 s5 vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6p ad=4.8p ps=43u pd=34.4u
xn5 if_n cd5 s5 vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6p ad=4.8p ps=43u pd=34.4u
xph if_p cbh sh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnh if_n cdh sh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* UNIT REFERENCE
* The unit is Vref/Rref, with Vref the Vgs of a long NMOS at one pdac unit,
* so the LSB follows Rload/Rref and holds over the res corners. At 1/16 um
* and 3.1 uA this Vgs moves by 2 % from slow_cold to fast_hot, where a
* shorter device moves 5 to 10 %.
xrefsrc vref pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xrefdiode vref vref vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* REFERENCE AMPLIFIER
* one pdac unit for the tail, diode on the vsense side so the loop is negative
xtailsrc ntail pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xtaildiode ntail ntail vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xtail atail ntail vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xamp1 pu vref atail vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xamp2 pm vsense atail vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xload2 pm pm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload1 pu pm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* Miller compensation, 0.6 pF and 21 kohm for a phase margin of 79 to 87
* degrees at 6 MHz over the corners (loop broken at xamp2, .ac)
xcomp pu comp_mid cap_cmim w=20u l=20u
xnull comp_mid vsense vss rppd w=0.5u l=40u b=0

* UNIT RESISTOR
* The one size that sets the LSB: LSB = 2 Rload Vref / (8 Rref), 8 units in
* the master. 4 x 48 um at 0.5 um is 100 kohm for 0.66 mV with 350 ohm loads.
xrref1 vsense rref_1 vss rppd w=0.5u l=48u b=0
xrref2 rref_1 rref_2 vss rppd w=0.5u l=48u b=0
xrref3 rref_2 rref_3 vss rppd w=0.5u l=48u b=0
xrref4 rref_3 vss vss rppd w=0.5u l=48u b=0

* MASTER AND COPY
* eight units each, the copy diode at the density of xrefdiode so both drains sit at Vref
xmaster vsense pu vdd vdd sg13_lv_pmos w=24u l=2u ng=8 as=4.5p ad=3.6p ps=33u pd=26.4u
xcopy ncopy pu vdd vdd sg13_lv_pmos w=24u l=2u ng=8 as=4.5p ad=3.6p ps=33u pd=26.4u
xcopydiode ncopy ncopy vss vss sg13_lv_nmos w=3u l=16u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xsink punit ncopy vss vss sg13_lv_nmos w=3u l=16u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
* eight units, the gate of every DAC cell
xunitdiode punit punit vdd vdd sg13_lv_pmos w=48u l=2u ng=16 as=8.1p ad=7.2p ps=59.4u pd=52.8u

* CURRENT SOURCES
* unit 6/2 um in two fingers at 1.15 uA, W/L 3 keeps the Vdsat and the
* 12 um2 area of the old 3.1 uA unit, so the DNL in LSB is unchanged.
* Each bit is one device of 2^bit units, so its mismatch is drawn for its own area.
xu0_0 s0 punit vdd vdd sg13_lv_pmos w=6u l=2u ng=2 as=1.8p ad=0.9p ps=13.2u pd=6.6u
xu1_0 s1 punit vdd vdd sg13_lv_pmos w=12u l=2u ng=4 as=2.7p ad=1.8p ps=19.8u pd=13.2u
xu2_0 s2 punit vdd vdd sg13_lv_pmos w=24u l=2u ng=8 as=4.5p ad=3.6p ps=33u pd=26.4u
xu3_0 s3 punit vdd vdd sg13_lv_pmos w=48u l=2u ng=16 as=8.1p ad=7.2p ps=59.4u pd=52.8u
xu4_0 s4 punit vdd vdd sg13_lv_pmos w=96u l=2u ng=32 as=15.3p ad=14.4p ps=112.2u pd=105.6u
xu5_0 s5 punit vdd vdd sg13_lv_pmos w=192u l=2u ng=64 as=29.7p ad=28.8p ps=217.8u pd=211.2u

* PRE-EMPHASIS
* A code step moves the IF through 350 ohm into about 15 pF a side, most of it
* the preamp's first pair, so 10 ns after a 16-LSB step the latch still saw
* 4.4 mV of the old value. Each bit's driver puts about 7.5 fF a unit on the
* pin that its current moves to, so the IF steps at once and the current then
* holds it. The unit current times the 5 ns IF time constant, over vdd, is
* 4.9 fF; the rest brings the preamp gates on time behind their 750 ohm, and
* the value balances fast_hot against slow_cold.
xep0p cd0 if_p cap_cmim w=2.24u l=2.24u
xep0n cb0 if_n cap_cmim w=2.24u l=2.24u
xep1p cd1 if_p cap_cmim w=3.16u l=3.16u
xep1n cb1 if_n cap_cmim w=3.16u l=3.16u
xep2p cd2 if_p cap_cmim w=4.47u l=4.47u
xep2n cb2 if_n cap_cmim w=4.47u l=4.47u
xep3p cd3 if_p cap_cmim w=6.32u l=6.32u
xep3n cb3 if_n cap_cmim w=6.32u l=6.32u
xep4p cd4 if_p cap_cmim w=8.94u l=8.94u
xep4n cb4 if_n cap_cmim w=8.94u l=8.94u
xep5p cd5 if_p cap_cmim w=12.65u l=12.65u
xep5n cb5 if_n cap_cmim w=12.65u l=12.65u

* HALF CELL
* half width for half the unit current
xuh sh punit vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
.ends
