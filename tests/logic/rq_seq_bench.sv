// Self-checking bench of the wake-up sequencer and the filter's output, run in Verilator.
`timescale 1ns / 1ps
module rq_seq_bench;

  localparam realtime PERIOD = 1000ns;   // the specification's 1 MHz bench clock
  localparam int BIAS_EDGE = 2;          // two-flop synchroniser
  localparam int MODE_EDGE = 1;          // synchronised fsel, one edge before bias_en
  localparam int SETTLE_EDGES = 150;     // about five ring-down time constants 2Q/w0 after READY
  localparam real TOLERANCE_V = 3.0e-3;  // the specification's settling band
  localparam realtime SAMPLE = 100ns;    // output record step

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic fsel = 1'b0;
  logic clock_on = 1'b0;
  logic bias_en, pre_n, ready, mode;

  int failures = 0;
  int edges = 0;
  int output_rises = 0;
  int bias_falls = 0;
  bit recording = 1'b0;
  real record_time[$];
  real record_tt[$];
  real record_slowest[$];
  realtime ready_rise = 0;
  string model_names[2] = '{"tt", "slowest"};
  real worst_margin_us[2] = '{1.0e9, 1.0e9};
  int settled_wakes = 0;
  string settle_reasons = "";
  bit trace_bias[$];
  bit trace_pre[$];
  bit trace_ready[$];
  bit trace_mode[$];
  int first_bias_at = -1;
  int first_pre_at = -1;
  int first_ready_at = -1;

  // DESIGN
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

  // EXPECTED EDGES
  // From the instance's own defaults, so that a changed default moves the timing cases with it
  // and ready_after_settle alone judges whether READY comes late enough.
  int n_pre = sequencer.N_PRE;
  int n_settle = sequencer.N_SETTLE;
  int pre_edge = BIAS_EDGE + n_pre;
  int ready_edge = pre_edge + n_settle;

  // MODELS
  // The model's bias bank, biquad, buffer transfer and buffer start at the mid code, once with
  // the parameters that the model bench measured at tt (make model-parameters) and once with the
  // settling of the slowest wake sample of make mc (scripts/model_case.py).
  `define RQ_MODEL_CHAIN \
    logic step = 1'b0; \
    real current, bp, lp, buffered, out; \
    always #(STEP_S * 1.0e9 / 2) step = ~step; \
    rq_bias #( \
        .UNITS_ON(UNITS_ON), .CODE_MID(CODE_MID), .START_S(START_S), .STEP_S(STEP_S), \
        .MODE_RATIO(MODE_RATIO), .MODE_MEASURED(MODE_MEASURED) \
    ) bias ( \
        .step(step), .bias_en(bias_en), .mode(mode), .trim(5'(CODE_MID)), .current(current) \
    ); \
    rq_filter #( \
        .GM1(GM1), .GM2(GM2), .GM3(GM3), .GM_EXPONENT(GM_EXPONENT), \
        .SHAPE_TERMS(SHAPE_TERMS), .SHAPE_SPREAD(SHAPE_SPREAD), .SHAPE1(SHAPE1), .SHAPE2(SHAPE2), .SHAPE3(SHAPE3), \
        .SHAPE_RANGE1(SHAPE_RANGE1), .SHAPE_RANGE2(SHAPE_RANGE2), .SHAPE_RANGE3(SHAPE_RANGE3), \
        .CHARGE_TERMS(CHARGE_TERMS), .CHARGE_OUT1(CHARGE_OUT1), .CHARGE_OUT2(CHARGE_OUT2), .CHARGE_OUT3(CHARGE_OUT3), \
        .CHARGE_IN1(CHARGE_IN1), .CHARGE_IN2(CHARGE_IN2), .CHARGE_IN3(CHARGE_IN3), \
        .IMAX1(IMAX1), .IMAX2(IMAX2), .IMAX3(IMAX3), .TAU1(TAU1), .TAU2(TAU2), \
        .C1(C1), .C2(C2), .G1(G1), .G2(G2), .VOS1(VOS1), .VOS2(VOS2), \
        .HELD_BP(HELD_BP), .HELD_LP(HELD_LP), .RELEASE_BP(RELEASE_BP), .RELEASE_LP(RELEASE_LP), \
        .STEP_S(STEP_S) \
    ) filter ( \
        .step(step), .vin(VCM), .vcm(VCM), .current(current), .pre_n(pre_n), .bp(bp), .lp(lp) \
    ); \
    rq_buf #( \
        .TERMS(BUFFER_TERMS), .SHAPE(BUFFER_SHAPE), .RANGE(BUFFER_RANGE) \
    ) buffer_transfer ( \
        .step(step), .in(bp), .vcm(VCM), .out(buffered) \
    ); \
    rq_buf_start #( \
        .DOWN(BUFFER_DOWN), .DELAY_S(BUFFER_DELAY_S), .SLEW(BUFFER_SLEW), .TAU_S(BUFFER_TAU_S), \
        .OFFSET(BUFFER_OFFSET), .STEP_S(STEP_S) \
    ) buffer ( \
        .step(step), .bias_en(bias_en), .in(buffered), .out(out) \
    );

  if (1) begin : tt
    `include "rq_model_tt.svh"
    `RQ_MODEL_CHAIN
  end

  if (1) begin : slowest
    `include "rq_model_slowest.svh"
    `RQ_MODEL_CHAIN
  end

  // BENCH CLOCK
  // The first rising edge comes half a period after clock_on rises. Clearing clock_on at a
  // falling edge stops the clock low with no further edge.
  always begin
    wait (clock_on);
    #(PERIOD / 2);
    if (clock_on) clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
  end

  // MONITORS
  always @(posedge clk) edges++;
  always @(posedge bias_en or posedge pre_n or posedge ready or posedge mode) output_rises++;
  always @(negedge bias_en) bias_falls++;
  always @(posedge ready) ready_rise = $realtime;

  always begin
    #(SAMPLE);
    if (recording) begin
      record_time.push_back($realtime);
      record_tt.push_back(tt.out);
      record_slowest.push_back(slowest.out);
    end
  end

  // HELPERS
  function automatic bit outputs_low();
    return !bias_en && !pre_n && !ready && !mode;
  endfunction

  function automatic void report(string name, string reason);
    if (reason == "") $display("case %s: pass", name);
    else begin
      $display("case %s: fail (%s)", name, reason);
      failures++;
    end
  endfunction

  function automatic string add(string reasons, string reason);
    if (reason == "") return reasons;
    return reasons == "" ? reason : {reasons, "; ", reason};
  endfunction

  // Inputs move in the clock's low phase, 700 ns after a rising edge, away from both edges.
  task automatic low_phase();
    @(negedge clk);
    #200ns;
  endtask

  task automatic hold_low(int cycles, inout string reason);
    repeat (cycles) begin
      @(posedge clk);
      #1ns;
      if (!outputs_low()) reason = add(reason, $sformatf("output high at %0t", $realtime));
    end
  endtask

  // Records the outputs 1 ns after each of count edges, from the first edge after the changed
  // input (edge 0).
  task automatic trace(int count);
    trace_bias.delete();
    trace_pre.delete();
    trace_ready.delete();
    trace_mode.delete();
    repeat (count) begin
      @(posedge clk);
      #1ns;
      trace_bias.push_back(bias_en);
      trace_pre.push_back(pre_n);
      trace_ready.push_back(ready);
      trace_mode.push_back(mode);
    end
  endtask

  // First edge from start at which a traced output has the value, or -1.
  function automatic int first_edge(ref bit values[$], input int start, input bit value);
    for (int edge_number = start; edge_number < values.size(); edge_number++)
      if (values[edge_number] == value) return edge_number;
    return -1;
  endfunction

  // Notes the edge at which each output is first high, or -1. An output that falls again is a
  // reason.
  task automatic watch(int count, output int bias_at, output int pre_at, output int ready_at,
                       inout string reason);
    trace(count);
    bias_at = first_edge(trace_bias, 0, 1'b1);
    pre_at = first_edge(trace_pre, 0, 1'b1);
    ready_at = first_edge(trace_ready, 0, 1'b1);
    for (int edge_number = 0; edge_number < count; edge_number++)
      if ((bias_at >= 0 && edge_number >= bias_at && !trace_bias[edge_number])
          || (pre_at >= 0 && edge_number >= pre_at && !trace_pre[edge_number])
          || (ready_at >= 0 && edge_number >= ready_at && !trace_ready[edge_number]))
        reason = add(reason, $sformatf("output fell at edge %0d", edge_number));
  endtask

  // mode in the last trace: low before edge rise_at and high from it on, or low throughout
  // when rise_at is -1.
  function automatic string mode_timing(string wake, int rise_at);
    int mode_at = first_edge(trace_mode, 0, 1'b1);
    int fall_at = mode_at < 0 ? -1 : first_edge(trace_mode, mode_at, 1'b0);
    string reason = "";
    if (mode_at != rise_at) reason = add(reason, $sformatf("%s mode at edge %0d, not %0d", wake, mode_at, rise_at));
    if (fall_at >= 0) reason = add(reason, $sformatf("%s mode fell at edge %0d", wake, fall_at));
    return reason;
  endfunction

  // A change of fsel while the bias is on, in the low phase before edge 0: mode switches and
  // pre_n and READY fall at edge 1, where the synchronised fsel changes; pre_n is back N_PRE
  // edges later and READY N_SETTLE after that; bias_en stays high. Before edge 1 pre_n and READY
  // hold was_ready, which is low in the precharge and high after READY.
  task automatic fsel_change(string change, bit was_ready, inout string reason);
    bit mode_before = mode;
    int count = MODE_EDGE + n_pre + n_settle + 10;
    int bias_wrong = -1, mode_wrong = -1, pre_wrong = -1, ready_wrong = -1;
    int falls_before = bias_falls;
    low_phase();
    fsel = ~fsel;
    trace(count);
    if (bias_falls != falls_before) reason = add(reason, $sformatf("%s bias_en fell", change));
    for (int edge_number = count - 1; edge_number >= 0; edge_number--) begin
      bit changed = edge_number >= MODE_EDGE;
      if (!trace_bias[edge_number]) bias_wrong = edge_number;
      if (trace_mode[edge_number] != (changed ? !mode_before : mode_before)) mode_wrong = edge_number;
      if (trace_pre[edge_number] != (changed ? edge_number >= MODE_EDGE + n_pre : was_ready))
        pre_wrong = edge_number;
      if (trace_ready[edge_number] != (changed ? edge_number >= MODE_EDGE + n_pre + n_settle : was_ready))
        ready_wrong = edge_number;
    end
    if (bias_wrong >= 0) reason = add(reason, $sformatf("%s bias_en low at edge %0d", change, bias_wrong));
    if (mode_wrong >= 0) reason = add(reason, $sformatf("%s mode wrong at edge %0d", change, mode_wrong));
    if (pre_wrong >= 0) reason = add(reason, $sformatf("%s pre_n wrong at edge %0d", change, pre_wrong));
    if (ready_wrong >= 0) reason = add(reason, $sformatf("%s ready wrong at edge %0d", change, ready_wrong));
  endtask

  function automatic string timing(string wake, int bias_at, int pre_at, int ready_at);
    string reason = "";
    if (bias_at != BIAS_EDGE) reason = add(reason, $sformatf("%s bias_en at edge %0d, not %0d", wake, bias_at, BIAS_EDGE));
    if (pre_at != pre_edge) reason = add(reason, $sformatf("%s pre_n at edge %0d, not %0d", wake, pre_at, pre_edge));
    if (ready_at != ready_edge) reason = add(reason, $sformatf("%s ready at edge %0d, not %0d", wake, ready_at, ready_edge));
    return reason;
  endfunction

  // The output's final value is its last sample, SETTLE_EDGES after READY with en still high.
  function automatic void settle_model(string wake, realtime start, int model, ref real values[$]);
    real final_value = values[values.size() - 1];
    real settled = start;
    real margin_us;
    foreach (values[index])
      if (values[index] - final_value > TOLERANCE_V || final_value - values[index] > TOLERANCE_V)
        settled = record_time[index];
    margin_us = (ready_rise - settled) * 1.0e-3;
    if (margin_us < worst_margin_us[model]) worst_margin_us[model] = margin_us;
    if (margin_us < 0)
      settle_reasons = add(settle_reasons, $sformatf("%s, %s model: READY %.2f us before the output is within 3 mV",
                                                     wake, model_names[model], -margin_us));
  endfunction

  function automatic void settle_check(string wake, realtime start);
    settled_wakes++;
    settle_model(wake, start, 0, record_tt);
    settle_model(wake, start, 1, record_slowest);
  endfunction

  // A full wake from the rising of en or rst_n, timed and checked against the output's settling.
  task automatic wake(string name, inout string reason);
    int bias_at, pre_at, ready_at;
    realtime start = $realtime;
    record_time.delete();
    record_tt.delete();
    record_slowest.delete();
    recording = 1'b1;
    watch(ready_edge + SETTLE_EDGES, bias_at, pre_at, ready_at, reason);
    recording = 1'b0;
    reason = add(reason, timing(name, bias_at, pre_at, ready_at));
    if (ready_at >= 0) settle_check(name, start);
    else settle_reasons = add(settle_reasons, $sformatf("%s has no READY", name));
  endtask

  task automatic stopped_clock_power_up(inout string reason);
    repeat (20) begin
      #(PERIOD);
      if (!outputs_low()) reason = add(reason, $sformatf("output high at %0t with the clock stopped", $realtime));
    end
    if (edges != 0) reason = add(reason, $sformatf("%0d clock edges at power-up", edges));
  endtask

  // CASES
  initial begin
    string reason;
    int bias_at, pre_at, ready_at, rises;

    $timeformat(-9, 0, " ns", 0);

    // STOPPED CLOCK AT POWER-UP
    // Design-review case R6: en low and no clock edge at all. Verilator starts every flop at zero
    // and fires no clear, so the outputs must be low as they start.
    reason = "";
    stopped_clock_power_up(reason);

    // FIRST WAKE
    clock_on = 1'b1;
    begin
      automatic string first = "";
      hold_low(5, first);
      low_phase();
      en = 1'b1;
      wake("first wake", first);
      first_bias_at = first_edge(trace_bias, 0, 1'b1);
      first_pre_at = first_edge(trace_pre, 0, 1'b1);
      first_ready_at = first_edge(trace_ready, 0, 1'b1);
      first = add(first, mode_timing("first wake", -1));
      report("first_wake", first);
    end

    // SECOND WAKE
    // en alone falls, rst_n stays high; the synchroniser must start again from zero.
    begin
      automatic string second = "";
      low_phase();
      en = 1'b0;
      #1ns;
      if (!outputs_low()) second = add(second, "outputs high after en fell");
      hold_low(10, second);
      low_phase();
      en = 1'b1;
      wake("second wake", second);
      report("second_wake", second);
    end

    // STOPPED CLOCK AT POWER-DOWN
    // en falls while the clock is stopped, awake and READY; the outputs must fall with no edge.
    @(negedge clk);
    clock_on = 1'b0;
    #(2 * PERIOD);
    begin
      automatic int edges_before = edges;
      en = 1'b0;
      #1ns;
      if (!outputs_low()) reason = add(reason, "outputs high 1 ns after en fell with the clock stopped");
      repeat (20) begin
        #(PERIOD);
        if (!outputs_low()) reason = add(reason, $sformatf("output high at %0t with the clock stopped", $realtime));
      end
      if (edges != edges_before) reason = add(reason, "clock edges while stopped");
    end
    report("stopped_clock", reason);
    clock_on = 1'b1;

    // RESET WITH EN HIGH
    reason = "";
    hold_low(5, reason);
    low_phase();
    en = 1'b1;
    watch(ready_edge + 5, bias_at, pre_at, ready_at, reason);
    reason = add(reason, timing("wake before reset", bias_at, pre_at, ready_at));
    low_phase();
    rst_n = 1'b0;
    #1ns;
    if (!outputs_low()) reason = add(reason, "outputs high 1 ns after rst_n fell");
    hold_low(10, reason);
    low_phase();
    rst_n = 1'b1;
    wake("wake after reset", reason);
    report("reset_with_en_high", reason);

    // SHORT EN PULSES
    // Each pulse is shorter than a period: inside the low phase, across a rising edge, and inside
    // the high phase. None may raise an output, and the next wake starts from zero.
    reason = "";
    low_phase();
    en = 1'b0;
    hold_low(5, reason);
    rises = output_rises;
    low_phase();
    en = 1'b1;
    #200ns;
    en = 1'b0;
    hold_low(10, reason);
    low_phase();
    en = 1'b1;
    #600ns;
    en = 1'b0;
    hold_low(10, reason);
    @(posedge clk);
    #100ns;
    en = 1'b1;
    #300ns;
    en = 1'b0;
    hold_low(100, reason);
    if (output_rises != rises) reason = add(reason, $sformatf("%0d output rises after short pulses", output_rises - rises));
    low_phase();
    en = 1'b1;
    wake("wake after short pulses", reason);
    report("short_en_pulse", reason);

    // EN DROPPED DURING PRECHARGE
    reason = "";
    low_phase();
    en = 1'b0;
    hold_low(5, reason);
    low_phase();
    en = 1'b1;
    rises = output_rises;
    watch(BIAS_EDGE + n_pre / 2, bias_at, pre_at, ready_at, reason);
    if (bias_at != BIAS_EDGE || pre_at >= 0 || ready_at >= 0)
      reason = add(reason, $sformatf("before the drop bias_en at edge %0d, pre_n %0d, ready %0d", bias_at, pre_at, ready_at));
    low_phase();
    en = 1'b0;
    #1ns;
    if (!outputs_low()) reason = add(reason, "outputs high 1 ns after en fell");
    hold_low(n_pre + n_settle, reason);
    if (output_rises != rises + 1) reason = add(reason, "pre_n or ready rose after the drop");
    low_phase();
    en = 1'b1;
    wake("wake after the drop", reason);
    report("en_dropped_in_precharge", reason);

    // FSEL CHANGED IN POWER-DOWN
    // fsel moves in the low phase, across a rising edge and in the high phase with en low and the
    // clock running; no output may move, and the next wake starts in the new mode.
    reason = "";
    low_phase();
    en = 1'b0;
    #1ns;
    if (!outputs_low()) reason = add(reason, "outputs high 1 ns after en fell");
    hold_low(5, reason);
    rises = output_rises;
    low_phase();
    fsel = 1'b1;
    hold_low(5, reason);
    low_phase();
    fsel = 1'b0;
    #600ns;
    fsel = 1'b1;
    hold_low(5, reason);
    @(posedge clk);
    #100ns;
    fsel = 1'b0;
    #300ns;
    fsel = 1'b1;
    hold_low(10, reason);
    if (output_rises != rises) reason = add(reason, $sformatf("%0d output rises in power-down", output_rises - rises));
    low_phase();
    en = 1'b1;
    wake("wake after fsel changed in power-down", reason);
    reason = add(reason, mode_timing("wake after fsel changed in power-down", MODE_EDGE));
    report("fsel_changed_in_power_down", reason);

    // SECOND MODE WAKE
    // en alone low for 10 cycles with fsel high: the same edges as the first wake, and mode one
    // edge before bias_en.
    reason = "";
    low_phase();
    en = 1'b0;
    #1ns;
    if (!outputs_low()) reason = add(reason, "outputs high 1 ns after en fell");
    hold_low(10, reason);
    low_phase();
    en = 1'b1;
    wake("second mode wake", reason);
    reason = add(reason, mode_timing("second mode wake", MODE_EDGE));
    bias_at = first_edge(trace_bias, 0, 1'b1);
    pre_at = first_edge(trace_pre, 0, 1'b1);
    ready_at = first_edge(trace_ready, 0, 1'b1);
    if (bias_at != first_bias_at || pre_at != first_pre_at || ready_at != first_ready_at)
      reason = add(reason, $sformatf("edges %0d, %0d, %0d against %0d, %0d, %0d in the first mode",
                                     bias_at, pre_at, ready_at, first_bias_at, first_pre_at, first_ready_at));
    report("second_mode_wake", reason);

    // FSEL CHANGED AWAKE
    // READY in the second mode, then fsel low and high again, each after READY.
    reason = "";
    fsel_change("fsel falling awake", 1'b1, reason);
    fsel_change("fsel rising awake", 1'b1, reason);
    report("fsel_changed_awake", reason);

    // FSEL CHANGED IN PRECHARGE
    // fsel low after edge 17, halfway through the precharge count: the count starts again at the
    // edge where the synchronised fsel changes.
    reason = "";
    low_phase();
    en = 1'b0;
    hold_low(5, reason);
    low_phase();
    en = 1'b1;
    watch(BIAS_EDGE + n_pre / 2, bias_at, pre_at, ready_at, reason);
    if (bias_at != BIAS_EDGE || pre_at >= 0 || ready_at >= 0)
      reason = add(reason, $sformatf("before the change bias_en at edge %0d, pre_n %0d, ready %0d", bias_at, pre_at, ready_at));
    reason = add(reason, mode_timing("wake before the change", MODE_EDGE));
    fsel_change("fsel falling in precharge", 1'b0, reason);
    report("fsel_changed_in_precharge", reason);

    // FSEL WITH EN
    // fsel rises with en, so one edge samples both, then falls with the next en: each wake has
    // full timing, the first with mode from edge 1, the second with mode low throughout.
    reason = "";
    low_phase();
    en = 1'b0;
    hold_low(5, reason);
    low_phase();
    en = 1'b1;
    fsel = 1'b1;
    wake("wake with fsel rising", reason);
    reason = add(reason, mode_timing("wake with fsel rising", MODE_EDGE));
    low_phase();
    en = 1'b0;
    hold_low(5, reason);
    low_phase();
    en = 1'b1;
    fsel = 1'b0;
    wake("wake with fsel falling", reason);
    reason = add(reason, mode_timing("wake with fsel falling", -1));
    report("fsel_with_en", reason);

    // READY AFTER SETTLING
    // Every full wake above, on both models: READY rises no earlier than the output's last sample
    // outside 3 mV.
    if (settled_wakes == 0) settle_reasons = add(settle_reasons, "no wake measured");
    report("ready_after_settle", settle_reasons);
    $display("logic.ready_margin_tt_us = %.2f", worst_margin_us[0]);
    $display("logic.ready_margin_slowest_us = %.2f", worst_margin_us[1]);

    $display("logic.failures = %0d", failures);
    $finish(0);
  end

endmodule
