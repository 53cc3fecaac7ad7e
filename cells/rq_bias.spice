.subckt rq_bias_sink drain gate switch vssa
XBOTTOM bottom gate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=20 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ weak inversion, 160 um2 for 0.65% current mismatch
XSWITCH top switch bottom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTOP drain gate top vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ self-cascode, lvt for a bottom drain above 4 kT/q
.ends

.subckt rq_bias_source drain gate vdda
XBOTTOM bottom gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one finger, 80 um2 for 0.7% mismatch
XTOP drain gate bottom vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ self-cascode, 40 x the bottom's W/L
.ends

.subckt rq_bias_source_switched drain gate switch vdda
XBOTTOM bottom gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWITCH top switch bottom vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ std-Vt; l=0.5 to leak little when open; drops about 2 mV
XTOP drain gate top vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends

.subckt rq_bias vdda vssa iref en mode trim0 trim1 trim2 trim3 trim4 ib1 ib2 ib3 ibuf

* ENABLE INVERTER
XENP enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENN enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE
* The unit gates hold about 100 pF, which iref alone charges in 40 us. iref therefore reaches the
* gate line through a resistor, and a diode and a follower across it return four times the part of
* iref that the reference does not yet take. Both are off once the reference takes all of iref.
* A follower above 4 x the diode runs away at ss_cold, because the reference drains couple the
* rising gate line back onto iref.
XRREF iref nref vssa sky130_fd_pr__res_high_po w=0.35 l=3300  $ about 3 MOhm, so the diode hands over near 0.1 uA short
XCLAMPN iref iref nref vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHELPN helpn iref nref vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 x the diode
XSHELPN helpn enb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ std-Vt, off in power-down; drops 45 mV at most in start-up
XRETURNN nref nref iref vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 x the diode, see below

* REFERENCE, 56 UNITS
* The reference is built of the DAC's own unit, self-cascode and switch included, so that the
* DAC's sum over iref holds its ratio over temperature and supply. A plain diode against the
* self-cascoded units moved I1 by -0.8% cold and +0.7% hot.
* In the model the gate line's slew pumps each unit's node between switch and bottom device
* above vdda, so the reference takes no current for about 2 us while the follower drives the
* gate line on. The gate line overshoots and the reference pulls iref near vssa. The return
* diode discharges the overshoot into iref, which the resistor alone does slowly.
XREF1 iref nref en vssa rq_bias_sink
XREF2 iref nref en vssa rq_bias_sink
XREF3 iref nref en vssa rq_bias_sink
XREF4 iref nref en vssa rq_bias_sink
XREF5 iref nref en vssa rq_bias_sink
XREF6 iref nref en vssa rq_bias_sink
XREF7 iref nref en vssa rq_bias_sink
XREF8 iref nref en vssa rq_bias_sink
XREF9 iref nref en vssa rq_bias_sink
XREF10 iref nref en vssa rq_bias_sink
XREF11 iref nref en vssa rq_bias_sink
XREF12 iref nref en vssa rq_bias_sink
XREF13 iref nref en vssa rq_bias_sink
XREF14 iref nref en vssa rq_bias_sink
XREF15 iref nref en vssa rq_bias_sink
XREF16 iref nref en vssa rq_bias_sink
XREF17 iref nref en vssa rq_bias_sink
XREF18 iref nref en vssa rq_bias_sink
XREF19 iref nref en vssa rq_bias_sink
XREF20 iref nref en vssa rq_bias_sink
XREF21 iref nref en vssa rq_bias_sink
XREF22 iref nref en vssa rq_bias_sink
XREF23 iref nref en vssa rq_bias_sink
XREF24 iref nref en vssa rq_bias_sink
XREF25 iref nref en vssa rq_bias_sink
XREF26 iref nref en vssa rq_bias_sink
XREF27 iref nref en vssa rq_bias_sink
XREF28 iref nref en vssa rq_bias_sink
XREF29 iref nref en vssa rq_bias_sink
XREF30 iref nref en vssa rq_bias_sink
XREF31 iref nref en vssa rq_bias_sink
XREF32 iref nref en vssa rq_bias_sink
XREF33 iref nref en vssa rq_bias_sink
XREF34 iref nref en vssa rq_bias_sink
XREF35 iref nref en vssa rq_bias_sink
XREF36 iref nref en vssa rq_bias_sink
XREF37 iref nref en vssa rq_bias_sink
XREF38 iref nref en vssa rq_bias_sink
XREF39 iref nref en vssa rq_bias_sink
XREF40 iref nref en vssa rq_bias_sink
XREF41 iref nref en vssa rq_bias_sink
XREF42 iref nref en vssa rq_bias_sink
XREF43 iref nref en vssa rq_bias_sink
XREF44 iref nref en vssa rq_bias_sink
XREF45 iref nref en vssa rq_bias_sink
XREF46 iref nref en vssa rq_bias_sink
XREF47 iref nref en vssa rq_bias_sink
XREF48 iref nref en vssa rq_bias_sink
XREF49 iref nref en vssa rq_bias_sink
XREF50 iref nref en vssa rq_bias_sink
XREF51 iref nref en vssa rq_bias_sink
XREF52 iref nref en vssa rq_bias_sink
XREF53 iref nref en vssa rq_bias_sink
XREF54 iref nref en vssa rq_bias_sink
XREF55 iref nref en vssa rq_bias_sink
XREF56 iref nref en vssa rq_bias_sink

