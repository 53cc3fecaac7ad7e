Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand and reported only faults that they could show. A
second reading of the plan added S1 and S2. Each case below is held by a test or a run of
the project, named in the last column. Rows named there are in ``signoff/ramquad.toml`` or
its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - OTA3 as the same cell at a quarter of the current sits at a lower inversion
       coefficient, so gm1/gm3 falls to about 3.75 and a 3-sigma sample reaches Q = 3.43.
     - serious
     - One unit OTA at I3's density. OTA1 and OTA2 are four repeated units each, so
       Q = I1/I3 by geometry.
     - rows ``q`` and ``q_mc`` (ac bench, three corners and 30 samples)
   * - R2
     - The mirror pole and the extra gate load on bp raise Q and the Bandpass II peak gain.
       A mirror at L = 8 to 10 um gives Q of 4.6 to 5.1 and +1.2 to +2.1 dB.
     - serious
     - Mirror pole at or above 3.6 MHz, gain from self-cascoded inputs, node capacitances
       balanced. The remaining excess phase is taken out by 4.3% more I3 (a wider ib3
       source), fixed after the ac and echo benches ran at three corners.
     - ota bench with rows ``ota_pole`` (3.6 MHz) and ``ota_gain`` (300);
       ``ac.peak_gain_db`` printed; rows ``q``, ``function_tt``, ``function``
   * - R3
     - d_cosim holds its outputs at zero outside a transient, so .op, .ac and .noise on the
       top with the sequencer see a filter that is off, and noise passes trivially.
     - serious
     - Two tops. rq_afe has static controls through 1 kOhm for the small-signal benches.
       ramquad, with the sequencer, is used in transients only.
     - rows ``ac_awake`` and ``noise_awake`` (operating-point current above 10 uA)
   * - R4
     - A sequencer clocked at 1 MHz in power-down draws 250 to 310 nA in its flops, which
       d_cosim does not show.
     - serious
     - The flops' clock is the AND of clk, en and rst_n. The logic's 40 nA share is counted
       once the gate-level sequencer exists.
     - clock gate in ``rtl/rq_seq.sv``; pending row ``sequencer_power`` says that
       ``supply.pd_na`` does not yet count the sequencer's cells
   * - R5
     - With en high and rst_n low the block is powered down while a gated-by-en reference
       still drives 1 uA into it, and a live source with 100 MOhm floats iref.
     - serious
     - The reference is gated by ref_en (bias_en brought out). rq_bias clamps iref to vssa
       in power-down.
     - supply bench measures en low and rst_n low separately and reports the worse
   * - R6
     - With the clock stopped in power-down Verilator sees no reset edge, so a flop with a
       reset value of 1 never gets it and the capacitors float.
     - serious
     - Power-down is the all-zero output vector, decoded combinationally from en and rst_n.
     - wake bench with the clock stopped for the first 20 us of power-down; the Verilator
       case with en low and no clock waits for the logic bench (pending row ``logic_bench``)
   * - m1
     - Precharge released after 24 cycles while the bias may take 30 us.
     - minor
     - N_PRE = 32.
     - row ``wake_precharge`` (30 us at each wake); row ``bias_start``
   * - m2
     - A 1.79% nominal step leaves 0.12 LSB for DNL against the 2% row.
     - minor
     - DAC at the reference's scale, unit cells in common centroid with equal switches.
     - row ``trim_step`` at every corner, every step measured
   * - m3
     - bp carries more input capacitance than lp, moving f0 by -8% and Q by +2.6%.
     - minor
     - Every input counted and C2's array balanced against C1's node.
     - ac rows at three corners
   * - m4
     - At an inversion coefficient of 0.1 gm grows as I^0.92, so the trim range shrinks and
       ss_cold needs code 29.
     - minor
     - Input pairs at an inversion coefficient of 0.05 or less.
     - ``trim.code`` printed at every corner and sample
   * - m5
     - Cap corners of -11.8% and +12.6% with n at +-8% put the untrimmed f0 about 23% off at
       ff_hot.
     - minor
     - Stated in the budget. The stretch row is printed and gates nothing.
     - rows ``f0_untrimmed`` and ``f0_untrimmed_mc``
   * - m6
     - The 2% step row reads against the mid-code current, and a step can be near 2% of its
       own code's current.
     - minor
     - The locked row keeps the mid-code reading. The dac bench also prints the step against
       each code's own current.
     - ``dac.step_local_pct`` printed
   * - S1
     - en falls with rst_n high, and the same condition stops the flops' clock, so the
       registers keep their ones. At the next ping READY and pre_n return at once, and the
       capacitors are released while the bias is still starting.
     - serious
     - Every flop, the synchroniser included, is cleared asynchronously whenever en or
       rst_n is low.
     - wake bench wakes twice, the second time after en alone was low; row
       ``wake_precharge`` holds both; the logic bench case is in pending row ``logic_bench``
   * - S2
     - The trim step row runs without mismatch. With 2% sigma on one unit the code 15 to 16
       step exceeds 2% in about one part in seven.
     - serious
     - DAC units sized for a small current mismatch sigma.
     - row ``trim_step_mc`` (dac bench over 30 mismatch samples)
