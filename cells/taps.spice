.subckt taps pulse a b c d e vdd vss

* tap a
* pmos are 3.5 times the nmos, because a narrower ratio shrinks the pulse in every cell
* and loses the last tap at the fast corners. Tap a alone is 2 to 1 on purpose. Its slow
* rise stretches the pulse at a by about 13 ps, which the three cells then take back.
* At 3.5 to 1 the pulse reaches tap e 40 ps narrower and the port loses a quarter of its swing.
XMPA a pulse vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ slow rise on purpose, sized for the first cell and the smallest pre-driver
XMNA a pulse vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pmos, the falling edge leads the pulse

* cell b
XMPB1 b1 a vdd vdd sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 nf=1 as=1.073 ad=1.073 ps=7.98 pd=7.98 $ strong input stage keeps the pulse edges fast
XMNB1 b1 a vss vss sky130_fd_pr__nfet_01v8 W=1.05 L=0.15 nf=1 as=0.304 ad=0.304 ps=2.68 pd=2.68 $ 1/3.5 of the pmos
XMPB2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 nf=2 as=1.624 ad=0.812 ps=12.36 pd=6.18 $ scaled between the input and final stages
XMNB2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ 1/3.5 of the pmos
XMPB3 b b2 vdd vdd sky130_fd_pr__pfet_01v8 W=8.9 L=0.15 nf=3 as=1.721 ad=1.721 ps=13.03 pd=13.03 $ drives cell c and the b pre-driver, weaker loses taps c and e at fs 1.98 V 70 C
XMNB3 b b2 vss vss sky130_fd_pr__nfet_01v8 W=2.55 L=0.15 nf=1 as=0.7395 ad=0.7395 ps=5.68 pd=5.68 $ 1/3.5 of the pmos

* cell c
XMPC1 c1 b vdd vdd sky130_fd_pr__pfet_01v8 W=8.05 L=0.15 nf=3 as=1.556 ad=1.556 ps=11.893 pd=11.893 $ strong input stage keeps the pulse edges fast
XMNC1 c1 b vss vss sky130_fd_pr__nfet_01v8 W=2.3 L=0.15 nf=1 as=0.667 ad=0.667 ps=5.18 pd=5.18 $ 1/3.5 of the pmos
XMPC2 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=8.9 L=0.15 nf=3 as=1.721 ad=1.721 ps=13.027 pd=13.027 $ scaled between the input and final stages
XMNC2 c2 c1 vss vss sky130_fd_pr__nfet_01v8 W=2.55 L=0.15 nf=1 as=0.739 ad=0.739 ps=5.68 pd=5.68 $ 1/3.5 of the pmos
XMPC3 c c2 vdd vdd sky130_fd_pr__pfet_01v8 W=10.65 L=0.15 nf=3 as=2.059 ad=2.059 ps=15.36 pd=15.36 $ drives cell d and the c pre-driver
XMNC3 c c2 vss vss sky130_fd_pr__nfet_01v8 W=3.05 L=0.15 nf=1 as=0.884 ad=0.884 ps=6.68 pd=6.68 $ 1/3.5 of the pmos

* cell d
XMPD1 d1 c vdd vdd sky130_fd_pr__pfet_01v8 W=4.55 L=0.15 nf=2 as=1.319 ad=0.66 ps=10.26 pd=5.13 $ strong input stage keeps the pulse edges fast
XMND1 d1 c vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ 1/3.5 of the pmos
XMPD2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 nf=2 as=1.624 ad=0.812 ps=12.36 pd=6.18 $ scaled between the input and final stages
XMND2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ 1/3.5 of the pmos
XMPD3 d d2 vdd vdd sky130_fd_pr__pfet_01v8 W=8.9 L=0.15 nf=3 as=1.721 ad=1.721 ps=13.03 pd=13.03 $ drives cell e and the d pre-driver, weaker loses tap e at fs 1.98 V 70 C
XMND3 d d2 vss vss sky130_fd_pr__nfet_01v8 W=2.55 L=0.15 nf=1 as=0.7395 ad=0.7395 ps=5.68 pd=5.68 $ 1/3.5 of the pmos

* cell e
XMPE1 e1 d vdd vdd sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 nf=2 as=1.624 ad=0.812 ps=12.36 pd=6.18 $ strong input stage keeps the pulse edges fast
XMNE1 e1 d vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ 1/3.5 of the pmos
XMPE2 e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 W=6.1 L=0.15 nf=2 as=1.769 ad=0.884 ps=13.36 pd=6.68 $ scaled between the input and final stages
XMNE2 e2 e1 vss vss sky130_fd_pr__nfet_01v8 W=1.75 L=0.15 nf=1 as=0.507 ad=0.507 ps=4.08 pd=4.08 $ 1/3.5 of the pmos
XMPE3 e e2 vdd vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.15 nf=2 as=2.131 ad=1.066 ps=15.86 pd=7.93 $ drives the e pre-driver and the load copy, as strong as the other cells for equal spacing
XMNE3 e e2 vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=0.15 nf=1 as=0.609 ad=0.609 ps=4.78 pd=4.78 $ 1/3.5 of the pmos

* load of tap e
* Tap e drives only its small pre-driver, so a copy of the cell c input stage loads it to the
* fanout of taps c and d (about 1.3). Without it the last spacing is 10 to 15 ps short.
XMPX e_load e vdd vdd sky130_fd_pr__pfet_01v8 W=8.05 L=0.15 nf=3 as=1.556 ad=1.556 ps=11.893 pd=11.893 $ as XMPC1
XMNX e_load e vss vss sky130_fd_pr__nfet_01v8 W=2.3 L=0.15 nf=1 as=0.667 ad=0.667 ps=5.18 pd=5.18 $ as XMNC1

.ends
