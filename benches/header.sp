stillpulse gated rail waking under a pulsed load

Vdd vdd 0 {vdd}

* sleep through 50 ohm, falling at 2 ns; the standby run moves the fall out of the record
.param asleep=2n
Vsleep sleep_source 0 pwl(0 {vdd} {asleep} {vdd} {asleep + 100p} 0)
Rsleep sleep_source sleep 50

* The rail starts discharged, as at power-up. Its leakage balance asleep lies near 0.29 V at
* ss_cold, above the 10% point, and would hide the start of the ramp.
.ic v(sleep)={vdd} v(vddv)=0

Xdut vdd vddv sleep 0 header

* load of kit devices on vddv
* It stays idle until 20 ns after sleep falls, as the channel does until it is armed, and then
* draws about the channel's awake power in one short peak a period.
.subckt load_inverter in out supply ground
XMP out in supply supply sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16
XMN out in ground ground sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends load_inverter

Vclock clock_source 0 pulse(0 {vdd} {asleep + 20n} 100p 100p 4.9n 10n)
Rclock clock_source clock 50
XMPB clock_n clock vddv vddv sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB clock_n clock 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xdriver1 clock_n lobe1 vddv 0 load_inverter
Xdriver2 clock_n lobe2 vddv 0 load_inverter
Xdriver3 clock_n lobe3 vddv 0 load_inverter
XC1 lobe1 0 sky130_fd_pr__cap_mim_m3_1 W=10.6 L=10.6
XC2 lobe2 0 sky130_fd_pr__cap_mim_m3_1 W=10.6 L=10.6
XC3 lobe3 0 sky130_fd_pr__cap_mim_m3_1 W=10.6 L=10.6

.control
set num_threads=1
* The standby current is tens of picoamps, about a femtocoulomb over its window, which is a
* tenth of the default charge tolerance. The tolerance is tightened so that no integration
* error of that size can enter the figure.
option chgtol=1e-18
save v(vdd) v(sleep) v(vddv) vdd#branch

* wake-up, settling and the loaded rail
tran 5p 72n
let level = v(vdd)[0]
let half = 0.5 * level
let low = 0.1 * level
let high = 0.9 * level
let near = 0.99 * level
let fell = -1
let start = -1
let stop = -1
let ready = -1
let before = -1
meas tran fell when v(sleep)=$&half fall=1
meas tran start when v(vddv)=$&low rise=1
meas tran stop when v(vddv)=$&high rise=1
meas tran ready when v(vddv)=$&near rise=last from=2n to=22n
meas tran before find v(vddv) at=21.9n
if fell <= 0 | start <= fell | stop <= start | ready <= fell | before < near
  echo "error: the gated rail did not settle before the load started"
  quit 1
end
let gap = v(vdd) - v(vddv)
meas tran drop avg gap from=42n to=72n
meas tran drop_peak max gap from=42n to=72n
meas tran supply avg vdd#branch from=42n to=72n
let ramp_ns = (stop - start) * 1e9
let settle_ns = (ready - fell) * 1e9
let drop_mv = drop * 1e3
let drop_peak_mv = drop_peak * 1e3
let power_mw = -supply * level * 1e3
echo "ramp_ns = $&ramp_ns"
echo "settle_ns = $&settle_ns"
echo "drop_mv = $&drop_mv"
echo "drop_peak_mv = $&drop_peak_mv"
echo "power_mw = $&power_mw"

* standby: asleep and idle over the whole run
alterparam asleep=1u
reset
tran 10p 30n
let standby = 1
meas tran standby avg vdd#branch from=15n to=30n
if standby >= 1
  echo "error: no standby current"
  quit 1
end
let leakage_na = -standby * 1e9
echo "leakage_na = $&leakage_na"
.endc
.end
