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

The figures below come from the clean-clone CI run of commit c0d11f8 (`bash .ci/run` with an empty HOME on 8 cores), which took 26.1 min and ended in SIGNOFF PASS for signoff/ramquad.toml (40 of 40 spec rows, 3 of 3 faults) and for signoff/rq_core.toml. rq_core and rq_ota are drawn, and every bench that holds them simulates their extraction. rq_bias and rq_buf are schematics, so signoff labels every row that holds them "on the schematic". Mismatch rows use 30 fixed seeds. doc/datasheet.md gathers these with the crossings, the mismatch sweeps and the model's records.

| row | limit | tt | ss_cold | ff_hot | 30 samples at tt | source | status |
|---|---|---|---|---|---|---|---|
| f0 after trim (%) | at most 4 | 0.60 | 0.92 | 2.21 | 0.72 at worst | extracted core | met |
| f0 drift from 27 C, 1.8 V at the searched code (%) | -2 to 2 | 0 | -1.585 | +1.588 | | extracted core | met; over 30 samples (`make mc`) -1.87 to -1.42 at ss_cold, +1.29 to +1.97 at ff_hot |
| trim code picked | 2 to 29 | 17 | 25 | 11 | | extracted core | met; over 30 samples (`make mc`) 23 to 27 at ss_cold, 10 to 12 at ff_hot |
| f0 untrimmed (%), stretch | at most 20 | 2.24 | 13.88 | 11.62 | 4.87 at worst | extracted core | met |
| Q, untrimmed | 3.4 to 4.6 | 4.051 | 4.008 | 4.088 | 3.898 to 4.317 | extracted core | met |
| Q mean minus and plus 3 sigma, 30 samples at each corner | 3.4 to 4.6 | 3.722 to 4.420 | 3.664 to 4.398 | 3.791 to 4.419 | | extracted core | met |
| READY after en (us) | at most 120 (stretch 90) | 89.01 | 89.01 | 89.01 | | extracted core | met |
| output settled within 3 mV (us) | at most 120 (stretch 90) | 24.69 | 23.91 | 39.72 | | extracted core | met |
| READY minus settle, searched code (us) | at least 0 | 64.32 | 65.10 | 49.29 | | extracted core | met |
| the same, three codes under the searched one (us) | at least 0 | 63.57 | 64.87 | 49.09 | | extracted core | met |
| echo gain at 40 kHz after wake and trim (dB) | -1 to 1 | 0.400 | 0.328 | 0.318 | | extracted core | met |
| power-down current, worst of en low, rst_n low and after a ping (nA) | at most 100 | 10.20 | 8.34 | 16.58 | | extracted core, sequencer's cells | met |
| of it before a wake, en low / rst_n low (nA) | | 2.50 / 2.52 | 2.07 / 2.08 | 6.15 / 6.18 | | extracted core, sequencer's cells | |
| of it the sequencer's cells (nA) | | 0.94 | 0.75 | 3.94 | | routed cells at transistor level | |
| charge from en's fall after a ping to the window 20 us later (pC) | | 3.93 | 3.70 | 4.66 | | extracted core, sequencer's cells | |
| active current (uA) | at most 45 at tt | 18.08 | 16.51 | 20.69 | | extracted core, sequencer's cells | met |
| READY of the cells against the RTL's (us) | at most 0.5 | 0.009 | 0.008 | 0.010 | | routed cells at transistor level | met |
| THD at f0, 50 mVpp (dBc) | at most -40 | -58.38 | -57.80 | -59.00 | | extracted core | met |
| output noise, 10 to 100 kHz (uVrms) | at most 200 | 96.5 | 86.8 | 109.4 | | extracted core | met |
| trim range down / up (%) | at least 25 | 27.58 / 25.85 | 27.58 / 25.85 | 27.58 / 25.85 | | schematic bias | met |
| largest trim step (%) | at most 2 | 1.724 | 1.724 | 1.724 | 1.825 at worst | schematic bias | met |
| OTA mirror pole (MHz) | at least 3.6 | 3.96 | 3.80 | 4.07 | | extracted unit | met |
| OTA unit gain | at least 300 | 1173 | 1148 | 1015 | | extracted unit | met |
| buffer phase margin (deg) | at least 50 | 93.9 | 97.7 | 89.3 | | schematic | met |
| bias start-up, each load's gate line within 2% of its current (us) | at most 30 | 24.46 | 27.11 | 21.46 | | schematic bias, extracted units as loads | met |
| model f0 against the transistors (%) | at most 2 | 0.083 | 0.079 | 0.103 | | model, extracted core | met |
| model Q | 3.4 to 4.6 | 4.050 | 4.009 | 4.089 | | model | met |
| logic bench failures, reset test unknowns | 0, 0 | 0, 0 | | | | RTL in Verilator and Icarus | met |
| flow: routing and antenna violations | 0, 0 | 0, 0 | | | | routed rq_seq | met |
| flow: setup / hold slack, slow and fast (ns) | at least 0 | slow 298.4 / 0.840, fast 299.3 / 0.129 | | | | routed rq_seq | met |
| Q of the core alone (signoff/rq_core.toml) | 3.4 to 4.6 | 4.037 | 3.997 | 4.075 | | extracted core | met, with DRC clean and LVS matched |
| core area (signoff/rq_core.toml goal, um2) | at most 45,000 | 43,189 | | | | drawn core | met |

