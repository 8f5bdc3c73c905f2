Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by reading and hand calculation
against the specification. Each fault below was shown with a concrete failing case and fixed in
the plan. No limit was eased. The last column names the run that covers the fix, and says where
that run is not built yet.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Ladder groups ordered 1, 2, 4, 8 from ``src``. At code 8 the switches of groups 1, 2 and 4
       sit above group 8 with their sources near 0.85 V, so their overdrive falls to about 0.3 V
       and their on-resistance rises 4 to 9 times. The 7 to 8 step reaches about 2.5 LSB.
     - Groups ordered 8, 4, 2, 1 from ``src``. Every switch sized at its worst lifted source at
       ss_cold.
     - ``dnl`` at every corner and ``dnl_mismatch`` on ``sweep``. The ``ladder`` block testbench
       prints each conducting switch's on-resistance at its worst code.
   * - R2
     - serious
     - Capacitance on ``src`` shares charge with the first stage's output before the ladder
       carries current. At a fifth of the output load the full scale falls to about 140 ps at
       ff_hot, under the 150 ps limit.
     - Capacitance on ``src`` kept under 10% of the first stage's load, and the ``src`` end of
       the ladder placed beside the delay pair.
     - ``fullscale`` at ff_cold and ff_hot on ``sweep``. An AC run of the schematic at tt puts 19
       to 36% of the stage load on ``src``, mostly the bypassed units' poly, so the budget is missed while the
       full scale still holds. The extracted figure waits for the drawn core.
   * - R3
     - serious
     - A trigger that is still high at the clock edge where ``arm`` rises, with vx precharged
       during wake-up, fires a pulse 5 ns before the first armed trigger.
     - The one-shot holds vx low while ``arm`` is low, so arming alone can never fire it.
     - ``function`` at every corner on ``channel``, whose trigger stays high across that edge.
   * - R4
     - serious
     - Node x is driven by currents, so the DC block and the port give no high-pass near the
       band. The port transfer at 1 GHz is no lower than at 6 GHz, and outer lobes of 0.12 and
       0.21 with a net area of -0.08 leave the low band at 18 dB against 20.
     - No high-pass credit is taken. PMOS and NMOS lobe areas within 13% at every corner, and
       outer lobes near 0.06.
     - ``lowband`` at every corner on ``sweep``, with ``net_area_pct`` printed beside it, and
       the ``pulse`` block testbench.
   * - R5
     - serious
     - The reference widths give a peak current of 0.03 to 0.1 mA, which gives 7 to 23 mVpp into
       the loaded port against 60 mVpp.
     - Shaper sized for 0.82 mA at x. Power budget rebuilt at 0.6 mW switching and 0.25 mW bias,
       1.0 mW in total.
     - ``amplitude`` at every corner on ``sweep``, ``power`` at tt on ``channel``. The shaper
       reached 1.1 to 1.2 mA peaks at close to the reference widths, so the premise on the
       reference design's current did not hold for these devices.
   * - R6
     - serious
     - Separate gated rails for core and output ramp at different speeds, so the shaper's PMOS
       conduct while their gates lag, and about 45 mV reaches the port in one 1 ns window.
     - One gated rail for every block, ramping in 0.5 ns or more.
     - ``function`` on ``channel``, which counts every loud 1 ns window at wake-up and sleep.
   * - R7
     - minor
     - A one-shot pulse of 150 ps against a tap spacing of 75 ps makes neighbouring lobes of
       opposite sign conduct together. The spectral peak falls from 5.9 to 4.5 GHz.
     - One-shot pulse about as wide as one tap cell.
     - ``bandwidth`` and ``amplitude`` on ``sweep``, pulse width on the ``pulse`` block testbench.
   * - R8
     - minor
     - At ff_cold the bias divider's Thevenin resistance with a small DC block lets a fast rail
       ramp put 29 mV at the port, against the 30 mV window.
     - DC block of about 0.5 pF with about 7 kohm a side, which halves the step.
     - ``function`` at ff_cold on ``channel``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R9
     - serious
     - Only the leaves are drawn, so the wires between them (the taps to the shaper, the gated
       rail, the output) appear in no judged netlist. Every leaf can pass DRC and LVS while no
       layout of the whole channel exists.
     - The whole channel is drawn, placing and wiring every leaf, and checked and extracted. The
       estimated wire loads are gone, and the rows are judged on the channel's flat extraction.
     - DRC, LVS and extraction in ``signoff/channel.toml``, and every row of
       ``signoff/stillpulse.toml`` and ``signoff/crossings.toml`` on the extraction.

