.subckt bins d g s
* a comment naming sky130_fd_pr__pfet_01v8 w=9 l=9 nf=9 is not a device
XGOOD d g s s sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBAD d g s s sky130_fd_pr__pfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLVT d g s s sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XAGAIN d g s s sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
