// Real-number model of the biquad core, Malvar's Bandpass II with three gm-C OTAs.
module rq_filter #(
    parameter real GM1 = 0.0,          // OTA1, lp to bp, siemens at the mid code
    parameter real GM2 = 0.0,          // OTA2, bp to lp
    parameter real GM3 = 0.0,          // OTA3, vin - bp to bp
    parameter real GM_EXPONENT = 0.0,  // gm over current, as a power law
    parameter real IMAX1 = 0.0,        // OTA output limits at the mid code, amperes
    parameter real IMAX2 = 0.0,
    parameter real IMAX3 = 0.0,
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

  real i1, i2, i3, v1, v2, v1_last, v2_last;
  real gm_scale;
  logic held = 1'b1;

  // OTA TRANSFER
  // gm * v, limited to the output current that the tails can give.
  function automatic real ota(input real gm, input real imax, input real v);
    if (gm <= 0.0 || imax <= 0.0) return 0.0;
    return imax * $tanh(gm * v / imax);
  endfunction

  assign gm_scale = current > 0.0 ? $pow(current, GM_EXPONENT) : 0.0;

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
      i3 = ota(GM3 * gm_scale, IMAX3 * current, vin - bp);
      v1 = vcm - lp + VOS1;
      i1 = ota(GM1 * gm_scale, IMAX1 * current, v1 - TAU1 * (v1 - v1_last) / STEP_S);
      bp = bp + STEP_S / C1 * (i3 + i1 - G1 * (bp - vcm));
      v2 = bp - vcm + VOS2;
      i2 = ota(GM2 * gm_scale, IMAX2 * current, v2 - TAU2 * (v2 - v2_last) / STEP_S);
      lp = lp + STEP_S / C2 * (i2 - G2 * (lp - vcm));
      v1_last = v1;
      v2_last = v2;
    end
  end

endmodule
