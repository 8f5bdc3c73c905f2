.subckt shaper a b c d e f out vdd vss

* lobe sources
XMPA x a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ outer lobe, minimum width
XMPC x c vdd vdd sky130_fd_pr__pfet_01v8 W=7.3 L=0.15 nf=2 as=2.117 ad=1.058 ps=15.76 pd=7.88 $ main positive lobe
XMPE x e vdd vdd sky130_fd_pr__pfet_01v8 W=3.8 L=0.15 nf=1 as=1.102 ad=1.102 ps=8.18 pd=8.18 $ 0.44 lobe
XMNB x b vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 nf=1 as=0.319 ad=0.319 ps=2.78 pd=2.78 $ 0.44 lobe
XMND x d vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 nf=1 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ main negative lobe, trimmed so the cold and hot slow corners share the imbalance
XMNF x f vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ outer lobe, longer channel to stay near 0.06

* bias divider
XRU vdd x vss sky130_fd_pr__res_high_po W=0.69 L=13.8 $ about 7 kohm
XRD x vss vss sky130_fd_pr__res_high_po W=0.69 L=13.8 $ about 7 kohm

* dc block
XCDC x out sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ about 0.5 pF

* wire loads
Cwire_x x vss 5f
.ends
