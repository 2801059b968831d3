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

* CURRENT SOURCES
* unit 3.3 uA from pdac in two fingers, sigma I 1.3 % at 12.5 um2
* W/L 8 keeps Vdsat near 0.13 V for outputs up to vdd - 0.2 V
* Each bit is one device of 2^bit units, so its mismatch is drawn for its own area.
xu0_0 s0 pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xu1_0 s1 pdac vdd vdd sg13_lv_pmos w=20u l=1.25u ng=4 as=6p ad=3p ps=42.4u pd=21.2u
xu2_0 s2 pdac vdd vdd sg13_lv_pmos w=40u l=1.25u ng=8 as=12p ad=6p ps=84.8u pd=42.4u
xu3_0 s3 pdac vdd vdd sg13_lv_pmos w=80u l=1.25u ng=16 as=24p ad=12p ps=169.6u pd=84.8u
xu4_0 s4 pdac vdd vdd sg13_lv_pmos w=160u l=1.25u ng=32 as=48p ad=24p ps=339.2u pd=169.6u
xu5_0 s5 pdac vdd vdd sg13_lv_pmos w=320u l=1.25u ng=64 as=96p ad=48p ps=678.4u pd=339.2u

* HALF CELL
* half width for half the unit current
xuh sh pdac vdd vdd sg13_lv_pmos w=5u l=1.25u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
.ends
