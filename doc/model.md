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

At tt the bench also counts the parameters that differ from tests/cases/rq_model_tt.svh, which `make model-parameters` writes and the logic bench runs (row model_snapshot). The bench prints the model's Q too, held to the q row's limits at each corner (row model_q), which the planted fault ib3_source_half_width breaks through the bias bench's ib3.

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

## Trim record

Made by make model-trim at tt (27 C, 1.8 V) on commit 42dc217, with the model's parameters from the block benches at that corner.

The model takes gm at each code from the mid code's gm and the DAC's unit count, as a power law of the current.

| code | model f0 (kHz) | transistors f0 (kHz) | f0 error (%) | model Q | transistors Q | Q error (%) |
|---|---|---|---|---|---|---|
| 0 | 29.067 | 29.063 | 0.01 | 3.906 | 3.971 | 1.62 |
| 1 | 29.744 | 29.740 | 0.01 | 3.911 | 3.972 | 1.52 |
| 2 | 30.419 | 30.417 | 0.01 | 3.916 | 3.973 | 1.44 |
| 3 | 31.095 | 31.093 | 0.01 | 3.921 | 3.975 | 1.37 |
| 4 | 31.770 | 31.769 | 0.00 | 3.925 | 3.976 | 1.28 |
| 5 | 32.445 | 32.444 | 0.00 | 3.930 | 3.976 | 1.16 |
| 6 | 33.120 | 33.119 | 0.00 | 3.934 | 3.977 | 1.08 |
| 7 | 33.794 | 33.793 | 0.00 | 3.939 | 3.978 | 0.98 |
| 8 | 34.468 | 34.467 | 0.00 | 3.943 | 3.979 | 0.91 |
| 9 | 35.142 | 35.141 | 0.00 | 3.947 | 3.978 | 0.77 |
| 10 | 35.815 | 35.814 | 0.00 | 3.952 | 3.980 | 0.72 |
| 11 | 36.489 | 36.487 | 0.00 | 3.956 | 3.982 | 0.64 |
| 12 | 37.161 | 37.160 | 0.00 | 3.960 | 3.982 | 0.55 |
| 13 | 37.834 | 37.832 | 0.01 | 3.964 | 3.982 | 0.45 |
| 14 | 38.506 | 38.503 | 0.01 | 3.968 | 3.983 | 0.36 |
| 15 | 39.178 | 39.175 | 0.01 | 3.972 | 3.983 | 0.27 |
| 16 | 39.850 | 39.846 | 0.01 | 3.976 | 3.984 | 0.20 |
| 17 | 40.522 | 40.516 | 0.01 | 3.981 | 3.986 | 0.13 |
| 18 | 41.193 | 41.187 | 0.02 | 3.984 | 3.987 | 0.06 |
| 19 | 41.864 | 41.856 | 0.02 | 3.988 | 3.987 | 0.03 |
| 20 | 42.535 | 42.526 | 0.02 | 3.992 | 3.987 | 0.13 |
| 21 | 43.205 | 43.195 | 0.02 | 3.996 | 3.988 | 0.21 |
| 22 | 43.876 | 43.864 | 0.03 | 4.000 | 3.990 | 0.27 |
| 23 | 44.546 | 44.532 | 0.03 | 4.004 | 3.989 | 0.37 |
| 24 | 45.216 | 45.200 | 0.03 | 4.008 | 3.991 | 0.43 |
| 25 | 45.885 | 45.868 | 0.04 | 4.012 | 3.991 | 0.51 |
| 26 | 46.555 | 46.536 | 0.04 | 4.015 | 3.992 | 0.60 |
| 27 | 47.224 | 47.203 | 0.04 | 4.019 | 3.993 | 0.67 |
| 28 | 47.893 | 47.869 | 0.05 | 4.023 | 3.993 | 0.74 |
| 29 | 48.562 | 48.536 | 0.05 | 4.027 | 3.993 | 0.85 |
| 30 | 49.230 | 49.202 | 0.06 | 4.031 | 3.995 | 0.89 |
| 31 | 49.898 | 49.868 | 0.06 | 4.034 | 3.995 | 0.98 |

