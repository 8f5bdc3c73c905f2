# stillpulse

stillpulse is one channel of an impulse-radio UWB timed-array transmitter in SKY130, built for a
wearable contactless respiration and heartbeat radar. A trigger is squared, delayed by a 4-bit
code in near-equal steps and turned into one fifth-derivative Gaussian pulse at a 50 ohm antenna
port behind a 0.3 pF pad. The delay is set by a switched res_high_po ladder in the source of the
first pull-down of an inverter pair, so each code adds a resistor step rather than a switched
capacitor. A SystemVerilog sequencer powers the channel up for a burst and down after it.

```
                 +----------------------------- channel -------------------------------+
  en, clk,       |  header (vddv): one gated rail for every block below                 |
  rst_n          |                                                                     |
    |            |                                                                     |
 [sequencer]     |  trig -> squarer -> delay_pair -> oneshot -> taps -> shaper -> out --+--+-- 50 ohm
    | sleep, arm |                        | src        ^ arm     a..f                  |  +-- 0.3 pF
    +--buffers-->|                     ladder <- d[3:0]                                |
                 +---------------------------------------------------------------------+
```

## Results

Every figure below is from the schematic with estimated wire loads, made by
`signoff run signoff/stillpulse.toml` (the `sweep`, `channel` and `standby` testbenches). Nothing
is drawn yet, so no figure comes from an extracted layout, and none comes from the model.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| pulse errors in a burst (pulses) | 0 | 0 | 0 | 0 | 0 | 0 |
| enable to first in-spec pulse (ns) | at most 50 | 35.3 | 35.6 | 35.6 | 35.1 | 35.1 |
| average power, code 8 (mW) | at most 1.2 | 0.373 | | | | |
| standby current (nA) | at most 200 | | | | | 0.058 |
| full scale (ps) | 150 to 300 | 207.7 | 291.1 | 249.5 | 168.5 | 158.1 |
| DNL (LSB) | at most 0.5 | 0.18 | 0.27 | 0.22 | 0.23 | 0.27 |
| INL (LSB) | at most 1 | 0.55 | 0.69 | 0.61 | 0.48 | 0.41 |
| amplitude, worst code (mVpp) | at least 60 | 102.0 | 74.4 | 73.3 | 130.6 | 122.3 |
| -10 dB bandwidth (GHz) | at least 1.5 | 4.65 | 3.36 | 3.38 | 5.95 | 5.73 |
| content below 1 GHz under peak (dB) | at least 20 | 28.7 | 22.4 | 23.5 | 36.2 | 22.6 |

In the mismatch run (30 fixed seeds at tt) the worst DNL is 0.44 LSB and the worst INL 0.70 LSB.
The stretch rows give 102.0 mVpp at tt (met) and a DNL of 0.27 LSB at ff_hot against 0.25
(missed).

The rows that rest on parts not built yet (the model's agreement, the sequencer's testbench and
its OpenROAD flow) are open, and `signoff/pending` lists them with every other part still to come,
among them the layout.

## Use

The project needs ngspice 45, Icarus Verilog, Python 3 with NumPy and pytest, the sky130A PDK
under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a run whose
last line is SIGNOFF PASS is signed off.

```
make all       # builds the sequencer for ngspice's d_cosim
make typical   # runs the whole channel at the typical corner and prints its figures
make test      # tests the measurement code
make signoff   # every row at every corner, the mismatch run and the planted faults
```

`.ci/run` installs what it needs, builds, runs the tests and runs `signoff run` on every
configuration in `signoff/`, then prints `signoff/pending`. A whole CI run on a clean clone took
2 minutes 35 seconds on 8 cores, of which `signoff run` took 2 minutes 20 seconds.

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
| `rtl/` | the sequencer |
| `benches/` | ngspice testbenches: `sweep`, `channel` and `standby` for the rows, `delay`, `ladder` and `pulse` for the blocks |
| `stillpulse/` | the measurements that the `sweep` and `channel` testbenches run on their records |
| `tests/` | tests of the measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |

## Measurements

The `sweep` testbench fires one warm-up trigger and then one trigger for each code from 0 to 15.
Each pulse is taken from its trigger to 8 ns later at 1 ps, and the record must start and end
within 5% of the pulse's peak of zero. Each delay against code 0 comes from cross-correlation
with the code-0 pulse, refined by a parabola. The full scale is the code-15 delay less the code-0
delay and the LSB a fifteenth of it, so DNL and INL are endpoint-fit. The spectrum is the FFT of
the record zero-padded to 65536 points. The -10 dB bandwidth is the width of the contiguous band
around the peak within 10 dB of it, and the low-band figure is the peak less the highest level
from 0 to 1 GHz. Each row takes the worst code.

The `channel` testbench runs the sequencer in d_cosim through a whole burst. A trigger counts as
armed when `arm` is high at its rising edge. An armed pulse is in spec when it has at least
60 mVpp and lies within 5 ps of the last armed pulse, which is half an LSB at the smallest full
scale that the rows allow. `pulse_errors` counts the armed triggers without an in-spec pulse and
each run of 1 ns windows, outside the 3 ns after every armed trigger, with more than 30 mVpp at
the port. The wake-up time runs from `en` to the energy centroid of the first in-spec pulse. The
power is the channel's supply power over whole periods from the third armed trigger to the last.
