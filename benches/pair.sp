stillpulse delay pair between fixed ladders at code 0 and code 15

Vsupply vdd 0 {vdd}

* trigger through 50 ohm into each path
Vtrigger source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 10n)
Rshort source trig_short 50
Rlong source trig_long 50

* squarer stand-in: two inverters at the squarer's sizes
.subckt standin in out vdd vss
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends standin

* oneshot input: its precharge pfet and its nand input
.subckt oneshot_input in vdd vss
XMP vdd in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN vss in vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends oneshot_input

* the ladder at code 0 (440 ohm) and at code 15 (3020 ohm), typical corner
XRshort src_short 0 0 sky130_fd_pr__res_high_po W=1.41 L=0.73
XRlong src_long 0 0 sky130_fd_pr__res_high_po W=1.41 L=12.2

Xsquare_short trig_short squared_short vdd 0 standin
Xsquare_long trig_long squared_long vdd 0 standin
Xshort squared_short out_short src_short vdd 0 delay_pair
Xlong squared_long out_long src_long vdd 0 delay_pair
Xload_short out_short vdd 0 oneshot_input
Xload_long out_long vdd 0 oneshot_input

.tran 1p 6n

.control
set num_threads=1
save v(vdd) v(trig_short) v(trig_long) v(out_short) v(out_long)
run
let half = 0.5 * v(vdd)[0]
meas tran short trig v(trig_short) val=$&half rise=1 targ v(out_short) val=$&half rise=1
meas tran long trig v(trig_long) val=$&half rise=1 targ v(out_long) val=$&half rise=1
let short_ps = short * 1e12
let long_ps = long * 1e12
let fullscale = long_ps - short_ps
echo "delay_short_ps = $&short_ps"
echo "delay_long_ps = $&long_ps"
echo "fullscale_ps = $&fullscale"
.endc
.end
