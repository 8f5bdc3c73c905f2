stillpulse programmable delay, one trigger a code, into the drawn oneshot

Vsupply vdd 0 {vdd}

* trigger through 50 ohm
Vtrigger source 0 pulse(0 {vdd} 5n 100p 100p 2.4n 10n)
Rsource source trig 50

* code steps at each 10 ns, half a period from the trigger edges
Vd0 d0 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vd1 d1 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
Vd2 d2 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
Vd3 d3 0 pulse(0 {vdd} 80n 100p 100p 79.9n 160n)

Xsquarer trig squared vdd 0 squarer
Xpair squared delayed src vdd 0 delay_pair
Xladder src d0 d1 d2 d3 vdd 0 ladder

* loaded by the drawn oneshot, armed
Varm arm 0 {vdd}
Xoneshot delayed arm pulse vdd 0 oneshot

* the step follows the signal, a few picoseconds through each edge and long between them
.options chgtol=1e-16 trtol=1
.tran 1p 160n 0 200p

.control
set num_threads=1
save v(vdd) v(trig) v(delayed)
run
let half = 0.5 * v(vdd)[0]
let delay = vector(16)

* one rising edge a code
let code = 0
while code < 16
  let edge = code + 1
  let delay_code = -1
  meas tran delay_code trig v(trig) val=$&half rise=$&edge targ v(delayed) val=$&half rise=$&edge > /dev/null
  if delay_code <= 0
    echo "error: no delayed edge at code $&code"
    quit 1
  end
  let delay[code] = delay_code * 1e12
  let value = delay[code]
  set name = "$&code"
  echo "delay_{$name}_ps = $&value"
  let code = code + 1
end
.endc
.end
