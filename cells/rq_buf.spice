.subckt rq_buf vdda vssa inp inn out ib en

* ENABLE INVERTER
XMIP enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NFET BIAS
XMB ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA unit, long L to match
XMT tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 2 uA tail
XMBP pbias ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA into the pfet diode

* PFET BIAS
* Every pfet current source is built of single 2 um fingers at L = 8 um. Several long pfet
* geometries (1 um fingers, or w=4 nf=2) fall in bins with a negative Pclm that signoff's
* settings hide, so scripts/check_bins.py loads every geometry without them.
XMPB pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA unit

* INPUT PAIR
XM1 fold1 inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ weak inversion, 40 um2 for flicker
XM2 fold2 inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ weak inversion, 40 um2 for flicker

* FOLDED CASCODE
XMP1A fold1 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA, twice for 2 uA, low gm for noise
XMP1B fold1 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA
XMP2A fold2 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA, twice for 2 uA, low gm for noise
XMP2B fold2 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA
* The cascode gates sit at vssa. A pfet |Vgs| near 1 V then holds the fold nodes
* 0.3 V or more below vdda at ss_cold, so no cascode bias line is needed.
* Each cascode sits in its own well, tied to its source.
XMC1 mirror vssa fold1 fold1 sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ narrow for fold headroom over the mirror
XMC2 first vssa fold2 fold2 sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ narrow for fold headroom over the mirror
XMN3 mirror mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L, low gm and 16 um2 for flicker
XMN4 first mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L, low gm and 16 um2 for flicker

* SECOND STAGE
XMN6 out first vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9  $ gm about 100 uS at 8 uA
XMP7 out pbias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=8 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ 8 uA load

* COMPENSATION
XRZ first zero vssa sky130_fd_pr__res_high_po w=0.35 l=26  $ about 25 kOhm, above 1/gm6 for a left-half-plane zero
XCC zero out sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.45 pF for GBW near 1.6 MHz, bottom plate on out

* POWER-DOWN SWITCHES
* In power-down every mirror is cut and out is pulled to vssa.
XSB ib enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP pbias en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF first enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSO out enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
