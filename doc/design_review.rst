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
       balanced. The remaining excess phase is taken out by 2.3% more I3 than a quarter of
       I1 (an ib3 source 4% wider than a unit, beside OTA3's two half-density units), fixed
       after the ac and echo benches ran at three corners.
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
     - The flops' clock passes a glitch-free gate of kit cells (or2b, a latch reset by en
       and rst_n, and2) that holds the clock at its first gate in power-down, with the clock
       tree behind the gate only. The logic's budget is 40 nA.
     - supply bench: the routed sequencer from ``flow/run.sh`` at transistor level, added
       to ``supply.pd_na`` at every corner (3.93 nA of 10.05 nA at ff_hot, ``signoff sim``
       on commit 19978bf); row ``gate_level_ready`` holds the cells' READY to the RTL's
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
     - wake bench with the clock stopped for the first 20 us of power-down; logic bench
       case ``stopped_clock`` in Verilator (en low with no clock edge at power-up and after a
       wake, outputs low), row ``logic_bench``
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

Layout of the core
------------------

A review of the plan for the drawn core added L1, L2 and l1 to l8. Each is taken into the
layout scripts and the sign-off configurations as below. Items of ``signoff/rq_core.toml``
are named by check.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - With taps only around the OTA row, the six l = 20 um tail and diode devices sit 20 to
       100 um from a p-tap, and Magic's full rules report LU.2.
     - serious
     - A vssa p-tap strip inside every unit. Tails and diode are short separate diffusions in
       a common-centroid group. The unit pitch is one constant of layout/rq_core.tcl.
     - drc items of rq_ota and rq_core; the core's goal on its area (V6 below)
   * - L2
     - End dummies with gate on vssa and diffusions on a tail net extract as real devices,
       and 18 extra devices fail LVS.
     - serious
     - Every dummy has gate, drain and source on one net, and quad rows end on taila or
       tailb.
     - lvs items of rq_ota and rq_core
   * - l1
     - cells/rq_core.spice uses rq_ota without defining it, and the ota rows never see the
       drawn unit.
     - minor
     - The LVS reference lists cells/rq_ota.spice. signoff/ramquad.toml gives rq_ota its
       layout, so the ota bench runs on the extracted unit.
     - lvs of rq_core.toml; rows ``ota_pole`` and ``ota_gain`` on the extracted unit
   * - l2
     - The 78 fF C2 trim unit is under LVS's 1% tolerance.
     - minor
     - Sized from the extracted node totals (bp 1172 fF, lp 1144 fF of wire, plus the buffer,
       its route and OTA3's pins on bp): the unit stays, and bp is about 33 fF (0.2%) heavier.
       The layout fault is elsewhere.
     - ``rq_core.wiring_fF``; ``ac.q`` at three corners
   * - l3
     - The core bench ran I3 = I1 / 4 while the bias bank sets more.
     - minor
     - The core bench's I3 is in the bias bank's ratio.
     - ``core.q`` beside ``ac.q`` at each corner
   * - l4
     - Removing bp's wire load also removes the route to the buffer.
     - minor
     - bp keeps 15 fF for that route; lp's estimate is gone, as the core bench's.
     - cells/rq_afe.spice and benches/core.sp, read
   * - l5
     - The trimmed f0 at ss_cold implies a drift of at least 2.4% from 27 C and 1.8 V.
     - minor (serious under mismatch)
     - The bias chain's share is removed at its cause (see D2 below).
     - row ``trim_drift``; trim over mismatch in ``make mc``
   * - l6
     - The plan's C and gm1 were out of date, and the noise budget with them.
     - minor
     - Budget updated.
     - row ``noise``
   * - l7
     - CI took 24.5 min before any drawn block, and extraction adds devices to every
       whole-filter bench.
     - minor
     - The CI time is recorded after the first run on the extracted core.
     - README results
   * - l8
     - The plan cited layout findings that were not yet written.
     - minor
     - This table.
     - none needed

Measured on the landed design
-----------------------------

Runs of the review on the schematic before the core was drawn found four more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - Q over 300 samples spans 3.19 to 4.74 (sigma 5.5 to 6.2%), and 5 to 8 parts in 300
       fall outside 3.4 to 4.6 at each corner.
     - serious
     - The unit's gm mismatch was split by device group (doc/mismatch.md) and sized at the
       cause. OTA3 is two units sharing I3.
     - row ``q_mc_3sigma`` at three corners; ``make mc``
   * - D2
     - f0 drifts -2.7% from 27 C to 0 C at ss, and slow samples run out of trim range at code 31.
     - serious
     - The bias reference and the buffer's sink are built of the DAC's own unit, so the DAC's
       ratio holds over temperature and supply; the always-on units centre the codes.
     - rows ``trim_drift``, ``f0_mc``, ``trim_step_mc``; trim over mismatch in ``make mc``
       (30 samples at ss_cold and at ff_hot: codes 21 to 25 and 8 to 12; drift at ff_hot
       reached +2.015% in one sample on the earlier unit; on the unit as built, commit
       a26357b, -1.87 to +1.97%; about half of the drift is the body effect of the unit's
       input devices, doc/failures.md)
   * - D3
     - READY at a fixed 110 us came before the output settled in 3 of 30 samples and at ss,
       1.7 V, 70 C, from the unit's 17 mV systematic offset.
     - serious
     - The offset is removed at its cause (std-Vt gm devices under lvt cascodes of equal
       width ratio), and N_SETTLE is 54, for READY at 88 us.
     - rows ``wake_order`` and the wake stretch rows; wake over mismatch in ``make mc``
       (30 samples at tt, each at its searched code: READY after settling by 41 us or more)
   * - D4
     - The wake bench held the mid code, while a part wakes at its trimmed code.
     - serious
     - The wake bench takes the code that the corner's trim search picks, and a second row
       runs three codes under it.
     - rows ``wake_order`` and ``wake_order_low_code``

Review of the landed design
---------------------------

A review of the landed design (every binding row met on the extracted core) read the cells,
benches, model, datasheet and README. The rows below are those taken up so far. The part of V11
that is not met stands in ``signoff/pending``, and so does the part of V8's agreement that the
model misses.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V6
     - The core's goal on its width has no figure in signoff, so a tool row and a stand-in
       script carried it.
     - minor
     - The goal is on ``rq_core.area_um2``, at most 45,000 um2, which signoff measures. The
       width goal, its pending row and scripts/floorplan.py are gone.
     - goals item of ``signoff/rq_core.toml`` (43,189 um2)
   * - V7
     - The datasheet called the model's tanh OTAs pessimistic, while at tt and 50 mVpp the model
       read -60.5 dBc against the transistors' -56.84 dBc (now -58.41, after the thd bench's
       window was mended), so its -40 dBc level of 263 mVpp was too high.
     - serious
     - Each group's unit is swept from -0.6 to 0.6 V at the corner and mode and fitted with odd
       and even terms about its zero current, with its nonlinear output and input charge from
       an ac run at each point of the sweep; the buffer's HD2 and HD3 at the mode's frequency
       come from sines on the buffer bench (model/rq_buf.sv). The DC curves alone left the model
       at -65.7 dBc: the units' second harmonic at 40 kHz comes mostly from their charge.
     - ``make model-compare`` (doc/model.md, agreement record): model THD 0.45 to 0.69 dB under
       the thd bench at three corners in both modes; ``make model-thd``: -40 dBc near 311 mVpp (263 with the tanh)
   * - V8
     - The model's output never left 3 mV (precharge held vcm exactly, one offset for every
       unit), while the transistors settle 23 to 40 us after en, so the logic bench's
       READY-after-settling case could not fail.
     - serious
     - The model takes from block benches at the corner the values at which precharge holds bp
       and lp, the release step, two effective offsets from the core's offset currents, and the
       buffer's start and offset. The logic bench runs it also with the settling of the slowest
       wake sample of ``make mc`` at tt, and takes its expected edges from rq_seq's own
       defaults. At tt and ss_cold the model still settles about half as long as the
       transistors, whose OTAs pull bp and vcm during the precharge (doc/failures.md).
     - ``make model-compare``: model settle time within 2.1% at ff_hot and 45 to 52% short at
       tt and ss_cold in both modes; planted fault ``seq_settle_zero`` (N_SETTLE = 0)
       fails ``ready_after_settle`` on the slowest sample's model (READY 21.3 to 30.8 us before
       settling) while the timing cases pass; ``signoff/pending`` row ``model_settle``
   * - V9
     - CI took 69 to 84 min on a clean clone, about 445 core-minutes, against the 30-minute
       aim.
     - serious
     - Bisection in every trim search, shorter transients where the rows allow, the supply
       bench's logic run reordered, noopiter in the dac bench, and the configurations side
       by side in ``make test``.
     - CI time and the table of each bench's time and runs in the README
   * - V10
     - Plot captions carried a machine path. The datasheet said nine OTA units and gave the
       unit's gm at I3's share. Two documents gave an ib3 ratio that the netlist does not. A
       fault patch applied only by offset. The trim step against each code's own current was
       not stated.
     - minor
     - Captions name the run folder relative to the project and its commit. The text is
       mended, the patches are made again against the files, and the datasheet gives the
       step both ways.
     - tests of ``run_name`` in tests/test_plots.py; reading the documents
   * - E1
     - Letting the clock's breakpoints replace the supply bench's 2 ns step limit makes the
       gate-level cells count wrong or under-read their crowbar current.
     - serious
     - The logic run keeps its 1 ns PWL edges and 2 ns limit and is shortened instead to
       130 us: both power-down states before the wake, then the wake and a short active
       window. Power-down after a ping has its own window since V4.
     - rows ``gate_level_ready`` and ``pd_current`` at three corners; the supply bench's
       time in the README's table
   * - E2
     - Bisection does not act on thd, and leaves echo and wake at 13 to 15 min a run.
     - serious
     - The transients are cut to what their rows need (burst after READY, fewer cycles,
       clock stopped after READY), each change stated in its bench.
     - the README's bench table
   * - E3
     - After the levers the runs still sum to about 290 core-minutes, and the configurations
       run one after another.
     - serious
     - A table of each bench's time and runs first, configurations side by side, and the
       CI time in ``signoff/pending`` while it exceeds 30 min.
     - CI time in the README
   * - V1
     - rq_bias used pfet_01v8_lvt for the sum node's clamp and follower, outside the
       specification's devices, and in power-down the lvt followers were the only off devices
       in their vdda-to-vssa paths.
     - serious
     - Both are pfet_01v8 (1/0.5 and 6/0.5), and each follower's drain has a std-Vt switch
       in series (XSHELPN on enb, XSHELPP on en). Every path in power-down now holds an off
       std-Vt device. Start-up is 2 to 2.8 us slower (doc/failures.md).
     - tests/test_bias.py (device set, series switches); bias bench at the three corners and
       four crossings, 21.46 to 28.34 us against 30 us (doc/crossings.md); supply rows at the
       three corners in CI
   * - V2
     - The OTA unit stacks a std-Vt gm device under an lvt cascode, where the specification's
       doublet has unstacked lvt pairs, and no document stated it.
     - serious
     - Kept as a stated deviation: the specified doublet at L = 4 um misses the gain and pole
       rows (118 and 1.71 MHz at tt, schematic) with gm sigma 3.1% against the built unit's
       3.4%. The datasheet lists it under its deviations.
     - ``make doublet`` (doc/doublet.md, commit 63d74a5)
   * - V3
     - The bias and dac benches loaded ib3 with one unit, and bias.start_us watched the
       source current, not the loads' gate lines.
     - serious
     - Both benches load each ib line as the core does (two units on ib3), and start-up is
       read at each load's gate line against the voltage of a 2% current error, from copies
       of its diode. ss_cold reads 27.11 us, inside N_PRE, so no boost was added.
     - row ``bias_start`` at three corners (CI); crossings; ``make mc`` wake at ss_cold and
       ff_hot, 30 samples each on commit c0d11f8: READY after settling by 38.51 us or more
       at ss_cold and 23.29 us or more at ff_hot (doc/mismatch.md)
   * - V4
     - Power-down current after a ping was never measured.
     - minor
     - The supply bench lets en fall after the active window of both runs and reads a window
       20 to 40 us after (analog) and 20 to 29 us after (logic), with the charge drawn in
       between; supply.pd_na is the worst of its three power-down windows. After a ping the
       bias bank's and core's nodes settle for hundreds of microseconds: at ff_hot the
       analog part reads 17.3 nA 20 to 40 us after en falls, 7.2 nA 100 to 140 us after and
       6.4 nA 200 to 300 us after, against 6.1 nA before the wake (hand run of the supply
       deck at 7035fad).
     - row ``pd_current`` at three corners (CI run of c0d11f8: 10.20, 8.34 and 16.58 nA at
       tt, ss_cold and ff_hot, against 2.50, 2.07 and 6.15 nA before a wake)
   * - V5
     - With en and rst_n high from power-up and no reset, the sequencer's outputs stay
       unknown.
     - minor
     - The datasheet states the power-up condition: en or rst_n low while the supply ramps.
       The reset test powers up three sequencers, with both low, with rst_n low and en high,
       and with en low and no reset.
     - reset test cases ``reset_wake``, ``power_up_en_high_in_reset`` and
       ``power_up_en_low_without_reset`` (row ``logic_reset``)
   * - V11
     - Q's nominal value moved -3.65 to +2.65% of tt over the 16 combinations of process,
       supply, temperature and passives, and Q's mismatch sigma was 3.4 to 3.9%.
     - serious
     - The cause was in the unit: its std-Vt gm devices sat 40 to 68 mV above their sources,
       at the triode edge, so its gain (236 to 869) and excess phase moved Q. The gm devices
       have 1 um fingers, the out side's cascodes are doubled and the mirror is 4.5 um long;
       the gain is now 904 to 1273 and the pole 3.80 to 4.07 MHz. Q holds within -1.63 to
       +1.51% of tt at all 16. Q's sigma is 3.64, 3.85 and 3.31% at tt, ss_cold and ff_hot over
       300 samples, over the 3% aim after three attempts
       (doc/failures.md). At ff, 1.9 V, 0 C with the passives low it is 4.14%, and the
       mean plus three sigma reaches 4.612 over the row's 4.6 (largest sample 4.529). Both
       stand in ``signoff/pending``.
     - ``make crossings`` (ac at all 16, doc/crossings.md); ``make mc`` ac at the three
       corners and at the two combinations furthest from tt (doc/mismatch.md)

