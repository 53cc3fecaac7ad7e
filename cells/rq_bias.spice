.subckt rq_bias vdda vssa iref en trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ibuf
.ends
