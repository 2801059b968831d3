.subckt if_load vdd vss if_p if_n

* LOAD RESISTORS
* Each side is two series halves of 175 ohm, drawn about a common centre with
* dummies at both ends. 350 ohm a side puts the IF at about 0.77 V at slow_cold.
xres_p1 vdd mid_p vss rppd w=3u l=1.76u b=0
xres_p2 mid_p if_p vss rppd w=3u l=1.76u b=0
xres_n1 vdd mid_n vss rppd w=3u l=1.76u b=0
xres_n2 mid_n if_n vss rppd w=3u l=1.76u b=0

* RIPPLE FILTER
* Bottom plates go to vdd, and the bridge cap is split in opposite halves so both outputs see the same plate.
xcap_p if_p vdd cap_cmim w=31.6u l=31.6u ; 1.5 pF, IF pole near 120 MHz
xcap_n if_n vdd cap_cmim w=31.6u l=31.6u ; matches if_p side
xcap_diff_p if_p if_n cap_cmim w=18.26u l=18.26u ; 0.5 pF each half
xcap_diff_n if_n if_p cap_cmim w=18.26u l=18.26u ; other half, plates swapped
.ends if_load
