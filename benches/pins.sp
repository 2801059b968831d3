Spire-Mix pin figures for the integrator, code held at mid-scale
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF PORT
rrf rf_in 0 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

* PROBES
* 1 A AC into each LO pin, on top of its 50 ohm source, and 1 A AC in at
* if_p and out at if_n, which already carry their 1 pF loads
ilo0 0 lo_0 dc 0 ac 1
ilo90 0 lo_90 dc 0 ac 1
ilo180 0 lo_180 dc 0 ac 1
ilo270 0 lo_270 dc 0 ac 1
iifp 0 if_p dc 0 ac 1
iifn 0 if_n dc 0 ac -1

.control
set num_threads=1
op
let iref_v = v(iref)
let if_cm_op = (v(if_p) + v(if_n))/2
echo "iref_v = $&iref_v"
echo "if_cm_op_v = $&if_cm_op"

* Each probe runs alone, the others' AC set to zero. The admittance of an LO
* pin is the probe's 1 A over the pin voltage, less the 50 ohm source.
alter @ilo0[acmag] = 0
alter @ilo90[acmag] = 0
alter @ilo180[acmag] = 0
alter @ilo270[acmag] = 0
alter @iifp[acmag] = 0
alter @iifn[acmag] = 0
alter @ilo0[acmag] = 1
ac lin 1 1.2e9 1.2e9
let admittance = 1/v(lo_0) - 1/50
let cap_ff = imag(admittance)/(2*pi*1.2e9)*1e15
let conductance_ms = real(admittance)*1000
echo "lo0_cap_ff = $&cap_ff"
echo "lo0_conductance_ms = $&conductance_ms"

alter @ilo0[acmag] = 0
alter @ilo90[acmag] = 0
alter @ilo180[acmag] = 0
alter @ilo270[acmag] = 0
alter @iifp[acmag] = 0
alter @iifn[acmag] = 0
alter @ilo90[acmag] = 1
ac lin 1 1.2e9 1.2e9
let admittance = 1/v(lo_90) - 1/50
let cap_ff = imag(admittance)/(2*pi*1.2e9)*1e15
let conductance_ms = real(admittance)*1000
echo "lo90_cap_ff = $&cap_ff"
echo "lo90_conductance_ms = $&conductance_ms"

alter @ilo0[acmag] = 0
alter @ilo90[acmag] = 0
alter @ilo180[acmag] = 0
alter @ilo270[acmag] = 0
alter @iifp[acmag] = 0
alter @iifn[acmag] = 0
alter @ilo180[acmag] = 1
ac lin 1 1.2e9 1.2e9
let admittance = 1/v(lo_180) - 1/50
let cap_ff = imag(admittance)/(2*pi*1.2e9)*1e15
let conductance_ms = real(admittance)*1000
echo "lo180_cap_ff = $&cap_ff"
echo "lo180_conductance_ms = $&conductance_ms"

alter @ilo0[acmag] = 0
alter @ilo90[acmag] = 0
alter @ilo180[acmag] = 0
alter @ilo270[acmag] = 0
alter @iifp[acmag] = 0
alter @iifn[acmag] = 0
alter @ilo270[acmag] = 1
ac lin 1 1.2e9 1.2e9
let admittance = 1/v(lo_270) - 1/50
let cap_ff = imag(admittance)/(2*pi*1.2e9)*1e15
let conductance_ms = real(admittance)*1000
echo "lo270_cap_ff = $&cap_ff"
echo "lo270_conductance_ms = $&conductance_ms"

* IF output: differential transimpedance with the 1 pF loads, pole by meas
alter @ilo0[acmag] = 0
alter @ilo90[acmag] = 0
alter @ilo180[acmag] = 0
alter @ilo270[acmag] = 0
alter @iifp[acmag] = 1
alter @iifn[acmag] = -1
ac dec 40 1e6 10e9
let zout = mag(v(if_p) - v(if_n))
meas ac zout_5mhz find zout at=5e6
let z3db = zout_5mhz/sqrt(2)
meas ac if_bandwidth when zout=$&z3db fall=1
let bandwidth_mhz = if_bandwidth/1e6
echo "if_zout_diff_ohm = $&zout_5mhz"
echo "if_bandwidth_mhz = $&bandwidth_mhz"
.endc
.end
