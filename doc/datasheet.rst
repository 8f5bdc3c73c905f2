stillpulse datasheet
====================

stillpulse is one channel of an impulse-radio UWB timed-array transmitter in SKY130. A trigger
edge is squared, delayed by a 4-bit code in near-equal steps and turned into one
fifth-derivative Gaussian pulse at a 50 ohm antenna port behind a 0.3 pF pad. The delay is set
by a switched res_high_po ladder in the source of the first pull-down of an inverter pair. The
pulse is summed at the port from unit MIM capacitors, each driven rail to rail from one tap of a
delay chain. A synchronous sequencer powers the channel up for a burst of triggers and down after
it, so the channel draws only leakage between bursts.

.. figure:: channel.png
   :width: 90%

   The drawn channel, from ``make picture``: the header strip along the north side, the ladder
   and the delay pair (upside down) with the squarer, the oneshot and the tap chain, and the
   shaper at the south side, with supply spines down both sides.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V. The channel's blocks run from ``vddv``, an internal rail gated by the header.
   * - ``trig``
     - input
     - trigger; each rising edge fires one pulse while the channel is armed
   * - ``d3`` to ``d0``
     - input
     - delay code, static CMOS levels, code 0 is the shortest delay
   * - ``sleep``
     - input
     - high turns the header off and holds the channel in standby
   * - ``arm``
     - input
     - high lets a trigger fire; low holds the one-shot and the output drivers idle
   * - ``out``
     - output
     - pulse into the 50 ohm port and its 0.3 pF pad

The sequencer has the pins below. Its ``sleep`` and ``arm`` reach the channel through
sky130_fd_sc_hd__buf_2 buffers.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - ``clk``
     - input
     - 100 MHz clock
   * - ``rst_n``
     - input
     - reset, asserted low asynchronously and released on the second clock edge after it rises
   * - ``en``
     - input
     - burst enable, asynchronous to ``clk``
   * - ``sleep``, ``arm``
     - output
     - registered, change just after rising clock edges

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - supply ``vdd``
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - clock
     - 100 MHz, 100 ps edges, from 50 ohm
   * - trigger
     - rises 5 ns after each rising clock edge and falls 2.5 ns later, 100 ps edges, from 50 ohm
   * - load on ``out``
     - 50 ohm in parallel with 0.3 pF

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C), ff_cold
(1.98 V, 0 C) and ff_hot (1.98 V, 70 C). The slow corners take the kit's high resistor and
capacitor models and the fast corners the low ones.

Sequencer
---------

The sequencer passes ``en`` through one synchronising flop into a Gray-coded state register, and
``sleep`` and ``arm`` are decoded from that register. The synchroniser's first stage therefore
reaches one flop, and one state bit changes at each transition, so neither output glitches.
SETTLE is 1 clock.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - ``sleep``
     - ``arm``
     - Leaves when
   * - SLEEP
     - 00
     - 1
     - 0
     - ``en`` is seen high
   * - WAKE
     - 01
     - 0
     - 0
     - SETTLE clocks have passed
   * - ARMED
     - 11
     - 0
     - 1
     - ``en`` is seen low
   * - DRAIN
     - 10
     - 0
     - 0
     - one clock later, so that a pulse in flight ends

Reset is asserted asynchronously and released on the second clock edge after ``rst_n`` rises,
and it forces SLEEP with both outputs known. With ``en`` rising 0.5 ns after a clock edge, the
slowest phase, ``sleep`` falls 19.5 ns later, ``arm`` rises one clock after that, and the first
armed trigger follows 5 ns later. The header brings ``vddv`` within 2% of the supply before
``arm`` rises, so the first armed trigger gives an in-spec pulse. After ``en`` is seen low,
``arm`` falls on the next edge and ``sleep`` rises one clock later.

.. figure:: wake.png
   :width: 90%

   Wake-up of a burst at tt: ``en``, ``arm`` and the port.

Characteristics
---------------

Every row of the specification is listed below with its worst figure over the five corners (or
over the 30 fixed-seed mismatch samples at tt), the corner where it falls, and its source. Every
block is drawn, and the testbenches of the rows simulate the whole channel's flat extraction,
the wires between the blocks included, with the sequencer's kit buffers extracted from the
kit's own layout. The extraction is of capacitance only. ``make resistance`` extracts the drawn
ladder and shaper again with their wiring as resistors. It compares the ladder's DC resistance
from ``src`` with and without the wiring, and measures no delay: the ladder's wiring adds 2.98% to
its resistance from code 0 to code 15 at tt (2.69% at ss_cold) and up to 0.10 LSB to one
resistance step. The shaper's supply pins reach each lobe driver through 0.47 to 2.29 ohm. Every figure of the table comes from
one ``signoff run signoff/stillpulse.toml``, the one named in its caption, and no figure of it
comes from the model alone. The table is written by
``python3 -m stillpulse.datasheet`` from that run's values, and the curves below are rendered by
``python3 -m stillpulse.plots`` from its records (``make plots``). The picture of the channel comes
from ``make picture``.

