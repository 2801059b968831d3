Spire-Mix DSB noise figure estimate from .noise with the switch state p0 held
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF SOURCE
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_in 50

* IF IMPEDANCE PROBE
* open in the noise runs, 1 A differential in the impedance runs
iprobe if_n if_p dc 0 ac 0

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

* KLU gives wrong .noise results, so the sparse solver is kept
.options sparse

.control
set num_threads=1
* The LO sources sit at their t=0 levels, which turn on p0 alone, so the mixer
* is a static amplifier from rf_in to if_p - if_n. This is an estimate, not a
* periodic noise analysis. noise_budget.py counts the source, balun, bias, quad
* and pulse generators at 2.405 GHz, where their noise is commutated with the
* signal and folds from every odd harmonic (pi^2/8 against the two first-order
* sidebands), and the IF load, DAC, preamp and latch at the IF, where their
* noise reaches the baseband. The IF-side noise is referred to the RF output by
* the IF nodes' differential impedance at the two frequencies. nf_dsb_db takes
* the IF side at 5 MHz and nf_flicker_dsb_db at 100 kHz, where flicker noise
* counts. The switches' noise while they change state is not counted.

* NOISE AT THE RF AND AT THE IF
* With one point a summary, each run leaves its devices' own figures in a
* plot of its own.
noise v(if_p,if_n) vrf lin 1 2.405e9 2.405e9 1
setplot noise1
print all > nf_rf.txt
noise v(if_p,if_n) vrf lin 1 5e6 5e6 1
setplot noise2
print all > nf_if.txt
noise v(if_p,if_n) vrf lin 1 1e5 1e5 1
setplot noise3
print all > nf_flicker.txt

* IF NODE IMPEDANCE
alter @vrf[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 2.405e9 2.405e9
let z_rf = mag(v(if_p) - v(if_n))
echo "z_rf_ohm = $&z_rf"
ac lin 1 5e6 5e6
let z_if = mag(v(if_p) - v(if_n))
echo "z_if_ohm = $&z_if"
ac lin 1 1e5 1e5
let z_flicker = mag(v(if_p) - v(if_n))
echo "z_flicker_ohm = $&z_flicker"
.endc
.end
