* drawn delay path from trig to delayed at code 8, and arm

* code 8, static bits through 50 ohm
Vd0 d0_source 0 0
Vd1 d1_source 0 0
Vd2 d2_source 0 0
Vd3 d3_source 0 {vdd}
Rd0 d0_source d0 50
Rd1 d1_source d1 50
Rd2 d2_source d2 50
Rd3 d3_source d3 50

Xsquarer trig squared vdd 0 squarer
Xpair squared delayed src vdd 0 delay_pair
Xladder src d0 d1 d2 d3 vdd 0 ladder

* arm high through 50 ohm
Varm arm_source 0 {vdd}
Rarm arm_source arm 50
