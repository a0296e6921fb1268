Design review
=============

The plan was reviewed against the specification before any circuit existed, by reviewers who
had no part in it. They worked cases by hand from the kit's model cards and ran no simulation.
A second reading of the plan later added case S1. Case D1 is a change of the architecture that
simulation forced after the review. It was worked through by hand and by simulation against the
same cases, and no separate review has been held on it yet. Each row gives the failing case, how serious it
was, the fix now in the design, and the bench or run that covers it. Where that bench is not
built yet, the row says so and the item stands in ``signoff/pending``.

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
     - ``band_overlap`` (model, not built yet); tank frequency map in the startup deck
   * - R2
     - Each follower conducts only near its peaks, so a replica at the same bleed runs at the
       average density and the flip sits at 0.54 to 0.62 V. One more code step puts the
       calibrated amplitude near 0.65 V before mismatch.
     - serious
     - Replica at the followers' peak current density, followers in weak inversion, flip target
       0.48 to 0.52 V, flip amplitude reported at every corner.
     - ``amplitude``, ``amplitude_mismatch``; ``make flip`` until ``model_cal`` prints it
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
     - ``make logic`` (sub-cycle low pulses at three clock phases); ``logic_bench`` not built yet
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
     - The tt loop finds the slow corner's code by its own block-level search under the slow
       transistor section, and compares with that code.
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
     - README.md (Ports) and the datasheet's pending row. The tt loop runs show the case: band 0
       calibrates at code 24 and band 15 at code 12, so a code kept across the band change is
       12 codes off. No bench changes the band after done, because the rule forbids it.
   * - D1
     - With the Colpitts gates at vg and the cross-coupled pair straight on the footer, the
       average current rises with the swing, because the sources follow the conduction peaks and
       drive the pair's gates. The onset is hard: 0 V at code 20, 0.52 V at code 22 and 1.16 V
       at code 24 (tt, band 0), against at most 60 mV a code. A tail resistor would need 200 to
       300 Ohm, more drop than the supply leaves at 2.9 mA.
     - serious
     - A saturated tail source under the pair, mirrored from a one-twentieth replica of the stack
       whose gate is also on vg and whose drop sits across a resistor. The DAC range moves up to
       vg = vdd (0.58 + 0.38 code/32). The corner spread of the two stacked Vgs is not yet
       covered by the code range (open in ``signoff/pending``).
     - ``startup``, loop bench rows at every corner
