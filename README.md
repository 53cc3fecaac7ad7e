# ramquad

ramquad is a 40 kHz, Q = 4 gm-C bandpass biquad on SKY130 for the receive channel of a duty-cycled ultrasonic ranging sensor. The front end is powered down between pings, so the filter wakes, settles and passes the echo within a small part of the ping period.

The filter is Malvar's three-OTA two-integrator loop wired as Bandpass II, with unity gain at resonance. f0 is set by I1 = I2 through a 5-bit linear trim, and the bandwidth by I3, which is taken from the trimmed current. Every OTA is built from one multi-tanh doublet unit (two cross-coupled pairs of 4:1 width in weak inversion, std-Vt gm devices under lvt cascodes), so gm follows its tail current and Q = I1 / I3 holds by geometry. OTA1 and OTA2 are four units each, and OTA3 is two units sharing I3. A SystemVerilog sequencer, run in ngspice through d_cosim and Verilator, starts the bias, holds the capacitors at mid-supply, releases them and raises READY.

```
 vin --[OTA3 gm3]--+-- bp --+--[rq_buf x1]-- out --|| 2 pF ADC sample load
        (-) <------+        |
 vcm --[OTA1 gm1]--+     [OTA2 gm2]-- lp
 lp ---(-)         |  vcm --(-)       |
                  C1                 C2          both nodes precharged to vcm while pre_n = 0
 iref (PTAT 1 uA) --> rq_bias --> ib1 = ib2 (5-bit trim), ib3 = ib1 / 4, ibuf
 en, clk, rst_n --> rq_seq (d_cosim) --> bias_en, pre_n, ready  (bias_en also leaves as ref_en)
```

## Results

The figures below come from the clean-clone CI run of commit f02cf0f (`bash .ci/run` with an empty HOME on 8 cores), which took 22.8 min and ended in SIGNOFF PASS for signoff/ramquad.toml (40 of 40 spec rows, 3 of 3 faults) and for signoff/rq_core.toml. rq_core and rq_ota are drawn, and every bench that holds them simulates their extraction. rq_bias and rq_buf are schematics, so signoff labels every row that holds them "on the schematic". Mismatch rows use 30 fixed seeds. doc/datasheet.md gathers these with the crossings, the mismatch sweeps and the model's records.

