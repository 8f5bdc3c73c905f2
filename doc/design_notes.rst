Design notes
============

Each entry is a failure met while designing the channel, with its cause and the fix. Each figure
names its testbench and whether it comes from the schematic, with estimated wire loads, or from
the extracted layout. Entries for the first cut come first in each section, and the later ones
record the crossings, the drawn core and the drawn channel.

Programmable delay
------------------

Full scale collapsed onto the ladder's own capacitance
   The first cut used 970 ohm units, 4 um switches and no load on the first stage's output. The
   ``delay`` testbench gave 91 ps full scale and a 55 ps step from code 7 to 8 (8 LSB). The
   stage node held only a few femtofarads, so it shared its charge with the poly capacitance of
   the bypassed units and the switch channels before the ladder carried current. A gate load of
   about 25 fF was added on the stage node and the units were shortened to about 390 ohm, so a
   unit brings less poly capacitance for each ohm.

Wider switches made the 7 to 8 step worse
   A 24 um bit-3 switch gave a 137 ps step from code 7 to 8 on ``delay``. A conducting switch
   puts its channel charge on ``src``, and that charge leaves when its group is inserted, so a
   wide switch lengthens the step. A narrow switch does the opposite through its on-resistance
   when its source is lifted. The widths now fall toward ``src`` (10, 5, 2.4 and 1.5 um for bits
   0 to 3) so that the two effects cancel at ss_cold and ff_hot.

Full scale spread 2.5 to 1 with a MIM stage load
   With a cap_mim_m3_1 as the stage load, ``delay`` gave 399 ps at ss_cold and 157 ps at ff_hot,
   because the MIM and res_high_po are both high at the slow corners. An nfet gate capacitor,
   whose value moves against the transistor corners, and a low switching point in the output
   inverter brought the spread to 1.73 to 1.

Squarer over its delay budget
   A 0.5 and 1 um first stage took 79 ps. Both stages now use 1 and 2 um, which gives 63 ps at
   tt. That is still over the 40 ps budget, because the 100 ps trigger edge sets most of it.

Full scale over 300 ps at ss_cold in the channel
   The ``sweep`` testbench gave 302.6 ps at ss_cold, against 277.6 ps for the same cells on the
   ``delay`` testbench. The delay pair's output was raised by a 1 um pfet into the one-shot's
   6.9 fF input, twice the stand-in load, and its slow rise grew with the code because the stage
   node decays more slowly at higher codes. The output pfet was widened to 2 um, which gives
   290 ps at ss_cold and 157.7 ps at ff_hot, and the DNL at ss_cold fell from 0.44 to 0.26 LSB.

Ladder units that could not be drawn
   The first cut's units (res_high_po W 1.41 um, L 0.4 um) lie under the length that the kit's
   Magic generator draws, and about 60% of such a unit is contact head. The generator's unit at
   L 0.5 um also failed Magic's DRC, because it draws the body 0.16 um short (0.34 um against the
   0.35 um of poly.1a), so 0.51 um is the shortest clean length. The units are now W 2.85 um and
   L 1.0 um (about 254 ohm at tt, 55% of it body), a kit width close to the lowest resistance
   times capacitance of any drawable unit whose body carries at least half of it.

Capacitance on ``src`` that no drawable ladder keeps under 10%
   In the kit's model a unit's poly is about (L + 4.16 um) W 0.106 fF/um2 plus 2 (L + 4.16 um + W)
   0.0504 fF/um, so every drawable unit whose body is at least half its resistance has a
   resistance times capacitance of 0.48 ps or more. With the unit times the stage load held near
   12 ps by the 14 ps step, eight bypassed units alone put 30% of the stage load on ``src``. A
   lifted bypass switch measures about 1830 ohm um at tt and 2730 ohm um at ss_cold, against 1.3
   to 2 fF of channel for each micrometre, so its own time constant of 3 to 5 ps against 12 ps
   keeps its on-resistance over the unit times its capacitance over the stage load at 0.25 or
   more. Both ratios cannot be small together, so the plan's 10% budget is out of reach for this
   technique at this step. An AC run at 1 GHz at tt, outside the testbenches, put 32.1 fF on
   ``src`` at code 7 and 30.6 fF at code 8 against a 43.0 fF stage load (25.5 and 8.2 fF without
   the group bridges), on the schematic.

Equal switches with the new unit
   With 8 um switches on every bit the 7 to 8 step on ``sweep`` (schematic, tt) was 2.3 to 3.2 LSB
   too long, from bit 3's channel charge on ``src`` and three switches in series at code 8. The
   switches are now 4, 8, 16 and 32 um for bits 3 to 0, so each is the same fraction of its own
   group, and a cap_mim_m3_1 bridge across each group draws, while the group is inserted, a
   charge like the one its bypassed poly draws at the codes below it. The group-8 bridge at 22 fF
   left 0.47 LSB at fs_high_hot, and 24 fF brought it to 0.27 LSB.

Floating switch gates and a capacitor to the bit-3 gate
   A bit inverter with a weak pfet (L 8 um), meant to let the switch gates follow their channels,
   left the codes unsettled within the 1.45 ns that ``sweep`` allows after a code change (DNL 5 to
   8 LSB). A MIM from ``src`` to the bit-3 gate shrank the full scale and left the 7 to 8 step 0.7
   to 1.1 LSB long. Both were dropped, and the inverter pfets are 1 um.

A 45 fF stage load
   It gave 326 ps at ss_cold on ``sweep`` (schematic). The load is now 8.2 um of nfet gate at
   L 0.5 um.

The drawn ladder's node capacitance
   The first drawn ladder (units W 1.41 um L 0.51 um) carried 1 to 3 fF on every internal node,
   mostly the contact heads and the metal2 tracks that the interleaving needs. With it extracted,
   DNL on ``sweep`` was 1.22 LSB at tt and 1.58 LSB at ff_hot, against 0.19 with the schematic,
   while the DC resistance at every code was the same on both netlists. Charge stored on the
   ladder's nodes as the stage falls is drawn from the stage and shortens the delay, and its code
   dependence sets the steps. The schematic of the present ladder, given 1.5 fF on every internal
   node and 3 fF on each tap and on ``src``, gave 1.07 LSB at tt and 0.57 LSB at ss_cold, so the
   ladder is tuned on its extraction.

The drawn stage node
   The first drawn delay pair carried 6.5 fF of wiring on ``stage``, which raised the pair's full
   scale on ``pair`` by 26% (362 ps at ss_cold, extracted). Compacting the cell and taking each
   gate from one side cut it from 8.6 fF. The stage load is set on the extracted pair.

Full scale spread widened by a slow output edge
   On the first extraction of the resized core, the ``sweep`` full scale spread 2.13 to 1 between
   ss_cold and ff_hot, more than the 150 to 300 ps window allows. At the long codes the slow edge
   of the delay pair's output met the one-shot's threshold late. Widening the output inverter
   from 3/2 um through 6/4, 9/6 and 12/8 to 15/10 um took the ratio from 2.10 to 1.98, 1.95, 1.92
   and 1.88 (extracted), and the stage's nfet gate load fell to W 4.3 um to centre the full scale
   between ss_cold and ff_hot. A single 15 um finger broke Magic's LU.2 rule, so both devices are
   folded. A pfet gate added to the stage load widened the spread to 2.15 and was removed.

