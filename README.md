# ramquad

ramquad is a 40 kHz, Q = 4 gm-C bandpass biquad on SKY130 for the receive channel of a duty-cycled ultrasonic ranging sensor. The front end is powered down between pings, so the filter wakes, settles and passes the echo within a small part of the ping period.

The filter is Malvar's three-OTA two-integrator loop wired as Bandpass II, with unity gain at resonance. f0 is set by I1 = I2 through a 5-bit linear trim, and the bandwidth by I3, which is taken from the trimmed current. Every OTA is built from one multi-tanh doublet unit (two cross-coupled nfet_01v8_lvt pairs of 4:1 width in weak inversion), so gm follows its tail current and Q = I1 / I3 holds by geometry. A SystemVerilog sequencer, run in ngspice through d_cosim and Verilator, starts the bias, holds the capacitors at mid-supply, releases them and raises READY.

```
 vin --[OTA3 gm3]--+-- bp --+--[rq_buf x1]-- out --|| 2 pF ADC sample load
        (-) <------+        |
 vcm --[OTA1 gm1]--+     [OTA2 gm2]-- lp
 lp ---(-)         |  vcm --(-)       |
                  C1                 C2          both nodes precharged to vcm while pre_n = 0
 iref (PTAT 1 uA) --> rq_bias --> ib1 = ib2 (5-bit trim), ib3 = ib1 / 4, ibuf
 en, clk, rst_n --> rq_seq (d_cosim) --> bias_en, pre_n, ready  (bias_en also leaves as ref_en)
```

## RESULTS

RESULTS_TABLE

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
| settling | N_SETTLE | ready rises |

en or rst_n low clears every flop asynchronously and zeroes every output at once. The flops' clock is gated by en and rst_n, so the logic is idle in power-down.

## Setting up

The machine needs ngspice 45 with d_cosim, Verilator, Python 3 and the sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in signoff/pending.

Main job, the echo bench at tt (wake, trim search, a 40 kHz 50 mVpp burst; prints the wake time and the gain):

    make echo

Tests (the scripts' pytest tests, then `signoff run` on each configuration in signoff/):

    make test

`bash .ci/run` installs what the tests use and runs `make` and `make test` as CI does.

## Layout of the project

- cells/: one block a file, hand-written SPICE.
- rtl/: the sequencer and its d_cosim wrapper.
- benches/: ngspice decks, one for each bench of signoff/ramquad.toml.
- scripts/: the trim search, the echo bench and the post steps of the wake and thd benches, with tests in tests/.
- doc/design_review.rst: the design review table. doc/failures.md: design failures with cause and fix.
- signoff/pending: what is not yet met or built, with the best figure.
