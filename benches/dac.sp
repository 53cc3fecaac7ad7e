ramquad bias DAC: ib1 over the 32 trim codes

* SUPPLIES
vsupply vdda 0 {vdd}
vmid mid 0 {vdd/2}

* MODE PIN
.param fsel=0
.csparam mode_level={fsel}
vmode mode_source 0 {vdd*fsel}
rmode mode_source mode 1k

* PTAT REFERENCE
bref vdda iref i = 1u*(temper+273.15)/300.15
rref iref 0 100meg

* ENABLE AND TRIM PINS
ven en_source 0 {vdd}
ren en_source en 1k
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
xbias vdda 0 iref en mode trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ibuf rq_bias

* OTA1 LOAD ON IB1
vmeas1 ib1 load1 0
xload1a vdda 0 mid mid mid load1 rq_ota
xload1b vdda 0 mid mid mid load1 rq_ota
xload1c vdda 0 mid mid mid load1 rq_ota
xload1d vdda 0 mid mid mid load1 rq_ota

* OTA2 LOAD ON IB2
vmeas2 ib2 load2 0
xload2a vdda 0 mid mid mid load2 rq_ota
xload2b vdda 0 mid mid mid load2 rq_ota
xload2c vdda 0 mid mid mid load2 rq_ota
xload2d vdda 0 mid mid mid load2 rq_ota

* OTA3 LOAD ON IB3
vmeas3 ib3 load3 0
xload3a vdda 0 mid mid mid load3 rq_ota
xload3b vdda 0 mid mid mid load3 rq_ota

* BUFFER LOAD ON IBUF
* The buffer's bias input alone, a copy of rq_buf's diode XMB. ibuf is a mirror branch of its
* own, so I1 does not depend on its load, and the whole buffer's unity-gain loop took 900 of the
* 1090 Newton iterations of every operating point.
vmeasbuf ibuf loadbuf 0
xbufferinput loadbuf loadbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OPTIONS
* Every operating point needs gmin stepping, so its direct Newton iteration is skipped.
.option noopiter klu

.control
set num_threads=1
op
setplot const
let high = op1.vdda

* CODE SWEEP
* Every code starts from an empty plot list, so a failed operating point leaves no old
* current behind and voids the run.
let current = vector(32)
let code = 0
while code < 32
  let rest = code
  let bit0 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let bit1 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let bit2 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let bit3 = rest - 2*floor(rest/2)
  let bit4 = floor(rest/2)
  let level = bit0*high
  alter vtrim0 dc = $&level
  let level = bit1*high
  alter vtrim1 dc = $&level
  let level = bit2*high
  alter vtrim2 dc = $&level
  let level = bit3*high
  alter vtrim3 dc = $&level
  let level = bit4*high
  alter vtrim4 dc = $&level
  destroy all
  op
  let current[code] = i(vmeas1)
  let code = code + 1
end
print current

* OTHER MODE AT MID CODE
* The mode pin goes to the level that the bench's fsel does not give, for one more operating
* point at code 16.
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
let level = high
alter vtrim4 dc = $&level
let level = (1 - mode_level)*high
alter vmode dc = $&level
destroy all
op
let other_mode = i(vmeas1)

* FIGURES
let mid_code = current[16]
let down_pct = (mid_code - current[0])/mid_code*100
let up_pct = (current[31] - mid_code)/mid_code*100
let step = current[1,31] - current[0,30]
let step_pct = vecmax(abs(step))/mid_code*100
let step_local_pct = vecmax(abs(step)/current[0,30])*100
let high_mode = mode_level*mid_code + (1 - mode_level)*other_mode
let low_mode = mode_level*other_mode + (1 - mode_level)*mid_code
let mode_ratio = high_mode/low_mode
print down_pct up_pct step_pct step_local_pct mode_ratio
.endc

.end
