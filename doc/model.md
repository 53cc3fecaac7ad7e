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

