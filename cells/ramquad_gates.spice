.subckt ramquad vdda vssa vin vcm iref en clk rst_n trim0 trim1 trim2 trim3 trim4 out ready ref_en

* ANALOG
xafe vdda vssa vin vcm iref bias_en pre_n trim0 trim1 trim2 trim3 trim4 out rq_afe

* SEQUENCER
* The flow's cells at transistor level in place of d_cosim, so that the supply current counts
* their leakage and the gated clock. Only the supply bench includes this file in place of
* ramquad.spice. The cells drive the outputs themselves, and vlogic
* gives their own share of the current.
vlogic vdda vdd_logic 0
xsequencer vdd_logic vssa clk rst_n en bias_en pre_n ready rq_seq_gates
rref bias_en ref_en 2k

.ends
