// Icarus reset test of the wake-up sequencer: every flop unknown at power-up, no output unknown after reset.
`timescale 1ns / 1ps
module rq_seq_reset;

  localparam realtime PERIOD = 1000ns;   // the specification's 1 MHz bench clock
  localparam int RESET_CYCLES = 10;
  localparam int IDLE_CYCLES = 10;       // reset released, en still low
  localparam int WAKE_CYCLES = 120;      // past READY at 88 cycles
  localparam int READY_EDGE = 88;        // two synchroniser cycles, N_PRE, N_SETTLE

  // Undriven until time zero, as at power-up; the sequencer's flops start unknown too.
  logic clk, rst_n, en;
  logic bias_en, pre_n, ready;

  int unknowns = 0;
  int samples = 0;
  int ready_at = -1;

  // DESIGN
  rq_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .bias_en(bias_en),
      .pre_n(pre_n),
      .ready(ready)
  );

  // SAMPLING
  // Four points a cycle, clear of both clock edges, each output counted once for each point at
  // which it is X or Z.
  task automatic sample_cycle();
    #(PERIOD / 8);
    for (int point = 0; point < 4; point++) begin
      samples++;
      if ($isunknown(bias_en)) unknowns++;
      if ($isunknown(pre_n)) unknowns++;
      if ($isunknown(ready)) unknowns++;
      #(point < 3 ? PERIOD / 4 : PERIOD / 8);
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
    rst_n = 1'b0;
    en = 1'b0;
    repeat (RESET_CYCLES) sample_cycle();
    rst_n = 1'b1;
    repeat (IDLE_CYCLES) sample_cycle();
    en = 1'b1;
    for (int cycle = 0; cycle < WAKE_CYCLES; cycle++) begin
      sample_cycle();
      if (ready === 1'b1 && ready_at < 0) ready_at = cycle;
    end
    en = 1'b0;
    repeat (IDLE_CYCLES) sample_cycle();

    // The wake is the test's own check that the flops left reset; READY must rise at its edge.
    if (ready_at == READY_EDGE) $display("case reset_wake: pass");
    else $display("case reset_wake: fail (READY in cycle %0d, not %0d)", ready_at, READY_EDGE);
    $display("logic.reset_samples = %0d", samples);
    $display("logic.reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
