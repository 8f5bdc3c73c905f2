stillpulse tap chain, one pulse from a oneshot output stand-in

Vsupply vdd 0 {vdd}

* oneshot output inverter stand-in, its input pulled low for about the oneshot's pulse width
Vfire source 0 pulse({vdd} 0 0.5n 40p 40p {(pulse_ps - 40) * 1e-12} 10n)
Rfire source fire_n 50
XMPO pulse fire_n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNO pulse fire_n 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

Xdut pulse a b c d e vdd 0 taps

* shaper pre-driver stand-ins
XMQA drive_a a vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMRA drive_a a 0 0 sky130_fd_pr__nfet_01v8 W=0.55 L=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
XMQB drive_b b vdd vdd sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 nf=2 as=1.624 ad=0.812 ps=12.36 pd=6.18
XMRB drive_b b 0 0 sky130_fd_pr__nfet_01v8 W=2.2 L=0.15 nf=1 as=0.638 ad=0.638 ps=4.98 pd=4.98
XMQC drive_c c vdd vdd sky130_fd_pr__pfet_01v8 W=8.4 L=0.15 nf=2 as=2.436 ad=1.218 ps=17.96 pd=8.98
XMRC drive_c c 0 0 sky130_fd_pr__nfet_01v8 W=3.3 L=0.15 nf=1 as=0.957 ad=0.957 ps=7.18 pd=7.18
XMQD drive_d d vdd vdd sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 nf=2 as=1.624 ad=0.812 ps=12.36 pd=6.18
XMRD drive_d d 0 0 sky130_fd_pr__nfet_01v8 W=2.2 L=0.15 nf=1 as=0.638 ad=0.638 ps=4.98 pd=4.98
XMQE drive_e e vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XMRE drive_e e 0 0 sky130_fd_pr__nfet_01v8 W=0.55 L=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

.tran 1p 2.5n

.control
set num_threads=1
save v(vdd) v(pulse) v(a) v(b) v(c) v(d) v(e)
run
let half = 0.5 * v(vdd)[0]

* leading edges alternate: pulse rises, a falls, b rises and so on
let lead_a = -1
let lead_b = -1
let lead_c = -1
let lead_d = -1
let lead_e = -1
let trail_e = -1
let pulse_up = -1
let pulse_down = -1
meas tran pulse_up when v(pulse)=$&half rise=1 > /dev/null
meas tran pulse_down when v(pulse)=$&half fall=1 > /dev/null
meas tran lead_a when v(a)=$&half fall=1 > /dev/null
meas tran lead_b when v(b)=$&half rise=1 > /dev/null
meas tran lead_c when v(c)=$&half fall=1 > /dev/null
meas tran lead_d when v(d)=$&half rise=1 > /dev/null
meas tran lead_e when v(e)=$&half fall=1 > /dev/null
meas tran trail_e when v(e)=$&half rise=1 > /dev/null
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
