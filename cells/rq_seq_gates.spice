* Made by flow/run.sh through scripts/gate_netlist.py from the routed rq_seq (write_cdl);
* cells copied from the kit's sky130_fd_sc_hd.spice (Apache-2.0) with junctions added. Do not edit.

.subckt rq_seq_gates VDD VSS clk rst_n en bias_en pre_n ready
X_41_ count_0_ VSS VSS VDD VDD _05_ sky130_fd_sc_hd__inv_1
X_42_ net1 net2 VSS VSS VDD VDD clock_gate_E sky130_fd_sc_hd__and2_1
X_43_ net1 net2 bias_q VSS VSS VDD VDD net3 sky130_fd_sc_hd__and3_1
X_44_ net1 net2 pre_q VSS VSS VDD VDD net4 sky130_fd_sc_hd__and3_1
X_45_ net1 net2 ready_q VSS VSS VDD VDD net5 sky130_fd_sc_hd__and3_1
Xinput2 en VSS VSS VDD VDD net1 sky130_fd_sc_hd__clkdlybuf4s15_1
X_47_ net10 sync_second VSS VSS VDD VDD _08_ sky130_fd_sc_hd__or2_2
X_48_ count_2_ _06_ VSS VSS VDD VDD _19_ sky130_fd_sc_hd__nand2_1
X_49_ count_3_ count_5_ count_6_ count_4_ VSS VSS VDD VDD _20_ sky130_fd_sc_hd__nand4bb_4
X_50_ _19_ _20_ VSS VSS VDD VDD _21_ sky130_fd_sc_hd__nor2_1
X_51_ sync_second _21_ net8 VSS VSS VDD VDD _09_ sky130_fd_sc_hd__a21o_1
X_52_ _19_ _20_ VSS VSS VDD VDD _22_ sky130_fd_sc_hd__or2_4
X_53_ count_6_ _00_ sync_second VSS VSS VDD VDD _23_ sky130_fd_sc_hd__and3_2
X_54_ _00_ sync_second count_6_ VSS VSS VDD VDD _24_ sky130_fd_sc_hd__a21oi_1
X_55_ _22_ _23_ _24_ VSS VSS VDD VDD _10_ sky130_fd_sc_hd__a21oi_2
X_56_ count_1_ VSS VSS VDD VDD _25_ sky130_fd_sc_hd__inv_1
X_57_ count_5_ VSS VSS VDD VDD _26_ sky130_fd_sc_hd__inv_1
X_58_ _26_ count_2_ VSS VSS VDD VDD _27_ sky130_fd_sc_hd__nor2_1
X_59_ count_6_ count_0_ count_4_ count_3_ VSS VSS VDD VDD _28_ sky130_fd_sc_hd__nor4_1
X_60_ sync_second _25_ _27_ _28_ net9 VSS VSS VDD VDD _11_ sky130_fd_sc_hd__a41o_1
X_61_ _19_ _20_ sync_second VSS VSS VDD VDD _29_ sky130_fd_sc_hd__o21ai_2
X_62_ count_0_ _29_ VSS VSS VDD VDD _12_ sky130_fd_sc_hd__xnor2_1
X_63_ sync_second _01_ VSS VSS VDD VDD _30_ sky130_fd_sc_hd__nand2_1
X_64_ _26_ sync_second _21_ _30_ VSS VSS VDD VDD _13_ sky130_fd_sc_hd__o22ai_1
X_65_ count_4_ _02_ sync_second VSS VSS VDD VDD _31_ sky130_fd_sc_hd__mux2i_1
X_66_ _22_ _31_ VSS VSS VDD VDD _14_ sky130_fd_sc_hd__nand2_1
X_67_ count_3_ VSS VSS VDD VDD _32_ sky130_fd_sc_hd__inv_1
X_68_ sync_second _03_ VSS VSS VDD VDD _33_ sky130_fd_sc_hd__nand2_1
X_69_ _32_ sync_second _21_ _33_ VSS VSS VDD VDD _15_ sky130_fd_sc_hd__o22ai_1
X_70_ count_2_ _04_ sync_second VSS VSS VDD VDD _34_ sky130_fd_sc_hd__mux2i_1
X_71_ _22_ _34_ VSS VSS VDD VDD _16_ sky130_fd_sc_hd__nand2_1
X_72_ _07_ _25_ _29_ VSS VSS VDD VDD _17_ sky130_fd_sc_hd__mux2i_1
X_73_ count_5_ _35_ VSS VSS VDD VDD _00_ _01_ sky130_fd_sc_hd__ha_1
X_74_ count_4_ _36_ VSS VSS VDD VDD _35_ _02_ sky130_fd_sc_hd__ha_1
X_75_ count_3_ _37_ VSS VSS VDD VDD _36_ _03_ sky130_fd_sc_hd__ha_1
X_76_ count_2_ _38_ VSS VSS VDD VDD _37_ _04_ sky130_fd_sc_hd__ha_1
X_77_ _05_ count_1_ VSS VSS VDD VDD _06_ _07_ sky130_fd_sc_hd__ha_1
X_78_ count_0_ count_1_ VSS VSS VDD VDD _38_ _39_ sky130_fd_sc_hd__ha_1
XTAP_TAPCELL_ROW_0_0 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
Xbias_q__DFFE_PN0P_ clknet_1_0__leaf_clk_gated _08_ net6 VSS VSS VDD VDD bias_q sky130_fd_sc_hd__dfrtp_1
Xclock_gate_latch clk net6 VSS VSS VDD VDD clk_gated sky130_fd_sc_hd__dlclkp_1
Xcount_0___DFFE_PN0P_ clknet_1_1__leaf_clk_gated _12_ net6 VSS VSS VDD VDD count_0_ sky130_fd_sc_hd__dfrtp_1
Xcount_1___DFFE_PN0P_ clknet_1_1__leaf_clk_gated _17_ net6 VSS VSS VDD VDD count_1_ sky130_fd_sc_hd__dfrtp_1
Xcount_2___DFFE_PN0P_ clknet_1_1__leaf_clk_gated _16_ net6 VSS VSS VDD VDD count_2_ sky130_fd_sc_hd__dfrtp_1
Xcount_3___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _15_ net6 VSS VSS VDD VDD count_3_ sky130_fd_sc_hd__dfrtp_1
Xcount_4___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _14_ net6 VSS VSS VDD VDD count_4_ sky130_fd_sc_hd__dfrtp_1
Xcount_5___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _13_ net6 VSS VSS VDD VDD count_5_ sky130_fd_sc_hd__dfrtp_1
Xcount_6___DFFE_PN0P_ clknet_1_1__leaf_clk_gated _10_ net6 VSS VSS VDD VDD count_6_ sky130_fd_sc_hd__dfrtp_1
Xpre_q__DFFE_PN0P_ clknet_1_1__leaf_clk_gated _11_ net6 VSS VSS VDD VDD pre_q sky130_fd_sc_hd__dfrtp_1
Xready_q__DFFE_PN0P_ clknet_1_0__leaf_clk_gated _09_ net6 VSS VSS VDD VDD ready_q sky130_fd_sc_hd__dfrtp_1
Xsync_first__DFF_PN0_ clknet_1_0__leaf_clk_gated net net6 VSS VSS VDD VDD sync_first sky130_fd_sc_hd__dfrtp_1
Xsync_second__DFF_PN0_ clknet_1_0__leaf_clk_gated net7 net6 VSS VSS VDD VDD sync_second sky130_fd_sc_hd__dfrtp_1
Xsync_first__DFF_PN0__1 VSS VSS VDD VDD net _unconnected_0 sky130_fd_sc_hd__conb_1
XTAP_TAPCELL_ROW_0_1 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_0_2 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_1_3 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_2_4 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_2_5 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_3_6 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_4_7 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_4_8 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_5_9 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_6_10 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_6_11 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_7_12 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_8_13 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_8_14 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_9_15 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_10_16 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_10_17 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_11_18 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_12_19 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_12_20 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_13_21 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_14_22 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_14_23 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_15_24 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_16_25 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_16_26 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_17_27 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_17_28 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XTAP_TAPCELL_ROW_17_29 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
Xinput3 rst_n VSS VSS VDD VDD net2 sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput4 net3 VSS VSS VDD VDD bias_en sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput5 net4 VSS VSS VDD VDD pre_n sky130_fd_sc_hd__clkdlybuf4s15_1
Xoutput6 net5 VSS VSS VDD VDD ready sky130_fd_sc_hd__clkdlybuf4s15_1
Xplace7 clock_gate_E VSS VSS VDD VDD net6 sky130_fd_sc_hd__buf_2
Xclkbuf_0_clk_gated clk_gated VSS VSS VDD VDD clknet_0_clk_gated sky130_fd_sc_hd__clkbuf_8
Xclkbuf_1_0__f_clk_gated clknet_0_clk_gated VSS VSS VDD VDD clknet_1_0__leaf_clk_gated sky130_fd_sc_hd__clkbuf_8
Xclkbuf_1_1__f_clk_gated clknet_0_clk_gated VSS VSS VDD VDD clknet_1_1__leaf_clk_gated sky130_fd_sc_hd__clkbuf_8
Xclkload0 clknet_1_1__leaf_clk_gated VSS VSS VDD VDD _unconnected_1 sky130_fd_sc_hd__clkinv_1
Xhold8 sync_first VSS VSS VDD VDD net7 sky130_fd_sc_hd__dlygate4sd3_1
Xhold9 ready_q VSS VSS VDD VDD net8 sky130_fd_sc_hd__dlygate4sd3_1
Xhold10 pre_q VSS VSS VDD VDD net9 sky130_fd_sc_hd__dlygate4sd3_1
Xhold11 bias_q VSS VSS VDD VDD net10 sky130_fd_sc_hd__dlygate4sd3_1
.ends

