# ramquad datasheet

ramquad is a 40 kHz, Q = 4 bandpass filter for the receive channel of a duty-cycled ultrasonic ranging sensor on SKY130 (sky130A, 1.7 to 1.9 V, 0 to 70 C). It is powered down between pings. On en it starts its bias, holds its capacitors at mid-supply, releases them and raises READY within 90 us, and it then passes the echo with unity gain at f0 to a 2 pF ADC sampling load.

The filter is Malvar's three-OTA two-integrator loop wired as Bandpass II. Each OTA is built from one weak-inversion multi-tanh doublet unit, so gm follows the tail current. f0 is set by I1 = I2 through a 5-bit linear trim of a PTAT-fed mirror bank, and the bandwidth by I3, a fixed share of the trimmed current, so Q holds by geometry. The biquad core (ten OTA units, C1 and C2 of MIM, the precharge gates) is drawn; the bias bank and the buffer are schematics. A SystemVerilog sequencer on a 1 MHz clock runs the wake-up. A mode pin, fsel, selects a second centre frequency of 58 kHz (a common park-assist transducer's) with the same Q and trim code, by scaling the bias currents.

```
 vin --[OTA3 gm3]--+-- bp --+--[rq_buf x1]-- out --|| 2 pF ADC sample load
        (-) <------+        |
 vcm --[OTA1 gm1]--+     [OTA2 gm2]-- lp
 lp ---(-)         |  vcm --(-)       |
                  C1                 C2          both nodes precharged to vcm while pre_n = 0
 iref (PTAT 1 uA) --> rq_bias --> ib1 = ib2 (5-bit trim, x1.46 with mode), ib3 = ib1 / 4, ibuf
 en, clk, rst_n, fsel --> rq_seq --> bias_en, pre_n, ready, mode  (bias_en also leaves as ref_en)
```

## Pins

| pin | direction | function |
|---|---|---|
| vdda, vssa | supply | 1.7 to 1.9 V |
| vin | in | signal in, biased at vcm |
| vcm | in | mid-supply reference from the chip |
| iref | in | PTAT reference current, 1 uA at 27 C |
| ref_en | out | request for the chip's reference (the sequencer's bias_en) |
| en | in | wake request, CMOS level; low is power-down |
| rst_n | in | reset, active low; low is also power-down |
| clk | in | 1 MHz clock |
| fsel | in | centre frequency, CMOS level: low 40 kHz, high 58 kHz with the same trim code; set at or before en |
| trim4 to trim0 | in | f0 trim code, static, trim4 the MSB; mid code 16 |
| out | out | filter output, drives the 2 pF ADC sampling load |
| ready | out | output settled |

## Wake-up sequence

Clock edges count from the first rising edge of clk that samples en high. The times are from the wake bench at the code that each corner's trim search picks (transistors with the sequencer in d_cosim, drawn core and buffer extracted; run: the clean-clone CI run of commit d20a6d3).

| event | edge | time after en (us) | note |
|---|---|---|---|
| bias_en and ref_en rise | 2 | 3 | after the two-flop synchroniser on en |
| every load's gate line within 2% of its current | | 24.46 / 27.11 / 21.46 (tt / ss_cold / ff_hot) | bias bench, schematic bias with the extracted units as loads; ib3's two units are the slowest |
| output within 3 mV of its final value, for good | | 24.74 / 23.76 / 39.72 | wake bench; at tt and ss_cold while the capacitors are still held, at ff_hot after the release, whose step from the units' offset rings down with 2Q/w0 |
| pre_n rises, capacitors released | 34 (N_PRE = 32 later) | 35 | the units' offset puts a step of a few millivolts on bp |
| READY rises | 88 (N_SETTLE = 54 later) | 89.01 | at every corner; en rose while clk was high, so edge 0 came 1 us after en |
| en or rst_n falls | | 0 | every output low at once, every flop cleared |
| fsel changes while awake (times from here on after its edge) | 2 after the change | 0 | mode switches, pre_n and READY fall; bias_en stays high; the bank settles in 4.2 to 4.6 us inside the precharge (bias bench) |
| pre_n rises after a mode change | 34 after the change | 33.3 | |
| READY rises after a mode change | 88 after the change | 87.31 | the output within 3 mV by 38.02 us at worst (ff_hot), READY 49.29 us or more after it (wake bench in the second mode, its run of two flips) |

