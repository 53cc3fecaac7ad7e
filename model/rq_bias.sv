// Real-number model of the bias bank: trimmed current with its start-up ramp.
module rq_bias #(
    parameter int UNITS_ON = 0,        // DAC units always on
    parameter int CODE_MID = 0,        // code at which the currents were measured
    parameter real START_S = 0.0,      // bias_en to every current within 2%
    parameter real STEP_S = 0.0,       // integration step
    parameter real MODE_RATIO = 1.0,   // current with mode high over mode low
    parameter int MODE_MEASURED = 0    // mode at which the currents were measured
) (
    input  logic       step,
    input  logic       bias_en,
    input  logic       mode,
    input  logic [4:0] trim,
    output real        current         // bias current over its value at the mid code
);

  real ramp;

  // CODE RATIO
  real ratio;
  assign ratio = real'(UNITS_ON + int'(trim)) / real'(UNITS_ON + CODE_MID);

  // MODE RATIO
  // One at the mode of the measurement. A mode flip steps the current at once: the bank settles
  // in 4.2 to 4.6 us (bias bench), inside the precharge that the sequencer holds.
  real scale;
  assign scale = (mode ? MODE_RATIO : 1.0) / (MODE_MEASURED != 0 ? MODE_RATIO : 1.0);

  // START-UP RAMP
  // A linear ramp that reaches the final current at the measured start time.
  always_ff @(posedge step) begin
    if (!bias_en) ramp <= 0.0;
    else if (ramp < 1.0) ramp <= (ramp + STEP_S / START_S > 1.0) ? 1.0 : ramp + STEP_S / START_S;
  end

  assign current = ramp * ratio * scale;

endmodule
