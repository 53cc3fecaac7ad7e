# ramquad

ramquad is a 40 kHz, Q = 4 gm-C bandpass biquad on SKY130 for the receive channel of a duty-cycled ultrasonic ranging sensor. The front end is powered down between pings, so the filter wakes, settles and passes the echo within a small part of the ping period.

The filter is Malvar's three-OTA two-integrator loop wired as Bandpass II, with unity gain at resonance. f0 is set by I1 = I2 through a 5-bit linear trim, and the bandwidth by I3, which is taken from the trimmed current. Every OTA is built from one multi-tanh doublet unit (two cross-coupled pairs of 4:1 width in weak inversion, std-Vt gm devices under lvt cascodes, a deviation from the specification's unstacked lvt pairs that the datasheet states with its evidence), so gm follows its tail current and Q = I1 / I3 holds by geometry. OTA1 and OTA2 are four units each, and OTA3 is two units sharing I3. A SystemVerilog sequencer, run in ngspice through d_cosim and Verilator, starts the bias, holds the capacitors at mid-supply, releases them and raises READY.

```
 vin --[OTA3 gm3]--+-- bp --+--[rq_buf x1]-- out --|| 2 pF ADC sample load
        (-) <------+        |
 vcm --[OTA1 gm1]--+     [OTA2 gm2]-- lp
 lp ---(-)         |  vcm --(-)       |
                  C1                 C2          both nodes precharged to vcm while pre_n = 0
 iref (PTAT 1 uA) --> rq_bias --> ib1 = ib2 (5-bit trim, x1.46 with mode), ib3 = ib1 / 4, ibuf
 en, clk, rst_n, fsel --> rq_seq (d_cosim) --> bias_en, pre_n, ready, mode  (bias_en also leaves as ref_en)
```

## Results

The figures below come from the clean-clone CI run of commit d20a6d3 (`bash .ci/run` with an empty HOME on 8 cores), which ended in SIGNOFF PASS for signoff/ramquad.toml (53 of 53 spec rows, 4 of 4 faults) and for signoff/rq_core.toml, signoff/rq_buf.toml and signoff/rq_bias.toml. The second centre frequency's rows follow in their own table. rq_ota, rq_core and rq_buf are drawn, and every bench that holds them simulates their extraction. rq_bias is drawn and signed off alone, but the whole filter still simulates its schematic, because the extracted bank starts too slowly (signoff/pending, `bias_in_filter`); signoff therefore labels every whole-filter row "on the schematic". Mismatch rows use 30 fixed seeds. doc/datasheet.md gathers these with the crossings, the mismatch sweeps and the model's records.