Power-up: en or rst_n must be low while the supply ramps. Each of the two clears every flop of the sequencer; with both high from power-up and no reset, its count starts from whatever the flops hold. The reset test shows all four outputs known from power-up with rst_n low (en low or high), with en low and no reset, and with fsel high and no reset, and READY at its edge afterwards (Icarus, cases reset_wake, power_up_en_high_in_reset, power_up_en_low_without_reset and power_up_fsel_high).

On a wake with fsel high, mode rises one edge before bias_en, so the bias bank starts in its mode; fsel changing in power-down moves no output. fsel rising one edge after en raises mode with bias_en, and the bank then starts in the second mode from its first current.

READY never rises before the output is within 3 mV. The margin is 64.27 / 65.25 / 49.29 us at the searched code and 63.57 / 64.90 / 49.09 us three codes under it (wake_order rows). Over 30 mismatch samples at tt, each at its own searched code, the output settled at 16.16 to 64.99 us and READY came 24.01 us or more after it (`make mc` on commit e2319de; one sample, 10028, gave no figure because its output still rang by 53 uV at the window's end, and read by hand settles at 64.99 us too). On the unit as built (commit c0d11f8), 30 samples at each searched code settled at 18.42 to 50.49 us at ss_cold and 10.9 to 65.72 us at ff_hot, with READY after them by 38.51 and 23.29 us or more. In power-down the sequencer's clock stops at the first gate of its clock gate (a latch reset by en and rst_n, and an AND), so no cell behind it switches.

## Electrical characteristics

Each figure names where it comes from: the extracted core and buffer (with the bias bank as a schematic; the bank is drawn and signed off alone, see Plots), the schematic, or the model. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, passives high) and ff_hot (ff, 1.9 V, 70 C, passives low). Min and max run over the three corners, the four crossings (doc/crossings.md) and the mismatch runs (30 samples in CI, 300 in doc/mismatch.md) where the row says so.

Runs: CI is the clean-clone CI run of commit d20a6d3 (`signoff run`, three corners, 30 samples at seed 1 where a row says so), whose benches hold the drawn buffer extracted; the crossings and mc runs hold the buffer's schematic; crossings are `make crossings` on commit 63d74a5 (doc/crossings.md: every block's bench at four crossings, and ac at all 16 combinations of process, supply, temperature and passives); mc is `make mc` (doc/mismatch.md, 300 samples of ac and dac, 30 of trim and wake, seed 1; each case names its commit, and the ota and wake cases ran on the earlier unit). Typical is tt in CI.

