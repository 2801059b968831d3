Spire-Mix LO pulse hand-off at the switch threshold, RF port terminated
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF PORT
rrf rf_in 0 50

.include $ROOT/benches/held_code.inc

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
op
.include $ROOT/benches/margins.inc

* The two balun drains sit at different voltages, so the threshold of the db
* switch is read as well and the higher of the two is used.
let gate_threshold_b = v(xdut.db) + @n.xsense_b.nsg13_lv_nmos[vth]
echo "switch_gate_threshold_b_v = $&gate_threshold_b"
if gate_threshold_b gt gate_threshold
  set gate_th = "$&gate_threshold_b"
end

* LO CASES
* Each hand-off is set by one LO edge: p90 rises with lo_90 and p0 ends one
* inverter after the same edge, and so on round the four phases. Skew between
* a phase and its complement and quadrature error move only the pulse widths,
* and the cases check that the overlap stays. lo_270 and lo_180 are skewed 5 ps
* late and 5 ps early against their complements (lo_90 and lo_0), and the
* quadrature case moves lo_90 and lo_270 4.63 ps early (2 degrees). The row
* takes the worst case.
* Results are kept in variables because every transient is a plot of its own.
* A 5 ps step limit, where the other benches use 20 ps, keeps the overlap
* within 0.5 ps of what a 1 ps limit gives.
save v(xdut.p0) v(xdut.p90) v(xdut.p180) v(xdut.p270)
set worst = 1e3
set any_misplaced = 0
foreach case 0 1 2 3
  set name = nominal
  set q_delay = 0
  set skew_180 = 0
  set skew_270 = 0
  if $case eq 1
    set name = skew_late
    set skew_180 = 5e-12
    set skew_270 = 5e-12
  end
  if $case eq 2
    set name = skew_early
    set skew_180 = -5e-12
    set skew_270 = -5e-12
  end
  if $case eq 3
    set name = quadrature
    set q_delay = -4.6296e-12
  end
  alterparam lo_q_delay = $q_delay
  alterparam lo_180_skew = $skew_180
  alterparam lo_270_skew = $skew_270
  reset
  tran 2p 11n 0 5p
  let worst = $worst

  * EDGES OF THE TWELFTH LO CYCLE
  * p0 is high from 7/8 to 9/8 of a cycle and each later phase a quarter after
  * it, so the twelfth falling edge of one pulse and the twelfth rising edge of
  * the next are one hand-off, near 11 + n/8 cycles for n = 1, 3, 5, 7.
  meas tran fall_p0_th when v(xdut.p0)=$gate_th fall=12
  meas tran fall_p90_th when v(xdut.p90)=$gate_th fall=12
  meas tran fall_p180_th when v(xdut.p180)=$gate_th fall=12
  meas tran fall_p270_th when v(xdut.p270)=$gate_th fall=12
  meas tran rise_p0_th when v(xdut.p0)=$gate_th rise=12
  meas tran rise_p90_th when v(xdut.p90)=$gate_th rise=12
  meas tran rise_p180_th when v(xdut.p180)=$gate_th rise=12
  meas tran rise_p270_th when v(xdut.p270)=$gate_th rise=12
  meas tran fall_p0_mid when v(xdut.p0)=$vmid fall=12
  meas tran fall_p90_mid when v(xdut.p90)=$vmid fall=12
  meas tran fall_p180_mid when v(xdut.p180)=$vmid fall=12
  meas tran fall_p270_mid when v(xdut.p270)=$vmid fall=12
  meas tran rise_p0_mid when v(xdut.p0)=$vmid rise=12
  meas tran rise_p90_mid when v(xdut.p90)=$vmid rise=12
  meas tran rise_p180_mid when v(xdut.p180)=$vmid rise=12
  meas tran rise_p270_mid when v(xdut.p270)=$vmid rise=12

  * OVERLAP AND GAP, HAND-OFFS P0-P90, P90-P180, P180-P270, P270-P0
  let fall_th = vector(4)*0
  let rise_th = vector(4)*0
  let fall_mid = vector(4)*0
  let rise_mid = vector(4)*0
  let fall_th[0] = fall_p0_th
  let fall_th[1] = fall_p90_th
  let fall_th[2] = fall_p180_th
  let fall_th[3] = fall_p270_th
  let rise_th[0] = rise_p90_th
  let rise_th[1] = rise_p180_th
  let rise_th[2] = rise_p270_th
  let rise_th[3] = rise_p0_th
  let fall_mid[0] = fall_p0_mid
  let fall_mid[1] = fall_p90_mid
  let fall_mid[2] = fall_p180_mid
  let fall_mid[3] = fall_p270_mid
  let rise_mid[0] = rise_p90_mid
  let rise_mid[1] = rise_p180_mid
  let rise_mid[2] = rise_p270_mid
  let rise_mid[3] = rise_p0_mid

  * A meas that finds no edge leaves its element at zero, and a miscounted edge
  * lands a whole cycle away, so no figure is printed unless every edge lies
  * within half a cycle of its own hand-off. The latest edge seen, a mid-swing
  * fall at tt and 1.08 V under mismatch, came 194 ps after it.
  let tlo = 1/1.2e9
  let edge_nominal = 11*tlo + vector(4)*tlo/4 + tlo/8
  let edge_limit = tlo/2
  let misplaced = (maximum(abs(fall_th - edge_nominal)) gt edge_limit)
  let misplaced = misplaced + (maximum(abs(rise_th - edge_nominal)) gt edge_limit)
  let misplaced = misplaced + (maximum(abs(fall_mid - edge_nominal)) gt edge_limit)
  let misplaced = misplaced + (maximum(abs(rise_mid - edge_nominal)) gt edge_limit)
  if misplaced eq 0
    let overlap_ps = (fall_th - rise_th)*1e12
    let gap_mid_ps = (rise_mid - fall_mid)*1e12
    let overlap_min = minimum(overlap_ps)
    let overlap_max = maximum(overlap_ps)
    let gap_mid_min = minimum(gap_mid_ps)
    let gap_mid_max = maximum(gap_mid_ps)
    echo "pulse_overlap_ps_$name = $&overlap_min"
    echo "pulse_overlap_max_ps_$name = $&overlap_max"
    echo "pulse_gap_mid_min_ps_$name = $&gap_mid_min"
    echo "pulse_gap_mid_max_ps_$name = $&gap_mid_max"
    if overlap_min lt worst
      let worst = overlap_min
    end
    set worst = "$&worst"
  else
    set any_misplaced = 1
    echo "lo_pulse: a pulse edge is missing or misplaced in case $name"
  end
end

if $any_misplaced eq 0
  echo "pulse_overlap_ps = $worst"
end
.endc
.end