* DAC, 42 UNITS ALWAYS ON
* I1 = Iu (42 + code) against a 56-unit reference centres the codes that the trim search
* picks at ss_cold and ff_hot on the drawn core, whose f0 sits 6% under the schematic's.
XON1 sum nref en vssa rq_bias_sink
XON2 sum nref en vssa rq_bias_sink
XON3 sum nref en vssa rq_bias_sink
XON4 sum nref en vssa rq_bias_sink
XON5 sum nref en vssa rq_bias_sink
XON6 sum nref en vssa rq_bias_sink
XON7 sum nref en vssa rq_bias_sink
XON8 sum nref en vssa rq_bias_sink
XON9 sum nref en vssa rq_bias_sink
XON10 sum nref en vssa rq_bias_sink
XON11 sum nref en vssa rq_bias_sink
XON12 sum nref en vssa rq_bias_sink
XON13 sum nref en vssa rq_bias_sink
XON14 sum nref en vssa rq_bias_sink
XON15 sum nref en vssa rq_bias_sink
XON16 sum nref en vssa rq_bias_sink
XON17 sum nref en vssa rq_bias_sink
XON18 sum nref en vssa rq_bias_sink
XON19 sum nref en vssa rq_bias_sink
XON20 sum nref en vssa rq_bias_sink
XON21 sum nref en vssa rq_bias_sink
XON22 sum nref en vssa rq_bias_sink
XON23 sum nref en vssa rq_bias_sink
XON24 sum nref en vssa rq_bias_sink
XON25 sum nref en vssa rq_bias_sink
XON26 sum nref en vssa rq_bias_sink
XON27 sum nref en vssa rq_bias_sink
XON28 sum nref en vssa rq_bias_sink
XON29 sum nref en vssa rq_bias_sink
XON30 sum nref en vssa rq_bias_sink
XON31 sum nref en vssa rq_bias_sink
XON32 sum nref en vssa rq_bias_sink
XON33 sum nref en vssa rq_bias_sink
XON34 sum nref en vssa rq_bias_sink
XON35 sum nref en vssa rq_bias_sink
XON36 sum nref en vssa rq_bias_sink
XON37 sum nref en vssa rq_bias_sink
XON38 sum nref en vssa rq_bias_sink
XON39 sum nref en vssa rq_bias_sink
XON40 sum nref en vssa rq_bias_sink
XON41 sum nref en vssa rq_bias_sink
XON42 sum nref en vssa rq_bias_sink

