stillpulse delay code sweep
.include $ROOT/cells/channel.spice

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* awake and armed, through the sequencer's kit buffers
Vsleep sleep_in 0 0
Varm arm_in 0 {vdd}
Xbuffer_sleep sleep_in 0 0 vdd_logic vdd_logic sleep sky130_fd_sc_hd__buf_2
Xbuffer_arm arm_in 0 0 vdd_logic vdd_logic arm sky130_fd_sc_hd__buf_2

* trigger, one warm-up at code 0 then one per code
Vtrigger trig_source 0 pulse(0 {vdd} 4.95n 100p 100p 2.4n 10n)
Rtrigger trig_source trig 50

* code k holds from 13.5 + 10k ns, between records
Vd0 d0_source 0 pulse(0 {vdd} 23.45n 100p 100p 9.9n 20n)
Vd1 d1_source 0 pulse(0 {vdd} 33.45n 100p 100p 19.9n 40n)
Vd2 d2_source 0 pulse(0 {vdd} 53.45n 100p 100p 39.9n 80n)
Vd3 d3_source 0 pulse(0 {vdd} 93.45n 100p 100p 79.9n 160n)
Rd0 d0_source d0 50
Rd1 d1_source d1 50
Rd2 d2_source d2 50
Rd3 d3_source d3 50

Xdut vdd 0 trig d0 d1 d2 d3 sleep arm out channel

* antenna port
Rport out 0 50
Cpad out 0 0.3p

* The step follows the signal rather than a fixed ceiling. A charge tolerance scaled to the
* femtofarad nodes and a tight truncation ratio take steps of a few picoseconds through each
* pulse and long ones between them, with the delays of a forced 1 ps step within 0.1 ps.
.options chgtol=1e-16 trtol=2
.tran 1p 174n 0 200p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(trig) v(out)
run
wrdata sweep.txt v(trig) v(out)
.endc
.end
