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

The datasheet (`doc/datasheet.rst`) is the reference for every figure, with its curves, the
figures at each corner and the model's parameters. The table below is its table of rows, written
by `python3 -m stillpulse.datasheet` from the values of one `signoff run
signoff/stillpulse.toml`. Every block is drawn, and every testbench of the rows simulates the
whole channel's flat extraction, the wires between the blocks included. The sequencer's kit
buffers are simulated from the kit's own layout of sky130_fd_sc_hd__buf_2, extracted. The block
testbenches of the `model` row simulate the leaves' own extractions.

The extraction is of capacitance only, so no row sees the wiring's resistance. `make resistance`
extracts the drawn ladder and the drawn shaper again with every wire, contact and via as a
resistor and shows what that leaves out. It compares the ladder's DC resistance from `src`,
with `src` held at 0.3 of the supply, with and without the wiring, and measures no delay. The
ladder's wiring adds 2.98% to its resistance from code 0 to code 15 at tt (2.69% at ss_cold) and
up to 0.10 LSB to one resistance step, against the plan's 1% and 0.05 LSB, so that figure stands
unmet in `signoff/pending`. signoff applies a leaf's resistance extraction only to
that leaf, never inside the channel's flat extraction, and the whole channel extracted with
resistance makes `sweep` about 22 times slower. In the shaper the supply pins reach each lobe
driver through 0.47 to 1.23 ohm on vdd and 0.77 to 2.29 ohm on vss, one of ten over the 2 ohm
aim, which adds an estimated 1 to 3 mV at the peak lobe current.

Figures from the CI run of .ci/run on commit fa243cf, on a clean clone with an empty HOME.

| Row | Figure | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| function_typical | missed, extra or out-of-spec pulses in a whole enable-burst-sleep cycle | at most 0 pulses | 0 | tt | met | transistors: extracted channel, sequencer RTL in d_cosim |
| function | missed, extra or out-of-spec pulses in a whole enable-burst-sleep cycle | at most 0 pulses | 0 | tt | met | transistors: extracted channel, sequencer RTL in d_cosim |
| wake | enable to the first in-spec pulse, sequencer in d_cosim | at most 50 ns | 35.9 | ss_cold | met | transistors: extracted channel, sequencer RTL in d_cosim |
| power | average supply power at 100 MHz repetition, mid-scale code | at most 1.2 mW | 0.3049 | tt | met | transistors: extracted channel, sequencer RTL in d_cosim |
| standby | channel supply current asleep, sequencer cells excluded | at most 200 nA | 0.1252 | ff_hot | met | transistors: extracted channel |
| dnl | delay DNL, endpoint fit, all 16 codes | at most 0.5 LSB | 0.3236 | ff_cold | met | transistors: extracted channel |
| inl | delay INL, endpoint fit, all 16 codes | at most 1 LSB | 0.8891 | ff_cold | met | transistors: extracted channel |
| dnl_mismatch | delay DNL in the fixed-seed mismatch run | at most 0.5 LSB | 0.289 | tt sample 25 | met | transistors: extracted channel |
| inl_mismatch | delay INL in the fixed-seed mismatch run | at most 1 LSB | 0.412 | tt sample 20 | met | transistors: extracted channel |
| fullscale | delay at code 15 less delay at code 0 | 150 to 300 ps | 151.8 to 290.3 | ff_hot, ss_cold | met | transistors: extracted channel |
| amplitude | peak-to-peak pulse amplitude into the loaded port, every code | at least 60 mV | 156.4 | ss_cold | met | transistors: extracted channel |
| bandwidth | -10 dB bandwidth of one pulse's spectrum, every code | at least 1.5 GHz | 2.501 | ss_cold | met | transistors: extracted channel |
| lowband | how far the highest content below 1 GHz lies under the spectral peak | at least 20 dB | 23.76 | ss_cold | met | transistors: extracted channel |
| model_agreement | model delay against transistor delay, worst code | at most 5 % of full scale | 2.474 | tt | met | model against transistors (extracted leaves) |
| seq_bench | self-checking bench of the sequencer around the model, Icarus and Verilator | at most 0 failures | 0 | no corners | met | RTL in Icarus and Verilator, with the model |
| seq_reset | outputs still unknown after reset, in Icarus | at most 0 outputs | 0 | no corners | met | RTL in Icarus and Verilator, with the model |
| flow_violations | routing and DRC violations of the sequencer from the kit's stock OpenROAD flow | at most 0 violations | 0 | worst of four kit views | met | routed layout from OpenROAD |
| setup_slack | worst setup slack of the sequencer, slow and fast corners, 5% derate | at least 0 ns | 1.233 | worst of four kit views | met | routed layout from OpenROAD |
| hold_slack | worst hold slack of the sequencer, slow and fast corners, 5% derate | at least 0 ns | 0.1019 | worst of four kit views | met | routed layout from OpenROAD |
| amplitude_stretch | sweep.vpp_mv | at least 100 mV | 208.2 | tt | met (stretch) | transistors: extracted channel |
| dnl_stretch | sweep.dnl_lsb | at most 0.25 LSB | 0.3236 | ff_cold | missed (stretch) | transistors: extracted channel |