Group 8's drawn capacitance on ``src``
   With units at L 1.0 um the extracted core gave DNL 0.99 LSB and INL 1.44 LSB at ff_hot on
   ``sweep``, and the first draw of the resized core gave 141 ps and DNL 1.78 LSB at ff_hot on
   ``delay`` (extracted). Each internal ladder node carries 4 to 6 fF once drawn, about 1.0 fF of
   it each contact head, and with group 8 bypassed its seven nodes sit on ``src`` at codes 0 to 7.
   The units went to L 0.51 um, which leaves the body 42% of the unit, and the group-8 bridge to
   4.25 um square (about 39 fF).

INL at fast transistors with slow passives
   INL on ``sweep`` at ff_high_hot_slow_passives stays over 1 LSB on the extracted core, with every
   other corner and crossing met. Three attempts were recorded, all extracted. First, the resized
   core tuned as above gave 1.21 LSB (1.19 in a later run of the same netlist). Second, group 8's
   links on metal3 at 0.3 um gave 1.14 LSB, but moved DNL at ff_cold from 0.26 to 0.38 LSB and
   added 1.2 fF to group 8's nodes through the landing stacks. Third, units of W 1.41 um and
   L 0.85 um (about 468 ohm, 53% body) with the stage re-centred gave INL 1.7 to 3.5 LSB and DNL
   up to 1.2 LSB. A netlist test that scaled the capacitance on group 8's internal nodes by 0.5
   and 0 gave 1.23 and 1.27 LSB, so the drawn capacitance is not the main cause. At fast
   transistors with slow passives the delay grows faster than the ladder resistance, and the
   steps below code 8 average 11.0 ps against 15.0 ps above. The row stays pending with that
   figure. The later runs for the model (under Model) point at the group bridges rather than the
   first stage: a chain of plain units is linear within 0.14 LSB at ff_cold, and the bridges
   steepen every step above code 8.

Attempts at steps that rest on no balance
   Three structures were tried on the schematic with 1.5 fF on every internal node and 3 fF on
   each tap and on ``src``. First, the units split into nine pieces mirrored about the bit-0
   unit (bit 3 in four pieces), each switch 8 um over the units it bypasses, and a complement
   dummy nfet on ``src`` for each bit. Its resistance steps on ``ladder`` were linear at every
   corner run (``r_dnl_lsb`` 0.04 to 0.10), but on ``sweep`` the delay was not monotonic (full
   scale 15 to 61 ps, DNL 2.6 to 6.8 LSB), because the switch channels sit behind kilo-ohms of
   ladder and do not follow ``src`` while the stage falls, while the dummies on ``src`` charge at
   once. Second, the same with a first NMOS of W 6 um, no better. Third, the 8, 4, 2, 1 chain
   without bridges, a 16 um bit-3 switch and a 16 um complement dummy on ``src``: the DC 7 to 8
   step flipped from -0.49 to +0.38 LSB, and on ``sweep`` DNL was 4.2 LSB at tt, from the charge
   of bypassed group-8 poly. None was adopted. The steps of the adopted ladder still rest on a balance: at DC the lifted
   bit-3 switch shortens the 7 to 8 step (``r_dnl_lsb`` 0.59 LSB at tt and 0.90 LSB at ss_cold on
   the extracted ladder), and the charge that the group bridges draw evens it in the transient.

Pulse generator
---------------

Tap chain too weak for the shaper's gates
   The pulse did not reach tap d. Each cell's final stage was resized from its real lobe gate
   load, with the stages tapered at low fan-out.

Pulse shrank in every tap cell
   On ``pulse`` it lost 15 to 30 ps in each cell and died by tap d to f, and at the fast corners tap f was
   lost. Slow edges from a 2 to 1 pfet to nfet ratio and weak input stages were the cause. The
   ratio is now 3.5 to 1 with strong input stages, and the one-shot pulse is slightly wider
   than the cell delay.

Shaper far too strong when scaled from the reference widths
   With widths 12 times those of the reference design, node x swung about 700 mV each way and
   the port saw about 730 mVpp on ``pulse``. The widths were brought back to near the reference and sized
   from the lobe charge measured for each micrometre. At tt the peak lobe currents are 1.1 mA
   (pfet c) and 1.2 mA (nfet d), so the reference widths already carry far more than the 0.03 to
   0.1 mA that the plan assumed, and the shaper's gate load is much smaller than budgeted.

Low band limited by lobe imbalance at the cold corners
   nfet lobe charge 10 to 19% above the pfet lobes put the low band at 16.7 dB at ss_cold on the
   ``pulse`` testbench. nfet b and d were trimmed and nfet f got a 0.35 um channel, because
   minimum width was still too strong for the outer lobe.

Low band at 20.2 dB at ss_cold in the channel
   On ``sweep`` the nfet lobes carried 8.7% more charge than the pfet lobes at ss_cold, and the
   low band was 20.2 dB, while ss_hot showed 8.2% the other way and 25.6 dB. The imbalance
   changes sign with temperature, so it cannot be removed at both slow corners by width alone.
   nfet d was trimmed from 2.5 to 2.4 um, which gives 22.4 dB at ss_cold, 23.5 dB at ss_hot and
   22.6 dB at ff_hot.

Lobe balance that followed the P/N ratio
   On ``sweep`` (schematic) the content under 1 GHz lay 18.9 dB under the peak at sf, 17.6 dB at
   fs, 12.9 dB at sf 1.62 V 0 C and 15.3 dB at fs 1.98 V 70 C, against 20. Lobes a, c and e came
   from PMOS and b, d and f from NMOS, so a P/N skew scaled one polarity against the other, and
   the current-driven node x offered no high-pass to remove the net area. The shaper was rebuilt
   so that each lobe is the charge of unit MIM capacitors into ``out``, driven rail to rail by a
   CMOS driver from its tap. A capacitor returns on the tap's second edge the charge it passed on
   the first, so the pulse has no net area at any P/N ratio. The weights 1, 4, 6, 4 and 1 on five
   taps of alternating polarity give spikes of 1, 5, 10, 10, 5 and 1, and the bias divider and
   node x are gone. On ``pulse`` (schematic) the low band now lies 32.3 to 50.1 dB under the peak
   at the five corners and the eight crossings.

Tap e lost when the lobe drivers hung on the taps
   On ``pulse`` at fs_high_hot (schematic) tap e never switched. The chain was overloaded, and a
   slowly rising positive tap eats the pulse at fs. A pre-driver now stands in front of each
   lobe driver, and the output stages of cells b and d were widened. The pulse stays 68 to 82 ps
   wide from tap a to tap e there.

