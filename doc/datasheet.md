# ramquad datasheet

ramquad is a 40 kHz, Q = 4 bandpass filter for the receive channel of a duty-cycled ultrasonic ranging sensor on SKY130 (sky130A, 1.7 to 1.9 V, 0 to 70 C). It is powered down between pings. On en it starts its bias, holds its capacitors at mid-supply, releases them and raises READY within 90 us, and it then passes the echo with unity gain at f0 to a 2 pF ADC sampling load.

The filter is Malvar's three-OTA two-integrator loop wired as Bandpass II. Each OTA is built from one weak-inversion multi-tanh doublet unit, so gm follows the tail current. f0 is set by I1 = I2 through a 5-bit linear trim of a PTAT-fed mirror bank, and the bandwidth by I3, a fixed share of the trimmed current, so Q holds by geometry. The biquad core (nine OTA units, C1 and C2 of MIM, the precharge gates) is drawn; the bias bank and the buffer are schematics. A SystemVerilog sequencer on a 1 MHz clock runs the wake-up.

```
 vin --[OTA3 gm3]--+-- bp --+--[rq_buf x1]-- out --|| 2 pF ADC sample load
        (-) <------+        |
 vcm --[OTA1 gm1]--+     [OTA2 gm2]-- lp
 lp ---(-)         |  vcm --(-)       |
                  C1                 C2          both nodes precharged to vcm while pre_n = 0
 iref (PTAT 1 uA) --> rq_bias --> ib1 = ib2 (5-bit trim), ib3 = ib1 / 4, ibuf
 en, clk, rst_n --> rq_seq --> bias_en, pre_n, ready  (bias_en also leaves as ref_en)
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
| trim4 to trim0 | in | f0 trim code, static, trim4 the MSB; mid code 16 |
| out | out | filter output, drives the 2 pF ADC sampling load |
| ready | out | output settled |

## Wake-up sequence

Clock edges count from the first rising edge of clk that samples en high. The times are from the wake bench at the code that each corner's trim search picks (transistors with the sequencer in d_cosim, drawn core extracted; run: CI_RUN).

| event | edge | time after en (us) | note |
|---|---|---|---|
| bias_en and ref_en rise | 2 | 2 | after the two-flop synchroniser on en |
| bias within 2% | | WAKE_BIAS | bias bench, schematic |
| pre_n rises, capacitors released | 34 (N_PRE = 32 later) | 34 | |
| output within 3 mV of its final value | | WAKE_SETTLE | wake bench |
| READY rises | 88 (N_SETTLE = 54 later) | 88.01 | at every corner |
| en or rst_n falls | | 0 | every output low at once, every flop cleared |

READY never rises before the output is within 3 mV. The margin is WAKE_MARGIN us at the searched code and WAKE_LOW_MARGIN us three codes under it (wake_order rows). In power-down the sequencer's clock stops at the first gate of its clock gate (a latch reset by en and rst_n, and an AND), so no cell behind it switches.

## Electrical characteristics

Each figure names where it comes from: the extracted core (with the bias bank and the buffer as schematics), the schematic, or the model. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, passives high) and ff_hot (ff, 1.9 V, 70 C, passives low). Min and max run over the three corners, the four crossings (doc/crossings.md) and the mismatch runs (30 samples in CI, 300 in doc/mismatch.md) where the row says so.

ELECTRICAL_TABLE

## Error of f0 and Q by cause

Untrimmed f0 and Q at mid code, from the ac bench on the extracted core. The gm spread is the locked extremes' process, supply and temperature with typical passives; the capacitor spread is typical transistors with the kit's passive corners (the kit moves res and cap together, and no resistor sets a current that f0 or Q follows). Runs: `make error-split` on commit 94362a6 (doc/error_split.md) and `make mc`'s ac cases, 300 samples a corner on commit d40d2b7 (doc/mismatch.md).

| cause | cases | f0 (kHz) | f0 error (%) | Q |
|---|---|---|---|---|
| none | tt | 39.85 | -0.39 | 3.984 |
| gm spread | ss, 1.7 V, 0 C and ff, 1.9 V, 70 C, typical passives | 39.19 to 40.51 | -2.02 to +1.27 | 3.961 to 3.978 |
| capacitor spread | tt with passives high and low | 35.75 to 44.67 | -10.63 to +11.68 | 3.962 to 4.011 |
| mismatch, one sigma | 300 samples at tt, ss_cold, ff_hot | 0.48 to 0.53 | 1.16 to 1.36 | 3.37 to 3.93% |
| all together | ss_cold and ff_hot | 35.17 to 45.42 | -12.1 to +13.5 | 3.942 to 4.006 |

The capacitors set most of the untrimmed f0 error, which the trim takes out at 27 C and 1.8 V. The gm spread is small because the PTAT current keeps gm/C's temperature term out, and what is left of it is the drift that the trim cannot take out (at most 2.02% here). Q follows the gm ratio of identical units, so process, temperature and capacitors move it by under 1%, and mismatch sets its spread.

## Figures from the model

The real-number model (model/) takes its parameters from block benches at each corner (the OTA unit, the core's admittances, the bias bank's currents and start-up) and is held against the transistors' ac response at the same corner and code (bench model, rows model_f0 and model_q). The records below run on the model, because they are too long for transistors.

Runs: `make model-ping` on commit 365bef4, `make model-thd` on e364de1 and `make model-trim` on 42dc217, each at tt (doc/model.md); the model's f0 and Q at each corner from the CI run.

| record | figure | source |
|---|---|---|
| trim curve, 32 codes at tt | f0 29.07 to 49.90 kHz; model against transistors within 0.062% in f0 and 1.62% in Q at every code | model, against the transistors' ac at each code |
| ping at tt, 24 cycles of 50 mVpp at 40 kHz | READY 88.5 us after en; gain 0.15 dB over the last 12 cycles; output back at vcm after power-down | model |
| THD against input level at tt | -60.5 dBc at 50 mVpp; -40 dBc near 263 mVpp | model, each OTA a tanh, pessimistic against the doublet |

MODEL_ROWS

## Logic and flow

The sequencer (rtl/rq_seq.sv) is synthesised and routed by the stock OpenROAD flow on sky130hd (`bash flow/run.sh`), and checked in Verilator and Icarus around the model (doc/logic.md). Figures from the CI run.

LOGIC_ROWS

## Plots

- doc/figures/ac_response.png: gain against frequency at the three corners, with the spread of the CI run's mismatch samples.
- doc/figures/trim_curve.png: f0 against trim code, model and transistors.
- doc/figures/wake.png: en, pre_n, READY and out at tt.
- doc/figures/echo.png: the 40 kHz echo burst in and out at tt.
- doc/figures/rq_core_layout.png: the drawn core.

Each plot names its run in its caption. `make plots` and `make figures` make them.

## Not met or not run

NOT_MET
