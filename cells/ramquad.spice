.subckt ramquad vdda vssa vin vcm iref en clk rst_n fsel trim0 trim1 trim2 trim3 trim4 out ready ref_en

* ANALOG
xafe vdda vssa vin vcm iref bias_en mode pre_n trim0 trim1 trim2 trim3 trim4 out rq_afe

* SEQUENCER
* The including deck defines rq_seq_model, the d_cosim model that loads the Verilator
* library, because only the deck knows the project's root.
ainputs [clk rst_n en fsel] [clk_d rst_n_d en_d fsel_d] rq_input_bridge
asequencer [clk_d rst_n_d en_d fsel_d] [ready_d pre_n_d bias_en_d mode_d] rq_seq_model
aoutputs [ready_d pre_n_d bias_en_d mode_d] [ready_o pre_n_o bias_en_o mode_o] rq_output_bridge
.model rq_input_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model rq_output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

* OUTPUT DRIVERS
* The bridges are ideal, so each output leaves through the resistance of a small cell driver.
rready ready_o ready 2k
rpre pre_n_o pre_n 2k
rbias bias_en_o bias_en 2k
rmode mode_o mode 2k
rref bias_en ref_en 2k

.ends
