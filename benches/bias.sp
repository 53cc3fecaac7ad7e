ramquad bias start-up from power-down, with power-down and active supply current

* SUPPLIES
* The bias block has its own supply and ground sources, and the loads have theirs.
vsupply vdda 0 {vdd}
vground vssa 0 0
vload vload 0 {vdd}
vmid mid 0 {vdd/2}

* ENABLE
* Power-down to 10 us, active to 90 us, then power-down again.
ven en_source 0 pwl(0 0 10u 0 10.01u {vdd} 90u {vdd} 90.01u 0)
ren en_source en 1k

* MODE PIN
* fsel's level to 70 us, then the other mode's, which the second power-down window keeps.
.param fsel=0
vmode mode_source 0 pwl(0 {vdd*fsel} 70u {vdd*fsel} 70.01u {vdd*(1-fsel)})
rmode mode_source mode 1k

* PTAT REFERENCE GATED BY THE ENABLE
bref vdda irefsource i = 1u*(temper+273.15)/300.15 * min(max((v(en)-{0.3*vdd})/{0.4*vdd}, 0), 1)
vmeasref irefsource iref 0
rref iref 0 100meg

* TRIM PINS AT MID CODE
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 {vdd}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

* BIAS BLOCK
xbias vdda vssa iref en mode trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ibuf rq_bias

* OTA1 LOAD ON IB1
vmeas1 ib1 load1 0
xload1a vload 0 mid mid mid load1 rq_ota
xload1b vload 0 mid mid mid load1 rq_ota
xload1c vload 0 mid mid mid load1 rq_ota
xload1d vload 0 mid mid mid load1 rq_ota

* OTA2 LOAD ON IB2
vmeas2 ib2 load2 0
xload2a vload 0 mid mid mid load2 rq_ota
xload2b vload 0 mid mid mid load2 rq_ota
xload2c vload 0 mid mid mid load2 rq_ota
xload2d vload 0 mid mid mid load2 rq_ota

* OTA3 LOAD ON IB3
vmeas3 ib3 load3 0
xload3a vload 0 mid mid mid load3 rq_ota
xload3b vload 0 mid mid mid load3 rq_ota

* BUFFER LOAD ON IBUF
vmeasbuf ibuf loadbuf 0
xbuffer vload 0 mid bufout bufout loadbuf en rq_buf
cbuffer bufout 0 2p

* LOAD DIODE REPLICAS
* Each load's gate voltage at 0.98 and 1.02 of its final unit current, from one operating point
* after the transient. These sources feed copies of the loads only, never the bias block.
iunit1low vload unit1low 0
iunit1high vload unit1high 0
xunit1low vload 0 mid mid mid unit1low rq_ota
xunit1high vload 0 mid mid mid unit1high rq_ota
iunit3low vload unit3low 0
iunit3high vload unit3high 0
xunit3low vload 0 mid mid mid unit3low rq_ota
xunit3high vload 0 mid mid mid unit3high rq_ota
* rq_buf's ib line draws current through its diode XMB alone.
iunitbuflow vload unitbuflow 0
iunitbufhigh vload unitbufhigh 0
xunitbuflow unitbuflow unitbuflow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunitbufhigh unitbufhigh unitbufhigh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gear integration, because trapezoidal ringing on the load currents reads as a 4% error.
.option method=gear klu

.control
set num_threads=1
save i(vsupply) i(vground) i(vmeas1) i(vmeas2) i(vmeas3) i(vmeasbuf) i(vmeasref) v(en) v(mode) v(mid)
+ v(load1) v(load2) v(load3) v(loadbuf) v(unit1low) v(unit1high) v(unit3low) v(unit3high) v(unitbuflow) v(unitbufhigh)
tran 10n 130u 0 50n

* FINAL CURRENTS
meas tran final1 avg i(vmeas1) from=60u to=70u
meas tran final2 avg i(vmeas2) from=60u to=70u
meas tran final3 avg i(vmeas3) from=60u to=70u
meas tran finalbuf avg i(vmeasbuf) from=60u to=70u
meas tran finalref avg i(vmeasref) from=60u to=70u

* GATE LINES AT THE END
meas tran line1 avg v(load1) from=60u to=70u
meas tran line2 avg v(load2) from=60u to=70u
meas tran line3 avg v(load3) from=60u to=70u
meas tran linebuf avg v(loadbuf) from=60u to=70u
meas tran en_rise when v(en)=v(mid) rise=1

* CURRENTS AND GATE LINES AFTER THE MODE FLIP
meas tran flipped1 avg i(vmeas1) from=80u to=90u
meas tran flipped2 avg i(vmeas2) from=80u to=90u
meas tran flipped3 avg i(vmeas3) from=80u to=90u
meas tran flippedbuf avg i(vmeasbuf) from=80u to=90u
meas tran flippedline1 avg v(load1) from=80u to=90u
meas tran flippedline2 avg v(load2) from=80u to=90u
meas tran flippedline3 avg v(load3) from=80u to=90u
meas tran flippedlinebuf avg v(loadbuf) from=80u to=90u
meas tran mode_flip when v(mode)=v(mid) cross=1