| parameter | conditions | min | typ | max | limit | unit | source | runs |
|---|---|---|---|---|---|---|---|---|
| f0, untrimmed | mid code 16 | 33.03 | 39.10 | 45.82 | | kHz | extracted core | CI, crossings, mc |
| f0 error after trim | code searched at 27 C, 1.8 V, then held | | 0.60 | 2.46 | at most 4 | % | extracted core | CI 0.60 / 0.92 / 2.20; crossings 0.34 to 1.37; mc trim at ss_cold and ff_hot |
| f0 drift from 27 C, 1.8 V at the searched code | | -1.87 | 0 | +1.97 | -2 to 2 | % | extracted core | CI -1.585 / +1.589; crossings -1.56 to +1.59; mc -1.87 to +1.97 |
| trim code picked | | 10 | 17 | 27 | 2 to 29 | | extracted core | CI 17 / 25 / 11; mc 23 to 27 at ss_cold, 10 to 12 at ff_hot |
| trim range, code 0 / code 31 against code 16 | | -27.58 | | +25.85 | at least 25 each | % | schematic bias | CI, three corners |
| trim step, largest, of the mid-code current | | | 1.724 | 1.944 | at most 2 | % | schematic bias | CI, 30 samples at tt (1.822); mc 300 samples at each corner, 1.927 / 1.944 / 1.904 |
| trim step, largest, of its own code's current | | | 2.380 | 2.424 | | % | schematic bias | mc 300 samples at each corner; largest at code 0 |
| Q, untrimmed | mid code | 3.533 | 4.051 | 4.529 | 3.4 to 4.6 | | extracted core | CI 4.051 / 4.009 / 4.089; crossings 3.985 to 4.112; mc 300 samples at the three corners and two crossings |
| Q, mean minus and plus three sigma | 300 samples | 3.537 | | 4.612 | 3.4 to 4.6 | | extracted core | mc; 3.537 to 4.485 at the three corners; 4.612 at ff, 1.9 V, 0 C, passives low, over the row (signoff/pending) |
| Q's mismatch sigma | 300 samples | 3.09 | 3.64 | 4.14 | | % | extracted core | mc: 3.64 / 3.85 / 3.31 at the corners, 3.09 and 4.14 at the two crossings |
| gain at f0 | mid code | 0.22 | 0.40 | 0.59 | | dB | extracted core | CI, mc |
| echo gain at 40 kHz after wake and trim | 50 mVpp burst | 0.319 | 0.400 | 0.400 | -1 to 1 | dB | extracted core, d_cosim sequencer | CI |
| en to READY | input at mid-supply | 89.01 | 89.01 | 89.01 | at most 120 (stretch 90) | us | extracted core, d_cosim sequencer | CI |
| en to output within 3 mV | at the searched code and three under it | 10.9 | 24.74 | 65.72 | at most 120 (stretch 90) | us | extracted core, d_cosim sequencer | CI 24.74 / 23.76 / 39.72; mc 30 samples at ss_cold and ff_hot |
| READY minus output settled | searched code and three under it | 23.29 | 64.27 | | at least 0 | us | extracted core, d_cosim sequencer | CI 64.27 / 65.25 / 49.29; mc 30 samples at ss_cold and ff_hot, 38.51 and 23.29 at worst |
| bias start-up, en to each load's gate line within 2% of its current | | 21.46 | 24.46 | 28.34 | at most 30 | us | schematic bias, extracted units as loads | CI, crossings |
| power-down current, worst of en low, rst_n low and 20 to 40 us after a ping | | 8.42 | 10.28 | 17.08 | at most 100 at ff_hot | nA | extracted core, routed sequencer's cells | CI |
| of it before a wake (en low or rst_n low) | | 2.14 | 2.62 | 6.62 | | nA | extracted core, routed sequencer's cells | CI |
| of it the sequencer's cells | | 0.81 | 1.04 | 4.39 | 40 budgeted | nA | routed sequencer's cells | CI |
| charge from en's fall after a ping to the window 20 us later | | 3.69 | 3.94 | 4.67 | | pC | extracted core, routed sequencer's cells | CI |
| active current | after READY | 16.49 | 18.11 | 20.76 | at most 45 at tt | uA | extracted core, routed sequencer's cells | CI |
| THD at f0 | 50 mVpp in, from 11 periods after the sine's start | -59.01 | -58.39 | -57.80 | at most -40 | dBc | extracted core | CI |
| output noise, 10 to 100 kHz | from .noise | 86.8 | 96.5 | 109.3 | at most 200 | uVrms | extracted core | CI |
| buffer phase margin | unity gain, 2 pF | 84.2 | 92.0 | 104.5 | at least 50 | deg | extracted buffer (CI), schematic (crossings) | CI 92.0 / 95.8 / 87.4, also in signoff/rq_buf.toml; crossings 84.2 to 104.5 |
| buffer unity-gain bandwidth | 2 pF | 1.48 | 1.65 | 1.85 | | MHz | schematic | CI, crossings |
| OTA unit gm | one unit at 62.5 nA at 27 C (PTAT), an OTA1 or OTA2 unit's share of I1 at mid code | 1.055 | 1.073 | 1.090 | | uS | extracted unit | CI, crossings; sigma 3.4% over 300 schematic samples (doc/doublet.md) |
| OTA unit gain | | 904 | 1173 | 1273 | at least 300 | | extracted unit | CI, crossings |
| OTA mirror pole | | 3.80 | 3.96 | 4.07 | at least 3.6 | MHz | extracted unit | CI, crossings |
| OTA unit offset | | -2.70 | -1.77 | -1.37 | | mV | extracted unit | CI, crossings; sigma 4.3 mV over 300 schematic samples (doc/doublet.md) |
| Q's nominal value against tt's | 16 combinations of process, supply, temperature and passives | -1.63 | | +1.51 | | % | extracted core | crossings |