Every binding row is met, and `signoff run signoff/stillpulse.toml` ends SIGNOFF PASS. The model
carries the ladder's input time constant and meets the transistors within 1.97 to 2.47% of full
scale over the five corners. The stretch row on DNL misses 0.25 LSB at ff_cold and ff_hot.
All four planted faults are caught: the ladder's group 4 built from three units (by `dnl`), the delay pair's stage load at minimum length (by `fullscale`), and
`arm` decoded from the sequencer's next state (by `seq_bench`) in `signoff/stillpulse.toml`, and
the bit-1 switch on the wrong tap (by LVS) in `signoff/ladder.toml`.

## Crossings

Beyond the five corners, `signoff/crossings.toml` runs `sweep` and `channel` at eleven crossings:
both process skews at 1.8 V and 27 C, each skew with the supply and temperature that hurt it, the
slow and fast transistor corners with passives moved the other way at both supply ends, and the
kit's mixed passive corners, where resistors and capacitors move apart. Its rows hold the
specification's limits. The figures come from `signoff run signoff/crossings.toml` in the same CI
run, on the extracted channel. The rail dip is `vddv_dip_mv` on `channel`, which no row holds.

| crossing | full scale (ps) | DNL (LSB) | INL (LSB) | amplitude (mVpp) | bandwidth (GHz) | low band (dB) | pulse errors | wake (ns) | rail dip (mV) |
|---|---|---|---|---|---|---|---|---|---|
| sf, 1.8 V, 27 C | 194.7 | 0.21 | 0.31 | 194.8 | 3.40 | 33.0 | 0 | 35.5 | 39.3 |
| fs, 1.8 V, 27 C | 184.8 | 0.23 | 0.40 | 195.2 | 4.06 | 34.6 | 0 | 35.5 | 36.5 |
| sf, 1.62 V, 0 C | 246.0 | 0.23 | 0.37 | 144.3 | 2.71 | 26.4 | 0 | 35.7 | 35.4 |
| fs, 1.98 V, 70 C | 163.9 | 0.28 | 0.77 | 177.4 | 4.91 | 30.8 | 0 | 35.4 | 38.5 |
| ff, 1.98 V, 70 C, high passives | 188.1 | 0.41 | 1.19 | 269.4 | 4.33 | 40.9 | 0 | 35.3 | 46.1 |
| ss, 1.62 V, 0 C, low passives | 233.6 | 0.18 | 0.37 | 135.9 | 2.66 | 25.7 | 0 | 35.9 | 32.7 |
| ff, 1.62 V, 70 C, low passives | 164.3 | 0.17 | 0.29 | 160.9 | 3.64 | 39.1 | 0 | 35.5 | 34.6 |
| ss, 1.98 V, 0 C, high passives | 201.3 | 0.30 | 0.58 | 247.9 | 3.61 | 37.3 | 0 | 35.5 | 42.6 |
| ff, 1.98 V, 70 C, low resistors, high capacitors | 143.2 | 0.33 | 0.98 | 268.6 | 4.34 | 40.7 | 0 | 35.3 | 46.2 |
| ss, 1.62 V, 0 C, high resistors, low capacitors | 301.5 | 0.18 | 0.38 | 136.4 | 2.63 | 25.9 | 0 | 35.9 | 32.4 |
| ff, 1.98 V, 0 C, low resistors, high capacitors | 150.0 | 0.34 | 1.06 | 270.0 | 4.36 | 37.2 | 0 | 35.3 | 45.3 |