| row | limit | tt | ss_cold | ff_hot | 30 samples at tt | source | status |
|---|---|---|---|---|---|---|---|
| f0 after trim (%) | at most 4 | 0.60 | 0.92 | 2.20 | 0.82 at worst | extracted core and buffer | met |
| f0 drift from 27 C, 1.8 V at the searched code (%) | -2 to 2 | 0 | -1.585 | +1.589 | | extracted core and buffer | met; over 30 samples (`make mc`) -1.87 to -1.42 at ss_cold, +1.29 to +1.97 at ff_hot |
| trim code picked | 2 to 29 | 17 | 25 | 11 | | extracted core and buffer | met; over 30 samples (`make mc`) 23 to 27 at ss_cold, 10 to 12 at ff_hot |
| f0 untrimmed (%), stretch | at most 20 | 2.25 | 13.89 | 11.61 | 5.56 at worst | extracted core and buffer | met |
| Q, untrimmed | 3.4 to 4.6 | 4.051 | 4.009 | 4.089 | 3.846 to 4.482 | extracted core and buffer | met |
| Q mean minus and plus 3 sigma, 30 samples at each corner | 3.4 to 4.6 | 3.586 to 4.563 | 3.524 to 4.542 | 3.661 to 4.559 | | extracted core and buffer | met |
| READY after en (us) | at most 120 (stretch 90) | 89.01 | 89.01 | 89.01 | | extracted core and buffer | met |
| output settled within 3 mV (us) | at most 120 (stretch 90) | 24.74 | 23.76 | 39.72 | | extracted core and buffer | met |
| READY minus settle, searched code (us) | at least 0 | 64.27 | 65.25 | 49.29 | | extracted core and buffer | met |
| the same, three codes under the searched one (us) | at least 0 | 63.57 | 64.90 | 49.09 | | extracted core and buffer | met |
| echo gain at 40 kHz after wake and trim (dB) | -1 to 1 | 0.400 | 0.328 | 0.319 | | extracted core and buffer | met |
| power-down current, worst of en low, rst_n low and after a ping (nA) | at most 100 | 10.28 | 8.42 | 17.08 | | extracted core and buffer, sequencer's cells | met |
| of it before a wake, en low / rst_n low (nA) | | 2.61 / 2.64 | 2.15 / 2.17 | 6.61 / 6.64 | | extracted core and buffer, sequencer's cells | |
| of it the sequencer's cells (nA) | | 1.01 to 1.04 | 0.81 to 0.83 | 4.36 to 4.39 | | routed cells at transistor level | |
| charge from en's fall after a ping to the window 20 us later (pC) | | 3.99 | 3.75 | 4.69 | | extracted core and buffer, sequencer's cells | |
| active current (uA) | at most 45 at tt | 18.11 | 16.49 | 20.76 | | extracted core and buffer, sequencer's cells | met |
| READY of the cells against the RTL's (us) | at most 0.5 | 0.009 | 0.008 | 0.010 | | routed cells at transistor level | met |
| THD at f0, 50 mVpp (dBc) | at most -40 | -58.39 | -57.80 | -59.01 | | extracted core and buffer | met |
| output noise, 10 to 100 kHz (uVrms) | at most 200 | 96.5 | 86.8 | 109.3 | | extracted core and buffer | met |
| trim range down / up (%) | at least 25 | 27.58 / 25.85 | 27.58 / 25.85 | 27.58 / 25.85 | | schematic bias | met |
| largest trim step (%) | at most 2 | 1.724 | 1.724 | 1.724 | 1.822 at worst | schematic bias | met |
| OTA mirror pole (MHz) | at least 3.6 | 3.96 | 3.80 | 4.07 | | extracted unit | met |
| OTA unit gain | at least 300 | 1173 | 1148 | 1015 | | extracted unit | met |
| buffer phase margin (deg) | at least 50 | 92.0 | 95.8 | 87.4 | | extracted buffer | met |
| bias start-up, each load's gate line within 2% of its current (us) | at most 30 | 24.46 | 27.11 | 21.46 | | schematic bias, extracted units as loads | met |
| model f0 against the transistors (%) | at most 2 | 0.084 | 0.081 | 0.104 | | model, extracted core and buffer | met |
| model Q | 3.4 to 4.6 | 4.046 | 4.005 | 4.084 | | model (CI run of 7a82743) | met |
| logic bench failures, reset test unknowns | 0, 0 | 0, 0 | | | | RTL in Verilator and Icarus | met |
| flow: routing and antenna violations | 0, 0 | 0, 0 | | | | routed rq_seq | met |
| flow: setup / hold slack, slow and fast (ns) | at least 0 | slow 298.4 / 0.790, fast 299.3 / 0.090 | | | | routed rq_seq | met |
| Q of the core alone (signoff/rq_core.toml) | 3.4 to 4.6 | 4.037 | 3.997 | 4.075 | | extracted core | met, with DRC clean and LVS matched |
| core area (signoff/rq_core.toml goal, um2) | at most 45,000 | 43,189 | | | | drawn core | met |
| buffer phase margin on the buffer alone (signoff/rq_buf.toml) | at least 50 | 92.0 | 95.8 | 87.4 | | extracted buffer | met, with DRC clean and LVS matched |
| buffer area (signoff/rq_buf.toml goal, um2) | at most 4,000 | 3,362 | | | | drawn buffer | met |
| largest trim step on the bank alone (signoff/rq_bias.toml, %) | at most 2 | 1.723 | 1.723 | 1.723 | | extracted bank | met, with DRC clean and LVS matched |
| bias bank area (signoff/rq_bias.toml goal, um2) | at most 115,000 | 110,220 | | | | drawn bank | met |

