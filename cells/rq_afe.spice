.subckt rq_afe vdda vssa vin vcm iref bias_en mode pre_n trim0 trim1 trim2 trim3 trim4 out

* BLOCKS
xbias vdda vssa iref bias_en mode trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ibuf rq_bias
xcore vdda vssa vin vcm pre_n ib1 ib2 ib3 bp lp rq_core
* unity gain: the buffer's inverting input is tied to out here
xbuf vdda vssa bp out out ibuf bias_en rq_buf

* ESTIMATED WIRE LOADS
* Routes between the blocks at about 0.1 fF/um. The core's own wiring comes from its extraction;
* bp keeps the route from the core's bp port to the buffer, and lp stays inside the core.
cwire_bp bp vssa 15f
cwire_out out vssa 30f
cwire_vin vin vssa 20f
cwire_vcm vcm vssa 40f
cwire_ib1 ib1 vssa 20f
cwire_ib2 ib2 vssa 20f
cwire_ib3 ib3 vssa 20f
cwire_ibuf ibuf vssa 30f
cwire_pre pre_n vssa 20f
cwire_en bias_en vssa 30f
cwire_mode mode vssa 30f

.ends
