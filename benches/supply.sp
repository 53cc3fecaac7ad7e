ramquad supply current in both power-down states and active
.include cells/rq_afe.spice
.include cells/ramquad.spice
.include benches/top_bench.inc

* INPUT AT MID-SUPPLY
rvin mid vin 1k

* CONTROLS
* 0 to 40 us: en low, rst_n high. 44 to 90 us: rst_n low, en high. Then active.
vclk clk_source 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
ven en_source 0 pwl(0 0 45u 0 45.01u {vdd})
vrst rst_source 0 pwl(0 {vdd} 44u {vdd} 44.01u 0 90u 0 90.01u {vdd})

.control
set num_threads=1
save i(vsupply) v(ready) v(mid)
tran 0.1u 400u 0 0.2u
meas tran idd_en_low avg i(vsupply) from=20u to=40u
meas tran idd_reset avg i(vsupply) from=65u to=85u
meas tran idd_active avg i(vsupply) from=340u to=400u
meas tran ready_at when v(ready)=v(mid) rise=1
let pd_en_low_na = -idd_en_low*1e9
let pd_reset_na = -idd_reset*1e9
let pd_na = (pd_en_low_na + pd_reset_na + abs(pd_en_low_na - pd_reset_na))/2
let ready_us = ready_at*1e6
let active_ua = -idd_active*1e6
print pd_en_low_na pd_reset_na pd_na active_ua ready_us
.endc
.end
