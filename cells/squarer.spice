* squarer
.subckt squarer in out vdd vss

XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for a mid-supply threshold
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 ff on the trigger, wider gains little on a 100 ps edge
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the delay pair input
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling edge not delayed, matched to the pfet

.ends squarer