Review of the second centre frequency
-------------------------------------

The plan of the second centre frequency (fsel, 58 kHz) was reviewed before it was built. The
rows below are held by the second mode's project rows, each read with ``at = {fsel = [1]}``,
except e3, which the drawing of the bias bank holds.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - e1
     - The pfet mirror sits near an inversion coefficient of 4, so its pole rises only about
       1.25 times at 1.45 times the current, and Q rises by about 0.7% in the second mode.
     - minor
     - Stated. Q in the second mode reads 4.070 / 4.019 / 4.115 at tt, ss_cold and ff_hot, 0.27 to 0.65%
       over the first mode's at the same corner, and the peak gain 0.47 / 0.38 / 0.56 dB.
     - rows ``q_58k`` and ``peak_gain_58k`` at three corners (CI run of commit 138820b);
       ``make mc`` ac, 300 samples at each corner in the second mode: mean minus and plus three
       sigma 3.564 to 4.509 at worst (doc/mismatch.md, commit 1901dd2)
   * - e2
     - 16 / 11 with gm per current 1% lower at the higher density lands f0 about 0.6% low.
     - minor
     - 16 / 11 read 1.4402 at tt, 0.7% low (doc/failures.md). One always-on diode unit is
       drawn at 0.875 and one switched unit at 1.12 of the unit width: the current rises
       1.4644 times and f0 1.4499 / 1.4484 / 1.4506 times at tt, ss_cold and ff_hot (ac bench
       at mid code in both modes). The ratio's mismatch sigma is 0.11% over 30 samples at tt
       (dac.mode_ratio).
     - row ``f0_58k`` at three corners (CI run of commit 138820b: 0.60 / 1.06 / 2.28 %, at the code chosen at 40 kHz);
       ``make mc`` trim at ss_cold and ff_hot in the second mode, 30 samples each: 1.13 to 2.60 and
       0.70 to 2.81 % (doc/mismatch.md, commit 1901dd2)
   * - e3
     - The bias bank as built is about 95,000 to 110,000 um2, twice the core, not about as large.
     - minor
     - Reviewed before drawing and drawn as built: 137 sink units at l = 20 um, 25 source units
       and 4.4 mm of poly resistor. The unit's 160 um2 of gate sets its current mismatch, and
       the largest trim step over 300 dac samples is already 1.944% of the 2% row at worst
       (doc/mismatch.md), so a smaller or fewer unit would not hold the dac rows. The drawn
       bank is 632.71 by 174.20 um, 110,220 um2, 2.55 times the core's 43,189; its ring of
       dummy units takes about 24,000 um2 of it.
     - ``signoff/rq_bias.toml``: DRC, LVS, goal ``rq_bias.area_um2`` at most 115,000 and row
       ``trim_step`` on the extracted bank at three corners (1.723% at worst)
   * - e4
     - The second mode had no function row, though Bandpass II's peak gain follows Q.
     - minor
     - A peak-gain row within +-1 dB in the second mode.
     - row ``peak_gain_58k`` at three corners (CI)
   * - e5
     - A mode change inside the wake window would read as a settle time over 120 us, so the
       second mode's wake row would fail by construction.
     - minor
     - The wake bench in the second mode makes a run of its own after the wake: fsel flips to
       the first mode and back while awake, each flip 230 us after the one before, and each
       flip's settling and READY are read from its own edge. The wake rows read the wake
       run alone.
     - rows ``mode_change_order`` and ``mode_change_settle`` at three corners (CI run of commit 138820b: READY
       after the output is back within 3 mV by 49.29 us or more, settled 38.02 us after
       the flip at worst, ff_hot); logic bench cases
       ``fsel_changed_awake`` and ``fsel_changed_in_precharge``
