* pulse generator: oneshot, taps and shaper into the loaded port

* trigger source and delay pair stand-in
.subckt pulse_pair in out vdd vss
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends

Vref vref 0 {vdd}
Vtrig trig_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Rtrig trig_src trig 50
Xpair trig delayed vref 0 pulse_pair
Varm arm_src 0 {vdd}
Rarm arm_src arm 50

* pulse generator on its own supply
Vsup vddv 0 {vdd}
Xoneshot delayed arm pulse vddv 0 oneshot
Xtaps pulse tap_a tap_b tap_c tap_d tap_e vddv 0 taps
Xshaper tap_a tap_b tap_c tap_d tap_e arm out vddv vref 0 shaper

* wires between the blocks, as the drawn channel's extraction gives them
Cwire_delayed delayed 0 2f
Cwire_pulse pulse 0 0.05f
Cwire_arm arm 0 6.2f
Cwire_tap_a tap_a 0 0.12f
Cwire_tap_b tap_b 0 0.13f
Cwire_tap_c tap_c 0 0.13f
Cwire_tap_d tap_d 0 0.13f
Cwire_tap_e tap_e 0 0.15f

* loaded port
Rport out 0 50
Cpad out 0 0.3p

.save v(trig) v(delayed) v(out) v(pulse) v(tap_a) v(tap_e) v(vddv) i(Vsup)
.tran 1p 42n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pulse.txt v(trig) v(delayed) v(out)
let half = 0.5 * v(vddv)[0]
let level = v(vddv)[0]

meas tran pulse_up when v(pulse)=$&half rise=3
meas tran pulse_down when v(pulse)=$&half fall=3
let width = (pulse_down - pulse_up) * 1e12
echo "pulse_width_ps = $&width"

meas tran first_tap when v(tap_a)=$&half fall=3
meas tran last_tap when v(tap_e)=$&half fall=3
let spacing = (last_tap - first_tap) / 4 * 1e12
echo "tap_spacing_ps = $&spacing"

meas tran current avg i(Vsup) from=10n to=40n
let power = -current * level * 1e3
echo "supply_power_mw = $&power"
.endc

.end