Low band that swung with small size changes
   On ``pulse`` at tt (schematic) a change of 20 to 40% in one stage's P/N ratio moved the low
   band from 22 to 46 dB, because the pre-driver and the driver ran at different fanouts and
   their rise and fall skews added. The pre-driver is now a 0.55 copy of its driver at the same
   fanout, so the two skews cancel. A common ratio swept from 2.2 to 3.2 kept tt between 39 and
   46 dB.

Step at the port when the rail came up
   On ``channel`` at tt and ff_cold (schematic) one quiet window held 32.7 mV peak-to-peak. While
   the rail ramps, the one-shot and the tap chain sit near mid-rail and resolve at about 1.1 V,
   and the idle-high lobes (a, c and e, eight capacitor units) then stepped 1.1 V within about
   150 ps. A res_high_po keeper on each lobe node holds it at its idle level during the ramp,
   which brings the worst window to 13.7 mV at tt and 15.6 mV at ff_cold.

Holds on the gated rail that lagged it
   The drive nodes are held at their idle levels while ``arm`` is low. With the inverse of
   ``arm`` made on the gated rail, it lagged the rail by about 0.5 V below the pfet threshold, so
   the mid-rail pre-drivers pulled lobes a, c and e low until about 1.1 V, and they then stepped
   about 1 V. On ``channel`` (schematic) the worst window rose to 26.5 mV at tt and to 30.2 and
   30.6 mV at ff_cold and ss_high_cold_slow_passives, a pulse error at both. The inverse is now
   made by a minimum inverter on the ungated supply, which holds from the start of the ramp. The
   keepers stay, because without them the lobes still lagged below the pfet threshold and caught
   up in one step of up to 13.1 mV. With both, the worst window is 2.2 to 6.3 mV over the five
   runs made (tt, ff_cold, two slow-passive crossings, and ff 1.98 V 0 C with slow passives).

Tap a at the cells' ratio
   At 3.5 to 1 the pulse left tap a 13 ps narrower and reached tap e 42 ps narrower, and on
   ``pulse`` at tt (schematic) the amplitude fell from 240 to 179 mVpp. Tap a stays at 2 to 1.

Model
-----

Model delay off the transistors below code 8
   On ``model`` the model's delay differs from the transistors' by 5.09% of full scale at tt,
   7.56% at ff_cold and 7.02% at ff_hot (1.68% at ss_cold and 2.54% at ss_hot), against 5%,
   worst at code 7 at every corner. The model reads long at codes 3 to 8. The ladder's
   resistance is linear in the code within 1 to 3% at a low ``src`` level, but the transistor
   delay is not: at ff_cold its steps average about 0.87 LSB below code 8 and 1.1 LSB above. A
   netlist test on the schematic at ff_cold showed the cause. Without the group bridges the two
   halves have nearly the same slope (0.93 and 0.95 LSB a step on average) and the 7 to 8 step is
   1.84 LSB. With them the 7 to 8 step is evened, but the bridge across group 8 passes the fast
   part of the edge's current straight to the lower groups, so the steps above code 8 grow (0.97
   below against 1.16 above). The bridges trade the carry for a slope, and no resistance taken at
   DC carries that. Four definitions of R(code) were tried, each on the extracted core at tt,
   ss_cold, ff_cold and ff_hot (the fourth also at ss_hot), with t0 and k from codes 0 and 15:

   #. ``src`` held at 0.05 to 0.4 of the supply for the ladder's operating points: 6.3 to 8.6%
      at worst.
   #. The ladder's small-signal impedance from an AC run with ``src`` at 0.3 of the supply, real
      part or magnitude, 0 to 3 GHz: 11 to 13% at worst.
   #. A charge-based resistance, the integral of ``src`` over the integral of its current after
      a step on ``src``, for windows of 50 to 400 ps: 8% at worst.
   #. ``src`` held at the levels that the pair runs see when the stage crosses half supply, at
      codes 0 and 15, interpolated between them (the adopted bench): 7.56% at ff_cold.

   A fifth direction was run on the schematic only and not adopted: a switched copy of group 8's
   poly, tied on ``src`` while group 8 is inserted, in place of the bridges. At ff_cold it gave
   1.06 and 0.93 LSB a step below and above code 8 and INL 0.54 LSB, but a 1.58 LSB step where
   group 4 is inserted, and at ss_cold and tt the steps fell steadily from about 1.2 to 0.75 LSB
   with the code. It was not carried to the layout.

   Three ladders whose steps rest on no balance were then run on the schematic (``delay``), and
   none was adopted. A chain of 15 units with one 4 um switch from the selected tap to ground,
   driven by a 4 to 16 decoder, was monotonic and smooth, but its steps fell from 1.17 to
   0.82 LSB at ff_cold and from 1.33 to 0.71 LSB at ss_cold (INL 0.71 to 1.23 LSB), and INL at tt
   rose to 2.18 LSB with 2.5 fF added on every node. The charge that the chain's node
   capacitance takes while the stage falls grows with the square of the code, so the delay bends
   even where the resistance is exactly linear. A path grown from the centre of the chain left
   steps that alternate between its two ends (1.48 against 0.74 LSB at ff_cold). Symmetric switch
   pairs on a chain of 30 half units cancel that charge to first order, but twice the poly took
   the full scale to 54 ps at ff_cold, and the units are already at the shortest drawable
   length. With one resistance per code the row stayed pending, until the model carried the
   ladder's input time constant (below).

The ladder's input time constant in the model
   One resistance per code cannot carry the charge that the ladder's node and bridge
   capacitances take from the stage while it falls. That charge is about the ``src`` level times
   the ladder's first moment M over R squared, and the current is the level over R, so the stage
   gains about M/R. The model is now ``t0 + k R - m M/R``. An AC run of the ladder alone at
   100 MHz with ``src`` at 0.15 V gives R and M at every code, and the delay pair into the drawn
   oneshot, with the ladder held at codes 0, 7 and 15, fixes t0, k and m exactly at those codes.
   On ``model`` (commit 42177d3, extracted leaves) the worst difference is 2.47% of full scale at
   tt, 2.02% at ss_cold, 2.12% at ss_hot, 2.16% at ff_cold and 1.97% at ff_hot. M/R runs from
   18 ps at code 0 to 97.5 ps at code 7 and 120.6 ps at code 15 at tt, while m moves from
   0.077 at ss_cold to 0.379 at ff_cold, so the bend in M/R weighs four times as much at the
   fast corners. The delay testbench was loaded by a one-shot stand-in and carried 1 fF typed on
   ``squared`` and ``src``. Its code-0 delay then lay 1.7 ps from the pair's, which cost 0.6% of
   full scale, so both now take the drawn oneshot and nothing typed in.

Sequencer and gated rail
------------------------

Two clock edges for each edge
   An adc_bridge with separate low and high thresholds passes through x, and Verilog counts
   0 to x and x to 1 as two rising edges. The bridge now has one threshold at half the supply.

Late sequencer outputs
   On ``channel``, d_cosim's default output delay added 1 ns to ``sleep`` and ``arm``. The model sets 10 ps.

