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

.ends