The THD figures are read from 11 sine periods on, where the output has reached steady state. The output settles later at ff_hot than before (39.72 us, against 16.13 us with the earlier unit), because the OTA unit's systematic offset of about -2 mV now puts a step of a few millivolts on bp at the precharge release (doc/failures.md); READY still follows it by 49 us or more.

Outside CI, `make crossings` ran every block's shortest bench and the ac and trim benches at the four crossings, and the ac bench at all 16 combinations of process, supply, temperature and passives (doc/crossings.md, commit 63d74a5); every row was met there. Q's nominal value stays within -1.63 to +1.51% of tt's at the 16 combinations. The thinnest margins were the bias start-up of 28.34 us at ss, 1.7 V, 0 C with the passives low (30 us row), the mirror pole of 3.80 MHz at ss_cold and a drift of +1.59% at ff, 1.9 V, 70 C with the passives high. `make mc` results are in doc/mismatch.md: each case names its commit, and the ota, device-group and tt wake cases ran before the OTA unit's change of review finding V11 (signoff/pending); 30 wake samples at ss_cold and ff_hot on the unit as built put READY 23.29 us or more after settling. `make doublet` compares the specification's lvt doublet with the built unit (doc/doublet.md), and `make error-split` is in doc/error_split.md. The open items, with their reasons, are in signoff/pending. The drawn core is 284.7 um by 151.7 um (doc/figures/rq_core_layout.png, from `make figures`).

### CI time

`bash .ci/run` on a clean clone of commit c0d11f8 took 26.1 min (1564 s) on this 8-core machine, inside the 30 min that the ramquad specification's Check aims at, with nothing else running. Of it, setup, build and the scripts' tests took 31 s, the spec stage of signoff/ramquad.toml 21.6 min and its faults 4.0 min, while signoff/rq_core.toml ran beside them on one more worker in under 2 min. The runs sum to 154 core-minutes and the faults' reruns to 7.4; the longest run is the supply bench at tt, 12.7 min.

That is 3.3 min more than the clean-clone run of commit f02cf0f (22.8 min, 139 core-minutes; a run of b368f78 took 24.1 min). The supply bench grew by 8.9 core-minutes and its longest run from 9.9 to 12.7 min, because both of its runs now let en fall after the ping and read a power-down window 20 us later (review finding V4). The bias bench's diode copies, which judge start-up at each load's gate line (V3), added 1.3 core-minutes, and the 230 us wake windows 1.0. The model, echo and trim benches and the model fault read 0.4 to 1.4 core-minutes more each with the OTA unit's new devices. The clean-clone CI run of commit 39dcf52, which has the supply bench's new window but the earlier unit and bias bank, took 27.3 min with two helpers' runs on the same machine, so it is not a CI-time figure.

Each bench's runs and CPU time in the run of c0d11f8, from the run folders' file times (`python3 scripts/bench_times.py build/signoff/ramquad`, which writes these tables). Samples and `at` rows count as runs.