| row | limit | tt | ss_cold | ff_hot | 30 samples at tt | source | status |
|---|---|---|---|---|---|---|---|
| f0 after trim (%) | at most 4 | 0.39 | 1.77 | 2.05 | 0.83 at worst | extracted core | met |
| f0 drift from 27 C, 1.8 V at the searched code (%) | -2 to 2 | 0 | -1.47 | +1.51 | | extracted core | met; over 30 samples at ff_hot (`make mc`) up to +2.015 |
| trim code picked | 2 to 29 | 16 | 23 | 10 | | extracted core | met; over 30 samples (`make mc`) 21 to 25 at ss_cold, 8 to 12 at ff_hot |
| f0 untrimmed (%), stretch | at most 20 | 0.39 | 12.09 | 13.54 | 3.76 at worst | extracted core | met |
| Q, untrimmed | 3.4 to 4.6 | 3.984 | 3.942 | 4.006 | 3.551 to 4.311 | extracted core | met |
| Q mean minus and plus 3 sigma, 30 samples at each corner | 3.4 to 4.6 | 3.469 to 4.466 | 3.405 to 4.442 | 3.531 to 4.446 | | extracted core | met |
| READY after en (us) | at most 120 (stretch 90) | 89.01 | 89.01 | 89.01 | | extracted core | met |
| output settled within 3 mV (us) | at most 120 (stretch 90) | 18.02 | 21.26 | 16.13 | 11.75 to 47 (`make mc`, earlier AND clock gate) | extracted core | met |
| READY minus settle, searched code (us) | at least 0 | 70.98 | 67.75 | 72.88 | 41 at worst (`make mc`, earlier AND clock gate) | extracted core | met |
| the same, three codes under the searched one (us) | at least 0 | 70.51 | 67.51 | 72.29 | | extracted core | met |
| echo gain at 40 kHz after wake and trim (dB) | -1 to 1 | 0.230 | 0.090 | 0.131 | | extracted core | met |
| power-down current (nA) | at most 100 | 2.60 | 2.11 | 10.05 | | extracted core, sequencer's cells | met |
| of it the sequencer's cells (nA) | | 0.94 | 0.75 | 3.94 | | routed cells at transistor level | |
| active current (uA) | at most 45 at tt | 18.08 | 16.51 | 20.69 | | extracted core, sequencer's cells | met |
| READY of the cells against the RTL's (us) | at most 0.5 | 0.009 | 0.008 | 0.010 | | routed cells at transistor level | met |
| THD at f0, 50 mVpp (dBc) | at most -40 | -56.66 | -56.05 | -57.38 | | extracted core | met |
| output noise, 10 to 100 kHz (uVrms) | at most 200 | 92.4 | 83.1 | 104.5 | | extracted core | met |
| trim range down / up (%) | at least 25 | 27.58 / 25.85 | 27.58 / 25.85 | 27.58 / 25.85 | | schematic bias | met |
| largest trim step (%) | at most 2 | 1.724 | 1.724 | 1.724 | 1.871 at worst | schematic bias | met |
| OTA mirror pole (MHz) | at least 3.6 | 3.80 | 3.67 | 3.91 | | extracted unit | met |
| OTA unit gain | at least 300 | 480 | 490 | 377 | | extracted unit | met |
| buffer phase margin (deg) | at least 50 | 93.9 | 97.7 | 89.3 | | schematic | met |
| bias start-up (us) | at most 30 | 20.26 | 23.89 | 17.69 | | schematic | met |
| model f0 against the transistors (%) | at most 2 | 0.011 | 0.012 | 0.008 | | model, extracted core | met |
| model Q | 3.4 to 4.6 | 3.976 | 3.937 | 3.995 | | model | met |
| logic bench failures, reset test unknowns | 0, 0 | 0, 0 | | | | RTL in Verilator and Icarus | met |
| flow: routing and antenna violations | 0, 0 | 0, 0 | | | | routed rq_seq | met |
| flow: setup / hold slack, slow and fast (ns) | at least 0 | slow 298.4 / 0.840, fast 299.3 / 0.129 | | | | routed rq_seq | met |
| Q of the core alone (signoff/rq_core.toml) | 3.4 to 4.6 | 3.973 | 3.932 | 3.993 | | extracted core | met, with DRC clean and LVS matched |
| core area (signoff/rq_core.toml goal, um2) | at most 45,000 | 43,189 | | | | drawn core | met |

The THD figures are read from 11 sine periods on, where the output has reached steady state. The earlier window read the start-up transient, -56.84 / -55.31 / -57.44 dBc (doc/failures.md).

Outside CI, `make crossings` ran every block's shortest bench and the ac and trim benches at the four crossings, and the ac bench at all 16 combinations of process, supply, temperature and passives (doc/crossings.md, commit 63d74a5); every row was met there. Q's nominal value stays within -1.63 to +1.51% of tt's at the 16 combinations. The thinnest margins were the bias start-up of 28.34 us at ss, 1.7 V, 0 C with the passives low (30 us row), the mirror pole of 3.80 MHz at ss_cold and a drift of +1.59% at ff, 1.9 V, 70 C with the passives high. `make mc` results are in doc/mismatch.md: each case names its commit, and the ota, device-group and wake cases ran before the OTA unit's change of review finding V11 (signoff/pending). `make doublet` compares the specification's lvt doublet with the built unit (doc/doublet.md), and `make error-split` is in doc/error_split.md. The open items, with their reasons, are in signoff/pending. The drawn core is 284.7 um by 151.7 um (doc/figures/rq_core_layout.png, from `make figures`).

### CI time

`bash .ci/run` on a clean clone of commit f02cf0f took 22.8 min (1369 s) on this 8-core machine, inside the 30 min that the ramquad specification's Check aims at. Of it, setup, build and the scripts' tests took 36 s, the spec stage of signoff/ramquad.toml 19.5 min and its faults 2.7 min, while signoff/rq_core.toml ran beside them on one more worker in under 2 min. The runs sum to 139 core-minutes and the faults' reruns to 5.4; the longest run is the supply bench at ss_cold, 9.9 min. The previous clean-clone CI run (commit bb2b84f) took 84 min. A later clean-clone CI run of commit b368f78, whose only script change moves the echo and THD benches' shared timing into one place with byte-identical decks, took 24.1 min (1444 s), ended SIGNOFF PASS for both configurations and gave the same figures.