The 30 mismatch samples of this run read differently from those of the run of c0d11f8, while every nominal figure held to three or four digits. rq_bias gained the mode's devices, which we take to have moved each sample's random draws; we did not trace it further. Q over the samples reads 3.845 to 4.481 against 3.898 to 4.317 then, and its mean plus three sigma 4.562 at tt, inside the 4.6 row; Q's sigma over 300 samples is in doc/mismatch.md.

### Second centre frequency

fsel high selects 58 kHz with the code chosen at 40 kHz, 27 C and 1.8 V. The rows are project rows of signoff/ramquad.toml, each read with `at = {fsel = [1]}` and the limit of the specification row that it matches, from the same CI run of commit d20a6d3.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| f0 against 58 kHz at the code chosen at 40 kHz (%) | at most 4 | 0.62 | 1.07 | 2.26 | extracted core and buffer | met |
| f0 in the second mode over f0 at 27 C, 1.8 V in the first, at that code | | 1.4498 | 1.4248 | 1.4739 | extracted core and buffer | |
| Q, untrimmed | 3.4 to 4.6 | 4.071 | 4.020 | 4.115 | extracted core and buffer | met |
| peak gain (dB) | -1 to 1 | 0.47 | 0.38 | 0.56 | extracted core and buffer | met |
| READY after en (us) | at most 120 | 89.01 | 89.01 | 89.01 | extracted core and buffer | met |
| output settled within 3 mV (us) | at most 120 | 22.94 | 22.76 | 38.42 | extracted core and buffer | met |
| READY minus settle (us) | at least 0 | 66.07 | 66.25 | 50.59 | extracted core and buffer | met |
| mode flipped while awake and back: edge to settled (us) | at most 120 | 0 | 0 | 38.02 | extracted core and buffer | met |
| the same: READY minus settle (us) | at least 0 | 87.31 | 87.31 | 49.29 | extracted core and buffer | met |
| active current (uA) | at most 45 at tt | 18.92 | | | extracted core and buffer, sequencer's cells | met |
| THD at f0, 50 mVpp (dBc) | at most -40 | -58.28 | -57.44 | -58.92 | extracted core and buffer | met |
| output noise, 14.5 to 145 kHz (uVrms) | at most 200 | 95.6 | 86.0 | 108.4 | extracted core and buffer | met |
| model f0 against the transistors (%) | at most 2 | 0.091 | 0.088 | 0.111 | model, extracted core and buffer | met |

A settle time of 0 means that the output never left 3 mV of its final value after the flip: the capacitors are held during the bias step, and at tt and ss_cold the release's step is under 3 mV. Over 300 samples in the second mode (`make mc` on commit 1901dd2, doc/mismatch.md), Q's mean minus and plus three sigma are 3.631 to 4.499, 3.564 to 4.465 and 3.710 to 4.509 at tt, ss_cold and ff_hot, inside 3.4 to 4.6, with sigma 3.57, 3.74 and 3.24%. Over 30 samples, each searched at 40 kHz, f0 is 1.13 to 2.60% from 58 kHz at ss_cold and 0.70 to 2.81% at ff_hot.

The THD figures are read from 11 sine periods on, where the output has reached steady state. The output settles later at ff_hot than before (39.72 us, against 16.13 us with the earlier unit), because the OTA unit's systematic offset of about -2 mV now puts a step of a few millivolts on bp at the precharge release (doc/failures.md); READY still follows it by 49 us or more.

