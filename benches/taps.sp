stillpulse tap chain, driven by the drawn oneshot and loaded by the drawn shaper

Vsupply vdd 0 {vdd}

* two triggers through 50 ohm, the second one is measured
Vtrigger trig_source 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Rtrigger trig_source trig 50

.include delay_path.sp

Xoneshot delayed arm pulse vdd 0 oneshot
Xdut pulse a b c d e vdd 0 taps
Xshaper a b c d e arm out vdd vdd 0 shaper

* antenna port
Rport out 0 50
Cpad out 0 0.3p

.tran 1p 9.5n

.control
set num_threads=1
save v(vdd) v(pulse) v(a) v(b) v(c) v(d) v(e)
run
let half = 0.5 * v(vdd)[0]
let start = 5e-9

* leading edges alternate: pulse rises, a falls, b rises and so on
let lead_a = -1
let lead_b = -1
let lead_c = -1
let lead_d = -1
let lead_e = -1
let trail_e = -1
let pulse_up = -1
let pulse_down = -1
meas tran pulse_up when v(pulse)=$&half rise=1 from=$&start > /dev/null
meas tran pulse_down when v(pulse)=$&half fall=1 from=$&start > /dev/null
meas tran lead_a when v(a)=$&half fall=1 from=$&start > /dev/null
meas tran lead_b when v(b)=$&half rise=1 from=$&start > /dev/null
meas tran lead_c when v(c)=$&half fall=1 from=$&start > /dev/null
meas tran lead_d when v(d)=$&half rise=1 from=$&start > /dev/null
meas tran lead_e when v(e)=$&half fall=1 from=$&start > /dev/null
meas tran trail_e when v(e)=$&half rise=1 from=$&start > /dev/null
if pulse_up le 0 or pulse_down le pulse_up
  echo "error: no pulse at the tap chain input"
  quit 1
end
if lead_a le 0 or lead_b le lead_a or lead_c le lead_b or lead_d le lead_c or lead_e le lead_d
  echo "error: the pulse did not pass every tap"
  quit 1
end
if trail_e le lead_e
  echo "error: no trailing edge at tap e"
  quit 1
end

let spacing = vector(4)
let spacing[0] = (lead_b - lead_a) * 1e12
let spacing[1] = (lead_c - lead_b) * 1e12
let spacing[2] = (lead_d - lead_c) * 1e12
let spacing[3] = (lead_e - lead_d) * 1e12
let mean_spacing = mean(spacing)
let spread = (vecmax(spacing) - vecmin(spacing)) / mean_spacing * 100
let input_width = (pulse_down - pulse_up) * 1e12
let width_e = (trail_e - lead_e) * 1e12
let spacing_ab = spacing[0]
let spacing_bc = spacing[1]
let spacing_cd = spacing[2]
let spacing_de = spacing[3]
echo "spacing_ab_ps = $&spacing_ab"
echo "spacing_bc_ps = $&spacing_bc"
echo "spacing_cd_ps = $&spacing_cd"
echo "spacing_de_ps = $&spacing_de"
echo "tap_spacing_ps = $&mean_spacing"
echo "spacing_spread_pct = $&spread"
echo "input_width_ps = $&input_width"
echo "width_e_ps = $&width_e"
.endc
.end
