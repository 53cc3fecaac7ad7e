.subckt rq_ota vdda vssa inp inn out ib

* TAIL BIAS
* Each tail is a self-cascode of two l=20 devices: the lower one sets the current, the wider upper one
* holds its drain still as the input common mode moves.
XMDU ib ib diode vssa sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, drain side
XMDL diode ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low gm/ID for tail noise and matching
XMTAU taila ib tailastack vssa sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the diode
XMTAL tailastack ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the diode
XMTBU tailb ib tailbstack vssa sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the diode
XMTBL tailbstack ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the diode

* INPUT PAIRS
* The specification's doublet: two cross-coupled nfet_01v8_lvt pairs of 4:1 width, one tail
* each, no cascode. L = 4 um for the lvt device's Early voltage (6 V at 62.5 nA), the widths for
* an inversion coefficient near 0.03 and about twice the built quad's gate area.
XMAW1 mirror inp taila vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 4 x narrow
XMAN1 out inn taila vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets gm
XMBN1 mirror inp tailb vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets gm
XMBW1 out inn tailb vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 4 x narrow

* MIRROR LOAD
* Self-cascoded for the gain. The mirror's ratio error reaches gm at half its size, so the lower devices
* are as long as the pole allows: at w=0.42 a longer L moves them towards strong inversion.
XMPD1 pstackd mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L for matching, spends the narrow quad's pole room
XMPD2 mirror mirror pstackd vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on the mirror node
XMPO1 pstacko mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L for matching, spends the narrow quad's pole room
XMPO2 out mirror pstacko vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on the mirror node

.ends