.. include:: figures.rst

Every binding row is met. The stretch row on DNL is missed by 0.074 LSB at ff_cold and by
0.058 LSB at ff_hot, and the stretch row on amplitude is met. The mismatch rows take 30 fixed seeds at tt.
The sequencer's rows come from its testbench (no corners) and from the flow, whose slacks are the
worst over the kit's ss views at 1.60 V and ff views at 1.95 V, each at -40 C and 100 C, with a
5% derate.

The figures at each corner, from the CI run of .ci/run on commit 0ae5f5e, on a clean clone with
an empty HOME, on the extracted channel (the last row is the model against the extracted leaves).
Its table of rows reads the same, figure for figure, as that of the run on fa243cf above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - full scale (ps)
     - 187.0
     - 290.3
     - 239.1
     - 158.7
     - 151.8
   * - DNL (LSB)
     - 0.22
     - 0.23
     - 0.24
     - 0.32
     - 0.31
   * - INL (LSB)
     - 0.36
     - 0.40
     - 0.40
     - 0.89
     - 0.82
   * - amplitude, worst code (mVpp)
     - 208.2
     - 156.4
     - 162.4
     - 235.2
     - 227.8
   * - -10 dB bandwidth (GHz)
     - 3.67
     - 2.50
     - 2.73
     - 4.54
     - 4.63
   * - content below 1 GHz under the peak (dB)
     - 41.5
     - 23.8
     - 25.4
     - 41.0
     - 41.4
   * - enable to first in-spec pulse (ns)
     - 35.5
     - 35.9
     - 35.9
     - 35.3
     - 35.3
   * - pulse errors in a burst
     - 0
     - 0
     - 0
     - 0
     - 0
   * - average power, code 8 (mW)
     - 0.305
     -
     -
     -
     -
   * - standby current (nA)
     -
     -
     -
     -
     - 0.125
   * - model less transistors, worst code (% of full scale)
     - 2.47
     - 2.02
     - 2.12
     - 2.16
     - 1.97

Beyond the five corners the channel was run at eleven crossings of process skew, supply,
temperature and passives, three of them with resistors and capacitors moved apart
(``signoff/crossings.toml``, extracted channel, the same figures in both CI runs named above). Every row holds there except INL at
ff, 1.98 V, 70 C with high passives (1.19 LSB) and at ff, 1.98 V, 0 C with low resistors and high
capacitors (1.06 LSB), and the full scale at ff, 1.98 V, 70 C with low resistors and high
capacitors (143.2 ps) and at ss, 1.62 V, 0 C with high resistors and low capacitors (301.5 ps).
INL also misses 1 LSB at ff, 1.98 V, 0 C with high passives. The design notes record the
structures tried.

Stability and start-up
----------------------

The channel has no feedback amplifier and no self-biased block, so no stability or start-up row
applies. The oneshot's only loop is its output discharging its own precharged node, and it fires
once for each armed rising edge. ``function`` on ``channel`` shows this at every corner: it
counts every armed trigger without one in-spec pulse and every loud 1 ns window outside 0.5 ns of
each armed pulse, so a second firing is an error. The oneshot's own row ``firing_errors`` in
``signoff/oneshot.toml`` counts every armed edge without exactly one pulse and every pulse while
disarmed. Power-up from sleep is shown by ``wake`` on ``channel`` and by the header's own rows
``ramp`` and ``settle`` in ``signoff/header.toml``.

Delay
-----

The delay from ``trig`` to the delay pair's output grows with the code in near-equal steps. A
code adds series res_high_po units in the source of the first stage's pull-down, so the step
follows the unit's resistance times the stage's load, and the full scale spreads less over the
corners than either would alone.

.. figure:: delay.png
   :width: 90%

   Delay against code at the five corners, from the ``model`` testbench: transistors (points,
   squarer, delay pair and ladder into the drawn oneshot) and the model at that corner's
   parameters (lines), and their difference in percent of the transistors' full scale.

Pulse
-----

