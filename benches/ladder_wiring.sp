stillpulse ladder resistance with and without its drawn wiring
* make resistance writes the include from magic's capacitance-only and resistance extractions
.include $ROOT/build/resistance/ladder/ladder_wiring.spice

Vsupply vdd 0 {vdd}
.param level={0.3*vdd}

* code bits
Vd0 d0 0 {bit0*vdd}
Vd1 d1 0 {bit1*vdd}
Vd2 d2 0 {bit2*vdd}
Vd3 d3 0 {bit3*vdd}
.param bit0=0 bit1=0 bit2=0 bit3=0

* the sign-off extraction beside the two netlists of extract_rc.tcl
Vsrc src 0 {level}
Xladder src d0 d1 d2 d3 vdd 0 ladder
Vsrc_c src_c 0 {level}
Xc src_c d0 d1 d2 d3 vdd 0 ladder_c
Vsrc_rc src_rc 0 {level}
Xrc src_rc d0 d1 d2 d3 vdd 0 ladder_rc

.control
set num_threads=1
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
  let signoff = -v(src) / i(Vsrc)
  let without = -v(src_c) / i(Vsrc_c)
  let wired = -v(src_rc) / i(Vsrc_rc)
  set name = "$&code"
  echo "r_{$name}_ohm = $&signoff"
  echo "r_c_{$name}_ohm = $&without"
  echo "r_rc_{$name}_ohm = $&wired"
  let code = code + 1
end
.endc
.end