Outside CI, `make crossings` ran every block's shortest bench and the ac and trim benches at the four crossings, and the ac bench at all 16 combinations of process, supply, temperature and passives (doc/crossings.md, commit 63d74a5); every row was met there. Q's nominal value stays within -1.63 to +1.51% of tt's at the 16 combinations. The thinnest margins were the bias start-up of 28.34 us at ss, 1.7 V, 0 C with the passives low (30 us row), the mirror pole of 3.80 MHz at ss_cold and a drift of +1.59% at ff, 1.9 V, 70 C with the passives high. `make mc` results are in doc/mismatch.md: each case names its commit, and the ota, device-group and tt wake cases ran before the OTA unit's change of review finding V11 (signoff/pending); 30 wake samples at ss_cold and ff_hot on the unit as built put READY 23.29 us or more after settling. `make doublet` compares the specification's lvt doublet with the built unit (doc/doublet.md), and `make error-split` is in doc/error_split.md. The open items, with their reasons, are in signoff/pending. The drawn core is 284.7 um by 151.7 um (doc/figures/rq_core_layout.png, from `make figures`).

### CI time

`bash .ci/run` on a clean clone of commit d20a6d3 (the drawn buffer in every bench, the drawn bias bank's own configuration, the project's d_cosim shim) took 69.4 min (4165 s) and ended in SIGNOFF PASS for all four configurations. It is no clean timing: a helper's three ngspice runs on the drawn bias bank ran beside it throughout. The runs sum to 395.9 core-minutes and the faults' reruns to 14.4; signoff/rq_bias.toml, new in this run, took about 19 min on its one worker beside signoff/ramquad.toml. The tables below are still those of the run of 138820b.

