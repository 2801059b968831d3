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
* 8 legs, 200 uA
xbleedpulltop pbleed iref bleed_mid vss sg13_lv_nmos w=128u l=1u ng=8 as=43.52p ad=43.52p ps=261.4u pd=261.4u
xbleedpullbot bleed_mid iref vss vss sg13_lv_nmos w=32u l=1u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u
* four bleed fingers at bleed density; one finger spread the IF common mode
xbleedref pbleed pbleed vdd vdd sg13_lv_pmos w=6u l=0.3u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u

* CG GATE
* 23 DAC units in 46 fingers, 72 uA, so the CG and sink run at 1.15 mA. The bleed
* stays, so the da switch carries about 0.5 mA and sits one lower Vgs below vdd.
xsrccg ncg pdac vdd vdd sg13_lv_pmos w=230u l=1.25u ng=46 as=69p ad=34.5p ps=487.6u pd=243.8u
* four CG fingers
xcgdiode ncg ncg drop vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
* The drop puts the CG source about 0.2 V above vss. The triode NMOS part rises with
* temperature and tracks the sink Vdsat, which rppd alone would not.
* 9.6 um since the CG came down to 1.15 mA; at 5.3 um the sink kept -8.5 mV at slow_cold
xdroppoly drop drop_mid vss rppd w=2u l=9.6u
* About 30 uA from vdd into the drop lifts the CG source by 27 mV more from 1.08 to
* 1.32 V than the drop alone, because the stack above it grows with the supply
* and the sink's does not.
xdropvdd vdd drop vss rppd w=0.5u l=60u
xdroptr drop_mid ncg vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=7.52u

* SINK GATE
* 23 DAC units in 46 fingers, 72 uA
xsrcsink nsink pdac vdd vdd sg13_lv_pmos w=230u l=1.25u ng=46 as=69p ad=34.5p ps=487.6u pd=243.8u
* The sink replica sits under a CG replica on ncg, so its Vds equals the sink Vds
* and the 16:1 ratio holds near Vdsat.
* four CG fingers, the cascode of the replica
xcgrep nsink ncg replica vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
* four sink fingers, the sink's finger width, since narrower fingers shift Vth
xsinkrep replica nsink vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=14.52u

* CS GATE
* 26 DAC units in 52 fingers, 81 uA, so the CS runs at 1.3 mA and the db switch
* carries about what the da switch does. Unequal drain currents turn any
* pulse-width error into an IF offset and unbalance the operating point that
* every transient starts from.
xsrccs ncs pdac vdd vdd sg13_lv_pmos w=260u l=1.25u ng=52 as=78p ad=39p ps=551.2u pd=275.6u
* The CS replica sits under a switch replica with its gate at vdd, so its drain
* follows db where the stack is short (slow_cold, 1.08 V). Above that the CS gate
* is below db and the switch replica enters triode, so db runs 4 to 13 % high.
* one switch finger, 16 uA/um as in the quad
xswrep ncs vdd cs_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* four CS fingers, 16:1; named as the earlier diode, which the benches read
xcsdiode cs_drain ncs vss vss sg13_lv_nmos w=5.5u l=0.13u ng=4 as=1.458p ad=1.045p ps=10.37u pd=7.02u

* PREAMP TAIL
* two bleed fingers, 100 uA
xsrcpre npre pbleed vdd vdd sg13_lv_pmos w=3u l=0.3u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* 5 fingers of 20 uA, the same fingers as the preamp tail
xpre npre npre vss vss sg13_lv_nmos w=20u l=0.5u ng=5 as=6p ad=6p ps=43u pd=43u
.ends bias
