* SUPPLY
vsupply vdda 0 {vdd}

* MID-SUPPLY REFERENCE
vmid mid 0 {vdd/2}
rvcm mid vcm 10k

* INPUT
vinput vin_source 0 dc {vdd/2} ac 1
rvin vin_source vin 1k

* PTAT REFERENCE
bref vdda iref i = 1u*(temper+273.15)/300.15
rref iref 0 100meg

* STATIC CONTROLS
vbias bias_source 0 {vdd}
rbias bias_source bias_en 1k
vpre pre_source 0 {vdd}
rpre pre_source pre_n 1k

* MODE PIN
* fsel selects the second centre frequency; the deck or the command's header sets it.
vmode mode_source 0 {vdd*fsel}
rmode mode_source mode 1k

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

* FILTER AND ADC LOAD
xdut vdda 0 vin vcm iref bias_en mode pre_n trim0 trim1 trim2 trim3 trim4 out rq_afe
cadc out 0 2p
