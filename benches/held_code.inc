* HELD TRIM PINS
* mid-scale code 100000 with the half cell settled, as the override pins give it
vc5 c5 0 {vdd}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vsettle settle 0 {vdd}
