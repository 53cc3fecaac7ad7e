ramquad wake-up twice from power-down
.include cells/rq_afe.spice
.include cells/ramquad.spice
.include benches/top_bench.inc

* INPUT AT MID-SUPPLY
rvin mid vin 1k

* CONTROLS
* The clock stays stopped for the first 20 us of power-down, so the sequencer sees no
* edge before en rises. The second wake follows a power-down with en alone low.
vrst rst_source 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 20u 10n 10n 490n 1u)
ven en_source 0 pwl(0 0 30u 0 30.01u {vdd} 300u {vdd} 300.01u 0 330u 0 330.01u {vdd})

.control
set num_threads=1
save v(en) v(ref_en) v(xdut.pre_n) v(ready) v(out)
tran 0.1u 600u 0 0.2u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(ref_en) v(xdut.pre_n) v(ready) v(out)
.endc
.end
