ramquad output noise
.include cells/rq_afe.spice
.include benches/afe_bench.inc

.control
set num_threads=1

* SUPPLY CURRENT
op
let idd_ua = -i(vsupply)*1e6
print idd_ua

* NOISE FROM 10 TO 100 KHZ
noise v(out) vinput dec 100 10k 100k
setplot noise2
let out_uvrms = onoise_total*1e6
print out_uvrms
.endc
.end
