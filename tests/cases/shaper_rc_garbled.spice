* a resistance extraction cut short, with a resistor value that is not a number
.subckt shaper a b c d e out arm vdd_ungated vdd vss
X0 a_1227_4494.t1 a.t1 vdd.t35 vdd.t34 sky130_fd_pr__pfet_01v8 ad=0.406p pd=3.38u as=0.406p ps=3.38u w=1.4u l=0.15u
X13 a_2072_2592.t0 a_1227_4494.t4 vdd.t22 vdd.t21 sky130_fd_pr__pfet_01v8 ad=0.725p pd=5.58u as=0.725p ps=5.58u w=2.5u l=0.15u
R840 vdd.n1141 vdd.t22 97.8454
R1919 vdd vdd.n1141 0.1x205
