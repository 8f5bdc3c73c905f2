# stillpulse

stillpulse is one channel of an impulse-radio UWB timed-array transmitter in SKY130, built for a
wearable contactless respiration and heartbeat radar. A trigger is squared, delayed by a 4-bit
code in near-equal steps and turned into one fifth-derivative Gaussian pulse at a 50 ohm antenna
port behind a 0.3 pF pad. The delay is set by a switched res_high_po ladder in the source of the
first pull-down of an inverter pair, so each code adds a resistor step rather than a switched
capacitor. The pulse is summed at the port from unit MIM capacitors, each driven rail to rail from
a tap of a delay chain, so every lobe returns the charge it passed and the pulse carries no net
area at any P/N ratio. A SystemVerilog sequencer powers the channel up for a burst and down after
it.

```
                 +------------------------------ channel ------------------------------+
  en, clk,       |  header (vddv): one gated rail for every block below                 |
  rst_n          |                                                                     |
    |            |                                                                     |
 [sequencer]     |  trig -> squarer -> delay_pair -> oneshot -> taps -> shaper -> out --+--+-- 50 ohm
    | sleep, arm |                        | src        ^ arm     a..e     ^ arm        |  +-- 0.3 pF
    +--buffers-->|                     ladder <- d[3:0]                                |
                 +---------------------------------------------------------------------+
```

## Results

The ladder and the delay pair are drawn, and every figure below simulates them from their
extracted layouts. The other blocks are still simulated from their schematics with estimated
wire loads, and the nets between blocks carry estimated loads until the whole channel is drawn.
No figure comes from a model. The figures come from `signoff run signoff/stillpulse.toml`
(the `sweep`, `channel` and `standby` testbenches) as run by `.ci/run` on commit eb1fd02, on a clean clone with an empty HOME.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| pulse errors in a burst (pulses) | 0 | 0 | 0 | 0 | 0 | 0 |
| enable to first in-spec pulse (ns) | at most 50 | 35.3 | 35.7 | 35.7 | 35.2 | 35.2 |
| average power, code 8 (mW) | at most 1.2 | 0.247 |  |  |  |  |
| standby current (nA) | at most 200 |  |  |  |  | 0.072 |
| full scale (ps) | 150 to 300 | 188.9 | 291.5 | 240.7 | 162.1 | 154.9 |
| DNL (LSB) | at most 0.5 | 0.23 | 0.23 | 0.23 | 0.26 | 0.25 |
| INL (LSB) | at most 1 | 0.36 | 0.39 | 0.39 | 0.86 | 0.77 |
| amplitude, worst code (mVpp) | at least 60 | 228.8 | 178.2 | 180.8 | 257.5 | 241.7 |
| -10 dB bandwidth (GHz) | at least 1.5 | 4.47 | 3.13 | 3.27 | 5.65 | 5.62 |
| content below 1 GHz under peak (dB) | at least 20 | 42.7 | 34.0 | 41.0 | 42.1 | 39.1 |

In the mismatch run (30 fixed seeds at tt) the worst DNL is 0.31 LSB and the worst INL
0.45 LSB. The stretch rows give 228.8 mVpp at tt (met) and a DNL of 0.26 LSB at ff_cold against 0.25 (missed).

`signoff` labels these rows "met on the schematic" because six leaves are still simulated from
their SPICE, and its note names them. The ladder and delay pair netlists that the run simulated
are the extracted ones (`build/signoff/stillpulse/netlists/ladder.spice` and `delay_pair.spice`).

## Crossings

Beyond the five corners, `signoff/crossings.toml` runs `sweep` and `channel` at eight crossings:
both process skews at 1.8 V and 27 C, each skew with the supply and temperature that hurt it, and
the slow and fast transistor corners with passives moved the other way, at both supply ends. Its
rows hold the specification's limits. The figures come from `signoff run signoff/crossings.toml`
in the same CI run, with the core extracted.