Review of the first cut
-----------------------

The first cut was read against the specification and the plan, and its ``sweep`` and ``channel``
testbenches were run once on the schematic at eight crossings outside the five corners. The
channel did its job at all eight, with no pulse error and a wake-up of 35.2 to 35.6 ns.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R10
     - serious
     - The content under 1 GHz lies 18.9 dB under the peak at sf, 17.6 dB at fs, 12.9 dB at sf
       1.62 V 0 C and 15.3 dB at fs 1.98 V 70 C, against 20. Lobes a, c and e came from PMOS and
       b, d and f from NMOS, so a P/N skew scaled one polarity against the other, and node x,
       driven by currents, gave no high-pass to remove the net area. Trimmed widths hid the skew
       at the five corners.
     - The shaper was rebuilt so that each lobe is the charge of unit MIM capacitors driven rail
       to rail into ``out`` from its tap, with weights 1, 4, 6, 4 and 1 on five taps of
       alternating polarity. A capacitor returns on the second edge the charge that it passed on
       the first, so the net area is zero at any P/N ratio, and the bias divider and node x are
       gone. The changed block had its own review (S1 to S8 below).
     - ``lowband`` on ``sweep`` at every corner and at the eight crossings of
       ``signoff/crossings.toml``, and ``pulse`` at all of them through ``make crossings``.
   * - R11
     - serious
     - DNL reaches 0.47 LSB at ff 1.98 V 70 C with high passives and 0.41 LSB at ss 1.62 V 0 C
       with low passives. The 7 to 8 step rested on a cancellation between bypass-switch channel
       charge on ``src`` and lifted switch on-resistance, and ``src`` carried 19 to 36% of the
       stage load against 10%.
     - Not closed at the cause. Both ratios cannot be small together for an nfet switch at a
       lifted source, because its own time constant of 3 to 5 ps is a quarter or more of the
       unit times the stage load, and every drawable unit puts 30% or more of the stage load on
       ``src`` when bypassed. Three structural attempts failed (design notes). The adopted ladder
       has binary-weighted switches (4 to 32 um) and a MIM bridge across each group, which draws
       while its group is inserted a charge like the one the group's bypassed poly and wiring
       draw below it. Its resistance steps at DC still rest on that balance.
     - ``dnl`` and ``inl`` on ``sweep`` at every corner, crossing and in mismatch, on the
       extracted core; ``r_dnl`` on the ``ladder`` testbench in ``signoff/ladder.toml``, which is
       unmet and pending.
   * - R12
     - serious
     - Ladder units at L 0.4 um lie under the 0.5 um that the kit's generator draws, and about
       60% of such a unit is contact head, whose mismatch exceeds the body's. At 0.5 um the full
       scale at ss_cold goes over 300 ps.
     - Units at W 2.85 um and L 0.51 um, the shortest that the generator draws clean (its unit
       at L 0.5 um fails poly.1a). The body is 42% of such a unit, not most of it, because at
       L 1.0 um the extracted node capacitance moved DNL to 0.99 LSB and INL to 1.44 LSB at
       ff_hot. The full scale is centred between ss_cold and ff_hot on the extraction rather
       than at 212 ps at tt, because the spread is not symmetric about tt.
     - ``fullscale`` at every corner and crossing and ``dnl_mismatch`` on the extracted core;
       LVS of the drawn ladder in ``signoff/ladder.toml``.
   * - R13
     - minor
     - The low-band figure took the largest FFT bin at or under 1 GHz. That bin lies at
       0.992 GHz, so a spectrum rising through 1 GHz read up to 0.35 dB optimistic.
     - The band closes at exactly 1 GHz, with the level there interpolated between the bins
       around it.
     - The measurement tests: a closed-form fifth-derivative Gaussian within 0.02 dB, and a
       hand-made spectrum rising and falling through 1 GHz.
   * - R14
     - minor
     - At wake-up the header charges the 19 pF rail decoupling with a 17.5 mA peak at ff_cold.
       Four channels waking together would draw about 70 mA in 2 ns.
     - None in this channel, because no row of it is broken. Kept as an open point for the
       four-channel work (staggered headers).
     - The design notes.
   * - R15
     - minor
     - The ``delay`` and ``ladder`` block testbenches repeated one block sixteen times.
     - A control loop over the codes.
     - Reading the two decks.

