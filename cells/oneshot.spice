.subckt oneshot in arm pulse vdd vss

* arm inverse
XMPA arm_n arm vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum, static
XMNA arm_n arm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, static

* precharge and hold of vx
* precharge is cut while disarmed, so vx stays low if arm rises with in already high
XMPG pre arm_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series with the precharge so it never fights the hold device
XMPP vx in pre vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, a load on in
XMNH vx arm_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, only holds vx
XMND vx pulse vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ with the vx cap sets the width near one tap cell
XCVX vx vss sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75 $ about 15 fF

* pseudo-nmos nand
XMPL fire_n vss vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ weak load, on only while the stack conducts
XMN1 fire_n vx n1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ stack pulls fire_n well under the inverter threshold
XMN2 n1 arm n2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as the stack
XMN3 n2 in vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as the stack, a load on in

* output inverter
XMPO pulse fire_n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives tap a and the discharge device
XMNO pulse fire_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the pmos, the fall is not critical

.ends
