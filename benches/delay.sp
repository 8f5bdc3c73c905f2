stillpulse programmable delay, one trigger a code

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
Csquared squared 0 1f
Csrc src 0 0.3f
Cdelayed delayed 0 1f

* oneshot input stand-in
XMNL load delayed 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL load delayed vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cload load 0 1f

.tran 1p 160n

.control
set num_threads=1
save v(vdd) v(trig) v(delayed)
run
let half = 0.5 * v(vdd)[0]

meas tran delay0 trig v(trig) val=$&half rise=1 targ v(delayed) val=$&half rise=1 > /dev/null
let delay0_ps = delay0 * 1e12
echo "delay_0_ps = $&delay0_ps"
meas tran delay1 trig v(trig) val=$&half rise=2 targ v(delayed) val=$&half rise=2 > /dev/null
let delay1_ps = delay1 * 1e12
echo "delay_1_ps = $&delay1_ps"
meas tran delay2 trig v(trig) val=$&half rise=3 targ v(delayed) val=$&half rise=3 > /dev/null
let delay2_ps = delay2 * 1e12
echo "delay_2_ps = $&delay2_ps"
meas tran delay3 trig v(trig) val=$&half rise=4 targ v(delayed) val=$&half rise=4 > /dev/null
let delay3_ps = delay3 * 1e12
echo "delay_3_ps = $&delay3_ps"
meas tran delay4 trig v(trig) val=$&half rise=5 targ v(delayed) val=$&half rise=5 > /dev/null
let delay4_ps = delay4 * 1e12
echo "delay_4_ps = $&delay4_ps"
meas tran delay5 trig v(trig) val=$&half rise=6 targ v(delayed) val=$&half rise=6 > /dev/null
let delay5_ps = delay5 * 1e12
echo "delay_5_ps = $&delay5_ps"
meas tran delay6 trig v(trig) val=$&half rise=7 targ v(delayed) val=$&half rise=7 > /dev/null
let delay6_ps = delay6 * 1e12
echo "delay_6_ps = $&delay6_ps"
meas tran delay7 trig v(trig) val=$&half rise=8 targ v(delayed) val=$&half rise=8 > /dev/null
let delay7_ps = delay7 * 1e12
echo "delay_7_ps = $&delay7_ps"
meas tran delay8 trig v(trig) val=$&half rise=9 targ v(delayed) val=$&half rise=9 > /dev/null
let delay8_ps = delay8 * 1e12
echo "delay_8_ps = $&delay8_ps"
meas tran delay9 trig v(trig) val=$&half rise=10 targ v(delayed) val=$&half rise=10 > /dev/null
let delay9_ps = delay9 * 1e12
echo "delay_9_ps = $&delay9_ps"
meas tran delay10 trig v(trig) val=$&half rise=11 targ v(delayed) val=$&half rise=11 > /dev/null
let delay10_ps = delay10 * 1e12
echo "delay_10_ps = $&delay10_ps"
meas tran delay11 trig v(trig) val=$&half rise=12 targ v(delayed) val=$&half rise=12 > /dev/null
let delay11_ps = delay11 * 1e12
echo "delay_11_ps = $&delay11_ps"
meas tran delay12 trig v(trig) val=$&half rise=13 targ v(delayed) val=$&half rise=13 > /dev/null
let delay12_ps = delay12 * 1e12
echo "delay_12_ps = $&delay12_ps"
meas tran delay13 trig v(trig) val=$&half rise=14 targ v(delayed) val=$&half rise=14 > /dev/null
let delay13_ps = delay13 * 1e12
echo "delay_13_ps = $&delay13_ps"
meas tran delay14 trig v(trig) val=$&half rise=15 targ v(delayed) val=$&half rise=15 > /dev/null
let delay14_ps = delay14 * 1e12
echo "delay_14_ps = $&delay14_ps"
meas tran delay15 trig v(trig) val=$&half rise=16 targ v(delayed) val=$&half rise=16 > /dev/null
let delay15_ps = delay15 * 1e12
echo "delay_15_ps = $&delay15_ps"
.endc
.end
