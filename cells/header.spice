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
XMC1 vss vddv vss vss sky130_fd_pr__nfet_01v8 W=600 L=4 nf=60 as=89.9 ad=87 ps=637.98 pd=617.4 $ about 19 pf, supplies the pulse peaks

Cwire_sleep_n sleep_n vss 0.5f
Cwire_gate gate vss 5f
.ends
