stillpulse shaper, driven by the drawn tap chain into the loaded port

Vsupply vdd 0 {vdd}

* one trigger every 4 ns from 1 ns, through 50 ohm
Vtrigger trig_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Rtrigger trig_source trig 50

.include delay_path.sp

Xoneshot delayed arm pulse vdd 0 oneshot
Xtaps pulse a b c d e vdd 0 taps
Xdut a b c d e arm out vdd vdd 0 shaper

* antenna port
Rport out 0 50
Cpad out 0 0.3p

.tran 1p 13n

.control
set num_threads=1
save v(vdd) v(out) v(a) v(b) v(c) v(d) v(e) v(xdut.lobe_a) v(xdut.lobe_b) v(xdut.lobe_c) v(xdut.lobe_d) v(xdut.lobe_e)
run
let half = 0.5 * v(vdd)[0]

* each pulse from its trigger to the next
let gross = abs(v(out))
let worst = 1e3
let net_worst = 0
let pulse = 0
while pulse < 3
  let start = 1e-9 + pulse * 4e-9
  let stop = start + 4e-9
  let lead_e = -1
  meas tran lead_e when v(e)=$&half fall=1 from=$&start to=$&stop > /dev/null
  if lead_e le 0
    echo "error: pulse $&pulse did not reach tap e"
    quit 1
  end
  let high = -1e3
  let low = 1e3
  let net = 1e3
  let total = -1
  meas tran high max v(out) from=$&start to=$&stop > /dev/null
  meas tran low min v(out) from=$&start to=$&stop > /dev/null
  meas tran net integ v(out) from=$&start to=$&stop > /dev/null
  meas tran total integ gross from=$&start to=$&stop > /dev/null
  if high < -1 or low > 1 or net > 1 or total <= 0
    echo "error: no pulse $&pulse at out"
    quit 1
  end
  let swing = (high - low) * 1e3
  let area = 100 * net / total
  echo "pulse $&pulse: $&swing mVpp, net area $&area %"
  if swing < worst
    let worst = swing
  end
  if abs(area) > abs(net_worst)
    let net_worst = area
  end
  let pulse = pulse + 1
end
echo "amplitude_mv = $&worst"
echo "net_area_pct = $&net_worst"

* delay from each tap's leading edge to its lobe's, last pulse
* A lobe node follows its tap through two inversions, so both lead with the same edge.
let start = 9e-9
let tap_a = -1
let tap_b = -1
let tap_c = -1
let tap_d = -1
let tap_e = -1
let lobe_a = -1
let lobe_b = -1
let lobe_c = -1
let lobe_d = -1
let lobe_e = -1
meas tran tap_a when v(a)=$&half fall=1 from=$&start > /dev/null
meas tran tap_b when v(b)=$&half rise=1 from=$&start > /dev/null
meas tran tap_c when v(c)=$&half fall=1 from=$&start > /dev/null
meas tran tap_d when v(d)=$&half rise=1 from=$&start > /dev/null
meas tran tap_e when v(e)=$&half fall=1 from=$&start > /dev/null
meas tran lobe_a when v(xdut.lobe_a)=$&half fall=1 from=$&start > /dev/null
meas tran lobe_b when v(xdut.lobe_b)=$&half rise=1 from=$&start > /dev/null
meas tran lobe_c when v(xdut.lobe_c)=$&half fall=1 from=$&start > /dev/null
meas tran lobe_d when v(xdut.lobe_d)=$&half rise=1 from=$&start > /dev/null
meas tran lobe_e when v(xdut.lobe_e)=$&half fall=1 from=$&start > /dev/null
if lobe_a le tap_a or lobe_b le tap_b or lobe_c le tap_c or lobe_d le tap_d or lobe_e le tap_e
  echo "error: a lobe node did not follow its tap"
  quit 1
end
let delay_a = (lobe_a - tap_a) * 1e12
let delay_b = (lobe_b - tap_b) * 1e12
let delay_c = (lobe_c - tap_c) * 1e12
let delay_d = (lobe_d - tap_d) * 1e12
let delay_e = (lobe_e - tap_e) * 1e12
echo "lobe_delay_a_ps = $&delay_a"
echo "lobe_delay_b_ps = $&delay_b"
echo "lobe_delay_c_ps = $&delay_c"
echo "lobe_delay_d_ps = $&delay_d"
echo "lobe_delay_e_ps = $&delay_e"
.endc
.end
