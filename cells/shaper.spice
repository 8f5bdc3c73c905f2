.subckt shaper a b c d e arm out vdd vdd_ungated vss

* Each lobe is the charge of its unit capacitors, passed to the port on one tap edge
* and taken back on the next, so the pulse carries no net area whatever the p/n ratio.
* Weights 1, 4, 6, 4, 1 on alternating taps give spikes of 1, 5, 10, 10, 5 and 1.

* pre-drivers
* The pre-driver is a scaled copy of its lobe driver at the same fanout, so the two
* stages skew the lobe width by equal and opposite amounts at any p/n ratio.
XMQA drive_a a vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ lobe driver scaled by 0.55, so both stages have one fanout
XMRA drive_a a vss vss sky130_fd_pr__nfet_01v8 W=0.55 L=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ lobe driver scaled by 0.55
XMQB drive_b b vdd vdd sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 nf=2 as=1.624 ad=0.812 ps=12.36 pd=6.18 $ four units of the a pre-driver
XMRB drive_b b vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.15 nf=1 as=0.638 ad=0.638 ps=4.98 pd=4.98 $ four units of the a pre-driver
XMQC drive_c c vdd vdd sky130_fd_pr__pfet_01v8 W=8.4 L=0.15 nf=2 as=2.436 ad=1.218 ps=17.96 pd=8.98 $ six units of the a pre-driver
XMRC drive_c c vss vss sky130_fd_pr__nfet_01v8 W=3.3 L=0.15 nf=1 as=0.957 ad=0.957 ps=7.18 pd=7.18 $ six units of the a pre-driver
XMQD drive_d d vdd vdd sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 nf=2 as=1.624 ad=0.812 ps=12.36 pd=6.18 $ four units of the a pre-driver
XMRD drive_d d vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.15 nf=1 as=0.638 ad=0.638 ps=4.98 pd=4.98 $ four units of the a pre-driver
XMQE drive_e e vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 nf=1 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ one unit, as lobe a
XMRE drive_e e vss vss sky130_fd_pr__nfet_01v8 W=0.55 L=0.15 nf=1 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ one unit, as lobe a

* lobe drivers
XMPA lobe_a drive_a vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 2.5 times the nmos for equal edges into one unit capacitor
XMNA lobe_a drive_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ edges near 40 ps into one unit capacitor and the port
XMPB lobe_b drive_b vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=3 as=1.933 ad=1.933 ps=14.49 pd=14.49 $ four units
XMNB lobe_b drive_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units
XMPC lobe_c drive_c vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=4 as=3.262 ad=2.175 ps=24.24 pd=16.16 $ six units
XMNC lobe_c drive_c vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ six units
XMPD lobe_d drive_d vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=3 as=1.933 ad=1.933 ps=14.49 pd=14.49 $ four units
XMND lobe_d drive_d vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units
XMPE lobe_e drive_e vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ one unit, as lobe a
XMNE lobe_e drive_e vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit, as lobe a

* lobe capacitors
XCA1 lobe_a out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor, the generator minimum of 2 um by 2 um
XCB1 lobe_b out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCB2 lobe_b out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCB3 lobe_b out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCB4 lobe_b out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCC1 lobe_c out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCC2 lobe_c out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCC3 lobe_c out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCC4 lobe_c out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCC5 lobe_c out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCC6 lobe_c out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCD1 lobe_d out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCD2 lobe_d out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCD3 lobe_d out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCD4 lobe_d out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor
XCE1 lobe_e out sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ unit capacitor

* drive holds
* While arm is low every drive node is held at its idle level, so that no lobe driver
* fights its keeper at any rail voltage and the tap chain resolving near 1.1 V moves no lobe.
* arm_n comes from the ungated supply because an inverter on the gated rail lags it by
* about 0.5 V below the pfet threshold, which let the drivers pull lobes a, c and e low.
XMIP arm_n arm vdd_ungated vdd_ungated sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum, static
XMIN arm_n arm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, arm rises 5 ns before a trigger
XMHA drive_a arm_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ one unit, beats the a pre-driver pfet with its tap at ground at every corner
XMHB drive_b arm vdd vdd sky130_fd_pr__pfet_01v8 W=8.4 L=0.15 nf=2 as=2.436 ad=1.218 ps=17.96 pd=8.98 $ four units of 2.1, beats the b pre-driver nfet with its tap at 0.7 of the rail, drain per unit as the nfet holds
XMHC drive_c arm_n vss vss sky130_fd_pr__nfet_01v8 W=5.04 L=0.15 nf=1 as=1.4616 ad=1.4616 ps=10.66 pd=10.66 $ six units, one finger keeps the drain per unit of a
XMHD drive_d arm vdd vdd sky130_fd_pr__pfet_01v8 W=8.4 L=0.15 nf=2 as=2.436 ad=1.218 ps=17.96 pd=8.98 $ four units, as b
XMHE drive_e arm_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ one unit, as a

* power-up keepers
* Below the pfet threshold no lobe driver can follow the rail, so the keepers carry the
* idle-high lobes up with it. Without them the lobes lag and catch up in one step of up to 13 mV.
XKA lobe_a vdd vss sky130_fd_pr__res_high_po W=0.35 L=42.6 $ about 40 kohm, a keeper time constant near 0.4 ns per unit capacitor
XKB lobe_b vss vss sky130_fd_pr__res_high_po W=0.35 L=9.5 $ about 10 kohm, four units, so every lobe loses the same few percent of swing
XKC lobe_c vdd vss sky130_fd_pr__res_high_po W=0.35 L=5.8 $ about 6.7 kohm, six units
XKD lobe_d vss vss sky130_fd_pr__res_high_po W=0.35 L=9.5 $ about 10 kohm, four units
XKE lobe_e vdd vss sky130_fd_pr__res_high_po W=0.35 L=42.6 $ about 40 kohm, one unit

* decoupling
* One nfet east of each of the first four lobe columns, in the room that the vss stack
* and the next input leave, three fingers beside a and two beside the wider b to d.
XMCA vss vdd vss vss sky130_fd_pr__nfet_01v8 W=11.97 L=0.9 nf=3 as=2.314 ad=2.314 ps=17.12 pd=17.12 $ fills the nmos row beside lobe column a, about 90 fF
XMCB vss vdd vss vss sky130_fd_pr__nfet_01v8 W=7.98 L=0.9 nf=2 as=2.314 ad=1.157 ps=17.12 pd=8.56 $ fills the nmos row beside lobe column b, about 60 fF
XMCC vss vdd vss vss sky130_fd_pr__nfet_01v8 W=7.98 L=0.9 nf=2 as=2.314 ad=1.157 ps=17.12 pd=8.56 $ fills the nmos row beside lobe column c, about 60 fF
XMCD vss vdd vss vss sky130_fd_pr__nfet_01v8 W=7.98 L=0.9 nf=2 as=2.314 ad=1.157 ps=17.12 pd=8.56 $ fills the nmos row beside lobe column d, about 60 fF

.ends
