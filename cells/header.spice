* gated rail header
.subckt header vdd vddv sleep vss

* gate driver on the ungated rail
XMN1 sleep_n sleep vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
XMP1 sleep_n sleep vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ l=0.25 leaks far less than 0.15 at ff_hot
XMN2 gate sleep_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak pull-down, a 2 to 4 ns rail ramp
XMP2 gate sleep_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ turns the switch off within a few ns

* power switch
XMP3 vddv gate vdd vdd sky130_fd_pr__pfet_01v8 W=240 L=0.25 nf=24 as=37.7 ad=34.8 ps=267.54 pd=246.96 $ 22 ohm at tt and 28 at ss, l=0.25 for leakage

* decoupling on the gated rail
* About 19 pF in twelve equal instances of five fingers, six beside the switch and six
* under them, so that the 10 um fingers fold into two rows of a strip 155 um long.
XMC1 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
XMC2 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
XMC3 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
XMC4 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
XMC5 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
XMC6 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
XMC7 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
XMC8 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
XMC9 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
XMC10 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
XMC11 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
XMC12 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 as=8.7 ad=8.7 ps=61.74 pd=61.74 $ one twelfth of the decoupling, 1.6 pF
.ends
