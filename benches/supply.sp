ramquad supply current with the gate-level sequencer, in both power-down states and active
.include cells/rq_afe.spice
.include cells/rq_seq_gates.spice
.include cells/ramquad_gates.spice
.include build/cells/rq_seq_kit_cells.spice
.include benches/top_bench.inc

* INPUT AT MID-SUPPLY
rvin mid vin 1k

* CONTROLS
* 0 to 40 us: en low, rst_n high. 44 to 90 us: rst_n low, en high. Then active.
* The clock's 10 ns edges are drawn in 1 ns steps, so that every edge gets time points and
* the cells' crowbar current is counted. A pulse edge is stepped over and reads less than half.
vclk clk_source 0 pwl(0 0 500n 0 501n {0.1*vdd} 502n {0.2*vdd} 503n {0.3*vdd} 504n {0.4*vdd} 505n {0.5*vdd} 506n {0.6*vdd} 507n {0.7*vdd} 508n {0.8*vdd} 509n {0.9*vdd} 510n {vdd}
+ 1000n {vdd} 1001n {0.9*vdd} 1002n {0.8*vdd} 1003n {0.7*vdd} 1004n {0.6*vdd} 1005n {0.5*vdd} 1006n {0.4*vdd} 1007n {0.3*vdd} 1008n {0.2*vdd} 1009n {0.1*vdd} 1010n 0 1500n 0) r=500n
ven en_source 0 pwl(0 0 45u 0 45.01u {vdd})
vrst rst_source 0 pwl(0 {vdd} 44u {vdd} 44.01u 0 90u 0 90.01u {vdd})

.control
set num_threads=1
save i(vsupply) i(v.xdut.vlogic) v(ready) v(mid)
tran 0.1u 400u 0 0.2u
meas tran idd_en_low avg i(vsupply) from=20u to=40u
meas tran idd_reset avg i(vsupply) from=65u to=85u
meas tran idd_active avg i(vsupply) from=340u to=400u
meas tran ready_at when v(ready)=v(mid) rise=1
meas tran logic_en_low avg i(v.xdut.vlogic) from=20u to=40u
meas tran logic_reset avg i(v.xdut.vlogic) from=65u to=85u
meas tran logic_active avg i(v.xdut.vlogic) from=340u to=400u
let pd_en_low_na = -idd_en_low*1e9
let pd_reset_na = -idd_reset*1e9
let pd_na = (pd_en_low_na + pd_reset_na + abs(pd_en_low_na - pd_reset_na))/2
let ready_us = ready_at*1e6
let active_ua = -idd_active*1e6
let logic_en_low_na = logic_en_low*1e9
let logic_reset_na = logic_reset*1e9
let logic_active_ua = logic_active*1e6
print pd_en_low_na pd_reset_na pd_na active_ua ready_us logic_en_low_na logic_reset_na logic_active_ua
.endc
.end
