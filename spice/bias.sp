.subckt bias vdd vss iref ncg nsink ncs pbleed pdac npre

* REFERENCE
* Every NMOS leg is a self-cascode pair (wide top, narrow bottom). A plain lv mirror
* moves 10 % between its diode and a drain at pbleed, even at L = 4 um.
* 2 legs of 25 uA, one finger each
xreftop iref iref ref_mid vss sg13_lv_nmos w=32u l=1u ng=2 as=10.88p ad=10.88p ps=65.36u pd=65.36u
xrefbot ref_mid iref vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* DAC GATE
* one leg, 25 uA
xdacpulltop pdac iref dac_mid vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdacpullbot dac_mid iref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 8 DAC units of 3.125 uA in 16 fingers, the trim_dac unit so the LSB tracks
xdacdiode pdac pdac vdd vdd sg13_lv_pmos w=80u l=1.25u ng=16 as=24p ad=12p ps=169.6u pd=84.8u

* BLEED GATE
* 2 legs, 50 uA
xbleedpulltop pbleed iref bleed_mid vss sg13_lv_nmos w=32u l=1u ng=2 as=10.88p ad=10.88p ps=65.36u pd=65.36u
xbleedpullbot bleed_mid iref vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* one bleed finger at 50 uA
xbleedref pbleed pbleed vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* CG GATE
* 16 DAC units in 32 fingers, 50 uA, low Vdsat for ncg near vdd at slow_cold
xsrccg ncg pdac vdd vdd sg13_lv_pmos w=160u l=1.25u ng=32 as=48p ad=24p ps=339.2u pd=169.6u
* two CG fingers at CG density, 50 uA as 1.6 mA in 64 fingers
xcgdiode ncg ncg drop vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
* The drop puts the CG source about 0.2 V above vss. The triode NMOS part rises with
* temperature and tracks the sink Vdsat, which rppd alone would not.
* 7.8 um puts the sink 25 to 35 mV above its Vdsat at slow_cold, so it holds under mismatch, and leaves the rest of the stack to the CG
xdroppoly drop drop_mid vss rppd w=1u l=7.8u
xdroptr drop_mid ncg vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* SINK GATE
* 16 DAC units in 32 fingers, 50 uA
xsrcsink nsink pdac vdd vdd sg13_lv_pmos w=160u l=1.25u ng=32 as=48p ad=24p ps=339.2u pd=169.6u
* The sink replica sits under a CG replica on ncg, so its Vds equals the sink Vds
* and the 32:1 ratio holds near Vdsat.
* two CG fingers, as xcgdiode
xcgrep nsink ncg replica vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
* one sink finger
xsinkrep replica nsink vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* CS GATE
* 16 DAC units in 32 fingers, 50 uA
xsrccs ncs pdac vdd vdd sg13_lv_pmos w=160u l=1.25u ng=32 as=48p ad=24p ps=339.2u pd=169.6u
* one CS finger
xcsdiode ncs ncs vss vss sg13_lv_nmos w=2.75u l=0.13u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u

* PREAMP TAIL
* two bleed fingers, 100 uA
xsrcpre npre pbleed vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u
* 5 fingers of 20 uA, the same fingers as the preamp tail
xpre npre npre vss vss sg13_lv_nmos w=20u l=0.5u ng=5 as=6p ad=6p ps=43u pd=43u
.ends bias
