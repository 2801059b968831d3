Spire-Mix trim DAC transfer over every code, RF port terminated, switch state p0 held
.include $ROOT/spice/spire_mix.sp
.include $ROOT/benches/fixture.inc

* RF PORT
rrf rf_in 0 50

* TRIM PINS
* stepped by the control block, the half cell settled as after a search
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vsettle settle 0 {vdd}

* LATCH HELD IN RESET
vclk trim_clk 0 {vdd}

.control
set num_threads=1
* The LO sources sit at their t=0 levels, so each code is a static operating
* point. Each op opens a new plot, so values are carried as variables.
op
let supply = v(vdd)
set supply = "$&supply"
set outputs = ( )
set code = 0
while $code < 64
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level3 = (floor($code/8) - 2*floor($code/16))*$supply
  let level4 = (floor($code/16) - 2*floor($code/32))*$supply
  let level5 = floor($code/32)*$supply
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  alter vc5 dc = $&level5
  op
  let output = v(if_p) - v(if_n)
  set outputs = ( $outputs "$&output" )
  let msb = abs(@n.xdut.xdac.xu5_0.nsg13_lv_pmos[vds]) - abs(@n.xdut.xdac.xu5_0.nsg13_lv_pmos[vdss])
  let msb_mv = msb*1000
  if $code = 0
    set margin_low = "$&msb_mv"
  end
  let next = $code + 1
  set code = "$&next"
end

* LSB from the end points, DNL of every step in LSB
let lsb = ($outputs[64] - $outputs[1])/63
let worst = 0
set step = 2
while $step < 65
  let below = $step - 1
  set below = "$&below"
  let dnl = abs(($outputs[$step] - $outputs[$below])/lsb - 1)
  if dnl > worst
    let worst = dnl
  end
  let next = $step + 1
  set step = "$&next"
end
let lsb_mv = lsb*1000
let range_mv = lsb*63000
let half_range_mv = lsb*31500
echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"
echo "half_range_mv = $&half_range_mv"
echo "dnl_max_lsb = $&worst"

* Vds - Vdsat of a bit-5 cell at code 0, where it feeds if_n, and at code 63, where it feeds if_p
echo "margin_dac_code0_mv = $margin_low"
echo "margin_dac_code63_mv = $&msb_mv"
.endc
.end