`bash .ci/run` on a clean clone of commit 7a82743 (the model's measured curves and settling) took 56.6 min (3395 s) and ended in SIGNOFF PASS for both configurations: 53 of 53 spec rows and 4 of 4 faults. That is 3.3 min under the run of 138820b below. The runs sum to 299.5 core-minutes and the faults' reruns to 15.0. The model bench grew from 17.2 to 24.1 core-minutes with its unit sweeps, charge runs, buffer sines and its own wake, and the fault seq_settle_zero adds 0.5.

`bash .ci/run` on a clean clone of commit 138820b took 59.9 min (3591 s) on this 8-core machine with nothing else running, against the 30 min that the ramquad specification's Check aims at, and ended in SIGNOFF PASS. The spec stage of signoff/ramquad.toml took 53.2 min and its faults 5.7 min, while signoff/rq_core.toml ran beside them on one more worker in under 2 min. The runs sum to 347 core-minutes and the faults' reruns to 10.5; the longest run is the supply bench at ss_cold, 23.0 min. The CI time stands in signoff/pending as `ci_time`.

That is 33.8 min more than the clean-clone run of commit c0d11f8 (26.1 min, 154 core-minutes), for two reasons:

- The second mode's rows add 19 runs and 75.5 core-minutes (the table below). signoff starts every run of a row with `at` after all the runs without one, so they began 31 min into the spec stage, and the supply bench's second-mode run at tt (19.7 min) ended it.
- This machine ran the first mode's benches 1.5 to 1.9 times slower than in the run of c0d11f8: they read 272 core-minutes against 154, though only the bias bench (its mode flip, 78 to 98 s alone) and the supply bench's logic (110 cells against 97) grew. The trim bench's run at tt takes 57 s alone now and 56 to 95 s with eight at once, against 0.85 min a run in the CI run of c0d11f8.

Cost of the second mode's rows in this run, from the run folders' file times. The estimate before they landed, from single runs at tt while other jobs ran, was about 62 core-minutes: wake 9.8 min a corner (search 0.9, the two wakes 3.9, the mode-change run 5.0), supply 13 at tt, thd 2.5, model 2, trim 1.2, ac and noise 0.3 each.

| bench at fsel = 1 | runs | core-minutes | longest run (min) | rows |
|---|---|---|---|---|
| wake | 3 | 31.5 | 10.8 | wake_ready_58k, wake_settle_58k, wake_order_58k, mode_change_settle, mode_change_order |
| supply | 1 (tt) | 19.7 | 19.7 | active_current_58k |
| thd | 3 | 9.9 | 3.3 | thd_58k |
| model | 3 | 8.6 | 3.0 | model_f0_58k |
| trim | 3 | 3.6 | 1.4 | f0_58k |
| ac | 3 | 1.1 | 0.4 | q_58k, peak_gain_58k, ac_awake_58k |
| noise | 3 | 1.1 | 0.5 | noise_58k |
| all | 19 | 75.5 | 19.7 | |

Each bench's runs and CPU time in the run of 138820b, second mode included, from the run folders' file times (`python3 scripts/bench_times.py build/signoff/ramquad`, which writes these tables). Samples and `at` rows count as runs.

| bench | runs (tt / ss_cold / ff_hot) | core-minutes (tt / ss_cold / ff_hot) | core-minutes | longest run (min) |
|---|---|---|---|---|
| supply | 2 / 1 / 1 | 42.7 / 23.0 / 22.7 | 88.4 | 23.0 |
| wake | 3 / 3 / 3 | 21.6 / 22.5 / 22.5 | 66.6 | 10.8 |
| trim | 32 / 2 / 2 | 58.1 / 3.6 / 3.0 | 64.7 | 2.4 |
| ac | 32 / 32 / 32 | 17.1 / 13.1 / 10.7 | 40.9 | 0.7 |
| thd | 2 / 2 / 2 | 7.6 / 7.6 / 7.5 | 22.7 | 4.4 |
| dac | 31 / 1 / 1 | 20.2 / 0.7 / 0.5 | 21.4 | 0.8 |
| model | 2 / 2 / 2 | 6.1 / 5.6 / 5.5 | 17.2 | 3.0 |
| echo | 1 / 1 / 1 | 4.7 / 5.0 / 4.8 | 14.5 | 5.0 |
| bias | 1 / 1 / 1 | 2.0 / 1.7 / 2.0 | 5.6 | 2.0 |
| noise | 2 / 2 / 2 | 0.8 / 1.1 / 0.6 | 2.5 | 0.6 |
| flow | 1 / 0 / 0 | 1.4 / 0.0 / 0.0 | 1.4 | 1.4 |
| ota | 1 / 1 / 1 | 0.3 / 0.2 / 0.2 | 0.7 | 0.3 |
| logic | 1 / 0 / 0 | 0.5 / 0.0 / 0.0 | 0.5 | 0.5 |
| buf | 1 / 1 / 1 | 0.0 / 0.0 / 0.0 | 0.0 | 0.0 |
| all | 210 | | 347.2 | 23.0 |

| bench | runs (tt / ss_cold / ff_hot) | core-minutes (tt / ss_cold / ff_hot) | core-minutes | longest run (min) |
|---|---|---|---|---|
| model (ib3_source_half_width) | 1 / 1 / 1 | 2.8 / 2.7 / 2.9 | 8.4 | 2.9 |
| dac (dac_msb_extra_unit) | 1 / 1 / 1 | 0.6 / 0.6 / 0.5 | 1.6 | 0.6 |
| logic (seq_sync_clear_dropped) | 1 / 0 / 0 | 0.5 / 0.0 / 0.0 | 0.5 | 0.5 |
| all | 7 | | 10.5 | 2.9 |

The run of commit c0d11f8 took 26.1 min with 154 core-minutes (supply 37.0, trim 28.1, ac 23.4, wake 21.6, dac 14.9), and the run of f02cf0f 22.8 min.

Against the run before the CI-time levers, these were the levers; the figures after them are those of the run of f02cf0f. The before figures are from `signoff run signoff/ramquad.toml` on a clean clone of commit ce2bacc with six runs at once beside two single-core jobs (112 min, SIGNOFF PASS), so they read higher than on a free machine; a clean-clone CI run of that commit took 69 min (doc/design_review.rst, V9).

| bench | before: core-minutes, longest run | lever |
|---|---|---|
| trim | 187.0, 7.5 min | bisection: at most 7 AC runs in place of 32, the same code and f0 as the full scan; KLU |
| dac | 104.2, 4.0 min | ibuf loaded by a copy of the buffer's bias diode, since the whole buffer's loop took 900 of each operating point's 1090 iterations; noopiter; KLU |
| wake | 85.5, 15.2 min | bisection; windows of 160 us after en in place of 270 us, the clock stopped after READY; KLU |
| supply | 82.5, 28.1 min | the logic run in 130 us in place of 260 us with its 1 ns edges and 2 ns steps, the analog run in 201 us in place of 400 us; KLU |
| echo | 54.8, 18.6 min | bisection; the burst just after READY, 16 cycles in place of 24, the clock stopped after READY; KLU |
| ac | 38.6, 0.6 min | KLU |
| thd | 28.0, 9.5 min | the sine just after READY, 2 periods from 11 on, the clock stopped after READY; KLU |
| configurations | one after another | side by side in `make test` |

## Blocks

| cell | file | ports |
|---|---|---|
| rq_ota | cells/rq_ota.spice | vdda vssa inp inn out ib |
| rq_core | cells/rq_core.spice | vdda vssa vin vcm pre_n ib1 ib2 ib3 bp lp |
| rq_bias | cells/rq_bias.spice | vdda vssa iref en mode trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ibuf |
| rq_buf | cells/rq_buf.spice | vdda vssa inp inn out ib en |
| rq_afe | cells/rq_afe.spice | vdda vssa vin vcm iref bias_en mode pre_n trim0 trim1 trim2 trim3 trim4 out |
| ramquad | cells/ramquad.spice | vdda vssa vin vcm iref en clk rst_n fsel trim0 trim1 trim2 trim3 trim4 out ready ref_en |
| rq_seq | rtl/rq_seq.sv | clk rst_n en fsel, bias_en pre_n ready mode |

rq_buf brings its inverting input out as `inn`, which rq_afe ties to `out` for unity gain. rq_afe is the analog top with static controls, used by the small-signal benches, because d_cosim holds the sequencer's outputs at zero outside a transient. ramquad adds the sequencer and is used in transients only.

| top pin | meaning |
|---|---|
| en | wake request, CMOS level; low is power-down |
| rst_n | reset, active low; low is also power-down |
| clk | 1 MHz sequencer clock |
| fsel | centre frequency, CMOS level: low 40 kHz, high 58 kHz; set at or before en |
| trim4 to trim0 | f0 trim code, static, trim4 is the MSB; mid code 16 |
| iref | PTAT reference current in, 1 uA at 27 C |
| vcm | mid-supply reference in |
| ref_en | request for the chip's reference, equal to the sequencer's bias_en |
| ready | output settled |

## Wake-up sequence

| step | cycles of clk | signal |
|---|---|---|
| en synchroniser | 2 | bias_en rises, reference and bias start |
| precharge held | 32 (N_PRE) | pre_n rises, capacitors released |
| settling | 54 (N_SETTLE) | ready rises |

| fsel changes while awake | 2 | mode switches, pre_n and ready fall; the bias stays on |
| precharge held | 32 (N_PRE) | pre_n rises |
| settling | 54 (N_SETTLE) | ready rises |

en or rst_n low clears every flop asynchronously and zeroes every output at once. The flops' clock passes a glitch-free gate (or2b, a latch reset by en and rst_n, and2), which holds the clock at its first gate in power-down, so no cell behind it switches.

## Setting up

The machine needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, OpenROAD with Yosys and the OpenROAD flow scripts under $FLOW_HOME, Python 3 (with the packages in requirements.txt) and the sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in signoff/pending.

Main job, the echo bench at tt (wake, trim search, a 40 kHz 50 mVpp burst; prints the wake time and the gain):

    make echo

Layout of the drawn cells (Magic, on the kit's device generators, into build/layout/), and the committed pictures of the core, the buffer and the bias bank in doc/figures/:

    make layout
    make figures

Sequencer: the Verilator bench and Icarus reset test (doc/logic.md), and the stock OpenROAD flow on sky130hd at its slow and fast corners, which also writes the gate-level netlist that the supply bench runs (output in build/flow):

    make logic
    bash flow/run.sh

Tests (the scripts' pytest tests, the kit bin check, then `signoff run` on each configuration in signoff/, side by side):

    make test

Sweeps outside CI, whose results are committed in doc/mismatch.md, doc/crossings.md, doc/doublet.md and doc/error_split.md. Each case keeps its record in build/sweeps, so a stopped sweep resumes where it stopped; `make sweeps-clean` empties the records after a design change. A case with no record in build/sweeps keeps its committed section, so some cases can run again alone, for example `make mc MC_RUNS="signoff/ramquad.toml:dac:tt:300:tt"`. Each dac case of `make mc` (300 samples, commit 7035fad) took 14 to 24 min beside other jobs on up to five of the eight cores. `SWEEP_OPTIONS="-j 4"` passes options to each `signoff sim`, to leave cores to another job.

    make mc
    make crossings
    make doublet
    make error-split

Records on the real-number model at tt, written to doc/model.md (trim curve, a ping, THD against level), and the tt parameters that the logic bench runs (tests/cases/rq_model_tt.svh):

    make model-trim
    make model-ping
    make model-thd
    make model-parameters

The model against the transistors at tt, ss_cold and ff_hot in both modes, THD at 50 mVpp and settle time (doc/model.md, agreement record; about 30 min on 8 cores), and the logic bench's second model case from make mc's wake record at tt (tests/cases/rq_model_slowest.svh):

    make model-compare
    make model-slowest

The datasheet's plots in doc/figures/ (response, wake, echo and trim curve), from a signoff run folder and the trim record that `make model-trim` writes; COMMIT names the run's commit:

    make plots RUN=build/signoff/ramquad COMMIT=e6996ca

`bash .ci/run` installs what the tests use and runs `make` and `make test` as CI does.

## Layout of the project

- cells/: one block a file, hand-written SPICE, except rq_seq_gates.spice, which flow/run.sh writes from the routed sequencer. `make gates` reads the kit's cells that it uses from the kit into build/cells/, with junctions.
- rtl/: the sequencer and its d_cosim wrapper.
- cosim/: the d_cosim shim between ngspice and the sequencer's Verilator model.
- model/: the real-number SystemVerilog model of the filter (doc/model.md); scripts/model.py is the model bench.
- flow/: the stock OpenROAD flow for rq_seq on sky130hd (`bash flow/run.sh`, output in build/flow).
- benches/: ngspice decks of the deck benches of signoff/ramquad.toml.
- scripts/: the command benches (trim search, wake, echo, thd, supply, model, logic), the kit bin check, the gate netlist, the datasheet's plots and the CI time table (bench_times.py), with tests in tests/.
- tests/logic/: the sequencer's Verilator bench and Icarus reset test.
- layout/: one Magic script for each drawn cell: rq_ota, rq_core, rq_buf and rq_bias.
- sweeps/: the crossing and error-split corners and the text of the sweep results.
- tests/faults/: planted faults, each a patch that signoff applies to a copy.
- doc/design_review.rst: the design review tables. doc/failures.md: design failures with cause and fix. doc/mismatch.md, doc/crossings.md and doc/error_split.md: sweep results. doc/model.md and doc/logic.md: the model and the logic bench. doc/datasheet.md: the datasheet. doc/figures/: pictures, made by `make figures` and `make plots`.
- signoff/pending: what is not yet met or built, with the best figure.
