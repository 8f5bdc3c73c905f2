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
signoff/stillpulse.toml`. The ladder and the delay pair are drawn and simulated from their
extracted layouts. The other blocks are still simulated from their schematics with estimated wire
loads, and the nets between blocks carry estimated loads until the whole channel is drawn.
`signoff` labels the channel's rows "met on the schematic" for that reason, and its note names
the blocks that are not drawn.

Figures from the CI run of .ci/run on commit 3880f1b, on a clean clone with an empty HOME.

| Row | Figure | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| function_typical | missed, extra or out-of-spec pulses in a whole enable-burst-sleep cycle | at most 0 pulses | 0 | tt | met | transistors: extracted core, other leaves schematic, sequencer RTL in d_cosim |
| function | missed, extra or out-of-spec pulses in a whole enable-burst-sleep cycle | at most 0 pulses | 0 | tt | met | transistors: extracted core, other leaves schematic, sequencer RTL in d_cosim |
| wake | enable to the first in-spec pulse, sequencer in d_cosim | at most 50 ns | 35.7 | ss_cold | met | transistors: extracted core, other leaves schematic, sequencer RTL in d_cosim |
| power | average supply power at 100 MHz repetition, mid-scale code | at most 1.2 mW | 0.2474 | tt | met | transistors: extracted core, other leaves schematic, sequencer RTL in d_cosim |
| standby | channel supply current asleep, sequencer cells excluded | at most 200 nA | 0.07199 | ff_hot | met | transistors: extracted core, other leaves schematic |
| dnl | delay DNL, endpoint fit, all 16 codes | at most 0.5 LSB | 0.2593 | ff_cold | met | transistors: extracted core, other leaves schematic |
| inl | delay INL, endpoint fit, all 16 codes | at most 1 LSB | 0.8555 | ff_cold | met | transistors: extracted core, other leaves schematic |
| dnl_mismatch | delay DNL in the fixed-seed mismatch run | at most 0.5 LSB | 0.3108 | tt sample 12 | met | transistors: extracted core, other leaves schematic |
| inl_mismatch | delay INL in the fixed-seed mismatch run | at most 1 LSB | 0.4522 | tt sample 7 | met | transistors: extracted core, other leaves schematic |
| fullscale | delay at code 15 less delay at code 0 | 150 to 300 ps | 154.9 to 291.5 | ff_hot, ss_cold | met | transistors: extracted core, other leaves schematic |
| amplitude | peak-to-peak pulse amplitude into the loaded port, every code | at least 60 mV | 178.2 | ss_cold | met | transistors: extracted core, other leaves schematic |
| bandwidth | -10 dB bandwidth of one pulse's spectrum, every code | at least 1.5 GHz | 3.131 | ss_cold | met | transistors: extracted core, other leaves schematic |
| lowband | how far the highest content below 1 GHz lies under the spectral peak | at least 20 dB | 34.04 | ss_cold | met | transistors: extracted core, other leaves schematic |
| model_agreement | model delay against transistor delay, worst code | at most 5 % of full scale | 7.562 | ff_cold | missed | model against transistors (extracted core, other leaves schematic) |
| seq_bench | self-checking bench of the sequencer around the model, Icarus and Verilator | at most 0 failures | 0 | no corners | met | RTL in Icarus and Verilator, with the model |
| seq_reset | outputs still unknown after reset, in Icarus | at most 0 outputs | 0 | no corners | met | RTL in Icarus and Verilator, with the model |
| flow_violations | routing and DRC violations of the sequencer from the kit's stock OpenROAD flow | at most 0 violations | 0 | worst of four kit views | met | routed layout from OpenROAD |
| setup_slack | worst setup slack of the sequencer, slow and fast corners, 5% derate | at least 0 ns | 1.233 | worst of four kit views | met | routed layout from OpenROAD |
| hold_slack | worst hold slack of the sequencer, slow and fast corners, 5% derate | at least 0 ns | 0.1019 | worst of four kit views | met | routed layout from OpenROAD |
| amplitude_stretch | sweep.vpp_mv | at least 100 mV | 228.8 | tt | met (stretch) | transistors: extracted core, other leaves schematic |
| dnl_stretch | sweep.dnl_lsb | at most 0.25 LSB | 0.2593 | ff_cold | missed (stretch) | transistors: extracted core, other leaves schematic |

Every binding row is met except the model's agreement with the transistors, which misses 5% at
tt, ff_cold and ff_hot. It stays in `signoff/pending` after four recorded attempts, and the
design notes give the analysis. All four planted faults are caught: the ladder's group 4 built
from three units (by `dnl`), the delay pair's stage load at minimum length (by `fullscale`), and
`arm` decoded from the sequencer's next state (by `seq_bench`) in `signoff/stillpulse.toml`, and
the bit-1 switch on the wrong tap (by LVS) in `signoff/ladder.toml`.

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
netgen, extraction and one row on that block alone. The figures below are from the extracted
cells, in the same CI run as the results.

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

The project needs ngspice 45, Icarus Verilog, Verilator 5, Yosys, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout, Python 3 with NumPy, Matplotlib
and pytest, the sky130A PDK under `$PDK_ROOT`, and the `signoff` command, which is the project's
sign-off. Only a run whose last line is SIGNOFF PASS is signed off.

```
make all        # builds the sequencer for ngspice's d_cosim and the drawn core
make layout     # the drawn core alone, into build/layout/
make picture    # renders doc/core.png from the drawn core
make typical    # runs the whole channel at the typical corner and prints its figures
make test       # tests the measurement code
make seq        # the sequencer's testbench in Icarus and Verilator, its reset test and a netlist run
make flow       # the sequencer through the OpenROAD flow, into build/flow/
make crossings  # each block's shortest testbench once at every crossing
make signoff    # every row at every corner, the mismatch run and the planted faults
make plots      # the datasheet's curves and table of rows from the last signoff run
```

`.ci/run` installs what it needs, builds, runs the tests and runs `signoff run` on every
configuration in `signoff/`, renders the datasheet's curves from that run into `build/plots/`,
then prints `signoff/pending`. A whole CI run on a clean clone with an empty HOME took 9 minutes
21 seconds on 8 cores (commit f34a448), and ended SIGNOFF OPEN on all four configurations.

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
| `layout/` | the Magic Tcl scripts of the drawn cells, the drawing procedures they share, and the script that renders the picture |
| `rtl/` | the sequencer |
| `model/` | the channel's real-number model, the driver that steps it through the codes, and the block decks of the `model` testbench |
| `tb/` | the sequencer's self-checking testbench and its reset test |
| `flow/` | the script, settings and constraints that run the sequencer through the OpenROAD flow |
| `benches/` | ngspice testbenches: `sweep`, `channel` and `standby` for the rows, `ladder` and `pair` for the drawn cells' own rows, `delay` and `pulse` for the blocks |
| `stillpulse/` | the measurements that the testbenches run on their records, the command testbenches `model` and `seq`, the flow's figure reader, and the datasheet's table and curves |
| `tests/` | tests of the measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its curves, the design review, the design notes and the picture of the core |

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
last.

The `model` testbench runs at each corner. It takes the model's parameters from block runs on the
same netlists as the rows, writes them into its run folder, runs the model in Icarus and
Verilator, runs the transistors' delay against code (squarer, delay pair and ladder into a
one-shot input), and prints `delay_error_pct`, the largest difference over the 16 codes in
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
