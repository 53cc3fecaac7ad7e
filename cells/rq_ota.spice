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
* Each input is a std-Vt gm device under an lvt cascode on the same gate. The lvt device carries about
* 25 times the current of a std-Vt one of equal size, so the cascode stays small on the mirror node
* while the gm device's drain sits above its source. The gm devices have 1 um fingers for that drain
* headroom, which follows the finger width rather than W/L: the std-Vt threshold falls with L about as
* fast as W/L does. Only the out node's stacks set the gain, so the out side's cascodes are twice the
* mirror side's, which leaves about 2 mV of systematic offset. std-Vt, not lvt, for the gm devices: an
* lvt pair of this W/L would need a far wider cascode to reach the gain.
XMAW1 stackaw inp taila vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 4 x narrow, 1 um fingers for drain headroom
XMAW2 mirror inp stackaw vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 x narrow's cascode
XMAN1 stackan inn taila vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ sets gm, W/L 16; w=6 and 7 at nf=8 are faulty bins
XMAN2 out inn stackan vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ out side, 2 x for the gain
XMBN1 stackbn inp tailb vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ sets gm, W/L 16; w=6 and 7 at nf=8 are faulty bins
XMBN2 mirror inp stackbn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, small for the mirror pole
XMBW1 stackbw inn tailb vssa sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 4 x narrow, 1 um fingers for drain headroom
XMBW2 out inn stackbw vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 4 x XMAN2

* MIRROR LOAD
* Self-cascoded for the gain. The mirror's ratio error reaches gm at half its size, so the lower devices
* are as long as the pole allows: at w=0.42 a longer L moves them towards strong inversion.
XMPD1 pstackd mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L for matching, spends the narrow quad's pole room
XMPD2 mirror mirror pstackd vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on the mirror node
XMPO1 pstacko mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L for matching, spends the narrow quad's pole room
XMPO2 out mirror pstacko vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on the mirror node

.ends
