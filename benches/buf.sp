rq_buf loop gain, supply current and noise in unity gain

* SUPPLY AND BIAS
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vpin vdda vbuf 0  $ the buffer's own pin, ib excluded
Bib vdda ibn I = 1u*(temper+273.15)/300.15
Rib vdda ibn 100meg
Ven enable 0 {vdd}
Ren enable en 1k

* MODE
* The large-signal run is at the mode's frequency; the header sets fsel.
.param fsel=0
.csparam sine_hz={40e3 + 18e3*fsel}
.csparam sine_mid_v={vdd/2}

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

* LARGE SIGNAL
* At 40 to 58 kHz the loop gain is only about 30, and the buffer's distortion, its open loop's over
* that gain, is some 30 dB above what its static transfer gives. So each amplitude (mV) runs as
* a sine near the mode's frequency from mid-supply, and the output's first three harmonics are
* read over 4 periods after the first. The period is a whole number of 0.1 us steps, because
* tran takes its times as six-digit text and a window off by a part in 1e5 leaks the 0.9 V mean
* into the harmonics.
* Vectors belong to the plot that was current when they were set, so the frequency goes on as
* text, which the source takes too.
foreach amplitude 50 100 200 300 400
  let points = floor(1e7/sine_hz + 0.5)
  let run_hz = 1e7/points
  let tstart = points*1e-7
  let tstop = 5*points*1e-7
  let volts = $amplitude/1000
  set hertz = "$&run_hz"
  alter @vin[sin] = [ $&sine_mid_v $&volts $hertz 0 ]
  tran 0.1u $&tstop $&tstart 25n
  linearize v(out)
  * the last point repeats the first one four periods on
  let last = length(time) - 2
  let y = v(out)[0,last] - mean(v(out)[0,last])
  let phase = 2*pi*$hertz*time[0,last]
  let h1 = 2*sqrt(mean(y*sin(phase))^2 + mean(y*cos(phase))^2)
  let h2 = 2*sqrt(mean(y*sin(2*phase))^2 + mean(y*cos(2*phase))^2)
  let h3 = 2*sqrt(mean(y*sin(3*phase))^2 + mean(y*cos(3*phase))^2)
  let sine_h1_mv_$amplitude = h1*1e3
  let sine_hd2_dbc_$amplitude = 20*log10(h2/h1)
  let sine_hd3_dbc_$amplitude = 20*log10(h3/h1)
  print sine_h1_mv_$amplitude sine_hd2_dbc_$amplitude sine_hd3_dbc_$amplitude
end
.endc
.end
