stillpulse gated rail waking with the channel idle on it

Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* sleep falls through the sequencer's kit buffer
Vsleep sleep_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Xbuffer_sleep sleep_in 0 0 vdd_logic vdd_logic sleep sky130_fd_sc_hd__buf_2

* leaves idle: trigger low, disarmed, code 8
Vtrig trig_source 0 0
Rtrig trig_source trig 50
Varm arm_in 0 0
Xbuffer_arm arm_in 0 0 vdd_logic vdd_logic arm sky130_fd_sc_hd__buf_2
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 {vdd}

Xdut vdd 0 trig d0 d1 d2 d3 sleep arm out channel

* antenna port
Rport out 0 50
Cpad out 0 0.3p

* the step follows the signal, a few picoseconds through each edge and long between them
.options chgtol=1e-16 trtol=1
.tran 2p 40n 0 200p

.control
set num_threads=1
save v(vdd) v(sleep) v(xdut.vddv)
run
let level = v(vdd)[0]
let half = 0.5 * level
let ready = 0.98 * level
let fell = -1
let rose = -1
let final = -1
meas tran fell when v(sleep)=$&half fall=1
meas tran rose when v(xdut.vddv)=$&ready rise=last
meas tran final find v(xdut.vddv) at=40n
if fell <= 0 | rose <= fell | final < ready
  echo "error: the gated rail did not come up"
  quit 1
end
let rail = (rose - fell) * 1e9
echo "rail_ns = $&rail"
echo "rail_final_v = $&final"
.endc
.end