Extra wake-up cycle
   With the ``en`` flop reset by the synchronised reset, ``sleep`` fell on ``channel`` at 40 ns instead of
   30 ns. That flop has no reset now, so no clock is lost when reset is released.

Rail charged at the start of the run
   The bridges start at 0 whatever the reset, so the operating point had the header on and the
   rail took about a microsecond to drain. The ``channel`` testbench sets an initial condition of
   ``sleep`` high.

Header leakage at minimum length
   In an operating-point run of one pfet at ff_hot, outside the testbenches, a 0.15 um channel
   leaks about 32 nA for each micrometre, against 0.07 pA at
   0.25 um. The switch and the driver's pfets use 0.25 um.

Slow rail
   With the gate pull-down at 1 um length the rail took 12.9 ns to settle at tt on ``channel``, too close to
   the 15 ns allowed. At 0.25 um it settles within 9.5 ns at every corner, and its ramp stays
   above 2 ns at the fast corners.

Standby current of the wrong sign
   At the default charge tolerance the integration error on the trigger's coupled charge gave
   -0.033 nA on ``standby``. The deck sets ``chgtol=1e-18``, which gives +0.05 nA, close to the
   operating-point leakage.

Synchroniser feeding six flops
   Synthesis by Yosys re-encoded the state register as one-hot, and the first synchroniser stage
   reached six flops. The state is Gray-coded and kept from re-encoding, and ``sleep`` and ``arm``
   are decoded from it, so the stage reaches one flop. The settle count reloads while asleep,
   because loading it on the way into WAKE put the stage on three flops at a SETTLE of 2.

Zero-delay warnings in Verilator
   Verilator stopped on ZERODLY for the model's and the testbench's computed delays. Every such
   delay is positive, and ``--no-sched-zero-delay`` states that, so a zero delay would stop the
   run rather than pass.

Input budget on the clock tree
   The flow's first run gave 0.85 ns of setup slack. The asynchronous inputs' 2 ns bound was
   taken from the registers' mean clock arrival, which added the tree's 0.53 ns. They are now
   timed from the clock's source, which gave 1.38 ns.

Slow view at the hot end
   The flow timed ss at 100 C, but at 1.60 V the cold view is slower (1.254 against 1.383 ns of
   setup slack). The flow repairs and times both ends at 1.60 V and 1.95 V.

Crossings
---------

``make crossings`` ran each block's shortest testbench once at the eleven crossings (commit
8c667d5, every leaf from its extraction). The table gives the main figure of each: full scale and
DNL on ``delay`` (squarer, delay pair and ladder into the drawn oneshot, measured at the output's
half-supply crossing, so its figures differ from ``sweep``'s cross-correlation), the resistance DNL
at DC on ``ladder``, the pulse on ``pulse``, and the asleep supply current on ``standby``. The last
three crossings move the resistors and capacitors apart.

.. list-table::
   :header-rows: 1

   * - Crossing
     - delay full scale (ps)
     - delay DNL (LSB)
     - ladder r_dnl (LSB)
     - pulse (mVpp)
     - pulse bandwidth (GHz)
     - pulse low band (dB)
     - standby (nA)
   * - sf
     - 180.1
     - 0.26
     - 0.52
     - 201.8
     - 3.49
     - 34.9
     - 0.064
   * - fs
     - 169.7
     - 0.26
     - 0.69
     - 204.6
     - 4.14
     - 33.0
     - 0.063
   * - sf_low_cold
     - 221.0
     - 0.20
     - 0.68
     - 151.4
     - 2.80
     - 27.6
     - 0.104
   * - fs_high_hot
     - 155.1
     - 0.29
     - 0.54
     - 196.9
     - 4.94
     - 30.3
     - 0.100
   * - ff_high_hot_slow_passives
     - 177.2
     - 0.43
     - 0.36
     - 277.1
     - 4.42
     - 38.8
     - 0.128
   * - ss_low_cold_fast_passives
     - 211.3
     - 0.18
     - 1.08
     - 141.7
     - 2.73
     - 27.4
     - 0.068
   * - ff_low_hot_fast_passives
     - 150.7
     - 0.21
     - 0.76
     - 166.8
     - 3.72
     - 36.8
     - 0.074
   * - ss_high_cold_slow_passives
     - 186.2
     - 0.35
     - 0.47
     - 255.4
     - 3.70
     - 40.8
     - 0.427
   * - ff_high_hot_low_res_high_cap
     - 134.9
     - 0.36
     - 0.44
     - 276.4
     - 4.43
     - 39.2
     - 0.121
   * - ss_low_cold_high_res_low_cap
     - 273.1
     - 0.18
     - 0.90
     - 142.5
     - 2.71
     - 27.7
     - 0.068
   * - ff_high_cold_low_res_high_cap
     - 141.6
     - 0.37
     - 0.40
     - 278.4
     - 4.46
     - 46.9
     - 0.067

The pulse, its band and standby meet their limits at every crossing. The ladder's resistance steps
at DC miss 0.5 LSB at eight crossings (up to 1.08 LSB at ss_low_cold_fast_passives), as they do at
tt and ss_cold, which is the balance described under the programmable delay. On ``delay`` the full
scale falls to 134.9 ps at ff_high_hot_low_res_high_cap and 141.6 ps at
ff_high_cold_low_res_high_cap, where the high MIM bridges draw more charge through ``src``. The
whole channel at the crossings is judged on ``sweep`` and ``channel`` by
``signoff/crossings.toml`` in CI.

Drawn leaves and channel
------------------------

Each leaf was drawn from the kit's generators at its schematic sizes and lost its estimated wire
loads. The figures below come from each leaf's own configuration (``signoff run
signoff/LEAF.toml``, extracted) unless they name another run.

Squarer metal1 gaps
   A separate track for ``mid`` between the drain bars left metal1 gaps of 0.09 and 0.13 um. The
   track now runs along the drain bar's own height.

Squarer over its delay budget once drawn
   ``squarer_delay`` reads 70.9 ps at tt on the extraction against 59.2 ps on the schematic and
   the plan's 40 ps. With the extracted capacitors removed it returns to 59.2 ps, so the wiring
   takes all 12 ps, most of it on ``mid`` (1.9 fF against the 0.3 fF estimated). Joining each
   nmos gate to its pmos gate in poly took 0.2 fF off ``mid`` and 1 ps off the delay. The row
   stays pending. The squarer's delay is a fixed offset before the ladder and moves no delay
   row, and its output edge (45.0 ps at tt, 59.7 ps at ss_cold) is faster than the trigger's.

Header decoupling at the wrong scale
   The generator saved an nfet of W 10 um and L 4 um with gate contacts on both sides without a
   ``magscale`` line, in 10 nm units, while ``device`` reads 5 nm units. The instances drawn are
   saved at 5 nm, and the header's script stops on any other scale.

Header diffusion beside its tap
   The lower decoupling row lay 0.245 um from the vss tap against the 0.27 um of diff/tap.3. The
   row was lowered 0.05 um.

