.subckt if_load vdd vss if_p if_n

* LOAD RESISTORS
xres_p vdd if_p vss rppd w=3u l=3.2u b=0 ; 300 ohm typical, IF at 0.79 V at slow_cold
xres_n vdd if_n vss rppd w=3u l=3.2u b=0 ; matches if_p side

* RIPPLE FILTER
* Bottom plates go to vdd, and the bridge cap is split in opposite halves so both outputs see the same plate.
xcap_p if_p vdd cap_cmim w=31.6u l=31.6u ; 1.5 pF, IF pole near 120 MHz
xcap_n if_n vdd cap_cmim w=31.6u l=31.6u ; matches if_p side
xcap_diff_p if_p if_n cap_cmim w=18.26u l=18.26u ; 0.5 pF each half
xcap_diff_n if_n if_p cap_cmim w=18.26u l=18.26u ; other half, plates swapped
.ends if_load
