// Icarus reset test of the wake-up sequencer: every flop unknown at power-up, no output unknown after en or rst_n held low.
`timescale 1ns / 1ps
module rq_seq_reset;

  localparam realtime PERIOD = 1000ns;   // the specification's 1 MHz bench clock
  localparam int RESET_CYCLES = 10;
  localparam int IDLE_CYCLES = 10;       // reset released, en still low
  localparam int WAKE_CYCLES = 120;      // past READY at 88 cycles
  localparam int READY_EDGE = 88;        // two synchroniser cycles, N_PRE, N_SETTLE
  localparam int PARTS = 3;

  // POWER-UP STATES
  // Each part powers up under one condition that the datasheet allows (en or rst_n low while
  // the supply ramps): 0 with both low, 1 with rst_n low and en high, 2 with en low and no reset.
  // Inputs are undriven until time zero, as at power-up; the sequencers' flops start unknown too.
  logic clk;
  logic [PARTS-1:0] rst_n, en;
  logic [PARTS-1:0] bias_en, pre_n, ready;

  int unknowns = 0;
  int samples = 0;
  int ready_at[PARTS] = '{-1, -1, -1};

  // DESIGNS
  for (genvar part = 0; part < PARTS; part++) begin : parts
    rq_seq sequencer (
        .clk(clk),
        .rst_n(rst_n[part]),
        .en(en[part]),
        .bias_en(bias_en[part]),
        .pre_n(pre_n[part]),
        .ready(ready[part])
    );
  end

  // SAMPLING
  // Four points a cycle, clear of both clock edges, each output counted once for each point at
  // which it is X or Z.
  task automatic sample_cycle();
    #(PERIOD / 8);
    for (int point = 0; point < 4; point++) begin
      for (int part = 0; part < PARTS; part++) begin
        samples++;
        if ($isunknown(bias_en[part])) unknowns++;
        if ($isunknown(pre_n[part])) unknowns++;
        if ($isunknown(ready[part])) unknowns++;
      end
      #(point < 3 ? PERIOD / 4 : PERIOD / 8);
    end
  endtask

  task automatic wake();
    for (int cycle = 0; cycle < WAKE_CYCLES; cycle++) begin
      sample_cycle();
      for (int part = 0; part < PARTS; part++)
        if (ready[part] === 1'b1 && ready_at[part] < 0) ready_at[part] = cycle;
    end
  endtask

  // POWER-UP, RESET, WAKE
  // Inputs move as a cycle starts, in the clock's low phase; the clock is high from a quarter to
  // three quarters of each cycle.
  always begin
    #(PERIOD / 4);
    clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
    #(PERIOD / 4);
  end

  initial begin
    clk = 1'b0;
    rst_n = 3'b100;
    en = 3'b010;
    repeat (RESET_CYCLES) sample_cycle();
    rst_n = 3'b111;
    repeat (IDLE_CYCLES) sample_cycle();
    // Part 1 woke at the reset's release; parts 0 and 2 wake at en's rise.
    en = 3'b111;
    wake();
    en = 3'b000;
    repeat (IDLE_CYCLES) sample_cycle();

    // The wakes are the test's own check that the flops left their power-up state; READY must
    // rise at its edge, counted from the wake's start (part 1 woke IDLE_CYCLES earlier).
    if (ready_at[0] == READY_EDGE) $display("case reset_wake: pass");
    else $display("case reset_wake: fail (READY in cycle %0d, not %0d)", ready_at[0], READY_EDGE);
    if (ready_at[1] == READY_EDGE - IDLE_CYCLES) $display("case power_up_en_high_in_reset: pass");
    else $display("case power_up_en_high_in_reset: fail (READY in cycle %0d, not %0d)", ready_at[1], READY_EDGE - IDLE_CYCLES);
    if (ready_at[2] == READY_EDGE) $display("case power_up_en_low_without_reset: pass");
    else $display("case power_up_en_low_without_reset: fail (READY in cycle %0d, not %0d)", ready_at[2], READY_EDGE);
    $display("logic.reset_samples = %0d", samples);
    $display("logic.reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
