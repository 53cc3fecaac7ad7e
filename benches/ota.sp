ramquad OTA unit: transconductance, gain, mirror pole, offset and supply current

* SUPPLIES
Vdd vdda 0 {vdd}
Vunit vunit 0 {vdd}
Vmid mid 0 {vdd/2}

* PTAT BIAS
* Each source's 100 V Early voltage matches a 1 uA reference with 100 MOhm.
Bunit vunit ibunit I = 62.5n*(temper+273.15)/300.15
Runit vunit ibunit 1.6G
Bgain vdda ibgain I = 62.5n*(temper+273.15)/300.15
Rgain vdda ibgain 1.6G
Bload2 vdda ibload2 I = 250n*(temper+273.15)/300.15
Rload2 vdda ibload2 400Meg
Bload3 vdda ibload3 I = 62.5n*(temper+273.15)/300.15
Rload3 vdda ibload3 1.6G

* SHORT-CIRCUIT TRANSCONDUCTANCE
Vsigunit sigunit 0 dc {vdd/2} ac 1
Rinpunit sigunit inpunit 1k
Rinnunit mid innunit 1k
Xunit vunit 0 inpunit innunit outunit ibunit rq_ota
Vshort outunit mid dc 0
Hgm gmus 0 Vshort 1e6

* OPEN-LOOP GAIN
* The inductor closes the loop at DC only, so the output sits at mid-supply.
Vsiggain siggain 0 dc {vdd/2} ac 1
Rinpgain siggain inpgain 1k
Rinngain mid inngain 1k
Xgain vdda 0 inpgain inngain outgain ibgain rq_ota
Lfeedback outgain inngain 1e12

* CORE LOAD ON BP
Xload2a vdda 0 outgain mid mid ibload2 rq_ota
Xload2b vdda 0 outgain mid mid ibload2 rq_ota
Xload2c vdda 0 outgain mid mid ibload2 rq_ota
Xload2d vdda 0 outgain mid mid ibload2 rq_ota
Xload3a vdda 0 mid outgain mid ibload3 rq_ota
Xload3b vdda 0 mid outgain mid ibload3 rq_ota
Cbp outgain 0 20p

* SYSTEMATIC OFFSET
* A unity-gain follower at mid-supply: its output sits one input offset from mid.
Boffset vdda iboffset I = 62.5n*(temper+273.15)/300.15
Roffset vdda iboffset 1.6G
Xoffset vdda 0 mid outoffset outoffset iboffset rq_ota

* SOLVER
.option klu

.control
op
let offset_mv = 1000*(v(outoffset)-v(mid))
print offset_mv

* supply current of the unit and its bias
* From the operating point: a transient on the extracted unit stopped at 6 ns with "timestep
* too small" at tt, from the 1e12 H loop inductor, and the unit holds no dynamic current.
let idd_ua = -i(Vunit)*1e6
print idd_ua
ac dec 50 0.1 100Meg
meas ac gm_us find vr(gmus) at=100
let openloop = mag(v(outgain)/(v(inpgain)-v(inngain)))
meas ac gain find openloop at=0.1

* mirror pole: diode node phase 45 degrees behind its low-frequency phase
let response = v(xunit.mirror)/v(xunit.mirror)[0]
let lag = -180/pi*cph(response)
let megahertz = real(frequency)/1e6
meas ac fp_mhz find megahertz when lag=45

.endc

.end
