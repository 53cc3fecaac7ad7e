# Real-number model

The model is SystemVerilog with `real` signals, built with Verilator and stepped at 5 ns. It holds:

- model/rq_filter.sv: the biquad as the core is wired (Bandpass II).
  - C1 dbp/dt = i3 + i1 - G1 (bp - vcm), with i3 = gm3 (vin - bp) and i1 = gm1 (vcm - lp).
  - C2 dlp/dt = i2 - G2 (lp - vcm), with i2 = gm2 (bp - vcm).
  - Each OTA is a tanh limited to its output current, every unit carries the unit's offset, and
    OTA1 and OTA2 take their excess phase as a delay.
  - Both nodes are held at vcm while pre_n = 0.
- model/rq_bias.sv: the trimmed current over the mid code's, ramping from bias_en to its final
  value at the bias bench's start time; gm follows the current as a power law.
- model/rq_ramquad.sv: rtl/rq_seq.sv itself, the bias bank and the biquad; the buffer is ideal.
- model/rq_model_bench.sv: wake, one impulse or sine burst, power-down, and a record.

## Parameters

scripts/model.py (bench `model`) measures every parameter at the corner it is given, through the
extracted core and unit, and writes them as a generated include:

| parameter | from |
|---|---|
| START_S, ib1, ib2, ib3 | benches/bias.sp at mid code |
| GM1, GM2, GM3 | the unit's gm at its share of ib1, ib2, ib3, times the unit count in cells/rq_core.spice |
| GM_EXPONENT | the unit's gm at the currents of codes 0 and 31 |
| IMAX1, IMAX2, IMAX3 | the unit's output current at +- 0.3 V in, times the unit count |
| VOS | the unit as a follower at mid-supply |
| C1, C2, G1, G2 | the analog top at mid code with bp and lp held by sources, admittances at 40 kHz |
| TAU1, TAU2 | the phase of the core's lp to bp and bp to lp transadmittances at 40 kHz |
| UNITS_ON | the always-on DAC units in cells/rq_bias.spice |

The model's f0 and Q come from its impulse response at mid code (a run with the impulse less a
run without), read as benches/ac.sp reads them: the -3 dB points, f0 their geometric mean. The
transistors' f0 and Q come from benches/ac.sp at the same corner.

## Ping record

Made by make model-ping at tt (27 C, 1.8 V) on commit 365bef4, with the model's parameters from the block benches at that corner.

en rises at 10 us, a 24-cycle 40 kHz burst of 50 mVpp starts at 150 us, and en falls 20 us after it.

| figure | value |
|---|---|
| en to READY | 88.5 us |
| burst gain over the last 12 cycles | 0.15 dB |
| READY falls after en | 0.01 us |
| largest out - vcm after power-down | 0.000 mV |

## THD record

Made by make model-thd at tt (27 C, 1.8 V) on commit e364de1, with the model's parameters from the block benches at that corner.

Each OTA is a single tanh limited to the output current that the unit bench reads at +- 0.3 V; the doublet is flatter than a tanh, so the model's THD is pessimistic. THD reaches -40 dBc at about 263 mVpp in, read between the levels run.

| input (mVpp) | THD (dBc) |
|---|---|
| 10 | -87.1 |
| 20 | -75.7 |
| 50 | -60.5 |
| 100 | -50.8 |
| 200 | -43.2 |
| 300 | -38.2 |
| 400 | -34.7 |
| 500 | -32.4 |
| 600 | -30.9 |
| 700 | -29.9 |
| 800 | -29.2 |

