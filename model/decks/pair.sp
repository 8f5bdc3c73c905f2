stillpulse delay pair with the ladder held at codes 0 and 15

Vsupply vdd 0 {vdd}

* trigger through 50 ohm into each path
Vtrigger source 0 pulse(0 {vdd} 5n 100p 100p 2.4n 10n)
Rshort source trig_short 50
Rlong source trig_long 50

* code 0 and code 15, static
Vlow low 0 0
Vhigh high 0 {vdd}

Xsquare_short trig_short squared_short vdd 0 squarer
Xshort squared_short delayed_short src_short vdd 0 delay_pair
Xladder_short src_short low low low low vdd 0 ladder
Csquared_short squared_short 0 1f
Csrc_short src_short 0 1f
Cdelayed_short delayed_short 0 1f

Xsquare_long trig_long squared_long vdd 0 squarer
Xlong squared_long delayed_long src_long vdd 0 delay_pair
Xladder_long src_long high high high high vdd 0 ladder
Csquared_long squared_long 0 1f
Csrc_long src_long 0 1f
Cdelayed_long delayed_long 0 1f

* oneshot input stand-ins
XMNL_short load_short delayed_short 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL_short load_short delayed_short vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cload_short load_short 0 1f
XMNL_long load_long delayed_long 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL_long load_long delayed_long vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cload_long load_long 0 1f

* the step follows the signal, a few picoseconds through each edge and long between them
.options chgtol=1e-16 trtol=1
.tran 1p 20n 0 200p

.control
set num_threads=1
save v(vdd) v(trig_short) v(trig_long) v(delayed_short) v(delayed_long) v(src_short) v(src_long) v(xshort.stage) v(xlong.stage)
run
let half = 0.5 * v(vdd)[0]

* the second edge, after one whole trigger period
let delay_short = -1
let delay_long = -1
let level_short = -1
let level_long = -1
meas tran delay_short trig v(trig_short) val=$&half rise=2 targ v(delayed_short) val=$&half rise=2
meas tran delay_long trig v(trig_long) val=$&half rise=2 targ v(delayed_long) val=$&half rise=2
meas tran level_short find v(src_short) when v(xshort.stage)=$&half fall=2
meas tran level_long find v(src_long) when v(xlong.stage)=$&half fall=2
if delay_short <= 0 | delay_long <= 0 | level_short <= 0 | level_long <= 0
  echo "error: a pair measure failed"
  quit 1
end

let short_ps = delay_short * 1e12
let long_ps = delay_long * 1e12
echo "pair_delay_0_ps = $&short_ps"
echo "pair_delay_15_ps = $&long_ps"
echo "src_level_0_v = $&level_short"
echo "src_level_15_v = $&level_long"
.endc
.end
