// Wake-up sequencer of the ramquad filter: mode, bias, then precharge release, then READY.
module rq_seq #(
    parameter int N_PRE = 32,     // cycles of precharge after bias_en
    // READY at 88 us after en leaves the wake stretch rows 2 us and the slowest corner's
    // settling (code three under the searched one) its margin.
    parameter int N_SETTLE = 54   // cycles from precharge release to ready
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic fsel,
    output logic bias_en,
    output logic pre_n,
    output logic ready,
    output logic mode
);

  localparam int COUNT_END = N_PRE + N_SETTLE;
  localparam int WIDTH = $clog2(COUNT_END + 1);

  // RUN CONDITION
  // Power-down (en or rst_n low) clears every flop at once and stops their clock, so a
  // second ping starts from the same all-zero state as the first.
  logic run;
  assign run = en & rst_n;

  // CLOCK GATE
  // A latch open while clk is low passes run to the AND, so en changing while clk is high
  // cannot cut a pulse. The latch's gate is clk | ~run and run resets it, so in power-down
  // the clock stops at the first gate. An integrated gate (dlclkp) keeps its clock inverters
  // switching there, about 105 fC a cycle. The flow defines KIT_CELLS and takes these cells.
  logic clk_gated, latch_gate_n, run_latched;
`ifdef KIT_CELLS
  sky130_fd_sc_hd__or2b_1 latch_gate (
      .A  (clk),
      .B_N(run),
      .X  (latch_gate_n)
  );
  sky130_fd_sc_hd__dlrtn_1 run_latch (
      .D      (run),
      .GATE_N (latch_gate_n),
      .RESET_B(run),
      .Q      (run_latched)
  );
  sky130_fd_sc_hd__and2_1 clock_and (
      .A(clk),
      .B(run_latched),
      .X(clk_gated)
  );
`else
  assign latch_gate_n = clk | ~run;
  always_latch begin
    if (!run) run_latched = 1'b0;
    else if (!latch_gate_n) run_latched = run;
  end
  assign clk_gated = clk & run_latched;
`endif

  // EN SYNCHRONISER
  logic sync_first, sync_second;
  always_ff @(posedge clk_gated or negedge run) begin
    if (!run) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end
  end

  // FSEL SYNCHRONISER
  logic fsel_first, fsel_second;
  always_ff @(posedge clk_gated or negedge run) begin
    if (!run) begin
      fsel_first  <= 1'b0;
      fsel_second <= 1'b0;
    end else begin
      fsel_first  <= fsel;
      fsel_second <= fsel_first;
    end
  end

  // MODE CHANGE
  // The synchronised fsel changes at the next edge. Before the bias starts this needs no
  // restart: a wake with fsel high sets mode at edge 1 and bias_en at edge 2.
  logic mode_change;
  assign mode_change = fsel_first ^ fsel_second;

  // WAKE COUNTER
  // From the bias start on, a mode change sets the count to its value after the bias start, so
  // pre_n and READY fall on that edge and then follow the wake's own timing.
  logic [WIDTH-1:0] count;
  logic bias_q, pre_q, ready_q;
  always_ff @(posedge clk_gated or negedge run) begin
    if (!run) begin
      count   <= '0;
      bias_q  <= 1'b0;
      pre_q   <= 1'b0;
      ready_q <= 1'b0;
    end else if (sync_second) begin
      bias_q <= 1'b1;
      if (mode_change) begin
        count   <= WIDTH'(1);
        pre_q   <= 1'b0;
        ready_q <= 1'b0;
      end else begin
        if (count != WIDTH'(COUNT_END)) count <= count + 1'b1;
        if (count == WIDTH'(N_PRE)) pre_q <= 1'b1;
        if (count == WIDTH'(COUNT_END)) ready_q <= 1'b1;
      end
    end
  end

  // OUTPUTS
  assign bias_en = run & bias_q;
  assign pre_n   = run & pre_q;
  assign ready   = run & ready_q;
  assign mode    = run & fsel_second;

endmodule
