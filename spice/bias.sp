.subckt bias vdd vss iref ncg nsink ncs pbleed pdac npre

* REFERENCE
* Every NMOS leg is a self-cascode pair (wide top, narrow bottom). A plain lv mirror
* moves 10 % between its diode and a drain at pbleed, even at L = 4 um.
* 2 legs of 25 uA
xreftop1 iref iref ref_mid vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrefbot1 ref_mid iref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreftop2 iref iref ref_mid vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrefbot2 ref_mid iref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DAC GATE
* one leg, 25 uA
xdacpulltop pdac iref dac_mid vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdacpullbot dac_mid iref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 8 DAC units of 3.125 uA, the same device as a trim_dac cell so the LSB tracks
xdac1 pdac pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xdac2 pdac pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xdac3 pdac pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xdac4 pdac pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xdac5 pdac pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xdac6 pdac pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xdac7 pdac pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xdac8 pdac pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u

* BLEED GATE
* 2 legs, 50 uA
xbleedpulltop1 pbleed iref bleed_mid vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xbleedpullbot1 bleed_mid iref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbleedpulltop2 pbleed iref bleed_mid vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xbleedpullbot2 bleed_mid iref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* one bleed finger at 50 uA
xbleedref pbleed pbleed vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* CG GATE
* 16 DAC units, 50 uA, low Vdsat for ncg near vdd at slow_cold
xsrccg1 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg2 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg3 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg4 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg5 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg6 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg7 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg8 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg9 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg10 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg11 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg12 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg13 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg14 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg15 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccg16 ncg pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
* two CG fingers at CG density, 50 uA as 1.6 mA in 64 fingers
xcgdiode ncg ncg drop vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
* The drop puts the CG source about 0.2 V above vss. The triode NMOS part rises with
* temperature and tracks the sink Vdsat, which rppd alone would not.
* 7.8 um puts the sink 25 to 35 mV above its Vdsat at slow_cold, so it holds under mismatch, and leaves the rest of the stack to the CG
xdroppoly drop drop_mid vss rppd w=1u l=7.8u
xdroptr drop_mid ncg vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* SINK GATE
* 16 DAC units, 50 uA
xsrcsink1 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink2 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink3 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink4 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink5 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink6 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink7 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink8 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink9 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink10 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink11 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink12 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink13 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink14 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink15 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrcsink16 nsink pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
* The sink replica sits under a CG replica on ncg, so its Vds equals the sink Vds
* and the 32:1 ratio holds near Vdsat.
* two CG fingers, as xcgdiode
xcgrep nsink ncg replica vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
* one sink finger
xsinkrep replica nsink vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* CS GATE
* 16 DAC units, 50 uA
xsrccs1 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs2 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs3 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs4 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs5 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs6 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs7 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs8 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs9 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs10 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs11 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs12 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs13 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs14 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs15 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
xsrccs16 ncs pdac vdd vdd sg13_lv_pmos w=10u l=1.25u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u
* one CS finger
xcsdiode ncs ncs vss vss sg13_lv_nmos w=2.75u l=0.13u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u

* PREAMP TAIL
* two bleed fingers, 100 uA
xsrcpre1 npre pbleed vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsrcpre2 npre pbleed vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 5 preamp tail units of 20 uA, the same device as the tail
xpre1 npre npre vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpre2 npre npre vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpre3 npre npre vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpre4 npre npre vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpre5 npre npre vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends bias