The noise figure is from .noise on the filter awake at its operating point. ngspice has no periodic noise analysis and its devices are silent in transient, so the precharge switches' and the sequencer's share is not in it.

### Second centre frequency (fsel = 1)

fsel high opens std-Vt switches inside 5 of the 16 source units of the bias bank's sum diode, so ib1, ib2 and ib3 rise together by 1.4644 and f0 by 1.4499 at tt; ibuf keeps its own branch. One always-on unit is drawn at 0.875 and one switched unit at 1.12 of the unit width, which centres the ratio on the simulated f0 (16 / 11 alone read 0.7% low, review finding e2). The same trim code serves both modes, and I3 stays a fixed share of I1, so Q holds by geometry. In power-down mode is low and the switches closed, so the power-down current is as in the first mode.

Runs: CI is the clean-clone CI run of commit d20a6d3 (drawn buffer extracted), each row read with `at = {fsel = [1]}`; mc is `make mc`'s second-mode cases on commit 1901dd2 (doc/mismatch.md, seed 1); bias is the bias and dac benches on the branch that landed as commit 8901386 (schematic bias, extracted units as loads).

| parameter | conditions | min | typ | max | limit | unit | source | runs |
|---|---|---|---|---|---|---|---|---|
| f0, untrimmed | mid code 16 | 49.90 | 56.70 | 64.77 | | kHz | extracted core | CI |
| f0 over the first mode's f0 | mid code, same corner | 1.4484 | 1.4499 | 1.4506 | | | extracted core | CI ac in both modes |
| bias current over the first mode's | mid code | 1.4613 | 1.4644 | 1.4681 | | | schematic bias | bias, three corners and 30 samples at tt (sigma 0.11%) |
| f0 error against 58 kHz | code searched at 40 kHz, 27 C, 1.8 V, then held | | 0.62 | 2.26 | at most 4 | % | extracted core | CI 0.62 / 1.07 / 2.26 |
| Q, untrimmed | mid code | 4.019 | 4.070 | 4.115 | 3.4 to 4.6 | | extracted core | CI 4.070 / 4.019 / 4.115 |
| Q, mean minus and plus three sigma | 300 samples | 3.564 | | 4.509 | 3.4 to 4.6 | | extracted core | mc: 3.631 to 4.499 / 3.564 to 4.465 / 3.710 to 4.509 at tt / ss_cold / ff_hot |
| Q's mismatch sigma | 300 samples | 3.24 | 3.57 | 3.74 | | % | extracted core | mc: 3.57 / 3.74 / 3.24 |
| f0 error against 58 kHz over mismatch | each sample searched at 40 kHz, 27 C, 1.8 V | 0.70 | | 2.81 | at most 4 | % | extracted core | mc, 30 samples: 1.13 to 2.60 at ss_cold (codes 23 to 27), 0.70 to 2.81 at ff_hot (codes 9 to 12) |
| gain at f0 | mid code | 0.38 | 0.47 | 0.56 | -1 to 1 | dB | extracted core | CI |
| en to READY | input at mid-supply | 89.01 | 89.01 | 89.01 | at most 120 | us | extracted core, d_cosim sequencer | CI |
| en to output within 3 mV | searched code | 22.76 | 22.94 | 38.42 | at most 120 | us | extracted core, d_cosim sequencer | CI |
| READY minus output settled | searched code | 50.59 | 66.07 | | at least 0 | us | extracted core, d_cosim sequencer | CI |
| mode flipped while awake, edge to output within 3 mV | to the first mode and back | 0 | 0 | 38.02 | at most 120 | us | extracted core, d_cosim sequencer | CI, its own run after the wake |
| READY after a mode flip minus output settled | to the first mode and back | 49.29 | 87.31 | | at least 0 | us | extracted core, d_cosim sequencer | CI |
| bias settling after a mode flip, each load's gate line within 2% | either direction | 4.25 | 4.32 | 4.64 | | us | schematic bias, extracted units as loads | bias |
| bias start-up, en to each load's gate line within 2% | | 19.93 | 23.79 | 27.38 | at most 30 | us | schematic bias, extracted units as loads | bias |
| active current | after READY | | 18.92 | | at most 45 at tt | uA | extracted core, routed sequencer's cells | CI, tt |
| power-down current | worst of en low, rst_n low and after a ping | | 10.31 | | at most 100 | nA | extracted core, routed sequencer's cells | CI, tt |
| THD at f0 | 50 mVpp in | -58.92 | -58.28 | -57.44 | at most -40 | dBc | extracted core | CI |
| output noise, 14.5 to 145 kHz | from .noise | 86.0 | 95.6 | 108.4 | at most 200 | uVrms | extracted core | CI |
| model f0 against the transistors | parameters at the mode's currents | 0.088 | 0.091 | 0.111 | at most 2 | % | model, extracted core and buffer | CI |

