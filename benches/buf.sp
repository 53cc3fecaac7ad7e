rq_buf loop gain, supply current and noise in unity gain

* SUPPLY AND BIAS
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vpin vdda vbuf 0  $ the buffer's own pin, ib excluded
Bib vdda ibn I = 1u*(temper+273.15)/300.15
Rib vdda ibn 100meg
Ven enable 0 {vdd}
Ren enable en 1k

* INPUT AT MID-SUPPLY
Vin vsource 0 dc {vdd/2} ac 0
Rin vsource inp 1k

* BUFFER WITH ADC LOAD
Xbuf vbuf vssa inp inn out ibn en rq_buf
Cload out vssa 2p

* LOOP BREAK
Vinject inn out dc 0 ac 0
Iinject 0 inn dc 0 ac 0

.control
* SUPPLY CURRENT
op
let idd_ua = i(vpin)*1e6
echo "idd_ua = $&idd_ua"

* VOLTAGE INJECTION
alter vinject acmag=1
ac dec 40 1k 100meg
let tvolt = -v(out)/v(inn)
set voltplot = $curplot

* CURRENT INJECTION
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1k 100meg
let tcurrent = i(vinject)/(1 - i(vinject))

* LOOP GAIN
* Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2), on a MHz scale.
let tv = {$voltplot}.tvolt
let loop = (tv*tcurrent - 1)/(tv + tcurrent + 2)
let loopdb = db(loop)
let margin = 180 + 180/pi*cph(loop)
let megahertz = frequency/1e6
setscale megahertz
meas ac gbw_mhz when loopdb=0 fall=1
meas ac pm_deg find margin at=gbw_mhz

* OUTPUT NOISE
alter iinject acmag=0
alter vin acmag=1
noise v(out) vin dec 20 10k 100k
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
