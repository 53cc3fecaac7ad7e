// Stand-in for the filter's output, for developing the logic bench until the real-number model lands.
`timescale 1ns / 1ps
module rq_output_standin #(
    parameter real F0_HZ = 40.0e3,         // the specification's centre frequency
    parameter real Q = 4.0,                // the specification's Q
    parameter real START_US = 20.0,        // bias start-up, as the bias bench reads at tt
    parameter real OFFSET_V = 5.0e-3,      // OTA2's offset, which bp settles to after precharge
    parameter real VCM_V = 0.9,            // mid-supply at 1.8 V
    parameter realtime STEP = 10ns         // 100 steps in a 1 MHz cycle, 2500 in a 40 kHz one
) (
    input  logic bias_en,
    input  logic pre_n,
    output real  out
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real W0 = TWO_PI * F0_HZ;
  localparam real STEP_S = STEP * 1.0e-9;

  real bias;        // share of the full bias current
  real bandpass, lowpass;
  real bias_rise_ns;

  initial begin
    bias = 0.0;
    bandpass = VCM_V;
    lowpass = VCM_V;
    bias_rise_ns = 0.0;
  end

  always @(posedge bias_en) bias_rise_ns = $realtime;

  // INTEGRATORS
  // Malvar's Bandpass II with the input held at mid-supply: C1 dbp/dt = gm3 (vin - bp) - gm1 (lp - vcm),
  // C2 dlp/dt = gm2 (bp - vcm - offset), every gm scaled by the bias share.
  always begin
    #(STEP);
    if (!bias_en) bias = 0.0;
    else bias = ($realtime - bias_rise_ns) >= START_US * 1.0e3 ? 1.0
                                                              : ($realtime - bias_rise_ns) / (START_US * 1.0e3);
    if (!pre_n) begin
      bandpass = VCM_V;
      lowpass = VCM_V;
    end else begin
      bandpass = bandpass + STEP_S * bias * (W0 / Q * (VCM_V - bandpass) - W0 * (lowpass - VCM_V));
      lowpass = lowpass + STEP_S * bias * W0 * (bandpass - VCM_V - OFFSET_V);
    end
  end

  assign out = bandpass;

endmodule