.. figure:: pulse.png
   :width: 90%

   The pulse at code 8 and its spectrum at tt and at the corner of the lowest bandwidth, from
   ``sweep``.

The pulse is the charge of unit MIM capacitors with weights 1, 4, 6, 4 and 1, driven rail to rail
from five taps of alternating polarity, so it carries no net area at any P/N ratio. Its centre
lies 574.7 ps after the delay pair's edge at tt (432.4 ps at ff_cold to 826.6 ps at ss_cold), the
latency that the ``model`` testbench's pulse runs give in the table under Model.

Model
-----

``model/channel_model.sv`` is a real-number model of the channel for system simulation. It runs in
Icarus Verilog and Verilator.

.. math::

   t_d(\mathrm{code}) = t_0 + k\,R(\mathrm{code}) - m\,\frac{M(\mathrm{code})}{R(\mathrm{code})}

   t_\mathrm{wake} = t_\mathrm{sync} + \mathrm{SETTLE}\,T_\mathrm{clk} + t_\mathrm{rail}

R is the ladder's resistance seen from ``src`` and M its first moment, the low-frequency slope of
its impedance, so M/R is the ladder's input time constant. The charge that the ladder's nodes take
from the stage while it falls is about the ``src`` level times M/R², and the current is the level
over R, so the stage gains about M/R. The pulse's centre follows the delay pair's edge by a fixed
latency with a fixed amplitude, and
the channel fires only while ``arm`` is high and ``sleep`` has been low for the rail's settling
time. Its ports are ``trig``, ``code``, ``sleep``, ``arm``, ``delayed``, ``pulse`` and
``pulse_vpp_mv``. Its built-in parameters are those of tt. ``+channel_params=FILE`` replaces them
with lines of ``name value`` (``t0_ps``, ``k_ps_per_ohm``, ``m``, ``r0_ohm`` to ``r15_ohm``,
``moment0_ohm_ps`` to ``moment15_ohm_ps``, ``latency_ps``, ``vpp_mv`` and ``rail_ns``). A missing, repeated, unknown or garbled name stops
the simulation.

