stillpulse ladder resistance and first moment by code, src held at 0.15 V

Vsupply vdd 0 {vdd}

* a low src level, where the switches conduct as they do while the stage falls
Vsrc src 0 dc 0.15 ac 1

* code bits
Vd0 d0 0 {bit0*vdd}
Vd1 d1 0 {bit1*vdd}
Vd2 d2 0 {bit2*vdd}
Vd3 d3 0 {bit3*vdd}
.param bit0=0 bit1=0 bit2=0 bit3=0

Xladder src d0 d1 d2 d3 vdd 0 ladder

.control
set num_threads=1

* Z(s) = R - s M + ..., so at a frequency well below the ladder's own corner its real part is the
* resistance and its imaginary part over -omega the first moment M
let frequency = 100e6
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
  let resistance = -1
  let moment = -1
  ac lin 1 $&frequency $&frequency
  let z = -1 / i(Vsrc)
  let resistance = real(z)
  let moment = -imag(z) / (2 * pi * frequency) * 1e12
  if resistance <= 0 | moment <= 0
    echo "error: no resistance or moment at code $&code"
    quit 1
  end
  set name = "$&code"
  echo "r_{$name}_ohm = $&resistance"
  echo "moment_{$name}_ohm_ps = $&moment"
  let code = code + 1
end
.endc
.end
