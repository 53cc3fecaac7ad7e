.subckt rq_ota vdda vssa inp inn out ib

* TAIL BIAS
* Each tail is two w=1 l=20 devices in series: the W/L of the old 0.5/20 at four times the area,
* because L stops at 20 um in the kit's bins.
XMD1 ib ib diode vssa sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, low gm/ID for tail noise
XMD2 diode ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ area for 1% tail matching
XMTA1 taila ib tailastack vssa sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the diode
XMTA2 tailastack ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the diode
XMTB1 tailb ib tailbstack vssa sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the diode
XMTB2 tailbstack ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the diode

* INPUT PAIRS
* Each input device is a self-cascode stack on one gate. The kit's lvt Early voltage in weak inversion
* stays at 3 to 6 V at any length, so a single long device cannot give the gain.
* The drain-side devices are sized by the node they drive. On out they have 4 times the W/L of the
* source side, which sets the gain. On mirror they have only twice it, because their drain and the
* middle node's capacitance set the mirror pole.
XMAW1 stackaw inp taila vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ 4 x narrow, same finger
XMAW2 mirror inp stackaw vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ small, on the mirror node
XMAN1 stackan inn taila vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets gm, IC about 0.02
XMAN2 out inn stackan vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode for the gain
XMBN1 stackbn inp tailb vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets gm, IC about 0.02
XMBN2 mirror inp stackbn vssa sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, on the mirror node
XMBW1 stackbw inn tailb vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ 4 x narrow, same finger
XMBW2 out inn stackbw vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ cascode for the gain

* MIRROR LOAD
* Self-cascoded as well. The mirror's ratio error reaches gm at half its size, so the lower devices
* are long enough to leave moderate inversion, as long as the pole allows.
XMPD1 pstackd mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L for matching, pole at 3.9 MHz
XMPD2 mirror mirror pstackd vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on the mirror node
XMPO1 pstacko mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L for matching, pole at 3.9 MHz
XMPO2 out mirror pstacko vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on the mirror node

.ends
