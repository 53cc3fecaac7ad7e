* Made by flow/run.sh through scripts/gate_netlist.py from the routed rq_seq (write_cdl). Do not edit.
* make gates writes the kit's cells that it uses, with junctions, to build/cells/rq_seq_kit_cells.spice.

.subckt rq_seq_gates VDD VSS clk rst_n en fsel bias_en pre_n ready mode
X_45_ net1 net3 VSS VSS VDD VDD run sky130_fd_sc_hd__and2_1
X_46_ net1 net3 bias_q VSS VSS VDD VDD net4 sky130_fd_sc_hd__and3_1
X_47_ net1 net3 pre_q VSS VSS VDD VDD net6 sky130_fd_sc_hd__and3_1
X_48_ net1 net3 fsel_second VSS VSS VDD VDD net5 sky130_fd_sc_hd__and3_2
X_49_ net1 net3 ready_q VSS VSS VDD VDD net7 sky130_fd_sc_hd__and3_1
Xinput2 en VSS VSS VDD VDD net1 sky130_fd_sc_hd__clkdlybuf4s25_1
X_51_ sync_second net11 VSS VSS VDD VDD _02_ sky130_fd_sc_hd__or2_2
X_52_ fsel_second fsel_first VSS VSS VDD VDD _13_ sky130_fd_sc_hd__xor2_2
X_53_ count_0_ count_2_ count_4_ count_1_ VSS VSS VDD VDD _14_ sky130_fd_sc_hd__nor4_1
X_54_ count_3_ count_6_ sync_second count_5_ VSS VSS VDD VDD _15_ sky130_fd_sc_hd__and4bb_1
X_55_ _14_ _15_ pre_q VSS VSS VDD VDD _16_ sky130_fd_sc_hd__a21oi_1
X_56_ sync_second _13_ _16_ VSS VSS VDD VDD _03_ sky130_fd_sc_hd__a21oi_1
X_57_ count_5_ VSS VSS VDD VDD _17_ sky130_fd_sc_hd__inv_1
X_58_ count_2_ _00_ count_3_ count_4_ VSS VSS VDD VDD _18_ sky130_fd_sc_hd__nand4_1
X_59_ fsel_second fsel_first VSS VSS VDD VDD _19_ sky130_fd_sc_hd__xnor2_2
X_60_ sync_second _19_ VSS VSS VDD VDD _20_ sky130_fd_sc_hd__nand2_2
X_61_ sync_second VSS VSS VDD VDD _21_ sky130_fd_sc_hd__inv_1
X_62_ count_5_ sync_second VSS VSS VDD VDD _22_ sky130_fd_sc_hd__nand2_1
X_63_ _21_ _19_ _18_ _22_ count_6_ VSS VSS VDD VDD _23_ sky130_fd_sc_hd__o221ai_2
X_64_ _17_ count_6_ _18_ _20_ _23_ VSS VSS VDD VDD _04_ sky130_fd_sc_hd__o41ai_2
X_65_ count_5_ count_1_ count_6_ count_4_ VSS VSS VDD VDD _24_ sky130_fd_sc_hd__and4b_4
X_66_ count_0_ count_3_ count_2_ VSS VSS VDD VDD _25_ sky130_fd_sc_hd__nor3b_2
X_67_ sync_second _24_ _25_ ready_q VSS VSS VDD VDD _26_ sky130_fd_sc_hd__a31oi_1
X_68_ sync_second _13_ _26_ VSS VSS VDD VDD _05_ sky130_fd_sc_hd__a21oi_1
X_69_ _24_ _25_ VSS VSS VDD VDD _27_ sky130_fd_sc_hd__and2_4
X_70_ count_2_ _00_ VSS VSS VDD VDD _28_ sky130_fd_sc_hd__nand2_1
X_71_ count_3_ sync_second count_2_ _00_ VSS VSS VDD VDD _29_ sky130_fd_sc_hd__and4b_1
X_72_ count_3_ _28_ _29_ VSS VSS VDD VDD _30_ sky130_fd_sc_hd__a21oi_1
X_73_ count_3_ VSS VSS VDD VDD _31_ sky130_fd_sc_hd__inv_1
X_74_ _13_ _27_ _30_ sync_second _31_ VSS VSS VDD VDD _06_ sky130_fd_sc_hd__o32ai_2
X_75_ _00_ sync_second count_2_ VSS VSS VDD VDD _32_ sky130_fd_sc_hd__a21oi_1
X_76_ sync_second _13_ _32_ VSS VSS VDD VDD _33_ sky130_fd_sc_hd__a21oi_1
X_77_ _21_ _28_ _27_ _33_ VSS VSS VDD VDD _07_ sky130_fd_sc_hd__o31a_1
X_78_ _01_ sync_second _19_ VSS VSS VDD VDD _34_ sky130_fd_sc_hd__nand3_1
X_79_ _19_ _24_ _25_ _21_ VSS VSS VDD VDD _35_ sky130_fd_sc_hd__a31oi_1
X_80_ count_1_ VSS VSS VDD VDD _36_ sky130_fd_sc_hd__inv_1
X_81_ _27_ _34_ _35_ _36_ VSS VSS VDD VDD _08_ sky130_fd_sc_hd__o22ai_1
X_82_ _24_ _25_ count_0_ VSS VSS VDD VDD _37_ sky130_fd_sc_hd__a21oi_1
X_83_ count_0_ sync_second _20_ _37_ VSS VSS VDD VDD _09_ sky130_fd_sc_hd__o22a_1
X_84_ _19_ _18_ _21_ VSS VSS VDD VDD _38_ sky130_fd_sc_hd__a21oi_1
X_85_ count_5_ _21_ _13_ _18_ VSS VSS VDD VDD _39_ sky130_fd_sc_hd__nor4_1
X_86_ _17_ _38_ _39_ VSS VSS VDD VDD _10_ sky130_fd_sc_hd__o21bai_1
X_87_ count_4_ VSS VSS VDD VDD _40_ sky130_fd_sc_hd__inv_1
X_88_ count_2_ _00_ count_3_ VSS VSS VDD VDD _41_ sky130_fd_sc_hd__nand3_1
X_89_ _19_ _41_ _21_ VSS VSS VDD VDD _42_ sky130_fd_sc_hd__a21oi_1
X_90_ _41_ _40_ VSS VSS VDD VDD _43_ sky130_fd_sc_hd__nand2b_1
X_91_ _40_ _42_ _43_ _20_ VSS VSS VDD VDD _11_ sky130_fd_sc_hd__o22ai_1
X_92_ count_0_ count_1_ VSS VSS VDD VDD _00_ _01_ sky130_fd_sc_hd__ha_1
XTAP_TAPCELL_ROW_0_0 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
Xbias_q__DFFE_PN0P_ clknet_1_0__leaf_clk_gated _02_ net9 VSS VSS VDD VDD bias_q sky130_fd_sc_hd__dfrtp_1
Xclock_and clk run_latched VSS VSS VDD VDD clk_gated sky130_fd_sc_hd__and2_1
Xcount_0___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _09_ net9 VSS VSS VDD VDD count_0_ sky130_fd_sc_hd__dfrtp_1
Xcount_1___DFFE_PN0P_ clknet_1_1__leaf_clk_gated _08_ net9 VSS VSS VDD VDD count_1_ sky130_fd_sc_hd__dfrtp_1
Xcount_2___DFFE_PN0P_ clknet_1_1__leaf_clk_gated _07_ net9 VSS VSS VDD VDD count_2_ sky130_fd_sc_hd__dfrtp_1
Xcount_3___DFFE_PN0P_ clknet_1_1__leaf_clk_gated _06_ net9 VSS VSS VDD VDD count_3_ sky130_fd_sc_hd__dfrtp_1
Xcount_4___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _11_ net9 VSS VSS VDD VDD count_4_ sky130_fd_sc_hd__dfrtp_1
Xcount_5___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _10_ net9 VSS VSS VDD VDD count_5_ sky130_fd_sc_hd__dfrtp_1
Xcount_6___DFFE_PN0P_ clknet_1_0__leaf_clk_gated _04_ net9 VSS VSS VDD VDD count_6_ sky130_fd_sc_hd__dfrtp_1
Xfsel_first__DFF_PN0_ clknet_1_0__leaf_clk_gated net2 net9 VSS VSS VDD VDD fsel_first sky130_fd_sc_hd__dfrtp_1
Xfsel_second__DFF_PN0_ clknet_1_1__leaf_clk_gated net12 net9 VSS VSS VDD VDD fsel_second sky130_fd_sc_hd__dfrtp_1
Xlatch_gate clk net9 VSS VSS VDD VDD latch_gate_n sky130_fd_sc_hd__or2b_1
Xpre_q__DFFE_PN0P_ clknet_1_1__leaf_clk_gated _03_ net9 VSS VSS VDD VDD pre_q sky130_fd_sc_hd__dfrtp_1
Xready_q__DFFE_PN0P_ clknet_1_1__leaf_clk_gated _05_ net9 VSS VSS VDD VDD ready_q sky130_fd_sc_hd__dfrtp_1
Xrun_latch net9 latch_gate_n net9 VSS VSS VDD VDD run_latched sky130_fd_sc_hd__dlrtn_1
Xsync_first__DFF_PN0_ clknet_1_0__leaf_clk_gated net net9 VSS VSS VDD VDD sync_first sky130_fd_sc_hd__dfrtp_1
Xsync_second__DFF_PN0_ clknet_1_0__leaf_clk_gated net10 net9 VSS VSS VDD VDD sync_second sky130_fd_sc_hd__dfrtp_1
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
Xinput3 fsel VSS VSS VDD VDD net2 sky130_fd_sc_hd__clkdlybuf4s25_1
Xinput4 rst_n VSS VSS VDD VDD net3 sky130_fd_sc_hd__clkdlybuf4s25_1
Xoutput5 net4 VSS VSS VDD VDD bias_en sky130_fd_sc_hd__clkdlybuf4s25_1
Xoutput6 net5 VSS VSS VDD VDD mode sky130_fd_sc_hd__clkdlybuf4s25_1
Xoutput7 net6 VSS VSS VDD VDD pre_n sky130_fd_sc_hd__clkdlybuf4s25_1
Xoutput8 net7 VSS VSS VDD VDD ready sky130_fd_sc_hd__clkdlybuf4s25_1
Xclkbuf_0_clk_gated clk_gated VSS VSS VDD VDD clknet_0_clk_gated sky130_fd_sc_hd__clkbuf_8
Xplace10 run VSS VSS VDD VDD net9 sky130_fd_sc_hd__buf_2
Xclkbuf_1_0__f_clk_gated clknet_0_clk_gated VSS VSS VDD VDD clknet_1_0__leaf_clk_gated sky130_fd_sc_hd__clkbuf_8
Xclkbuf_1_1__f_clk_gated clknet_0_clk_gated VSS VSS VDD VDD clknet_1_1__leaf_clk_gated sky130_fd_sc_hd__clkbuf_8
Xclkload0 clknet_1_1__leaf_clk_gated VSS VSS VDD VDD _unconnected_1 sky130_fd_sc_hd__clkinv_1
Xhold11 sync_first VSS VSS VDD VDD net10 sky130_fd_sc_hd__clkdlybuf4s50_1
Xhold12 bias_q VSS VSS VDD VDD net11 sky130_fd_sc_hd__clkdlybuf4s50_1
Xhold13 fsel_first VSS VSS VDD VDD net12 sky130_fd_sc_hd__clkdlybuf4s50_1
.ends
