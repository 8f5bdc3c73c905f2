* ladder
.subckt ladder src d0 d1 d2 d3 vdd vss

* unit of about 390 ohm, kept short because its poly capacitance shares charge with stage
* when its group is bypassed

* group 8
XR3_0 src unit3_1 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean
XR3_1 unit3_1 unit3_2 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean
XR3_2 unit3_2 unit3_3 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean
XR3_3 unit3_3 unit3_4 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean
XR3_4 unit3_4 unit3_5 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean
XR3_5 unit3_5 unit3_6 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean
XR3_6 unit3_6 unit3_7 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean
XR3_7 unit3_7 tap3 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean

* group 4
XR2_0 tap3 unit2_1 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean
XR2_1 unit2_1 unit2_2 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean
XR2_2 unit2_2 unit2_3 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean
XR2_3 unit2_3 tap2 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean

* group 2
XR1_0 tap2 unit1_1 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean
XR1_1 unit1_1 tap1 vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean

* group 1
XR0_0 tap1 vss vss sky130_fd_pr__res_high_po W=1.41 L=0.51 $ one unit, shortest length the generator draws clean

* bypass switches
* Widths fall toward src. A wider switch there has more channel charge on src while it conducts,
* which lengthens every step that opens it, and a narrower one has more on-resistance when its
* source is lifted, which shortens that step. The widths balance the two at ss_cold and ff_hot.
XMS3 src bypass3 tap3 vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 $ drain on src in the middle, lifted by seven units at code 7
XMS2 tap3 bypass2 tap2 vss sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96 $ lifted by three units at code 3
XMS1 tap2 bypass1 tap1 vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ lifted by one unit at code 1
XMS0 tap1 bypass0 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ never lifted, wide to keep its drop small

* bit inverters
XMP0 bypass0 d0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMN0 bypass0 d0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMP1 bypass1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMN1 bypass1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMP2 bypass2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMN2 bypass2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMP3 bypass3 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum
XMN3 bypass3 d3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, minimum

.ends ladder
