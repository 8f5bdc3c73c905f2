stillpulse oneshot, armed and disarmed triggers

Vsupply vdd 0 {vdd}

* delay pair output stand-in, its output inverter driven through 50 ohm
* The source is low while in is high. Triggers at 1 and 3 ns come while disarmed, arm rises at
* 4 ns with in still high, triggers at 6, 8 and 14 ns are armed and the one at 11 ns is not.
Vtrigger source 0 pwl(0 {vdd}
+ 1n {vdd} 1.1n 0 2n 0 2.1n {vdd}
+ 3n {vdd} 3.1n 0 5n 0 5.1n {vdd}
+ 6n {vdd} 6.1n 0 7n 0 7.1n {vdd}
+ 8n {vdd} 8.1n 0 9n 0 9.1n {vdd}
+ 11n {vdd} 11.1n 0 12n 0 12.1n {vdd}
+ 14n {vdd} 14.1n 0 15n 0 15.1n {vdd})
Rtrigger source stage 50
XMN2 in stage 0 0 sky130_fd_pr__nfet_01v8 W=15 L=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMP2 in stage vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* arm through 50 ohm, high from 4 to 10 ns and from 13 ns
Varm arm_source 0 pwl(0 0 4n 0 4.1n {vdd} 10n {vdd} 10.1n 0 13n 0 13.1n {vdd})
Rarm arm_source arm 50

Xdut in arm pulse vdd 0 oneshot

* tap a stand-in
XMPA tap_a pulse vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNA tap_a pulse 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.tran 1p 16n

.control
set num_threads=1
save v(vdd) v(pulse)
run
let half = 0.5 * v(vdd)[0]

* rising crossings of pulse, each counted in the window of its trigger
let above = v(pulse) gt half
let points = length(above)
let rises = above[1,points-1] * (1 - above[0,points-2])
let moment = time[1,points-1]
let armed = 0 * moment
let errors = 0
foreach start 6n 8n 14n
  let window = (moment gt $start) * (moment lt $start + 1.5n)
  let armed = armed + window
  let count = mean(rises * window) * length(rises)
  if abs(count - 1) gt 0.5
    let errors = errors + 1
  end
end
let stray = mean(rises * (1 - armed)) * length(rises)
let errors = errors + stray
echo "firing_errors = $&errors"

* width of the last armed pulse
let width = -1
let pulse_up = -1
let pulse_down = -1
meas tran pulse_up when v(pulse)=$&half rise=1 from=14n > /dev/null
meas tran pulse_down when v(pulse)=$&half fall=1 from=14n > /dev/null
if pulse_up gt 0
  if pulse_down gt pulse_up
    let width = (pulse_down - pulse_up) * 1e12
  end
end
if width lt 0
  echo "error: no armed pulse after 14 ns"
  quit 1
end
echo "pulse_width_ps = $&width"
.endc
.end