The ``model`` testbench takes every parameter from block runs at the corner that it is given, on
the same netlists as the rows, then runs the model in both simulators and the transistors' delay
against code, and compares them code by code.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - R(code), M(code)
     - an AC run at 100 MHz of the ladder alone at every code, ``src`` held at 0.15 V: R is the
       real part of its impedance and M the imaginary part over minus the angular frequency
   * - t0, k, m
     - the squarer, delay pair and ladder into the one-shot, with the ladder held at codes 0, 7
       and 15, solved exactly at those three codes
   * - amplitude, latency
     - the one-shot, tap chain and shaper into the loaded port (latency from the delay pair's
       edge to the pulse's energy centre)
   * - rail settling
     - the whole channel idle, from ``sleep`` falling to ``vddv`` within 2% of the supply

The parameters that each corner's block runs gave, and the model's worst difference from the
transistors, from the ``model`` testbench in the CI run on fa243cf (the run on 0ae5f5e gives the
same figures):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - t0 (ps)
     - 231.8
     - 321.0
     - 324.6
     - 173.7
     - 180.7
   * - k (ps/kohm)
     - 74.35
     - 93.13
     - 80.11
     - 78.68
     - 74.74
   * - m
     - 0.229
     - 0.077
     - 0.117
     - 0.379
     - 0.339
   * - R(0) (ohm)
     - 376.6
     - 454.0
     - 536.6
     - 282.7
     - 338.1
   * - R(15) (ohm)
     - 3002
     - 3354
     - 3407
     - 2599
     - 2639
   * - M/R at code 0 (ps)
     - 18.0
     - 24.1
     - 28.0
     - 12.4
     - 14.7
   * - M/R at code 7 (ps)
     - 97.5
     - 116.3
     - 118.5
     - 78.8
     - 80.2
   * - M/R at code 15 (ps)
     - 120.6
     - 146.3
     - 149.1
     - 95.7
     - 97.5
   * - amplitude (mVpp)
     - 215.1
     - 163.5
     - 168.5
     - 241.7
     - 234.4
   * - latency (ps)
     - 574.7
     - 826.6
     - 815.6
     - 432.4
     - 447.4
   * - rail settling (ns)
     - 6.30
     - 8.24
     - 9.00
     - 4.72
     - 5.11
   * - wake-up, t_sync + SETTLE T_clk + t_rail (ns)
     - 26.3
     - 28.2
     - 29.0
     - 24.7
     - 25.1
   * - model less transistors, worst code (% of full scale)
     - 2.47
     - 2.02
     - 2.12
     - 2.16
     - 1.97

The model meets its 5% at every corner, worst at codes 2 to 4 and 10, where it reads short by
up to 2.5% of full scale. Its ladder charge term carries what one resistance per code missed: the
group bridges even the step from code 7 to 8 in the transient and steepen every step above code
8, and m, the share of the ladder's input time constant that reaches the delay, grows from 0.08
at ss_cold to 0.38 at ff_cold. For timing within one LSB, use the transistor figures.

The model's wake-up counts one clock for the synchroniser, one for SETTLE and the rail's settling
from ``sleep`` falling. The ``channel`` testbench's 35.3 to 35.9 ns adds the phase of ``en``
(0.5 ns after an edge there), the 5 ns from ``arm`` to the trigger and the pulse's latency.

Sequencer timing
----------------

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - ``en`` sampled high to ``sleep`` low
     - one clock edge after the sampling edge
   * - ``sleep`` low to ``arm`` high
     - one clock (SETTLE)
   * - ``sleep`` low to ``vddv`` within 2% of ``vdd``
     - 4.7 to 9.0 ns over the corners (``model``)
   * - ``en`` sampled low to ``arm`` low
     - one clock edge after the sampling edge
   * - ``arm`` low to ``sleep`` high
     - one clock (DRAIN)
   * - ``en`` to the first in-spec pulse, ``en`` 0.5 ns after an edge
     - 35.3 to 35.9 ns over the corners (``channel``)

Logic sign-off
--------------

The ``seq`` testbench checks the sequencer around the channel model in Icarus (SETTLE of 1 and
2), in Verilator, and in Icarus on a Yosys netlist of sky130_fd_sc_hd cells: no pulse while
asleep or before ``arm``, the first in-spec pulse within 50 ns of ``en``, one pulse at the model's
delay on every armed trigger, ``en`` dropped in WAKE and in ARMED, ``en`` toggled back within a
clock, reset asserted mid-burst and released with ``en`` high at four phases, and two bursts back
to back. It also fails on any FSM recoding by Yosys and on more than one flop behind the
synchroniser. Its reset test counts the outputs still X or Z after reset, from power-up and from
mid-run, with ``clk`` and ``en`` at 0, 1 or X during reset. Both counts were 0.

The OpenROAD flow on sky130hd routes the sequencer on a 45 um by 45 um die with no violation.
Its worst setup slack is 1.233 ns (ss at 1.60 V, -40 C) and its worst hold slack 0.102 ns (ff
at 1.95 V, -40 C), with a 5% derate on a 100 MHz clock. ``en`` and ``rst_n`` go into
synchronisers and are bounded at 2 ns to their first flop. ``sleep`` and ``arm`` must settle
within 4 ns of the clock edge, ahead of the trigger at 5 ns.

Open items
----------

These are open, and ``signoff/pending`` lists them:

* The drawn ladder's own row (its resistance DNL at DC, 0.90 LSB at ss_cold against 0.5) and the
  drawn delay pair's own row (full scale between two fixed kit ladders, 337 ps at ss_cold against
  300) are missed. The channel's delay rows are met.
* INL at ff, 1.98 V, 70 C with high passives is 1.19 LSB and at ff, 1.98 V, 0 C with low
  resistors and high capacitors 1.06 LSB, against 1, and INL also misses 1 LSB at ff, 1.98 V,
  0 C with high passives. The full scale at the mixed passive
  crossings is 143.2 and 301.5 ps, against 150 to 300.
* Four rows of the leaves' own configurations, taken from the plan's budgets, are missed on their
  extractions: the squarer's delay (70.9 ps at tt against 40), the oneshot's pulse width
  (114.1 ps at tt against 75 to 90), the tap spacing (120.7 ps at tt against 75 to 90) and its
  spread (23.8% at ss_cold against 10%). The pulse still matches the lobe spacing, and the
  channel's pulse rows are met.
* The ladder's wiring adds 2.98% to its DC resistance from code 0 to code 15 at tt (2.69% at
  ss_cold) and up to 0.10 LSB to one resistance step, against the plan's 1% and 0.05 LSB
  (``make resistance``). No row sees the wiring's resistance, because the extraction is of
  capacitance only.
* The gated rail falls 35.2 mV at ss_cold and 43.0 mV at ff_cold during a pulse
  (``vddv_dip_mv`` on ``channel``), against the plan's 20 mV. No row fails by it.
* Lobes a and e lag lobes b to d by about 35 to 50 ps at ss_cold through the drawn shaper.
