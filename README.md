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

The figures below come from the clean-clone CI run (`bash .ci/run` with an empty HOME) of commit bb2b84f on 2026-12-26, which took 84 min (5050 s) and ended in SIGNOFF FAIL for ramquad: 38 of 40 spec rows and all three planted faults passed, and the two failures were the supply bench's rows pd_current (583 nA) and gate_level_ready (1.01 us) at ss_cold, where the first gate-level sequencer's hold buffers (dlygate4sd3) drew 582 nA (doc/failures.md). make test stops at the first failing configuration, so signoff/rq_core.toml was not run in it; on a clean clone of commit 6bfef52 it ended in SIGNOFF OPEN with only its width goal's tool row open, as in the previous clean-clone CI run (commit e6996ca). The flow now leaves those cells out, and the supply rows below are from `signoff sim signoff/ramquad.toml supply` at each corner on commit 19978bf, which does so; that commit has not had a whole CI run. The analog design is the same in both. The rq_core and rq_ota rows are judged on the extracted layout (signoff/ramquad.toml gives both their layout, so every bench that holds the core simulates its extraction). rq_bias and rq_buf are not drawn and run as schematics, so signoff labels every row that holds them "on the schematic". The source column says which blocks are drawn. Mismatch rows use 30 fixed seeds. The wake bench's en rises while the clock is high, so the latch gate passes its first full edge a cycle later than the earlier AND gate did, and READY moved from 88.01 to 89.01 us; `make mc`'s wake samples ran with the AND gate. doc/datasheet.md gathers these with the crossings, the mismatch sweeps and the model's records.

| row | limit | tt | ss_cold | ff_hot | 30 samples at tt | source | status |
|---|---|---|---|---|---|---|---|
| f0 after trim (%) | at most 4 | 0.39 | 1.77 | 2.05 | 0.83 at worst | extracted core | met |
| f0 drift from 27 C, 1.8 V at the searched code (%) | -2 to 2 | 0 | -1.47 | +1.51 | | extracted core | met; over 30 samples at ff_hot (`make mc`) up to +2.015 |
| trim code picked | 2 to 29 | 16 | 23 | 10 | | extracted core | met; over 30 samples (`make mc`) 21 to 25 at ss_cold, 8 to 12 at ff_hot |
| f0 untrimmed (%), stretch | at most 20 | 0.39 | 12.09 | 13.54 | 3.76 at worst | extracted core | met |
| Q, untrimmed | 3.4 to 4.6 | 3.984 | 3.942 | 4.006 | 3.551 to 4.311 | extracted core | met |
| Q mean minus and plus 3 sigma, 30 samples at each corner | 3.4 to 4.6 | 3.469 to 4.466 | 3.405 to 4.442 | 3.531 to 4.446 | | extracted core | met |
| READY after en (us) | at most 120 (stretch 90) | 89.01 | 89.01 | 89.01 | | extracted core | met |
| output settled within 3 mV (us) | at most 120 (stretch 90) | 18.03 | 21.26 | 16.14 | 11.75 to 47 (`make mc`, AND gate) | extracted core | met |
| READY minus settle, searched code (us) | at least 0 | 70.98 | 67.75 | 72.87 | 41 at worst (`make mc`, AND gate) | extracted core | met |
| the same, three codes under the searched one (us) | at least 0 | 70.51 | 67.51 | 72.29 | | extracted core | met |
| echo gain at 40 kHz after wake and trim (dB) | -1 to 1 | 0.230 | 0.090 | 0.130 | | extracted core | met |
| power-down current (nA) | at most 100 | 2.60 | 2.10 | 10.05 | | extracted core, sequencer's cells | met |
| of it the sequencer's cells (nA) | | 0.93 | 0.75 | 3.93 | | routed cells at transistor level | |
| active current (uA) | at most 45 at tt | 18.08 | 16.51 | 20.69 | | extracted core, sequencer's cells | met |
| READY of the cells against the RTL's (us) | at most 0.5 | 0.009 | 0.008 | 0.010 | | routed cells at transistor level | met |
| THD at f0, 50 mVpp (dBc) | at most -40 | -56.84 | -55.31 | -57.44 | | extracted core | met |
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
| flow: setup / hold slack, slow and fast (ns) | at least 0 | slow 298.6 / 0.871, fast 299.4 / 0.137 | | | | routed rq_seq | met |
| Q of the core alone (signoff/rq_core.toml) | 3.4 to 4.6 | 3.973 | 3.932 | 3.993 | | extracted core | met, with DRC clean and LVS matched |

The flow figures are from the CI run, before the hold buffers changed; the flow run of the commit without dlygate cells reads setup 298.4 / 299.3 ns and hold 0.840 / 0.129 ns at slow / fast, with no routing or antenna violation.

Outside CI, `make crossings` ran every block's shortest bench and the ac and trim benches at the four crossings (doc/crossings.md, commit 9fb57e4), and every row was met there. The thinnest margins were the OTA gain of 324.6 at ff, 1.7 V, 70 C, the mirror pole of 3.67 MHz at ss, 1.7 V, 0 C with the passives low, and a drift of +1.49% at ff, 1.9 V, 70 C with the passives high. `make mc` results are in doc/mismatch.md, as far as they have run, and `make error-split` in doc/error_split.md. The open items, with their reasons, are in signoff/pending. The drawn core is 284.7 um by 151.7 um (doc/figures/rq_core_layout.png, from `make figures`).

CI takes about 84 min on this 8-core machine, against the 30 min that the ramquad specification's Check aims at. The trim searches, the transients of the whole filter on the drawn core and the sequencer's cells at transistor level take most of it.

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

Tests (the scripts' pytest tests, the kit bin check, the core's width, then `signoff run` on each configuration in signoff/):

    make test

Sweeps outside CI, whose results are committed in doc/mismatch.md, doc/crossings.md and doc/error_split.md. Each case keeps its record in build/sweeps, so a stopped sweep resumes where it stopped; `make sweeps-clean` empties the records after a design change. `make mc` takes about 8 h on this machine, most of it in the dac cases.

    make mc
    make crossings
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
- scripts/: the command benches (trim search, wake, echo, thd, supply, model, logic), the kit bin check, the gate netlist and the datasheet's plots, with tests in tests/.
- tests/logic/: the sequencer's Verilator bench and Icarus reset test.
- layout/: one Magic script for each drawn cell, rq_ota and rq_core.
- sweeps/: the crossing and error-split corners and the text of the sweep results.
- tests/faults/: planted faults, each a patch that signoff applies to a copy.
- doc/design_review.rst: the design review tables. doc/failures.md: design failures with cause and fix. doc/mismatch.md, doc/crossings.md and doc/error_split.md: sweep results. doc/model.md and doc/logic.md: the model and the logic bench. doc/datasheet.md: the datasheet. doc/figures/: pictures, made by `make figures` and `make plots`.
- signoff/pending: what is not yet met or built, with the best figure.
