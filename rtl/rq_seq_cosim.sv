// One-vector wrapper of rq_seq for the d_cosim model in ngspice.
module rq_seq_cosim (
    input  logic [2:0] inputs,   // {clk, rst_n, en}
    output logic [2:0] outputs   // {ready, pre_n, bias_en}
);

  rq_seq sequencer (
      .clk(inputs[2]),
      .rst_n(inputs[1]),
      .en(inputs[0]),
      .bias_en(outputs[0]),
      .pre_n(outputs[1]),
      .ready(outputs[2])
  );

endmodule