Every crossing row holds except two. INL is 1.19 LSB at ff, 1.98 V, 70 C with high passives and
1.06 LSB at ff, 1.98 V, 0 C with low resistors and high capacitors, against 1. The full scale is
143.2 ps at ff, 1.98 V, 70 C with low resistors and high capacitors and 301.5 ps at ss, 1.62 V,
0 C with high resistors and low capacitors, against 150 to 300. Between these and the locked
corners only the capacitor corner moves, and with it the charge that the ladder's MIM bridges
draw through `src`. INL also misses 1 LSB at ff, 1.98 V, 0 C with high passives. Both rows stay
in `signoff/pending`. The design notes give the three structures
tried at the mixed passive corners, and the design review gives why the one that met every
row in simulation was not adopted.

`make crossings` runs each block's shortest testbench (`delay`, `ladder`, `pulse` and
`standby`) once at every crossing. Its last results are in the design notes.

## The drawn channel

![The drawn channel](doc/channel.png)

The channel's top cell (`layout/channel.tcl`) places the seven drawn leaves as subcells and
wires them with straight wires, 111.8 um by 118.9 um. The shaper lies along the south side with
`out` leaving at the east edge on metal4. The tap chain sits over it with each tap's pin straight
above its pre-driver, so the five tap wires are alike, and the oneshot sits west of the tap chain
with its `pulse` pin level. The ladder lies over the tap chain, upside down so that its code pins
face north, and the delay pair, also upside down, stands on the oneshot beside the ladder's `src`
end, which puts the pair's output nearest the oneshot's input. The squarer sits west of the pair.
The header strip runs along the north side, and supply spines on metal3 carry `vss` and `vddv`
down both sides and the ungated `vdd` to the shaper's arm inverter. `trig`, `d0` to `d3`, `sleep`,
`arm` and `vdd` are labelled at the west edge, `out` at the east edge and `vss` at the south edge.
`make layout` builds every leaf and then the channel into `build/layout/`, and `make picture`
renders this picture and the core's.

The ladder is one common-centroid row of 15 unit slots with a dummy unit at each end: group 1 in
slot 8, group 2 in slots 4 and 12, group 4 in slots 2, 6, 10 and 14, and group 8 in the odd
slots, so every group's centroid is the row's centre. Group 8's chain starts at slot 1, beside the
bit-3 switch, so `src` has the shortest wire. The four group bridges (cap_mim_m3_1) lie over the
row. The shaper's sixteen unit capacitors lie in one row on one bottom plate, which is `out`, with
lobes b, c and d in mirrored pairs about its centre and the single units of a and e at its ends.

Each drawn cell and the channel have their own configuration of kind analog, with DRC in Magic
and KLayout, LVS in netgen, extraction and rows on that block alone. The figures below are from
the extractions, in the same CI run as the results. The leaves' rows hold the plan's budgets.

