* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref 50u

* LO SOURCES
* 1.2 GHz quadrature square waves, 30 ps edges, each through 50 ohm. The phases
* start a quarter into the p0 pulse, so the operating point holds the switch
* state p0 and the transient starts from it.
.param tlo={1/1.2e9} tedge=30p
vlo0 lo0_emf 0 pulse({vdd} 0 {3*tlo/8-tedge/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo90 lo90_emf 0 pulse(0 {vdd} {tlo/8-tedge/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo180 lo180_emf 0 pulse(0 {vdd} {3*tlo/8-tedge/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo270 lo270_emf 0 pulse({vdd} 0 {tlo/8-tedge/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo0 lo0_emf lo_0 50
rlo90 lo90_emf lo_90 50
rlo180 lo180_emf lo_180 50
rlo270 lo270_emf lo_270 50

* OUTPUT LOADS
clp if_p 0 1p
cln if_n 0 1p

* MACRO
xdut vdd vss rf_in lo_0 lo_90 lo_180 lo_270 iref if_p if_n trim_clk comp
+ c5 c4 c3 c2 c1 c0 settle spire_mix

* Against reltol=1e-4 this moved the gain by 0.02 dB and the trimmed offset by
* 0.002 mV, and it halves the run time.
.options method=gear reltol=1e-3