Header rail partly charged at the start
   At ss_cold the asleep operating point left ``vddv`` at 0.29 V, above the 10% point, which hid
   the start of the ramp on the ``header`` testbench. The testbench starts the rail discharged,
   as at power-up.

Header strip longer than the channel
   The first strip was 154.8 um long, in two rows beside and under the switch, against a channel
   about 115 um wide. It was refolded into three rows of twenty equal decoupling instances
   (W 30 um, L 4 um, three fingers), 102.1 um by 37.0 um. Its rows did not move (ramp 2.80 ns,
   settle 6.55 ns and drop 3.0 mV at tt), and a side run of the header alone with wire
   resistance extracted gave an average drop of 4.19 mV, against 4.67 mV for the first strip.

Header leakage doubled on the extraction
   ``leakage`` reads 0.093 nA at ff_hot on the extraction against 0.048 nA on the schematic.
   Removing the wiring capacitance or the large vss junction left 0.088 nA, so the cause was not
   found. It is far under the 160 nA budget, and ``standby`` on the extracted channel reads
   0.115 nA.

Oneshot rules around its capacitor
   The pull-up's vss via sat too close to the MIM (capm.8), and the ``vx`` landing pad on metal3
   lay 0.35 um from the plate against 1.34 um (capm.11). The capacitor was moved over the stack
   and its plate 1.6 um under the ``vx`` track.

Oneshot stack shorted to ``arm``
   LVS found ``n1`` and ``n2`` on ``arm``, because the stack's joints ran along the top bars across
   the middle device's gate pickup. The joints now sit at mid height and the stack devices are
   flipped so that their shared strips face each other.

Oneshot metal1 at its column pitch
   At a 1.6 um pitch between device columns three metal1 gaps broke met1.2, and lowering the
   ``pulse`` pin to meet the tap chain's broke it once more. Those steps are 1.7 to 1.75 um, and
   both ``pulse`` pins stand 7.6 um over their cells' south edges.

Pins off the cell edge
   The n-well and tap implants reached 0.2 um past the rails, so the pins of the oneshot and the
   tap chain did not touch their cells' outlines. The tap rows stop 0.2 um short of the side
   edges, and metal1 rails run edge to edge.

Oneshot pulse and tap spacing over their budgets once drawn
   On the extractions the oneshot's pulse is 114.1 ps wide at tt (88.0 ps on the schematic) and
   the tap spacing 116.4 ps (91.7 ps on the schematic), against the plan's 75 to 90 ps. ``vx``
   and ``fire_n`` carry 5.7 and 3.6 fF, and neighbouring drain and source strips of the tap
   cells about 0.15 fF for each micrometre of finger width. Side runs on copies of the extracted tap chain gave
   92 ps with every extracted capacitor removed, 104 ps with cells b to e 1.5 times wider and
   106 ps with no pre-driver loads, and a 2.0 um ``vx`` capacitor left the pulse 106 ps wide.
   Pulse and spacing grew together, so the pulse still matches the lobe spacing, and both rows
   stay pending. The spacing from tap a to tap b is the longest at every corner on the schematic
   too (14.8% spread at tt), because tap a is a 2 to 1 inverter that keeps the amplitude.

Fixed pulse widths on the block testbenches
   An 85 ps input pulse did not pass tap b at ss_cold on the ``taps`` testbench, even on the
   schematic, and the ``shaper`` testbench driven at an 85 ps spacing gave 26.3 mVpp at ss_cold,
   because at ss_cold the drawn chain runs at 159 ps a tap. Both testbenches now take, at each
   corner, the width and spacing that the drawn oneshot and tap chain give there. The shaper then
   gave 214.1, 149.2 and 233.4 mVpp at tt, ss_cold and ff_hot. Those typed figures were replaced
   by the drawn drivers, as the next entry records.

Block testbenches driven by stand-ins
   The ``taps`` and ``shaper`` testbenches took a pulse width and a tap spacing typed in at each
   corner, and drove and loaded their cells through stand-ins. At ss_cold the drawn channel's
   oneshot gives 175.6 ps and its spacings are 191.6, 152.9, 172.3 and 158.8 ps (22.9% spread), so
   the leaf figures described a stimulus that the channel never makes. Both testbenches, and
   ``pulse``, are now driven by the drawn squarer, delay pair and ladder at code 8 and the drawn
   oneshot, and loaded by the next drawn block and the port. Before the shaper's supply bands were
   drawn, ``signoff run`` of ``signoff/taps.toml`` gave a mean spacing of 119.5 ps at tt and a spread of 16.7%, 23.0% and
   9.6% at tt, ss_cold and ff_hot, against 121.6 ps and 16.8%, 22.9% and 10.0% in the drawn
   channel at code 8, and ``signoff/shaper.toml`` an amplitude of 216.1, 165.1 and 236.5 mVpp
   (209.2, 157.2 and 230.0 mVpp in the channel). With the bands, the CI run on commit 4d3f17f
   gives 120.7 ps and 17.4%, 23.8% and 10.2% on ``taps`` and 215.2, 164.4 and 234.0 mVpp on
   ``shaper``. Lobes a and e lag the mean
   of b to d through the shaper by 33 and 25 ps at tt and by 53 and 39 ps at ss_cold (33 and 27 ps,
   and 50 and 44 ps, in the channel). In the channel, lobe a is 27 to 29% narrower than b to d at
   the three corners.

Shaper wells and capacitor rules
   The pfet generators each drew their own n-well, too close together (nwell.2a), so one n-well
   covers the pmos row. Neighbouring units' separate bottom plates broke capm.11, so all sixteen
   sit on one metal3 slab, which is ``out``. The generator's via strip on the bottom plate forced a
   wide pitch under capm.5, so the units are turned with the strip facing south, at a 3.0 um
   pitch. A hold gate's via pad lay 0.265 um from the ``arm_n`` track on metal3 (met3.2), so both
   arm tracks run along the inner tap row. Risers that ended exactly at a track's end left
   0.15 um metal3 notches, so each riser overlaps its track by half a width.

Shaper keeper on vss
   LVS found ``lobe_e`` on vss, because the east head of keeper e touched the strap that joins the
   inner tap row to the south rail. The keeper sits 1.2 um from the east edge and joins its node
   on metal2.

Shaper drive nodes
   Once drawn, the drive nodes carry 2.7 to 8.4 fF against 0.3 fF estimated, mostly the drain
   strips beside the source strips, and the single-unit lobes a and e carry about 1.45 times the
   wiring per unit of b and d. Lobe c's bus adds about 0.9 fF of coupling to ``out`` beyond its
   units, about 1.4% of its weight.

Wells of neighbouring leaves
   With 1.0 um between neighbours, the n-wells of the pair and the ladder, and of the oneshot and
   the tap chain, lay under the 1.27 um of nwell.2a. The gaps are 1.3 um, and the pair, which
   stands on the oneshot, shares one well with it across the seam.

