Spire-Mix start-up of the bias and signal path from a supply ramp
.include $ROOT/spice/spire_mix.sp

* SUPPLY AND REFERENCE RAMPS
* 0 to vdd in 100 ns, with iref rising with the supply
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vss vss 0 0
biref vdd iref i=50u*v(vdd)/{vdd}

* LO HELD IN THE P0 STATE
* lo_0 and lo_270 high, through 50 ohm as in the other benches
blo0 lo0_emf 0 v=v(vdd)
blo270 lo270_emf 0 v=v(vdd)
vlo90 lo90_emf 0 0
vlo180 lo180_emf 0 0
rlo0 lo0_emf lo_0 50
rlo90 lo90_emf lo_90 50
rlo180 lo180_emf lo_180 50
rlo270 lo270_emf lo_270 50

* PORTS
rrf rf_in 0 50
clp if_p 0 1p
cln if_n 0 1p
bc5 c5 0 v=v(vdd)
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
bsettle settle 0 v=v(vdd)
bclk trim_clk 0 v=v(vdd)

xdut vdd vss rf_in lo_0 lo_90 lo_180 lo_270 iref if_p if_n trim_clk comp
+ c5 c4 c3 c2 c1 c0 settle spire_mix

.options method=gear reltol=1e-3

.control
set num_threads=1
* The operating point at full supply is stored first. The transient then starts
* from the dead supply, and its state 600 ns after the ramp is compared with it.
* The CS gate feed (21 kohm into 2 pF, 42 ns) is the slowest node.
op
set levels = ( )
foreach node xdut.ncg xdut.nsink xdut.ncs xdut.pbleed xdut.pdac xdut.npre xdut.da xdut.db if_p if_n
  let level = v($node)
  set levels = ( $levels "$&level" )
end
save v(xdut.ncg) v(xdut.nsink) v(xdut.ncs) v(xdut.pbleed) v(xdut.pdac) v(xdut.npre) v(xdut.da) v(xdut.db) v(if_p) v(if_n)
tran 200p 700n
let worst = 0
let index = 0
foreach node xdut.ncg xdut.nsink xdut.ncs xdut.pbleed xdut.pdac xdut.npre xdut.da xdut.db if_p if_n
  let index = index + 1
  set position = "$&index"
  let final = v($node)[length(v($node)) - 1]
  let error = abs(final - $levels[$position])*1000
  if error > worst
    let worst = error
  end
end
echo "startup_error_mv = $&worst"
.endc
.end
