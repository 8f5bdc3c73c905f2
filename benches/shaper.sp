stillpulse shaper driven through stand-ins of the tap chain's output stages

Vsupply vdd 0 {vdd}
Vungated vdd_ungated 0 {vdd}

* tap output stage stand-in, an inverter at the final stage's size
.subckt stage_a in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
.subckt stage_bd in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=8.9 L=0.15 nf=3 as=1.721 ad=1.721 ps=13.03 pd=13.03
XMN out in vss vss sky130_fd_pr__nfet_01v8 W=2.55 L=0.15 nf=1 as=0.7395 ad=0.7395 ps=5.68 pd=5.68
.ends
.subckt stage_c in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=10.65 L=0.15 nf=3 as=2.059 ad=2.059 ps=15.36 pd=15.36
XMN out in vss vss sky130_fd_pr__nfet_01v8 W=3.05 L=0.15 nf=1 as=0.884 ad=0.884 ps=6.68 pd=6.68
.ends
.subckt stage_e in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=7.35 L=0.15 nf=2 as=2.131 ad=1.066 ps=15.86 pd=7.93
XMN out in vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=0.15 nf=1 as=0.609 ad=0.609 ps=4.78 pd=4.78
.ends

* input stage of the next tap cell, the other load on each tap; tap e carries a copy of cell c's
.subckt input_b in vdd vss
XMP free in vdd vdd sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 nf=1 as=1.073 ad=1.073 ps=7.98 pd=7.98
XMN free in vss vss sky130_fd_pr__nfet_01v8 W=1.05 L=0.15 nf=1 as=0.304 ad=0.304 ps=2.68 pd=2.68
.ends
.subckt input_c in vdd vss
XMP free in vdd vdd sky130_fd_pr__pfet_01v8 W=8.05 L=0.15 nf=3 as=1.556 ad=1.556 ps=11.893 pd=11.893
XMN free in vss vss sky130_fd_pr__nfet_01v8 W=2.3 L=0.15 nf=1 as=0.667 ad=0.667 ps=5.18 pd=5.18
.ends
.subckt input_d in vdd vss
XMP free in vdd vdd sky130_fd_pr__pfet_01v8 W=4.55 L=0.15 nf=2 as=1.319 ad=0.66 ps=10.26 pd=5.13
XMN free in vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1 as=0.377 ad=0.377 ps=3.18 pd=3.18
.ends
.subckt input_e in vdd vss
XMP free in vdd vdd sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 nf=2 as=1.624 ad=0.812 ps=12.36 pd=6.18
XMN free in vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 as=0.464 ad=0.464 ps=3.78 pd=3.78
.ends

* one pulse down the chain every 2 ns from 3 ns, a falls first; each corner gives the spacing
* and width that the drawn oneshot and tap chain give there
.param spacing={tap_spacing_ps * 1e-12} hold={tap_width_ps * 1e-12 - 50e-12}
Va source_a 0 pulse(0 {vdd} 3n 50p 50p {hold} 2n)
Vb source_b 0 pulse({vdd} 0 {3e-9 + spacing} 50p 50p {hold} 2n)
Vc source_c 0 pulse(0 {vdd} {3e-9 + 2 * spacing} 50p 50p {hold} 2n)
Vd source_d 0 pulse({vdd} 0 {3e-9 + 3 * spacing} 50p 50p {hold} 2n)
Ve source_e 0 pulse(0 {vdd} {3e-9 + 4 * spacing} 50p 50p {hold} 2n)
Ra source_a in_a 50
Rb source_b in_b 50
Rc source_c in_c 50
Rd source_d in_d 50
Re source_e in_e 50
Xstage_a in_a a vdd 0 stage_a
Xstage_b in_b b vdd 0 stage_bd
Xstage_c in_c c vdd 0 stage_c
Xstage_d in_d d vdd 0 stage_bd
Xstage_e in_e e vdd 0 stage_e
Xload_a a vdd 0 input_b
Xload_b b vdd 0 input_c
Xload_c c vdd 0 input_d
Xload_d d vdd 0 input_e
Xload_e e vdd 0 input_c

* arm rises well before the first pulse
Varm arm_source 0 pulse(0 {vdd} 0.5n 100p 100p 20n 40n)
Rarm arm_source arm 50

Xdut a b c d e arm out vdd vdd_ungated 0 shaper

* antenna port
Rport out 0 50
Cpad out 0 0.3p

.tran 1p 8.5n

.control
set num_threads=1
save v(out)
run

* each pulse from its first edge to 1.5 ns later
let gross = abs(v(out))
let worst = 1e3
let net_worst = 0
let pulse = 0
while pulse < 3
  let start = 2.9e-9 + pulse * 2e-9
  let stop = start + 1.5e-9
  let high = -1e3
  let low = 1e3
  let net = 1e3
  let total = -1
  meas tran high max v(out) from=$&start to=$&stop > /dev/null
  meas tran low min v(out) from=$&start to=$&stop > /dev/null
  meas tran net integ v(out) from=$&start to=$&stop > /dev/null
  meas tran total integ gross from=$&start to=$&stop > /dev/null
  if high < -1 or low > 1 or net > 1 or total <= 0
    echo "error: no pulse $&pulse at out"
    quit 1
  end
  let swing = (high - low) * 1e3
  let area = 100 * net / total
  echo "pulse $&pulse: $&swing mVpp, net area $&area %"
  if swing < worst
    let worst = swing
  end
  if abs(area) > abs(net_worst)
    let net_worst = area
  end
  let pulse = pulse + 1
end
echo "amplitude_mv = $&worst"
echo "net_area_pct = $&net_worst"
.endc
.end
