* stillpulse channel asleep with triggers running
.include $ROOT/cells/channel.spice

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* sleep and arm held through the kit buffers
Vsleep sleep_logic 0 {vdd}
Varm arm_logic 0 0
Xbuffer_sleep sleep_logic 0 0 vdd_logic vdd_logic sleep sky130_fd_sc_hd__buf_2
Xbuffer_arm arm_logic 0 0 vdd_logic vdd_logic arm sky130_fd_sc_hd__buf_2

* trigger at 100 MHz
Vtrig trig_source 0 pulse(0 {vdd} 5n 100p 100p 2.4n 10n)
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
* The leakage is tens of picoamps, so the charge tolerance is tightened. At its default
* the integration error of the trigger's coupled charge outweighs it and can flip its sign.
option chgtol=1e-18
save vdd#branch
tran 10p 1u 0 20p
meas tran idd_average avg i(Vdd) from=500n to=1u
let idd_na = -idd_average * 1e9
echo "idd_na = $&idd_na"
.endc
.end