Each bench's runs and CPU time in that run, from the run folders' file times (`python3 scripts/bench_times.py build/signoff/ramquad`, which writes these tables). Samples and `at` rows count as runs.

| bench | runs (tt / ss_cold / ff_hot) | core-minutes (tt / ss_cold / ff_hot) | core-minutes | longest run (min) |
|---|---|---|---|---|
| supply | 1 / 1 / 1 | 8.9 / 9.9 / 9.3 | 28.1 | 9.9 |
| trim | 31 / 1 / 1 | 25.8 / 0.9 / 1.0 | 27.8 | 1.1 |
| ac | 31 / 31 / 31 | 8.0 / 9.3 / 7.6 | 24.8 | 0.4 |
| wake | 2 / 2 / 2 | 6.9 / 6.8 / 7.0 | 20.6 | 3.6 |
| dac | 31 / 1 / 1 | 12.1 / 0.3 / 0.3 | 12.7 | 0.5 |
| echo | 1 / 1 / 1 | 2.8 / 2.9 / 3.1 | 8.7 | 3.1 |
| thd | 1 / 1 / 1 | 2.4 / 2.5 / 2.3 | 7.1 | 2.5 |
| model | 1 / 1 / 1 | 1.5 / 1.6 / 1.7 | 4.8 | 1.7 |
| bias | 1 / 1 / 1 | 0.7 / 0.5 / 0.7 | 1.9 | 0.7 |
| flow | 1 / 0 / 0 | 1.1 / 0.0 / 0.0 | 1.1 | 1.1 |
| noise | 1 / 1 / 1 | 0.3 / 0.4 / 0.3 | 1.0 | 0.4 |
| ota | 1 / 1 / 1 | 0.1 / 0.2 / 0.1 | 0.3 | 0.2 |
| logic | 1 / 0 / 0 | 0.2 / 0.0 / 0.0 | 0.2 | 0.2 |
| buf | 1 / 1 / 1 | 0.0 / 0.0 / 0.0 | 0.0 | 0.0 |
| all | 191 | | 139.3 | 9.9 |

| bench | runs (tt / ss_cold / ff_hot) | core-minutes (tt / ss_cold / ff_hot) | core-minutes | longest run (min) |
|---|---|---|---|---|
| model (ib3_source_half_width) | 1 / 1 / 1 | 1.5 / 1.3 / 1.3 | 4.2 | 1.5 |
| dac (dac_msb_extra_unit) | 1 / 1 / 1 | 0.4 / 0.3 / 0.3 | 1.0 | 0.4 |
| logic (seq_sync_clear_dropped) | 1 / 0 / 0 | 0.2 / 0.0 / 0.0 | 0.2 | 0.2 |
| all | 7 | | 5.4 | 1.5 |

Against the run before these changes, the levers were as below. The before figures are from `signoff run signoff/ramquad.toml` on a clean clone of commit ce2bacc with six runs at once beside two single-core jobs (112 min, SIGNOFF PASS), so they read higher than on a free machine; a clean-clone CI run of that commit took 69 min (doc/design_review.rst, V9).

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
| rq_bias | cells/rq_bias.spice | vdda vssa iref en trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ibuf |
| rq_buf | cells/rq_buf.spice | vdda vssa inp inn out ib en |
| rq_afe | cells/rq_afe.spice | vdda vssa vin vcm iref bias_en pre_n trim0 trim1 trim2 trim3 trim4 out |
| ramquad | cells/ramquad.spice | vdda vssa vin vcm iref en clk rst_n trim0 trim1 trim2 trim3 trim4 out ready ref_en |
| rq_seq | rtl/rq_seq.sv | clk rst_n en, bias_en pre_n ready |

rq_buf brings its inverting input out as `inn`, which rq_afe ties to `out` for unity gain. rq_afe is the analog top with static controls, used by the small-signal benches, because d_cosim holds the sequencer's outputs at zero outside a transient. ramquad adds the sequencer and is used in transients only.

| top pin | meaning |
|---|---|
| en | wake request, CMOS level; low is power-down |
| rst_n | reset, active low; low is also power-down |
| clk | 1 MHz sequencer clock |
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
