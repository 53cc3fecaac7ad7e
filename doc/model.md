# Real-number model

The model is SystemVerilog with `real` signals, built with Verilator and stepped at 5 ns. It holds:

- model/rq_filter.sv: the biquad as the core is wired (Bandpass II).
  - C1 dbp/dt = i3 + i1 - G1 (bp - vcm), with i3 = f3(vin - bp) and i1 = f1(vcm - lp + VOS1).
  - C2 dlp/dt = i2 - G2 (lp - vcm), with i2 = f2(bp - vcm + VOS2).
  - Each f is its unit's measured DC transfer, fitted with odd and even terms about its zero
    current, plus the current of the unit's nonlinear charge (output and core-side input) as its
    input moves. OTA1 and OTA2 take their excess phase as a delay.
  - The units run in weak inversion, so a curve's width follows the thermal voltage: at r times
    the mid code's current, the output scales by r and the input by r^(1 - GM_EXPONENT).
  - While pre_n = 0 the switches hold bp and lp at HELD_BP and HELD_LP from vcm; the release
    steps them by RELEASE_BP and RELEASE_LP.
- model/rq_bias.sv: the trimmed current over the mid code's, ramping from bias_en to its final
  value at the bias bench's start time, times the mode ratio.
- model/rq_buf.sv: the buffer's distortion, a polynomial whose second and third harmonics at the
  mode's frequency are those of the buffer bench's sines.
- model/rq_buf_start.sv: the buffer's start. out holds its power-down level, then after a delay
  from bias_en slews and settles onto the buffered bp, with the buffer's offset.
- model/rq_ramquad.sv: rtl/rq_seq.sv itself, the bias bank, the biquad and the buffer.
- model/rq_model_bench.sv: wake, one impulse or sine burst, power-down, and a record. It prints
  the steps spent beyond the measured curves, which scripts/model.py holds to none.

## Parameters

scripts/model.py (bench `model`) measures every parameter at the corner and mode it is given,
through the extracted core and unit, and writes them as a generated include. In a mismatch run
they are the sample's own.

| parameter | from |
|---|---|
| START_S, ib1, ib2, ib3, MODE_RATIO | benches/bias.sp at mid code |
| GM1, GM2, GM3 | the unit's gm at its share of ib1, ib2, ib3, times the unit count in cells/rq_core.spice |
| GM_EXPONENT | the unit's gm at the currents of codes 0 and 31 |
| SHAPE1 to SHAPE3, SHAPE_RANGE1 to 3, IMAX1 to 3 | each group's unit swept from -0.6 to 0.6 V as the core drives it, output at mid-supply; 19 terms in u = y / sqrt(4 + y^2), y = x gm / imax, the slope at the origin held to gm |
| CHARGE_OUT1 to 3, CHARGE_IN1 to 3 | an ac run at every 10 mV of the sweep: the unit's output and core-side input capacitance, less its value at the origin, which C1, C2 and the TAUs hold |
| BUFFER_SHAPE, BUFFER_RANGE | benches/buf.sp's sines of 50 to 400 mV at the mode's frequency: their HD2 and HD3 |
| VOS1, VOS2 | the core with bp and lp held at vcm by sources: the offset currents over gm, OTA3's referred to OTA1 |
| HELD_BP, HELD_LP, RELEASE_BP, RELEASE_LP | an analog-top transient with pre_n released N_PRE cycles after bias_en, read 0.2 us either side of the release as the wake bench reads them |
| BUFFER_DOWN, BUFFER_DELAY_S, BUFFER_SLEW, BUFFER_TAU_S, BUFFER_OFFSET | the buffer as the bias bench loads the bank, enabled with it |
| C1, C2, G1, G2 | the analog top at mid code with bp and lp held by sources, admittances at the mode's f0 |
| TAU1, TAU2 | the phase of the core's lp to bp and bp to lp transadmittances at the mode's f0 |
| UNITS_ON | the always-on DAC units in cells/rq_bias.spice |

At tt the bench also counts the parameters that differ from tests/cases/rq_model_tt.svh, which `make model-parameters` writes and the logic bench runs (row model_snapshot). The bench prints the model's Q too, held to the q row's limits at each corner (row model_q), which the planted fault ib3_source_half_width breaks through the bias bench's ib3. It prints the model's THD at 50 mVpp at the transistors' f0 (`thd_dbc`, read as the thd bench reads the transistors) and the model's settle time (`settle_us`, read as the wake bench reads them); make model-compare sets them beside the transistors' (Agreement record below).

The logic bench runs the model a second time with the settling of the slowest wake sample of make mc at tt: tests/cases/rq_model_slowest.svh, the snapshot with that sample's held values, release steps, buffer offset and the offsets that give its final bp and lp (`make model-slowest`, scripts/model_case.py).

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

Made by make model-thd at tt (27 C, 1.8 V) on commit 07aee7e with changes, with the model's parameters from the block benches at that corner.

Each OTA group's unit is the curve fitted to its DC sweep at the corner, odd and even terms, with the charge of its output and core-side input from an ac run at each point of the sweep, and the buffer the polynomial fitted to its harmonics at the mode's frequency. The sine runs at the transistors' f0 (39.106 kHz) from 100 us and is read over periods 11 to 13, as the thd bench reads the transistors. THD reaches -40 dBc at about 311 mVpp in, read between the levels run.

| input (mVpp) | THD (dBc) |
|---|---|
| 10 | -73.2 |
| 20 | -67.0 |
| 50 | -58.9 |
| 100 | -52.5 |
| 200 | -44.4 |
| 300 | -40.5 |
| 400 | -36.0 |
| 500 | -33.4 |
| 600 | -31.9 |
| 700 | -30.9 |
| 800 | -30.1 |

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

## Agreement record

Made by make model-compare: the model bench on commit 07aee7e, the thd bench on commit e70ff0d, the wake bench on commit 07aee7e, the wake bench on commit e70ff0d, at each corner in each mode, with the transistors on the extracted core and the schematics of rq_bias and rq_buf. THD is at 50 mVpp at the corner's f0 at mid code; the settle time runs from en until the output last leaves 3 mV of its final value, the model at mid code and the transistors at the searched code.

Outside the aims (THD within 1 dB, settle time within 20%): settle time at tt, 40 kHz: -51.9%; settle time at ss_cold, 40 kHz: -47.6%; settle time at tt, 58 kHz: -48.1%; settle time at ss_cold, 58 kHz: -44.9%.

| corner | mode | model THD (dBc) | transistors THD (dBc) | difference (dB) | model settle (us) | transistors settle (us) | difference (%) |
|---|---|---|---|---|---|---|---|
| tt | 40 kHz | -58.88 | -58.41 | -0.47 | 11.89 | 24.74 | -51.9 |
| ss_cold | 40 kHz | -58.34 | -57.80 | -0.54 | 12.52 | 23.90 | -47.6 |
| ff_hot | 40 kHz | -59.46 | -59.01 | -0.45 | 38.87 | 39.72 | -2.1 |
| tt | 58 kHz | -58.85 | -58.28 | -0.57 | 11.90 | 22.94 | -48.1 |
| ss_cold | 58 kHz | -58.13 | -57.44 | -0.69 | 12.54 | 22.75 | -44.9 |
| ff_hot | 58 kHz | -59.43 | -58.92 | -0.51 | 37.61 | 38.42 | -2.1 |

