// Stimulus bench of the ramquad model: wake, one input stimulus, power-down, with a record.
`timescale 1ns / 1ps
module rq_model_bench;

  `include "rq_model_parameters.svh"

  logic step = 0, clk = 0, rst_n = 1, en = 0, fsel = 0, ready;
  logic [4:0] trim;
  real vin, out, now_s;
  real amplitude, frequency, start_s, stop_s, end_s, record_s;
  int code, kind, cycles, record, every, count, mode;

  // RUN SETTINGS
  // kind 0 is an impulse of area amplitude * step at start_s, kind 1 a sine burst of cycles
  // from start_s, and en falls at stop_s. fsel is held at mode, by default the measured one.
  initial begin
    if (!$value$plusargs("code=%d", code)) code = CODE_MID;
    if (!$value$plusargs("kind=%d", kind)) kind = 0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
    if (!$value$plusargs("start=%f", start_s)) start_s = 0.0;
    if (!$value$plusargs("stop=%f", stop_s)) stop_s = 0.0;
    if (!$value$plusargs("end=%f", end_s)) end_s = 0.0;
    if (!$value$plusargs("every=%d", every)) every = 1;
    if (!$value$plusargs("mode=%d", mode)) mode = MODE_MEASURED;
    fsel = mode != 0;
    trim = code[4:0];
    record = $fopen("model_wave.txt", "w");
    $fwrite(record, "time vin out ready\n");
  end

  // CLOCKS
  always #(STEP_S * 1e9 / 2) step = ~step;
  always #(CLOCK_S * 1e9 / 2) clk = ~clk;

  // ENABLE
  initial begin
    #(EN_RISE_S * 1e9) en = 1;
  end
  always @(posedge step) if (stop_s > 0.0 && now_s >= stop_s) en <= 0;

  // INPUT
  always @(negedge step) begin
    now_s = $realtime * 1e-9;
    vin = VCM;
    if (kind == 0 && now_s >= start_s && now_s < start_s + STEP_S)
      vin = VCM + amplitude;
    if (kind == 1 && now_s >= start_s && now_s < start_s + cycles / frequency)
      vin = VCM + amplitude * $sin(2.0 * 3.141592653589793 * frequency * (now_s - start_s));
  end

  // MODEL
  rq_ramquad #(
      .UNITS_ON(UNITS_ON), .CODE_MID(CODE_MID), .START_S(START_S),
      .GM1(GM1), .GM2(GM2), .GM3(GM3), .GM_EXPONENT(GM_EXPONENT),
      .SHAPE_TERMS(SHAPE_TERMS), .SHAPE_SPREAD(SHAPE_SPREAD), .SHAPE1(SHAPE1), .SHAPE2(SHAPE2), .SHAPE3(SHAPE3),
      .SHAPE_RANGE1(SHAPE_RANGE1), .SHAPE_RANGE2(SHAPE_RANGE2), .SHAPE_RANGE3(SHAPE_RANGE3),
      .CHARGE_TERMS(CHARGE_TERMS), .CHARGE_OUT1(CHARGE_OUT1), .CHARGE_OUT2(CHARGE_OUT2), .CHARGE_OUT3(CHARGE_OUT3),
      .CHARGE_IN1(CHARGE_IN1), .CHARGE_IN2(CHARGE_IN2), .CHARGE_IN3(CHARGE_IN3),
      .BUFFER_TERMS(BUFFER_TERMS), .BUFFER_SHAPE(BUFFER_SHAPE), .BUFFER_RANGE(BUFFER_RANGE),
      .IMAX1(IMAX1), .IMAX2(IMAX2), .IMAX3(IMAX3), .TAU1(TAU1), .TAU2(TAU2),
      .C1(C1), .C2(C2), .G1(G1), .G2(G2), .VOS1(VOS1), .VOS2(VOS2),
      .HELD_BP(HELD_BP), .HELD_LP(HELD_LP), .RELEASE_BP(RELEASE_BP), .RELEASE_LP(RELEASE_LP),
      .BUFFER_DOWN(BUFFER_DOWN), .BUFFER_DELAY_S(BUFFER_DELAY_S), .BUFFER_SLEW(BUFFER_SLEW),
      .BUFFER_TAU_S(BUFFER_TAU_S), .BUFFER_OFFSET(BUFFER_OFFSET), .STEP_S(STEP_S),
      .MODE_RATIO(MODE_RATIO), .MODE_MEASURED(MODE_MEASURED)
  ) dut (
      .step(step), .clk(clk), .rst_n(rst_n), .en(en), .fsel(fsel), .trim(trim),
      .vin(vin), .vcm(VCM), .out(out), .ready(ready)
  );

  // MEASURED RANGE
  // Steps that the model spent beyond its measured curves, which scripts/model.py holds to none.
  final begin
    $display("OTA inputs beyond the measured curves: %0d steps", dut.filter.beyond);
    $display("buffer input beyond the measured range: %0d steps", dut.buffer_transfer.beyond);
  end

  // RECORD
  always @(negedge step) begin
    // Deviations from vcm, so that a small response keeps its digits.
    if (count % every == 0) $fwrite(record, "%.9e %.12e %.12e %0d\n", now_s, vin - VCM, out - VCM, ready);
    count++;
    if (now_s >= end_s) begin
      $fclose(record);
      $finish;
    end
  end

endmodule
