* delay_pair
.subckt delay_pair in out src vdd vss

* degenerated first stage
XMN1 stage in src vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58 $ source is the shared middle diffusion to keep src small
XMP1 stage in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores stage on the falling trigger, not timed

* stage load
* A gate load is used rather than a mim capacitor because its value moves against the transistor
* corners, which narrows the full-scale spread from about 2.5 to 1.7 between ss_cold and ff_hot.
XMC vss stage vss vss sky130_fd_pr__nfet_01v8 W=8.2 L=0.5 nf=4 ad=1.189 as=1.784 pd=9.36 ps=14.04 $ about 34 ff of gate, sets the 13 ps step against the 254 ohm unit

* output stage
XMN2 out stage vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low switching point, so stage is read in its resistive decay
XMP2 out stage vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a strong rise keeps the oneshot load out of the step

.ends delay_pair
