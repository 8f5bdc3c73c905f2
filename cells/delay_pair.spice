* delay_pair
.subckt delay_pair in out src vdd vss

* degenerated first stage
XMN1 stage in src vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ small overdrive, so src sits a threshold under the input and the current follows the threshold as the output stage's switching point does
XMP1 stage in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores stage on the falling trigger, not timed

* stage load
* The stage's charge is mostly gate: the output nfet's and this one, whose values move against the
* transistor corners and so narrow the full-scale spread, where a mim load spread it 2.5 to 1.
XMC vss stage vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ about 17 ff of gate, centres the full scale on the drawn channel

* output stage
* The stage falls from vdd to the switching point through the ladder at about (vdd - vth)/R,
* so a switching point near the nfet threshold makes that swing track the current and the delay
* follow R and the stage load alone. A strong nfet against a weak pfet puts it there.
XMN2 out stage vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=3 ad=6.187 as=6.187 pd=43.83 ps=43.83 $ sixteen times the pfet, switching point near the threshold
XMP2 out stage vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ weak, only lifts the oneshot's input once stage is below the switching point

.ends delay_pair
