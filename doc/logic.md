# Sequencer logic bench

rq_seq (rtl/rq_seq.sv) wakes the filter on a 1 MHz clock: a two-flop synchroniser on en, bias_en two edges after the first edge that samples en high, pre_n N_PRE = 32 edges later, READY N_SETTLE = 54 edges after that. en or rst_n low clears every flop asynchronously and zeroes every output combinationally (design-review R6).

fsel selects the second centre frequency. It passes its own two-flop synchroniser on the gated clock, cleared with the others, and mode is the synchronised fsel ANDed with en and rst_n, so the all-zero state stays the power-down state. On a wake with fsel high, mode rises at edge 1 and bias_en at edge 2, so the bias bank starts in its mode. A change of the synchronised fsel while the bias is on is a wake without the bias start: on the edge where it changes, mode switches and pre_n and READY fall; pre_n rises 32 edges later and READY 54 after that, and bias_en stays high. A change during the precharge count restarts it. The change is the two synchroniser flops' difference, so the mode costs two flops (14 in all).

| port | direction | meaning |
|---|---|---|
| clk | in | 1 MHz bench clock |
| rst_n | in | reset, low clears everything |
| en | in | wake request, low is power-down |
| bias_en | out | bias on, also the reference enable |
| pre_n | out | precharge released |
| ready | out | output settled |
| fsel | in | 0: 40 kHz, 1: 58 kHz |
| mode | out | synchronised fsel to the bias bank, low in power-down |

## Benches

`make logic` (or `python3 scripts/logic.py`) builds and runs both benches below, and is the command bench `logic` of signoff/ramquad.toml. It fails when a build or run fails, or when a line of their output is not understood, and prints `failures` (failed cases of both) and `reset_unknowns`.

- tests/logic/rq_seq_bench.sv runs in Verilator (--binary --timing, default -Os). Inputs move in the clock's low phase, so edge 0 is the first edge that samples them.
- Verilator starts every flop at zero, as in the d_cosim library. We tried a run with every flop at one (+verilator+rand+reset+1) to show the outputs' gating alone: it proves nothing, because Verilator settles run from its initial one to zero at time zero and so fires the asynchronous clear before any check.
- tests/logic/rq_seq_reset.sv runs in Icarus: every flop unknown, rst_n and en low from time zero, reset released, a wake, then power-down. Each output is sampled four times a cycle, clear of the clock edges, and each X or Z counts.
- The bench instantiates rq_seq with its own defaults and takes N_PRE and N_SETTLE for its expected edges from the instance, so a changed default moves the timing cases' expectations with it, and ready_after_settle alone judges whether READY comes late enough. The Icarus reset test reads its READY edge from the instance too.
- The output is the real-number model's bias bank, biquad and buffer (model/rq_bias.sv, model/rq_filter.sv, model/rq_buf.sv, model/rq_buf_start.sv) at the mid code, run twice side by side: with the parameters that the model bench measured at tt (tests/cases/rq_model_tt.svh, written by `make model-parameters`; the model bench at tt counts the parameters that differ from it, row model_snapshot), and with the settling of the slowest wake sample of make mc at tt (tests/cases/rq_model_slowest.svh, `make model-slowest`).
- The model settles for the transistors' reasons: the buffer's start from its power-down level, the values at which precharge holds bp and lp, the step that the release puts on them, and the offsets that set their final values (doc/model.md). With the tt parameters its output is within 3 mV before the release; with the slowest sample's (sample 10017 of make mc's wake at tt on commit e2319de, whose transistors settle 64.99 us after en) it rings past 3 mV for about 31 us after the release, so a READY raised at the release fails.

| case | what is checked |
|---|---|
| stopped_clock | en low with the clock stopped at power-up, and en falling with the clock stopped after a wake: outputs low with no clock edge |
| first_wake | bias_en at edge 2, pre_n at 34, READY at 88 |
| second_wake | en alone low for 10 cycles, then the same edges: no READY before 2 + 32 + 54 |
| reset_with_en_high | rst_n low with en high: outputs low at once and for 10 cycles, then a full wake from rst_n |
| short_en_pulse | en high for 200 ns in the low phase, 600 ns across a rising edge, 300 ns in the high phase: no output rises, and the next wake has full timing |
| en_dropped_in_precharge | en low after edge 17, halfway through the precharge count: outputs low at once, pre_n and READY never rise, and the next wake has full timing |
| ready_after_settle | at each of the nine full wakes (first, second, after reset, after the pulses, after the drop, after fsel moved in power-down, in the second mode, and with fsel rising and falling with en), and for both models (tt and the slowest sample), READY no earlier than the output's last sample outside 3 mV of its final value (150 cycles after READY) |
| fsel_changed_in_power_down | fsel moves while en is low: no output moves, and the next wake has mode at edge 1 and bias_en at 2 |
| second_mode_wake | a wake with fsel high: mode at edge 1, bias_en 2, pre_n 34, READY 88, as in the first mode |
| fsel_changed_awake | fsel flips while awake, in both directions: at every edge, mode switches and pre_n and READY fall on the edge where the synchronised fsel changes, pre_n returns 32 edges and READY 86 edges after it, and bias_en never falls |
| fsel_changed_in_precharge | fsel flips during the precharge count: the count restarts from the change |
| fsel_with_en | fsel rising with en and fsel falling with en, in the same low phase: each wake comes up in the new mode with full timing |
| reset_wake | Icarus: READY at edge 88 after reset, so the flops did leave reset |
| power_up_en_high_in_reset | Icarus: powered up with rst_n low and en high; no output unknown, READY at edge 88 after the reset's release |
| power_up_en_low_without_reset | Icarus: powered up with en low and rst_n high, no reset; no output unknown, READY at edge 88 after en rises |
| power_up_fsel_high | Icarus: powered up with fsel high and no reset; mode at edge 1, bias_en at 2, READY at 88 after en rises. Every reset case also holds mode low in reset and power-down |

fsel rising one clock edge after en is not a case: mode and bias_en then rise on the same edge, so the bank starts in the second mode from its first current. The datasheet asks for fsel to be set at or before en.

## Results

Verilator 5.046, Icarus 13.0, on the model with its tt parameters and with the slowest wake sample's settling; `python3 scripts/logic.py` on commit 07aee7e.

| figure | value | limit |
|---|---|---|
| logic.failures | 0 | at most 0 |
| logic.reset_unknowns | 0 of 2400 points of four outputs, four power-up cases | at most 0 |
| READY minus settling, worst wake, tt model | 76.70 us | at least 0 |
| READY minus settling, worst wake, slowest sample's model | 23.30 us (the transistors of that sample: 24.01 us) | at least 0 |

The planted fault tests/faults/seq_sync_clear_dropped.patch drops the synchroniser's asynchronous clear. The bench fails 8 cases on it (second_wake, reset_with_en_high, short_en_pulse, en_dropped_in_precharge and four of the fsel cases, each with bias_en at edge 0), and the reset test still passes (run on the branch that landed as commit 18bf015; CI's fault item on commit 138820b shows the bench failing).

The planted fault tests/faults/seq_settle_zero.patch sets N_SETTLE's default to zero, so READY rises on the edge that releases the precharge. The timing cases follow the default and pass; ready_after_settle fails at all nine wakes on the slowest sample's model (READY 21.3 to 30.8 us before its output is within 3 mV), while the tt model alone would pass it (22.70 us). Run on a copy of commit 07aee7e with the patch applied (`python3 scripts/logic.py`); the unpatched bench passes every case.
