// Real-number model of the ADC buffer's large-signal transfer at the mode's frequency.
module rq_buf #(
    parameter int TERMS = 1,                        // powers of the input against vcm
    parameter real SHAPE [TERMS] = '{default: 0.0}, // coefficients of (in - vcm)^1 first, which is one
    parameter real RANGE = 0.0                      // largest amplitude measured
) (
    input  logic step,
    input  real  in,
    input  real  vcm,
    output real  out
);

  real x, sum;
  int beyond = 0;

  // STATIC TRANSFER
  // A polynomial whose harmonics for a sine at the mode's frequency have the buffer's magnitudes.
  // The loop gain there, about 30, leaves far more distortion than the buffer's static transfer
  // shows; the harmonics' phases are not kept. Beyond RANGE the distortion holds its value at the
  // end, and beyond counts the steps spent there.
  always_comb begin
    x = in - vcm;
    if (x > RANGE) x = RANGE;
    if (x < -RANGE) x = -RANGE;
    sum = 0.0;
    for (int j = TERMS - 1; j >= 0; j--) sum = sum * x + SHAPE[j];
    out = vcm + x * sum + (in - vcm - x);
  end

  // Counted between the core's steps, once bp has its first value.
  always @(negedge step) if (in - vcm > RANGE || in - vcm < -RANGE) beyond++;

endmodule
