stillpulse squarer between a 50 ohm trigger and the delay pair's first stage

Vsupply vdd 0 {vdd}

* trigger through 50 ohm
Vtrigger source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
Rsource source trig 50

Xdut trig squared vdd 0 squarer

* delay pair's first stage with its stage load; the source sits on ground in place of the ladder
XMN1 stage squared 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
XMP1 stage squared vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC 0 stage 0 0 sky130_fd_pr__nfet_01v8 W=4.3 L=0.5 nf=4 ad=0.6235 as=0.9352 pd=5.46 ps=8.19

.tran 0.5p 3n

.control
set num_threads=1
save v(vdd) v(trig) v(squared)
run
let level = v(vdd)[0]
let half = 0.5 * level
let low = 0.1 * level
let high = 0.9 * level
let delay = -1
let rise = -1
meas tran delay trig v(trig) val=$&half rise=1 targ v(squared) val=$&half rise=1
meas tran rise trig v(squared) val=$&low rise=1 targ v(squared) val=$&high rise=1
if delay <= 0 | rise <= 0
  echo "error: no rising output edge"
  quit 1
end
let delay_ps = delay * 1e12
let rise_ps = rise * 1e12
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
.endc
.end