| bench | runs (tt / ss_cold / ff_hot) | core-minutes (tt / ss_cold / ff_hot) | core-minutes | longest run (min) |
|---|---|---|---|---|
| supply | 1 / 1 / 1 | 12.7 / 12.2 / 12.2 | 37.0 | 12.7 |
| trim | 31 / 1 / 1 | 26.2 / 1.2 / 0.8 | 28.1 | 1.2 |
| ac | 31 / 31 / 31 | 6.7 / 9.0 / 7.7 | 23.4 | 0.4 |
| wake | 2 / 2 / 2 | 7.1 / 7.4 / 7.1 | 21.6 | 3.8 |
| dac | 31 / 1 / 1 | 14.3 / 0.4 / 0.3 | 14.9 | 0.6 |
| echo | 1 / 1 / 1 | 3.3 / 3.4 / 3.3 | 10.1 | 3.4 |
| thd | 1 / 1 / 1 | 2.4 / 2.5 / 2.5 | 7.4 | 2.5 |
| model | 1 / 1 / 1 | 2.0 / 2.0 / 2.1 | 6.0 | 2.1 |
| bias | 1 / 1 / 1 | 1.0 / 1.0 / 1.1 | 3.2 | 1.1 |
| flow | 1 / 0 / 0 | 1.0 / 0.0 / 0.0 | 1.0 | 1.0 |
| noise | 1 / 1 / 1 | 0.3 / 0.3 / 0.1 | 0.7 | 0.3 |
| ota | 1 / 1 / 1 | 0.1 / 0.1 / 0.1 | 0.3 | 0.1 |
| logic | 1 / 0 / 0 | 0.2 / 0.0 / 0.0 | 0.2 | 0.2 |
| buf | 1 / 1 / 1 | 0.0 / 0.0 / 0.0 | 0.0 | 0.0 |
| all | 191 | | 153.9 | 12.7 |

| bench | runs (tt / ss_cold / ff_hot) | core-minutes (tt / ss_cold / ff_hot) | core-minutes | longest run (min) |
|---|---|---|---|---|
| model (ib3_source_half_width) | 1 / 1 / 1 | 2.3 / 2.0 / 2.0 | 6.2 | 2.3 |
| dac (dac_msb_extra_unit) | 1 / 1 / 1 | 0.3 / 0.3 / 0.3 | 1.0 | 0.3 |
| logic (seq_sync_clear_dropped) | 1 / 0 / 0 | 0.2 / 0.0 / 0.0 | 0.2 | 0.2 |
| all | 7 | | 7.4 | 2.3 |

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

Layout of the drawn cells (Magic, on the kit's device generators, into build/layout/), and the committed picture of the core, doc/figures/rq_core_layout.png:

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

The datasheet's plots in doc/figures/ (response, wake, echo and trim curve), from a signoff run folder and the trim record that `make model-trim` writes; COMMIT names the run's commit:

    make plots RUN=build/signoff/ramquad COMMIT=e6996ca

`bash .ci/run` installs what the tests use and runs `make` and `make test` as CI does.

## Layout of the project

- cells/: one block a file, hand-written SPICE, except rq_seq_gates.spice, which flow/run.sh writes from the routed sequencer. `make gates` reads the kit's cells that it uses from the kit into build/cells/, with junctions.
- rtl/: the sequencer and its d_cosim wrapper.
- model/: the real-number SystemVerilog model of the filter (doc/model.md); scripts/model.py is the model bench.
- flow/: the stock OpenROAD flow for rq_seq on sky130hd (`bash flow/run.sh`, output in build/flow).
- benches/: ngspice decks of the deck benches of signoff/ramquad.toml.
- scripts/: the command benches (trim search, wake, echo, thd, supply, model, logic), the kit bin check, the gate netlist, the datasheet's plots and the CI time table (bench_times.py), with tests in tests/.
- tests/logic/: the sequencer's Verilator bench and Icarus reset test.
- layout/: one Magic script for each drawn cell, rq_ota and rq_core.
- sweeps/: the crossing and error-split corners and the text of the sweep results.
- tests/faults/: planted faults, each a patch that signoff applies to a copy.
- doc/design_review.rst: the design review tables. doc/failures.md: design failures with cause and fix. doc/mismatch.md, doc/crossings.md and doc/error_split.md: sweep results. doc/model.md and doc/logic.md: the model and the logic bench. doc/datasheet.md: the datasheet. doc/figures/: pictures, made by `make figures` and `make plots`.
- signoff/pending: what is not yet met or built, with the best figure.
