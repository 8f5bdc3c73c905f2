* stillpulse channel
.subckt channel vdd vss trig d0 d1 d2 d3 sleep arm out

* gated rail
Xheader vdd vddv sleep vss header

* programmable delay
Xsquarer trig squared vddv vss squarer
Xpair squared delayed src vddv vss delay_pair
Xladder src d0 d1 d2 d3 vddv vss ladder

* pulse generator
Xoneshot delayed arm pulse vddv vss oneshot
Xtaps pulse tap_a tap_b tap_c tap_d tap_e vddv vss taps
Xshaper tap_a tap_b tap_c tap_d tap_e arm out vddv vdd vss shaper

* estimated wire loads between blocks, removed once the channel is drawn
Cwire_squared squared vss 1f
Cwire_delayed delayed vss 1f
Cwire_src src vss 1f
Cwire_pulse pulse vss 1f
Cwire_arm arm vss 2f
Cwire_tap_a tap_a vss 2f
Cwire_tap_b tap_b vss 2f
Cwire_tap_c tap_c vss 2f
Cwire_tap_d tap_d vss 2f
Cwire_tap_e tap_e vss 2f
Cwire_vddv vddv vss 20f
.ends
