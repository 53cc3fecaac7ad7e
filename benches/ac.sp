ramquad ac response at mid code
.include cells/rq_afe.spice
.include benches/afe_bench.inc

* MODE
* fsel = 1 selects the second centre frequency, 58 kHz.
.param fsel=0
.csparam target_khz={40 + 18*fsel}

* SOLVER
* KLU takes about a third off the extracted core's run with the same figures. .noise cannot use
* it, so the noise decks keep ngspice's default solver.
.option klu

.control
set num_threads=1

* SUPPLY CURRENT
op
let idd_ua = -i(vsupply)*1e6
print idd_ua

* RESPONSE
ac dec 400 4k 400k
meas ac peak max vdb(out)
let edge = peak - 3
meas ac low when vdb(out)=edge rise=1
meas ac high when vdb(out)=edge fall=1
let f0_khz = sqrt(low*high)/1e3
let f0_err_pct = abs(f0_khz/target_khz - 1)*100
let q = sqrt(low*high)/(high - low)
let peak_gain_db = peak
print f0_khz f0_err_pct q peak_gain_db

* RESPONSE RECORD
* Read by scripts/plots.py.
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt vdb(out)
.endc
.end
