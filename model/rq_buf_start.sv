// Real-number model of the buffer's start: out from its power-down level to following its input.
module rq_buf_start #(
    parameter real DOWN = 0.0,         // out in power-down, volts
    parameter real DELAY_S = 0.0,      // bias_en to the start of the slew
    parameter real SLEW = 0.0,         // slew rate, volts per second
    parameter real TAU_S = 0.0,        // settling time constant once out is off its slew
    parameter real OFFSET = 0.0,       // out minus input once settled
    parameter real STEP_S = 0.0        // integration step
) (
    input  logic step,
    input  logic bias_en,
    input  real  in,
    output real  out
);

  real awake_s, change, limit;

  // START AND TRACKING
  // out holds its power-down level for DELAY_S after bias_en, then moves toward in + OFFSET at
  // most at SLEW and otherwise as a first-order lag of TAU_S. DELAY_S is the bias bank's start
  // as the buffer sees it, so the start does not follow the bank's ramp a second time.
  always @(posedge step) begin
    if (!bias_en) begin
      awake_s = 0.0;
      out = DOWN;
    end else if (awake_s < DELAY_S) begin
      awake_s = awake_s + STEP_S;
      out = DOWN;
    end else begin
      change = (in + OFFSET - out) * STEP_S / TAU_S;
      limit = SLEW * STEP_S;
      out = out + (change > limit ? limit : (change < -limit ? -limit : change));
    end
  end

endmodule
