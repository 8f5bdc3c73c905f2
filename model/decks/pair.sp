stillpulse delay pair with the ladder held at codes 0, 7 and 15, each loaded by the drawn oneshot

Vsupply vdd 0 {vdd}

* trigger through 50 ohm into each path
Vtrigger source 0 pulse(0 {vdd} 5n 100p 100p 2.4n 10n)
Rtrig0 source trig0 50
Rtrig7 source trig7 50
Rtrig15 source trig15 50

* static bits for codes 0, 7 and 15, and arm high
Vlow low 0 0
Vhigh high 0 {vdd}

Xsquare0 trig0 squared0 vdd 0 squarer
Xpair0 squared0 delayed0 src0 vdd 0 delay_pair
Xladder0 src0 low low low low vdd 0 ladder
Xoneshot0 delayed0 high pulse0 vdd 0 oneshot

Xsquare7 trig7 squared7 vdd 0 squarer
Xpair7 squared7 delayed7 src7 vdd 0 delay_pair
Xladder7 src7 high high high low vdd 0 ladder
Xoneshot7 delayed7 high pulse7 vdd 0 oneshot

Xsquare15 trig15 squared15 vdd 0 squarer
Xpair15 squared15 delayed15 src15 vdd 0 delay_pair
Xladder15 src15 high high high high vdd 0 ladder
Xoneshot15 delayed15 high pulse15 vdd 0 oneshot

* the step follows the signal, a few picoseconds through each edge and long between them
.options chgtol=1e-16 trtol=1
.tran 1p 20n 0 200p

.control
set num_threads=1
save v(vdd) v(trig0) v(trig7) v(trig15) v(delayed0) v(delayed7) v(delayed15)
run
let half = 0.5 * v(vdd)[0]

* the second edge, after one whole trigger period
foreach code 0 7 15
  let delay = -1
  meas tran delay trig v(trig$code) val=$&half rise=2 targ v(delayed$code) val=$&half rise=2
  if delay <= 0
    echo "error: no delayed edge at code $code"
    quit 1
  end
  let delay_ps = delay * 1e12
  echo "pair_delay_{$code}_ps = $&delay_ps"
end
.endc
.end