* DAC, TRIM4
XT4U1 sum nref trim4 vssa rq_bias_sink
XT4U2 sum nref trim4 vssa rq_bias_sink
XT4U3 sum nref trim4 vssa rq_bias_sink
XT4U4 sum nref trim4 vssa rq_bias_sink
XT4U5 sum nref trim4 vssa rq_bias_sink
XT4U6 sum nref trim4 vssa rq_bias_sink
XT4U7 sum nref trim4 vssa rq_bias_sink
XT4U8 sum nref trim4 vssa rq_bias_sink
XT4U9 sum nref trim4 vssa rq_bias_sink
XT4U10 sum nref trim4 vssa rq_bias_sink
XT4U11 sum nref trim4 vssa rq_bias_sink
XT4U12 sum nref trim4 vssa rq_bias_sink
XT4U13 sum nref trim4 vssa rq_bias_sink
XT4U14 sum nref trim4 vssa rq_bias_sink
XT4U15 sum nref trim4 vssa rq_bias_sink
XT4U16 sum nref trim4 vssa rq_bias_sink

* DAC, TRIM3
XT3U1 sum nref trim3 vssa rq_bias_sink
XT3U2 sum nref trim3 vssa rq_bias_sink
XT3U3 sum nref trim3 vssa rq_bias_sink
XT3U4 sum nref trim3 vssa rq_bias_sink
XT3U5 sum nref trim3 vssa rq_bias_sink
XT3U6 sum nref trim3 vssa rq_bias_sink
XT3U7 sum nref trim3 vssa rq_bias_sink
XT3U8 sum nref trim3 vssa rq_bias_sink

* DAC, TRIM2
XT2U1 sum nref trim2 vssa rq_bias_sink
XT2U2 sum nref trim2 vssa rq_bias_sink
XT2U3 sum nref trim2 vssa rq_bias_sink
XT2U4 sum nref trim2 vssa rq_bias_sink

* DAC, TRIM1
XT1U1 sum nref trim1 vssa rq_bias_sink
XT1U2 sum nref trim1 vssa rq_bias_sink

* DAC, TRIM0
XT0U1 sum nref trim0 vssa rq_bias_sink

* SUM DIODE, 16 UNITS
* The pfet gate line is driven from the sum node in the same way as the reference. Diode and
* follower are std-Vt pfets, which stop helping near pdac = 1 V at ss_cold, so the resistor
* alone takes pdac the last 0.4 V there.
XRSUM sum pdac vssa sky130_fd_pr__res_high_po w=0.35 l=1100  $ about 1 MOhm
XCLAMPP sum sum pdac vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 x the lvt diode's W/L, for its higher threshold
XHELPP helpp sum pdac vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 6 x the diode, the smaller line does not run away; one finger, as 3 um fingers at l=0.5 fall in a faulty bin
XSHELPP helpp en vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ std-Vt, off in power-down; drops 5 mV at most in start-up
XSUM1 sum pdac vdda rq_bias_source
XSUM2 sum pdac vdda rq_bias_source
XSUM3 sum pdac vdda rq_bias_source
XSUM4 sum pdac vdda rq_bias_source
XSUM5 sum pdac vdda rq_bias_source
XSUM6 sum pdac vdda rq_bias_source
XSUM7 sum pdac vdda rq_bias_source
XSUM8 sum pdac vdda rq_bias_source
XSUM9 sum pdac vdda rq_bias_source
XSUM10 sum pdac vdda rq_bias_source
XSUM11B summid pdac vdda vdda sky130_fd_pr__pfet_01v8 w=3.5 l=20 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ 0.875 x the unit width, always on, see MODE SWITCH
XSUM11T sum pdac summid vdda sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16  $ self-cascode as in the unit

