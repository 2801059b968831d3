.subckt preamp vdd vss in_p in_n out_p out_n npre

* INPUT RESISTORS
* 750 ohm into the pair's gate capacitance takes the 2.4 GHz ripple of the IF
* nodes down about 55 times. 250 ohm left 0.21 mV on the gates at the latch's
* edge. The slower gates are brought on time by the DAC's pre-emphasis.
xrip in_p gate_p vss rppd w=2u l=5.25u b=0
xrin in_n gate_n vss rppd w=2u l=5.25u b=0

* FIRST STAGE LOADS
* 2.9 kohm a side in four 8 um wide segments. The kit draws rppd width
* mismatch as 10 nm whatever the length, and one 4 um wide resistor read
* 0.2 mV at the input at fast_hot, where the pair runs at gm/Id 16.
xr1p1 vdd mid_p1 vss rppd w=8u l=22u b=0
xr1p2 mid_p1 mid_p2 vss rppd w=8u l=22u b=0
xr1p3 mid_p2 mid_p3 vss rppd w=8u l=22u b=0
xr1p4 mid_p3 mid_p vss rppd w=8u l=22u b=0
xr1n1 vdd mid_n1 vss rppd w=8u l=22u b=0
xr1n2 mid_n1 mid_n2 vss rppd w=8u l=22u b=0
xr1n3 mid_n2 mid_n3 vss rppd w=8u l=22u b=0
xr1n4 mid_n3 mid_n vss rppd w=8u l=22u b=0

* FIRST STAGE PAIR
* 1200 um2 a device for the input pair's share of the offset, W/L 133 in weak inversion
* mid_p is the drain of the in_n device, so mid_p - mid_n follows in_p - in_n
xm1 mid_n gate_p tail1 vss sg13_lv_nmos w=400u l=3u ng=40 as=63p ad=60p ps=432.6u pd=412u
xm2 mid_p gate_n tail1 vss sg13_lv_nmos w=400u l=3u ng=40 as=63p ad=60p ps=432.6u pd=412u

* FIRST STAGE TAIL
* ten npre units, 200 uA, so the wide pair keeps its bandwidth
xt1 tail1 npre vss vss sg13_lv_nmos w=40u l=0.5u ng=10 as=7.2p ad=6p ps=51.6u pd=43u

* SECOND STAGE LOADS
* 14.4 kohm at 20 uA a side, the same 0.29 V drop as the first stage, in four
* 2 um segments for the same reason
xr2p1 vdd out_p1 vss rppd w=2u l=27.5u b=0
xr2p2 out_p1 out_p2 vss rppd w=2u l=27.5u b=0
xr2p3 out_p2 out_p3 vss rppd w=2u l=27.5u b=0
xr2p4 out_p3 out_p vss rppd w=2u l=27.5u b=0
xr2n1 vdd out_n1 vss rppd w=2u l=27.5u b=0
xr2n2 out_n1 out_n2 vss rppd w=2u l=27.5u b=0
xr2n3 out_n2 out_n3 vss rppd w=2u l=27.5u b=0
xr2n4 out_n3 out_n vss rppd w=2u l=27.5u b=0

* SECOND STAGE PAIR
* 37.5 um2, its offset is divided by the first stage's gain. Its gate load on
* the 2.9 kohm first stage sets that stage's pole, and 300 um2 held it near
* 36 MHz, too slow for a decision 10 ns after a code change.
xm3 out_n mid_p tail2 vss sg13_lv_nmos w=50u l=0.75u ng=5 as=8.7p ad=7.5p ps=58.2u pd=51.5u
xm4 out_p mid_n tail2 vss sg13_lv_nmos w=50u l=0.75u ng=5 as=8.7p ad=7.5p ps=58.2u pd=51.5u

* SECOND STAGE TAIL
* two npre units, 40 uA
xt2 tail2 npre vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u
.ends
