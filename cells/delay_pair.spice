* delay_pair
.subckt delay_pair in out src vdd vss

* degenerated first stage
XMN1 stage in src vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58 $ source is the shared middle diffusion to keep src small
XMP1 stage in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores stage on the falling trigger, not timed

* stage load
* A gate load is used rather than a mim capacitor because its value moves against the transistor
* corners, which narrows the full-scale spread from about 2.5 to 1.7 between ss_cold and ff_hot.
XMC vss stage vss vss sky130_fd_pr__nfet_01v8 W=3.9 L=0.5 nf=4 ad=0.5655 as=0.8483 pd=5.06 ps=7.59 $ about 16 ff of gate, centres the full scale between ss_cold and ff_hot on the drawn channel

* output stage
* Both devices are wide because a slow out edge at the long codes meets the oneshot's threshold
* late, which widened the full-scale spread on the extraction from 1.9 to 2.1.
XMN2 out stage vss vss sky130_fd_pr__nfet_01v8 W=15 L=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ low switching point, and wide so that out switches sharply at every code
XMP2 out stage vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ a sharp rise keeps the oneshot threshold out of the step

.ends delay_pair