* MODE SWITCH, 5 OF THE 16 UNITS
* mode high opens the switches of 5 diode units, so ib1, ib2 and ib3 rise together and f0 by
* 58 / 40 = 1.45 at the same trim code; ibuf has its own branch and stays. 16 / 11 = 1.4545 is
* the nearest ratio in whole units, but gm per current falls about 1% at the higher density
* (finding e2), and it put f0 1.4402 times higher at tt, 0.7% low. One always-on unit is
* therefore drawn at 0.875 and one switched unit at 1.12 times the unit width, which moves about
* 0.08 of a unit to the switched side: the current rises 1.4644 times and f0 1.4499 times at tt,
* with mode low within 0.01% of the plain diode. Both stay in the unit's model bin, because a
* 0.42 um wide partial unit carried about 4.5 times its share.
* The switches are std-Vt, the specification's only pfet. Each sits between its unit's bottom and
* top device, where its source is near vdda. In series with the drains at the sum node, which
* sits at 0.56 to 0.87 V, a std-Vt pfet dropped 0.16 to 0.56 V.
* mode is low in power-down, so the switches are closed as before; a mode pin high in power-down
* only opens them, with pdac at vdda.
XSUM12B summodebottom pdac vdda vdda sky130_fd_pr__pfet_01v8 w=4.48 l=20 nf=1 ad=1.2992 as=1.2992 pd=9.54 ps=9.54  $ 1.12 x the unit width, centres f0's ratio
XSUM12S summodetop mode summodebottom vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the unit's switch
XSUM12T sum pdac summodetop vdda sky130_fd_pr__pfet_01v8 w=4.48 l=0.5 nf=2 ad=0.6496 as=1.2992 pd=5.06 ps=10.12  $ self-cascode as in the unit
XSUM13 sum pdac mode vdda rq_bias_source_switched
XSUM14 sum pdac mode vdda rq_bias_source_switched
XSUM15 sum pdac mode vdda rq_bias_source_switched
XSUM16 sum pdac mode vdda rq_bias_source_switched

* OUTPUTS
* ib1 and ib2 are 4 units each, so both carry a quarter of the trimmed current.
XIB1U1 ib1 pdac vdda rq_bias_source
XIB1U2 ib1 pdac vdda rq_bias_source
XIB1U3 ib1 pdac vdda rq_bias_source
XIB1U4 ib1 pdac vdda rq_bias_source
XIB2U1 ib2 pdac vdda rq_bias_source
XIB2U2 ib2 pdac vdda rq_bias_source
XIB2U3 ib2 pdac vdda rq_bias_source
XIB2U4 ib2 pdac vdda rq_bias_source
* ib3 is one unit drawn wider, for 2% more than a quarter of ib1. The integrators' excess
* phase raises Q by about 4%, and OTA3's two half-density units lower it by about 2%.
XIB3B ib3mid pdac vdda vdda sky130_fd_pr__pfet_01v8 w=4.16 l=20 nf=1 ad=1.2064 as=1.2064 pd=8.9 ps=8.9  $ 1.04 x the unit width for about 1.022 x its current
XIB3T ib3 pdac ib3mid vdda sky130_fd_pr__pfet_01v8 w=4.16 l=0.5 nf=2 ad=0.6032 as=1.2064 pd=4.74 ps=9.48  $ self-cascode as in the unit

* BUFFER BIAS
* 8 units, 143 nA
XBUFN1 pbuf nref en vssa rq_bias_sink
XBUFN2 pbuf nref en vssa rq_bias_sink
XBUFN3 pbuf nref en vssa rq_bias_sink
XBUFN4 pbuf nref en vssa rq_bias_sink
XBUFN5 pbuf nref en vssa rq_bias_sink
XBUFN6 pbuf nref en vssa rq_bias_sink
XBUFN7 pbuf nref en vssa rq_bias_sink
XBUFN8 pbuf nref en vssa rq_bias_sink
XPBUFB pbufmid pbuf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ short L for a fast gate line, ratio only
XPBUFT pbuf pbuf pbufmid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XIBUFB ibufmid pbuf vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=4 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ 7 x the diode, 1 uA
XIBUFT ibuf pbuf ibufmid vdda sky130_fd_pr__pfet_01v8 w=28 l=0.2 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64

* POWER-DOWN SWITCHES
XSIREF iref enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNREF nref enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIB1 ib1 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIB2 ib2 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIB3 ib3 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIBUF ibuf enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSSUM sum en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPDAC pdac en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPBUF pbuf en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