Review of the changed shaper
----------------------------

The rebuilt shaper was read by one reviewer who had only the specification, the plan, the shaper
and the tap chain, working by hand calculation with a simple model of the port. The failing
cases below are the reviewer's; the last column says what simulation then showed.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - While the rail ramps, the tap chain sits near mid-rail and resolves near 1.1 V. The
       pre-drivers, all fed the same mid-rail level, can set one polarity group of lobes (about
       83 fF) at the wrong level, and the keepers, built to lose to the drivers, cannot hold it.
       When the chain resolves, that group swings about 1.1 V in one edge, estimated at 34 to
       71 mV in a 1 ns window at the port at ff 1.98 V with high passives, against 30 mV.
     - Each drive node is held at its idle level while ``arm`` is low, by an nfet to vss on
       drive a, c and e and a pfet to the gated rail on drive b and d, gated from a minimum
       inverter of ``arm`` on the ungated supply, so the holds act from the start of the ramp.
       The keepers stay, because no lobe driver can follow the rail below the pfet threshold.
     - ``function`` on ``channel`` at every corner and crossing. The worst 1 ns window before
       the first armed pulse fell from 13.7 to 2.2 mV at tt and from 24.3 to 6.3 mV at ff
       1.98 V 0 C with slow passives (schematic, ``signoff sim`` on ``channel``).
   * - S2
     - minor
     - The idle-high lobes tie the port to the rail through about 83 fF, so a fast rail ramp
       reaches the port as 50 ohm times 83 fF times its slope.
     - None needed at the header's ramp of 2 ns or slower, which gives a few millivolts.
     - ``function`` on ``channel`` at every corner and crossing.
   * - S3
     - minor
     - The plan still describes the old shaper (node x, the divider, the 0.5 pF DC block, six
       taps, the divider's power).
     - The README describes the rebuilt block. The plan is the specification owner's document.
     - Reading.
   * - S4
     - minor
     - The rail's droop during a pulse now reaches the port through the lobe capacitors. A
       0.1 V droop that recovers in 1 ns takes the low band from 58 to 34 dB in the reviewer's
       model, and the plan gives the droop no budget.
     - None. The 19 pF of decoupling on the gated rail holds the droop of the measured pulses,
       and the low band is judged on the whole channel.
     - ``lowband`` on ``sweep`` at every corner and crossing.
   * - S5
     - minor
     - Tap e drives only its pre-driver, so the d to e spacing is 10 to 15 ps short of the
       others.
     - Tap e drives a copy of cell c's input stage as a dummy load. The d to e spacing at tt
       went from 78.3 to 89.9 ps, against 94.7 ps from c to d (schematic, ``pulse``).
     - ``pulse`` at every corner and crossing.
   * - S6
     - minor
     - Tap a is 2 to 1 while its comment says it has the cells' ratio.
     - The comment was wrong, not the ratio. At 3.5 to 1 the pulse left tap a 13 ps narrower
       and the amplitude at tt fell from 240 to 179 mVpp on ``pulse`` (schematic), so tap a
       stays 2 to 1 and its comment gives that reason.
     - Reading.
   * - S7
     - minor
     - ``net_area_pct`` now reads zero by construction and no longer watches what sets the
       low band, which is the width difference between the two lobe polarities.
     - None yet. The low band itself is a row at every corner and crossing, so a width skew
       that matters fails it directly.
     - ``lowband`` on ``sweep``.
   * - S8
     - minor
     - ``out`` carries no estimated wire load inside the shaper, where 16 capacitor plates meet.
     - ``Cwire_out`` (5 fF) was kept in the shaper alone until the shaper was drawn. Its
       extraction now carries ``out``'s wiring, 10.15 fF of it to vss in the drawn channel.
     - The wire budgets in the design notes.

Review of the sequencer, its testbenches, the flow and the model
----------------------------------------------------------------

The sequencer, its testbench and reset test, the flow's script and constraints, the channel model,
their figure readers and the ``channel`` testbench's reader were read by one reviewer who had the
specification and the plan. The reviewer ran small Icarus, Verilator and OpenSTA runs of their own
and the ``channel`` testbench at tt with mutant sequencers. The failing cases below are the
reviewer's, and the last column names the run that now covers each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - serious
     - Yosys re-encoded the state register as one-hot, so the first synchroniser stage fed six
       flops. If it resolved late at the SLEEP to WAKE edge, the register could take 0000, a
       state with no way out, and ``sleep`` stayed high with ``en`` high until reset. The
       reviewer forced that split on the flow's routed netlist with the kit's cell models.
     - The state is Gray-coded (SLEEP 00, WAKE 01, ARMED 11, DRAIN 10) and kept from
       re-encoding, ``sleep`` and ``arm`` are decoded from it, and the settle count reloads
       while asleep. The synchroniser now feeds one flop at SETTLE of 1, 2, 3 and 5.
     - ``seq``: a synthesis of the RTL on sky130_fd_sc_hd that fails on any FSM recoding or on
       more than one flop behind the synchroniser, and the testbench run on that netlist.
   * - Q2
     - minor
     - Neither testbench saw the reset synchroniser. With ``reset_n`` tied to ``rst_n`` both
       printed zero, because the testbench held ``en`` low around every reset release.
     - Reset is released with ``en`` high at four phases, and the reference holds the outputs in
       SLEEP for two clocks after the release. Without the synchroniser the testbench now
       counts 20 failures.
     - ``seq_bench`` on ``seq``.
   * - Q3
     - minor
     - The testbench took any pulse amplitude above zero as in spec, so a model at 30 mVpp
       passed.
     - A pulse is in spec at 60 mVpp or more. With the model's amplitude at 55 mVpp the
       testbench counts 124 failures.
     - ``seq_bench`` on ``seq``.
   * - Q4
     - minor
     - The model's parameter loader took ``r5`` for ``r5_ohm`` in Icarus and refused it in
       Verilator.
     - Each ladder name must match in whole. A short, repeated or missing name stops both
       simulators.
     - The tests of the model bench's files, and ``model`` at every corner.
   * - Q5
     - serious
     - The ``channel`` reader took the armed triggers from ``arm`` itself and checked neither the
       end of the burst nor the power-down. At tt a sequencer that armed one clock late and
       fired a pulse in DRAIN read no pulse error, as did one that never slept (23.8 uA asleep
       against 0.115 uA) and a record cut before ``en`` fell.
     - The reader derives the armed triggers from ``en``, ``rst_n`` and the clock by the state
       table, and requires a pulse on exactly those. The record must reach 60 ns after ``en``
       falls and hold at least 8 armed triggers, and ``sleep`` at the header must sit within 2%
       of the table's level in every clock period from 1 ns after its edge. The three mutants
       now read 2, 7 and 15 pulse errors.
     - ``function`` and ``function_typical`` on ``channel``, and the tests of its reader.
   * - Q6
     - minor
     - The reader counted no pulses, so a second pulse 1 ns after each armed one read no error.
     - Only 0.5 ns either side of each armed pulse's energy centroid is excused from the quiet
       check, so a second pulse is counted. Beside the real pulses the worst 1 ns window holds
       at most 0.23 mV at every corner and crossing.
     - ``function`` on ``channel``, and the tests of its reader.
   * - Q7
     - minor
     - The flow's slow view was ss_100C_1v60, but at 1.60 V the cold view is slower. Setup slack
       was 1.383 ns hot against 1.254 ns at ss_n40C_1v60.
     - The flow repairs and times four views, ss at 1.60 V and ff at 1.95 V, each at -40 C and
       100 C, and its figures are the worst of the four. The kit has no view at 0 C, 70 C or
       1.98 V.
     - ``flow`` and the tests of its reader.

Review of the drawn core, the model and the logic
-------------------------------------------------

The drawn ladder and delay pair with their extractions, the rebuilt shaper, the model, the
``sweep`` and ``channel`` records at tt, ss_cold and ff_cold, the design notes and the pending list
were read by one reviewer, who also ran ``sweep`` with the core extracted at the kit's mixed
passive corners, where resistors and capacitors move apart. The runs were repeated with the same
figures. R16 to R18 are open and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R16
     - serious
     - Full scale 146.2 ps at ff, 1.98 V, 70 C with low resistors and high capacitors, and
       303.2 ps at ss, 1.62 V, 0 C with high resistors and low capacitors, against 150 to 300.
       The spread of 2.07 to 1 is wider than the window. The full scale is a res_high_po
       resistance times an nfet gate load, less the charge that ``src`` draws from the stage
       through the group-8 bridge and the bypassed poly, which follows the capacitor corner.
     - Open. The charge drawn through ``src`` must be small against the stage load, or the
       elements that cancel each other must be of one kind, so that the full scale follows one
       product of a resistor and a capacitor.
     - ``fullscale`` on ``sweep`` at the three mixed passive crossings in
       ``signoff/crossings.toml``, pending as ``crossings:spec:fullscale``. Three structures were
       tried (design notes, "The delay at the mixed passive corners"). Open.
   * - R17
     - serious
     - INL 1.08 LSB at ff, 1.98 V, 0 C with low resistors and high capacitors, with steps
       averaging 8.8 ps below code 8 and 11.8 ps above. The group bridges even the 7 to 8 step
       by steepening every step above it, by a ratio of MIM to gate capacitance, two elements
       that follow different corners.
     - Open. Steps that rest on no balance between unlike elements.
     - ``inl`` on ``sweep`` at every corner and crossing, the mixed passive ones included, on the
       extracted channel, pending as ``crossings:spec:inl``. Open.
   * - R18
     - serious
     - The model misses the transistors by 7.56% of full scale at ff_cold, 7.02% at ff_hot and
       5.09% at tt, worst at code 7, against 5%, because its delay is linear in one resistance
       per code while the stage also loses the charge that the ladder's capacitances take as it
       falls, about the ladder's input time constant.
     - The model is ``t0 + k R - m M/R``, with R and the first moment M of the ladder alone from
       an AC run at 100 MHz with ``src`` at 0.15 V, and t0, k and m solved from the delay pair's
       runs at codes 0, 7 and 15, all at the corner being judged. It meets the transistors within
       1.97 to 2.47% of full scale over the five corners.
     - ``model_agreement`` on ``model`` at every corner (runs on commit 42177d3 and the CI run on
       fa243cf, extracted leaves). With the stage-load fault applied, ``model`` at tt printed
       t0 216.1 ps and k 59.6 ps/kohm against 231.8 ps and 74.3 ps/kohm, with m unchanged at 0.228.
   * - R19
     - minor
     - On a fresh clone ``make typical`` stopped at once, because the target built the sequencer
       but not the drawn cells that the configuration names.
     - Every make target that simulates builds the Python packages, the sequencer and every
       drawn cell first, and README's Use section opens with ``make typical`` and ``make test``.
     - ``make typical`` and ``make test`` run on a fresh clone with an empty HOME, and CI runs
       ``make all`` and ``make test`` on a clean clone.
   * - R20
     - minor
     - ``arm`` dipped 105 to 126 mV at every pulse on ``channel``, from the shaper's hold gates
       and the oneshot's NAND input on one buffered net. The drawn channel adds the wire across
       the blocks.
     - The dip is printed as ``arm_dip_mv`` on ``channel``, read on the extracted channel, where
       it lies 43.6 to 69.4 mV under its level over the five corners, under a tenth of the
       supply, so no change was made. The extraction has no wire resistance, so the dip at the
       oneshot is the dip of the whole net.
     - ``channel`` at every corner on the extracted channel (CI run on commit 90fe8fc).

Review of the drawn channel
---------------------------

Every cell netlist, the tap chain's layout script, the picture of the channel, the leaf and channel
configurations, the ``channel`` and ``sweep`` testbenches, the design notes and the pending list
were read by one reviewer, who also ran ``sweep`` and ``delay`` at ss_cold, a 24 ns ``channel`` run
at ss_cold saving the inner nodes, a Magic resistance extraction of the drawn ladder at every code,
and a whole CI run on a slower machine. R21 stands in ``signoff/pending``, and R23 and R24 are
partly open, as the fixes say.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R21
     - serious
     - The ladder's wiring is not simulated, because the extraction is of capacitance only. A
       resistance extraction at ss_cold gave 715 against 537 ohm at code 0 and 3757 against
       3383 ohm at code 15, so the resistance from code 0 to code 15 grows 6.9% (7.7% at tt).
       Scaled onto the delay as the same share, ``sweep`` would reach about 307 ps against 300 at
       ss_cold, an estimate and not a simulation of the delay.
     - Open. ``make resistance`` extracts the drawn ladder with its wiring and prints every code
       with and without it. Links on rows of five cuts, more cuts on the switch bars and a
       metal4 strap for group 1's vss end took the wiring from 7.67% to 2.98% of the ladder's
       resistance from code 0 to code 15 and from 0.259 to 0.102 LSB on a resistance step,
       against 1% and 0.05 LSB. Wider tracks came nearer
       but put enough capacitance on tap3 to take DNL at ff_cold to 0.61 LSB. A leaf's ``parasitics = "rc"`` does not reach the channel's
       flat extraction, and ``"rc"`` on the whole channel makes ``sweep`` 22 times slower, so the
       miss stands in ``signoff/pending`` as ``resistance:ladder`` with a reason that starts with
       'tool:'.
     - ``make resistance`` in ``make test``, which fails on a missing figure, and past the limits
       once that row is gone.
   * - R22
     - serious
     - A clean-clone CI run took 242 min of CPU time on a 2.0 GHz Xeon, about 121 min on two
       cores, over the 120 min after which a submission does not land. ``channel`` forced a 2 ps
       step over 220 ns and ``sweep`` a 5 ps step over 174 ns.
     - The decks let the truncation error set the step (``chgtol=1e-16``, a truncation ratio of 1,
       or 2 in ``sweep``, and a 200 ps ceiling), so the steps are fine only through the edges and
       pulses. The ``sweep`` delays lie within 0.1 ps of a run forced to 1 ps. No row, corner, sample, crossing or fault was dropped.
     - CPU time of two whole CI runs on one machine, before and after, in README.
   * - R23
     - medium
     - ``vddv`` fell from 1.620 to 1.585 V during a pulse at ss_cold. The shaper's rails were
       0.5 um metal1 about 80 um long fed at their ends, and its nfet sources reached vss through
       two 16.5 um verticals.
     - A metal3 and metal4 vdd band and a metal4 vss band with a via stack beside every lobe
       driver, and decoupling beside the drivers. ``make resistance`` reads 0.47 to 1.23 ohm on
       vdd and 0.77 to 2.29 ohm on vss from the pins to each driver (2.8 to 16.6 ohm before), one
       of ten over the 2 ohm aim. ``channel`` prints ``vddv_dip_mv``, 35.2 mV at ss_cold and
       43.0 mV at ff_cold. The dip is the rail's charge per pulse over its decoupling and the
       header's resistance, and the design notes give what meeting 20 mV would cost. Open.
     - ``channel`` at every corner, ``make resistance``.
   * - R24
     - medium
     - The ``taps`` and ``shaper`` testbenches took pulse widths and spacings typed in per corner,
       and the drawn lobes a and e lagged b to d by 45 to 50 ps at ss_cold.
     - Both testbenches, and ``pulse``, are driven by the drawn squarer, delay pair, ladder,
       oneshot and tap chain and loaded by the next drawn block, with nothing typed in. Widening
       lobes a and e halved their lag at ss_cold, but their wider pre-drivers lost the pulse in
       the tap chain at fs, 1.98 V, 70 C, so they keep their former sizes. Their balance needs
       the tap chain's first cell and its load on tap e, and is open.
     - ``taps`` and ``shaper`` at their three corners, and ``lowband`` on ``sweep``.
   * - R25
     - note
     - The pulse's spectral peak is 2.7 GHz at ss_cold (4.0 GHz at tt) and its -10 dB band
       reaches down to 1.6 GHz, so at the slow corners the pulse leaves the UWB band. The low
       band's margin falls about 1.5 dB for each 10 ps of tap spacing.
     - Not a row of the specification. Left for later work on the pulse's centre frequency.
     - Design notes.

Review of the widened ladder and the threshold pair
---------------------------------------------------

A ladder of 5.73 um units in series order with bridges on groups 8 and 4 only, and a delay pair
whose output stage (a 32 um nfet against a 2 um pfet) switches near the nfet threshold, were read
by one reviewer who had only the specification, the plan and the two changed cells and their
layout scripts. The reviewer ran ``sweep`` at tt, ss_cold, ff_hot and four crossings, a four-sample
mismatch run at tt, ``delay`` with the inner nodes probed at tt and ss_cold, ``standby`` at
ff_hot, and the ladder's wiring testbench. DRC, LVS, ``channel``, ``model`` and the thirty-sample
mismatch run were not part of the review. Every delay row was met in those runs, with the full
scale 151.7 to 295.3 ps. The change was not adopted because of D1, D4 and D7, and the landed
ladder and pair stay. D1 was answered afterwards on the change's own branch, D4 and D7 were not.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - The drawn wiring added 4.5% to the resistance full scale at tt (3.9% at ss_cold) and moved
       steps by up to 0.29 LSB, because halving the unit doubled the tracks' share. Scaled onto
       the delay, ss_low_cold_high_res_low_cap would lie near 307 ps.
     - Not adopted. A rewired row of the same ladder (metal1 links across the unit gaps, metal3
       and metal4 straps on the tap buses) read 0.89% and 0.089 LSB at tt afterwards. The landed
       ladder reads 2.98% and 0.10 LSB and stays pending as ``resistance:ladder``.
     - ``make resistance``
   * - D2
     - serious
     - The 7 to 8 step still rests on the lifted group-8 switch against the MIM bridges (DC step
       -0.55 LSB at tt, -0.82 at ss_cold).
     - Open, as R17. Transmission-gate switches or a unary group 8 are left for later work.
     - ``r_dnl`` on ``ladder``, ``inl`` on ``sweep``
   * - D3
     - medium
     - Full-scale margins of 1.1% and 1.6% at the mixed passive crossings before wiring and
       mismatch.
     - Not adopted (D1).
     - ``fullscale`` on ``sweep`` in ``signoff/crossings.toml``
   * - D4
     - medium
     - The weak output pfet gave ``delayed`` a 20 to 80% rise of 165 to 236 ps at tt and up to
       327 ps at ss_cold, growing with the code. ``pulse`` lost tap e at fs_high_hot.
     - Not adopted. Two inverters after the threshold stage restored the pulse in a netlist
       experiment but widened the full-scale ratio on ``delay`` from 1.90 to 1.98.
     - ``pulse`` at every crossing (``make crossings``)
   * - D5
     - medium
     - The pair's own delay at code 0 was 344 ps at tt, against the plan's 60 ps.
     - Not adopted.
     - ``delay``
   * - D6
     - medium
     - The capacitance on ``src`` grew with the first nfet and the bit-3 switch.
     - Not adopted.
     - Design notes, open points
   * - D7
     - medium
     - The series order gives up the plan's common-centroid row. A linear gradient of 1% per
       100 um moves the 7 to 8 step by about 0.035 LSB.
     - Not adopted.
     - Layout review
   * - D8
     - minor
     - The unit's comment said its poly outweighed the heads and tracks, while the head is about
       59 ohm of 101.
     - Not adopted.
     - Netlist review
   * - D9
     - minor
     - The bit inverters were sized to the testbench's 1.5 ns from a code change to a trigger.
     - Not adopted.
     - ``sweep``
   * - D10
     - minor
     - Comments described tuned sizes as structure.
     - Not adopted.
     - Netlist review

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R26
     - minor
     - An older run filled the per-corner table, the ladder's wiring share of resistance read as
       a delay share, and INL at ff, 1.98 V, 0 C with high passives went unlisted.
     - Corrected.
     - The datasheet's CI run.