| crossing | full scale (ps) | DNL (LSB) | INL (LSB) | amplitude (mVpp) | bandwidth (GHz) | low band (dB) | pulse errors | wake (ns) |
|---|---|---|---|---|---|---|---|---|
| sf, 1.8 V, 27 C | 196.1 | 0.22 | 0.38 | 220.2 | 4.28 | 38.9 | 0 | 35.4 |
| fs, 1.8 V, 27 C | 187.4 | 0.23 | 0.40 | 221.6 | 4.70 | 35.5 | 0 | 35.4 |
| sf, 1.62 V, 0 C | 245.8 | 0.21 | 0.36 | 170.1 | 3.49 | 34.3 | 0 | 35.5 |
| fs, 1.98 V, 70 C | 168.4 | 0.27 | 0.72 | 226.2 | 5.39 | 30.9 | 0 | 35.3 |
| ff, 1.98 V, 70 C, high passives | 192.3 | 0.39 | 1.19 | 290.4 | 5.31 | 40.1 | 0 | 35.2 |
| ss, 1.62 V, 0 C, low passives | 234.4 | 0.19 | 0.35 | 155.9 | 3.24 | 42.1 | 0 | 35.7 |
| ff, 1.62 V, 70 C, low passives | 166.7 | 0.17 | 0.29 | 176.2 | 4.35 | 38.8 | 0 | 35.4 |
| ss, 1.98 V, 0 C, high passives | 203.6 | 0.31 | 0.64 | 271.7 | 4.47 | 39.6 | 0 | 35.3 |

Every crossing row holds except INL at ff 1.98 V 70 C with high passives, 1.19 LSB against 1.
It stays in `signoff/pending` after three recorded attempts. At fast transistors with slow
passives the delay grows faster than the ladder resistance, so the lower eight steps are shorter
than the upper eight, and the design notes give the attempts and the analysis.

`make crossings` runs each block's shortest testbench (`delay`, `ladder`, `pulse` and
`standby`) once at every crossing. Its last results are in the design notes.

## The drawn core

![The drawn delay pair (left) and ladder (right)](doc/core.png)

The ladder is one common-centroid row of 15 unit slots with a dummy unit at each end: group 1 in
slot 8, group 2 in slots 4 and 12, group 4 in slots 2, 6, 10 and 14, and group 8 in the odd
slots, so every group's centroid is the row's centre. Group 8's chain starts at slot 1, beside the
delay pair's first NMOS and the bit-3 switch, so `src` has the shortest wire. The four group
bridges (cap_mim_m3_1) lie over the row. `layout/ladder.tcl` and `layout/delay_pair.tcl` place the
kit's device generators in Magic and wire them, and `make layout` writes `build/layout/`.

Each drawn cell has its own configuration of kind analog, with DRC in Magic and KLayout, LVS in
netgen, extraction and one row on that block alone.

| configuration | DRC (Magic, KLayout) | LVS | row | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| `signoff/ladder.toml` | clean | match | resistance DNL at DC, at most 0.5 LSB | 0.59 | 0.90 | 0.44 | missed, pending |
| `signoff/delay_pair.toml` | clean | match | full scale between two fixed kit ladders, 150 to 300 ps | 244.8 | 345.1 | 200.6 | missed, pending |

The drawn ladder takes 1575 um2 and the delay pair 266 um2. The ladder's own row misses because
its resistance steps at DC still rest on a balance: at code 7 the bit-3 switch sits seven units
above ground and its raised on-resistance shortens the 7 to 8 step, which the charge drawn by the
group bridges evens out in the transient. The delay pair's row misses because its two fixed
resistors carry none of the ladder's node and bridge capacitance, which takes about a quarter off
the full scale in the channel, where the pair is centred. The planted layout fault (the bit 1
bypass switch on the tap3 bus) is caught by LVS in `signoff/ladder.toml`.

## Use

The project needs ngspice 45, Icarus Verilog, Magic, netgen, KLayout, Python 3 with NumPy and
pytest, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, which is the project's
sign-off. Only a run whose last line is SIGNOFF PASS is signed off.

```
make all        # builds the sequencer for ngspice's d_cosim and the drawn core
make layout     # the drawn core alone, into build/layout/
make picture    # renders doc/core.png from the drawn core
make typical    # runs the whole channel at the typical corner and prints its figures
make test       # tests the measurement code
make crossings  # each block's shortest testbench once at every crossing
make signoff    # every row at every corner, the mismatch run and the planted faults
```

`.ci/run` installs what it needs, builds, runs the tests and runs `signoff run` on every
configuration in `signoff/`, then prints `signoff/pending`. A whole CI run on a clean clone with an empty HOME took 6 minutes 3 seconds on 8 cores.

