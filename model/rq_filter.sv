// Real-number model of the biquad core, Malvar's Bandpass II with three gm-C OTAs.
module rq_filter #(
    parameter real GM1 = 0.0,          // OTA1, lp to bp, siemens at the mid code
    parameter real GM2 = 0.0,          // OTA2, bp to lp
    parameter real GM3 = 0.0,          // OTA3, vin - bp to bp
    parameter real GM_EXPONENT = 0.0,  // gm over current, as a power law
    parameter real IMAX1 = 0.0,        // OTA output limits at the mid code, amperes, the curves' scale
    parameter real IMAX2 = 0.0,
    parameter real IMAX3 = 0.0,
    parameter int SHAPE_TERMS = 1,     // terms of each unit's measured curve
    parameter real SHAPE_SPREAD = 1.0, // the curves' input compression
    parameter real SHAPE1 [SHAPE_TERMS] = '{default: 0.0},  // OTA1's curve over IMAX1, u^1 first
    parameter real SHAPE2 [SHAPE_TERMS] = '{default: 0.0},
    parameter real SHAPE3 [SHAPE_TERMS] = '{default: 0.0},
    parameter real SHAPE_RANGE1 = 0.0, // input range of each unit's sweep about its zero current
    parameter real SHAPE_RANGE2 = 0.0,
    parameter real SHAPE_RANGE3 = 0.0,
    parameter int CHARGE_TERMS = 1,    // terms of each unit's nonlinear charge
    parameter real CHARGE_OUT1 [CHARGE_TERMS] = '{default: 0.0},  // OTA1's output charge, t^1 first
    parameter real CHARGE_OUT2 [CHARGE_TERMS] = '{default: 0.0},
    parameter real CHARGE_OUT3 [CHARGE_TERMS] = '{default: 0.0},
    parameter real CHARGE_IN1 [CHARGE_TERMS] = '{default: 0.0},   // charge drawn from lp by OTA1
    parameter real CHARGE_IN2 [CHARGE_TERMS] = '{default: 0.0},   // from bp by OTA2
    parameter real CHARGE_IN3 [CHARGE_TERMS] = '{default: 0.0},   // from bp by OTA3
    parameter real TAU1 = 0.0,         // excess phase of OTA1 and OTA2 as a delay, a lead if negative
    parameter real TAU2 = 0.0,
    parameter real C1 = 0.0,           // bp to ground, with its wiring and loads
    parameter real C2 = 0.0,           // lp to ground
    parameter real G1 = 0.0,           // bp's conductance besides OTA3's gm
    parameter real G2 = 0.0,           // lp's conductance
    parameter real VOS1 = 0.0,         // OTA1's input offset, OTA3's offset current referred to it too
    parameter real VOS2 = 0.0,         // OTA2's input offset
    parameter real HELD_BP = 0.0,      // bp and lp against vcm while precharge holds them
    parameter real HELD_LP = 0.0,
    parameter real RELEASE_BP = 0.0,   // step that the precharge release puts on bp and lp
    parameter real RELEASE_LP = 0.0,
    parameter real STEP_S = 0.0        // integration step
) (
    input  logic step,
    input  real  vin,
    input  real  vcm,
    input  real  current,              // bias current over its value at the mid code
    input  logic pre_n,
    output real  bp,
    output real  lp
);

  real i1, i2, i3, v1, v2, v3, v1_last, v2_last;
  real stretch, input2_flow;
  real charge_last [6];
  bit charged = 1'b0;
  logic held = 1'b1;
  int beyond = 0;

  // OTA TRANSFER
  // The unit's DC sweep at the corner, fitted about its zero current as imax sum(shape[j] u^(j+1))
  // with u = y / sqrt(SHAPE_SPREAD^2 + y^2) and y = v gm / imax; the first coefficient holds the
  // slope at the origin to gm. The units run in weak inversion, where the curve's width is set by
  // the thermal voltage, not by the current: with the current at r times the mid code's (trim
  // code, mode, start-up ramp) the output scales by r and the input by r^(1 - GM_EXPONENT), so
  // that the limit follows the tails and gm the measured power law. Beyond its sweep a curve
  // holds its end, and beyond counts the steps spent there.
  function automatic real ota(input real gm, input real imax, input real span, input real shape[SHAPE_TERMS],
                              input real v);
    real x, y, u, sum;
    if (current <= 0.0 || gm <= 0.0 || imax <= 0.0) return 0.0;
    x = v / stretch;
    if (x > span || x < -span) begin
      beyond++;
      x = x > 0.0 ? span : -span;
    end
    y = x * gm / imax;
    u = y / $sqrt(SHAPE_SPREAD * SHAPE_SPREAD + y * y);
    sum = 0.0;
    for (int j = SHAPE_TERMS - 1; j >= 0; j--) sum = sum * u + shape[j];
    return current * imax * u * sum;
  endfunction

  // CHARGE
  // Each unit's charge against the same input, less its slope at the origin, whose linear part
  // C1, C2 and the TAUs hold already: a polynomial in t = x / SHAPE_RANGE, with x stretched as
  // the curve's. The tail's and the inputs' charge move as one side turns off, and the current
  // they draw at 40 kHz raises the units' second harmonic well above their DC sweep's.
  function automatic real charge(input real span, input real coefficients[CHARGE_TERMS], input real v);
    real x, t, sum;
    if (current <= 0.0 || span <= 0.0) return 0.0;
    x = v / stretch;
    if (x > span) x = span;
    if (x < -span) x = -span;
    t = x / span;
    sum = 0.0;
    for (int j = CHARGE_TERMS - 1; j >= 0; j--) sum = sum * t + coefficients[j];
    return stretch * t * sum;
  endfunction

  // Current of a charge over the last step; none on the first step after precharge.
  function automatic real flow(input int index, input real value);
    real moved;
    moved = charged ? (value - charge_last[index]) / STEP_S : 0.0;
    charge_last[index] = value;
    return moved;
  endfunction

  assign stretch = current > 0.0 ? $pow(current, 1.0 - GM_EXPONENT) : 0.0;

  // INTEGRATORS
  // bp is stepped first and lp takes the new bp, which keeps the loop's amplitude free of the
  // growth that a plain forward step would add. Each integrator's input is delayed by its TAU
  // to first order, v - TAU dv/dt, which also takes the small lead that gate-drain coupling
  // gives one of them. While pre_n is low the switches hold bp and lp off vcm by the units'
  // offset currents through their resistance, and the release steps both by the switches' charge.
  always @(posedge step) begin
    if (!pre_n) begin
      bp = vcm + HELD_BP;
      lp = vcm + HELD_LP;
      held = 1'b1;
    end else begin
      if (held) begin
        bp = bp + RELEASE_BP;
        lp = lp + RELEASE_LP;
        v1_last = vcm - lp + VOS1;
        v2_last = bp - vcm + VOS2;
        held = 1'b0;
      end
      v3 = vin - bp;
      i3 = ota(GM3, IMAX3, SHAPE_RANGE3, SHAPE3, v3) + flow(0, charge(SHAPE_RANGE3, CHARGE_OUT3, v3));
      v1 = vcm - lp + VOS1;
      i1 = ota(GM1, IMAX1, SHAPE_RANGE1, SHAPE1, v1 - TAU1 * (v1 - v1_last) / STEP_S)
           + flow(1, charge(SHAPE_RANGE1, CHARGE_OUT1, v1));
      // OTA2's input charge reaches bp a step late, from the bp of the step before.
      bp = bp + STEP_S / C1 * (i3 + i1 - flow(2, charge(SHAPE_RANGE3, CHARGE_IN3, v3)) - input2_flow
                               - G1 * (bp - vcm));
      v2 = bp - vcm + VOS2;
      i2 = ota(GM2, IMAX2, SHAPE_RANGE2, SHAPE2, v2 - TAU2 * (v2 - v2_last) / STEP_S)
           + flow(3, charge(SHAPE_RANGE2, CHARGE_OUT2, v2));
      input2_flow = flow(4, charge(SHAPE_RANGE2, CHARGE_IN2, v2));
      lp = lp + STEP_S / C2 * (i2 - flow(5, charge(SHAPE_RANGE1, CHARGE_IN1, v1)) - G2 * (lp - vcm));
      v1_last = v1;
      v2_last = v2;
      charged = 1'b1;
    end
    if (!pre_n) begin
      charged = 1'b0;
      input2_flow = 0.0;
    end
  end

endmodule
