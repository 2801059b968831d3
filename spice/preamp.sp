.subckt preamp vdd vss in_p in_n out_p out_n npre

* LOADS
* 5.7 kohm, 88 um2 keeps load mismatch near 0.1 mV input referred
xrp vdd out_p vss rppd w=2u l=44u b=0
xrn vdd out_n vss rppd w=2u l=44u b=0

* BANDWIDTH CAPS
* 54 fF, pole 150 to 220 MHz, settles in 8 ns
xcp out_p vss cap_cmim w=6u l=6u
xcn out_n vss cap_cmim w=6u l=6u

* INPUT PAIR
* W/L 133 for weak inversion, 300 um2 for sigma Vth 0.23 mV
* out_p is the drain of the in_n device, so out_p - out_n follows in_p - in_n
xm1 out_n in_p tail vss sg13_lv_nmos w=200u l=1.5u ng=20 as=33p ad=30p ps=226.6u pd=206u
xm2 out_p in_n tail vss sg13_lv_nmos w=200u l=1.5u ng=20 as=33p ad=30p ps=226.6u pd=206u

* TAIL
* the npre reference in 5 fingers, 100 uA at 20 uA a finger
xt1 tail npre vss vss sg13_lv_nmos w=20u l=0.5u ng=5 as=6p ad=6p ps=43u pd=43u
.ends
