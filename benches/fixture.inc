* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref 50u

* LO SOURCES
* 1.2 GHz quadrature square waves, 30 ps edges, each through 50 ohm. The phases
* start a quarter into the p0 pulse, so the operating point holds the switch
* state p0 and the transient starts from it. For the LO cases of the pulse
* bench, lo_q_delay moves lo_90 and lo_270 together (quadrature error), and
* lo_180_skew and lo_270_skew move one phase against its own complement.
.param flo=1.2e9 tlo={1/flo} tedge=30p lo_q_delay=0 lo_180_skew=0 lo_270_skew=0
vlo0 lo0_emf 0 pulse({vdd} 0 {3*tlo/8-tedge/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo90 lo90_emf 0 pulse(0 {vdd} {tlo/8-tedge/2+lo_q_delay} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo180 lo180_emf 0 pulse(0 {vdd} {3*tlo/8-tedge/2+lo_180_skew} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo270 lo270_emf 0 pulse({vdd} 0 {tlo/8-tedge/2+lo_q_delay+lo_270_skew} {tedge} {tedge} {tlo/2-tedge} {tlo})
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

* SWITCH THRESHOLD SENSE
* Copies of an on switch (p0) of each balun drain, held by ideal sensing at that
* switch's gate, source and drain, read the switch Vth at its body bias. They
* draw nothing from the macro, and the quad's own devices lose their names once
* it is extracted.
esense_a_g sense_a_g 0 xdut.p0 0 1
esense_a_s sense_a_s 0 xdut.da 0 1
esense_a_d sense_a_d 0 if_p 0 1
xsense_a sense_a_d sense_a_g sense_a_s 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
esense_b_g sense_b_g 0 xdut.p0 0 1
esense_b_s sense_b_s 0 xdut.db 0 1
esense_b_d sense_b_d 0 if_n 0 1
xsense_b sense_b_d sense_b_g sense_b_s 0 sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* INTEGRATION
* Trapezoidal at reltol=1e-3 with a charge tolerance of 0.1 pC. The default
* 0.01 pC let the small gate charges of the PSP devices reject one step in
* four at every LO edge. Against gear at reltol=1e-4, the IF amplitude in
* conv moved by 0.02 dB and the trimmed offsets of two samples by under
* 0.03 mV, in half the Newton iterations of gear at reltol=1e-3.
.options method=trap reltol=1e-3 chgtol=1e-13
