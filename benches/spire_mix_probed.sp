* MACRO WITH DRAIN CURRENT PROBES
* Included in place of the macro's own netlist, it adds a 0 V probe in each
* balun drain between the balun with its wire and the quad. The quad is
* extracted and its devices renamed, so the probes read the current its
* switches really carry. tests/test_measure.py holds it line for line to the
* macro apart from the probes and the quad's drain nets.
.subckt spire_mix vdd vss rf_in lo_0 lo_90 lo_180 lo_270 iref if_p if_n trim_clk comp
+ c5 c4 c3 c2 c1 c0 settle

* BIAS
xbias vdd vss iref ncg nsink ncs pbleed pdac npre bias

* SIGNAL PATH
xbalun vdd vss rf_in da db ncg nsink ncs pbleed balun
xquad vss da_quad db_quad if_p if_n p0 p90 p180 p270 quad
xload vdd vss if_p if_n if_load
xlo vdd vss lo_0 lo_90 lo_180 lo_270 p0 p90 p180 p270 lo_pulse

* DRAIN PROBES
vprobe_da da_quad da 0
vprobe_db db_quad db 0

* OFFSET TRIM
xdac vdd vss if_p if_n pdac c0 c1 c2 c3 c4 c5 settle trim_dac
xpre vdd vss if_p if_n pre_p pre_n npre preamp
xlatch vdd vss pre_p pre_n trim_clk comp strongarm

* ESTIMATED WIRE LOADS
xw_da da vss cparasitic c=12f
xw_db db vss cparasitic c=12f
xw_p0 p0 vss cparasitic c=10f
xw_p90 p90 vss cparasitic c=10f
xw_p180 p180 vss cparasitic c=10f
xw_p270 p270 vss cparasitic c=10f
xw_ifp if_p vss cparasitic c=20f
xw_ifn if_n vss cparasitic c=20f
xw_prp pre_p vss cparasitic c=5f
xw_prn pre_n vss cparasitic c=5f
.ends spire_mix
