* pulse generator: oneshot, taps and shaper into the loaded port

Vsupply vdd 0 {vdd}
Vtrig trig_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Rtrig trig_src trig 50

.include delay_path.sp

* pulse generator on its own supply
Vsup vddv 0 {vdd}
Xoneshot delayed arm pulse vddv 0 oneshot
Xtaps pulse tap_a tap_b tap_c tap_d tap_e vddv 0 taps
Xshaper tap_a tap_b tap_c tap_d tap_e arm out vddv vdd 0 shaper

* loaded port
Rport out 0 50
Cpad out 0 0.3p

.save v(trig) v(delayed) v(out) v(pulse) v(tap_a) v(tap_e) v(vddv) i(Vsup)
* the step follows the signal, a few picoseconds through each edge and long between them
.options chgtol=1e-16 trtol=1
.tran 1p 42n 0 200p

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