The pfet mirror's pole rises less than the current, so Q is 0.27 to 0.65% above the first mode's at each corner (review finding e1). The envelope time constant 2Q/w0 falls from about 32 to 22 us, and the wake settles as soon as or sooner than in the first mode.

## Error of f0 and Q by cause

Untrimmed f0 and Q at mid code, from the ac bench on the extracted core, with the OTA unit as it was before its 1 um gm fingers (review finding V11); `make crossings` (doc/crossings.md) has the ac bench on the unit as built at every combination of process, supply, temperature and passives. The gm spread is the locked extremes' process, supply and temperature with typical passives; the capacitor spread is typical transistors with the kit's passive corners (the kit moves res and cap together, and no resistor sets a current that f0 or Q follows). Runs: `make error-split` on commit 94362a6 (doc/error_split.md) and `make mc`'s ac cases, 300 samples a corner on commit d40d2b7 (doc/mismatch.md).

| cause | cases | f0 (kHz) | f0 error (%) | Q |
|---|---|---|---|---|
| none | tt | 39.85 | -0.39 | 3.984 |
| gm spread | ss, 1.7 V, 0 C and ff, 1.9 V, 70 C, typical passives | 39.19 to 40.51 | -2.02 to +1.27 | 3.961 to 3.978 |
| capacitor spread | tt with passives high and low | 35.75 to 44.67 | -10.63 to +11.68 | 3.962 to 4.011 |
| mismatch, one sigma | 300 samples at tt, ss_cold, ff_hot | 0.48 to 0.53 | 1.16 to 1.36 | 3.37 to 3.93% |
| all together | ss_cold and ff_hot | 35.17 to 45.42 | -12.1 to +13.5 | 3.942 to 4.006 |

The capacitors set most of the untrimmed f0 error, which the trim takes out at 27 C and 1.8 V. The gm spread is small because the PTAT current keeps gm/C's temperature term out, and what is left of it is the drift that the trim cannot take out (at most 2.02% here). Q follows the gm ratio of identical units, so process, temperature and capacitors move it by under 1%, and mismatch sets its spread.

## Figures from the model

The real-number model (model/) takes its parameters from block benches at each corner and mode: the OTA units' measured large-signal curves and charges, the core's admittances and offset currents, the precharge's held values and release step, the buffer's harmonics, start and offset, and the bias bank's currents and start-up (doc/model.md). It is held against the transistors' ac response at the same corner and code (bench model, rows model_f0 and model_q). The records below run on the model, because they are too long for transistors.

Runs: `make model-compare` (model bench on commit 07aee7e, thd and wake benches on e70ff0d and 07aee7e) and `make model-thd` on 07aee7e at tt; `make model-ping` on commit 365bef4 and `make model-trim` on 42dc217, both at tt with the OTA unit before its 1 um gm fingers and the model before its measured curves and settling (doc/model.md).

| corner | mode | model THD at 50 mVpp (dBc) | transistors (dBc) | model settle (us) | transistors (us) |
|---|---|---|---|---|---|
| tt | 40 kHz | -58.88 | -58.41 | 11.89 | 24.74 |
| ss_cold | 40 kHz | -58.34 | -57.80 | 12.52 | 23.90 |
| ff_hot | 40 kHz | -59.46 | -59.01 | 38.87 | 39.72 |
| tt | 58 kHz | -58.85 | -58.28 | 11.90 | 22.94 |
| ss_cold | 58 kHz | -58.13 | -57.44 | 12.54 | 22.75 |
| ff_hot | 58 kHz | -59.43 | -58.92 | 37.61 | 38.42 |

