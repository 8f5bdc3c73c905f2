stillpulse ladder resistance by code

Vsupply vdd 0 {vdd}
* src sits near 0.54 V at tt while stage falls, which scales with the supply
Vsrc src 0 {level}
.param level={0.3*vdd}

* code bits
Vd0 d0 0 {bit0*vdd}
Vd1 d1 0 {bit1*vdd}
Vd2 d2 0 {bit2*vdd}
Vd3 d3 0 {bit3*vdd}
.param bit0=0 bit1=0 bit2=0 bit3=0

Xladder src d0 d1 d2 d3 vdd 0 ladder

.control
set num_threads=1
let resistance = vector(16)
let current = vector(16)
let tap1 = vector(16)
let tap2 = vector(16)
let tap3 = vector(16)

* one operating point a code
let code = 0
while code < 16
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  reset
  op
  let current[code] = -i(Vsrc)
  let resistance[code] = v(src) / current[code]
  let tap1[code] = v(xladder.tap1)
  let tap2[code] = v(xladder.tap2)
  let tap3[code] = v(xladder.tap3)
  let value = resistance[code]
  set name = "$&code"
  echo "r_{$name}_ohm = $&value"
  let code = code + 1
end

* Each switch is taken at its most lifted code. Its current is the ladder current less the
* share in its own group, whose resistance comes from a code that inserts that group alone.
let group3 = (resistance[8] * current[8] - tap3[8]) / current[8]
let group2 = (tap3[4] - tap2[4]) / current[4]
let group1 = (tap2[2] - tap1[2]) / current[2]
let group0 = tap1[1] / current[1]
let drop3 = resistance[7] * current[7] - tap3[7]
let ron3 = drop3 / (current[7] - drop3 / group3)
let drop2 = tap3[3] - tap2[3]
let ron2 = drop2 / (current[3] - drop2 / group2)
let drop1 = tap2[1] - tap1[1]
let ron1 = drop1 / (current[1] - drop1 / group1)
let ron0 = tap1[0] / (current[0] - tap1[0] / group0)
echo "ron_bit0_ohm = $&ron0"
echo "ron_bit1_ohm = $&ron1"
echo "ron_bit2_ohm = $&ron2"
echo "ron_bit3_ohm = $&ron3"
.endc
.end