| configuration | area (um2) | row | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| `signoff/squarer.toml` | 44.1 | delay from a 100 ps edge, at most 40 ps at tt | 70.9 | | | missed, pending |
| | | output rise time, at most 80 ps | 45.0 | 59.7 | 40.1 | met |
| `signoff/delay_pair.toml` | 265.6 | full scale between two fixed kit ladders, 150 to 300 ps | 238.9 | 336.9 | 195.8 | missed, pending |
| `signoff/ladder.toml` | 1575 | resistance DNL at DC, at most 0.5 LSB | 0.59 | 0.90 | 0.44 | missed, pending |
| `signoff/oneshot.toml` | 223.4 | pulses missed or extra, armed and disarmed, at most 0 | 0 | 0 | 0 | met |
| | | pulse width, 75 to 90 ps at tt | 114.1 | | | missed, pending |
| `signoff/taps.toml` | 885.0 | mean tap spacing, 75 to 90 ps at tt | 120.7 | | | missed, pending |
| | | spread of the four spacings, at most 10% | 17.4 | 23.8 | 10.2 | missed, pending |
| `signoff/shaper.toml` | 2301.3 | amplitude from the drawn tap chain, at least 60 mVpp | 215.2 | 164.4 | 234.0 | met |
| `signoff/header.toml` | 3775.2 | rail ramp, at least 2 ns | 2.80 | 3.69 | 2.34 | met |
| | | rail settled within 1%, at most 15 ns | 6.55 | 8.95 | 5.30 | met |
| | | average drop under a pulsed load, at most 20 mV at tt | 3.00 | | | met |
| | | leakage asleep, at most 160 nA at ff_hot | | | 0.093 | met |
| `signoff/channel.toml` | 13436 | amplitude at code 8, at least 60 mVpp | 208.5 | 156.4 | 228.0 | met |

Every configuration is clean in DRC (Magic and KLayout) and matches in LVS. The `taps` and
`shaper` testbenches drive their cells from the drawn squarer, delay pair, ladder at code 8,
oneshot and tap chain, and load them with the next drawn block and the port, so every cell of
the chain is listed, drawn and extracted in those two configurations. The ladder's and the
delay pair's rows miss for the reasons that `signoff/pending` gives. The oneshot's pulse and the
tap spacing grew by about a quarter once drawn, together, so the pulse still matches the lobe
spacing, and the squarer's delay is set mostly by the 100 ps trigger edge. The design notes
record each block's failures while drawing, the extracted capacitance of every budgeted net
against its budget, and the figures that the drawn channel moved.

## Use

On a fresh machine with the tools below, these two commands set the IP up and run it:

```
make typical    # sets up build/venv, builds the sequencer and every drawn cell, and runs the whole channel at tt
make test       # tests the measurement code
```

The project needs ngspice 45, Icarus Verilog, Verilator 5, Yosys, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout, Python 3 with venv, the sky130A
PDK under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run whose
last line is SIGNOFF PASS is signed off. `make setup` installs NumPy, Matplotlib and pytest from
PyPI into `build/venv`, and every target that runs Python or a testbench makes it first.

```
make all        # the Python packages, the sequencer for ngspice's d_cosim and every drawn cell
make layout     # every leaf and then the channel, into build/layout/
make picture    # renders doc/channel.png and doc/core.png from the drawn cells
make resistance # the wiring resistance of the drawn ladder at every code and of the shaper's supply
make seq        # the sequencer's testbench in Icarus and Verilator, its reset test and a netlist run
make flow       # the sequencer through the OpenROAD flow, into build/flow/
make crossings  # each block's shortest testbench once at every crossing
make signoff    # every row at every corner, the mismatch run and the planted faults
make plots      # the datasheet's curves and table of rows from the last signoff run
```

`.ci/run` installs what it needs, builds, runs the tests and runs `signoff run` on every
configuration in `signoff/`, renders the datasheet's curves from that run into `build/plots/`,
then prints `signoff/pending`. The runs below were made on clean clones with an empty HOME, on
one kind of machine: an AMD EPYC (family 25, model 1) with 8 virtual cores under KVM, with the
CPU time from `/usr/bin/time -v`. The first two ran on one machine in one session, the next three
on another machine of the same kind in a later session, and the last in a third session.

