* stillpulse channel awake and armed, code 8, pulses into the loaded port
.include $ROOT/cells/channel.spice

Vdd vdd 0 {vdd}

* sleep low and arm high, static, through 50 ohm
Vsleep sleep_source 0 0
Rsleep sleep_source sleep 50
Varm arm_source 0 {vdd}
Rarm arm_source arm 50

* trigger at 100 MHz; the third pulse is measured
Vtrig trig_source 0 pulse(0 {vdd} 2n 100p 100p 2.4n 10n)
Rtrig trig_source trig 50

* code 8
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 {vdd}

Xdut vdd 0 trig d0 d1 d2 d3 sleep arm out channel

* antenna port
Rport out 0 50
Cpad out 0 0.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save trig out
tran 1p 31n 0 5p
wrdata pulse.txt v(trig) v(out)
.endc
.end
