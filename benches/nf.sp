Spire-Mix DSB noise figure estimate from .noise with the switch state p0 held
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF SOURCE
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_in 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
* The LO sources sit at their t=0 levels, which turn on p0 alone, so the mixer is
* a static amplifier from rf_in to if_p - if_n. With white noise folded from every
* odd harmonic of the 2.4 GHz commutation and the signal taken from the two
* first-order sidebands, F_dsb = (pi^2/8) * (total / source) at the output.
* Flicker noise and the switches' noise while they change state are not counted.
noise v(if_p,if_n) vrf lin 1 2.405e9 2.405e9 1
setplot noise1
let f_static = (onoise_spectrum/onoise_rrf)^2
let nf_dsb_db = 10*log10(pi^2/8*f_static)
let nf_static_db = 10*log10(f_static)
echo "nf_static_db = $&nf_static_db"
echo "nf_dsb_db = $&nf_dsb_db"
.endc
.end
