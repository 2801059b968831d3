Spire-Mix two-tone intermodulation, code held at mid-scale
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF SOURCE
* Two tones of ptone dBm available each from 50 ohm, at 2.410 and 2.425 GHz
* (IF 10 and 25 MHz). IM3 falls at 5 and 40 MHz and IM2 at 15 MHz, all bins
* of the 200 ns window.
.param ptone=-30
.param tone_level={ptone}
.param vtone={sqrt(8*50*1e-3*pwr(10, tone_level/10))}
vrf1 rf_emf mid dc 0 sin(0 {vtone} 2.410e9)
vrf2 mid 0 dc 0 sin(0 {vtone} 2.425e9)
rrf rf_emf rf_in 50

.include $ROOT/benches/held_code.inc

* The products sit 50 to 70 dB below the tones, under what reltol = 1e-3
* resolves, so this record runs at 1e-4, with a 5 ps step limit. Against a
* 20 ps limit the 40 MHz product moved by under 0.2 dB, so its slow growth
* with the tone level is the circuit's and not the step pattern's.
.options reltol=1e-4

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
op
save v(rf_in) v(rf_emf) v(if_p) v(if_n)
* The tones rectify at the CS gate, whose 21 kohm feed and 2 pF settle over
* about 42 ns, so the window starts after 240 ns.
tran 5p 440n 235n 5p
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat v(rf_in) v(rf_emf) v(if_p) v(if_n)
.endc
.end