| commit | wall time | CPU time | user | system |
|---|---|---|---|---|
| 79a6ecb, before the time-step change | 14 min 13 s | 89.4 min | 5277.9 s | 88.9 s |
| 4d3f17f | 7 min 14 s | 32.6 min | 1896.7 s | 59.1 s |
| 4d3f17f, again | 8 min 18 s | 36.9 min | 2149.2 s | 63.9 s |
| fa243cf, with the mixed passive crossings and the three-code model | 9 min 9 s | 38.9 min | 2259.7 s | 74.8 s |
| 38bed08, the same circuits | 8 min 34 s | 38.7 min | 2252.2 s | 72.2 s |
| 0ae5f5e, the same circuits | 8 min 13 s | 37.2 min | 2157.5 s | 72.3 s |

On the first machine the CPU time fell to 36% of what it was, with every row, corner, mismatch sample, crossing and
planted fault still run. On the 2.0 GHz Xeon on which the earlier run took 242 minutes of CPU
time, the same share is about 88 minutes, or about 44 minutes on two cores. On the second
machine the three mixed passive crossings, the model's third pair run and the oneshot that now
loads the delay testbenches added 5.5% of CPU time (2334.5 against 2213.2 s), which scales to
about 47 minutes on two cores of that Xeon. The run on fa243cf ended SIGNOFF PASS on `signoff/stillpulse.toml`,
`signoff/channel.toml`, `signoff/header.toml` and `signoff/shaper.toml` and SIGNOFF OPEN on the
other six configurations, and `make test` (which runs `make resistance`) passed 292 tests. The
run on 38bed08, after a stricter check in the model's fit and the records, gave the same figures
and ends, and 294 tests passed. The run on 0ae5f5e, whose changes touch documents and one
message of `make resistance`, gave the same table of rows, crossings and model parameters, the
same ends, and 294 tests passed. The datasheet's figures at each corner come from it.

## Blocks

| block | design |
|---|---|
| `squarer` | two static inverters, 1 and 2 um |
| `delay_pair` | two inverters; the first NMOS's source is `src`, its output `stage` carries an nfet gate load and is read by a wide output inverter with a low switching point |
| `ladder` | 15 res_high_po units (W 2.85 um, L 0.51 um) in series groups of 8, 4, 2 and 1 from `src`, each bypassed by an nfet (4, 8, 16 and 32 um for bits 3 to 0) and bridged by a cap_mim_m3_1 |
| `oneshot` | precharged node with a MIM, a pseudo-NMOS NAND of trigger, node and `arm`, and an inverter, held off while `arm` is low |
| `taps` | one inverter for tap a, then four three-inverter cells for taps b to e, alternating in polarity |
| `shaper` | for each tap a pre-driver and a lobe driver at one fanout, into 1, 4, 6, 4 and 1 unit MIM capacitors (2 um by 2 um) on `out`; drive nodes held at their idle level while `arm` is low, res_high_po keepers on the lobe nodes for the rail's ramp, vdd and vss bands with a via stack beside each lobe driver, and MOS decoupling beside the drivers |
| `header` | pfet power switch (W 240 um, L 0.25 um) with 19 pF of MOS decoupling on `vddv` in twenty equal instances, and a gate driver that ramps the rail in 2 ns or more |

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
It passes `en` through one synchronising flop into a Gray-coded state register, and decodes
`sleep` and `arm` from that register, so the synchroniser reaches one flop and one bit changes at
each transition. It wakes the channel on the second clock edge after `en` rises, arms it one
clock later, and disarms and sleeps it after `en` falls.

| state | code | sleep | arm | leaves when |
|---|---|---|---|---|
| SLEEP | 00 | 1 | 0 | en is seen high |
| WAKE | 01 | 0 | 0 | SETTLE clocks (1) have passed |
| ARMED | 11 | 0 | 1 | en is seen low |
| DRAIN | 10 | 0 | 0 | one clock later |