.subckt sky130_fd_sc_hd__a21o_1 A1 A2 B1 VGND VNB VPB VPWR X
X0 a_384_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 X a_81_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 a_81_21# B1 a_299_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 VGND B1 a_81_21# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4 a_299_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 VPWR A2 a_299_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X6 X a_81_21# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X7 a_81_21# A1 a_384_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 a_199_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 a_113_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 Y B1 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4 VPWR A2 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 Y A1 a_199_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y
X0 VGND A2 a_114_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 VPWR A1 a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 a_27_297# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 VPWR A2 a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 Y B1 a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X6 a_27_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X7 a_27_297# B1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X9 a_285_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X10 a_114_47# A1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X11 Y A1 a_285_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__a41o_1 A1 A2 A3 A4 B1 VGND VNB VPB VPWR X
X0 VGND B1 a_79_21# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 VPWR A4 a_297_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 a_79_21# B1 a_297_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 VPWR A2 a_297_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 a_297_297# A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 a_297_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X6 a_465_47# A3 a_561_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X7 a_561_47# A4 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X8 a_381_47# A2 a_465_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X9 X a_79_21# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X10 X a_79_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X11 a_79_21# A1 a_381_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
X0 VGND a_59_75# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 VPWR A a_59_75# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2 a_59_75# A a_145_75# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 a_59_75# B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4 a_145_75# B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 VPWR a_59_75# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt sky130_fd_sc_hd__and3_1 A B C VGND VNB VPB VPWR X
X0 a_181_47# C VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2 VPWR B a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 a_109_47# B a_181_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 a_27_47# A a_109_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X6 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X7 a_27_47# C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sky130_fd_sc_hd__and3_2 A B C VGND VNB VPB VPWR X
X0 X a_29_311# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 X a_29_311# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 a_184_53# C VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 a_29_311# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4 VGND a_29_311# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X5 a_112_53# B a_184_53# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X6 a_29_311# A a_112_53# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X7 VPWR a_29_311# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 VPWR B a_29_311# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X9 a_29_311# C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X2 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sky130_fd_sc_hd__clkbuf_8 A VGND VNB VPB VPWR X
X0 X a_110_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 a_110_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 X a_110_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 VPWR A a_110_47# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 VGND a_110_47# X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 VGND A a_110_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X6 X a_110_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X7 X a_110_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 VPWR a_110_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X9 VPWR a_110_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X10 VGND a_110_47# X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X11 X a_110_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X12 X a_110_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X13 VPWR a_110_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X14 VPWR a_110_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X15 X a_110_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X16 X a_110_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X17 a_110_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X18 VGND a_110_47# X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X19 VGND a_110_47# X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sky130_fd_sc_hd__clkdlybuf4s15_1 A VGND VNB VPB VPWR X
X0 a_394_47# a_282_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=820000u l=150000u ad=0.2378 as=0.2378 pd=2.22 ps=2.22
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 VPWR a_27_47# a_282_47# VPB sky130_fd_pr__pfet_01v8_hvt w=820000u l=150000u ad=0.2378 as=0.2378 pd=2.22 ps=2.22
X3 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4 VGND a_394_47# X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 VPWR a_394_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X6 VGND a_27_47# a_282_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X7 a_394_47# a_282_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_1270_413# a_1283_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 VPWR a_543_47# a_761_289# VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X2 VGND a_543_47# a_761_289# VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X3 VGND D a_448_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4 a_1108_47# a_193_47# a_1270_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 VGND a_1283_21# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X6 a_1217_47# a_1283_21# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X7 a_448_47# a_27_47# a_543_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X8 a_448_47# a_193_47# a_543_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X9 a_543_47# a_193_47# a_639_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X10 a_1108_47# a_27_47# a_1217_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X11 a_1462_47# a_1108_47# a_1283_21# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X12 a_543_47# a_27_47# a_651_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X13 a_805_47# RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X14 a_761_289# a_193_47# a_1108_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X15 VPWR RESET_B a_651_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X16 VGND a_27_47# a_193_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X17 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X18 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X19 VPWR a_1283_21# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X20 VPWR a_27_47# a_193_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X21 a_1283_21# a_1108_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X22 VGND RESET_B a_1462_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X23 VPWR D a_448_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X24 a_651_413# a_761_289# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X25 a_761_289# a_27_47# a_1108_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X26 VPWR RESET_B a_1283_21# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X27 a_639_47# a_761_289# a_805_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
X0 a_957_369# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X1 VGND a_957_369# GCLK VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X2 a_642_307# a_476_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 a_476_413# a_27_47# a_600_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4 a_600_413# a_642_307# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 VGND GATE a_396_119# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X6 VPWR GATE a_381_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X7 a_476_413# a_193_47# a_651_47# VNB sky130_fd_pr__special_nfet_01v8 w=390000u l=150000u ad=0.1131 as=0.1131 pd=1.36 ps=1.36
X8 a_957_369# a_642_307# a_1042_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X9 VPWR a_642_307# a_957_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X10 a_396_119# a_27_47# a_476_413# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X11 a_1042_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X12 VGND a_27_47# a_193_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X13 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X14 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X15 a_651_47# a_642_307# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X16 VPWR a_27_47# a_193_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X17 VGND a_476_413# a_642_307# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X18 VPWR a_957_369# GCLK VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X19 a_381_369# a_193_47# a_476_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sky130_fd_sc_hd__dlygate4sd3_1 A VGND VNB VPB VPWR X
X0 a_391_47# a_285_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=500000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 VPWR a_49_47# a_285_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=500000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2 a_49_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 VPWR a_391_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 VGND a_391_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X5 VGND a_49_47# a_285_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=500000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X6 a_391_47# a_285_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=500000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X7 a_49_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sky130_fd_sc_hd__ha_1 A B VGND VNB VPB VPWR COUT SUM
X0 a_250_199# B a_674_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 a_79_21# a_250_199# a_297_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2 a_250_199# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 VPWR a_250_199# COUT VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 VGND A a_297_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 a_79_21# B a_376_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X6 a_376_413# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X7 SUM a_79_21# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X8 a_674_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X9 SUM a_79_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X10 VPWR a_250_199# a_79_21# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X11 a_297_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X12 VGND a_250_199# COUT VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X13 VPWR B a_250_199# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
X0 a_283_205# S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 VPWR S a_27_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 a_27_297# A0 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 VGND S a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4 a_204_297# a_283_205# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 a_27_47# a_283_205# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X6 a_283_205# S VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X7 Y A1 a_204_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 Y A1 a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X9 a_27_47# A0 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__nand4bb_4 A_N B_N C D VGND VNB VPB VPWR Y
X0 a_1266_47# D VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 Y a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 Y a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 a_432_47# a_27_47# Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4 a_432_47# a_193_47# a_850_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X5 Y a_193_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X6 VGND D a_1266_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X7 VPWR a_27_47# Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X9 VPWR a_27_47# Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X10 VPWR a_193_47# Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X11 a_432_47# a_193_47# a_850_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X12 a_1266_47# D VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X13 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X14 Y a_193_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X15 Y a_27_47# a_432_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X16 a_850_47# a_193_47# a_432_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X17 VPWR a_193_47# Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X18 a_432_47# a_27_47# Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X19 VPWR D Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X20 a_850_47# C a_1266_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X21 VGND D a_1266_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X22 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X23 a_850_47# C a_1266_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X24 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X25 VGND B_N a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X26 a_27_47# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X27 a_1266_47# C a_850_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X28 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X29 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X30 a_1266_47# C a_850_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X31 a_27_47# A_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X32 VPWR D Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X33 VPWR B_N a_193_47# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X34 Y a_27_47# a_432_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X35 a_850_47# a_193_47# a_432_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
X0 a_109_297# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X2 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X3 Y B a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt sky130_fd_sc_hd__nor4_1 A B C D VGND VNB VPB VPWR Y
X0 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 a_191_297# B a_297_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 a_297_297# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4 VGND D Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X5 a_109_297# C a_191_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X6 Y D a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__o21ai_2 A1 A2 B1 VGND VNB VPB VPWR Y
X0 a_112_297# A2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 VGND A2 a_29_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X2 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 VPWR A1 a_112_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 a_29_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X5 VGND A1 a_29_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X6 Y A2 a_112_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X7 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 a_112_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X9 a_29_47# B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X10 a_29_47# A1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X11 Y B1 a_29_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__o22ai_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
X0 Y A2 a_307_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 a_307_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 a_109_297# B2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 a_27_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4 a_27_47# B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X5 Y B2 a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X6 VPWR B1 a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X7 VGND A1 a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__or2_2 A B VGND VNB VPB VPWR X
X0 a_39_297# B a_121_297# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 X a_39_297# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 VGND a_39_297# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X3 VPWR a_39_297# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 a_39_297# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 VGND B a_39_297# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X6 a_121_297# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X7 X a_39_297# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__or2_4 A B VGND VNB VPB VPWR X
X0 a_35_297# B a_121_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 X a_35_297# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 X a_35_297# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 VGND a_35_297# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4 VPWR a_35_297# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 VPWR a_35_297# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X6 X a_35_297# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X7 VGND a_35_297# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X8 a_35_297# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X9 VGND B a_35_297# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X10 a_121_297# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X11 X a_35_297# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends

.subckt sky130_fd_sc_hd__xnor2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A a_377_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 a_377_297# B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 Y a_47_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 a_129_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4 VGND B a_285_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X5 a_47_47# B a_129_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X6 VPWR B a_47_47# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X7 a_47_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 VGND A a_285_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X9 a_285_47# a_47_47# Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends
