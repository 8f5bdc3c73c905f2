* ladder
.subckt ladder src d0 d1 d2 d3 vdd vss

* group 8
XR3_0 src unit3_1 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads
XR3_1 unit3_1 unit3_2 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads
XR3_2 unit3_2 unit3_3 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads
XR3_3 unit3_3 unit3_4 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads
XR3_4 unit3_4 unit3_5 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads
XR3_5 unit3_5 unit3_6 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads
XR3_6 unit3_6 unit3_7 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads
XR3_7 unit3_7 tap3 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads

* group 4
XR2_0 tap3 unit2_1 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads
XR2_1 unit2_1 unit2_2 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads
XR2_2 unit2_2 unit2_3 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads
XR2_3 unit2_3 tap2 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads

* group 2
XR1_0 tap2 unit1_1 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads
XR1_1 unit1_1 tap1 vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads

* group 1
XR0_0 tap1 vss vss sky130_fd_pr__res_high_po W=2.85 L=0.51 $ shortest drawable length, so the stage load stays large against the drawn heads

* bypass switches
* Widths double toward vss, so each switch adds the same fraction of its own group and the
* ladder stays linear in the code while the switches sit near ground.
XMS3 src bypass3 tap3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drain on src in the middle, smallest so its channel charge stays off src
XMS2 tap3 bypass2 tap2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ twice bit 3 for half its on-resistance
XMS1 tap2 bypass1 tap1 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ twice bit 2
XMS0 tap1 bypass0 vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ twice bit 1, never lifted

* group bridges
* The poly of a bypassed group sits at src and takes charge from stage on every edge at the
* codes below it, which lengthens the step that inserts the group. A bridge across each group
* takes a like charge while the group is inserted and none while it is shorted. The areas were
* set on the extracted ladder, where the drawn contact heads and tracks add to the poly, and
* being capacitors they follow the capacitor corner together with the poly.
XCB3 src tap3 sky130_fd_pr__cap_mim_m3_1 W=4.25 L=4.25 $ about 39 ff, group 8
XCB2 tap3 tap2 sky130_fd_pr__cap_mim_m3_1 W=3.3 L=3.3 $ about 22 ff
XCB1 tap2 tap1 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 $ about 9 ff
XCB0 tap1 vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 $ about 4 ff

* bit inverters
XMP0 bypass0 d0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch gate at vdd against its channel kick
XMN0 bypass0 d0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMP1 bypass1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch gate at vdd against its channel kick
XMN1 bypass1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMP2 bypass2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch gate at vdd against its channel kick
XMN2 bypass2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMP3 bypass3 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch gate at vdd against its channel kick
XMN3 bypass3 d3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum

.ends ladder