* GATE VOLTAGE WINDOWS
* Each load's diode at 0.98 and 1.02 of its final unit current: half the voltage between the two
* is the gate voltage error that means a 2% current error. ib1 and ib2 have four units each, ib3
* two, ibuf the buffer's one diode. ib2's units equal ib1's, and so does its current.
let share = final1/4*0.98
alter iunit1low dc = $&share
let share = final1/4*1.02
alter iunit1high dc = $&share
let share = final3/2*0.98
alter iunit3low dc = $&share
let share = final3/2*1.02
alter iunit3high dc = $&share
let share = finalbuf*0.98
alter iunitbuflow dc = $&share
let share = finalbuf*1.02
alter iunitbufhigh dc = $&share
op
let window1 = (v(unit1high) - v(unit1low))/2
let window3 = (v(unit3high) - v(unit3low))/2
let windowbuf = (v(unitbufhigh) - v(unitbuflow))/2
setplot tran1

* GATE VOLTAGE WINDOWS AFTER THE MODE FLIP
* The same diodes at 0.98 and 1.02 of the currents after the flip, in a second operating point.
let share = flipped1/4*0.98
alter iunit1low dc = $&share
let share = flipped1/4*1.02
alter iunit1high dc = $&share
let share = flipped3/2*0.98
alter iunit3low dc = $&share
let share = flipped3/2*1.02
alter iunit3high dc = $&share
let share = flippedbuf*0.98
alter iunitbuflow dc = $&share
let share = flippedbuf*1.02
alter iunitbufhigh dc = $&share
op
let window1 = (v(unit1high) - v(unit1low))/2
let window3 = (v(unit3high) - v(unit3low))/2
let windowbuf = (v(unitbufhigh) - v(unitbuflow))/2
setplot tran1

* START-UP
* Each line's error is in units of its window, and the worst of the four is taken. It is zeroed
* from 69 us on, so that its last crossing of 1 lies in the active phase.
let error1 = abs(v(load1) - line1)/op1.window1
let error2 = abs(v(load2) - line2)/op1.window1
let error3 = abs(v(load3) - line3)/op1.window3
let errorbuf = abs(v(loadbuf) - linebuf)/op1.windowbuf
let error12 = (error1 + error2 + abs(error1 - error2))/2
let error3buf = (error3 + errorbuf + abs(error3 - errorbuf))/2
let error = (error12 + error3buf + abs(error12 - error3buf))/2
let error = error * (time lt 69u)
meas tran settled when error=1 cross=last
let start_us = (settled - en_rise)*1e6
let error1 = error1 * (time lt 69u)
let error3 = error3 * (time lt 69u)
let errorbuf = errorbuf * (time lt 69u)
meas tran settled1 when error1=1 cross=last
meas tran settled3 when error3=1 cross=last
meas tran settledbuf when errorbuf=1 cross=last
let start1_us = (settled1 - en_rise)*1e6
let start3_us = (settled3 - en_rise)*1e6
let startbuf_us = (settledbuf - en_rise)*1e6
let window1_mv = op1.window1*1e3
let window3_mv = op1.window3*1e3
let windowbuf_mv = op1.windowbuf*1e3

* MODE SETTLING
* As the start-up, from the mode pin's flip to every line within its window of its current
* after the flip, zeroed from 89 us on.
let error1 = abs(v(load1) - flippedline1)/op2.window1
let error2 = abs(v(load2) - flippedline2)/op2.window1
let error3 = abs(v(load3) - flippedline3)/op2.window3
let errorbuf = abs(v(loadbuf) - flippedlinebuf)/op2.windowbuf
let error12 = (error1 + error2 + abs(error1 - error2))/2
let error3buf = (error3 + errorbuf + abs(error3 - errorbuf))/2
let error = (error12 + error3buf + abs(error12 - error3buf))/2
let error = error * (time lt 89u)
meas tran mode_settled when error=1 cross=last
let mode_settle_us = (mode_settled - mode_flip)*1e6

* SUPPLY CURRENT
meas tran idd_before avg i(vsupply) from=4u to=9u
meas tran iss_before avg i(vground) from=4u to=9u
* After en falls, the long pfet drains recharge for about 30 us, drawing tens of nA, so the
* second window starts 30 us after the fall. The mode pin stays flipped there, so one of the two
* windows has it high.
meas tran idd_after avg i(vsupply) from=120u to=130u
meas tran iss_after avg i(vground) from=120u to=130u
meas tran idd_active avg i(vsupply) from=60u to=70u
let pd_before = (abs(idd_before) + abs(iss_before) + abs(abs(idd_before) - abs(iss_before)))/2
let pd_after = (abs(idd_after) + abs(iss_after) + abs(abs(idd_after) - abs(iss_after)))/2
let pd_na = (pd_before + pd_after + abs(pd_before - pd_after))/2*1e9
let active_ua = -idd_active*1e6
let ib1_na = final1*1e9
let ib2_na = final2*1e9
let ib3_na = final3*1e9
let ibuf_na = finalbuf*1e9
* ib1 over its ideal share of the PTAT source, (42 + 16) / 56 / 4 at code 16, so the bias
* chain's own drift over temperature and supply reads directly. At fsel = 1 it also holds the
* mode's ratio, 1.4644 at tt.
let ib1_share = final1/finalref*4*56/58
* ib1 in the other mode, after the flip
let ib1_flipped_na = flipped1*1e9
print start_us start1_us start3_us startbuf_us window1_mv window3_mv windowbuf_mv
print pd_na active_ua ib1_na ib2_na ib3_na ibuf_na ib1_share mode_settle_us ib1_flipped_na
.endc

.end
