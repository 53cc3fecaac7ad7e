ramquad biquad core: centre frequency, Q and peak gain

* SUPPLIES
Vdd vdda 0 {vdd}
Vmid mid 0 {vdd/2}
Vhigh high 0 {vdd}

* PTAT BIAS
* Each source's 100 V Early voltage matches a 1 uA reference with 100 MOhm.
B1 vdda ib1 I = 250n*(temper+273.15)/300.15
R1 vdda ib1 400Meg
B2 vdda ib2 I = 250n*(temper+273.15)/300.15
R2 vdda ib2 400Meg
* I3 in the bias bank's ratio: ib3 is 1.023 times a quarter of ib1, as the bias bench prints.
B3 vdda ib3 I = 63.9n*(temper+273.15)/300.15
R3 vdda ib3 1.565G

* COMMON MODE AND INPUT
Rvcm mid vcm 10k
Vsig sig 0 dc {vdd/2} ac 1
Rin sig vin 1k

* PRECHARGE RELEASED
Rpre high pre_n 1k

Xcore vdda 0 vin vcm pre_n ib1 ib2 ib3 bp lp rq_core

* BUFFER INPUT AND ROUTE
* The loads that the analog top adds to the core's bp port.
Cbuffer bp 0 50f
Cwirebp bp 0 15f

* SOLVER
.option klu

.control
ac dec 400 1k 1Meg
let response = db(v(bp)/v(vin))
let kilohertz = real(frequency)/1e3
let slope = deriv(response)
meas ac peak_gain_db max response
meas ac f0_khz find kilohertz when slope=0
let edge = peak_gain_db - 3.0103
meas ac band_low_khz find kilohertz when response=edge rise=1
meas ac band_high_khz find kilohertz when response=edge fall=1
let q = f0_khz/(band_high_khz - band_low_khz)
print q
.endc

.end
