ramquad distortion for 50 mVpp at the corner's own f0
.include cells/rq_afe.spice
.include cells/ramquad.spice
.include benches/top_bench.inc

* INPUT SINE
* Starts at 150 us, after READY; its frequency is set to the measured f0 below.
vsignal vin_source 0 sin({vdd/2} 25m 40k 150u)
rvin vin_source vin 1k

* CONTROLS
vrst rst_source 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
ven en_source 0 pwl(0 0 10u 0 10.01u {vdd})

* AC COPY FOR F0
* d_cosim holds the sequencer's outputs at zero outside a transient, so f0 is taken from an
* rq_afe copy with static controls at the same trim code, powered down for the transient.
bref_ac vdda iref_ac i = 1u*(temper+273.15)/300.15
rref_ac iref_ac 0 100meg
vbias_ac bias_ac_source 0 {vdd}
rbias_ac bias_ac_source bias_ac 1k
vpre_ac pre_ac_source 0 {vdd}
rpre_ac pre_ac_source pre_ac 1k
vin_ac vin_ac_source 0 dc {vdd/2} ac 1
rvin_ac vin_ac_source vin_ac 1k
xac vdda 0 vin_ac vcm iref_ac bias_ac pre_ac trim0 trim1 trim2 trim3 trim4 out_ac rq_afe
cadc_ac out_ac 0 2p

.control
set num_threads=1

* CORNER F0
op
let half = v(mid)
set level = $&half
ac dec 400 4k 400k
meas ac peak max vdb(out_ac)
let edge = peak - 3
meas ac low when vdb(out_ac)=edge rise=1
meas ac high when vdb(out_ac)=edge fall=1
let f0_hz = sqrt(low*high)
let f0_khz = f0_hz/1e3
print f0_khz

* SINE AT F0
set f0_value = $&f0_hz
alter @vsignal[sin] = [ $level 0.025 $f0_value 150u ]
alter vbias_ac dc = 0
save v(out) v(ready)
tran 0.1u 950u 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(out) v(ready)
.endc
.end
