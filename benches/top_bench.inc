* SUPPLY
vsupply vdda 0 {vdd}

* MID-SUPPLY REFERENCE
vmid mid 0 {vdd/2}
rvcm mid vcm 10k

* PTAT REFERENCE GATED BY REF_EN
* The chip's reference turns on with ref_en over about 0.4 vdd of its swing.
bref vdda iref i = 1u*(temper+273.15)/300.15 * min(max((v(ref_en)-{0.3*vdd})/{0.4*vdd}, 0), 1)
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

* LOGIC PINS
ren en_source en 1k
rrst rst_source rst_n 1k
rclk clk_source clk 1k
rfsel fsel_source fsel 1k
cen en 0 10f
crst rst_n 0 10f
cclk clk 0 10f
cfsel fsel 0 10f

* FILTER WITH SEQUENCER AND ADC LOAD
.model rq_seq_model d_cosim simulation="$ROOT/build/rq_seq_cosim.so"
xdut vdda 0 vin vcm iref en clk rst_n fsel trim0 trim1 trim2 trim3 trim4 out ready ref_en ramquad
cadc out 0 2p
cready ready 0 20f
