* stillpulse channel through one burst, sequencer in d_cosim
.include $ROOT/cells/channel.spice

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* clock, reset and enable
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clk_source clk 50
Vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
Ven en 0 pwl(0 0 10.45n 0 10.55n {vdd} 120.45n {vdd} 120.55n 0)

* sequencer
* A single threshold on the input bridges keeps each edge from passing through x,
* which Verilog would count as a second clock edge.
Abridge_in [clk rst_n en] [clk_digital rst_n_digital en_digital] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Asequencer [clk_digital rst_n_digital en_digital] [sleep_digital arm_digital] sequencer
.model sequencer d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/sequencer.vvp"]
Abridge_out [sleep_digital arm_digital] [sleep_logic arm_logic] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* kit buffers on their own supply
Xbuffer_sleep sleep_logic 0 0 vdd_logic vdd_logic sleep sky130_fd_sc_hd__buf_2
Xbuffer_arm arm_logic 0 0 vdd_logic vdd_logic arm sky130_fd_sc_hd__buf_2

* The bridges start at 0 whatever the reset, so sleep is held high for the operating
* point. Otherwise the rail would start charged and the run would begin with the channel
* awake instead of asleep.
.ic v(sleep)={vdd}

* trigger high from 5 ns after each clock edge to 1 ns after the next one
Vtrig trig_source 0 pulse(0 {vdd} 5n 100p 100p 5.9n 10n)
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

* The step follows the signal rather than a fixed ceiling. A charge tolerance scaled to the
* femtofarad nodes and a tight truncation ratio take steps of a few picoseconds through each
* pulse and long ones over the quiet spans, with the same figures as a forced 2 ps step.
.options chgtol=1e-16 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk rst_n en sleep arm trig out vdd#branch xdut.vddv
tran 2p 220n 0 200p
wrdata channel.txt v(clk) v(rst_n) v(en) v(sleep) v(arm) v(trig) v(out) i(Vdd) v(xdut.vddv)
.endc
.end
