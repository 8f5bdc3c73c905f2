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
* About 19 pF in twenty equal instances of three fingers, six beside the switch and seven
* in each of the two rows under them, so that the 10 um fingers fold into three rows of a
* strip 102 um long.
XMC1 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC2 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC3 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC4 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC5 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC6 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC7 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC8 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC9 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC10 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC11 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC12 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC13 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC14 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC15 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC16 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC17 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC18 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC19 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
XMC20 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=30 L=4 nf=3 as=5.8 ad=5.8 ps=41.16 pd=41.16 $ one twentieth of the decoupling, 0.96 pF
.ends
