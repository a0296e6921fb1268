Design review
=============

The plan was reviewed against the specification before any circuit existed, by reviewers who
had no part in it. They worked cases by hand from the kit's model cards and ran no simulation.
A second reading of the plan later added case S1. Case D1 is a change of the architecture that
simulation forced after the review. A review of that replica-biased core and a trial-by-trial
reading of the first loop's waveforms gave cases C1 to C5 and W1 to W5. The bias change that
answers them was written up before it was built and read by one reviewer with no part in it,
who had only the specification, the plan and the proposal, and worked its cases by hand with
four single-device runs. Its findings are cases N1 to N4. Loop runs at corners that the locked
three do not cross gave case X1, which was fixed by resizing the DAC within its planned
structure. One reviewer with no part in it then read that resize against the specification and
the plan, with hand work and scratch runs of the DAC and the core, and found cases X2 and X3.
A review of the built design, an independent phase-noise estimate and a clean-clone run gave
cases P1, P2, B2, B3, B4 and M3, which this table carries; the same review's B1, M1, M2 and M4
to M6 belong to the power-down and its repairs and stand in ``signoff/pending`` until they are
built. The quiet core bias and the sliced varactor that answer P1, B2 and B3 were written up
before they were built and read by one reviewer with no part in them, who had only the
specification, the plan and the two proposals and worked by hand with three small scratch decks
per corner. Its findings are cases Q1 to Q8.
Each row gives the failing case, how serious it was, the fix now in the design, and the bench
or run that covers it. Where that bench is not built yet, the row says so and the item stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A varactor swing of 1.3 bank LSBs with 0.2 LSB of DNL leaves 0.1 LSB of overlap between
       adjacent bands. At ss_cold the MIM grows 14% while the MOS varactor does not, and a gap
       of up to 3 MHz opens at the lowest band and the MSB transition.
     - serious
     - Varactor swing of at least 1.7 bank LSBs at tt (about 1.5 at cap high). Overlap is judged
       at the lowest band and at the MSB transition.
     - ``band_overlap`` at every corner (model_freq, all 15 pairs of band codes); ``make
       freq_map`` for the whole map
   * - R2
     - Each follower conducts only near its peaks, so a replica at the same bleed runs at the
       average density and the flip sits at 0.54 to 0.62 V. One more code step puts the
       calibrated amplitude near 0.65 V before mismatch.
     - serious
     - Replica at the followers' peak current density, followers in weak inversion, flip target
       0.48 to 0.52 V, flip amplitude reported at every corner.
     - ``amplitude``, ``amplitude_mismatch``; ``model_cal`` prints the flip at every corner
       and both edges; ``make flip``
   * - R3
     - With vb = 1.00 V the hold nodes sit near 0.5 V at ss_cold, below the NMOS StrongARM's
       threshold. The latch keeps the previous answer and the search returns a wrong code.
     - serious
     - vb = 1.30 V and vref = 1.53 V, so the hold nodes sit near 0.8 V. The comparator bench
       runs at the detector's common mode.
     - ``comparator_offset``, ``cal_pass`` and ``amplitude`` at ss_cold
   * - R4
     - Code 0 was the only way to turn the core off, and at ff_hot it still leaves 40 to 70% of
       the calibrated current flowing with the tank swinging.
     - serious
     - A footer switch under the cross-coupled pair, driven by en. The DAC holds the logic's
       reset code while en is low.
     - loop bench (``idd_off_ua`` with en low), ``startup``
   * - R5
     - Start-up through the DAC filter from rest needs 400 to 545 ns to reach 90% of the code-31
       swing, against 300 ns.
     - serious
     - The footer switch starts the core with vg already settled at code 31, so the row measures
       the core's own start-up from noise, held to 100 ns.
     - ``startup`` at every corner
   * - R6
     - A low pulse on en shorter than a clock period that holds no rising clock edge never
       reaches the two-flop synchroniser, so the old code stays and no search runs.
     - serious
     - A low en clears the logic asynchronously, and only the release passes through the
       synchroniser.
     - ``logic_bench`` (low pulses of 4 and 24 ns at eight clock phases, after done and within
       a search)
   * - R7
     - After a short low on en, trial 1 can step the DAC by 16 LSBs, which needs 16 cycles of
       settling at 130 ns; trial 1 was one cycle short.
     - minor
     - Trial 1 takes 20 cycles, and the longest search takes 81 cycles (2.53 us).
     - ``cal_time`` at ss_cold
   * - R8
     - The code may be 0.4 LSB high when the detector is released, so a swing 24 mV above the
       settled value can pass. With a 0.46 V flip the amplitude floor fell to 0.406 V.
     - minor
     - The flip target's lower end rises to 0.48 V.
     - ``amplitude``, ``amplitude_mismatch``
   * - R9
     - The current saving was measured against code 31, which draws about 1.44 times the current
       of code 28, so the figure was inflated.
     - minor
     - The tt loop finds the slow corner's code by its own block-level search at ss_cold's
       transistors, supply, temperature and passives, and compares with that code.
     - ``current_saving`` (stretch)
   * - R10
     - Fourteen loop runs and the short benches take about 10 minutes on 8 cores and 30 to 40 on
       2, and a fault aimed at a loop row adds 3 to 6 loop runs.
     - minor
     - Circuit faults aim at short benches, and the CPU budget names the 2-core case.
     - the planted DAC filter fault on ``dac_noise``
   * - R11
     - Read as a full scale, the 0.29 vdd span of codes 3 to 28 leaves code 31 at 1.26 V at
       ss_cold, below the 1.30 V needed.
     - minor
     - Full scale is 0.36 vdd above a 0.48 vdd pedestal, with the LSB given at each corner. D1
       later moved the range to 0.38 vdd above 0.58 vdd.
     - ``dac_noise`` prints vg at codes 0, 15 and 31
   * - S1
     - After done the code is frozen, but the PLL then changes band. The inductor's series R is
       fixed, so Rp falls about 22% from 2.76 to 2.44 GHz and the amplitude can drop below
       0.40 V; from band 0 it rises about 25% and can pass 0.65 V. Every loop run measures at
       the band it calibrated in, so no row sees it.
     - serious
     - Operating rule in the ports table and the datasheet: band must be stable before en rises,
       and every later band change needs an en low pulse and a new search before the output is
       used.
     - README.md (Ports) and doc/datasheet.md (Operation). The tt loop runs show the case: band 0
       calibrates at code 16 and band 15 at code 7 (clean-clone run of 1f91576), so a code kept
       across the band change is 9 codes off. No bench changes the band after done, because
       the rule forbids it.
   * - D1
     - With the Colpitts gates at vg and the cross-coupled pair straight on the footer, the
       average current rises with the swing, because the sources follow the conduction peaks and
       drive the pair's gates. The onset is hard: 0 V at code 20, 0.52 V at code 22 and 1.16 V
       at code 24 (tt, band 0), against at most 60 mV a code. A tail resistor would need 200 to
       300 Ohm, more drop than the supply leaves at 2.9 mA.
     - serious
     - A saturated tail source under the pair, mirrored from a one-twentieth replica of the stack
       whose gate is also on vg and whose drop sits across a resistor. The DAC range moves up to
       vg = vdd (0.58 + 0.38 code/32). The corner spread of the two stacked Vgs was not
       covered by that code range, which cases C1 and C2 answer.
     - ``startup``, loop bench rows at every corner
   * - C1
     - At ss_cold band 0 the DC stack (Colpitts Vgs with body effect, cross-coupled Vgs, tail)
       needs about 1.64 V for 3.1 mA against a 1.62 V supply, so the search fails at code 31.
     - serious
     - The cross-coupled gates are AC-coupled (0.52 pF from the opposite tank node) with their
       own DC bias vbx from a replica at the pair's density, so the pair needs only a Vds.
     - ``cal_pass``, ``amplitude`` and ``startup`` at ss_cold, band 0
   * - C2
     - The code window follows vdd while the need follows the stack's Vgs, so ff_hot band 15
       calibrates at code 0 with 1.28 V and ss_cold fails.
     - serious
     - One Vgs in the law: I_tail = 40 (vg - Vgs(XM1R) - 0.14 vdd)/3.0 kOhm, with an n-diffusion
       divider (2% corner spread against 11% for res_high_po) whose vdd term cancels most of the
       DAC span's vdd dependence. The DAC's pedestal returns to two stacked lvt diodes, so vg
       = 0.8 vp + 0.2 vdd code/32 tracks the stack.
     - ``loop`` code at ss_cold band 0 (at most 28) and ff_hot band 15 (at least 3)
   * - C3
     - The replica's pfet mirror at l = 0.35 um runs 1.5 to 2.8 times its nominal ratio, spread
       2:1 across corners in the same direction as the stack's Vgs.
     - serious
     - A 160/2 um pfet mirror, about 5% ratio error across the corners.
     - ``loop`` prints tail_ma, bias_ua and tail_ratio at every corner
   * - C4
     - The tank spans 2.166 to 2.837 GHz at tt, twice what the band rows need, so band 0 needs
       twice band 15's current and spends 9 to 12 codes of the window.
     - serious
     - The bank was resized to about 2.20 to 2.71 GHz at tt (schematic), with the corner spread
       measured at +5.4% and -4.4%.
     - ``band_low`` and ``band_high`` in the loop and the tank bench (extracted bank)
   * - C5
     - Off bank switches sit at vdd with their gate at 0 V and reach 2.19 V gate-drain at ff_hot.
       The tail mirror's gate floats while en is low, so the tail device sinks up to 134 mA at
       the en edge.
     - serious
     - Off switch nodes sit at 0.30 vdd, and the switch gates swing to a rail 0.1 V under vdd, so
       an on switch keeps its gate-source within 1.98 V. nb stays biased while en is low and a
       footer under the tail, driven from en through a divider, turns the tail on at its set
       current.
     - ``loop`` prints the largest gate-drain, gate-source and drain-source of every core and
       bank device during the search; ``startup``
   * - W1
     - The last trial at tt decides on +2.6 mV under 3 mV of ripple, and the strobe kicks
       det - ref by about -10 mV within 3 ns.
     - minor
     - No change. The comparator bench shows the latch deciding right on 2 mV either side of the
       offset with 3 mV of ripple, resolving 1.5 ns after the strobe while its kick pushes the
       hold nodes' difference the input's way.
     - ``comparator`` (small_up_ok, small_down_ok, resolve_ns, kick_at_resolve_mv, kick_max_mv)
   * - W2
     - The two shortest trials strobe while vg is still 0.11 to 0.16 LSB short, and a slower bias
       path would add to it.
     - minor
     - The new bias chain adds no slow pole (6 to 15 ns at the mirror node, 3 ns at the tail
       gate), so vg's 90 to 130 ns filter pole stays the settling limit within 0.4 LSB.
     - ``loop`` (cal_time and codes at every corner); ``model_agreement``, where the loop's code
       sits one above the static model's at tt band 15 and ss_cold band 0 (run of 1f91576)
   * - W3
     - Near its threshold the core starts slowly, so a code at the threshold can read as failing.
     - minor
     - The calibrated codes sit well above the onset (band 0 needs about 2.9 mA for 0.5 V against
       an onset near 1.7 mA).
     - ``loop`` at every corner
   * - W4
     - The loop's flip is 8 mV above ``make flip``, which ran at 2.44 GHz only.
     - minor
     - ``make flip`` runs at both band edges. The flip moves by less than 1 mV between 2.24 and
       2.70 GHz, so the difference is not the detector's frequency response.
     - ``make flip`` (doc/notes.md); ``model_cal``, which found the cause at band 0: the tank
       nodes' second harmonic flattens the tops that the detector follows (0.98 of half the
       differential swing), and divides the sine's flip by that ratio
   * - W5
     - The idle current was read while vg was still charging, 34 uA high, and the detector in
       reset loads the tank after done.
     - minor
     - The idle current comes from a block-level transient with en low and vg settled at code 15.
       The detector stays in reset after done: its hold nodes then sit at a fixed level, so a new
       search starts from the same state, and the 4 mV it takes from the swing is inside the
       amplitude that the loop measures after done.
     - ``loop`` (idd_off_ua)
   * - N1
     - With the pair's gates AC-coupled from the opposite source, the sources fall 0.5 to 0.65 V
       at the en edge and kick the gates below their bias, which recovers through the bias RC in
       96 ns (tt) and 167 ns (ss_cold), so start-up misses 100 ns.
     - serious
     - The gates are fed from the opposite tank node, which stays at vdd at the en edge.
     - ``startup`` from en low at every corner
   * - N2
     - The amplitude rises as the square root of the current above onset, so a tangent understates
       the step at ff_hot band 15, which reaches 58 to 68 mV across the flip.
     - serious
     - The law's vdd term and the tracking pedestal narrow the spread between the corners, and the
       tail has a floor so XM5 stays saturated at ff_hot band 15. Steps are quoted across the flip.
     - ``loop`` at ff_hot band 15; block amplitude-against-code runs (doc/notes.md)
   * - N3
     - The bias-chain run held XM5's drain at 0.25 V instead of its real tail voltage, which moves
       ss_cold band 0 by about half a code.
     - minor
     - The chain is simulated with the pair and its gate bias in place.
     - ``loop`` at ss_cold band 0
   * - N4
     - The bias branches draw 0.42 mA at tt band 0, not 0.35 mA, and the current-saving stretch
       comes out near 13 to 17%.
     - minor
     - Every branch is counted in the supply current. The saving is a stretch row.
     - ``supply_current`` and ``current_saving`` at tt
   * - X1
     - At ss, 1.62 V, 85 C and at ff, 1.98 V, 85 C with resistors and capacitors high, band 0
       needs more bias than code 31 gives, and the search ends with fail (0.391 and 0.481 V).
       Over the specification's whole range the need spans about 34.5 codes of 0.19 vdd/32.
     - serious
     - The DAC span is 0.26 vdd (ladder unit 21.5 kOhm, pedestal resistor 7.4 kOhm, 5.5 kOhm at
       vg as before), and smaller pedestal diodes (56 um) raise vp to centre the window. The
       codes run from 3 to 28 over the eight corners tried.
     - ``loop`` and ``model_cal`` at the locked corners; scratch loop runs at five crossings
       (doc/notes.md, Code window)
   * - X2
     - A first resize to 0.24 vdd with 48 um diodes put ff_hot band 15 at code 2 and ff_cold
       band 15 at code 0, where the plan keeps three codes to spare at each end.
     - minor
     - The span went on to 0.26 vdd and the diodes to 56 um: ff_hot band 15 calibrates at code 4
       and ss_cold band 0 at 22, and the crossings at 3 to 28. The amplitude step reaches 51 mV
       at ff_hot band 15, under the plan's 60 mV.
     - ``loop`` at ff_hot band 15; ``model_cal`` prints the step at every corner
   * - X3
     - With the code stepped down as in the trials, vg is still 0.34 to 0.42 LSB high at the
       detector release at ss_cold and 0.37 to 0.51 LSB at ss, 1.62 V, 85 C (codes stepped into
       the DAC and core by sources, trial timing from the RTL, on the first resize, whose
       5.5 kOhm and filter the second keeps); the filter settles with 128 to 150 ns where the
       trials assume 130 ns. A wider LSB turns the same lag into more swing,
       about 22 mV at ff_hot band 15.
     - minor
     - None. The lag can let a trial pass about half a code early, so the settled swing may end
       below the flip. The plan's amplitude budget allows 0.4 LSB, which the lag reaches at
       ss_cold and passes at the hot crossing, and every settled swing after the search stays
       inside 0.40 to 0.65 V. One more cycle a trial would cost 125 ns of search and about 5%
       of every loop's CPU time.
     - ``amplitude`` and ``amplitude_mismatch`` (settled swing after the real search);
       ``model_agreement``
   * - P1
     - The tail current pushes the frequency by -10 to -12.6 MHz/mA, and the tail mirror's gate
       had no filter: 13.9 nV/rtHz at 1 MHz, mostly XMN6's flicker. As FM this sat about 13 dB
       above Leeson's figure, and the total reached -105.25 dBc/Hz at ss_cold band 0, while the
       .noise run at the bias point cannot see it.
     - serious
     - The core's bias is filtered once the search has ended: the tail gate nbf behind a
       0.47 to 8.3 GOhm long pfet on XM5's own 3.1 pF, the Colpitts gates vgc behind 6 to 23 MOhm
       on 3.2 pF, the pair's gate bias vbxf behind 9 to 22 MOhm on 3.2 pF, each bypassed by a
       switch while done is low and for 1 to 3 us after it. The loop adds every bias node's FM
       term to Leeson's figure. At tt the tail term is -134.6 / -133.8 dBc/Hz (band 0 / 15),
       15 dB under Leeson's figure, and the total -118.9 / -117.7 dBc/Hz (signoff sim of
       44ef8da, extracted core and bank).
     - ``phase_noise_total`` (at most -105 dBc/Hz) and ``phase_noise_total_tt`` (stretch -112)
       from ``loop`` at every corner and both edges
   * - P2
     - The cross-coupled pair conducts where the tank's sensitivity is 0.65 to 0.74 of its
       peak, and is the largest device noise.
     - minor
     - None. The pair's bias resistors fell from 30 to 2 kOhm for P1, which does not change its
       phase. Leeson's figure keeps 12 dB or more under the -105 row at every corner.
     - ``phase_noise`` (Leeson) from ``loop``; open in ``signoff/pending``
   * - B2
     - The tuning gain collapsed above about 0.8 V (76 down to 0.5 MHz/V at tt band 0), so a
       band search at mid-range could pick a band whose top lies below the channel.
     - serious
     - The varactor is three slices of the nfet_01v8 pair on gate biases about 0.25 to 0.4 V
       apart, from a PTAT current down a string into a replica of one varactor finger, so the
       biases follow the varactor's threshold and not vdd. Slice 3 sits in a deep n-well p-well
       on the replica. The worst gain ratio is 3.48 at tt, 17 to 20 at ss_cold and 1.6 at
       ff_hot, against 3: at ss_cold slice 3 would need a gate above the 1.62 V supply.
     - ``gain_ratio`` (model_freq, ``--at gain=1``) at tt, out of reach after five recorded
       attempts and open in ``signoff/pending``; ``make freq_map`` for every corner;
       ``band_low``, ``band_high`` and ``band_overlap``
   * - B3
     - The varactor gates sat at 0.65 vdd from an unfiltered divider through 51 kOhm: supply
       pushing of 92 to 116 MHz/V near the channels and about -112.6 dBc/Hz from the divider
       and gate resistors at tt band 11.
     - serious
     - The slice biases above, decoupled by 1.7 pF each and reaching the gates through 1, 3 and
       4 MOhm (poles near 14 to 45 kHz). Supply pushing at vtune 0.9 V is 24.4 / 26.0 / 24.1
       MHz/V at tt / ss_cold / ff_hot on the extracted bank at code 31.
     - ``supply_pushing`` from ``push`` in ``signoff run signoff/tank_bank.toml``; the varactor
       slices' FM terms from ``loop`` at both edges; the channel points at vtune 0.9 V were run
       only as scratch decks on the schematic bank (doc/notes.md, Tank bank, sliced varactor),
       not by a bench, and stand in ``signoff/pending``
   * - B4
     - In a clone under a path with capital letters ngspice lowercased the d_cosim path, and the
       loop ran on without its logic for minutes.
     - serious
     - Every bench that runs d_cosim copies the compiled logic into its run folder and names it
       by a relative lower-case path, and stops ngspice at once on a load error, with the
       simulator's message.
     - ``tests/test_logic_load.py`` (a clone under a path with capital letters, and a missing
       compiled logic that must fail at once)
   * - M3
     - The varactor gate network puts a doublet in the tuning path, which a PLL model needs.
     - minor
     - The datasheet gives it for the sliced varactor: slice 3's pole and zero at 14 to 26 kHz
       at vtune 0.9 V, the gain above them 0.87 to 0.94 of the DC gain (slices 1 and 2 near
       30 to 45 kHz).
     - scratch pole-zero runs of the schematic bank at the three corners (doc/notes.md, Tank
       bank, sliced varactor); no bench
   * - Q1
     - XM5's own low-frequency noise acts on the tail as nbf's does and was neither filtered
       nor counted: -122.7 to -123.9 dBc/Hz by hand, 2.3 to 5.6 dB under Leeson's figure.
     - serious
     - XM5 and XMN6 are nfet_01v8_lvt, whose flicker at 1 MHz is about a twelfth of
       nfet_01v8's, and the loop's tail term reads the tail current itself through the center
       tap, so XM5's channel noise counts with its gate's.
     - ``loop`` (in_tail_pa and fm_tail_dbc at every corner and both edges)
   * - Q2
     - The gain ratio misses 3 at every corner but ff_hot, and at ss_cold cannot be met with
       the channel on vtune and a gate under the supply.
     - serious
     - Five attempts on slice 3's bulk; the design keeps the p-well on the replica (3.48 at tt).
     - as B2; open in ``signoff/pending``
   * - Q3
     - A bank started from no bias takes 35 to 102 us to settle its gates, far beyond the
       search, which the planned power-down must not do.
     - serious for the power-down
     - None yet. The bank has no en pin; the power-down is not built.
     - open in ``signoff/pending`` until the power-down is built
   * - Q4
     - The varactor gate noise at vtune 0.9 V came within 10 dB of Leeson's figure at band 15
       (-123.6 dBc/Hz at tt with 1 MOhm on every slice).
     - serious against the plan
     - Slice 2 on 3 MOhm and slice 3 on 4 MOhm: the sum at 0.9 V is -130.7 dBc/Hz at tt band 15
       and -129.0 at ff_hot, 11.4 dB under Leeson's figure at the least.
     - scratch runs of the schematic bank with the extracted core at bands 0, 8 and 15
       (doc/notes.md); the loop's edges only by a bench
   * - Q5
     - Supply pushing at the calibrated codes exceeds 30 MHz/V at ss_cold (about +27 and +43
       MHz/V by sum), while the tank bench holds code 31.
     - serious
     - None yet. The core's share comes from vg, the tail and vbx following vdd through the
       DAC's pedestal; the remedies change the DAC or the calibration law.
     - scratch pushing runs of the schematic core (doc/notes.md, Quiet core bias); open in
       ``signoff/pending``
   * - Q6
     - With the planned power-down the filtered nodes nbf, vgc and vbxf would rest between the
       rails while en is low.
     - minor
     - None yet. Today the bias stays on while en is low, so each filtered node sits on its
       driven node through its closed switch or its filter; the pull-downs come with the
       power-down.
     - open in ``signoff/pending`` until the power-down is built
   * - Q7
     - Slice 3's gate-to-channel voltage would reach about 2.01 V at ff_hot under trial 1's
       largest swing with a 2 mV offset in the reference mirror.
     - minor
     - The clamp XMCL bends the PTAT law at the fast, hot end only: 1.924 V at 0.70 V a side
       with the offset.
     - ``loop`` (largest bank Vgd, Vgs, Vds in the search at every corner); a scratch stress
       run with the offset at ff_hot
   * - Q8
     - vwell, slice 3's p-well bias, sets the varactor's capacitance but was filtered only
       near 6 to 7 MHz and not counted.
     - minor
     - vwell comes from the replica through 2 MOhm onto 1.8 pF, a pole near 44 kHz, and the
       loop counts it: -168.8 / -154.0 dBc/Hz at tt band 0 / 15 (signoff sim of 44ef8da).
     - ``loop`` (fm_pwell_dbc at every corner and both edges)
