// Real-number model of ramquad: sequencer, bias bank, biquad, and the buffer's transfer and start.
module rq_ramquad #(
    parameter int UNITS_ON = 0,
    parameter int CODE_MID = 0,
    parameter real START_S = 0.0,
    parameter real GM1 = 0.0,
    parameter real GM2 = 0.0,
    parameter real GM3 = 0.0,
    parameter real GM_EXPONENT = 0.0,
    parameter real IMAX1 = 0.0,
    parameter real IMAX2 = 0.0,
    parameter real IMAX3 = 0.0,
    parameter int SHAPE_TERMS = 1,
    parameter real SHAPE_SPREAD = 1.0,
    parameter real SHAPE1 [SHAPE_TERMS] = '{default: 0.0},
    parameter real SHAPE2 [SHAPE_TERMS] = '{default: 0.0},
    parameter real SHAPE3 [SHAPE_TERMS] = '{default: 0.0},
    parameter real SHAPE_RANGE1 = 0.0,
    parameter real SHAPE_RANGE2 = 0.0,
    parameter real SHAPE_RANGE3 = 0.0,
    parameter int CHARGE_TERMS = 1,
    parameter real CHARGE_OUT1 [CHARGE_TERMS] = '{default: 0.0},
    parameter real CHARGE_OUT2 [CHARGE_TERMS] = '{default: 0.0},
    parameter real CHARGE_OUT3 [CHARGE_TERMS] = '{default: 0.0},
    parameter real CHARGE_IN1 [CHARGE_TERMS] = '{default: 0.0},
    parameter real CHARGE_IN2 [CHARGE_TERMS] = '{default: 0.0},
    parameter real CHARGE_IN3 [CHARGE_TERMS] = '{default: 0.0},
    parameter int BUFFER_TERMS = 1,
    parameter real BUFFER_SHAPE [BUFFER_TERMS] = '{default: 0.0},
    parameter real BUFFER_RANGE = 0.0,
    parameter real TAU1 = 0.0,
    parameter real TAU2 = 0.0,
    parameter real C1 = 0.0,
    parameter real C2 = 0.0,
    parameter real G1 = 0.0,
    parameter real G2 = 0.0,
    parameter real VOS1 = 0.0,
    parameter real VOS2 = 0.0,
    parameter real HELD_BP = 0.0,
    parameter real HELD_LP = 0.0,
    parameter real RELEASE_BP = 0.0,
    parameter real RELEASE_LP = 0.0,
    parameter real BUFFER_DOWN = 0.0,
    parameter real BUFFER_DELAY_S = 0.0,
    parameter real BUFFER_SLEW = 0.0,
    parameter real BUFFER_TAU_S = 0.0,
    parameter real BUFFER_OFFSET = 0.0,
    parameter real STEP_S = 0.0,
    parameter real MODE_RATIO = 1.0,
    parameter int MODE_MEASURED = 0
) (
    input  logic       step,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       fsel,
    input  logic [4:0] trim,
    input  real        vin,
    input  real        vcm,
    output real        out,
    output logic       ready
);

  logic bias_en, pre_n, mode;
  real current, bp, lp;

  // SEQUENCER
  rq_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .fsel(fsel),
      .bias_en(bias_en),
      .pre_n(pre_n),
      .ready(ready),
      .mode(mode)
  );

  // BIAS BANK
  rq_bias #(
      .UNITS_ON(UNITS_ON), .CODE_MID(CODE_MID), .START_S(START_S), .STEP_S(STEP_S),
      .MODE_RATIO(MODE_RATIO), .MODE_MEASURED(MODE_MEASURED)
  ) bias (
      .step(step), .bias_en(bias_en), .mode(mode), .trim(trim), .current(current)
  );

  // BIQUAD
  rq_filter #(
      .GM1(GM1), .GM2(GM2), .GM3(GM3), .GM_EXPONENT(GM_EXPONENT),
      .SHAPE_TERMS(SHAPE_TERMS), .SHAPE_SPREAD(SHAPE_SPREAD), .SHAPE1(SHAPE1), .SHAPE2(SHAPE2), .SHAPE3(SHAPE3),
      .SHAPE_RANGE1(SHAPE_RANGE1), .SHAPE_RANGE2(SHAPE_RANGE2), .SHAPE_RANGE3(SHAPE_RANGE3),
      .CHARGE_TERMS(CHARGE_TERMS), .CHARGE_OUT1(CHARGE_OUT1), .CHARGE_OUT2(CHARGE_OUT2), .CHARGE_OUT3(CHARGE_OUT3),
      .CHARGE_IN1(CHARGE_IN1), .CHARGE_IN2(CHARGE_IN2), .CHARGE_IN3(CHARGE_IN3),
      .IMAX1(IMAX1), .IMAX2(IMAX2), .IMAX3(IMAX3), .TAU1(TAU1), .TAU2(TAU2),
      .C1(C1), .C2(C2), .G1(G1), .G2(G2), .VOS1(VOS1), .VOS2(VOS2),
      .HELD_BP(HELD_BP), .HELD_LP(HELD_LP), .RELEASE_BP(RELEASE_BP), .RELEASE_LP(RELEASE_LP),
      .STEP_S(STEP_S)
  ) filter (
      .step(step), .vin(vin), .vcm(vcm), .current(current), .pre_n(pre_n), .bp(bp), .lp(lp)
  );

  // BUFFER
  real buffered;
  rq_buf #(
      .TERMS(BUFFER_TERMS), .SHAPE(BUFFER_SHAPE), .RANGE(BUFFER_RANGE)
  ) buffer_transfer (
      .step(step), .in(bp), .vcm(vcm), .out(buffered)
  );

  rq_buf_start #(
      .DOWN(BUFFER_DOWN), .DELAY_S(BUFFER_DELAY_S), .SLEW(BUFFER_SLEW), .TAU_S(BUFFER_TAU_S),
      .OFFSET(BUFFER_OFFSET), .STEP_S(STEP_S)
  ) buffer (
      .step(step), .bias_en(bias_en), .in(buffered), .out(out)
  );

endmodule
