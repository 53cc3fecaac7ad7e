// Icarus reset test of the wake-up sequencer: every flop unknown at power-up, no output unknown after en or rst_n held low.
`timescale 1ns / 1ps
module rq_seq_reset;

  localparam realtime PERIOD = 1000ns;   // the specification's 1 MHz bench clock
  localparam int RESET_CYCLES = 10;
  localparam int IDLE_CYCLES = 10;       // reset released, en still low
  localparam int WAKE_CYCLES = 120;      // past READY at 88 cycles
  localparam int MODE_EDGE = 1;          // fsel's synchroniser
  localparam int BIAS_EDGE = 2;          // en's synchroniser
  localparam int PARTS = 4;

  // POWER-UP STATES
  // Each part powers up under one condition that the datasheet allows (en or rst_n low while
  // the supply ramps): 0 with both low, 1 with rst_n low and en high, 2 with en low and no reset,
  // 3 as 2 with fsel high. Inputs are undriven until time zero, as at power-up; the sequencers'
  // flops start unknown too.
  logic clk;
  logic [PARTS-1:0] rst_n, en, fsel;
  logic [PARTS-1:0] bias_en, pre_n, ready, mode;

  int unknowns = 0;
  int samples = 0;
  int ready_at[PARTS] = '{-1, -1, -1, -1};
  int bias_at[PARTS] = '{-1, -1, -1, -1};
  int mode_at[PARTS] = '{-1, -1, -1, -1};
  int mode_asleep[PARTS] = '{0, 0, 0, 0};  // samples with mode not low in reset or power-down

  // DESIGNS
  for (genvar part = 0; part < PARTS; part++) begin : parts
    rq_seq sequencer (
        .clk(clk),
        .rst_n(rst_n[part]),
        .en(en[part]),
        .fsel(fsel[part]),
        .bias_en(bias_en[part]),
        .pre_n(pre_n[part]),
        .ready(ready[part]),
        .mode(mode[part])
    );
  end

  // READY EDGE
  // Two synchroniser cycles, then the instance's own N_PRE and N_SETTLE.
  int ready_edge = BIAS_EDGE + parts[0].sequencer.N_PRE + parts[0].sequencer.N_SETTLE;

  // SAMPLING
  // Four points a cycle, clear of both clock edges, each output counted once for each point at
  // which it is X or Z. In the parts that asleep marks, mode must also be low.
  task automatic sample_cycle(logic [PARTS-1:0] asleep);
    #(PERIOD / 8);
    for (int point = 0; point < 4; point++) begin
      for (int part = 0; part < PARTS; part++) begin
        samples++;
        if ($isunknown(bias_en[part])) unknowns++;
        if ($isunknown(pre_n[part])) unknowns++;
        if ($isunknown(ready[part])) unknowns++;
        if ($isunknown(mode[part])) unknowns++;
        if (asleep[part] && mode[part] !== 1'b0) mode_asleep[part]++;
      end
      #(point < 3 ? PERIOD / 4 : PERIOD / 8);
    end
  endtask

  task automatic wake();
    for (int cycle = 0; cycle < WAKE_CYCLES; cycle++) begin
      sample_cycle('0);
      for (int part = 0; part < PARTS; part++) begin
        if (ready[part] === 1'b1 && ready_at[part] < 0) ready_at[part] = cycle;
        if (bias_en[part] === 1'b1 && bias_at[part] < 0) bias_at[part] = cycle;
        if (mode[part] === 1'b1 && mode_at[part] < 0) mode_at[part] = cycle;
      end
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
    rst_n = 4'b1100;
    en = 4'b0010;
    fsel = 4'b1000;
    repeat (RESET_CYCLES) sample_cycle('1);
    rst_n = 4'b1111;
    // Part 1 woke at the reset's release.
    repeat (IDLE_CYCLES) sample_cycle(4'b1101);
    // Parts 0, 2 and 3 wake at en's rise.
    en = 4'b1111;
    wake();
    en = 4'b0000;
    repeat (IDLE_CYCLES) sample_cycle('1);

    // The wakes are the test's own check that the flops left their power-up state; READY must
    // rise at its edge, counted from the wake's start (part 1 woke IDLE_CYCLES earlier).
    if (ready_at[0] == ready_edge && mode_at[0] < 0 && mode_asleep[0] == 0) $display("case reset_wake: pass");
    else $display("case reset_wake: fail (READY in cycle %0d, not %0d; mode first high in cycle %0d; %0d samples of mode not low asleep)",
                  ready_at[0], ready_edge, mode_at[0], mode_asleep[0]);
    if (ready_at[1] == ready_edge - IDLE_CYCLES && mode_at[1] < 0 && mode_asleep[1] == 0)
      $display("case power_up_en_high_in_reset: pass");
    else $display("case power_up_en_high_in_reset: fail (READY in cycle %0d, not %0d; mode first high in cycle %0d; %0d samples of mode not low asleep)",
                  ready_at[1], ready_edge - IDLE_CYCLES, mode_at[1], mode_asleep[1]);
    if (ready_at[2] == ready_edge && mode_at[2] < 0 && mode_asleep[2] == 0) $display("case power_up_en_low_without_reset: pass");
    else $display("case power_up_en_low_without_reset: fail (READY in cycle %0d, not %0d; mode first high in cycle %0d; %0d samples of mode not low asleep)",
                  ready_at[2], ready_edge, mode_at[2], mode_asleep[2]);
    if (ready_at[3] == ready_edge && bias_at[3] == BIAS_EDGE && mode_at[3] == MODE_EDGE && mode_asleep[3] == 0)
      $display("case power_up_fsel_high: pass");
    else $display("case power_up_fsel_high: fail (READY in cycle %0d, not %0d; bias_en in cycle %0d, not %0d; mode in cycle %0d, not %0d; %0d samples of mode not low asleep)",
                  ready_at[3], ready_edge, bias_at[3], BIAS_EDGE, mode_at[3], MODE_EDGE, mode_asleep[3]);
    $display("logic.reset_samples = %0d", samples);
    $display("logic.reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