## Layout of the sources

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and `channel.spice`, which wires them |
| `layout/` | the Magic Tcl script of each leaf and of the channel, the drawing procedures they share, and the script that renders the pictures |
| `rtl/` | the sequencer |
| `model/` | the channel's real-number model, the driver that steps it through the codes, and the block decks of the `model` testbench |
| `tb/` | the sequencer's self-checking testbench and its reset test |
| `flow/` | the script, settings and constraints that run the sequencer through the OpenROAD flow |
| `benches/` | ngspice testbenches: `sweep`, `channel` and `standby` for the rows, one for each drawn cell's own rows (`squarer`, `pair`, `ladder`, `oneshot`, `taps`, `shaper`, `header` and `port` for the channel), `delay` and `pulse` for the blocks |
| `stillpulse/` | the measurements that the testbenches run on their records, the command testbenches `model` and `seq`, the flow's figure reader, and the datasheet's table and curves |
| `tests/` | tests of the measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its curves, the design review, the design notes and the pictures of the channel and the core |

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

The `channel` testbench runs the sequencer in d_cosim through a whole burst. The armed triggers
come from `en`, `rst_n` and the clock by the sequencer's state table, never from `arm` itself: a
trigger is armed when the table has `arm` high after the last clock edge before it. The record
must reach 60 ns after `en` falls and hold at least 8 armed triggers. An armed pulse is in spec
when it has at least 60 mVpp and lies within 5 ps of the last armed pulse of at least 60 mVpp,
which is half an LSB at the smallest full scale that the rows allow. `pulse_errors` counts the
armed triggers without an in-spec pulse, each run of 1 ns windows with more than 30 mVpp at the
port outside 0.5 ns either side of each armed pulse's energy centroid, and each clock period in
which `sleep` at the header, from 1 ns after the edge, is not within 2% of the level that the
table gives. The wake-up time runs from `en` to the energy centroid of the first in-spec pulse.
The power is the channel's supply power over whole periods from the third armed trigger to the
last. `arm_dip_mv` is the largest fall of `arm` under its median level from the first armed
trigger to 3 ns after the last. `vddv_dip_mv` is the largest fall of the gated rail under its
level at an armed trigger, within 3 ns of that trigger.

The testbenches let the truncation error set the time step (`chgtol=1e-16`, a truncation ratio of
1, or 2 in `sweep`, and a 200 ps ceiling), so the step is a few picoseconds through each edge and
pulse and long between them. Against a run forced to 1 ps steps the `sweep` delays agree within
0.1 ps. `standby` keeps a
forced 20 ps step, because its leakage of about 0.1 nA is the integral of the trigger's coupled
charge over many edges.

The `model` testbench runs at each corner. It takes the model's parameters from block runs on the
same netlists as the rows, writes them into its run folder, runs the model in Icarus and
Verilator, runs the transistors' delay against code (squarer, delay pair and ladder into the
drawn one-shot), and prints `delay_error_pct`, the largest difference over the 16 codes in
percent of the transistors' full scale. The datasheet describes each block run.

The `seq` testbench builds everything from source in its run folder. It runs the sequencer's
testbench in Icarus at SETTLE of 1 and 2, in Verilator, and in Icarus on a Yosys netlist of
sky130_fd_sc_hd cells, and the reset test in Icarus. `failures` adds up the four runs' failures,
any FSM recoding in the synthesis and any count other than one of the flops behind the
synchroniser's first stage. `reset_unknowns` counts the outputs still X or Z after reset.

The `flow` testbench runs the OpenROAD flow on sky130hd from the RTL. It repairs and times the
sequencer at the kit's ss views at 1.60 V and ff views at 1.95 V, each at -40 C and 100 C, with a
5% derate, because at 1.60 V the cold view is the slower. `violations` adds up routing DRC
errors, antenna violations, slew, capacitance and fanout violations, and the KLayout DRC markers
of the finished layout, and the slacks are the worst over the four views.