The model's THD is 0.45 to 0.69 dB lower than the transistors' (slightly optimistic). Its settle time is within 2.1% at ff_hot, where the ring after the precharge release sets it, and 45 to 52% short at tt and ss_cold, where the transistors' OTAs pull bp and vcm while the precharge still holds them and the model does not (signoff/pending, model_settle).

| record | figure | source |
|---|---|---|
| THD against input level at tt | -58.9 dBc at 50 mVpp; -40 dBc near 311 mVpp (transistors: -40.06 dBc at 300 mVpp, from a hand run of the thd bench's deck at tt on commit e16078d, not a make target) | model, measured unit curves and charges, buffer harmonics |
| trim curve, 32 codes at tt | f0 29.07 to 49.90 kHz; model against transistors within 0.062% in f0 and 1.62% in Q at every code | model, against the transistors' ac at each code |
| ping at tt, 24 cycles of 50 mVpp at 40 kHz | READY 88.5 us after en; gain 0.15 dB over the last 12 cycles | model before its settling and buffer |

| corner | mode | model f0 (kHz) | transistors f0 (kHz) | f0 error (%) | model Q | transistors Q | Q error (%) |
|---|---|---|---|---|---|---|---|
| tt | 40 kHz | 39.139 | 39.106 | 0.085 | 4.046 | 4.051 | 0.105 |
| ss_cold | 40 kHz | 34.477 | 34.450 | 0.080 | 4.005 | 4.008 | 0.076 |
| ff_hot | 40 kHz | 44.697 | 44.650 | 0.104 | 4.084 | 4.088 | 0.106 |
| tt | 58 kHz | 56.752 | 56.700 | 0.092 | 4.067 | 4.070 | 0.072 |
| ss_cold | 58 kHz | 49.941 | 49.898 | 0.086 | 4.018 | 4.019 | 0.030 |
| ff_hot | 58 kHz | 64.844 | 64.771 | 0.112 | 4.111 | 4.115 | 0.096 |

Limits: f0 within 2% (model_f0, model_f0_58k) and the model's Q within 3.4 to 4.6 (model_q). The logic bench runs the model at tt and with the settling of the slowest wake sample of make mc at tt (sample 10017, 64.99 us on the transistors), and fails READY raised at the precharge release (planted fault seq_settle_zero).

## Logic and flow

The sequencer (rtl/rq_seq.sv) is synthesised and routed by the stock OpenROAD flow on sky130hd (`bash flow/run.sh`), and checked in Verilator and Icarus around the model (doc/logic.md). Figures from the CI run of commit d20a6d3.

| figure | value | limit | run |
|---|---|---|---|
| logic bench failed cases (12 cases: the five of fsel and mode, READY against the model's settling) | 0 | 0 | CI |
| reset test, unknown outputs from power-up, four cases (Icarus) | 0 of 2400 points | 0 | CI |
| planted faults caught (DAC MSB unit, ib3 source width, synchroniser clear, settle count zero) | 4 of 4 | all | CI |
| routing and antenna violations | 0 and 0 | 0 | CI |
| setup slack, slow / fast, 5% derate | 298.4 / 299.3 ns | at least 0 | CI |
| hold slack, slow / fast, 5% derate | 0.790 / 0.090 ns | at least 0 | CI |

The flow maps the clock gate to or2b_1, dlrtn_1 and and2_1, builds the clock tree behind the gate only, and keeps dlygate4sd cells out of hold repair. The layout faults of rq_core, rq_buf and rq_bias (each in its own configuration) were caught by their lvs items in the same CI run.

## Plots

- doc/figures/ac_response.png: gain against frequency at the three corners, with the spread of the CI run's mismatch samples.
- doc/figures/modes.png: gain against frequency in both modes at the three corners, mid code.
- doc/figures/trim_curve.png: f0 against trim code, model and transistors.
- doc/figures/wake.png: en, pre_n, READY and out at tt.
- doc/figures/echo.png: the 40 kHz echo burst in and out at tt.
- doc/figures/rq_core_layout.png: the drawn core, 284.7 um by 151.7 um, 43,189 um2 against the 45,000 um2 goal of signoff/rq_core.toml.
- doc/figures/rq_buf_layout.png: the drawn buffer, 70.00 um by 47.99 um, 3,361.5 um2 against the 4,000 um2 goal of signoff/rq_buf.toml; the input quad in common centroid with dummies, the pfet row with the bias diode at its centre, the cascodes in wells of their own, the 35 um Miller MIM and the zero resistor beside the second stage.
- doc/figures/rq_bias_layout.png: the drawn bias bank, 632.71 um by 174.20 um, 110,220 um2 against the 115,000 um2 goal of signoff/rq_bias.toml (design review e3); the reference and every DAC bit in one common-centroid array of sink units with a ring of dummies, the source units in a second array, the resistors as serpentines.

Each plot names its run in its caption. `make plots` and `make figures` make them.

## Deviations from the specification

| item | the specification | as built | evidence |
|---|---|---|---|
| OTA unit's input devices | two cross-coupled nfet_01v8_lvt pairs of 4:1 width, one tail each, no device stacked under the mid-supply common mode | each input a std-Vt nfet_01v8 gm device (1 um fingers, L = 0.5 um) under an nfet_01v8_lvt cascode on the same gate; each tail a self-cascode of two l = 20 um std-Vt devices; the same pfet_01v8 mirror load | `make doublet` (doc/doublet.md, commit 63d74a5, schematic of every cell): the specified doublet at L = 4 um reads gain 118 and mirror pole 1.71 MHz at tt, against the project's rows of at least 300 and 3.6 MHz, where the built unit reads 1185 and 4.25 MHz. Q is 3.969 against 4.099 at tt and 3.903 against 4.046 at ss_cold; gm sigma 3.1% against 3.4% and offset sigma 4.0 against 4.3 mV over 300 samples at tt; input gate area 120 against 55 um2. The lvt device's Early voltage is 2.4 V at L = 0.5 um, 3.3 V at 2 um and 6.0 V at 4 um (62.5 nA, tt, Vds = 0.5 V), so an unstacked lvt pair cannot reach the gain that keeps Q's systematic spread within 2% |

Every device in cells/ is one of the specification's three (nfet_01v8, nfet_01v8_lvt, pfet_01v8), as tests/test_bias.py checks, and every vdda-to-vssa path of rq_bias in power-down holds a std-Vt device that is off.

## Not met or not run

- Q's mismatch sigma is 3.31 to 3.85% at the three corners over 300 samples, against the 3% that the design's Q budget asks for, and 4.14% at ff, 1.9 V, 0 C with the passives low, where Q's mean plus three sigma reaches 4.612 against the row's 4.6 (largest sample 4.529; `make mc`, doc/mismatch.md).
- f0 drift over mismatch holds within 2% over 30 samples at ss_cold and ff_hot (-1.87 to +1.97%), with a thin margin; about half of it is the body effect of the OTA unit's input devices, whose sources follow the mid-supply common mode (doc/failures.md).
- `make mc`'s ota, device-group and tt wake cases ran before the OTA unit's 1 um gm fingers and have not run again.
- The noise figure leaves out the switches' and the sequencer's noise, as above.
- The whole filter's benches run the bias bank's schematic. The drawn bank meets its own row (trim step) with DRC and LVS clean, but extracted it starts in 31.71 / 34.59 / 27.52 us at tt / ss_cold / ff_hot against the bias_start row's 30 us (`signoff sim` on commit 3518fd6; doc/failures.md).
- `make crossings` and `make mc` have not run with the drawn buffer or bias bank; their records are of the schematics.
- The second mode has not run at the crossings (`make crossings`) or in `make mc`'s wake and dac cases; its rows hold at the three corners in CI, and its ac and trim mismatch cases are in doc/mismatch.md. Q's sigma in the second mode is 3.24 to 3.74% over 300 samples, over the 3% aim as in the first mode.
- CI took 69.4 min on a clean clone of commit d20a6d3 with a helper's runs beside it, and 56.6 min on commit 7a82743 with nothing beside it, over the 30-minute aim (README, CI time; signoff/pending).

signoff/pending lists the open items with their figures.
