.subckt rq_core vdda vssa vin vcm pre_n ib1 ib2 ib3 bp lp

* OTA3
* Two units sharing I3, each at half the density of the integrators' units. A single unit's gm
* mismatch set most of Q's spread; two halve its variance. The lower density raises gm over I by
* about 1%, which the bias bank's ib3 takes back. Their mirror pole near 2 MHz only adds about
* -0.02 pF on bp, because OTA3 damps the loop rather than integrating.
XOTA3A vdda vssa vin bp bp ib3 rq_ota
XOTA3B vdda vssa vin bp bp ib3 rq_ota

* OTA1
XOTA1A vdda vssa vcm lp bp ib1 rq_ota
XOTA1B vdda vssa vcm lp bp ib1 rq_ota
XOTA1C vdda vssa vcm lp bp ib1 rq_ota
XOTA1D vdda vssa vcm lp bp ib1 rq_ota

* OTA2
XOTA2A vdda vssa bp vcm lp ib2 rq_ota
XOTA2B vdda vssa bp vcm lp ib2 rq_ota
XOTA2C vdda vssa bp vcm lp ib2 rq_ota
XOTA2D vdda vssa bp vcm lp ib2 rq_ota

* C1
* The unit count sets f0 with the bias bank's ib1, which runs 3% over a quarter of iref at mid
* code. The drawn core adds about 1.2 pF of wiring to each node, so bp and lp each total about
* 17.7 pF.
XC1_1 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_2 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_3 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_4 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_5 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_6 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_7 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_8 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_9 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_10 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_11 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_12 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_13 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_14 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_15 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_16 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_17 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_18 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_19 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_20 bp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* C2
* bp carries one more OTA input and output (about 18 fF), the buffer input and its route (65 fF)
* and, in the extracted core, 28 fF more wire than lp (1172 against 1144 fF). The trim unit
* leaves bp about 33 fF, 0.2% of the node, heavier, which moves Q by about 0.1%.
XC2_1 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_2 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_3 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_4 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_5 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_6 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_7 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_8 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_9 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_10 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_11 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_12 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_13 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_14 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_15 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_16 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_17 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_18 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_19 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_20 lp vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_TRIM lp vssa sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ 78 fF

* PRECHARGE
XMINVN pre pre_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINVP pre pre_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBPN bp pre vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBPP bp pre_n vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLPN lp pre vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLPP lp pre_n vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
