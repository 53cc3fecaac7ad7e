// One-vector wrapper of rq_seq for the d_cosim model in ngspice.
module rq_seq_cosim (
    input  logic [3:0] inputs,   // {clk, rst_n, en, fsel}
    output logic [3:0] outputs   // {ready, pre_n, bias_en, mode}
);

  rq_seq sequencer (
      .clk(inputs[3]),
      .rst_n(inputs[2]),
      .en(inputs[1]),
      .fsel(inputs[0]),
      .mode(outputs[0]),
      .bias_en(outputs[1]),
      .pre_n(outputs[2]),
      .ready(outputs[3])
  );

endmodule
