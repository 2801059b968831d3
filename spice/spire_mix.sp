.subckt spire_mix vdd vss rf_in lo_0 lo_90 lo_180 lo_270 iref if_p if_n trim_clk comp
+ c5 c4 c3 c2 c1 c0 settle

* BIAS
xbias vdd vss iref ncg nsink ncs pbleed pdac npre bias

* SIGNAL PATH
xbalun vdd vss rf_in da db ncg nsink ncs pbleed balun
xquad vss da db if_p if_n p0 p90 p180 p270 quad
xload vdd vss if_p if_n if_load
xlo vdd vss lo_0 lo_90 lo_180 lo_270 p0 p90 p180 p270 lo_pulse

* OFFSET TRIM
xdac vdd vss if_p if_n pdac c0 c1 c2 c3 c4 c5 settle trim_dac
xpre vdd vss if_p if_n pre_p pre_n npre preamp
xlatch vdd vss pre_p pre_n trim_clk comp strongarm

* ESTIMATED WIRE LOADS
* Routes between cells. The drawn balun, quad and IF load carry their own wiring
* in their extractions, so only the runs from one cell to the next are here.
* Balun drains to quad sources, about 60 um of Metal2 each
xw_da da vss cparasitic c=12f
xw_db db vss cparasitic c=12f
* Pulse generator outputs to the quad's pulse trunks, about 50 um each
xw_p0 p0 vss cparasitic c=10f
xw_p90 p90 vss cparasitic c=10f
xw_p180 p180 vss cparasitic c=10f
xw_p270 p270 vss cparasitic c=10f
* Outputs to loads, DAC and preamp
xw_ifp if_p vss cparasitic c=20f
xw_ifn if_n vss cparasitic c=20f
* Preamp to latch
xw_prp pre_p vss cparasitic c=5f
xw_prn pre_n vss cparasitic c=5f
.ends spire_mix
