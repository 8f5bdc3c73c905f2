stillpulse ladder resistance by code at the pair's src levels

Vsupply vdd 0 {vdd}
Vsrc src 0 {level}
.param level=0

* code bits
Vd0 d0 0 {bit0*vdd}
Vd1 d1 0 {bit1*vdd}
Vd2 d2 0 {bit2*vdd}
Vd3 d3 0 {bit3*vdd}
.param bit0=0 bit1=0 bit2=0 bit3=0

Xladder src d0 d1 d2 d3 vdd 0 ladder

.control
set num_threads=1

* src follows the code between the levels of the pair runs at codes 0 and 15
let code = 0
while code < 16
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  let held = level_0 + (level_15 - level_0) * code / 15
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam level = $&held
  reset
  op
  let current = -i(Vsrc)
  if current <= 0
    echo "error: no ladder current at code $&code"
    quit 1
  end
  let resistance = v(src) / current
  set name = "$&code"
  echo "r_{$name}_ohm = $&resistance"
  echo "src_{$name}_v = $&held"
  let code = code + 1
end
.endc
.end
