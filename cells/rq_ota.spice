.subckt rq_ota vdda vssa inp inn out ib

* TAIL BIAS
XMD ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, gm/ID near 11 for low tail noise
XMTA taila ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 with the diode
XMTB tailb ib vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1:1 with the diode

* INPUT PAIRS
* Each input device is a self-cascode stack on one gate: the 1 um source-side device sets gm and the
* 0.5 um drain-side device holds its drain still. The kit's lvt Early voltage in weak inversion stays
* at 3 to 6 V at any length, so a single long device cannot give the gain.
XMAW1 stackaw inp taila vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 4 x narrow, same finger
XMAW2 mirror inp stackaw vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 4 x narrow, same finger
XMAN1 stackan inn taila vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short L keeps the tail pole far above f0
XMAN2 out inn stackan vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow drain side for a small mirror node
XMBN1 stackbn inp tailb vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short L keeps the tail pole far above f0
XMBN2 mirror inp stackbn vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow drain side for a small mirror node
XMBW1 stackbw inn tailb vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 4 x narrow, same finger
XMBW2 out inn stackbw vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 4 x narrow, same finger

* MIRROR LOAD
XMPD mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate keeps the mirror pole near 3.9 MHz
XMPO out mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 3 trades mirror mismatch against that pole

.ends
