ramquad output noise
.include cells/rq_afe.spice
.include benches/afe_bench.inc

* MODE
* fsel = 1 selects the second centre frequency, 58 kHz.
.param fsel=0
.csparam fsel_set={fsel}

.control
set num_threads=1

* SUPPLY CURRENT
op
let idd_ua = -i(vsupply)*1e6
print idd_ua

* NOISE FROM F0 / 4 TO 2.5 F0
* 10 to 100 kHz at 40 kHz, 14.5 to 145 kHz at 58 kHz.
if fsel_set > 0.5
  noise v(out) vinput dec 100 14.5k 145k
else
  noise v(out) vinput dec 100 10k 100k
end
setplot noise2
let out_uvrms = onoise_total*1e6
print out_uvrms
.endc
.end