## Blocks

| block | design |
|---|---|
| `squarer` | two static inverters, 1 and 2 um |
| `delay_pair` | two inverters; the first NMOS's source is `src`, its output `stage` carries an nfet gate load and is read by a wide output inverter with a low switching point |
| `ladder` | 15 res_high_po units (W 2.85 um, L 0.51 um) in series groups of 8, 4, 2 and 1 from `src`, each bypassed by an nfet (4, 8, 16 and 32 um for bits 3 to 0) and bridged by a cap_mim_m3_1 |
| `oneshot` | precharged node with a MIM, a pseudo-NMOS NAND of trigger, node and `arm`, and an inverter, held off while `arm` is low |
| `taps` | one inverter for tap a, then four three-inverter cells for taps b to e, alternating in polarity |
| `shaper` | for each tap a pre-driver and a lobe driver at one fanout, into 1, 4, 6, 4 and 1 unit MIM capacitors (2 um by 2 um) on `out`; drive nodes held at their idle level while `arm` is low, and res_high_po keepers on the lobe nodes for the rail's ramp |
| `header` | pfet power switch with MOS decoupling on `vddv` and a gate driver that ramps the rail in 2 ns or more |

## Signals

| signal | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| trig | input | trigger, rising edge launches a pulse |
| d0 to d3 | input | delay code, static levels, code 0 is the shortest delay |
| sleep | input | high powers the channel down, from the sequencer through a kit buffer |
| arm | input | high lets a trigger fire, from the sequencer through a kit buffer |
| out | output | pulse into the 50 ohm port and its 0.3 pF pad |

The sequencer (`rtl/sequencer.sv`) takes `clk`, `rst_n` and `en` and drives `sleep` and `arm`.
It passes `en` through one synchronising flop into its state register. It wakes the channel on
the second clock edge after `en` rises, arms it one clock later, and disarms and sleeps it after
`en` falls.

| state | sleep | arm | leaves when |
|---|---|---|---|
| SLEEP | 1 | 0 | en is seen high |
| WAKE | 0 | 0 | SETTLE clocks (1) have passed |
| ARMED | 0 | 1 | en is seen low |
| DRAIN | 0 | 0 | one clock later |

## Layout of the sources

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and `channel.spice`, which wires them |
| `layout/` | the Magic Tcl scripts of the drawn cells, the drawing procedures they share, and the script that renders the picture |
| `rtl/` | the sequencer |
| `benches/` | ngspice testbenches: `sweep`, `channel` and `standby` for the rows, `ladder` and `pair` for the drawn cells' own rows, `delay` and `pulse` for the blocks |
| `stillpulse/` | the measurements that the `sweep`, `channel` and `pulse` testbenches run on their records, and the endpoint fit of the per-code figures that `delay` and `ladder` print |
| `tests/` | tests of the measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review, the design notes and the picture of the core |

## Measurements

The `sweep` testbench fires one warm-up trigger and then one trigger for each code from 0 to 15.
Each pulse is taken from its trigger to 8 ns later at 1 ps, and the record must start and end
within 5% of the pulse's peak of zero. Each delay against code 0 comes from cross-correlation
with the code-0 pulse, refined by a parabola. The full scale is the code-15 delay less the code-0
delay and the LSB a fifteenth of it, so DNL and INL are endpoint-fit. The spectrum is the FFT of
the record zero-padded to 65536 points. The -10 dB bandwidth is the width of the contiguous band
around the peak within 10 dB of it, and the low-band figure is the peak less the highest level
from 0 to 1 GHz, where the band closes at exactly 1 GHz by interpolation between the bins around
it. Each row takes the worst code. The `pulse` testbench measures its third pulse the same way.

The `channel` testbench runs the sequencer in d_cosim through a whole burst. A trigger counts as
armed when `arm` is high at its rising edge. An armed pulse is in spec when it has at least
60 mVpp and lies within 5 ps of the last armed pulse, which is half an LSB at the smallest full
scale that the rows allow. `pulse_errors` counts the armed triggers without an in-spec pulse and
each run of 1 ns windows, outside the 3 ns after every armed trigger, with more than 30 mVpp at
the port. The wake-up time runs from `en` to the energy centroid of the first in-spec pulse. The
power is the channel's supply power over whole periods from the third armed trigger to the last.