``out`` on the east vss spine
   LVS found ``out`` on vss, because its metal3 run from the shaper touched the east vss spine. The
   spines stand 2.5 um east of the easternmost leaf, and ``out`` crosses them on metal4.

``delayed`` over its budget
   With the pair upright and a metal3 column, the wire from the pair's output to the oneshot's
   input carried 2.5 fF against the plan's 2 fF. The pair is now upside down, so its output lies
   nearest the oneshot, it stands on the oneshot, and the column runs on metal4, which gives
   1.99 fF.

Full scale over 300 ps at ss_cold on the drawn channel
   With every leaf and the wires between them extracted, ``sweep`` gave 301.4 ps at ss_cold and
   158.3 ps at ff_hot, against 291.5 and 154.9 ps with only the core drawn. The drawn oneshot
   input and ``delayed`` load the pair's output, whose slow edge at the long codes meets the
   oneshot's threshold later. The stage load went from W 4.3 um to 3.9 um, which gives 291.6 and
   152.9 ps.

Figures moved by the drawn channel
   Against the last CI run with only the core drawn, the CI run on commit 90fe8fc (``signoff
   run`` of ``signoff/stillpulse.toml`` and ``signoff/crossings.toml`` on the extracted channel)
   moved these worst figures by more than a
   tenth of their margins. Amplitude fell from 178.2 to 157.0 mVpp at ss_cold (136.1 mVpp at ss
   1.62 V 0 C with low passives, from 155.9), bandwidth from 3.13 to 2.50 GHz at ss_cold, and the
   low band from 34.0 to 24.1 dB at ss_cold (26.2 dB at the worst crossing, from 30.9), because
   the drawn oneshot, tap chain and shaper are slower: the tap spacing at tt went from 95 to
   116 ps, and the shaper's drive nodes carry 2.7 to 8.4 fF. On ``pulse`` at ss_cold the low band
   reads 25.1 dB with all three drawn, and 29.0 dB with either the tap chain or the shaper taken
   back to its schematic, so each takes about 4 dB. The full scale at ff_hot fell from 154.9 to
   152.9 ps, from the re-centring above. DNL in the mismatch run fell from 0.31 to 0.28 LSB and
   INL from 0.45 to 0.39 LSB. The samples are not comparable draw for draw, because the netlist
   that each fixed seed draws onto is now the flat extraction, and no run separated that from a
   change of the circuit. The model's worst difference rose from 7.56 to
   7.82% of full scale at ff_cold.

Wire budgets on the drawn channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each figure is the sum of the capacitors on one net in the channel's flat extraction (``signoff
extract signoff/channel.toml channel`` on the layout of commit 90fe8fc), less the same sum in each
leaf's own extraction, so it is the wire drawn between the leaves. The net totals include every leaf's internal wiring and
the devices' contact strips.

.. list-table::
   :header-rows: 1

   * - Net
     - Between leaves (fF)
     - Net total (fF)
     - Budget
   * - ``delayed``
     - 1.99
     - 10.99
     - 2 fF
   * - ``pulse``
     - 0.05
     - 4.71
     - 3 fF
   * - ``tap_a`` to ``tap_e``
     - 0.12, 0.13, 0.13, 0.13, 0.15
     - 6.08, 8.85, 8.98, 8.55, 8.25
     - 3 fF each, equal within 10%
   * - ``out``
     - 1.21
     - 21.70, 10.15 of it to vss
     - 10 fF
   * - ``src``
     - 0.12
     - 6.63
     - none beyond the ladder's
   * - ``squared``
     - 0.26
     - 4.91
     - none
   * - ``arm``
     - 6.21
     - 27.64
     - the dip below

