.subckt trim_dac vdd vss if_p if_n pdac c0 c1 c2 c3 c4 c5 settle

* INPUT DRIVERS
* cb* gates the if_p switch and cd* the if_n switch, so bit high steers to if_p
* small inverters, the largest load is the 32u bit 5 switch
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
xi3p cb3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xi3n cb3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xj3p cd3 cb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xj3n cd3 cb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xi4p cb4 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xi4n cb4 c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xj4p cd4 cb4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xj4n cd4 cb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xi5p cb5 c5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xi5n cb5 c5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xj5p cd5 cb5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xj5n cd5 cb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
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

* BIT 0 SOURCES
* unit 3.3 uA from pdac, sigma I 1.3 % at 12.5 um2
* W/L 8 keeps Vdsat near 0.13 V for outputs up to vdd - 0.2 V
xu0_0 s0 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u

* BIT 1 SOURCES
xu1_0 s1 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu1_1 s1 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u

* BIT 2 SOURCES
xu2_0 s2 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu2_1 s2 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu2_2 s2 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu2_3 s2 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u

* BIT 3 SOURCES
xu3_0 s3 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu3_1 s3 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu3_2 s3 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu3_3 s3 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu3_4 s3 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu3_5 s3 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu3_6 s3 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu3_7 s3 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u

* BIT 4 SOURCES
xu4_0 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_1 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_2 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_3 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_4 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_5 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_6 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_7 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_8 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_9 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_10 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_11 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_12 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_13 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_14 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu4_15 s4 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u

* BIT 5 SOURCES
xu5_0 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_1 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_2 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_3 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_4 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_5 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_6 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_7 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_8 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_9 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_10 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_11 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_12 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_13 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_14 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_15 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_16 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_17 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_18 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_19 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_20 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_21 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_22 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_23 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_24 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_25 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_26 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_27 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_28 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_29 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_30 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu5_31 s5 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u

* HALF CELL
* half width for half the unit current
xuh sh pdac vdd vdd sg13_lv_pmos w=5u l=1.25u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
.ends
