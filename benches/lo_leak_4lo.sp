Spire-Mix LO leakage at 1.2, 2.4 and 4.8 GHz into the RF source termination, short run
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF PORT
* The source's EMF is zero, so only its 50 ohm remains as the termination.
rrf rf_in 0 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
save v(rf_in)
tran 2p 24n 4n

* LO HARMONICS AT THE PIN
* With no RF the circuit is periodic in the LO, so the in-phase and quadrature
* integrals over whole LO cycles give each harmonic's amplitude. The window is
* the last twelve cycles, 14 to 24 ns. Each harmonic has its own measure names, so a measure
* that fails leaves no figure behind. A 2 ps step keeps the integration error of the 4.8 GHz
* term under a microvolt, below the smallest harmonic read here.
let tlo = 1/1.2e9
let t_stop = 24e-9
let t_from = t_stop - 12*tlo
let span = t_stop - t_from
set t_from = "$&t_from"
set t_stop = "$&t_stop"
foreach order 1 2 4
  set figure = leak_lo_dbm
  if $order eq 2
    set figure = leak_2lo_dbm
  end
  if $order eq 4
    set figure = leak_4lo_dbm
  end
  unlet power_dbm
  let omega = 2*pi*1.2e9*$order
  let in_phase = v(rf_in)*cos(omega*time)
  let quadrature = v(rf_in)*sin(omega*time)
  meas tran in_phase_h$order integ in_phase from=$t_from to=$t_stop
  meas tran quadrature_h$order integ quadrature from=$t_from to=$t_stop
  let amplitude = 2*sqrt(in_phase_h$order^2 + quadrature_h$order^2)/span
  let power_dbm = 10*log10(amplitude^2/(2*50)/1e-3)
  echo "$figure = $&power_dbm"
end
.endc
.end