The wires between leaves meet their budgets. Counting each leaf's wiring too, the tap nets carry
about 3.6 to 3.9 fF of routing (0.7 to 1.0 fF in the tap chain, 2.8 to 2.9 fF at the shaper's
inputs, which are evened to within 5.4% by folded tails, and 0.1 fF between), over the 3 fF
budget, and their totals differ by up to 48%, because the drivers' and loads' contact strips
follow their widths (tap a's are the smallest). ``out`` carries 10.15 fF to vss, at its budget, and
11.5 fF to the lobe nodes, most of it each unit's own top plate over its bottom plate, which the
extraction adds to the MIM model. The extraction is of capacitance only, so the drop on ``vddv``
at the shaper during a pulse is not simulated with wire resistance. The header alone with its
wire resistance extracted gave 4.19 mV on average at tt.

``arm`` at the oneshot
~~~~~~~~~~~~~~~~~~~~~~

``channel`` prints ``arm_dip_mv``, the largest fall of ``arm`` under its level from the first
armed trigger to 3 ns after the last, on the extracted channel. The extraction has no wire
resistance, so ``arm`` is one node and its dip at the oneshot is the dip of the net. In the CI
run on commit 90fe8fc it reads 55.6 mV at tt, 43.6 and 45.1 mV at ss_cold and ss_hot and 69.4 and
67.7 mV at ff_cold and ff_hot, under a tenth of the supply at every corner. The review's 105 to
126 mV was read on the schematic with estimated loads, by a reading that it does not define, so
the two figures are not compared here.

Wiring resistance, the shaper's supply and the time step
--------------------------------------------------------

The extraction that every row simulates is of capacitance only. ``make resistance`` extracts the
drawn ladder and the drawn shaper again with every wire, contact and via as a resistor
(``layout/extract_rc.tcl``) and reports what that wiring adds. ``make test`` runs it.

Wiring resistance of the drawn ladder
   ``make resistance`` (the drawn ladder at DC, ``src`` at 0.3 of the supply) read 616 against
   440 ohm at code 0 and 3393 against 3020 ohm at code 15 at tt, so the wiring adds 7.67% to the
   resistance from code 0 to code 15 (6.90% at ss_cold) and up to 0.26 LSB to one resistance
   step (code 0 to 1 at tt), against the plan's 1% and 0.05 LSB. Inserted alone, group 1 adds 44.6 ohm, and groups 2, 4 and 8 add
   9.6, 13.6 and 13.3 ohm a unit, because group 1's vss end returns through the top vss track,
   the east column and the whole vss rail. The switches' diffusion contacts scale as 1/W like the
   switches, so links drawn at their least would leave the full scale about 2.5% short the other
   way. The links must carry about the same wiring a unit in every group, at about 0.6 of the
   switch wiring a unit. A leaf's ``parasitics = "rc"`` does not reach the channel's flat
   extraction (the ladder's own extraction held 2252 wire resistors, the channel's none), and
   ``"rc"`` on the whole channel took a ``sweep`` run at tt from 48 s to 1044 s, with full scale
   188.4 to 197.5 ps, DNL 0.225 to 0.292 LSB, INL 0.326 to 0.420 LSB and amplitude 209.0 to
   169.4 mVpp (every leaf's wiring, not the ladder's alone).

Links and switch bars redrawn
   Every link hung on single vias and the switch bars reached their buses through single-cut
   stacks. Each unit link now lands on a row of five via1 cuts, the switch bars carry rows of
   cuts (bit 1 five and three, bit 2 two and two, bit 0 three), and group 1's vss end is
   strapped on metal4 to the vss bar of the bit 0 switch. ``make resistance`` then reads 2.98% of
   the resistance from code 0 to code 15 at tt and 2.69% at ss_cold, and the worst resistance
   step moves by 0.102 LSB (11 to 12), against 1% and 0.05 LSB. On ``sweep`` (extracted channel) DNL and INL read 0.325 and 0.893 LSB
   at ff_cold and 0.319 and 0.821 LSB at ff_hot (0.268 and 0.850, 0.259 and 0.778 before), and the
   full scale 151.8 ps at ff_hot and 290.2 ps at ss_cold. Each head of a unit adds about 3.4 ohm
   through its poly contacts, which sets a floor near 7.5 ohm on every link, and the switches'
   diffusion contacts are 185 ohm a cut. The 17 ohm of the tap3 bus lies in the path only at codes
   4 to 11, so it sets the 11 to 12 step. A link on the top tracks reads 13.5 to 15.5 ohm against
   9.4 to 10.6 ohm on the bottom tracks, for a cause not found. The miss stands in
   ``signoff/pending`` as ``resistance:ladder``, and ``make resistance`` fails when the wiring
   passes its limits and that row is absent. Meeting both limits likely needs a shorter tap3
   route, with the bit switches nearer slots 14 and 15.

Wider and doubled ladder tracks
   With 0.5 um tracks, metal3 laid over the top tracks and over the tap3, tap1 and unit2 buses,
   and the cuts and strap above, ``make resistance`` gave 2.24% at tt and 2.03% at ss_cold, and the
   worst step moved by 0.049 LSB at ss_cold and 0.041 LSB at tt. On ``sweep`` (extracted channel)
   the ff_cold DNL rose to 0.61 LSB and the INL to 1.12 LSB, with a 16.6 ps step from code 7 to 8.
   The capacitance-only extraction put 7.4 fF more on tap3, about 4 fF more on each group 4 node
   and 0.5 to 1.6 fF more on each group 8 node. These nodes sit on ``src`` at codes 0 to 7, and the
   DNL moved by about 0.1 LSB for each femtofarad on tap3. The tracks went back to 0.3 um on metal2
   alone. A tap3 bus on metal3 alone gave 0.44 LSB DNL and 0.97 LSB INL at ff_cold at 0.5 um and
   0.43 and 0.96 LSB at 0.3 um, and a 0.3 um metal3 run doubling the bus east of slot 10 gave 0.40
   and 0.94 LSB with the 11 to 12 step still moved by 0.088 LSB, so the bus stays on metal2.

Shaper supply wiring
   The shaper's rails were 0.5 um metal1 fed from the west pin, and its nmos sources reached vss
   through the inner tap row and two 16.5 um edge verticals. From the supply pins to the lobe
   drivers' sources that measured 2.8 to 16.6 ohm on vdd and 5.7 to 10.7 ohm on vss
   (``make resistance`` on the layout before the change). A metal3 and metal4 band over a widened
   vdd rail, a metal4 vss band fed from a via stack beside each lobe nmos, and large stacks at the
   pins bring it to 0.47 to 1.23 ohm on vdd and 0.77 to 2.29 ohm on vss. Driver c on vss stays over
   the 2 ohm aim, mostly in the generator's own contact strip along its 3 um fingers. The figures run from each pin to the
   device terminal with the diffusion and its contacts shorted, because the kit's device models
   already carry those. Cuts along a band are drawn as separate patches, because Magic's resistance
   extraction takes one contact area as a single lump. At the peak lobe currents of about 1.1 mA
   (pfet c) and 1.2 mA (nfet d) at tt, the remaining resistance adds about 0.8 mV on vdd and 1.5
   mV on vss (2.5 mV at nfet c), an estimate from those resistances and currents, not from a run
   with the resistor network.

Lobes a and e late once drawn
   Through the drawn oneshot, tap chain and shaper (``pulse``, extracted), lobe a's first edge
   lagged its tap by 195 ps at ss_cold against 139 ps for lobe c, and lobe a was 131 ps wide
   against 173 to 182 ps. The a and e pre-drivers, lobe drivers and holds were widened about 1.8
   times, which gave 166 and 158 ps and widths of 159 and 175 ps, and lobe a about 23 ps late
   against the mean centre of lobes b to d at ss_cold (37 ps before). The wider a and e
   pre-drivers load taps a and e, and at fs, 1.98 V, 70 C the pulse then died in the tap chain:
   ``sweep`` at that crossing gave 17.0 mVpp and a low band of 16.5 dB (extracted channel), and
   84.9 mVpp at fs, 1.8 V, 27 C. Wider pre-drivers still lined lobe a up within 3 ps at ss_cold
   and tt, but lost lobe e at ff_hot. The a and e columns went back to their former sizes, which
   gives 178.9 and 195.3 mVpp at those two crossings, so lobes a and e lag b to d as before and
   their balance is left to the tap chain's first cell and its load on tap e. A metal4 vss band
   over the drive wiring added about 7 ps to lobe a, so the band stops under the nmos sources.

The gated rail's dip at a pulse
   ``channel`` prints ``vddv_dip_mv``, the largest fall of ``vddv`` under its level at an armed
   trigger within 3 ns of it. On the extracted channel it reads 35.2 mV at ss_cold and 43.0 mV at
   ff_cold, against the plan's 20 mV. Each period draws 1.60 pC at ss_cold and 1.97 pC at ff_cold
   from ``vdd``, with a peak of 1.3 and 2.4 mA, and the rail holds about 19.3 pF (the header's 19
   pF and 0.27 pF beside the lobe drivers), so the decoupling alone would fall 83 to 102 mV and the
   header's 22 ohm switch supplies more than half of each pulse's charge as it is drawn. The
   capacitance-only extraction makes ``vddv`` one node, so the dip is that of the whole rail, and
   the local decoupling beside the lobe drivers changes it little. Under 20 mV needs about twice
   the decoupling (another 3800 um2, a quarter more channel area) or a header switch of half the
   resistance. The dip is common to every pulse and comes after the delayed edge, so it moves no
   delay step, and no row fails by it.

Testbench time step and CPU time
   The ``channel``, ``sweep``, ``delay``, ``pulse`` and model decks forced their largest step to
   1 to 5 ps over the whole record, so ngspice took 110,428 steps for ``channel`` and 35,110 for
   ``sweep`` however quiet the circuit was. The decks now set ``chgtol=1e-16`` with a 200 ps
   ceiling and a truncation ratio of 1 (2 in ``sweep``), so the truncation error sets the step: a
   few picoseconds through each edge and pulse, and long steps between them. On the extracted
   channel at ff_cold, ``sweep`` took 7,551 steps and 21 s against 35,110 steps and 55 s, and at
   tt ``channel`` took 8,117 steps and 24 s against 110,428 steps and 150 s (``signoff sim`` runs
   side by side, the same deck before and after, on the AMD EPYC machine named in README).
   Against a ``sweep`` forced to 1 ps steps (174,308 steps), the delays lie within 0.10 ps at tt
   with a ratio of 2 and 0.07 ps with 1, and the forced 5 ps step of before lay within 0.05 ps at
   tt and 0.10 ps at ff_cold. DNL and INL at ff_cold move by under 0.007 LSB between the two
   settings. On ``channel`` at tt the power moved from 0.30406 to 0.30414 mW and the wake time
   not at all (35.477 ns). A 200 ps ceiling without the tighter charge tolerance moved a delay by
   3.8 ps. ``standby`` keeps its forced 20 ps step, because at 100 ps its current read 0.176 nA
   against 0.113 nA, and its one run is small.

The delay at the mixed passive corners
--------------------------------------

Between a locked corner and its mixed passive crossing only the capacitor corner moves, and on
``sweep`` (extracted channel, main at 74569d4) the full scale moves with it, from 151.8 to
143.2 ps at ff, 1.98 V, 70 C and from 290.3 to 301.5 ps at ss, 1.62 V, 0 C. INL reaches 1.06 LSB
at ff_high_cold_low_res_high_cap. The cause is the MIM group bridges, which draw more charge
through ``src`` at high capacitance. The full-scale spread is the product of three ratios, each
between ss_cold and ff_hot. The resistor corner with temperature gives about 1.27. The pair's
delay per ohm gives about 1.25 (0.093 against 0.075 ps/ohm on ``model``), because the stage falls
from vdd to the output's switching point at a current of about (vdd - vth)/R. The charge that the
ladder's nodes take, weighted by m, gives 1.2 to 1.3, because m is 0.08 at ss_cold and 0.38 at
ff_cold. For a unit of a given kind the node charge against the stage load goes as one over the
full scale, so the third ratio cannot be narrowed by sizing alone. Three structures were tried,
each drawn and run on the extracted channel, and none was adopted.

#. Two spare poly units switched onto ``src`` by a small nfet from ``d3`` while group 8 is
   inserted, and group 8's bridge cut to 3.5 um. The worst INL fell from 1.19 to 0.86 LSB and DNL
   stayed under 0.38 LSB at every corner and crossing run, but the full scale fell 20 to 27 ps
   everywhere, to 123.2 ps at ff_high_hot_low_res_high_cap and 275.0 ps at
   ss_low_cold_high_res_low_cap (ratio 2.23). The dummy straightens M/R by raising the upper
   codes, and a near-constant loss widens the ratio. INL at ss rose from 0.40 to 0.86 LSB.
#. Units widened to 5.73 um (about 89 ohm) in series order, switches, first nfet and bit
   inverters doubled, about 71 fF of stage load, bridges on groups 8 and 4 only (58 and 20 fF).
   M/R at tt rose 73 ps from code 0 to 15 against 103 ps, and the worst INL and DNL were 0.82
   and 0.32 LSB at every corner and crossing. The full scale spanned 146.1 to 305.0 ps (ratio
   2.09). At twice the width the charge on each node nearly doubled too, because the poly,
   the switch junctions and the wiring on tap3 scale with the unit.
#. The second ladder with the pair's output switching point moved near the nfet threshold (a
   32 um nfet against a 2 um pfet, a first nfet of 8 um, the stage load at 4 um), so that the
   stage's swing to the switching point follows its current. On ``sweep`` the full scale was
   151.7 to 295.3 ps over the five corners and eleven crossings (ratio 1.95), DNL at most 0.28 LSB
   and INL at most 0.70 LSB, and ``model`` met the transistors within 2.1 to 2.8%. It was not
   adopted after a review (Design review, "Review of the widened ladder and the threshold
   pair"): ``make resistance`` put the drawn wiring at
   4.46% of the ladder's resistance from code 0 to code 15 and 0.29 LSB on a resistance step
   (2.98% and 0.10 LSB on the landed ladder). The review read that share as a share of the delay,
   which would put the full scale at ss past 300 ps, but ``make resistance`` measures no delay. The
   series order gives up the row's cancellation of gradients, and the weak pfet's edge into the oneshot (165 to 327 ps from 20 to
   80%) lost the pulse in the tap chain at fs_high_hot on ``pulse``. Two inverters after the
   threshold stage restored that pulse (201.6 mVpp, a netlist experiment on the extracted pair)
   but widened the ratio on ``delay`` from 1.90 to 1.98. The same output stage on the landed
   ladder gave a ratio of 1.90 at twice the full scale and 2.00 once the stage load was cut
   toward the window.

   The row of the third structure was then rewired: links within each group as metal1 bridges
   across the gaps between neighbouring unit ends, metal3 and metal4 straps on the tap buses,
   more cuts on the switch bars and the vss return on metal4. ``make resistance`` then read 0.89%
   of the resistance from code 0 to code 15 at tt and 0.81% at ss_cold, and 0.089 and 0.105 LSB
   on the worst resistance step (7 to 8), with ``sweep`` at ff_cold, ss_cold and the two mixed extremes inside its limits (152.6 to
   296.0 ps). One cut on the bit-3 switch's outer bar was kept on purpose to even the 7 to 8 step
   against group 8's links. The slow output edge and the series order remain, so this row stays
   on its own branch (ladder_wiring2) for later work.

The landed ladder and pair stay, and the full scale at the mixed passive crossings and the INL at
two ff crossings remain pending with the figures above, together with INL at ff, 1.98 V, 0 C
with high passives, which also misses 1 LSB. The way forward that the runs point to is
the third structure with its rewired row, an output edge into the oneshot that is sharp at
fs_high_hot without widening the full-scale ratio, and a placement that cancels gradients.

Open points
-----------

On the extracted core the ladder's ``src`` port carries 5.78 fF (2.95 fF of it to tap3, the fringe
of the group-8 bridge, and 1.83 fF to vss), the delay pair's own ``src`` wiring 0.73 fF and the
bit-3 switch drain about 2 fF by estimate, about 9 fF in all. The drawn channel adds 0.12 fF
between the pair and the ladder. The stage load is about 56 fF with the load device at W 3.9 um,
estimated from gate areas and the extracted stage wiring, not from a run at 1 GHz. ``src`` thus
carries about 15% of the stage load, or about 5% counting only its capacitance to ground,
against the plan's 10%.

At wake-up the header charges the 19 pF of rail decoupling with a peak of 17.5 mA from ``vdd`` at
ff_cold. Four channels waking together would draw about 70 mA in 2 ns. No row of this channel
is broken by it, and staggered headers are left to the four-channel work.

The pulse's spectral peak lies at about 2.7 GHz at ss_cold and 4.0 GHz at tt, and its -10 dB band
reaches down to 1.6 GHz at ss_cold, so at the slow corners the pulse leaves the UWB band. The low
band's margin falls about 1.5 dB for each 10 ps of tap spacing, and the channel's tap spacing at
ss_cold is about 169 ps. The pulse's centre frequency is left to later work, because no row of the
specification holds it.
