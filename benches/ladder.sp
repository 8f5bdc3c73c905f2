stillpulse ladder resistance by code

Vsupply vdd 0 {vdd}
* src sits near 0.63 V at tt while stage falls, which scales with the supply
Vsrc src 0 {level}
.param level={0.35*vdd}

* code bits
Vd0 d0 0 {bit0*vdd}
Vd1 d1 0 {bit1*vdd}
Vd2 d2 0 {bit2*vdd}
Vd3 d3 0 {bit3*vdd}
.param bit0=0 bit1=0 bit2=0 bit3=0

Xladder src d0 d1 d2 d3 vdd 0 ladder

.control
set num_threads=1

* code 0
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
reset
op
let r0 = v(src) / -i(Vsrc)
echo "r_0_ohm = $&r0"
let drop0 = v(xladder.tap1) - 0
set drop0 = "$&drop0"
let current0 = -i(Vsrc)
set current0 = "$&current0"

* code 1
alterparam bit0=1
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
reset
op
let r1 = v(src) / -i(Vsrc)
echo "r_1_ohm = $&r1"
let group0 = (v(xladder.tap1) - 0) / -i(Vsrc)
set group0 = "$&group0"
let drop1 = v(xladder.tap2) - v(xladder.tap1)
set drop1 = "$&drop1"
let current1 = -i(Vsrc)
set current1 = "$&current1"

* code 2
alterparam bit0=0
alterparam bit1=1
alterparam bit2=0
alterparam bit3=0
reset
op
let r2 = v(src) / -i(Vsrc)
echo "r_2_ohm = $&r2"
let group1 = (v(xladder.tap2) - v(xladder.tap1)) / -i(Vsrc)
set group1 = "$&group1"

* code 3
alterparam bit0=1
alterparam bit1=1
alterparam bit2=0
alterparam bit3=0
reset
op
let r3 = v(src) / -i(Vsrc)
echo "r_3_ohm = $&r3"
let drop2 = v(xladder.tap3) - v(xladder.tap2)
set drop2 = "$&drop2"
let current2 = -i(Vsrc)
set current2 = "$&current2"

* code 4
alterparam bit0=0
alterparam bit1=0
alterparam bit2=1
alterparam bit3=0
reset
op
let r4 = v(src) / -i(Vsrc)
echo "r_4_ohm = $&r4"
let group2 = (v(xladder.tap3) - v(xladder.tap2)) / -i(Vsrc)
set group2 = "$&group2"

* code 5
alterparam bit0=1
alterparam bit1=0
alterparam bit2=1
alterparam bit3=0
reset
op
let r5 = v(src) / -i(Vsrc)
echo "r_5_ohm = $&r5"

* code 6
alterparam bit0=0
alterparam bit1=1
alterparam bit2=1
alterparam bit3=0
reset
op
let r6 = v(src) / -i(Vsrc)
echo "r_6_ohm = $&r6"

* code 7
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=0
reset
op
let r7 = v(src) / -i(Vsrc)
echo "r_7_ohm = $&r7"
let drop3 = v(src) - v(xladder.tap3)
set drop3 = "$&drop3"
let current3 = -i(Vsrc)
set current3 = "$&current3"

* code 8
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=1
reset
op
let r8 = v(src) / -i(Vsrc)
echo "r_8_ohm = $&r8"
let group3 = (v(src) - v(xladder.tap3)) / -i(Vsrc)
set group3 = "$&group3"

* code 9
alterparam bit0=1
alterparam bit1=0
alterparam bit2=0
alterparam bit3=1
reset
op
let r9 = v(src) / -i(Vsrc)
echo "r_9_ohm = $&r9"

* code 10
alterparam bit0=0
alterparam bit1=1
alterparam bit2=0
alterparam bit3=1
reset
op
let r10 = v(src) / -i(Vsrc)
echo "r_10_ohm = $&r10"

* code 11
alterparam bit0=1
alterparam bit1=1
alterparam bit2=0
alterparam bit3=1
reset
op
let r11 = v(src) / -i(Vsrc)
echo "r_11_ohm = $&r11"

* code 12
alterparam bit0=0
alterparam bit1=0
alterparam bit2=1
alterparam bit3=1
reset
op
let r12 = v(src) / -i(Vsrc)
echo "r_12_ohm = $&r12"

* code 13
alterparam bit0=1
alterparam bit1=0
alterparam bit2=1
alterparam bit3=1
reset
op
let r13 = v(src) / -i(Vsrc)
echo "r_13_ohm = $&r13"

* code 14
alterparam bit0=0
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
op
let r14 = v(src) / -i(Vsrc)
echo "r_14_ohm = $&r14"

* code 15
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
op
let r15 = v(src) / -i(Vsrc)
echo "r_15_ohm = $&r15"

* switch current is the group current less the share in its own resistors
* results are kept in variables because each op starts a new plot
let ron0 = $drop0 / ($current0 - $drop0 / $group0)
echo "ron_bit0_ohm = $&ron0"
let ron1 = $drop1 / ($current1 - $drop1 / $group1)
echo "ron_bit1_ohm = $&ron1"
let ron2 = $drop2 / ($current2 - $drop2 / $group2)
echo "ron_bit2_ohm = $&ron2"
let ron3 = $drop3 / ($current3 - $drop3 / $group3)
echo "ron_bit3_ohm = $&ron3"
.endc
.end
