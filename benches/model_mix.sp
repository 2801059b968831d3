Spire-Mix model parameters: transistor conversion gain and LO pulses, code held at mid-scale
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/held_code.inc

* RF SOURCE
* -40 dBm available from 50 ohm at 2.405 GHz, as the conversion bench
vrf rf_emf 0 dc 0 sin(0 6.325m 2.405e9)
rrf rf_emf rf_in 50

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
save v(rf_in) v(if_p) v(if_n) v(vdd) v(xdut.p0) v(xdut.p90) v(xdut.p180) v(xdut.p270) i(vdd)
tran 20p 240n 18n
set wr_singlescale
set wr_vecnames
wrdata mix.dat v(rf_in) v(if_p) v(if_n)

* supply over 40 ns from 20 ns, 48 LO cycles
let i_supply = -i(vdd)
meas tran idd_run avg i_supply from=20n to=60n

* Crossings of each pulse at fractions of vdd. p0 rises after lo_0 rises at
* 34.0625 ns (7/8 of LO cycle 40) and falls after lo_270 falls at 34.2708 ns,
* and each later pulse a quarter cycle (208.33 ps) after the one before.
let supply = v(vdd)[0]
foreach pulse 0 90 180 270
  let rise_from = 33.96e-9 + $pulse/90*208.333e-12
  let fall_from = 34.17e-9 + $pulse/90*208.333e-12
  set rise_from = "$&rise_from"
  set fall_from = "$&fall_from"
  foreach level 10 50 80 90 95
    let volts = supply*$level/100
    set volts = "$&volts"
    set rise_name = "_rise_$level"
    set fall_name = "_fall_$level"
    meas tran p$pulse$rise_name when v(xdut.p$pulse)=$volts rise=1 td=$rise_from
    meas tran p$pulse$fall_name when v(xdut.p$pulse)=$volts fall=1 td=$fall_from
  end
end
.endc
.end
